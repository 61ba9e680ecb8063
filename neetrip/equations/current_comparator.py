"""Equations of the current comparator on the characterisation tables, and the benches that check them."""

from dataclasses import dataclass
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .. import characterise, circuit, load, simulate
from ..errors import ToolError
from . import kernel, vi_converter as vi
from .vi_converter import at

COMPARATOR = ("mp_inv", "mn_inv", "mn_follow", "mp_follow", "mn_feedback", "mp_feedback")
INVERTER = ("mp_inv", "mn_inv")
FEEDBACK = ("mn_feedback", "mp_feedback")
FIRST_STAGE = ("mp_drv1", "mn_drv1")
SECOND_STAGE = ("mp_drv2", "mn_drv2")

# vin less vth: at rest, at the trip point and 100 mV either side, where the comparator is saturated
STATES = {"rest": -0.020, "trip": 0.0, "low": -0.100, "high": 0.100}
RATIO_STATES = ("rest", "trip")
# figures of the comparator alone on a current source, which belong to no state of vin
ALONE = "alone"

BENCH_CORNERS = ("tt_27c", "ss_n40c", "sf_n40c", "ff_85c")
VCM = 0.9

RATIO_LIMIT = 10.0
MARGIN_LIMIT = 60.0
RATIO_UP_TO = 1e9
TOLERANCE = 1.5
MARGIN_TOLERANCE = 10.0

SWEEP = (1e6, 1e10, 40)
LOW_FREQUENCY = 1e6
CAPACITANCE_FREQUENCY = 1e8
HIGH_FREQUENCY = 1e9

# the charge budget is taken for the 20 mV, 1 GHz case of the detector testbench
BUDGET_OVERDRIVE = 0.020
BUDGET_FREQUENCY = 1e9

# the comparator alone is swept over this input current (start, stop, step in A); its figures use only the
# part of the sweep over which the input node stays inside the supply
ALONE_SWEEP = (-5e-4, 5e-4, 1e-6)
# a dead-band edge is sought beyond this input current, where the feedback pair already carries nearly all
# of it and the followers only their leakage
LEAST_CURRENT = 2e-6


def frequencies():
    return vi.frequencies(SWEEP)


def pick(devices, names):
    found = {device.name: device for device in devices}
    missing = [name for name in names if name not in found]
    if missing:
        raise ToolError(f"the cell has no {', '.join(missing)}")
    return [found[name] for name in names]


def widths(devices):
    chosen = vi.DEVICES + COMPARATOR + FIRST_STAGE + SECOND_STAGE
    return [device.finger_width for device in pick(devices, chosen)]


# DC

def feedback_node(tables, comparator, vdd, cin):
    """fb where the feedback inverter's current meets the feedback pair's, with the input node at cin."""
    bound = kernel.bind(tables, comparator)
    voltages = bound.voltages(vdd=vdd, cin=cin)
    status, value = kernel.feedback_node(bound.circuit, voltages)
    kernel.check(status, f"fb with the input node at {cin:.4f} V")
    return float(value)


def into_input(tables, comparator, vdd, cin, fb, clamp=True):
    """Current from the comparator's followers and feedback pair into its input node."""
    return vi.residual(tables, comparator, "cin", {"vdd": vdd, "vss": 0.0, "cin": cin, "fb": fb}, clamp)


def alone(tables, comparator, vdd, current):
    """Input node and fb of the comparator alone, with a current driven into its input node."""
    bound = kernel.bind(tables, comparator)
    voltages = bound.voltages(vdd=vdd)
    kernel.check(kernel.alone(bound.circuit, voltages, current),
                 f"the comparator's input node at {current * 1e6:.1f} uA")
    return float(voltages[kernel.CIN]), float(voltages[kernel.FB])


def stage_output(tables, stage, vdd, gate):
    """The output of an inverting stage with no DC load."""
    names = {device.drain for device in stage}
    if len(names) != 1:
        raise ToolError(f"{', '.join(device.name for device in stage)} share no drain")
    bound = kernel.bind(tables, stage)
    voltages = bound.voltages(vdd=vdd, **{stage[0].gate: gate})
    group = bound.group_of([device.name for device in stage])
    kernel.check(kernel.stage_output(bound.circuit, voltages, group), f"{stage[0].drain} with its gate at {gate:.4f} V")
    return float(voltages[bound.nets[stage[0].drain]])


def switching_point(tables, stage, vdd):
    """The input at which an inverting stage's output equals its input."""
    bound = kernel.bind(tables, stage)
    group = bound.group_of([device.name for device in stage])
    status, value = kernel.switching_point(bound.circuit, bound.voltages(vdd=vdd), group)
    kernel.check(status, f"the switching point of {stage[0].name}")
    return float(value)


def switch_input(tables, comparator, vdd, fb, near):
    """The input node at which fb sits at a given voltage, the crossing nearest a starting point.

    The balance at fb need not be monotonic in the input node (the inverter pulls one way and the feedback
    pair the other), so the crossings are found on a 5 mV scan and the one nearest `near` refined.
    """
    bound = kernel.bind(tables, comparator)
    status, value = kernel.switch_input(bound.circuit, bound.voltages(vdd=vdd), fb, near)
    if status == kernel.NO_CROSSING:
        raise ToolError(f"fb never reaches {fb:.4f} V over the input node's range")
    kernel.check(status, f"the input node with fb at {fb:.4f} V")
    return float(value)


def magnitudes(tables, devices, voltages):
    return {device.name: abs(vi.drain_current(tables, device, vi.terminal_voltages(device, voltages)))
            for device in devices}


def dead_band_edge(currents_at, sign, limit):
    """The input current at which a follower carries as much as the feedback pair, on one side of zero.

    currents_at(i) gives the follower and pair currents for an input current i; the NMOS follower takes
    over when current is drawn from the input node (sign -1) and the PMOS follower when it is driven in.
    """
    def share(magnitude):
        follower, pair = currents_at(sign * magnitude)
        return follower - pair
    if share(LEAST_CURRENT) >= 0:
        raise ToolError(f"a follower already carries the input current at {sign * LEAST_CURRENT * 1e6:+.1f} uA")
    if share(limit) < 0:
        return float("nan")
    return sign * brentq(share, LEAST_CURRENT, limit, xtol=1e-10)


@dataclass
class Point:
    corner: str
    state: str
    voltages: dict
    biases: dict
    output_current: float
    static_current: float


def closed_loop(tables, devices, vdd, vin, vth):
    """The converter and the comparator together: the input node where the converter's current into it meets
    the comparator's, with fb balanced at every step."""
    bound = kernel.bind(tables, vi.vi_devices(devices) + pick(devices, COMPARATOR + FIRST_STAGE + SECOND_STAGE))
    voltages = bound.voltages(vdd=vdd, vin=vin, vth=vth)
    kernel.check(kernel.closed_loop(bound.circuit, voltages), f"the input node with vin at {vin:.4f} V")
    if not kernel.inside(bound, kernel.CONVERTER, vi.INTERNAL, voltages):
        raise ToolError("the bias point lies outside the tables")
    nets = ("vdd", "vss", "vin", "vth", "cin") + vi.INTERNAL + ("fb", "d1", "d2")
    return {net: float(voltages[bound.nets[net]]) for net in nets}


def bias_point(tables, devices, corner, state, vdd, vin, vth):
    voltages = closed_loop(tables, devices, vdd, vin, vth)
    chosen = pick(devices, vi.DEVICES + COMPARATOR + FIRST_STAGE + SECOND_STAGE)
    try:
        biases = {device.name: vi.device_bias(tables, device, voltages) for device in chosen}
    except characterise.GridError as error:
        raise ToolError(f"{corner} {state}: the bias point lies outside the tables ({error})") from None
    output = vi.residual(tables, vi.vi_devices(devices), "cin", voltages)
    supplied = magnitudes(tables, pick(devices, ("mp_inv", "mn_follow")), voltages)
    return Point(corner, state, voltages, biases, output, sum(supplied.values()))


# small signal

SMALL_SIGNAL_NETS = ("vh", "vl", "vbias", "cin", "fb", "d1")


def stamp(tables, devices, point, nets, leave_out_gate=()):
    """Conductance and capacitance matrices over nets; every other net is AC ground.

    A row holds the current that flows out of its net into the devices. leave_out_gate names devices whose
    gate slope is left out, so that their transconductance can be handled as a controlled source.
    """
    index = {net: number for number, net in enumerate(nets)}
    conductance = np.zeros((len(nets), len(nets)))
    capacitance = np.zeros((len(nets), len(nets)))
    for device in devices:
        terminals = vi.terminal_voltages(device, point.voltages)
        names = (device.drain, device.gate, device.source, device.bulk)
        slopes = vi.slopes(tables, device, terminals)
        for position, (net, slope) in enumerate(zip(names, slopes)):
            if net not in index or (position == 1 and device.name in leave_out_gate):
                continue
            if device.drain in index:
                conductance[index[device.drain], index[net]] += slope
            if device.source in index:
                conductance[index[device.source], index[net]] -= slope
        matrix = point.biases[device.name].capacitances
        for row, first in enumerate(names):
            for column, second in enumerate(names):
                if first in index and second in index:
                    capacitance[index[first], index[second]] += matrix[row, column]
    return conductance, capacitance


def reduce(matrix, keep):
    """The admittance seen at the kept nets with every other net left to float (a Schur complement); matrix may
    be a stack of matrices over its first axis."""
    matrix = np.asarray(matrix)
    size = matrix.shape[-1]
    others = [number for number in range(size) if number not in keep]
    kept = matrix[..., keep, :][..., :, keep]
    if not others:
        return kept
    inner = matrix[..., others, :][..., :, others]
    return kept - matrix[..., keep, :][..., :, others] @ np.linalg.solve(inner, matrix[..., others, :][..., :, keep])


@dataclass
class Network:
    """The small signal of one state over the sweep: the admittances of the converter and of the comparator at
    the input node, fb per current driven into the input node, and the two-node loop model."""
    frequency: np.ndarray
    converter: np.ndarray
    comparator: np.ndarray
    feedback_per_current: np.ndarray
    loop: np.ndarray
    model: dict


def network(tables, devices, point, sweep):
    nets = SMALL_SIGNAL_NETS
    index = {net: number for number, net in enumerate(nets)}
    converter_nets = [index[net] for net in ("vh", "vl", "vbias", "cin")]
    comparator_nets = [index[net] for net in ("cin", "fb", "d1")]
    converter = stamp(tables, vi.vi_devices(devices), point, nets)
    comparator = stamp(tables, pick(devices, COMPARATOR + FIRST_STAGE + SECOND_STAGE), point, nets)
    inverter = pick(devices, INVERTER)
    gate = stamp(tables, inverter, point, nets)[0] - stamp(tables, inverter, point, nets, leave_out_gate=INVERTER)[0]
    drive = np.zeros(len(nets), dtype=complex)
    drive[index["cin"]] = 1.0
    forward = gate[index["fb"], index["cin"]]
    omega = 2 * math.pi * np.asarray(sweep, dtype=float)[:, None, None]
    outer = converter[0] + 1j * omega * converter[1]
    inner = comparator[0] + 1j * omega * comparator[1]
    result = {"converter": reduce(outer[:, converter_nets][:, :, converter_nets], [3])[:, 0, 0]}
    pair = reduce(inner[:, comparator_nets][:, :, comparator_nets], [0, 1])
    result["two_node"] = pair
    result["comparator"] = pair[:, 0, 0] - pair[:, 0, 1] * pair[:, 1, 0] / pair[:, 1, 1]
    result["fb"] = np.linalg.solve(outer + inner, np.broadcast_to(drive[:, None], (len(sweep), len(nets), 1)))[:, index["fb"], 0]
    result["loop"] = loop_gain(pair, result["converter"], forward)
    sweep = np.asarray(sweep)
    low = at(sweep, result["two_node"], LOW_FREQUENCY)
    high = at(sweep, result["two_node"], CAPACITANCE_FREQUENCY)
    low_converter = at(sweep, result["converter"], LOW_FREQUENCY)
    high_converter = at(sweep, result["converter"], CAPACITANCE_FREQUENCY)
    omega = 2 * math.pi * CAPACITANCE_FREQUENCY
    model = {
        "gm_forward": forward,
        "g_return": -low[0, 1].real,
        "g_feedback": forward - low[1, 0].real,
        "g_input": low[0, 0].real + low_converter.real,
        "g_feedback_node": low[1, 1].real,
        "c_input": (high[0, 0].imag + high_converter.imag) / omega,
        "c_feedback_node": high[1, 1].imag / omega,
    }
    return Network(sweep, np.asarray(result["converter"]), np.asarray(result["comparator"]),
                   np.asarray(result["fb"]), np.asarray(result["loop"]), model)


def loop_gain(pair, converter, forward):
    """Return ratio of the feedback inverter's transconductance on the two-node network of the input node and fb.

    pair is the comparator's admittance at the two nodes with every other node of its own eliminated, and
    converter the converter's output admittance at the input node. The inverter's transconductance drives fb
    from the input node; fb returns current to the input node through the followers and the feedback pair, and
    the capacitances that join the two nodes act both ways.
    """
    pair = np.asarray(pair)
    first = pair[..., 0, 0] + converter
    back = pair[..., 0, 1]
    across = pair[..., 1, 0] - forward
    return forward * -back / (first * pair[..., 1, 1] - back * across)


def two_pole(model, frequency):
    """The loop gain with each node reduced to a conductance and a capacitance to ground: two poles and no zero.

    It serves as the hand estimate beside the loop gain of the whole two-node network.
    """
    s = 2j * math.pi * np.asarray(frequency)
    first = model["g_input"] + s * model["c_input"]
    second = model["g_feedback_node"] + s * model["c_feedback_node"]
    return model["gm_forward"] * model["g_return"] / (first * second - model["g_return"] * model["g_feedback"])


def poles(model):
    """The two poles of the model in Hz, as positive numbers where they are real."""
    a = model["c_input"] * model["c_feedback_node"]
    b = model["g_input"] * model["c_feedback_node"] + model["g_feedback_node"] * model["c_input"]
    c = model["g_input"] * model["g_feedback_node"] - model["g_return"] * model["g_feedback"]
    roots = np.roots([a, b, c])
    return sorted((-root / (2 * math.pi) for root in roots), key=lambda value: abs(value))


# figures, shared by the equations and the benches

def impedance_figures(frequency, converter, comparator, feedback):
    """Figures of the admittances at the input node (converter and comparator) and of fb per input current."""
    frequency = np.asarray(frequency)
    omega = 2 * math.pi * CAPACITANCE_FREQUENCY
    band = frequency <= RATIO_UP_TO * (1 + 1e-9)
    ratios = abs(comparator[band]) / abs(converter[band])
    least = int(np.argmin(ratios))
    return {
        "rin_kohm": 1e-3 / at(frequency, comparator, LOW_FREQUENCY).real,
        "cin_ff": at(frequency, comparator, CAPACITANCE_FREQUENCY).imag / omega * 1e15,
        "zin_1ghz_kohm": 1e-3 / abs(at(frequency, comparator, HIGH_FREQUENCY)),
        "rvi_kohm": 1e-3 / at(frequency, converter, LOW_FREQUENCY).real,
        "zvi_1ghz_kohm": 1e-3 / abs(at(frequency, converter, HIGH_FREQUENCY)),
        "ratio_least": float(ratios[least]),
        "ratio_least_mhz": float(frequency[band][least] * 1e-6),
        "transimpedance_kohm": at(frequency, feedback, LOW_FREQUENCY).real * 1e-3,
    }


@dataclass
class Margin:
    loop_gain: float
    unity: float
    margin: float
    note: str


def margin(frequency, loop):
    """Low-frequency loop gain, unity-gain frequency and phase margin of a loop gain over a sweep.

    The loop gain is taken positive for negative feedback. A loop whose gain stays below 1 over the sweep
    gets no unity-gain frequency and no margin, and one still above 1 at the top of the sweep neither.
    """
    frequency, loop = np.asarray(frequency), np.asarray(loop)
    magnitude = abs(loop)
    first = loop[0]
    if first.real <= 0 or abs(first.imag) > first.real:
        return Margin(first.real, float("nan"), float("nan"), "no negative feedback at the start of the sweep")
    above = magnitude >= 1
    if not above.any():
        return Margin(first.real, float("nan"), float("nan"), "gain below 1")
    if above[-1]:
        return Margin(first.real, float("nan"), float("nan"), "gain above 1 at the top of the sweep")
    last = int(np.nonzero(above)[0][-1])
    # interpolated in log frequency and log magnitude between the points either side of the last crossing
    before, after = math.log(magnitude[last]), math.log(magnitude[last + 1])
    share = before / (before - after)
    low, high = math.log(frequency[last]), math.log(frequency[last + 1])
    unity = math.exp(low + share * (high - low))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossing = phase[last] + share * (phase[last + 1] - phase[last])
    return Margin(first.real, unity, 180.0 + crossing, "")


def margin_figures(result):
    return {"loop_gain": result.loop_gain, "unity_ghz": result.unity * 1e-9, "pm_deg": result.margin}


def tian(voltage_forward, voltage_return, probe_current):
    """Loop gain from a voltage and a current injection at one probe.

    In the first run the probe's series source drives the forward side (voltage_forward) against the return
    side (voltage_return); in the second its shunt source drives 1 A into the forward side, and probe_current
    is the current that then flows through the series source into the return side.
    """
    by_voltage = -np.asarray(voltage_return) / np.asarray(voltage_forward)
    by_current = np.asarray(probe_current) / (1 - np.asarray(probe_current))
    return (by_voltage * by_current - 1) / (by_voltage + by_current + 2)


def crossing(x, y, level):
    """x where the sampled y first reaches level, interpolated linearly; nan when it never does."""
    x, y = np.asarray(x), np.asarray(y) - level
    for index in range(len(y) - 1):
        if y[index] == 0:
            return float(x[index])
        if y[index] * y[index + 1] < 0:
            return float(x[index] + (x[index + 1] - x[index]) * y[index] / (y[index] - y[index + 1]))
    return float("nan")


def sampled_alone(vdd, switch, rest_cin, current, cin, fb, nmos_follower, pmos_follower, pair):
    """Dead band and parking distance from curves of the comparator alone over its input current.

    The dead band spans the input currents at which a follower comes to carry as much as the feedback pair,
    drawn from the input node for the NMOS follower and driven into it for the PMOS one; the parking distance
    is the input node's fall from rest to where fb reaches the first driver stage's switching point.
    """
    current, cin = np.asarray(current), np.asarray(cin)
    if np.any(np.diff(current) <= 0):
        raise ToolError("the input current of the comparator alone must rise over its sweep")
    inside = (cin >= 0) & (cin <= vdd)
    drawn = (current <= -LEAST_CURRENT) & inside
    driven = (current >= LEAST_CURRENT) & inside
    if not drawn.any() or not driven.any():
        raise ToolError(f"the sweep of the comparator alone does not pass {LEAST_CURRENT * 1e6:g} uA either side")
    nmos_share = (np.asarray(nmos_follower) - np.asarray(pair))
    pmos_share = (np.asarray(pmos_follower) - np.asarray(pair))
    if nmos_share[drawn][-1] >= 0 or pmos_share[driven][0] >= 0:
        raise ToolError(f"a follower already carries the input current at {LEAST_CURRENT * 1e6:g} uA")
    lower = crossing(current[drawn][::-1], nmos_share[drawn][::-1], 0.0)
    upper = crossing(current[driven], pmos_share[driven], 0.0)
    switch_current = crossing(current, fb, switch)
    switch_cin = float(np.interp(switch_current, current, cin)) if math.isfinite(switch_current) else float("nan")
    return {
        "switch_v": switch,
        "switch_ua": switch_current * 1e6,
        "parking_mv": (rest_cin - switch_cin) * 1e3,
        "deadband_ua": (upper - lower) * 1e6,
        "deadband_mv": (float(np.interp(upper, current, cin)) - float(np.interp(lower, current, cin))) * 1e3
        if math.isfinite(upper) and math.isfinite(lower) else float("nan"),
    }


def equation_alone(tables, devices, vdd, rest_cin):
    """The same figures as sampled_alone, found by root searches on the tables."""
    comparator = pick(devices, COMPARATOR)
    follower_n, follower_p = pick(devices, ("mn_follow", "mp_follow"))
    pair = pick(devices, FEEDBACK)
    switch = switching_point(tables, pick(devices, FIRST_STAGE), vdd)

    def node(current):
        cin, fb = alone(tables, comparator, vdd, current)
        return {"vdd": vdd, "vss": 0.0, "cin": cin, "fb": fb}

    def currents(follower):
        def at_current(current):
            voltages = node(current)
            values = magnitudes(tables, [follower] + pair, voltages)
            return values[follower.name], sum(values[device.name] for device in pair)
        return at_current

    # the largest currents that the comparator can take with its input node inside the supply
    drawn = min(-ALONE_SWEEP[0], into_input(tables, comparator, vdd, 0.0, feedback_node(tables, comparator, vdd, 0.0)))
    driven = min(ALONE_SWEEP[1], -into_input(tables, comparator, vdd, vdd, feedback_node(tables, comparator, vdd, vdd)))
    lower = dead_band_edge(currents(follower_n), -1, drawn * (1 - 1e-6))
    upper = dead_band_edge(currents(follower_p), 1, driven * (1 - 1e-6))
    switch_cin = switch_input(tables, comparator, vdd, switch, rest_cin)
    switch_current = -into_input(tables, comparator, vdd, switch_cin, switch)
    band = float("nan")
    if math.isfinite(lower) and math.isfinite(upper):
        band = (node(upper)["cin"] - node(lower)["cin"]) * 1e3
    return {
        "switch_v": switch,
        "switch_ua": switch_current * 1e6,
        "parking_mv": (rest_cin - switch_cin) * 1e3,
        "deadband_ua": (upper - lower) * 1e6,
        "deadband_mv": band,
    }


@dataclass
class Case:
    corner: str
    state: str
    origin: str
    figures: dict


def state_figures(point, result):
    figures = {"cin_v": point.voltages["cin"], "fb_v": point.voltages["fb"],
               "output_ua": point.output_current * 1e6, "static_ua": point.static_current * 1e6}
    figures.update(result)
    return figures


def predict(spec, devices, tables_root, corners, loop_only=False):
    """Equation figures at every corner and state, and the loop model behind each."""
    sweep = frequencies()
    cases, models = [], {}
    for corner in corners:
        tables = vi.Tables(tables_root, corner.name, widths(devices))
        vth = VCM + spec.conditions.threshold_above_common_mode_mv * 1e-3
        rest_cin = None
        for state, below in STATES.items():
            point = bias_point(tables, devices, corner.name, state, corner.vdd, vth + below, vth)
            if state == "rest":
                rest_cin = point.voltages["cin"]
            small = network(tables, devices, point, sweep)
            held = vi.BiasPoint(corner.name, VCM, state, point.voltages, point.biases, point.output_current)
            transconductance = vi.response(*vi.matrices(held, devices, tables), [BUDGET_FREQUENCY])["gm"][0]
            models[(corner.name, state)] = dict(small.model, converter_gm=abs(transconductance))
            figures = impedance_figures(sweep, small.converter, small.comparator, small.feedback_per_current)
            figures.update(margin_figures(margin(sweep, small.loop)))
            cases.append(Case(corner.name, state, "equation", state_figures(point, figures)))
        cases.append(Case(corner.name, ALONE, "equation", equation_alone(tables, devices, corner.vdd, rest_cin)))
    return cases, models


# benches

def alone_devices(devices):
    chosen = pick(devices, ("mn_follow", "mp_follow") + FEEDBACK)
    return [{"name": device.name, "instance": f"@m.xalone.x{device.name}.m{device.model}"} for device in chosen]


def render(spec, corner, devices, template, title):
    vth = VCM + spec.conditions.threshold_above_common_mode_mv * 1e-3
    start, stop, per_decade = SWEEP
    low, high, step = ALONE_SWEEP
    return simulate.TEMPLATES.get_template(template).render(
        title=title, library=simulate.kit_library(), section=corner.process, temp=f"{corner.temp:g}",
        vdd=corner.vdd, vth=f"{vth:.6f}", netlist=circuit.split_netlist(devices),
        load="\n".join(load.spice_lines(load.ladder(spec.load))),
        states=[{"name": state, "vin": f"{vth + below:.6f}"} for state, below in STATES.items()],
        alone=alone_devices(devices), current={"start": f"{low:g}", "stop": f"{high:g}", "step": f"{step:g}"},
        sweep={"start": f"{start:g}", "stop": f"{stop:g}", "per_decade": per_decade})


def read_ac(path, names, source):
    columns = vi.read_ac(path, names, source, SWEEP)
    return columns.pop("frequency"), columns


def complex_column(columns, name):
    return columns[f"{name}_re"] + 1j * columns[f"{name}_im"]


def measure_impedance(result):
    """Figures of the closed-loop impedance deck at each state, in the names of the equation figures."""
    source, figures = result.name, result.figures

    def take(name):
        if name not in figures:
            raise ToolError(f"{source}: the bench printed no {name}")
        return figures[name]

    values = {}
    for state in STATES:
        names = ("vc_re", "vc_im", "is_re", "is_im", "vf_re", "vf_im")
        frequency, columns = read_ac(result.folder / f"{state}_impedance.txt", names, source)
        voltage, sensed, feedback = (complex_column(columns, name) for name in ("vc", "is", "vf"))
        # 1 A enters the input node, and the converter's share arrives through the sense source
        converter = -sensed / voltage
        comparator = (1 + sensed) / voltage
        values[state] = {"cin_v": take(f"{state}_cin_v"), "fb_v": take(f"{state}_fb_v"),
                         "output_ua": take(f"{state}_output_ua"), "static_ua": take(f"{state}_static_ua")}
        values[state].update(impedance_figures(frequency, converter, comparator, feedback))
    return values


def measure_alone(result, vdd, rest_cin):
    """Dead band and parking distance from the deck of the comparator alone."""
    source = result.name
    if "switch_v" not in result.figures:
        raise ToolError(f"{source}: the bench printed no switch_v")
    names = ("alone_cin", "alone_fb") + tuple(f"{name}_id" for name in ("mn_follow", "mp_follow") + FEEDBACK)
    current, columns = characterise.read_columns(result.folder / "alone.txt", names, source, what="DC sweep")
    low, high, step = ALONE_SWEEP
    if len(current) != round((high - low) / step) + 1 or abs(current[0] - low) > step / 100:
        raise ToolError(f"{source}: alone.txt does not sweep {low:g} to {high:g} A in {step:g} A steps")
    pair = sum(abs(columns[f"{name}_id"]) for name in FEEDBACK)
    return sampled_alone(vdd, result.figures["switch_v"], rest_cin, current, columns["alone_cin"],
                         columns["alone_fb"], abs(columns["mn_follow_id"]), abs(columns["mp_follow_id"]), pair)


def measure_stability(result):
    values = {}
    for state in STATES:
        frequency, voltages = read_ac(result.folder / f"{state}_voltage.txt", ("vg_re", "vg_im", "vc_re", "vc_im"),
                                      result.name)
        _, currents = read_ac(result.folder / f"{state}_current.txt", ("ip_re", "ip_im"), result.name)
        loop = tian(complex_column(voltages, "vg"), complex_column(voltages, "vc"), complex_column(currents, "ip"))
        values[state] = margin_figures(margin(frequency, loop))
    return values


# the input impedance bench is two decks, the closed loop and the comparator alone
BENCHES = {"impedance": "comparator_impedance.sp.j2", "alone": "comparator_alone.sp.j2",
           "stability": "comparator_stability.sp.j2"}


def simulate_benches(spec, devices, corners, folder, executor=None, workers=None):
    """The benches at every corner; returns the simulation cases and the CPU seconds of the runs."""
    folder = Path(folder)
    jobs = []
    for corner in corners:
        for bench, template in BENCHES.items():
            tag = f"{corner.name}_{bench}"
            title = f"comparator {bench} at {corner.name}, common mode {VCM:g} V, written by neetrip"
            jobs.append(simulate.Job(tag, folder / tag, render(spec, corner, devices, template, title)))
    results = simulate.run_all(jobs, executor=executor, workers=workers, progress=None)
    by_name = {result.name: result for result in results}
    cases = []
    for corner in corners:
        impedance = measure_impedance(by_name[f"{corner.name}_impedance"])
        stability = measure_stability(by_name[f"{corner.name}_stability"])
        for state in STATES:
            cases.append(Case(corner.name, state, "simulation", {**impedance[state], **stability[state]}))
        alone_values = measure_alone(by_name[f"{corner.name}_alone"], corner.vdd, impedance["rest"]["cin_v"])
        cases.append(Case(corner.name, ALONE, "simulation", alone_values))
    return cases, sum(result.cpu_seconds for result in results)


@dataclass
class Comparison:
    corner: str
    state: str
    name: str
    predicted: float
    simulated: float

    @property
    def within(self):
        """Within the factor of the simulation with the same sign, a margin within its degrees; two figures that
        are both absent (no unity gain, no dead-band edge) agree."""
        predicted, simulated = self.predicted, self.simulated
        if math.isnan(predicted) and math.isnan(simulated):
            return True
        if not math.isfinite(predicted) or not math.isfinite(simulated):
            return False
        if self.name == "pm_deg":
            return abs(predicted - simulated) <= MARGIN_TOLERANCE
        if simulated == 0:
            return False
        return 1 / TOLERANCE <= predicted / simulated <= TOLERANCE


# figures printed for reading only: where the least ratio falls moves along a flat curve
UNCOMPARED = ("ratio_least_mhz",)


def compare(predicted, simulated):
    pairs = vi.paired(predicted, simulated, lambda case: (case.corner, case.state),
                      lambda case: f"{case.corner}, {case.state}")
    return [Comparison(case.corner, case.state, name, equation, value)
            for case, name, equation, value in pairs if name not in UNCOMPARED]


# charge budget

def sine_charge(transconductance, amplitude, level, frequency):
    """Charge that a current of transconductance times (v - level) delivers while a sine of the given amplitude
    about zero lies above level, and the time it lies there."""
    if amplitude <= 0 or frequency <= 0:
        raise ToolError("the sine needs a positive amplitude and frequency")
    share = level / amplitude
    if abs(share) >= 1:
        raise ToolError(f"a sine of {amplitude * 1e3:g} mV never crosses {level * 1e3:+g} mV")
    angle = math.asin(share)
    period = 1 / frequency
    charge = transconductance * amplitude * period / (2 * math.pi) * (2 * math.cos(angle) - share * (math.pi - 2 * angle))
    return charge, period * (math.pi - 2 * angle) / (2 * math.pi)


def budget(spec, cases, models, corner, wiring=None):
    """The charge that the converter delivers in the 20 mV, 1 GHz case against the charge that the input node and
    fb need, from the equation figures of one corner; wiring adds each net's extracted capacitance."""
    figures = {case.state: case.figures for case in cases if case.corner == corner and case.origin == "equation"}
    missing = [state for state in ("rest", "trip", ALONE) if state not in figures]
    if missing:
        raise ToolError(f"{corner}: no equation figures of {', '.join(missing)} for the charge budget")
    rest, trip, alone_figures = figures["rest"], figures["trip"], figures[ALONE]
    above = spec.conditions.threshold_above_common_mode_mv * 1e-3
    below = STATES["rest"] - STATES["trip"]
    # the trip input: the converter's current reaches the current at the first driver stage's switching point
    slope = (trip["output_ua"] - rest["output_ua"]) / -below
    level = above + below + (alone_figures["switch_ua"] - rest["output_ua"]) / slope
    model = models[(corner, "rest")]
    charge, time = sine_charge(model["converter_gm"], above + BUDGET_OVERDRIVE, level, BUDGET_FREQUENCY)
    wiring = wiring or {}
    swing = alone_figures["switch_v"] - rest["fb_v"]
    row = {"converter_gm_ms": model["converter_gm"] * 1e3, "trip_level_mv": level * 1e3, "time_ps": time * 1e12,
           "charge_fc": charge * 1e15, "input_ff": model["c_input"] * 1e15, "parking_mv": alone_figures["parking_mv"],
           "fb_ff": model["c_feedback_node"] * 1e15, "fb_swing_mv": swing * 1e3}
    for name, net, capacitance, distance in (("input", "cin", model["c_input"], alone_figures["parking_mv"] * 1e-3),
                                             ("fb", "fb", model["c_feedback_node"], swing)):
        row[f"{name}_need_fc"] = capacitance * abs(distance) * 1e15
        if wiring:
            if net not in wiring:
                raise ToolError(f"the net report holds no {net}")
            row[f"{name}_wired_ff"] = (capacitance + wiring[net]) * 1e15
            row[f"{name}_wired_need_fc"] = (capacitance + wiring[net]) * abs(distance) * 1e15
    return row


def extracted_wiring(extracted, schematic):
    """Wiring capacitance of each signal net of the extracted cell, in farads."""
    from .. import parasitics
    rows, _ = parasitics.net_rows(parasitics.read_netlist(extracted), parasitics.read_netlist(schematic))
    return {row.net: row.wiring for row in rows}


# project checks on the benches

@dataclass
class Check:
    name: str
    row: str
    limit: float
    worst: float
    corner: str
    state: str
    failures: list

    @property
    def met(self):
        return not self.failures


def least(values, what):
    """The least of (figure, corner, state) triples; a figure that is not a number cannot be judged."""
    if not values:
        raise ToolError(f"no {what} to judge")
    undecided = [f"{corner} {state}" for value, corner, state in values if not math.isfinite(value)]
    if undecided:
        raise ToolError(f"{what} could not be read at {', '.join(undecided)}")
    return min(values, key=lambda item: item[0])


def checks(simulated, corners):
    """The impedance ratio at rest and at the trip point, and the phase margin wherever the loop gain reaches 1."""
    by_key = {(case.corner, case.state): case.figures for case in simulated}
    missing = [f"{corner} {state}" for corner in corners for state in STATES if (corner, state) not in by_key]
    if missing:
        raise ToolError(f"no bench figures at {', '.join(missing)}")
    ratios = [(by_key[(corner, state)]["ratio_least"], corner, state) for corner in corners for state in RATIO_STATES]
    margins = [(by_key[(corner, state)]["pm_deg"], corner, state) for corner in corners for state in STATES
               if math.isfinite(by_key[(corner, state)]["unity_ghz"])]
    unread = [f"{corner} {state}" for corner in corners for state in STATES
              if math.isnan(by_key[(corner, state)]["unity_ghz"])
              and by_key[(corner, state)]["loop_gain"] >= 1]
    if unread:
        raise ToolError(f"a loop gain above 1 has no unity-gain frequency in the sweep at {', '.join(unread)}")
    result = []
    for name, row, limit, values in (("impedance ratio", "neetrip:design:impedance_ratio", RATIO_LIMIT, ratios),
                                     ("phase margin", "neetrip:design:phase_margin", MARGIN_LIMIT, margins)):
        if name == "phase margin" and not values:
            result.append(Check(name, row, limit, float("nan"), "", "", []))
            continue
        worst, corner, state = least(values, name)
        failures = [(value, corner, state) for value, corner, state in values if value < limit]
        result.append(Check(name, row, limit, worst, corner, state, failures))
    return result


def pending_rows(path):
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"no pending list {path}")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


def gate(results, pending):
    """Faults of the checks against the pending list: a check that fails must stand in it, and one that
    holds must not."""
    faults = []
    for check in results:
        if not check.met and check.row not in pending:
            faults.append(f"{check.name}: {check.worst:.3g} at {check.corner} {check.state} is under {check.limit:g} "
                          f"and {check.row} is not pending")
        if check.met and check.row in pending:
            faults.append(f"{check.name} holds at every corner, so {check.row} must leave the pending list")
    return faults


# report

def _format(value, digits=4):
    if isinstance(value, float) and math.isnan(value):
        return "none"
    return f"{value:.{digits}g}"


STATE_COLUMNS = (("cin_v", "input node (V)"), ("fb_v", "fb (V)"), ("output_ua", "converter current (uA)"),
                 ("static_ua", "comparator current (uA)"), ("rin_kohm", "rin (kohm)"), ("cin_ff", "cin (fF)"),
                 ("zin_1ghz_kohm", "zin at 1 GHz (kohm)"), ("rvi_kohm", "converter rout (kohm)"),
                 ("zvi_1ghz_kohm", "converter zout at 1 GHz (kohm)"), ("ratio_least", "least ratio to 1 GHz"),
                 ("ratio_least_mhz", "at (MHz)"), ("transimpedance_kohm", "fb per input current (kohm)"),
                 ("loop_gain", "loop gain"), ("unity_ghz", "unity gain (GHz)"), ("pm_deg", "phase margin (deg)"))
ALONE_COLUMNS = (("switch_v", "first driver stage switches at (V)"), ("switch_ua", "input current there (uA)"),
                 ("parking_mv", "parking distance (mV)"), ("deadband_ua", "dead band (uA)"),
                 ("deadband_mv", "dead band at the input node (mV)"))


def report(cases, models, comparisons, results, command, cpu_seconds, budgets=None):
    lines = [f"Generated by `{command}`. The common mode is {VCM:g} V and vth lies 20 mV above it. States: vin 20 mV "
             "below vth (rest), at vth (trip), and 100 mV below and above vth (low and high, where the comparator "
             "is saturated). Each figure names its origin: the equations on the characterisation tables, or the "
             "split-net benches (the impedance bench with 1 A driven into the input node, and Tian's probe at the "
             "feedback inverter's gates for the loop gain). A margin reads none where the loop gain never reaches 1.",
             ""]
    lines += ["## Figures at each state", "",
              "| corner | state | origin | " + " | ".join(title for _, title in STATE_COLUMNS) + " |",
              "|" + "---|" * (3 + len(STATE_COLUMNS))]
    for case in cases:
        if case.state == ALONE:
            continue
        cells = [case.corner, case.state, case.origin] + [_format(case.figures[name]) for name, _ in STATE_COLUMNS]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "## The comparator alone on a current source", "",
              "| corner | origin | " + " | ".join(title for _, title in ALONE_COLUMNS) + " |",
              "|" + "---|" * (2 + len(ALONE_COLUMNS))]
    for case in cases:
        if case.state == ALONE:
            cells = [case.corner, case.origin] + [_format(case.figures[name]) for name, _ in ALONE_COLUMNS]
            lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "## Loop model (equation)", "",
              "Conductances in uS and capacitances in fF at the input node and at fb, and the two poles of the model.",
              "", "| corner | state | inverter gm | return | feedback pair | input node | fb | input node C | fb C | "
              "poles (GHz) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, state), model in models.items():
        roots = ", ".join(f"{value * 1e-9:.3g}" for value in poles(model))
        cells = [corner, state] + [f"{model[name] * 1e6:.4g}" for name in
                                   ("gm_forward", "g_return", "g_feedback", "g_input", "g_feedback_node")]
        cells += [f"{model[name] * 1e15:.4g}" for name in ("c_input", "c_feedback_node")] + [roots]
        lines.append("| " + " | ".join(cells) + " |")
    if budgets:
        wired = any("input_wired_ff" in row for row in budgets.values())
        lines += ["", "## Charge budget of the 20 mV, 1 GHz case (equation)", "",
                  "The converter's transconductance at 1 GHz (its output held at the rest point) times the input "
                  "above the trip input, integrated while the 40 mV sine lies above the trip input, against the "
                  "input node's capacitance times the parking distance, and fb's capacitance times its swing from "
                  "rest to the first driver stage's switching point."
                  + (" The wired columns add the extracted cell's wiring capacitance of each net." if wired else ""),
                  "", "| corner | converter gm (mS) | trip input less common mode (mV) | time above (ps) | "
                  "charge delivered (fC) | input node C (fF) | parking (mV) | input node charge (fC) | fb C (fF) | "
                  "fb swing (mV) | fb charge (fC) |" + (" input node C wired (fF) | input node charge wired (fC) | "
                                                       "fb C wired (fF) | fb charge wired (fC) |" if wired else ""),
                  "|" + "---|" * (11 + (4 if wired else 0))]
        for corner, row in budgets.items():
            names = ["converter_gm_ms", "trip_level_mv", "time_ps", "charge_fc", "input_ff", "parking_mv",
                     "input_need_fc", "fb_ff", "fb_swing_mv", "fb_need_fc"]
            if wired:
                names += ["input_wired_ff", "input_wired_need_fc", "fb_wired_ff", "fb_wired_need_fc"]
            lines.append("| " + " | ".join([corner] + [f"{row[name]:.3g}" for name in names]) + " |")
    if comparisons:
        missed = [item for item in comparisons if not item.within]
        lines += ["", "## Equation against simulation", "",
                  f"{len(comparisons) - len(missed)} of {len(comparisons)} figures lie within {TOLERANCE:g} times "
                  f"their simulation with the same sign, the phase margin within {MARGIN_TOLERANCE:g} degrees.", "",
                  "| corner | state | figure | equation | simulation | within |", "|---|---|---|---|---|---|"]
        for item in comparisons:
            lines.append(f"| {item.corner} | {item.state} | {item.name} | {_format(item.predicted)} | "
                         f"{_format(item.simulated)} | {'yes' if item.within else 'no'} |")
    if results:
        lines += ["", "## Project checks (simulation)", "",
                  f"The benches ran in {cpu_seconds:.0f} CPU seconds.", "",
                  "| check | limit | worst | corner | state | corners and states under the limit |",
                  "|---|---|---|---|---|---|"]
        for check in results:
            failing = ", ".join(f"{corner} {state} ({value:.3g})" for value, corner, state in check.failures) or "none"
            lines.append(f"| {check.name} | {check.limit:g} | {_format(check.worst)} | {check.corner} | "
                         f"{check.state} | {failing} |")
    return "\n".join(lines) + "\n"


def run(spec, sizes_path, tables_root, corners, bench_corners, folder, workers=None):
    """Equations at the corners, the benches at the bench corners, and their comparison."""
    _, devices = circuit.load_sizes(sizes_path)
    predicted, models = predict(spec, devices, tables_root, corners)
    simulated, cpu_seconds = simulate_benches(spec, devices, bench_corners, folder, workers=workers)
    names = {corner.name for corner in corners}
    shared = [case for case in simulated if case.corner in names]
    return predicted, models, simulated, compare(predicted, shared), cpu_seconds
