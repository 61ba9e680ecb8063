import shutil

import numpy as np
import pytest

from neetrip import simulate, spec as specification, study
from neetrip.errors import MeasureError, ToolError

SPEC = specification.load_spec("specs/threshold_detector.yaml")
SIZES = "designs/threshold_detector/sizes.yaml"


def test_transients_follow_the_conditions():
    cases = study.transients(SPEC)
    delays = [case for case in cases if not case.toggle]
    assert len(delays) == 12
    assert {case.cycles for case in delays if case.frequency == 1e8} == {1}
    assert {case.cycles for case in delays if case.frequency > 1e8} == {3}
    twenty = next(case for case in delays if case.name == "delay_20mv_100mhz")
    assert twenty.amplitude == pytest.approx(0.04)
    toggle = next(case for case in cases if case.name == "toggle_500mhz")
    assert toggle.amplitude == pytest.approx(0.07)
    assert toggle.cycles >= SPEC.conditions.toggle.periods + 2


def test_deck_names_its_section_seed_and_load(tmp_path):
    corner = SPEC.corner("ss_n40c")
    deck = study.render(SPEC, corner, tmp_path / "cell.spice", 0.6, 7, study.transients(SPEC), "a title")
    lines = deck.splitlines()
    assert lines[0] == "* a title"
    assert lines[1].endswith("sky130.lib.spice ss_mm")
    assert lines.index(".option seed=7") < lines.index(".temp -40")
    assert "Vth vth 0 0.620000" in lines
    assert "Cswitch load 0 2.5e-12" in lines
    assert deck.count("\ntran ") == 14
    assert "let i_below_20mv = -i(vdd) * 1e3" in deck


def test_deck_without_seed_has_no_mismatch(tmp_path):
    deck = study.render(SPEC, SPEC.corner("tt_27c"), tmp_path / "cell.spice", 0.9, None, [], "t")
    assert deck.splitlines()[1].endswith(" tt")
    assert ".option seed" not in deck


def test_figures_are_parsed_and_a_failed_measure_is_refused():
    assert simulate.parse_figures("trip_rising = 9.1e-01\nnoise line\n", "run") == {"trip_rising": 0.91}
    with pytest.raises(ToolError, match="not measured"):
        simulate.parse_figures("trip_rising = failed\n", "run")
    with pytest.raises(ToolError, match="nan"):
        simulate.parse_figures("trip_rising = nan\n", "run")


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(ToolError, match="ngspice is not on PATH"):
        simulate.run_job(simulate.Job("x", tmp_path, "* t\n.end\n"))


def test_unknown_kit_section_fails(tmp_path):
    deck = f"* nokit\n.lib {simulate.kit_library()} nokit\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(ToolError):
        simulate.run_job(simulate.Job("nokit", tmp_path, deck))


def test_delay_agrees_with_ngspice_measure(tmp_path):
    # the delay from the waveform against ngspice's own measure of the same transient
    case = study.transient("delay_20mv_100mhz", 0.04, 1e8, 1)
    corner = SPEC.corner("tt_27c")
    netlist = tmp_path / "cell.spice"
    from neetrip import circuit
    _, devices = circuit.load_sizes(SIZES)
    netlist.write_text(circuit.write_netlist(SIZES, devices))
    deck = study.render(SPEC, corner, netlist, 0.9, None, [case], "cross-check")
    deck = deck.replace("wrdata delay_20mv_100mhz.txt v(vin) v(load)\n",
                        "wrdata delay_20mv_100mhz.txt v(vin) v(load)\n"
                        "meas tran check trig v(vin) val=0.92 rise=1 targ v(load) val=0.9 rise=1\n"
                        "print check\n")
    result = simulate.run_job(simulate.Job("check", tmp_path / "run", deck))
    point = study.measure(SPEC, corner, study.Point("tt_27c", 0.9, None), result, [case])
    assert point.figures["delay_20mv_ns"] == pytest.approx(result.figures["check"] * 1e9, abs=0.002)
    assert 0.1 < point.figures["delay_20mv_ns"] < 1.5


def write_wave(path, delay, frequency=1e8, amplitude=0.04, stop=13.2e-9):
    time = np.arange(0, stop, 5e-12)
    vin = 0.9 + amplitude * np.sin(2 * np.pi * frequency * np.clip(time - study.START, 0, None))
    crossing = study.START + np.arcsin(0.02 / amplitude) / (2 * np.pi * frequency)
    fall = study.START + (0.5 / frequency) - np.arcsin(0.02 / amplitude) / (2 * np.pi * frequency)
    out = 1.8 * np.clip((time - crossing - delay) / 20e-12 + 0.5, 0, 1)
    out -= 1.8 * np.clip((time - fall - delay) / 20e-12 + 0.5, 0, 1)
    rows = "\n".join(f"{t:.6e} {a:.6e} {b:.6e}" for t, a, b in zip(time, vin, out))
    path.write_text("time v(vin) v(load)\n" + rows + "\n")


@pytest.mark.parametrize("first, second", [(300e-12, 700e-12), (700e-12, 300e-12)])
def test_measure_takes_the_largest_delay_and_current_in_either_order(tmp_path, first, second):
    cases = [study.transient("delay_20mv_100mhz", 0.04, 1e8, 1), study.transient("delay_200mv_100mhz", 0.22, 1e8, 1)]
    write_wave(tmp_path / "delay_20mv_100mhz.txt", first)
    write_wave(tmp_path / "delay_200mv_100mhz.txt", second, amplitude=0.22)
    currents = {"i_below_100mv": 1.2, "i_above_100mv": 1.7} if first < second else {"i_below_100mv": 1.7, "i_above_100mv": 1.2}
    figures = {"trip_rising": 0.9150, "trip_falling": 0.9140, **currents}
    result = simulate.Result("fake", tmp_path, figures, "")
    point = study.measure(SPEC, SPEC.corner("tt_27c"), study.Point("tt_27c", 0.9, None), result, cases)
    assert point.figures["delay_20mv_ns"] == pytest.approx(first * 1e9, abs=0.002)
    assert point.figures["dispersion_ps"] == pytest.approx(abs(second - first) * 1e12, abs=2)
    assert point.figures["static_current_ma"] == pytest.approx(1.7)
    assert point.figures["offset_mv"] == pytest.approx(-5.5)
    assert point.figures["flagged"] == 0


def test_measure_refuses_a_missing_waveform(tmp_path):
    cases = [study.transient("delay_20mv_100mhz", 0.04, 1e8, 1)]
    result = simulate.Result("fake", tmp_path, {"trip_rising": 0.92, "trip_falling": 0.92, "i_below_100mv": 1.0}, "")
    with pytest.raises(MeasureError, match="delay_20mv_100mhz"):
        study.measure(SPEC, SPEC.corner("tt_27c"), study.Point("tt_27c", 0.9, None), result, cases)


def test_source_shift_moves_only_the_threshold_source(tmp_path):
    deck = study.render(SPEC, SPEC.corner("tt_27c"), tmp_path / "cell.spice", 0.9, None, [], "t", source_shift=-0.005)
    assert "Vth vth 0 0.915000" in deck
    assert "dc vin 0.8200 1.0200 0.02" in deck
    assert "alter vin dc=0.820000" in deck


def test_trip_search_narrows_from_the_whole_span_to_the_fine_step():
    rising, falling = study.trip_sweeps(SPEC.conditions.offset_sweep, 0.92)
    assert (rising["start"], rising["stop"], falling["start"], falling["stop"]) == ("0.8200", "1.0200", "1.0200", "0.8200")
    assert [level["step"] for level in rising["levels"]] == ["0.02", "0.005", "0.001", "0.00025", "5e-05"]
    assert [level["step"] for level in falling["levels"]] == ["-0.02", "-0.005", "-0.001", "-0.00025", "-5e-05"]
    assert [level["name"] for level in rising["levels"]][2:] == ["coarse_rising", "rising_3", "trip_rising"]
    assert [level["origin"] for level in falling["levels"]] == [None, None, None, "coarse_falling + 0.001", None]


def test_trip_search_whose_grid_does_not_divide_the_span_is_refused(monkeypatch):
    monkeypatch.setattr(study, "COARSE_GRIDS", (30, 5, 1))
    with pytest.raises(ToolError, match="does not divide"):
        study.trip_sweeps(SPEC.conditions.offset_sweep, 0.92)


def test_trip_search_without_a_crossing_fails(tmp_path):
    from neetrip import circuit
    _, devices = circuit.load_sizes(SIZES)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(circuit.write_netlist(SIZES, devices))
    deck = study.render(SPEC, SPEC.corner("tt_27c"), netlist, 0.9, None, [], "t", source_shift=0.3)
    with pytest.raises(ToolError, match="rising_0"):
        simulate.run_job(simulate.Job("none", tmp_path / "run", deck))
