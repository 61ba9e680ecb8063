import contextlib
import csv
from dataclasses import dataclass, replace
import math
from pathlib import Path
import pickle
from types import SimpleNamespace

import numpy as np
import pytest
import yaml

from neetrip import characterise, circuit, delays, size, spec as specification
from neetrip.equations import current_comparator as cc, threshold_detector as td, vi_converter as vi
from neetrip.errors import ToolError

ROOT = Path(__file__).resolve().parents[1]
with contextlib.chdir(ROOT):
    SPEC = specification.load_spec("specs/threshold_detector.yaml")
SIZES = ROOT / "designs/threshold_detector/sizes.yaml"
LEF = ROOT / "designs/threshold_detector/threshold_detector.lef"
_, DEVICES = circuit.load_sizes(SIZES)
VTH = SPEC.conditions.input.common_mode_v + SPEC.conditions.threshold_above_common_mode_mv * 1e-3


# search

class Bowl:
    """Squared distance from a centre, with sum(x) held at or below a limit by the sizing's penalty."""

    def __init__(self, centre, limit):
        self.centre = np.asarray(centre, dtype=float)
        self.limit = limit

    def __call__(self, x):
        excess = float(np.sum(x)) - self.limit
        if excess > 0:
            return size.INFEASIBLE * (1 + excess)
        return float(np.sum((np.asarray(x) - self.centre) ** 2))


START = np.array([0.1, 0.1, 0.1])


def test_search_finds_an_optimum_that_just_meets_its_constraint():
    # the centre lies beyond sum(x) <= 1.2, so the optimum is its projection onto the plane, 0.4 in each
    # variable, with the constraint exactly met and a score of 3 x 0.1^2
    lines = []
    found = size.search(Bowl((0.5, 0.5, 0.5), 1.2), START, 1, 10, 60, progress=lines.append)
    assert found.x == pytest.approx([0.4, 0.4, 0.4], abs=0.01)
    assert np.sum(found.x) <= 1.2
    assert found.score == pytest.approx(0.03, abs=1e-3)
    assert found.score < size.INFEASIBLE
    assert found.generations == 60 and len(lines) == 60


def test_search_reports_a_problem_missed_everywhere_as_infeasible():
    # the least sum on the unit cube is 0, just above the limit
    found = size.search(Bowl((0.5, 0.5, 0.5), -1e-3), START, 1, 10, 60, progress=None)
    assert found.score >= size.INFEASIBLE


def test_search_repeats_itself_with_the_same_seed():
    scorer = Bowl((0.5, 0.5, 0.5), 1.2)
    first = size.search(scorer, START, 3, 6, 20, progress=None)
    second = size.search(scorer, START, 3, 6, 20, progress=None)
    other = size.search(scorer, START, 4, 6, 20, progress=None)
    assert np.array_equal(first.x, second.x)
    assert first.score == second.score and first.evaluations == second.evaluations
    assert not np.array_equal(first.x, other.x)


def test_the_scorer_of_a_sizing_problem_pickles(tmp_path):
    problem = size.Problem(SPEC, DEVICES, size.VARIABLES, tmp_path, {"cin": 1e-15}, list(SPEC.corners),
                           size.SIGMA_CORNERS, size.Corrections({("delay_20mv_ps", "ss_n40c"): 1.2}))
    copy = pickle.loads(pickle.dumps(size.Scorer(problem)))
    assert copy.problem.devices == DEVICES
    assert [corner.name for corner in copy.problem.corners] == [corner.name for corner in SPEC.corners]
    assert copy.problem.corrections == problem.corrections


# correction factors

@pytest.mark.parametrize("predicted, simulated", [([1.0, 2.0], [3.0, 5.0]), ([2.0, 1.0], [5.0, 3.0]),
                                                  ([1.0, 2.0], [5.0, 3.0]), ([2.0, 1.0], [3.0, 5.0])])
def test_learn_factor_takes_the_worst_of_each_side_in_any_order(predicted, simulated):
    assert size.learn_factor(predicted, simulated) == pytest.approx(2.5)


@pytest.mark.parametrize("predicted, simulated", [([], [1.0]), ([1.0], []), ([None], [1.0]), ([1.0], [None]),
                                                  ([math.nan], [1.0]), ([1.0], [math.nan]), ([math.inf], [1.0]),
                                                  ([0.0], [1.0]), ([-1.0], [1.0])])
def test_learn_factor_learns_nothing_from_a_missing_figure(predicted, simulated):
    assert size.learn_factor(predicted, simulated) is None


def test_learn_factor_learns_nothing_from_a_nan_beside_a_number_in_either_order():
    for predicted, simulated in (([math.nan, 2.0], [3.0]), ([2.0, math.nan], [3.0]),
                                 ([2.0], [math.nan, 3.0]), ([2.0], [3.0, math.nan])):
        assert size.learn_factor(predicted, simulated) is None, (predicted, simulated)


def test_learn_raises_the_margin_where_the_simulation_found_no_edge():
    rows = [("ss_n40c", "schematic", "delay_20mv_ps", 900.0, 1100.0),
            ("ss_n40c", "extracted", "delay_20mv_ps", 1000.0, math.nan),
            ("ss_n40c", "extracted", "dispersion_ps", 200.0, 300.0),
            ("tt_27c", "schematic", "delay_20mv_ps", 800.0, math.nan),
            ("tt_27c", "schematic", "static_current_ma", 1.0, 1.25),
            ("tt_27c", "schematic", "offset_mv", 1.5, -0.5),
            ("ff_85c", "schematic", "delay_20mv_ps", math.inf, 700.0)]
    learnt = size.learn(rows, 1800.0, 1980.0)
    assert learnt.raised == {("delay_20mv_ps", "ss_n40c"): size.RAISE_STEP,
                             ("delay_20mv_ps", "tt_27c"): size.RAISE_STEP}
    assert learnt.factors == {("dispersion_ps", "ss_n40c"): pytest.approx(1.5),
                              ("static_current_ma", "tt_27c"): pytest.approx(1.25),
                              ("area_um2", "*"): pytest.approx(1.1)}
    assert learnt.shifts == {"tt_27c": pytest.approx(-2.0)}

    assert learnt.margin("delay_20mv_ps", "ss_n40c") == pytest.approx(size.MARGINS["delay_20mv_ps"] + size.RAISE_STEP)
    assert learnt.margin("delay_20mv_ps", "sf_n40c") == pytest.approx(size.MARGINS["delay_20mv_ps"])
    assert learnt.corrected("offset_mv", "tt_27c", 1.0) == pytest.approx(-1.0)
    assert learnt.corrected("offset_mv", "ff_85c", 1.0) == 1.0
    assert learnt.corrected("static_current_ma", "tt_27c", 2.0) == pytest.approx(2.5)
    assert learnt.corrected("static_current_ma", "ff_85c", 2.0) == 2.0
    assert learnt.corrected("area_um2", "*", 100.0) == pytest.approx(110.0)


def test_merged_replaces_factors_and_shifts_and_adds_raised_margins():
    key = ("delay_20mv_ps", "ss_n40c")
    old = size.Corrections({key: 1.3, ("static_current_ma", "tt_27c"): 1.1}, {"tt_27c": 1.0, "ss_n40c": 0.5},
                           {key: 0.2})
    new = size.Corrections({key: 1.1}, {"tt_27c": -0.5}, {key: 0.2, ("dispersion_ps", "sf_n40c"): 0.2})
    both = size.merged(old, new)
    assert both.factors == {key: 1.1, ("static_current_ma", "tt_27c"): 1.1}
    assert both.shifts == {"tt_27c": -0.5, "ss_n40c": 0.5}
    assert both.raised == {key: pytest.approx(0.4), ("dispersion_ps", "sf_n40c"): 0.2}
    assert both.margins == old.margins
    assert old.raised == {key: 0.2} and old.factors[key] == 1.3


@pytest.mark.parametrize("predicted, simulated, side", [(1.5, -0.5, None), (1.5, math.nan, "simulated"),
                                                        (math.nan, -0.5, "predicted"), (1.5, math.inf, "simulated")])
def test_an_offset_that_is_not_a_number_teaches_no_shift_and_says_why(predicted, simulated, side):
    rows = [("tt_27c", "schematic", "offset_mv", predicted, simulated),
            ("ss_n40c", "schematic", "offset_mv", 1.0, 2.0)]
    learnt = size.learn(rows, 1800.0, 1980.0)
    assert learnt.shifts["ss_n40c"] == pytest.approx(1.0)
    if side is None:
        assert learnt.shifts["tt_27c"] == pytest.approx(-2.0) and learnt.notes == []
    else:
        assert "tt_27c" not in learnt.shifts
        assert len(learnt.notes) == 1
        assert learnt.notes[0].startswith("No shift of the systematic offset was learnt at tt_27c, because the "
                                          f"{side} offset is ")


def test_an_offset_missing_on_both_sides_names_both():
    learnt = size.learn([("sf_n40c", "schematic", "offset_mv", math.nan, math.nan)], 1800.0, 1980.0)
    assert learnt.shifts == {}
    assert "the predicted offset is not a number and the simulated offset is not a number" in learnt.notes[0]


def test_a_factor_not_learnt_leaves_a_note():
    rows = [("ff_85c", "schematic", "delay_20mv_ps", math.inf, 700.0),
            ("tt_27c", "schematic", "static_current_ma", 0.0, 1.2),
            ("tt_27c", "schematic", "dispersion_ps", 200.0, 250.0)]
    learnt = size.learn(rows, 0.0, 1980.0)
    assert learnt.factors == {("dispersion_ps", "tt_27c"): pytest.approx(1.25)}
    assert learnt.notes == [
        "No factor of delay_20mv_ps was learnt at ff_85c (schematic), because the predicted value is infinite.",
        "No factor of static_current_ma was learnt at tt_27c (schematic), because the predicted value is 0.",
        "No area factor was learnt, because the estimate is 0 um2 and the layout 1980 um2."]


def test_notes_add_up_and_the_report_prints_them_under_the_corrections():
    first = size.learn([("tt_27c", "schematic", "offset_mv", 1.5, -0.5)], 1800.0, 1980.0)
    second = size.learn([("tt_27c", "schematic", "offset_mv", 1.5, math.nan)], 1800.0, 1980.0)
    third = size.learn([("tt_27c", "schematic", "offset_mv", 1.5, math.nan),
                        ("ss_n40c", "schematic", "offset_mv", math.nan, 0.5)], 1800.0, 1980.0)
    corrections = size.merged(size.merged(first, second), third)
    assert corrections.shifts == {"tt_27c": pytest.approx(-2.0)}
    assert len(corrections.notes) == 3 and first.notes == []

    candidate = size.Candidate(1, "start", DEVICES, Path("candidate1.yaml"), equation_misses=[], misses=[], rows=[])
    text = size.report(SPEC, [candidate], candidate, corrections, {"wall": 1.0, "cpu": 1.0},
                       {"wall": 1.0, "cpu": 1.0}, "neetrip size", 1, 4)
    tail = text.split("## Corrections after the last candidate")[1].splitlines()
    assert "| offset_mv (added, mV) | tt_27c | -2.00 |" in tail
    notes = [line for line in tail if line.startswith("- ")]
    assert notes == [
        "- No shift of the systematic offset was learnt at tt_27c, because the simulated offset is not a number. "
        "The corner keeps any shift that an earlier candidate taught. This held for 2 candidates.",
        "- No shift of the systematic offset was learnt at ss_n40c, because the predicted offset is not a number. "
        "The corner keeps any shift that an earlier candidate taught."]
    assert tail.index(notes[0]) > tail.index("| offset_mv (added, mV) | tt_27c | -2.00 |")


# verdict on a confirmation

def samples_of(sigma_mv):
    """Two trip offsets in volts whose sample sigma is sigma_mv."""
    half = sigma_mv * 1e-3 / math.sqrt(2)
    return [1e-3 - half, 1e-3 + half]


def confirmation():
    """A confirmation that meets every binding row, with a largest sigma of 2 mV."""
    schematic = {corner.name: {"delay_20mv_ns": 1.0, "dispersion_ps": 200.0, "static_current_ma": 1.0, "flagged": 0,
                               "toggle_500mhz": 1, "offset_mv": 0.0} for corner in SPEC.corners}
    extracted = {name: {"delay_20mv_ns": 1.2, "dispersion_ps": 300.0, "flagged": 0} for name in size.EXTRACTED_CORNERS}
    samples = {name: samples_of(2.0 if name == "tt_27c" else 1.0) for name in size.SIGMA_CORNERS}
    return size.Confirmation(schematic, {}, extracted, samples, 3000.0, {}, 0.0)


def edited(place, corner, figure, value):
    found = confirmation()
    if place == "area":
        found.area_um2 = value
    elif place == "samples":
        found.samples[corner] = samples_of(value)
    else:
        getattr(found, place)[corner][figure] = value
    return found


def test_a_confirmation_that_meets_every_row_has_no_misses():
    found = confirmation()
    assert found.sigmas["tt_27c"] == pytest.approx(2.0)
    assert size.unmet(SPEC, found) == []


# the schematic is held to the search's margins (1500 / 1.2 ps and 400 / 1.2 ps), the extracted cell, the
# current, the samples and the area to the bounds, and the trip point 3 x 2 mV above the common mode
BOUNDS = [
    ("schematic", "tt_27c", "delay_20mv_ns", 1.249, 1.251, "delay_20mv at tt_27c (schematic)"),
    ("schematic", "ff_85c", "dispersion_ps", 333.0, 333.7, "dispersion at ff_85c (schematic)"),
    ("schematic", "ff_85c", "static_current_ma", 1.999, 2.001, "supply_current at ff_85c (schematic)"),
    ("schematic", "sf_n40c", "toggle_500mhz", 1, 0, "toggle_500mhz at sf_n40c (schematic)"),
    ("schematic", "tt_27c", "offset_mv", -13.99, -14.01, "trip point within 3 sigma of the common mode at tt_27c"),
    ("extracted", "ss_n40c", "delay_20mv_ns", 1.499, 1.501, "delay_20mv at ss_n40c (extracted)"),
    ("extracted", "fs_85c", "dispersion_ps", 399.9, 400.1, "dispersion at fs_85c (extracted)"),
    ("samples", "sf_n40c", "sigma_mv", 4.99, 5.01, "offset_sigma at sf_n40c"),
    ("area", None, "area_um2", 4999.0, 5001.0, "area"),
]


@pytest.mark.parametrize("place, corner, figure, inside, outside, miss", BOUNDS)
def test_unmet_just_inside_and_just_outside_each_bound(place, corner, figure, inside, outside, miss):
    assert size.unmet(SPEC, edited(place, corner, figure, inside)) == []
    assert size.unmet(SPEC, edited(place, corner, figure, outside)) == [miss]


def test_unmet_holds_the_schematic_to_the_margins_it_is_given():
    found = edited("schematic", "tt_27c", "delay_20mv_ns", 1.4)
    assert size.unmet(SPEC, found) == ["delay_20mv at tt_27c (schematic)"]
    assert size.unmet(SPEC, found, dict(size.MARGINS, delay_20mv_ps=0.0)) == []


@pytest.mark.parametrize("place, corner", [("schematic", "ss_n40c"), ("schematic", "tt_27c"),
                                           ("extracted", "ss_n40c"), ("extracted", "fs_85c")])
def test_a_transient_with_no_edge_does_not_pass(place, corner):
    misses = size.unmet(SPEC, edited(place, corner, "flagged", 1))
    assert misses == [f"delay_20mv at {corner} ({place})", f"dispersion at {corner} ({place})"]


def test_the_trip_point_is_held_against_the_largest_sigma_in_either_order():
    for first, second in ((3.0, 1.0), (1.0, 3.0)):
        found = confirmation()
        found.samples.update({"tt_27c": samples_of(first), "ss_n40c": samples_of(second)})
        found.schematic["ff_85c"]["offset_mv"] = -11.1
        assert size.unmet(SPEC, found) == ["trip point within 3 sigma of the common mode at ff_85c"]


def test_a_confirmation_without_samples_does_not_pass():
    found = confirmation()
    found.samples = {}
    with pytest.raises(ToolError):
        size.unmet(SPEC, found)


def test_a_sample_with_no_trip_point_fails():
    found = confirmation()
    found.samples["tt_27c"] = [1e-3, math.nan, 2e-3]
    assert "offset_sigma at tt_27c" in size.unmet(SPEC, found)


def test_a_testbench_run_that_failed_reads_as_void_figures_and_fails():
    found = confirmation()
    found.schematic["sf_n40c"] = dict(size.VOID, failed="coarse_rising out of interval")
    misses = size.unmet(SPEC, found)
    for row in ("delay_20mv", "dispersion", "supply_current", "toggle_500mhz"):
        assert any(item.startswith(row) and "sf_n40c" in item for item in misses), row
    assert "trip point within 3 sigma of the common mode at sf_n40c" in misses


def test_a_failed_run_is_returned_not_raised(tmp_path, monkeypatch):
    def fails(job):
        raise ToolError(f"{job.name}: ngspice reported an error")

    monkeypatch.setattr(size.simulate, "run_job", fails)
    job = size.simulate.Job("deck", tmp_path / "deck", "* title\n.end\n")
    result = size.tolerant_run(job)
    assert isinstance(result, ToolError) and "deck" in str(result)


def test_a_schematic_corner_without_its_toggle_figure_fails():
    found = confirmation()
    del found.schematic["ss_n40c"]["toggle_500mhz"]
    with pytest.raises((ToolError, KeyError)):
        size.unmet(SPEC, found)


def test_a_nan_offset_is_a_trip_point_miss():
    assert size.unmet(SPEC, edited("schematic", "tt_27c", "offset_mv", math.nan)) == [
        "trip point within 3 sigma of the common mode at tt_27c"]


@pytest.mark.parametrize("place, corner, figure", [("schematic", "tt_27c", "delay_20mv_ns"),
                                                   ("schematic", "tt_27c", "static_current_ma"),
                                                   ("extracted", "ss_n40c", "delay_20mv_ns"),
                                                   ("extracted", "ss_n40c", "dispersion_ps"),
                                                   ("area", None, "area_um2")])
def test_a_nan_figure_does_not_pass(place, corner, figure):
    assert size.unmet(SPEC, edited(place, corner, figure, math.nan))


@pytest.mark.parametrize("place, corner", [("schematic", "fs_n40c"), ("extracted", "sf_n40c"),
                                           ("samples", "ff_85c")])
def test_a_confirmation_missing_a_corner_does_not_pass(place, corner):
    found = confirmation()
    del getattr(found, place)[corner]
    try:
        misses = size.unmet(SPEC, found)
    except (ToolError, KeyError):
        return
    assert misses


def test_simulated_margin_is_the_least_in_either_order():
    extracted = {"ss_n40c": {"delay_20mv_ns": 1.2, "dispersion_ps": 300.0, "flagged": 0},
                 "sf_n40c": {"delay_20mv_ns": 1.35, "dispersion_ps": 100.0, "flagged": 0}}
    schematic = {"tt_27c": {"static_current_ma": 1.0}, "ff_85c": {"static_current_ma": 1.9}}
    for order in (1, -1):
        found = size.Confirmation(dict(list(schematic.items())[::order]), {}, dict(list(extracted.items())[::order]),
                                  {}, 3000.0, {}, 0.0)
        assert size.simulated_margin(SPEC, found) == pytest.approx(0.05)


# constraints on the equations

FIGURES = {"delay_20mv_ps": 1000.0, "dispersion_ps": 200.0, "static_current_ma": 1.0, "offset_mv": 0.0,
           "sigma_mv": 2.0, "phase_margin_deg": 70.0, "impedance_ratio": 20.0}


def held(changes, names=("ss_n40c", "ff_85c"), order=1):
    """Figures of the named corners, the last one changed, in the given order."""
    found = {name: size.CornerFigures(name, dict(FIGURES)) for name in names}
    found[names[-1]].figures.update(changes)
    return dict(list(found.items())[::order])


def score(by_corner, corrections=None):
    return size.score(SPEC, by_corner, DEVICES, corrections or size.Corrections(), size.SIGMA_CORNERS)


AREA_BOUND = 5000 / (1 + size.MARGINS["area_um2"])

# bounds after the margins: 1250 ps, 333.3 ps, 1.905 mA and 4.545 mV; a phase margin of 60 degrees; a trip
# point 3 x 2 mV above the common mode
EQUATION_BOUNDS = [
    ("delay_20mv_ps", 1249.0, 1251.0),
    ("dispersion_ps", 333.0, 333.7),
    ("static_current_ma", 1.904, 1.906),
    ("sigma_mv", 4.54, 4.55),
    ("phase_margin_deg", 60.1, 59.9),
    ("offset_mv", -13.9, -14.1),
]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("figure, inside, outside", EQUATION_BOUNDS)
def test_a_figure_just_past_its_bound_makes_the_point_infeasible(figure, inside, outside, order):
    assert score(held({figure: inside}, order=order)) < size.INFEASIBLE
    assert score(held({figure: outside}, order=order)) >= size.INFEASIBLE


def test_the_area_is_held_with_its_margin():
    estimate = size.area_estimate(DEVICES)
    for factor, feasible in ((0.999, True), (1.001, False)):
        corrections = size.Corrections({("area_um2", "*"): factor * AREA_BOUND / estimate})
        assert (score(held({}), corrections) < size.INFEASIBLE) is feasible


def test_learnt_factors_and_raised_margins_tighten_the_bounds():
    assert score(held({"delay_20mv_ps": 1100.0})) < size.INFEASIBLE
    assert score(held({"delay_20mv_ps": 1100.0}), size.Corrections({("delay_20mv_ps", "ff_85c"): 1.2})) >= \
        size.INFEASIBLE
    assert score(held({"delay_20mv_ps": 1100.0}), size.Corrections(raised={("delay_20mv_ps", "ff_85c"): 0.2})) >= \
        size.INFEASIBLE
    assert score(held({"delay_20mv_ps": 1100.0}), size.Corrections(raised={("delay_20mv_ps", "ss_n40c"): 0.2})) < \
        size.INFEASIBLE
    assert score(held({"offset_mv": -13.9}), size.Corrections(shifts={"ff_85c": -0.2})) >= size.INFEASIBLE


@pytest.mark.parametrize("order", [1, -1])
def test_a_corner_the_equations_could_not_solve_is_infeasible(order):
    found = {"ss_n40c": size.CornerFigures("ss_n40c", reason="no root"),
             "ff_85c": size.CornerFigures("ff_85c", dict(FIGURES))}
    found = dict(list(found.items())[::order])
    assert size.violations(SPEC, found, DEVICES, size.Corrections(), size.SIGMA_CORNERS)[("equations", "ss_n40c")] > 0
    assert score(found) >= size.INFEASIBLE


@pytest.mark.parametrize("figure", ["delay_20mv_ps", "dispersion_ps", "static_current_ma", "sigma_mv"])
def test_a_figure_the_equations_could_not_read_is_infeasible(figure):
    assert score(held({figure: math.nan})) >= size.INFEASIBLE
    assert score(held({figure: math.inf})) >= size.INFEASIBLE


def test_a_nan_offset_is_infeasible():
    assert score(held({"offset_mv": math.nan})) >= size.INFEASIBLE


def test_a_sigma_beyond_the_trip_point_at_another_corner_counts_in_either_order():
    # tt_85c is not sampled, so its 7 mV holds no sigma row but still sets the spread: 3 x 7 mV > 20 mV
    for order in (1, -1):
        found = held({"sigma_mv": 7.0}, names=("ss_n40c", "tt_85c"), order=order)
        excess = size.violations(SPEC, found, DEVICES, size.Corrections(), size.SIGMA_CORNERS)
        assert ("sigma_mv", "tt_85c") not in excess
        assert excess[("trip_mv", "ss_n40c")] == pytest.approx(1 / 21)
        assert excess[("trip_mv", "tt_85c")] == pytest.approx(1 / 21)


@pytest.mark.parametrize("first, second", [(1100.0, 1200.0), (1200.0, 1100.0)])
def test_the_objective_takes_the_least_margin_in_either_order(first, second):
    found = {"ss_n40c": size.CornerFigures("ss_n40c", dict(FIGURES, delay_20mv_ps=first, offset_mv=-2.0,
                                                                  impedance_ratio=8.0)),
             "ff_85c": size.CornerFigures("ff_85c", dict(FIGURES, delay_20mv_ps=second, offset_mv=1.0))}
    for order in (1, -1):
        terms = size.objective_terms(SPEC, dict(list(found.items())[::order]), DEVICES, size.Corrections())
        assert terms["least margin"] == pytest.approx(0.2)
        assert terms["systematic offset"] == pytest.approx(2 / 3)
        assert terms["impedance ratio"] == pytest.approx(0.8)
        assert terms["current at ff_85c"] == pytest.approx(0.5)


def test_a_feasible_point_without_ff_85c_has_a_number_for_a_score():
    try:
        value = score(held({}, names=("ss_n40c", "tt_27c")))
    except ToolError:
        return
    assert math.isfinite(value)


# corner figures on stand-ins of the equations

@pytest.fixture
def stand_ins(monkeypatch):
    """corner_figures on stand-ins of the equations, whose results each test sets."""
    values = SimpleNamespace(
        delays={}, currents={}, ratios={"rest": 20.0, "trip": 30.0}, model=SimpleNamespace(offset=1e-3, sigma=2e-3),
        margins={"rest": cc.Margin(5.0, 2e9, 75.0, ""), "trip": cc.Margin(5.0, 3e9, 65.0, "")})

    def corner_model(*args, **kwargs):
        if isinstance(values.model, Exception):
            raise values.model
        return values.model

    def predict_delay(model, spec, overdrive, frequency, wiring, netlist):
        return td.Prediction("ff_85c", netlist, overdrive, frequency, {}, values.delays.get((overdrive, frequency),
                                                                                           1e-9))

    def supply_current(tables, devices, corner, vdd, vin, vth):
        return values.currents.get(round((vin - vth) * 1e3), 1e-3)

    monkeypatch.setattr(td, "corner_model", corner_model)
    monkeypatch.setattr(td, "predict_delay", predict_delay)
    monkeypatch.setattr(size, "supply_current", supply_current)
    monkeypatch.setattr(cc, "bias_point", lambda tables, devices, corner, state, vdd, vin, vth: state)
    monkeypatch.setattr(cc, "network", lambda tables, devices, point, sweep: SimpleNamespace(
        converter=point, comparator=None, feedback_per_current=None, loop=point))
    monkeypatch.setattr(cc, "impedance_figures", lambda sweep, converter, comparator, feedback: {
        "ratio_least": values.ratios[converter]})
    monkeypatch.setattr(cc, "margin", lambda sweep, loop: values.margins[loop])
    return values


def stand_in_figures():
    tables = object.__new__(vi.Tables)
    return size.corner_figures(SPEC, DEVICES, tables, SPEC.corner("ff_85c"), None, True)


@pytest.mark.parametrize("order", [1, -1])
def test_corner_figures_take_the_worst_of_each_figure_in_either_order(stand_ins, order):
    delays = [1.1e-9, 1.3e-9, 1.2e-9][::order]
    stand_ins.delays = {(20, mhz): delay for mhz, delay in zip((100, 600, 1000), delays)}
    stand_ins.delays[(200, 1000)] = 0.9e-9
    stand_ins.currents = dict(zip((-100, 100), [1.2e-3, 0.8e-3][::order]))
    stand_ins.ratios = dict(zip(("rest", "trip"), [20.0, 30.0][::order]))
    margins = [cc.Margin(5.0, 2e9, 75.0, ""), cc.Margin(5.0, 3e9, 65.0, "")]
    stand_ins.margins = dict(zip(("rest", "trip"), margins[::order]))
    found = stand_in_figures()
    expected = {"delay_20mv_ps": 1300.0, "dispersion_ps": 400.0, "static_current_ma": 1.2, "offset_mv": 1.0,
                "sigma_mv": 2.0, "phase_margin_deg": 65.0, "impedance_ratio": 20.0}
    assert found.reason == ""
    assert {key: found.figures[key] for key in expected} == pytest.approx(expected)


def test_a_predicted_delay_with_no_edge_is_infeasible(stand_ins):
    stand_ins.delays = {(20, 1000): math.nan}
    found = stand_in_figures()
    assert "no edge predicted at 20 mV, 1000 MHz" in found.reason
    assert found.figures["delay_20mv_ps"] == math.inf and found.figures["dispersion_ps"] == math.inf
    assert score({"ff_85c": found}) >= size.INFEASIBLE


def test_equations_that_fail_give_an_infeasible_corner(stand_ins):
    stand_ins.model = ToolError("ff_85c: the comparator's static path ends before the trip current")
    found = stand_in_figures()
    assert found.figures == {} and "static path" in found.reason
    assert score({"ff_85c": found}) >= size.INFEASIBLE


def test_a_loop_whose_gain_never_reaches_one_needs_no_margin(stand_ins):
    stand_ins.margins["trip"] = cc.Margin(0.5, math.nan, math.nan, "gain below 1")
    found = stand_in_figures()
    assert found.figures["phase_margin_deg"] == 75.0
    assert score({"ff_85c": found}) < size.INFEASIBLE


def test_a_loop_gain_above_one_at_the_top_of_the_sweep_is_not_a_held_margin(stand_ins):
    stand_ins.margins["trip"] = cc.Margin(4.0, math.nan, math.nan, "gain above 1 at the top of the sweep")
    try:
        found = stand_in_figures()
    except ToolError:
        return
    assert score({"ff_85c": found}) >= size.INFEASIBLE


# search space

def test_the_committed_sizes_survive_encode_and_decode():
    x = size.encode(size.VARIABLES, DEVICES)
    assert len(x) == len(size.VARIABLES)
    assert np.all((x >= 0) & (x <= 1))
    assert size.apply(DEVICES, size.decode(size.VARIABLES, x)) == DEVICES


def resized(changes):
    return [circuit.Device(**dict(vars(device), **changes[device.name])) if device.name in changes else device
            for device in DEVICES]


@pytest.mark.parametrize("name, change", [("mp_ref", {"w": 20.0, "nf": 5}), ("mp_ref", {"w": 84.0, "nf": 21}),
                                          ("mn_ref", {"w": 4.0, "nf": 1}), ("mn_tail", {"w": 200.0, "nf": 25}),
                                          ("mp_tail", {"w": 64.0, "nf": 16}), ("mp_drv2", {"w": 8.0, "nf": 2}),
                                          ("mn_follow", {"w": 0.5}), ("mn_feedback", {"l": 0.2}),
                                          ("mp_feedback", {"w": 4.0})])
def test_encode_refuses_a_size_off_the_space(name, change):
    with pytest.raises(ToolError, match=name):
        size.encode(size.VARIABLES, resized({name: change}))


@pytest.mark.parametrize("changes", [{"mp_ref": {"w": 24.0, "nf": 6}, "mp_sig": {"w": 28.0, "nf": 7}},
                                     {"mp_ref": {"w": 80.0, "nf": 20}, "mp_sig": {"w": 84.0, "nf": 21}},
                                     {"mn_tail": {"w": 192.0, "nf": 24}}, {"mp_inv": {"w": 4.0, "nf": 1}}])
def test_encode_takes_a_size_at_the_edge_of_the_space(changes):
    devices = resized(changes)
    assert size.apply(devices, size.decode(size.VARIABLES, size.encode(size.VARIABLES, devices))) == devices


@pytest.mark.parametrize("name, change", [("mp_sig", {"w": 56.0, "nf": 14}), ("mn_sig", {"w": 20.0, "nf": 5}),
                                          ("mp_follow", {"w": 1.0, "nf": 2})])
def test_encode_refuses_a_size_that_decodes_to_another(name, change):
    with pytest.raises(ToolError):
        size.encode(size.VARIABLES, resized({name: change}))


def test_decode_clamps_a_point_outside_the_cube():
    count = len(size.VARIABLES)
    low, high = size.decode(size.VARIABLES, [0.0] * count), size.decode(size.VARIABLES, [1.0] * count)
    assert size.decode(size.VARIABLES, [-0.5] * count) == low
    assert size.decode(size.VARIABLES, [1.5] * count) == high
    assert low["mp_ref"]["nf"] == 6 and low["mp_sig"]["nf"] == 7 and low["mn_feedback"] == {"l": 0.15}
    assert high["mp_ref"]["nf"] == 20 and high["mp_sig"]["nf"] == 21 and high["mp_follow"] == {"w": 4.0, "nf": 1}


def test_decode_refuses_a_point_of_the_wrong_length():
    with pytest.raises(ToolError):
        size.decode(size.VARIABLES, [0.5] * (len(size.VARIABLES) - 1))


# sizes files and their records

def record(**changes):
    fields = {"writer": "neetrip size", "command": "neetrip size specs/threshold_detector.yaml", "candidate": 2,
              "corners": [corner.name for corner in SPEC.corners], "netlists": {"extracted": ["ss_n40c"]},
              "samples": {"count": 40}, "margins": dict(size.MARGINS), "figures": {}, "unmet": []}
    assert set(fields) == set(size.RECORD_KEYS) - {"hash"}
    return dict(fields, **changes)


def written(tmp_path, entries=None):
    return size.write_sizes(tmp_path / "sizes.yaml", DEVICES, 6, entries if entries is not None else record())


def rewritten(path, change):
    data = yaml.safe_load(path.read_text())
    change(data)
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def test_a_fresh_record_passes(tmp_path):
    path = written(tmp_path)
    assert size.check_record(path)["writer"] == "neetrip size"
    assert circuit.load_sizes(path)[1] == DEVICES


def test_sizes_without_a_record_fail(tmp_path):
    data = yaml.safe_load(SIZES.read_text())
    data["confirmation"] = "none"
    path = tmp_path / "sizes.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(ToolError, match="no confirmation record"):
        size.check_record(path)


@pytest.mark.parametrize("key", size.RECORD_KEYS)
def test_a_record_missing_a_key_fails(tmp_path, key):
    if key == "hash":
        path = rewritten(written(tmp_path), lambda data: data["confirmation"].pop("hash"))
    else:
        path = written(tmp_path, {name: value for name, value in record().items() if name != key})
    with pytest.raises(ToolError, match=f"has no {key}"):
        size.check_record(path)


def test_the_record_of_an_unconfirmed_candidate_fails(tmp_path):
    with pytest.raises(ToolError):
        size.check_record(written(tmp_path, {"writer": "neetrip size", "unconfirmed": True}))


def test_a_record_by_another_writer_fails(tmp_path):
    with pytest.raises(ToolError, match="written by 'hand'"):
        size.check_record(written(tmp_path, record(writer="hand")))


def test_a_size_edited_after_its_record_fails(tmp_path):
    def edit(data):
        data["devices"]["mp_tail"] = {"w": 136, "l": 0.15, "nf": 17}

    path = rewritten(written(tmp_path), edit)
    circuit.load_sizes(path)
    with pytest.raises(ToolError, match="hash"):
        size.check_record(path)


# area

def test_lef_area_against_a_hand_calculation(tmp_path):
    # 64.02 um x 28.26 um = 1809.2 um2
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO threshold_detector\n  CLASS BLOCK ;\n  SIZE 64.020 BY 28.260 ;\nEND threshold_detector\n")
    assert size.lef_area(lef) == pytest.approx(1809.2, abs=0.01)
    assert size.lef_area(LEF) == pytest.approx(1809.2, abs=0.01)


def test_lef_area_of_a_missing_file_fails(tmp_path):
    with pytest.raises(ToolError):
        size.lef_area(tmp_path / "cell.lef")


@pytest.mark.parametrize("line", ["SIZE 64.O20 BY 28.260 ;", "SIZE 64.020 28.260 ;", "SIZE 64.020 BY ;", ""])
def test_lef_area_of_a_garbled_size_line_fails(tmp_path, line):
    lef = tmp_path / "cell.lef"
    lef.write_text(f"MACRO threshold_detector\n  CLASS BLOCK ;\n  {line}\nEND threshold_detector\n")
    with pytest.raises(ToolError):
        size.lef_area(lef)


@pytest.mark.parametrize("line", ["SIZE 0.000 BY 28.260 ;", "SIZE -64.020 BY 28.260 ;", "SIZE nan BY 28.260 ;"])
def test_lef_area_of_a_size_that_is_no_area_fails(tmp_path, line):
    lef = tmp_path / "cell.lef"
    lef.write_text(f"MACRO threshold_detector\n  CLASS BLOCK ;\n  {line}\nEND threshold_detector\n")
    with pytest.raises(ToolError):
        size.lef_area(lef)


def test_area_estimate_lies_near_the_committed_layout():
    assert size.area_estimate(DEVICES) == pytest.approx(size.lef_area(LEF), rel=0.1)


# extracted transients

def measurement(corner, case, delays_s, flag=False):
    return delays.Measurement("extracted", corner, case, list(delays_s), flag, 1.0)


def corner_runs(corner, fill_s, delays_by_case):
    """A measurement of every delay case at one corner, each reading fill_s but those given."""
    return [measurement(corner, case.name, delays_by_case.get(case.name, [fill_s])) for case in CASES]


CASES = size.delay_cases(SPEC)
MEASURED = (corner_runs("ss_n40c", 1.20e-9, {"delay_20mv_100mhz": [1.10e-9, 1.30e-9], "delay_200mv_1ghz": [1.40e-9]})
            + corner_runs("sf_n40c", 0.95e-9, {"delay_20mv_600mhz": [1.00e-9], "delay_50mv_600mhz": [0.90e-9]}))


def test_the_delay_cases_are_those_that_a_confirmation_runs():
    names = [case.name for case in CASES]
    assert len(names) == len(set(names)) == len(SPEC.conditions.overdrives_mv) * len(SPEC.conditions.frequencies_mhz)
    assert {"delay_20mv_100mhz", "delay_20mv_1ghz", "delay_200mv_600mhz"} <= set(names)


@pytest.mark.parametrize("order", [1, -1])
def test_extracted_figures_take_the_worst_20mv_delay_and_the_spread(order):
    figures = size.extracted_figures(SPEC, MEASURED[::order])
    # the 200 mV case is slower here, so that it shows up wherever it is taken for a 20 mV one
    assert figures["ss_n40c"] == pytest.approx({"delay_20mv_ns": 1.3, "dispersion_ps": 300.0, "flagged": 0})
    assert figures["sf_n40c"] == pytest.approx({"delay_20mv_ns": 1.0, "dispersion_ps": 100.0, "flagged": 0})


def test_a_flagged_transient_reads_as_flagged():
    items = [measurement("sf_n40c", item.case, [3e-9], flag=True)
             if (item.corner, item.case) == ("sf_n40c", "delay_20mv_600mhz") else item for item in MEASURED]
    figures = size.extracted_figures(SPEC, items)
    assert figures["sf_n40c"]["flagged"] == 1 and figures["ss_n40c"]["flagged"] == 0


@pytest.mark.parametrize("case", [case.name for case in CASES])
@pytest.mark.parametrize("corner", ["ss_n40c", "sf_n40c"])
def test_a_corner_missing_any_delay_case_fails(corner, case):
    items = [item for item in MEASURED if (item.corner, item.case) != (corner, case)]
    assert len(items) == len(MEASURED) - 1
    with pytest.raises(ToolError, match=f"{corner}: .*{case}"):
        size.extracted_figures(SPEC, items)


def test_a_case_run_twice_at_a_corner_fails():
    with pytest.raises(ToolError, match="ss_n40c: .*delay_50mv_1ghz more than once"):
        size.extracted_figures(SPEC, MEASURED + [measurement("ss_n40c", "delay_50mv_1ghz", [1.2e-9])])


def test_a_case_the_bench_does_not_run_fails():
    with pytest.raises(ToolError, match="sf_n40c: .*delay_20mv_2ghz"):
        size.extracted_figures(SPEC, MEASURED + [measurement("sf_n40c", "delay_20mv_2ghz", [1.0e-9])])


def test_a_case_with_no_delay_fails():
    items = [measurement("ss_n40c", item.case, []) if (item.corner, item.case) == ("ss_n40c", "delay_100mv_1ghz")
             else item for item in MEASURED]
    with pytest.raises(ToolError, match="ss_n40c: delay_100mv_1ghz holds no delay"):
        size.extracted_figures(SPEC, items)


def test_a_corner_without_a_20mv_transient_fails():
    spec = replace(SPEC, conditions=replace(SPEC.conditions, overdrives_mv=(50, 100, 200)))
    items = [measurement("sf_n40c", case.name, [1.0e-9]) for case in size.delay_cases(spec)]
    with pytest.raises(ToolError, match="sf_n40c: no 20 mV transient"):
        size.extracted_figures(spec, items)


# candidates file

def test_the_candidates_file_holds_simulated_over_predicted(tmp_path):
    rows = [("ss_n40c", "extracted", "delay_20mv_ps", 1000.0, 1250.0),
            ("ss_n40c", "schematic", "delay_20mv_ps", 900.0, math.nan),
            ("tt_27c", "schematic", "offset_mv", 0.0, 1.0),
            ("ff_85c", "schematic", "static_current_ma", math.inf, 1.5)]
    candidates = [size.Candidate(1, "start", DEVICES, tmp_path / "candidate1.yaml"),
                  size.Candidate(2, "search, seed 3", DEVICES, tmp_path / "candidate2.yaml", rows=rows)]
    path = size.write_csv(tmp_path / "size" / "candidates.csv", candidates)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        assert tuple(reader.fieldnames) == size.CSV_COLUMNS
        found = list(reader)
    assert len(found) == 4 and {row["candidate"] for row in found} == {"2"}
    assert found[0]["ratio"] == "1.25"
    assert (found[1]["predicted"], found[1]["simulated"], found[1]["ratio"]) == ("900", "", "")
    assert (found[2]["predicted"], found[2]["ratio"]) == ("0", "")
    assert (found[3]["predicted"], found[3]["simulated"], found[3]["ratio"]) == ("", "1.5", "")


# supply current on the tables

SUPPLY_CORNER = "ff_85c"


@pytest.fixture(scope="module")
def settled(reduced_tables):
    """The settled loop at ff_85c with vin 100 mV above vth, and the corner's tables by finger width."""
    tables = vi.Tables(reduced_tables, SUPPLY_CORNER, cc.widths(DEVICES))
    vdd = SPEC.corner(SUPPLY_CORNER).vdd
    voltages = cc.closed_loop(tables, DEVICES, vdd, VTH + 0.1, VTH)
    by_width = {width: characterise.Table.load(characterise.table_path(reduced_tables, SUPPLY_CORNER, width))
                for width in (0.42, 1.0, 4.0, 4.5, 8.0)}
    return SimpleNamespace(tables=tables, vdd=vdd, voltages=voltages, by_width=by_width)


def hand_current(settled, devices):
    """Sum of finger currents times finger counts; each entry is kind, length, finger width, fingers, vgs, vds and
    vsb, the pfet's as magnitudes."""
    total = 0.0
    for kind, length, width, fingers, vgs, vds, vsb in devices:
        assert vds >= 0 and vsb >= 0
        # a gate below its source reads the tables at vgs = 0, the device's leakage
        current, _ = settled.by_width[width].current(kind, length, max(vgs, 0.0), vds, vsb)
        total += fingers * current
    return total


def test_supply_current_against_a_hand_calculation(settled):
    v, vdd = settled.voltages, settled.vdd
    assert v["fb"] > v["cin"] and v["d1"] < v["fb"]
    hand = hand_current(settled, [
        ("pfet", 0.15, 8.0, 16, vdd - v["vbias"], vdd - v["vh"], 0.0),
        ("pfet", 0.15, 4.0, 4, vdd - v["cin"], vdd - v["fb"], 0.0),
        ("nfet", 0.15, 0.42, 1, v["fb"] - v["cin"], vdd - v["cin"], v["cin"]),
        ("pfet", 0.15, 4.0, 1, vdd - v["fb"], vdd - v["d1"], 0.0),
        ("pfet", 0.15, 4.5, 2, vdd - v["d1"], vdd - v["d2"], 0.0)])
    assert 1e-5 < hand < 2e-3
    found = size.supply_current(settled.tables, DEVICES, SPEC.corner(SUPPLY_CORNER), vdd, VTH + 0.1, VTH)
    assert found == pytest.approx(hand, rel=0.01)


def returned(settled, v):
    """The current out of vss through the nmos tail, the feedback inverter, the pmos follower and the first two
    driver stages."""
    return hand_current(settled, [
        ("nfet", 0.15, 8.0, 16, v["vbias"], v["vl"], 0.0),
        ("nfet", 0.15, 4.0, 2, v["cin"], v["fb"], 0.0),
        ("pfet", 0.15, 1.0, 1, v["cin"] - v["fb"], v["cin"], settled.vdd - v["cin"]),
        ("nfet", 0.15, 4.0, 1, v["fb"], v["d1"], 0.0),
        ("nfet", 0.15, 4.0, 1, v["d1"], v["d2"], 0.0)])


def test_supply_current_returns_through_ground(settled):
    found = size.supply_current(settled.tables, DEVICES, SPEC.corner(SUPPLY_CORNER), settled.vdd, VTH + 0.1, VTH)
    assert found == pytest.approx(returned(settled, settled.voltages), rel=0.01)


PMOS_LOADS = [circuit.Device(name, "vi", "pfet", drain, "vbias", "vdd", "vdd", 4.0, 0.15, 1)
              for name, drain in (("mp_ref_load", "vbias"), ("mp_sig_load", "cin"))]


def test_supply_current_with_the_pmos_loads_returns_through_ground(settled):
    devices = DEVICES[:6] + PMOS_LOADS + DEVICES[6:]
    voltages = cc.closed_loop(settled.tables, devices, settled.vdd, VTH + 0.1, VTH)
    found = size.supply_current(settled.tables, devices, SPEC.corner(SUPPLY_CORNER), settled.vdd, VTH + 0.1, VTH)
    assert found == pytest.approx(returned(settled, voltages), rel=0.01)


# missing tables

@pytest.fixture
def no_tables(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    return folder


def test_corner_figures_without_tables_fail(no_tables):
    with pytest.raises(ToolError, match="no table"):
        size.corner_figures(SPEC, DEVICES, no_tables, SPEC.corner("tt_27c"), None, True)


def test_timed_figures_without_tables_fail(no_tables):
    with pytest.raises(ToolError, match="no table"):
        size.timed_figures(SPEC, DEVICES, no_tables, SPEC.corner("ss_n40c"), None, True)


def test_a_search_point_without_tables_fails(no_tables):
    problem = size.Problem(SPEC, DEVICES, size.VARIABLES, no_tables, None, list(SPEC.corners), size.SIGMA_CORNERS,
                           size.Corrections())
    with pytest.raises(ToolError, match="no table"):
        size.Scorer(problem)(size.encode(size.VARIABLES, DEVICES))


def test_a_garbled_table_fails(no_tables):
    path = characterise.table_path(no_tables, "tt_27c", 4.0)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("not a table\n")
    with pytest.raises(ToolError, match="not a neetrip table"):
        size.corner_tables(no_tables, "tt_27c", [4.0])


# charge factor on a stand-in model

@dataclass(frozen=True)
class ChargeModel:
    drawn: float = 1.0
    offset: float = 1e-3
    sigma: float = 2e-3


# worst 20 mV delay of the stand-in at a factor of 1 is 1.2 ns, at 600 MHz
CHARGE_DELAYS = {100: 1.0e-9, 600: 1.2e-9, 1000: 1.1e-9}
# the bisection leaves the factor within half of this in its logarithm
CHARGE_RESOLUTION = math.log(size.CHARGE_RANGE[1] / size.CHARGE_RANGE[0]) / 2 ** size.CHARGE_STEPS


@pytest.fixture
def charge_stand_ins(monkeypatch):
    """charge_factor on a model whose delays fall as 1 / factor; each test sets the failures."""
    values = SimpleNamespace(model=ChargeModel(), early=set(), missing=set(), raising=None, calls=[])

    def corner_model(spec, devices, tables, corner, overdrives, frequencies, spread=True, half=True):
        if isinstance(values.model, Exception):
            raise values.model
        return values.model

    def predict_delay(model, spec, overdrive, frequency, wiring=None, netlist="schematic"):
        values.calls.append((overdrive, frequency, wiring))
        if values.raising:
            raise values.raising
        if frequency in values.early:
            return td.Prediction("ss_n40c", netlist, overdrive, frequency, {"driver": 50e-12}, math.nan,
                                 "the output would rise 20 ps before the input crosses vth")
        if frequency in values.missing:
            return td.Prediction("ss_n40c", netlist, overdrive, frequency, {"stored_fc": 10.0}, math.nan,
                                 "the stored charge peaks short of the trip")
        return td.Prediction("ss_n40c", netlist, overdrive, frequency, {},
                             CHARGE_DELAYS[frequency] / model.drawn)

    monkeypatch.setattr(size, "corner_tables", lambda root, corner, widths: None)
    monkeypatch.setattr(td, "corner_model", corner_model)
    monkeypatch.setattr(td, "predict_delay", predict_delay)
    return values


def charge_factor(target_ps, wiring=None):
    return size.charge_factor(SPEC, DEVICES, Path("tables"), SPEC.corner("ss_n40c"), wiring, target_ps)


@pytest.mark.parametrize("target_ps", [303.0, 1000.0, 1500.0, 4700.0])
def test_the_charge_factor_meets_its_target(charge_stand_ins, target_ps):
    wiring = {"cin": 2e-15, "fb": 1e-15}
    factor = charge_factor(target_ps, wiring)
    assert factor == pytest.approx(1200.0 / target_ps, rel=CHARGE_RESOLUTION)
    assert CHARGE_DELAYS[600] / factor * 1e12 == pytest.approx(target_ps, rel=CHARGE_RESOLUTION)
    assert all(overdrive == 20 and item == wiring for overdrive, _, item in charge_stand_ins.calls)
    assert {frequency for _, frequency, _ in charge_stand_ins.calls} == set(SPEC.conditions.frequencies_mhz)


def test_a_longer_target_takes_less_charge(charge_stand_ins):
    factors = [charge_factor(target) for target in (600.0, 1200.0, 2400.0)]
    assert factors == pytest.approx([2.0, 1.0, 0.5], rel=CHARGE_RESOLUTION)
    assert factors[0] > factors[1] > factors[2]


@pytest.mark.parametrize("target_ps", [290.0, 4900.0])
def test_a_target_out_of_the_charge_range_gives_none(charge_stand_ins, target_ps):
    # 4 times the charge reaches 300 ps, a quarter of it 4800 ps
    assert charge_factor(target_ps) is None


@pytest.mark.parametrize("error", [ToolError("ss_n40c: no rest point"), ValueError("no root")])
def test_a_model_that_cannot_be_built_gives_no_charge_factor(charge_stand_ins, error):
    charge_stand_ins.model = error
    assert charge_factor(1200.0) is None


def test_an_output_that_rises_early_counts_as_no_delay(charge_stand_ins):
    charge_stand_ins.early = {600}
    assert charge_factor(1100.0) == pytest.approx(1.0, rel=CHARGE_RESOLUTION)


def test_a_case_with_no_edge_gives_no_charge_factor(charge_stand_ins):
    charge_stand_ins.missing = {600}
    assert charge_factor(1200.0) is None


def test_a_prediction_that_fails_gives_no_charge_factor(charge_stand_ins):
    charge_stand_ins.raising = ToolError("ss_n40c: the stored charge does not rise along the comparator's static path")
    assert charge_factor(1200.0) is None


# charge targets from a confirmation

def test_charge_targets_take_the_extraction_first_and_leave_out_flagged_corners():
    found = confirmation()
    found.wiring = {"cin": 2e-15, "fb": 1e-15}
    found.extracted["ss_n40c"]["delay_20mv_ns"] = 1.3
    found.schematic["ss_n40c"]["flagged"] = 1
    found.extracted["sf_n40c"]["flagged"] = 1
    found.extracted["fs_85c"]["delay_20mv_ns"] = math.inf
    found.schematic["tt_27c"]["delay_20mv_ns"] = math.nan
    found.schematic["ff_85c"]["flagged"] = 1
    targets = size.charge_targets(SPEC, found)

    left_out = {"sf_n40c", "fs_85c", "tt_27c", "ff_85c"}
    assert set(targets) == {corner.name for corner in SPEC.corners} - left_out
    assert targets["ss_n40c"][0] == pytest.approx(1300.0)
    assert targets["ss_n40c"][1] == found.wiring
    for name, (target, wiring) in targets.items():
        if name != "ss_n40c":
            assert target == pytest.approx(1000.0) and wiring is None, name


# charge factors among the corrections

def test_a_charge_factor_replaces_the_delay_factors_of_its_corner():
    old = size.Corrections({("delay_20mv_ps", "ss_n40c"): 1.3, ("dispersion_ps", "ss_n40c"): 1.4,
                            ("static_current_ma", "ss_n40c"): 1.2, ("delay_20mv_ps", "ff_85c"): 1.1,
                            ("dispersion_ps", "ff_85c"): 0.9, ("charge", "tt_27c"): 0.8,
                            ("delay_20mv_ps", "tt_27c"): 1.05, ("area_um2", "*"): 1.1},
                           {"tt_27c": 0.5}, {("delay_20mv_ps", "ss_n40c"): 0.2})
    before = dict(old.factors)
    charges = {"ss_n40c": 1.5, "ff_85c": None}
    new = size.with_charges(old, charges)

    assert new.factors == {("charge", "ss_n40c"): 1.5, ("static_current_ma", "ss_n40c"): 1.2,
                           ("delay_20mv_ps", "ff_85c"): 1.1, ("dispersion_ps", "ff_85c"): 0.9,
                           ("charge", "tt_27c"): 0.8, ("area_um2", "*"): 1.1}
    assert new.shifts == old.shifts and new.raised == old.raised and new.margins == old.margins
    assert old.factors == before and charges == {"ss_n40c": 1.5, "ff_85c": None}
    assert len(new.notes) == 1 and "No charge factor was learnt at ff_85c" in new.notes[0] and not old.notes


# evaluation of a search point on stand-in figures

CORNERS = [corner.name for corner in SPEC.corners]
# the delay bound after its margin is 1250 ps, so these fail by 0.3 and 2.0
SLIGHT, BAD = 1625.0, 3750.0


@pytest.fixture
def timed_stand_in(monkeypatch):
    """timed_figures on fixed figures, with each corner's delay set by the test and every call recorded."""
    values = SimpleNamespace(delays={}, calls=[])

    def timed_figures(spec, devices, tables_root, corner, wiring, spread, charge=1.0):
        values.calls.append((corner.name, spread, charge))
        figures = dict(FIGURES, delay_20mv_ps=values.delays.get(corner.name, 1000.0))
        return size.CornerFigures(corner.name, figures), 0.0

    monkeypatch.setattr(size, "timed_figures", timed_figures)
    return values


def evaluated(corrections=None):
    problem = size.Problem(SPEC, DEVICES, size.VARIABLES, Path("tables"), None, list(SPEC.corners),
                           size.SIGMA_CORNERS, corrections or size.Corrections())
    return size.evaluate(problem, size.encode(size.VARIABLES, DEVICES))


def test_every_corner_is_scored_after_one_that_fails(timed_stand_in):
    timed_stand_in.delays = {CORNERS[0]: SLIGHT, CORNERS[-1]: BAD}
    assert evaluated() == pytest.approx(size.INFEASIBLE * (1 + 0.3 + 2.0))
    assert [name for name, _, _ in timed_stand_in.calls] == CORNERS


@pytest.mark.parametrize("corner", [CORNERS[1], CORNERS[-1]])
def test_a_delay_just_past_its_bound_at_a_later_corner_fails_the_point(timed_stand_in, corner):
    timed_stand_in.delays = {corner: 1249.0}
    assert evaluated() < size.INFEASIBLE
    timed_stand_in.delays = {corner: 1251.0}
    assert evaluated() == pytest.approx(size.INFEASIBLE * (1 + 1251.0 / 1250.0 - 1))


@pytest.mark.parametrize("order", [1, -1])
def test_the_point_with_less_summed_excess_wins_in_either_order(timed_stand_in, order):
    # the first point fails the first corner a little and a late corner badly, which scoring that stopped at
    # the first failing corner never saw; the second fails one middle corner by 2
    points = [{CORNERS[0]: SLIGHT, CORNERS[-1]: 7500.0}, {CORNERS[3]: BAD}][::order]
    scores = []
    for delays in points:
        timed_stand_in.delays = delays
        scores.append(evaluated())
    hidden, plain = scores[::order]
    assert plain < hidden
    assert hidden == pytest.approx(size.INFEASIBLE * (1 + 0.3 + 5.0))


def test_evaluate_passes_each_corner_its_charge_factor(timed_stand_in):
    timed_stand_in.delays = {name: 1300.0 for name in CORNERS}
    corrections = size.Corrections({("charge", "ss_n40c"): 1.5, ("charge", "fs_85c"): 0.7,
                                    ("delay_20mv_ps", "sf_n40c"): 0.9})
    assert evaluated(corrections) >= size.INFEASIBLE
    charges = {"ss_n40c": 1.5, "fs_85c": 0.7}
    assert timed_stand_in.calls == [(name, name in size.SIGMA_CORNERS, charges.get(name, 1.0)) for name in CORNERS]


def test_a_point_that_cannot_be_drawn_scores_above_every_drawable_one(timed_stand_in, monkeypatch):
    timed_stand_in.delays = {name: BAD for name in CORNERS}
    drawable = evaluated()
    monkeypatch.setattr(size, "apply", lambda devices, sizes: (_ for _ in ()).throw(ToolError("no")))
    assert evaluated() > drawable


def test_corner_figures_scale_the_converter_current(stand_ins, monkeypatch):
    stand_ins.model = ChargeModel()
    monkeypatch.setattr(td, "predict_delay", lambda model, spec, overdrive, frequency, wiring, netlist: td.Prediction(
        "ff_85c", netlist, overdrive, frequency, {}, CHARGE_DELAYS[frequency] / model.drawn))
    tables = object.__new__(vi.Tables)
    plain = size.corner_figures(SPEC, DEVICES, tables, SPEC.corner("ff_85c"), None, True)
    charged = size.corner_figures(SPEC, DEVICES, tables, SPEC.corner("ff_85c"), None, True, charge=2.0)
    assert plain.figures["delay_20mv_ps"] == pytest.approx(1200.0)
    assert charged.figures["delay_20mv_ps"] == pytest.approx(600.0)
    assert charged.figures["dispersion_ps"] == pytest.approx(plain.figures["dispersion_ps"] / 2)
    assert charged.figures["offset_mv"] == plain.figures["offset_mv"]


def test_timed_figures_pass_the_charge_on(monkeypatch):
    seen = []
    monkeypatch.setattr(size, "corner_tables", lambda root, corner, widths: None)
    monkeypatch.setattr(size, "corner_figures", lambda spec, devices, tables, corner, wiring, spread, charge:
                        seen.append(charge) or size.CornerFigures(corner.name))
    found, seconds = size.timed_figures(SPEC, DEVICES, Path("tables"), SPEC.corner("tt_27c"), None, False, 0.6)
    assert seen == [0.6] and found.corner == "tt_27c" and seconds >= 0


def test_a_worker_opens_each_corner_once_and_lazily(monkeypatch):
    loads = []

    class Loaded:
        def __init__(self, root, corner, widths, lazy=False):
            loads.append((corner, lazy))
            self.by_width = {round(widths[0], 6): object()}

    monkeypatch.setattr(size.vi, "Tables", Loaded)
    monkeypatch.setattr(size, "_TABLES", {})
    names = [corner.name for corner in SPEC.corners]
    for _ in range(2):
        for name in names:
            size.corner_tables("tables", name, [4.0])
    assert loads == [(name, True) for name in names]


def test_the_sizes_table_names_a_device_of_two_variables_once():
    candidate = size.Candidate(1, "start", DEVICES, Path("candidate1.yaml"))
    header = size.sizes_table([candidate])[0].split(" | ")
    assert header.count("mp_tail") == 1 and header.count("mp_ref") == 1
    assert len(size.sizes_table([candidate])[2].split(" | ")) == len(header)
