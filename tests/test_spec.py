import json
from pathlib import Path
import tomllib

import pytest
import yaml

from neetrip.spec import CORNERS, ROWS, SpecError, check_against_limits, load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "threshold_detector.yaml"
LIMITS = ROOT / "signoff" / "threshold_detector.limits.toml"
CASES = Path(__file__).resolve().parent / "cases" / "spec"


# case files hold only what differs from the real file, with entries matched by name
def merged(base, change):
    if isinstance(base, dict) and isinstance(change, dict):
        result = dict(base)
        for key, value in change.items():
            result[key] = merged(base[key], value) if key in base else value
        return result
    if isinstance(base, list) and isinstance(change, list) and change and isinstance(change[0], dict):
        entries = {entry["name"]: dict(entry) for entry in base}
        for entry in change:
            if entry.get("drop"):
                del entries[entry["name"]]
                continue
            target = entries.setdefault(entry["name"], {})
            for key in entry.get("remove", []):
                del target[key]
            target.update({key: value for key, value in entry.items() if key != "remove"})
        return list(entries.values())
    return change


def spec_case(name, tmp_path):
    data = merged(yaml.safe_load(SPEC.read_text()), yaml.safe_load((CASES / name).read_text()))
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def limits_case(name, tmp_path):
    data = tomllib.loads(LIMITS.read_text())
    if name:
        data = merged(data, tomllib.loads((CASES / name).read_text()))
    lines = [f"{key} = {toml_value(value)}" for key, value in data.items() if not isinstance(value, list)]
    for key, value in data.items():
        for entry in value if isinstance(value, list) else []:
            lines += ["", f"[[{key}]]"] + [f"{field} = {toml_value(item)}" for field, item in entry.items()]
    path = tmp_path / "limits.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def disagreements(spec, limits_path):
    with pytest.raises(SpecError) as caught:
        check_against_limits(spec, limits_path)
    return str(caught.value).splitlines()[1:]


# real files
def test_real_spec_loads():
    spec = load_spec(SPEC)
    assert [row.name for row in spec.rows] == list(ROWS)
    assert sorted(corner.name for corner in spec.corners) == sorted(CORNERS)
    assert spec.row("offset_sigma").corners == ("tt_27c", "ss_n40c", "sf_n40c", "ff_85c")
    assert spec.conditions.static_current.vin_from_vth_mv == (-100, -20, 20, 100)


def test_real_spec_agrees_with_limits():
    check_against_limits(load_spec(SPEC), LIMITS)


def test_rewritten_limits_agree(tmp_path):
    check_against_limits(load_spec(SPEC), limits_case(None, tmp_path))


# refused specification files
@pytest.mark.parametrize("case, field", [
    ("garbled.yaml", "not YAML"),
    ("not_a_mapping.yaml", "top level"),
    ("duplicate_key.yaml", "duplicate key 'kit'"),
])
def test_unreadable_spec_fails(case, field):
    with pytest.raises(SpecError, match=field) as caught:
        load_spec(CASES / case)
    assert case in str(caught.value)


@pytest.mark.parametrize("case, field", [
    ("nokit.yaml", "kit: 'nokit'"),
    ("missing_row.yaml", "rows: dispersion is missing"),
    ("missing_corner.yaml", "corners: sf_n40c is missing"),
    ("malformed_corner.yaml", r"corners\[ss_85c\]: the name"),
    ("corner_vdd.yaml", r"corners\[ff_27c\]\.vdd: 1.62 V differs from the supply"),
    ("extra_corner.yaml", r"corners\[tt_125c\]: not a corner of the project"),
    ("no_bound.yaml", r"rows\[area\]: has no bound"),
    ("wrong_type.yaml", r"rows\[delay_20mv\]\.max: must be a number"),
    ("unknown_row_key.yaml", r"rows\[delay_20mv\]\.typ: unknown key"),
    ("unknown_key.yaml", "supply_v: unknown key"),
    ("three_sections.yaml", r"load\.trace\.sections: must be at least 4"),
])
def test_bad_spec_fails(case, field, tmp_path):
    path = spec_case(case, tmp_path)
    with pytest.raises(SpecError, match=field) as caught:
        load_spec(path)
    assert str(path) in str(caught.value)


def test_duplicated_corner_fails(tmp_path):
    data = yaml.safe_load(SPEC.read_text())
    data["corners"].append(dict(data["corners"][0]))
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(SpecError, match=r"corners\[tt_n40c\]: duplicated"):
        load_spec(path)


def test_missing_spec_fails(tmp_path):
    with pytest.raises(SpecError, match="cannot be read"):
        load_spec(tmp_path / "absent.yaml")


# disagreements with the limits
@pytest.mark.parametrize("case, line", [
    ("looser_max.yaml", "rows[delay_20mv].max: 1.6 in the specification, 1.5 in the limits"),
    ("tighter_max.yaml", "rows[delay_20mv].max: 1.4 in the specification, 1.5 in the limits"),
    ("looser_min.yaml", "rows[systematic_offset].min: -3.5 in the specification, -3 in the limits"),
    ("tighter_min.yaml", "rows[systematic_offset].min: -2.5 in the specification, -3 in the limits"),
    ("fewer_samples.yaml", "rows[offset_sigma].samples: 39 in the specification, 40 in the limits"),
    ("range_error_binding.yaml", "rows[range_error].stretch: False in the specification, True in the limits"),
])
def test_spec_change_disagrees(case, line, tmp_path):
    assert disagreements(load_spec(spec_case(case, tmp_path)), LIMITS) == [f"  {line}"]


@pytest.mark.parametrize("case, line", [
    ("corner_temperature.toml", "corners[ss_85c].temp: 85 in the specification, 90 in the limits"),
    ("limits_nokit.toml", "kit: 'sky130' in the specification, 'nokit' in the limits"),
    ("unknown_limit_key.toml", "spec[area].typ: a key of the limits that is not compared"),
    ("offset_corners.toml", "rows[offset_sigma].corners: ('ff_85c', 'sf_n40c', 'ss_n40c', 'tt_27c') in the specification, "
                            "('ff_85c', 'ss_n40c', 'tt_27c') in the limits"),
])
def test_limits_change_disagrees(case, line, tmp_path):
    assert disagreements(load_spec(SPEC), limits_case(case, tmp_path)) == [f"  {line}"]


def test_every_disagreement_is_listed(tmp_path):
    spec = load_spec(spec_case("looser_max.yaml", tmp_path))
    lines = disagreements(spec, limits_case("corner_temperature.toml", tmp_path))
    assert len(lines) == 2


def test_missing_limits_fails(tmp_path):
    with pytest.raises(SpecError, match="cannot be read"):
        check_against_limits(load_spec(SPEC), tmp_path / "absent.toml")


def test_garbled_limits_fails():
    with pytest.raises(SpecError, match="garbled.toml: not TOML"):
        check_against_limits(load_spec(SPEC), CASES / "garbled.toml")
