from pathlib import Path

import pytest

from neetrip import characterise, circuit, cli, size, spec as specification

ROOT = Path(__file__).resolve().parents[1]
SPEC_PATH = ROOT / "specs/threshold_detector.yaml"
SIZES = ROOT / "designs/threshold_detector/sizes.yaml"


class StandInRun(Exception):
    pass


@pytest.fixture
def command(tmp_path, monkeypatch):
    """The size command's words on stand-in netlists and empty tables, and a search that must not start."""
    calls = []

    def run(*args, **keywords):
        calls.append(keywords)
        raise StandInRun

    monkeypatch.setattr(size, "run", run)
    tables = tmp_path / "tables"
    _, devices = circuit.load_sizes(SIZES)
    for corner in specification.load_spec(SPEC_PATH).corners:
        for width in {device.finger_width for device in devices}:
            path = characterise.table_path(tables, corner.name, width)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.touch()
    for name in ("extracted.spice", "schematic.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    words = ["size", str(SPEC_PATH), "--sizes", str(SIZES), "--tables", str(tables),
             "--extracted", str(tmp_path / "extracted.spice"), "--schematic", str(tmp_path / "schematic.spice"),
             "--work", str(tmp_path / "work"), "--out", str(tmp_path / "out" / "sizes.yaml")]
    return words, calls, tmp_path


@pytest.mark.parametrize("option, value", [("--candidates", "0"), ("--jobs", "0"), ("--population", "0"),
                                           ("--generations", "0"), ("--candidates", "-1"), ("--seed", "-1"),
                                           ("--margin", "delay_20mv_ps=-0.01"), ("--margin", "sigma_mv=nan"),
                                           ("--weight", "area=-0.1"), ("--weight", "least margin=inf"),
                                           ("--margin", "delay_20mv=0.2"), ("--weight", "area=much")])
def test_an_option_past_its_limit_is_refused_before_any_work(command, capsys, option, value):
    words, calls, folder = command
    assert cli.main(words + [option, value]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"neetrip: {option}")
    assert calls == []
    assert not (folder / "work").exists() and not (folder / "out").exists()


@pytest.mark.parametrize("option, value", [("--candidates", "1"), ("--jobs", "1"), ("--population", "1"),
                                           ("--generations", "1"), ("--seed", "0"), ("--margin", "area_um2=0"),
                                           ("--weight", "area=0")])
def test_an_option_at_its_limit_reaches_the_search(command, option, value):
    words, calls, _ = command
    with pytest.raises(StandInRun):
        cli.main(words + [option, value])
    assert len(calls) == 1


def test_the_refusal_comes_before_the_specification_is_read(command, capsys):
    words, calls, _ = command
    words[1] = str(ROOT / "specs/absent.yaml")
    assert cli.main(words + ["--candidates", "0"]) == 1
    assert "--candidates must be 1 or more, not 0" in capsys.readouterr().err


def test_missing_tables_are_refused_before_any_work(command, capsys):
    words, calls, folder = command
    path = characterise.table_path(folder / "tables", "sf_85c", 4.0)
    path.unlink()
    assert cli.main(words) == 1
    error = capsys.readouterr().err
    assert "--tables" in error and str(path) in error and "make tables" in error
    assert calls == [] and not (folder / "work").exists()
