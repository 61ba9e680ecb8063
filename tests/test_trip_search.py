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


def offset_run(tmp_path, offset_mv, hysteresis_mv=0.0, name="offset"):
    deck = benches.render(SPEC, name)
    cell = STAND_IN.format(offset=f"{offset_mv * 1e-3:g}", hysteresis=f"{hysteresis_mv * 1e-3:g}")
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
