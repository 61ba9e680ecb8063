import contextlib
import math
from pathlib import Path

import numpy as np
import pytest

from neetrip import circuit, cli, simulate, spec as specification
from neetrip.equations import current_comparator as comparator
from neetrip.errors import ToolError

ROOT = Path(__file__).resolve().parents[1]
with contextlib.chdir(ROOT):
    SPEC = specification.load_spec("specs/threshold_detector.yaml")
SIZES = ROOT / "designs/threshold_detector/sizes.yaml"


# loop gain

def test_tian_gives_the_return_ratio_of_a_loaded_loop():
    # forward: the probe's forward side loads with gx, and gm drives node f of conductance g1; return: g2 times
    # v(f) into the return side, which has conductance gr, so the return ratio is gm g2 / (g1 (gr + gx))
    gx, gm, g1, g2, gr = 2e-4, 3e-3, 5e-4, 4e-4, 1e-3
    gain = gm * g2 / g1
    # voltage injection: v_forward = v_return + 1, and the probe carries -gx v_forward into the return side
    forward = 1 / (1 + (gain + gx) / gr)
    back = forward - 1
    # current injection of 1 A into the forward side
    node = 1 / (gx + gr + gain)
    current = (gr + gain) * node
    loop = comparator.tian(np.array([forward]), np.array([back]), np.array([current]))
    assert loop[0].real == pytest.approx(gm * g2 / (g1 * (gr + gx)), rel=1e-9)
    assert abs(loop[0].imag) < 1e-12


def two_pole_loop(gain, first, second, sweep=None):
    sweep = comparator.frequencies() if sweep is None else sweep
    return sweep, gain / ((1 + 1j * sweep / first) * (1 + 1j * sweep / second))


def closed_form(gain, first, second):
    """Unity gain and phase margin of a two-pole loop by hand: |T| = 1 is a quadratic in the square of f."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def test_margin_of_a_two_pole_loop_against_a_hand_calculation():
    sweep, loop = two_pole_loop(8.0, 0.3e9, 2e9)
    unity, phase = closed_form(8.0, 0.3e9, 2e9)
    result = comparator.margin(sweep, loop)
    assert result.loop_gain == pytest.approx(8.0, rel=1e-3)
    assert result.unity == pytest.approx(unity, rel=0.01)
    assert result.margin == pytest.approx(phase, abs=0.5)


def test_a_loop_that_never_reaches_one_has_no_margin():
    sweep, loop = two_pole_loop(0.9, 0.3e9, 2e9)
    result = comparator.margin(sweep, loop)
    assert math.isnan(result.unity) and math.isnan(result.margin)
    assert result.note == "gain below 1"
    assert comparator.margin_figures(result)["loop_gain"] == pytest.approx(0.9, rel=1e-3)


def test_a_loop_above_one_at_the_top_of_the_sweep_has_no_margin():
    sweep, loop = two_pole_loop(1e4, 1e9, 1e12)
    result = comparator.margin(sweep, loop)
    assert math.isnan(result.margin) and "top of the sweep" in result.note


def test_positive_feedback_is_not_given_a_margin():
    sweep, loop = two_pole_loop(-3.0, 0.3e9, 2e9)
    result = comparator.margin(sweep, loop)
    assert math.isnan(result.margin) and "no negative feedback" in result.note


# project checks

def case(corner, state, ratio=20.0, margin=70.0, unity=1.0, gain=3.0):
    return comparator.Case(corner, state, "simulation", {"ratio_least": ratio, "pm_deg": margin,
                                                         "unity_ghz": unity, "loop_gain": gain})


def all_states(corner, **values):
    return [case(corner, state, **values) for state in comparator.STATES]


@pytest.mark.parametrize("figure, index, value, met", [("ratio", 0, 9.9, False), ("ratio", 0, 10.1, True),
                                                      ("margin", 1, 59.9, False), ("margin", 1, 60.1, True)])
def test_figures_just_either_side_of_their_bounds(figure, index, value, met):
    cases = all_states("tt_27c") + all_states("ss_n40c", **{figure: value})
    check = comparator.checks(cases, ["tt_27c", "ss_n40c"])[index]
    assert check.met is met
    assert check.worst == pytest.approx(value)
    assert check.corner == "ss_n40c"


@pytest.mark.parametrize("figure, index, first, second", [("ratio", 0, 12.0, 11.0), ("ratio", 0, 11.0, 12.0),
                                                          ("margin", 1, 75.0, 65.0), ("margin", 1, 65.0, 75.0)])
def test_the_least_figure_is_picked_in_either_order(figure, index, first, second):
    cases = all_states("tt_27c", **{figure: first}) + all_states("ff_85c", **{figure: second})
    check = comparator.checks(cases, ["tt_27c", "ff_85c"])[index]
    assert check.worst == min(first, second)
    assert check.corner == ("ff_85c" if second < first else "tt_27c")


def test_a_state_whose_gain_never_reaches_one_is_left_out_of_the_margin():
    cases = all_states("tt_27c") + [case("ff_85c", state, margin=float("nan"), unity=float("nan"), gain=0.7)
                                    for state in comparator.STATES]
    margin_check = comparator.checks(cases, ["tt_27c", "ff_85c"])[1]
    assert margin_check.met and margin_check.corner == "tt_27c"


def test_a_gain_above_one_without_a_crossing_cannot_be_judged():
    cases = all_states("tt_27c") + [case("ff_85c", state, margin=float("nan"), unity=float("nan"), gain=4.0)
                                    for state in comparator.STATES]
    with pytest.raises(ToolError, match="no unity-gain frequency"):
        comparator.checks(cases, ["tt_27c", "ff_85c"])


def test_a_ratio_that_is_not_a_number_cannot_be_judged():
    cases = all_states("tt_27c") + all_states("ff_85c", ratio=float("nan"))
    with pytest.raises(ToolError, match="could not be read"):
        comparator.checks(cases, ["tt_27c", "ff_85c"])


def test_a_corner_without_bench_figures_fails():
    with pytest.raises(ToolError, match="no bench figures at ss_n40c"):
        comparator.checks(all_states("tt_27c"), ["tt_27c", "ss_n40c"])


@pytest.mark.parametrize("met, pending, faults", [(False, True, 0), (False, False, 1), (True, True, 1),
                                                  (True, False, 0)])
def test_gate_against_the_pending_list(met, pending, faults):
    check = comparator.Check("impedance ratio", "neetrip:design:impedance_ratio", 10.0, 12.0 if met else 2.0,
                             "ff_85c", "trip", [] if met else [(2.0, "ff_85c", "trip")])
    rows = {"neetrip:design:impedance_ratio"} if pending else set()
    assert len(comparator.gate([check], rows)) == faults


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(ToolError, match="no pending list"):
        comparator.pending_rows(tmp_path / "pending")


# the comparator alone

def alone_curves(lower=-300e-6, upper=250e-6):
    """A comparator whose followers take over past two currents, with fb falling through 0.8 V at -1 uA."""
    current = np.arange(-500e-6, 500e-6 + 1e-12, 1e-6)
    cin = 0.8 + current * 1e3 * 0.5
    fb = 0.8 - (current + 1e-6) * 1e4
    pair = abs(current)
    nmos = np.where(current < 0, abs(current) * (current < lower) * 2 + 1e-9, 1e-9)
    pmos = np.where(current > 0, current * (current > upper) * 2 + 1e-9, 1e-9)
    return current, cin, fb, nmos, pmos, pair


def test_dead_band_and_parking_from_sampled_curves():
    current, cin, fb, nmos, pmos, pair = alone_curves()
    figures = comparator.sampled_alone(1.8, 0.8, 0.82, current, cin, fb, nmos, pmos, pair)
    assert figures["deadband_ua"] == pytest.approx(550, abs=1.0)
    assert figures["deadband_mv"] == pytest.approx(550 * 0.5, abs=1.0)
    assert figures["switch_ua"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["parking_mv"] == pytest.approx((0.82 - (0.8 - 1e-6 * 500)) * 1e3, abs=1e-3)


def test_a_dead_band_edge_outside_the_supply_is_not_read():
    current, cin, fb, nmos, pmos, pair = alone_curves()
    # the input node passes the supply before the PMOS follower takes over
    figures = comparator.sampled_alone(0.9, 0.8, 0.82, current, cin, fb, nmos, pmos, pair)
    assert math.isnan(figures["deadband_ua"])


def test_a_follower_that_already_carries_the_input_current_fails():
    current, cin, fb, nmos, pmos, pair = alone_curves()
    with pytest.raises(ToolError, match="already carries"):
        comparator.sampled_alone(1.8, 0.8, 0.82, current, cin, fb, nmos + 1.0, pmos, pair)


def test_an_alone_sweep_that_does_not_rise_fails():
    current, cin, fb, nmos, pmos, pair = alone_curves()
    with pytest.raises(ToolError, match="must rise"):
        comparator.sampled_alone(1.8, 0.8, 0.82, current[::-1], cin, fb, nmos, pmos, pair)


# benches

def test_split_netlist_breaks_the_input_node_at_the_inverter_gates():
    _, devices = circuit.load_sizes(SIZES)
    text = circuit.split_netlist(devices)
    for name in ("vi_converter", "comparator", "driver", "driver_first"):
        assert f".subckt {name} " in text
    inverter = [line for line in text.splitlines() if line.startswith(("Xmp_inv", "Xmn_inv"))]
    assert len(inverter) == 2 and all(line.split()[2] == "cin_g" for line in inverter)
    assert " m=" not in text


def test_decks_hold_the_probe_the_load_and_the_states():
    _, devices = circuit.load_sizes(SIZES)
    corner = SPEC.corner("ss_n40c")
    for template in comparator.BENCHES.values():
        deck = comparator.render(SPEC, corner, devices, template, "title line")
        assert deck.startswith("* title line\n")
        assert ".temp -40" in deck
    stability = comparator.render(SPEC, corner, devices, comparator.BENCHES["stability"], "title")
    assert "Vprobe cin_g cin dc 0 ac 0" in stability and "Iprobe 0 cin_g dc 0 ac 0" in stability
    assert "Cswitch" in stability
    for vin in ("0.900000", "0.920000", "0.820000", "1.020000"):
        assert f"alter vin dc = {vin}" in stability


def write_ac(path, names, rows):
    path.write_text(" ".join(["frequency"] + list(names)) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def sweep_rows(count):
    return [[f"{value:.6e}"] + ["1.0"] * 6 for value in comparator.frequencies()[:count]]


def test_impedance_files_that_cannot_be_read_fail(tmp_path):
    names = ("vc_re", "vc_im", "is_re", "is_im", "vf_re", "vf_im")
    result = simulate.Result("bench", tmp_path, {f"{state}_{name}": 1.0 for state in comparator.STATES
                                                 for name in ("cin_v", "fb_v", "output_ua", "static_ua")}, "")
    with pytest.raises(ToolError, match="was not written"):
        comparator.measure_impedance(result)
    write_ac(tmp_path / "rest_impedance.txt", names, sweep_rows(10))
    with pytest.raises(ToolError, match="does not sweep"):
        comparator.measure_impedance(result)
    rows = sweep_rows(len(comparator.frequencies()))
    rows[3][2] = "nan(ind)"
    write_ac(tmp_path / "rest_impedance.txt", names, rows)
    with pytest.raises(ToolError, match="not numeric|not finite"):
        comparator.measure_impedance(result)


def test_a_bench_output_without_a_figure_fails(tmp_path):
    names = ("vc_re", "vc_im", "is_re", "is_im", "vf_re", "vf_im")
    for state in comparator.STATES:
        write_ac(tmp_path / f"{state}_impedance.txt", names, sweep_rows(len(comparator.frequencies())))
    result = simulate.Result("bench", tmp_path, {"rest_cin_v": 0.8}, "")
    with pytest.raises(ToolError, match="printed no rest_fb_v"):
        comparator.measure_impedance(result)


def test_an_alone_sweep_of_the_wrong_length_fails(tmp_path):
    names = ("alone_cin", "alone_fb", "mn_follow_id", "mp_follow_id", "mn_feedback_id", "mp_feedback_id")
    (tmp_path / "alone.txt").write_text("current " + " ".join(names) + "\n" + "\n".join(
        f"{value:.6e} 0.8 0.8 0 0 0 0" for value in np.linspace(-1e-4, 1e-4, 11)) + "\n")
    result = simulate.Result("alone", tmp_path, {"switch_v": 0.8}, "")
    with pytest.raises(ToolError, match="does not sweep"):
        comparator.measure_alone(result, 1.8, 0.8)


def test_command_without_tables_fails(tmp_path, capsys):
    status = cli.main(["equations", "comparator", str(ROOT / "specs/threshold_detector.yaml"), "--sizes", str(SIZES),
                       "--tables", str(tmp_path), "--corners", "tt_27c", "--bench-corners", "tt_27c",
                       "--work", str(tmp_path / "work"), "--out", str(tmp_path / "comparator.md")])
    assert status == 1
    assert "run neetrip characterise" in capsys.readouterr().err


# equations against the benches

# figures outside their tolerance, with both values from the run of neetrip equations comparator at commit c5660ef
MISSES = {
    ("tt_27c", "rest", "cin_ff"): "equation -18.1 fF against -3.71 fF: the input admittance's imaginary part is the "
    "difference of two figures of like size, the node capacitance and the loop's inductive part",
    ("tt_27c", "high", "transimpedance_kohm"): "equation -0.0093 kohm against -0.0157 kohm: in the saturated high state "
    "fb sits at 1.73 V and the transimpedance is a figure near zero; the cause was not analysed further",
    ("ss_n40c", "trip", "loop_gain"): "equation 1.82 against 1.20: fb sits 20 mV lower in the equations (0.945 "
    "against 0.965 V) on the steep part of the feedback inverter's curve, where its output conductance moves fast",
    ("ss_n40c", "trip", "unity_ghz"): "equation 0.51 GHz against 0.13 GHz, from the same loop gain",
    ("ss_n40c", "trip", "pm_deg"): "equation 117.0 degrees against 140.5 degrees, from the same loop gain, which "
    "crosses 1 where the phase is still changing slowly",
    ("ss_n40c", "trip", "cin_ff"): "equation 21.7 fF against 35.6 fF: the input admittance's imaginary part is the "
    "difference of the node capacitance and the loop's inductive part, and the loop gain differs as above",
    ("ss_n40c", "low", "cin_ff"): "equation -3.0 fF against -10.0 fF, a difference of two figures of like size, the "
    "node capacitance and the loop's inductive part",
    ("sf_n40c", "low", "cin_ff"): "equation -28.2 fF against -12.2 fF, a difference of two figures of like size, the "
    "node capacitance and the loop's inductive part",
}


@pytest.fixture(scope="module")
def compared(comparator_runs):
    return comparator.compare(comparator_runs.predicted, comparator_runs.simulated), comparator_runs.models


@pytest.mark.parametrize("corner", comparator.BENCH_CORNERS)
def test_equations_lie_within_their_tolerance_of_the_benches(compared, corner):
    comparisons, _ = compared
    chosen = [item for item in comparisons if item.corner == corner]
    # 14 compared figures in each of the four states and 5 of the comparator alone
    assert len(chosen) == 4 * 14 + 5
    missed = [f"{item.state} {item.name}: {item.predicted:.4g} against {item.simulated:.4g}" for item in chosen
              if not item.within and (item.corner, item.state, item.name) not in MISSES]
    assert not missed


@pytest.mark.parametrize("key", [pytest.param(key, marks=pytest.mark.xfail(strict=True, reason=f"neetrip:equations:"
                                                                             f"comparator_figures, {reason}"))
                                 for key, reason in MISSES.items()])
def test_listed_misses(compared, key):
    comparisons, _ = compared
    item = next(item for item in comparisons if (item.corner, item.state, item.name) == key)
    assert item.within, f"{item.predicted:.4g} against {item.simulated:.4g}"


def test_phase_margin_at_the_trip_point_against_a_hand_calculation_from_two_poles(compared):
    comparisons, models = compared
    model = models[("tt_27c", "trip")]
    # the two node poles and the low-frequency loop gain, as a designer would take them from the model table
    gain = model["gm_forward"] * model["g_return"] / (model["g_input"] * model["g_feedback_node"]
                                                     - model["g_return"] * model["g_feedback"])
    first = model["g_input"] / (2 * math.pi * model["c_input"])
    second = model["g_feedback_node"] / (2 * math.pi * model["c_feedback_node"])
    _, phase = closed_form(gain, first, second)
    equation = next(item for item in comparisons if (item.corner, item.state, item.name) == ("tt_27c", "trip", "pm_deg"))
    assert 90 < phase < 150
    assert equation.predicted == pytest.approx(phase, abs=5.0)
    assert equation.simulated == pytest.approx(phase, abs=5.0)


# charge budget

def test_sine_charge_against_a_hand_calculation():
    # a 40 mV sine lies above +20 mV for a third of its period; the charge is gm A T / (2 pi) times
    # (2 cos 30 deg - 0.5 (pi - pi / 3)) = 1 mS x 40 mV x 1 ns / 6.283 x 0.6849 = 4.36 fC
    charge, time = comparator.sine_charge(1e-3, 0.04, 0.02, 1e9)
    assert charge == pytest.approx(4.360e-15, rel=1e-3)
    assert time == pytest.approx(1e-9 / 3, rel=1e-9)
    below, _ = comparator.sine_charge(1e-3, 0.04, -0.02, 1e9)
    assert below > charge


@pytest.mark.parametrize("level", [0.04, -0.05])
def test_a_sine_that_never_crosses_the_trip_input_fails(level):
    with pytest.raises(ToolError, match="never crosses"):
        comparator.sine_charge(1e-3, 0.04, level, 1e9)


def budget_cases(switch_ua=0.0):
    states = {"rest": {"output_ua": 10.0, "fb_v": 0.6}, "trip": {"output_ua": -10.0, "fb_v": 0.9},
              comparator.ALONE: {"switch_ua": switch_ua, "switch_v": 0.8, "parking_mv": 20.0}}
    return [comparator.Case("tt_27c", state, "equation", figures) for state, figures in states.items()]


def test_budget_takes_the_trip_input_where_the_converter_meets_the_switching_current():
    models = {("tt_27c", "rest"): {"converter_gm": 1e-3, "c_input": 30e-15, "c_feedback_node": 20e-15}}
    row = comparator.budget(SPEC, budget_cases(), models, "tt_27c", {"cin": 10e-15, "fb": 5e-15})
    # the current falls 20 uA over 20 mV and crosses zero 10 mV above rest, so 10 mV above the common mode
    assert row["trip_level_mv"] == pytest.approx(10.0, abs=1e-9)
    assert row["input_need_fc"] == pytest.approx(30 * 0.020, rel=1e-9)
    assert row["input_wired_need_fc"] == pytest.approx(40 * 0.020, rel=1e-9)
    assert row["fb_need_fc"] == pytest.approx(20 * 0.2, rel=1e-9)
    assert row["fb_wired_ff"] == pytest.approx(25.0, rel=1e-9)
    with pytest.raises(ToolError, match="no fb"):
        comparator.budget(SPEC, budget_cases(), models, "tt_27c", {"cin": 10e-15})


def test_budget_without_the_alone_figures_fails():
    cases = [case for case in budget_cases() if case.state != comparator.ALONE]
    with pytest.raises(ToolError, match="no equation figures of alone"):
        comparator.budget(SPEC, cases, {}, "tt_27c")


# the step's damping against Tian's margin, the same loop read by a second simulation

STEP_POINT = "ss_n40c"


def test_step_damping_against_tian_margin_at_one_point(tmp_path, executor, comparator_runs):
    from neetrip import step

    _, devices = circuit.load_sizes(SIZES)
    netlist = tmp_path / "threshold_detector.spice"
    netlist.write_text(circuit.write_netlist(SIZES, devices))
    corner = SPEC.corner(STEP_POINT)
    stepped = step.run(SPEC, {"schematic": netlist}, [corner], tmp_path / "step", executor=executor)
    # the comparison's benches at this corner are the same decks, so their figures are taken as they are
    tian = next(case for case in comparator_runs.simulated
                if (case.corner, case.state) == (STEP_POINT, "rest")).figures["pm_deg"]
    implied = stepped[0].response.margin_deg
    assert implied is not None
    assert implied == pytest.approx(tian, abs=comparator.MARGIN_TOLERANCE)


def feedback_limited_input_resistance(compared):
    """The figures of tt_27c at rest and the input resistance that a designer works out from the model table."""
    comparisons, models = compared
    model = models[("tt_27c", "rest")]
    figures = {item.name: item for item in comparisons if (item.corner, item.state) == ("tt_27c", "rest")}
    # the comparator's own conductance at the input node, less the converter's, plus what fb returns to it:
    # the inverter's transconductance less the pair's, over fb's conductance, times the returned conductance
    own = model["g_input"] - 1e-3 / figures["rvi_kohm"].predicted
    conductance = own + model["g_return"] * (model["gm_forward"] - model["g_feedback"]) / model["g_feedback_node"]
    return figures, 1e-3 / conductance


def test_feedback_limited_input_resistance_against_a_hand_calculation(compared):
    figures, hand = feedback_limited_input_resistance(compared)
    assert 0.5 < hand < 5
    assert figures["rin_kohm"].predicted == pytest.approx(hand, rel=0.02)


@pytest.mark.xfail(strict=True, reason="neetrip:equations:comparator_figures, the input resistance at tt_27c at rest "
                   "is 0.800 kohm in the bench against 0.675 kohm from the hand calculation and the equations, 18 % apart "
                   "where the test allows 10 %; the cause was not analysed")
def test_bench_input_resistance_against_the_same_hand_calculation(compared):
    figures, hand = feedback_limited_input_resistance(compared)
    assert figures["rin_kohm"].simulated == pytest.approx(hand, rel=0.1)
