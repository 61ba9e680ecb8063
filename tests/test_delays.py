from concurrent.futures import ThreadPoolExecutor
import resource

import pytest

from neetrip import benches, circuit, cli, delays, simulate, spec as specification
from neetrip.delays import Measurement
from neetrip.errors import MeasureError, ToolError

SPEC = specification.load_spec("specs/threshold_detector.yaml")
SIZES = "designs/threshold_detector/sizes.yaml"


def test_cases_are_the_detector_bench_transients():
    chosen = delays.cases(SPEC, 20, [100, 1000])
    assert [case.name for case in chosen] == ["delay_20mv_100mhz", "delay_20mv_1ghz"]
    bench = {case.name: case for case in benches.transients(SPEC)}
    assert chosen == [bench["delay_20mv_100mhz"], bench["delay_20mv_1ghz"]]
    assert [case.cycles for case in chosen] == [1, 3]


@pytest.mark.parametrize("overdrive, frequencies", [(30, [100]), (20, [500]), (20, [100, 700])])
def test_a_case_the_bench_lacks_is_refused(overdrive, frequencies):
    with pytest.raises(ToolError, match="has no case"):
        delays.cases(SPEC, overdrive, frequencies)


def test_deck_carries_the_bench_transient_on_the_given_netlist(tmp_path):
    case = delays.cases(SPEC, 20, [1000])[0]
    deck = delays.render(SPEC, SPEC.corner("sf_n40c"), tmp_path / "cell.spice", case, "a title")
    lines = deck.splitlines()
    assert lines[0] == "* a title"
    assert lines[1].endswith("sky130.lib.spice sf")
    assert ".temp -40" in lines and ".param vdd=1.8" in lines
    assert f".include {(tmp_path / 'cell.spice').resolve()}" in lines
    assert "Vin vin 0 dc 0.9000 sin(0.9000 0.0400 1e+09 2e-10)" in lines
    # the same step, stop and load as the detector bench's deck
    bench = benches.render(SPEC, "detector")
    transient = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert transient in bench
    assert f"option {benches.TRANSIENT_OPTIONS}" in lines and f"option {benches.TRANSIENT_OPTIONS}" in bench.splitlines()
    assert "Cswitch load 0 2.5e-12" in lines and "Cswitch load 0 2.5e-12" in bench.splitlines()


def test_deck_of_several_cases_runs_each_from_its_own_operating_point(tmp_path):
    chosen = delays.cases(SPEC, 20, [100, 1000]) + delays.cases(SPEC, 200, [600])
    deck = delays.render_cases(SPEC, SPEC.corner("tt_27c"), tmp_path / "cell.spice", chosen, "a title")
    single = delays.render(SPEC, SPEC.corner("tt_27c"), tmp_path / "cell.spice", chosen[0], "a title")
    assert deck.count(".lib ") == 1
    assert "Vin vin 0 dc 0.9000 sin(0.9000 0.0400 1e+08 2e-10)" in deck.splitlines()
    assert "alter @vin[sin] = [ 0.9000 0.0400 1e+09 2e-10 ]" in deck.splitlines()
    assert "alter @vin[sin] = [ 0.9000 0.2200 6e+08 2e-10 ]" in deck.splitlines()
    transients = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert transients[0] in single and len(transients) == 3 and not any(" uic" in line for line in transients)
    for case in chosen:
        assert deck.count(f"wrdata {case.name}.txt v(vin) v(load)") == 1
    with pytest.raises(ToolError, match="at least one case"):
        delays.render_cases(SPEC, SPEC.corner("tt_27c"), tmp_path / "cell.spice", [], "a title")


def item(netlist, case, values, cpu=1.0, flag=False, corner="tt_27c"):
    return Measurement(netlist, corner, case, values, flag, cpu)


def test_report_ratios_are_against_the_first_netlist_in_either_order():
    schematic = item("schematic", "delay_20mv_1ghz", [400e-12, 500e-12], cpu=2.0)
    extracted = item("extracted", "delay_20mv_1ghz", [700e-12, 600e-12], cpu=8.0)
    text = delays.report([schematic, extracted], "cmd")
    row = text.splitlines()[-1]
    assert row == "| tt_27c | delay_20mv_1ghz | 400 / 500 | 700 / 600 | 1.40 | 2.0 | 8.0 |"
    text = delays.report([extracted, schematic], "cmd")
    assert text.splitlines()[-1] == "| tt_27c | delay_20mv_1ghz | 700 / 600 | 400 / 500 | 0.71 | 8.0 | 2.0 |"
    assert "against the extracted netlist" in text


def test_report_marks_a_flagged_transient():
    text = delays.report([item("schematic", "delay_20mv_100mhz", [3e-9], flag=True)], "cmd")
    assert "| 3000 flagged |" in text


def test_cpu_seconds_of_a_run_against_the_parent_rusage(tmp_path):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = simulate.run_job(simulate.Job("cpu", tmp_path, f"* cpu\n.lib {simulate.kit_library()} tt\n"
                                           "v1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    assert result.cpu_seconds > 0.5
    assert result.cpu_seconds == pytest.approx(spent, rel=0.02, abs=0)


def test_schematic_delay_at_tt(tmp_path):
    _, devices = circuit.load_sizes(SIZES)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(circuit.write_netlist(SIZES, devices))
    chosen = delays.cases(SPEC, 20, [100])
    with ThreadPoolExecutor(max_workers=1) as executor:
        found = delays.run(SPEC, {"schematic": netlist}, [SPEC.corner("tt_27c")], chosen, tmp_path / "runs",
                           executor=executor)
    assert len(found) == 1 and not found[0].flag
    assert 0.2e-9 < found[0].delays[0] < 0.6e-9
    assert found[0].cpu_seconds > 0


def test_missing_netlist_and_missing_waveform_fail(tmp_path):
    chosen = delays.cases(SPEC, 20, [100])
    with pytest.raises(ToolError, match="no netlist"):
        delays.run(SPEC, {"extracted": tmp_path / "none.spice"}, [SPEC.corner("tt_27c")], chosen, tmp_path)
    (tmp_path / "run").mkdir()
    result = simulate.Result("x", tmp_path / "run", {}, "")
    with pytest.raises(MeasureError, match="cannot read"):
        delays.measure(SPEC, SPEC.corner("tt_27c"), result, chosen[0], "schematic")


@pytest.mark.parametrize("word", ["schematic", "=cell.spice", "schematic="])
def test_command_refuses_a_netlist_without_name_or_path(word, capsys):
    assert cli.main(["delays", "specs/threshold_detector.yaml", "--netlist", word]) == 1
    assert "NAME=PATH" in capsys.readouterr().err


def test_command_refuses_a_netlist_named_twice(capsys):
    words = ["delays", "specs/threshold_detector.yaml", "--netlist", "a=x.spice", "--netlist", "a=y.spice"]
    assert cli.main(words) == 1
    assert "NAME=PATH" in capsys.readouterr().err
