import contextlib
from pathlib import Path

import pytest

from neetrip import circuit, load, spec as specification
from neetrip.equations import threshold_detector as detector, vi_converter as vi

ROOT = Path(__file__).resolve().parents[1]
with contextlib.chdir(ROOT):
    SPEC = specification.load_spec("specs/threshold_detector.yaml")
SIZES = ROOT / "designs/threshold_detector/sizes.yaml"

@pytest.fixture(scope="module")
def tables(detector_tables):
    return detector_tables


@pytest.fixture(scope="module")
def compared(detector_runs):
    comparisons = detector.compare(detector_runs.predictions, detector_runs.benches)
    comparisons += detector.compare_offsets({**detector_runs.models, **detector_runs.offsets}, detector_runs.benches)
    return detector_runs.models, detector_runs.predictions, comparisons


def test_the_comparisons_cover_every_case(compared):
    kinds = {}
    for item in compared[2]:
        kinds[item.kind] = kinds.get(item.kind, 0) + 1
    cases = len(SPEC.conditions.overdrives_mv) * (1 + 2 * 2)
    assert kinds == {"delay": len(detector.DELAY_CORNERS) * cases, "dispersion": len(detector.DELAY_CORNERS),
                     "offset": len(SPEC.corners), "sigma": 2 * len(detector.SIGMA_CORNERS)}


@pytest.mark.parametrize("kind", ["delay", "dispersion", "offset", "sigma"])
def test_equations_lie_within_their_tolerance_of_the_benches(compared, kind):
    missed = [f"{item.corner} {item.where}: {item.predicted:.4g} against {item.simulated:.4g}" for item in compared[2]
              if item.kind == kind and not item.within]
    assert not missed


def test_driver_delay_against_a_hand_calculation_from_the_tables(compared, tables):
    """Each stage's delay by hand is its node capacitance times vdd/2 over the pulling device's current, the mean
    of the table's currents at vds = vdd and vdd/2 with the gate at the rail; the last stage charges the whole
    load as well. A step at every gate is the fastest a stage can be driven, so the model, whose stages see each
    other's ramps and the load's inductance, must lie between the hand sum and 1.5 times it."""
    models, predictions, _ = compared
    model = models["tt_27c"]
    _, devices = circuit.load_sizes(SIZES)
    corner = SPEC.corner("tt_27c")
    corner_tables = vi.Tables(tables, corner.name, [device.finger_width for device in devices])
    ladder = load.ladder(SPEC.load)
    vdd = corner.vdd
    hand = 0.0
    for number, (stage, node) in enumerate(zip(detector.driver_stages(devices), model.stages), start=1):
        falling = number % 2 == 1
        pulling = next(device for device in stage if device.kind == ("nfet" if falling else "pfet"))
        currents = []
        for vds in (vdd, vdd / 2):
            terminals = (vds, vdd, 0.0, 0.0) if falling else (vdd - vds, 0.0, vdd, vdd)
            currents.append(abs(vi.drain_current(corner_tables, pulling, terminals)))
        capacitance = node.capacitance
        if number == len(model.stages):
            capacitance += ladder.trace_c + ladder.switch_c
        hand += capacitance * vdd / 2 / (sum(currents) / 2)
    item = next(item for item in predictions if (item.corner, item.overdrive_mv, item.frequency_mhz) ==
                ("tt_27c", 200, 1000))
    assert 150e-12 < hand < 300e-12
    assert hand <= item.terms["driver"] <= 1.5 * hand
