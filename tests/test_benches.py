import contextlib
import math
from pathlib import Path

import pytest

from neetrip import benches
from neetrip.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
VCM = 0.9
VTH = 0.92
WINDOW = 3e-9

# the committed benches name the specification by its path from the project's root
with contextlib.chdir(ROOT):
    SPEC = load_spec("specs/threshold_detector.yaml")
DETECTOR = benches.render(SPEC, "detector")
OFFSET = benches.render(SPEC, "offset")


def lines(deck):
    return [line.strip() for line in deck.splitlines()]


# amplitude, frequency, stop and wrdata line of each transient
def transients(deck):
    cases, source, stop = [], None, None
    for line in lines(deck):
        if line.startswith("alter @vin[sin]"):
            fields = line.split("[")[2].rstrip("]").split()
            source = (float(fields[1]), float(fields[2]))
        elif line.startswith("tran "):
            stop = float(line.split()[2])
        elif line.startswith("wrdata "):
            cases.append((*source, stop, line))
    return cases


def rising_crossings(amplitude, frequency, stop):
    phase = math.asin((VTH - VCM) / amplitude) / (2 * math.pi)
    times = []
    cycle = 0
    while benches.START + (phase + cycle) / frequency < stop:
        times.append(benches.START + (phase + cycle) / frequency)
        cycle += 1
    return times


# both decks

@pytest.mark.parametrize("deck", [DETECTOR, OFFSET], ids=["detector", "offset"])
def test_title_line_says_generated(deck):
    first = deck.splitlines()[0]
    assert first.startswith("* ")
    assert "generated" in first


@pytest.mark.parametrize("deck", [DETECTOR, OFFSET], ids=["detector", "offset"])
def test_sign_off_supplies_models_and_temperature(deck):
    text = deck.lower()
    for card in (".lib", ".temp", ".include"):
        assert card not in text
    assert "Vdd vdd 0 {vdd}" in lines(deck)


# detector bench

def test_detector_runs_every_transient():
    names = [case.name for case in benches.transients(SPEC)]
    assert len(names) == 14
    written = [case[3] for case in transients(DETECTOR)]
    assert sorted(written) == sorted(f"wrdata {name}.txt v(vin) v(load)" for name in names)


def test_detector_runs_each_stimulus_once():
    # the 50 mV delay case at 1 GHz and the 1 GHz toggle case share a sine, so 14 cases need 13 transients
    stimuli = [(amplitude, frequency) for amplitude, frequency, _, _ in transients(DETECTOR)]
    assert sum(line.startswith(f"tran {benches.STEP:g} ") for line in lines(DETECTOR)) == len(set(stimuli)) == 13
    shared = [case[3] for case in transients(DETECTOR) if case[:2] == (0.07, 1e9)]
    assert shared == ["wrdata delay_50mv_1ghz.txt v(vin) v(load)", "wrdata toggle_1ghz.txt v(vin) v(load)"]


def test_merged_run_takes_the_later_stop():
    cases = [benches.Transient("a", 0.07, 1e9, 3, 5.7e-9), benches.Transient("b", 0.07, 1e9, 7, 6.7e-9, True),
             benches.Transient("c", 0.04, 1e9, 3, 5.7e-9)]
    for order in (cases, cases[::-1]):
        runs = {run["names"][0]: run for run in benches.runs(order)}
        merged = runs["a"] if "a" in runs else runs["b"]
        assert sorted(merged["names"]) == ["a", "b"]
        assert merged["stop"] == "6.7e-09"
        assert runs["c"]["stop"] == "5.7e-09"


def test_transients_damp_and_solve_their_operating_points_by_source_stepping():
    body = lines(DETECTOR)
    assert body[body.index("* transients from rest, waveforms for the post script") + 1] == \
        f"option {benches.TRANSIENT_OPTIONS}"
    assert benches.TRANSIENT_OPTIONS == "xmu=0.45 trtol=40 gminsteps=0"
    assert sum(line.startswith("option ") for line in body) == 1


def test_detector_prints_static_current_four_times():
    assert lines(DETECTOR).count("print static_current_ma") == 4


def test_detector_holds_load_and_threshold():
    assert "Cswitch load 0 2.5e-12" in lines(DETECTOR)
    assert "Vth vth 0 0.920000" in lines(DETECTOR)


def test_delay_cases_run_past_the_last_fall_and_the_window():
    conditions = SPEC.conditions
    delays = [case for case in transients(DETECTOR) if " delay_" in case[3]]
    assert len(delays) == len(conditions.overdrives_mv) * len(conditions.frequencies_mhz)
    for amplitude, frequency, stop, wrdata in delays:
        overdrive = float(wrdata.split("_")[1].removesuffix("mv")) * 1e-3
        assert amplitude == pytest.approx(VTH - VCM + overdrive), wrdata
        cycles = 3 if frequency / 1e6 in conditions.delay.third_cycle_mhz else 1
        assert stop >= benches.START + (cycles - 0.5) / frequency + WINDOW, wrdata
        assert len(rising_crossings(amplitude, frequency, stop)) >= cycles, wrdata


def test_toggle_cases_cross_often_enough():
    toggle = SPEC.conditions.toggle
    cases = [case for case in transients(DETECTOR) if " toggle_" in case[3]]
    assert sorted(frequency for _, frequency, _, _ in cases) == sorted(1e6 * mhz for mhz in toggle.frequencies_mhz)
    for amplitude, frequency, stop, wrdata in cases:
        assert amplitude == pytest.approx(0.07)
        count = len(rising_crossings(amplitude, frequency, stop))
        assert count >= toggle.settle_periods + toggle.periods + 1, wrdata


def test_toggle_crossing_count_by_hand():
    # 500 MHz, 70 mV: asin(20 / 70) / (2 pi) = 0.0461 of a period, so 7 crossings end at 12.29 ns
    amplitude, frequency, stop, _ = next(case for case in transients(DETECTOR) if "toggle_500mhz" in case[3])
    assert stop == pytest.approx(13.2e-9)
    assert rising_crossings(amplitude, frequency, stop)[6] == pytest.approx(12.292e-9, abs=1e-12)


# offset bench

@pytest.mark.parametrize("deck", [DETECTOR, OFFSET], ids=["detector", "offset"])
def test_staircases_run_both_ways_coarse_then_fine(deck):
    gains = [line.split("=")[1] for line in lines(deck) if line.startswith("alter @estair[gain]=")]
    assert gains[:4] == ["0.001", "5e-05", "-0.001", "-5e-05"]
    starts = [line.split("=")[1] for line in lines(deck) if line.startswith("alter vin dc=") and "$" not in line]
    assert f"{VTH - benches.SPAN:.4f}" in starts and f"{VTH + benches.SPAN:.4f}" in starts


def staircase_level(time):
    # the B source expression, read as Python
    condition, expression = benches.staircase(SPEC)["source"].split(" ? 0 : ")
    limit = float(condition.split("<")[1])
    return 0.0 if time < limit else eval(expression, {"min": min, "floor": math.floor, "time": time})


def test_staircase_levels_settle_for_a_hold_each():
    rest, hold, edge = benches.REST, benches.HOLD, benches.EDGE
    assert staircase_level(rest / 2) == 0
    for level in (1, 17, 60):
        begin = rest + (level - 1) * hold
        assert staircase_level(begin + edge / 2) == pytest.approx(level - 0.5)
        assert staircase_level(begin + edge) == pytest.approx(level)
        assert staircase_level(begin + hold - 1e-12) == pytest.approx(level)


def test_staircase_spans_the_search():
    stair = benches.staircase(SPEC)
    assert stair["coarse_levels"] == round(2 * benches.SPAN / 1e-3)
    assert stair["fine_levels"] == 40


def test_staircase_stops_after_the_last_level():
    stair = benches.staircase(SPEC)
    rising = benches.sweeps(SPEC)[0]
    assert float(rising["coarse_stop"]) == pytest.approx(benches.REST + stair["coarse_levels"] * benches.HOLD)
    assert float(rising["fine_stop"]) == pytest.approx(benches.REST + stair["fine_levels"] * benches.HOLD)


def test_offset_bench_prints_its_figure():
    assert "print offset_mv" in lines(OFFSET)
    assert "print flagged_trip_searches" in lines(OFFSET)


@pytest.mark.parametrize("deck", [DETECTOR, OFFSET], ids=["detector", "offset"])
def test_each_search_stops_one_level_past_its_crossing(deck):
    body = lines(deck)
    # each search arms its crossing stop once before its transient and once more to pass over a crossing
    # that does not hold to the end of its level
    assert body.count("stop when v(out) gt 0.9") == 4 and body.count("stop when v(out) lt 0.9") == 4
    assert body.count("resume") == 8
    assert body.count("if out_after ge 0.9") == 2 and body.count("if out_after le 0.9") == 2
    assert body.count(f"let limit = after + 1e-12") == 4
    stair = benches.staircase(SPEC)
    assert body.count(f"if level gt {stair['coarse_levels']}") == 2
    assert body.count(f"if level gt {stair['fine_levels']}") == 2


# rendering and writing

def test_unknown_bench_is_refused():
    with pytest.raises(ValueError, match="detector, offset"):
        benches.render(SPEC, "ringing")


def test_written_benches_match_the_committed_ones(tmp_path):
    paths = benches.write(SPEC, tmp_path)
    assert [path.name for path in paths] == ["detector.sp", "offset.sp"]
    for path in paths:
        assert path.read_text() == (ROOT / "benches" / path.name).read_text()
