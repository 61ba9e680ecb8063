import contextlib
from pathlib import Path

import pytest

from neetrip import benches, simulate
from neetrip.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
with contextlib.chdir(ROOT):
    SPEC = load_spec("specs/threshold_detector.yaml")
FINE_MV = SPEC.conditions.offset_sweep.fine_step_mv

# a stand-in comparator without kit models: its trip point lies the offset plus the hysteresis above vth on the
# way up and the offset less the hysteresis on the way down, held by an RC memory of its own output
STAND_IN = """\
.subckt threshold_detector vin vth out vdd vss
Bcompare out vss V = 0.9 + 0.9 * tanh((v(vin) - v(vth) - {offset} + {hysteresis} * (v(memory, vss) - 0.9) / 0.9) / 1e-4)
Rmemory out memory 1k
Cmemory memory vss 1p
.ends
"""


# a stand-in whose output also goes high in the first 1.5 ns of a level within 1 mV above pulse mV, and falls
# back while the level holds, as the extracted cell's did at one level of one mismatch sample
PULSING = """\
.subckt threshold_detector vin vth out vdd vss
Bcompare raw vss V = 1.8 * min(1, 0.5 + 0.5 * tanh((v(vin) - v(vth) - {offset}) / 1e-4) +
+ (0.5 + 0.5 * tanh((v(vin) - v(vth) - {pulse}) / 1e-4)) * (0.5 - 0.5 * tanh((v(vin) - v(vth) - {pulse} - 1e-3) / 1e-4)) *
+ (time > 5e-9 && (time - 5e-9) / 5e-9 - floor((time - 5e-9) / 5e-9) < 0.3 ? 1 : 0))
Rout raw out 1k
Cout out vss 0.2p
.ends
"""


def offset_run(tmp_path, offset_mv, hysteresis_mv=0.0, name="offset", pulse_mv=None):
    deck = benches.render(SPEC, name)
    if pulse_mv is None:
        cell = STAND_IN.format(offset=f"{offset_mv * 1e-3:g}", hysteresis=f"{hysteresis_mv * 1e-3:g}")
    else:
        cell = PULSING.format(offset=f"{offset_mv * 1e-3:g}", pulse=f"{pulse_mv * 1e-3:g}")
    text = f"* trip search on a stand-in comparator\n.param vdd=1.8\n{cell}" + deck[deck.index("\n") + 1:]
    return simulate.run_job(simulate.Job(name, tmp_path / name, text)).figures


@pytest.mark.parametrize("offset_mv", [3.3, -12.7])
def test_trip_of_a_known_comparator(tmp_path, offset_mv):
    figures = offset_run(tmp_path, offset_mv)
    assert figures["flagged_trip_searches"] == 0
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=FINE_MV)


def test_hysteresis_is_averaged(tmp_path):
    # up at +3.4 mV, down at +2.6 mV
    figures = offset_run(tmp_path, 3.0, hysteresis_mv=0.4)
    assert figures["flagged_trip_searches"] == 0
    assert figures["offset_mv"] == pytest.approx(3.0, abs=FINE_MV)


def test_hysteresis_wider_than_the_fine_margin_is_flagged(tmp_path):
    # up at +5 mV and down at +1 mV, so the falling fine search, which starts 1 mV above the coarse crossing,
    # finds the output already low at its operating point
    figures = offset_run(tmp_path, 3.0, hysteresis_mv=2.0)
    assert figures["flagged_trip_searches"] == 1
    assert abs(figures["offset_mv"]) == benches.FLAG_MV


@pytest.mark.xfail(strict=True, reason="the stand-in's pulse falls between two 2.5 ns time steps, the step that "
                   "resolves it spans the next level's ramp, and the crossing is put in the level before it, which "
                   "reads out as held; listed as neetrip:benches:trip_search_step_across_a_level in signoff/pending")
def test_a_crossing_that_does_not_hold_to_the_end_of_its_level_is_passed_over(tmp_path):
    # the rising coarse level at +3 mV pulses and falls back, so the first level that holds is +7 mV
    figures = offset_run(tmp_path, 7.0, pulse_mv=2.5)
    assert figures["flagged_trip_searches"] == 0
    assert figures["offset_mv"] == pytest.approx(7.0, abs=FINE_MV)


@pytest.mark.parametrize("offset_mv", [29.0, -29.0])
def test_trip_just_inside_the_span_is_found(tmp_path, offset_mv):
    figures = offset_run(tmp_path, offset_mv)
    assert figures["flagged_trip_searches"] == 0
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=FINE_MV)


@pytest.mark.parametrize("offset_mv, sign", [(31.0, 1), (-31.0, -1), (200.0, 1), (-200.0, -1)])
def test_trip_past_the_span_prints_the_flag(tmp_path, offset_mv, sign):
    figures = offset_run(tmp_path, offset_mv)
    assert figures["flagged_trip_searches"] == 1
    assert figures["offset_mv"] == sign * benches.FLAG_MV


def test_detector_deck_prints_the_flag_and_runs_on(tmp_path):
    # the deck goes on to its transients after a search that ran off its span, so that the delays are read
    figures = offset_run(tmp_path, 45.0, name="detector")
    assert figures["flagged_trip_searches"] == 1
    assert figures["systematic_offset_mv"] == benches.FLAG_MV
    written = {path.name for path in (tmp_path / "detector").glob("*.txt")}
    assert {f"{case.name}.txt" for case in benches.transients(SPEC)} <= written
