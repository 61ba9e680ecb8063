import contextlib
from dataclasses import replace
import math
from pathlib import Path
import re
from types import SimpleNamespace

import numpy as np
import pytest

from neetrip import circuit, delays, load, simulate, spec as specification
from neetrip.equations import kernel, threshold_detector as detector, vi_converter as vi
from neetrip.errors import MeasureError, ToolError

ROOT = Path(__file__).resolve().parents[1]
with contextlib.chdir(ROOT):
    SPEC = specification.load_spec("specs/threshold_detector.yaml")
SIZES = ROOT / "designs/threshold_detector/sizes.yaml"
HALF_PAIR_PATCH = ROOT / "tests/faults/half_input_pair.patch"


# equation against bench

@pytest.mark.parametrize("ratio, within", [(1.499, True), (1.501, False), (1 / 1.499, True), (1 / 1.501, False)])
def test_a_delay_is_within_a_factor_of_one_and_a_half_either_way(ratio, within):
    assert detector.Comparison("delay", "tt_27c", "", ratio * 400e-12, 400e-12).within is within


@pytest.mark.parametrize("predicted, simulated, within", [(0.1e-3, 1.599e-3, True), (0.1e-3, 1.601e-3, False),
                                                          (-8.0e-3, -11.0e-3, True)])
def test_an_offset_is_within_one_and_a_half_millivolts_or_the_factor(predicted, simulated, within):
    assert detector.Comparison("offset", "tt_27c", "systematic", predicted, simulated).within is within


def test_figures_of_opposite_sign_disagree():
    assert not detector.Comparison("delay", "tt_27c", "", 300e-12, -300e-12).within
    assert not detector.Comparison("offset", "tt_27c", "systematic", 4e-3, -4e-3).within


@pytest.mark.parametrize("predicted, simulated, within", [(math.nan, 500e-12, False), (500e-12, math.nan, False),
                                                          (math.nan, math.nan, True)])
def test_a_missing_edge_agrees_only_with_a_missing_edge(predicted, simulated, within):
    assert detector.Comparison("delay", "ss_n40c", "", predicted, simulated).within is within


# dispersion and largest

@pytest.mark.parametrize("delays", [[700e-12, 1100e-12, 900e-12], [1100e-12, 900e-12, 700e-12]])
def test_dispersion_is_the_largest_less_the_smallest_delay(delays):
    assert detector.dispersion(delays) == pytest.approx(400e-12)


def test_a_missing_delay_leaves_no_dispersion():
    assert math.isnan(detector.dispersion([700e-12, math.nan, 900e-12]))


def test_no_delays_have_no_dispersion():
    with pytest.raises(ToolError):
        detector.dispersion([])


@pytest.mark.parametrize("values", [[(1.2, "tt_27c"), (1.4, "ss_n40c")], [(1.4, "ss_n40c"), (1.2, "tt_27c")]])
def test_the_largest_is_picked_in_either_order(values):
    assert detector.largest(values, "delay") == (1.4, "ss_n40c")


def test_a_missing_edge_counts_as_the_largest():
    worst, corner = detector.largest([(1.4, "tt_27c"), (math.nan, "sf_n40c"), (9.0, "fs_85c")], "delay")
    assert math.isnan(worst) and corner == "sf_n40c"


def test_nothing_to_judge_fails():
    with pytest.raises(ToolError, match="no delay to judge"):
        detector.largest([], "delay")


# rows of the specification

def stand_in(offset=0.0, sigma=2e-3, half_sigma=2.8e-3):
    return SimpleNamespace(offset=offset, sigma=sigma, half_pair={"sigma": half_sigma, "offset": offset})


def predicted(corner, delay, overdrive=20, frequency=100):
    return detector.Prediction(corner, "schematic", overdrive, frequency, {}, delay)


def judged(models, predictions, row, where=None):
    chosen = [item for item in detector.judge(SPEC, models, predictions)
              if item.row == row and where in (None, item.where)]
    assert len(chosen) == 1
    return chosen[0]


MODELS = {"tt_27c": stand_in(), "ss_n40c": stand_in()}


@pytest.mark.parametrize("past, met", [(-0.001, True), (0.001, False)])
def test_delay_at_20_mv_either_side_of_its_bound(past, met):
    delay = SPEC.row("delay_20mv").max + past
    predictions = [predicted("tt_27c", 1.0e-9), predicted("ss_n40c", delay * 1e-9)]
    check = judged(MODELS, predictions, "delay_20mv")
    assert check.met is met
    assert check.worst == pytest.approx(delay) and check.corner == "ss_n40c"


@pytest.mark.parametrize("past, met", [(-1, True), (1, False)])
def test_dispersion_either_side_of_its_bound(past, met):
    spread = SPEC.row("dispersion").max + past
    predictions = [predicted("tt_27c", 1.0e-9), predicted("tt_27c", 1.2e-9, 50),
                   predicted("ss_n40c", 1.0e-9), predicted("ss_n40c", 1.0e-9 + spread * 1e-12, 50)]
    check = judged(MODELS, predictions, "dispersion")
    assert check.met is met
    assert check.worst == pytest.approx(spread) and check.corner == "ss_n40c"


@pytest.mark.parametrize("where", ["design", "half pair"])
@pytest.mark.parametrize("past, met", [(-0.01, True), (0.01, False)])
def test_offset_sigma_either_side_of_its_bound(where, past, met):
    sigma = (SPEC.row("offset_sigma").max + past) * 1e-3
    models = {"tt_27c": stand_in(), "sf_n40c": stand_in(sigma=sigma, half_sigma=sigma)}
    check = judged(models, [], "offset_sigma", where)
    assert check.met is met
    assert check.worst == pytest.approx(sigma * 1e3) and check.corner == "sf_n40c"


@pytest.mark.parametrize("bound, past, met", [("max", -0.01, True), ("max", 0.01, False), ("min", 0.01, True),
                                              ("min", -0.01, False)])
def test_systematic_offset_either_side_of_both_bounds(bound, past, met):
    offset = getattr(SPEC.row("systematic_offset"), bound) + past
    models = {"tt_27c": stand_in(offset=0.5e-3), "ff_85c": stand_in(offset=offset * 1e-3)}
    check = judged(models, [], "systematic_offset")
    assert check.met is met
    assert check.worst == pytest.approx(offset) and check.corner == "ff_85c"


def test_a_missing_edge_at_20_mv_is_not_met():
    predictions = [predicted("tt_27c", 1.0e-9), predicted("fs_85c", math.nan)]
    check = judged(MODELS | {"fs_85c": stand_in()}, predictions, "delay_20mv")
    assert not check.met and check.corner == "fs_85c"


def test_the_worst_corner_is_picked_in_either_order():
    models = {"tt_27c": stand_in(offset=-2.0e-3, sigma=4.0e-3, half_sigma=5.0e-3),
              "ss_n40c": stand_in(offset=1.0e-3, sigma=3.0e-3, half_sigma=5.5e-3)}
    predictions = [predicted("tt_27c", 1.0e-9), predicted("tt_27c", 1.1e-9, 50),
                   predicted("ss_n40c", 1.3e-9), predicted("ss_n40c", 1.0e-9, 50)]
    forward = detector.judge(SPEC, models, predictions)
    backward = detector.judge(SPEC, dict(reversed(models.items())), predictions[::-1])
    assert [(item.row, item.where, item.worst, item.corner) for item in forward] == \
        [(item.row, item.where, item.worst, item.corner) for item in backward]
    assert [item.corner for item in forward] == ["ss_n40c", "ss_n40c", "tt_27c", "ss_n40c", "tt_27c"]


# mismatch

def test_threshold_sigma_of_an_nfet_and_a_pfet_by_hand():
    nfet = circuit.Device("mn_ref", "vi", "nfet", "vbias", "vth", "vl", "vss", 16.0, 0.15, 4)
    pfet = circuit.Device("mp_ref", "vi", "pfet", "vbias", "vth", "vh", "vdd", 48.0, 0.15, 12)
    nfet_sigma = (3.356e-3 / math.sqrt(16 * 0.15) * (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 16 + 0.965)
                  * (0.001 * 56 / (16 * 0.15) + 0.999))
    pfet_sigma = 5.856e-3 / math.sqrt(48 * 0.15)
    assert detector.threshold_sigma(nfet) == pytest.approx(nfet_sigma, rel=1e-9)
    assert detector.threshold_sigma(pfet) == pytest.approx(pfet_sigma, rel=1e-9)


def test_a_device_kind_without_a_coefficient_fails():
    device = circuit.Device("q1", "vi", "pnp", "vss", "vss", "vdd", "vss", 1.0, 1.0, 1)
    with pytest.raises(ToolError, match="no mismatch coefficient for pnp"):
        detector.threshold_sigma(device)


def test_offset_sigma_is_the_root_sum_of_squares():
    # sqrt(w l) of 1 and 2 um, so the pfets draw 5.856 and 2.928 mV
    small = circuit.Device("mp_a", "vi", "pfet", "a", "g", "vdd", "vdd", 4.0, 0.25, 1)
    large = circuit.Device("mp_b", "vi", "pfet", "b", "g", "vdd", "vdd", 16.0, 0.25, 4)
    sigma, shares = detector.offset_sigma([small, large], {"mp_a": 0.5, "mp_b": -2.0})
    assert sigma == pytest.approx(math.sqrt((0.5 * 5.856e-3) ** 2 + (2.0 * 2.928e-3) ** 2), rel=1e-9)
    assert sum(shares.values()) == pytest.approx(1.0)
    assert shares["mp_a"] == pytest.approx(0.2)


def test_half_input_pair_matches_the_fault_patch():
    _, devices = circuit.load_sizes(SIZES)
    patched = {name: float(width) for name, width in
               re.findall(r"^\+  (\w+): \{w: ([\d.]+)", HALF_PAIR_PATCH.read_text(), re.MULTILINE)}
    assert sorted(patched) == sorted(vi.INPUTS)

    halved = {device.name: device for device in detector.half_input_pair(devices)}
    for device in devices:
        if device.name in vi.INPUTS:
            assert halved[device.name].w == pytest.approx(device.w / 2)
            assert halved[device.name].w == pytest.approx(patched[device.name])
            assert halved[device.name].nf == device.nf
        else:
            assert halved[device.name] == device


# delay terms

def test_crossing_shift_of_the_starting_design_at_tt():
    shift = detector.crossing_shift(-8.6e-3, 20e-3, 40e-3, 100e6)
    assert shift == pytest.approx(-373e-12, abs=1e-12)
    assert detector.crossing_shift(0.0, 20e-3, 40e-3, 100e6) == 0.0


def test_a_positive_offset_delays_the_crossing():
    assert detector.crossing_shift(2e-3, 20e-3, 40e-3, 1e9) > 0
    assert detector.crossing_shift(-2e-3, 20e-3, 40e-3, 1e9) < 0


def test_a_trip_beyond_the_amplitude_fails():
    with pytest.raises(ToolError, match="never reaches"):
        detector.crossing_shift(6e-3, 20e-3, 25e-3, 100e6)


def resistor_comparator(conductance, points=11):
    """A comparator that returns conductance times the input node's rise to the input node, and holds fb."""
    grid = np.linspace(0.0, 1.0, points)
    currents = np.zeros((2, points, points))
    currents[0] = -conductance * grid[:, None]
    return grid, currents


def source(current, slope=0.0):
    """A converter of a constant current, less slope times the input, with no output conductance."""
    return (current, 1.0, ([-1.0, 1.0], [-slope, slope]), 0.0, 0.0)


def test_the_input_node_charges_through_a_resistor_like_comparator():
    tau, current, capacitance = 100e-12, 10e-6, 50e-15
    grid, currents = resistor_comparator(capacitance / tau)
    time, level, feedback = detector.comparator_transient(
        source(current), grid, grid, currents, np.diag([capacitance, 20e-15]), (0.0, 0.5), 1e9, 40e-3, 0.0, 300e-12)
    index = int(np.argmin(abs(time - 150e-12)))
    expected = current * tau / capacitance * (1 - math.exp(-time[index] / tau))
    assert level[index] == pytest.approx(expected, rel=1e-6)
    assert np.all(feedback == pytest.approx(0.5))


def test_the_converter_follows_the_input_late_by_its_lag():
    grid, currents = resistor_comparator(0.0)
    converter = source(0.0, slope=1e-3)
    _, late, _ = detector.comparator_transient(converter, grid, grid, currents, np.diag([50e-15, 20e-15]),
                                               (0.5, 0.5), 1e9, 40e-3, 50e-12, 40e-12)
    _, prompt, _ = detector.comparator_transient(converter, grid, grid, currents, np.diag([50e-15, 20e-15]),
                                                 (0.5, 0.5), 1e9, 40e-3, 0.0, 40e-12)
    assert np.all(late == 0.5)
    assert prompt[-1] < 0.5


def test_coupling_moves_fb_with_the_input_node():
    capacitance, coupling, current = 50e-15, 5e-15, 10e-6
    grid, currents = resistor_comparator(0.0)
    matrix = np.array([[capacitance, -coupling], [-coupling, 20e-15]])
    time, level, feedback = detector.comparator_transient(
        source(current), grid, grid, currents, matrix, (0.0, 0.5), 1e9, 40e-3, 0.0, 100e-12)
    assert feedback[-1] - 0.5 == pytest.approx(level[-1] * coupling / 20e-15, rel=1e-3)


def test_a_converter_curve_of_one_point_cannot_be_integrated():
    grid, currents = resistor_comparator(0.0)
    with pytest.raises(ToolError, match="two finite points"):
        detector.comparator_transient((0.0, 1.0, ([0.0], [1e-6]), 0.0, 0.0), grid, grid, currents,
                                      np.diag([50e-15, 20e-15]), (0.5, 0.5), 1e9, 40e-3, 0.0, 40e-12)


def test_plane_is_exact_on_a_linear_table():
    first, second = np.linspace(0.0, 1.0, 5), np.linspace(0.0, 2.0, 9)
    table = 3 * first[:, None] - 2 * second[None, :]
    assert kernel._plane(first, second, table, 0.37, 1.21) == pytest.approx(3 * 0.37 - 2 * 1.21)
    assert kernel._plane(first, second, table, 1.5, -1.0) == pytest.approx(3.0)


def test_a_stage_of_constant_current_ramps_its_node():
    # a 10 uA source into 20 fF from 0 V crosses 0.9 V after 1.8 ns, and the load behind a 1 H wire never moves
    grid = np.linspace(0.0, 1.8, 46)
    currents = np.full((1, 46, 46), 10e-6)
    ladder = load.Ladder(1.0, 0.1, 1.0, 1e-12, 4, 1e-12)
    crossings = detector.driver_transient(grid, currents, [20e-15], [0.0], ladder, ([0.0, 1e-8], [0.0, 0.0]), 1.8,
                                          2.5e-9)
    assert crossings[0] == pytest.approx(1.8e-9, rel=1e-6)
    assert crossings[1] is None


def test_a_falling_node_crosses_in_its_own_sense():
    grid = np.linspace(0.0, 1.8, 46)
    currents = np.full((1, 46, 46), -10e-6)
    ladder = load.Ladder(1.0, 0.1, 1.0, 1e-12, 4, 1e-12)
    crossings = detector.driver_transient(grid, currents, [20e-15], [1.8], ladder, ([0.0, 1e-8], [0.0, 0.0]), 1.8,
                                          1.0e-9)
    assert crossings[0] is None
    crossings = detector.driver_transient(grid, currents, [20e-15], [1.8], ladder, ([0.0, 1e-8], [0.0, 0.0]), 1.8,
                                          2.5e-9)
    assert crossings[0] == pytest.approx(1.8e-9, rel=1e-6)


def test_first_reach_interpolates_between_samples():
    time, values = [0.0, 1e-9, 2e-9, 3e-9], [0.0, 0.2, 0.6, 1.0]
    assert detector.first_reach(time, values, 0.5) == pytest.approx(1.75e-9)
    assert detector.first_reach(time, values, 1.5) is None
    assert detector.first_reach(time, values, 0.0) == 0.0


# bench output

@pytest.mark.parametrize("name, key", [("delay_20mv_1ghz", (20, 1000)), ("delay_50mv_600mhz", (50, 600))])
def test_case_key_reads_overdrive_and_frequency(name, key):
    assert detector.case_key(name) == key


@pytest.mark.parametrize("name", ["toggle_1ghz", "delay_20_1ghz", "delay_20mv_1thz"])
def test_a_garbled_case_name_fails(name):
    with pytest.raises(ToolError):
        detector.case_key(name)


def test_trip_offset_needs_both_sweeps(tmp_path):
    result = simulate.Result("trip_tt_27c", tmp_path, {"trip_rising": 0.915}, "")
    with pytest.raises(ToolError, match="trip_falling"):
        detector.trip_offset(result, 0.92)

    result.figures["trip_falling"] = 0.911
    assert detector.trip_offset(result, 0.92) == pytest.approx(-0.007)


def test_a_garbled_waveform_file_fails(tmp_path):
    case = delays.cases(SPEC, 20, [100])[0]
    (tmp_path / f"{case.name}.txt").write_text("ngspice: segmentation fault\n#@! 0.1 x\n")
    result = simulate.Result(case.name, tmp_path, {}, "")
    with pytest.raises(MeasureError):
        delays.measure(SPEC, SPEC.corner("tt_27c"), result, case, "schematic")


def test_sample_sigma_matches_numpy():
    values = [-8.1e-3, -6.0e-3, -9.5e-3, -7.2e-3]
    assert detector.sample_sigma(values) == pytest.approx(np.std(values, ddof=1), rel=1e-12)


@pytest.mark.parametrize("values", [[-8.1e-3], [-8.1e-3, math.nan, -7.2e-3]])
def test_a_sigma_needs_two_finite_samples(values):
    with pytest.raises(ToolError, match="at least two finite samples"):
        detector.sample_sigma(values)


# tables and devices

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(ToolError, match="no table of 4 um fingers"):
        vi.Tables(tmp_path, "tt_27c", [4.0])


def test_a_corner_model_without_tables_fails(tmp_path):
    _, devices = circuit.load_sizes(SIZES)
    with pytest.raises(ToolError, match="no table"):
        detector.corner_model(SPEC, devices, tmp_path, SPEC.corner("tt_27c"), (20,), (100,))


def test_an_odd_count_of_driver_stages_fails():
    _, devices = circuit.load_sizes(SIZES)
    five = [device for device in devices if device.name not in ("mp_drv6", "mn_drv6")]
    with pytest.raises(ToolError, match="even count of stages"):
        detector.driver_stages(five)


@pytest.mark.parametrize("terminal", ["drain", "gate"])
def test_a_driver_stage_that_is_not_an_inverter_fails(terminal):
    _, devices = circuit.load_sizes(SIZES)
    broken = [replace(device, **{terminal: "d9"}) if device.name == "mn_drv3" else device for device in devices]
    with pytest.raises(ToolError, match="driver stage 3 is not an inverter"):
        detector.driver_stages(broken)


def kernel_bilinear(grid, tables, first, second):
    return np.array([kernel._bilinear(grid, table, a, b) for table, a, b in zip(tables, first, second)])


def test_bilinear_is_exact_on_a_linear_table():
    grid = np.linspace(0.0, 1.8, 7)
    rows, columns = np.meshgrid(grid, grid, indexing="ij")
    tables = np.stack([0.3 + 2.0 * rows - 0.5 * columns, -1.0 * rows + 4.0 * columns])
    first, second = np.array([0.41, 1.23]), np.array([1.07, 0.08])
    expected = [0.3 + 2.0 * 0.41 - 0.5 * 1.07, -1.0 * 1.23 + 4.0 * 0.08]
    assert kernel_bilinear(grid, tables, first, second) == pytest.approx(expected, abs=1e-12)


def test_bilinear_clamps_to_the_edge_of_the_grid():
    grid = np.linspace(0.0, 1.8, 7)
    rows, columns = np.meshgrid(grid, grid, indexing="ij")
    tables = np.stack([0.3 + 2.0 * rows - 0.5 * columns])
    beyond = kernel_bilinear(grid, tables, np.array([2.5]), np.array([-0.4]))
    assert beyond == pytest.approx([0.3 + 2.0 * 1.8])


def test_a_case_name_without_numbers_fails():
    with pytest.raises(ToolError):
        detector.case_key("delay_twentymv_1ghz")


def test_a_driver_with_a_missing_middle_stage_fails():
    _, devices = circuit.load_sizes(SIZES)
    with pytest.raises(ToolError, match="beyond stage 2"):
        detector.driver_stages([device for device in devices if device.name not in ("mp_drv3", "mn_drv3")])
