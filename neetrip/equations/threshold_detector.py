"""Delay, dispersion, systematic offset and offset sigma of the whole detector from the converter and comparator
equations, and the benches that check them."""

from dataclasses import dataclass, replace
import math
import os
from pathlib import Path

import numpy as np

from .. import circuit, delays as delay_runs, load, simulate, study
from ..errors import ToolError
from . import current_comparator as cc, kernel, vi_converter as vi

# the kit's threshold mismatch coefficients (sw_mm_vth0 of nfet_01v8 and pfet_01v8), in V um
PELGROM = {"nfet": 3.356e-3, "pfet": 5.856e-3}

DELAY_CORNERS = ("tt_27c", "ss_n40c", "sf_n40c", "fs_85c")
SIGMA_CORNERS = ("tt_27c", "sf_n40c")
SAMPLES = 40

TOLERANCE = 1.5
OFFSET_TOLERANCE = 1.5e-3

# threshold shift of one device for its trip sensitivity, and the vin step for the trip's slope
SHIFT = 1e-3
VIN_STEP = 1e-3
# the trip is sought this far either side of vth
TRIP_SPAN = 0.2

# the converter's current is tabulated over vin above the common mode: finely where the small sines peak
CURVE = np.concatenate([np.arange(-0.010, 0.060, 0.002), np.arange(0.060, 0.2501, 0.010)])
# the input node and fb are sampled in steps of
CHARGE_STEP = 0.5e-12
# the driver and the load are integrated in steps of at most this
LADDER_STEP = 1e-12


# mismatch

def threshold_sigma(device):
    """The kit's one-sigma threshold draw of one device in V.

    The nfet model scales its draw with length and width beyond the Pelgrom term (a 0.15 um nfet draws 1.42
    times the bare term), and the pfet model does not. w is the total width of the instance.
    """
    if device.kind not in PELGROM:
        raise ToolError(f"{device.name}: no mismatch coefficient for {device.kind}")
    w, l = device.w, device.l
    sigma = PELGROM[device.kind] / math.sqrt(w * l)
    if device.kind == "nfet":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def half_input_pair(devices):
    """The four converter inputs at half width with the same finger count, as the half_input_pair fault draws them."""
    return [replace(device, w=device.w / 2) if device.name in vi.INPUTS else device for device in devices]


# trip point

@dataclass
class Trip:
    vin: float
    switch_v: float
    switch_cin: float
    current: float
    vbias: float


def converter_current(tables, devices, vdd, vin, vth, held):
    """Current from the converter into the comparator's input node held at a voltage, and the converter's nodes."""
    voltages = vi.solve_voltages(tables, devices, vdd, vin, vth, held)
    return vi.residual(tables, vi.vi_devices(devices), "cin", voltages, clamp=True), voltages


def comparator_trip(tables, devices, vdd, near):
    """The first driver stage's switching point, the input node where fb reaches it, and the current that the
    converter must deliver there."""
    bound = kernel.bind(tables, cc.pick(devices, cc.COMPARATOR + cc.FIRST_STAGE))
    status, switch, cin, needed = kernel.comparator_trip(bound.circuit, bound.voltages(vdd=vdd), near)
    if status == kernel.NO_CROSSING:
        raise ToolError(f"fb never reaches {switch:.4f} V over the input node's range")
    kernel.check(status, "the comparator's trip")
    return switch, cin, needed


def trip(tables, devices, vdd, vth, near):
    """The input at which the converter delivers the current that puts fb at the first driver stage's switching
    point, the comparator's input node held where that happens."""
    bound = kernel.bind(tables, mismatch_devices(devices))
    status, vin, switch, cin, needed, vbias = kernel.trip(bound.circuit, bound.voltages(vdd=vdd, vth=vth), near,
                                                          TRIP_SPAN)
    if status == kernel.NO_SIGN_CHANGE and math.isfinite(needed):
        raise ToolError(f"no trip point within {TRIP_SPAN * 1e3:g} mV of vth ({vin * 1e6:.3g} and "
                        f"{vbias * 1e6:.3g} uA past the needed current at either end)")
    if status == kernel.NO_CROSSING:
        raise ToolError(f"fb never reaches {switch:.4f} V over the input node's range")
    kernel.check(status, "the trip point")
    return Trip(vin, switch, cin, needed, vbias)


def mismatch_devices(devices):
    """The devices whose threshold moves the trip point: the converter, the comparator and the first driver stage."""
    return vi.vi_devices(devices) + cc.pick(devices, cc.COMPARATOR + cc.FIRST_STAGE)


def sensitivities(tables, devices, vdd, vth, near, found):
    """The trip point's shift per volt of threshold shift of each device, by implicit differences at the trip.

    The balance is the converter's current less the comparator's need; a shift moves the balance, and the
    trip moves by that change over the balance's slope in vin.
    """
    comparator_names = set(cc.COMPARATOR + cc.FIRST_STAGE)
    bound = kernel.bind(tables, mismatch_devices(devices))
    voltages = bound.voltages(vdd=vdd, vth=vth)

    def balance(shifts, vin):
        shifted = bound.shifted(shifts) if shifts else bound
        cin, needed = found.switch_cin, found.current
        if comparator_names & set(shifts):
            status, _, cin, needed = kernel.comparator_trip(shifted.circuit, voltages, near)
            kernel.check(status, "the comparator's trip with a threshold shift")
        status, value = kernel.held_current(shifted.circuit, voltages, vin, cin)
        kernel.check(status, "the converter with a threshold shift")
        return value - needed

    slope = (balance({}, found.vin + VIN_STEP) - balance({}, found.vin - VIN_STEP)) / (2 * VIN_STEP)
    if slope == 0:
        raise ToolError("the converter's current does not move with vin at the trip point")
    result = {}
    for device in mismatch_devices(devices):
        change = (balance({device.name: SHIFT}, found.vin) - balance({device.name: -SHIFT}, found.vin)) / (2 * SHIFT)
        result[device.name] = -change / slope
    return result


def offset_sigma(devices, trip_sensitivities):
    """The input-referred sigma of the trip point and each device's share of its variance."""
    by_name = {device.name: device for device in devices}
    parts = {name: (sensitivity * threshold_sigma(by_name[name])) ** 2
             for name, sensitivity in trip_sensitivities.items()}
    total = sum(parts.values())
    return math.sqrt(total), {name: part / total for name, part in parts.items()} if total else {}


# delay terms

def crossing_shift(offset, above, amplitude, frequency):
    """Time from the input's crossing of vth to its crossing of the trip point, vth lying `above` the common mode."""
    for level in (above, above + offset):
        if abs(level) >= amplitude:
            raise ToolError(f"a sine of {amplitude * 1e3:g} mV never reaches {level * 1e3:+.2f} mV")
    return (math.asin((above + offset) / amplitude) - math.asin(above / amplitude)) / (2 * math.pi * frequency)


def comparator_transient(converter, grid_input, grid_feedback, currents, capacitance, start, frequency, amplitude,
                         lag, stop):
    """The input node and fb while the converter drives the comparator, from the sine's start at rest; returns
    the time grid and both nodes on it.

    converter holds the converter's rest current, the scale on its current curve, the curve itself (vin above
    the common mode, and the current drawn past rest), its output conductance and the input node's rest
    voltage; the converter follows the input lag seconds late (the input is at rest until then). currents
    holds the comparator's currents into the input node and fb over the two grids, and capacitance the 2 by 2
    matrix of the two nodes. Neither node is held to the comparator's static path, so fb can lag the input
    node and overshoot the static path past the trip, as the inverter's gain and fb's capacitance make it.
    """
    rest_current, scale, (curve, drawn), conductance, rest_input = converter
    curve, drawn = (np.ascontiguousarray(values, dtype=float) for values in (curve, drawn))
    if len(curve) < 2 or len(curve) != len(drawn) or not np.all(np.isfinite(drawn)):
        raise ToolError("the comparator's integration needs the converter's current at two finite points or more")
    time = np.arange(0.0, stop + CHARGE_STEP / 2, CHARGE_STEP)
    input_node, feedback_node = kernel.comparator_transient(
        float(start[0]), float(start[1]), float(frequency), float(amplitude), float(lag), float(rest_current),
        float(scale), curve, drawn, float(conductance), float(rest_input), np.asarray(grid_input, dtype=float),
        np.asarray(grid_feedback, dtype=float), np.ascontiguousarray(currents, dtype=float),
        np.linalg.inv(capacitance), CHARGE_STEP, len(time))
    if not (np.all(np.isfinite(input_node)) and np.all(np.isfinite(feedback_node))):
        raise ToolError("the comparator's integration failed: a node left the numbers")
    return time, input_node, feedback_node


def first_reach(time, values, level):
    """Time at which sampled values first reach level, interpolated; None when they never do."""
    reached = np.nonzero(np.asarray(values) >= level)[0]
    if not len(reached):
        return None
    index = int(reached[0])
    if index == 0:
        return float(time[0])
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def stage_currents(tables, stages, vdd, grid):
    """Each driver stage's current into its output over its gate and output voltages, on one grid."""
    devices = [device for stage in stages for device in stage]
    bound = kernel.bind(tables, devices)
    voltages = bound.voltages(vdd=vdd)
    grid = np.asarray(grid, dtype=float)
    return np.stack([kernel.stage_table(bound.circuit, voltages, bound.group_of([device.name for device in stage]),
                                        grid) for stage in stages])


def driver_transient(grid, currents, capacitances, initial, ladder, gate, vdd, stop):
    """The driver chain and the load after a gate waveform (times, values) at the first stage.

    Each stage charges its node with its table current at the voltages of its gate and output; the last
    stage's node is the pin, which drives the bond wire joined to the first trace section's inductor,
    since the ladder places no capacitor between them. Returns the time at which each driver node and the
    far end of the load first cross vdd/2 in the sense of their edge (None for a node that does not),
    until stop.
    """
    inductance = np.full(ladder.sections, ladder.section_l)
    inductance[0] += ladder.bond_h
    load_capacitance = np.full(ladder.sections, ladder.section_c)
    load_capacitance[-1] += ladder.switch_c
    gate_time, gate_wave = (np.ascontiguousarray(values, dtype=float) for values in gate)
    crossings = kernel.driver_transient(np.asarray(grid, dtype=float), np.ascontiguousarray(currents, dtype=float),
                                        np.asarray(capacitances, dtype=float), np.asarray(initial, dtype=float),
                                        inductance, float(ladder.section_r), load_capacitance, gate_time, gate_wave,
                                        vdd / 2, LADDER_STEP, float(stop))
    return [float(value) if math.isfinite(value) else None for value in crossings]


# the model of one corner

# the comparator's currents are tabulated over the input node and fb in steps of vdd / (points - 1)
COMPARATOR_POINTS = (181, 91)
# the converter's output conductance is taken over this step of the input node either side of the trip
OUTPUT_STEP = 2e-3
# driver currents are tabulated over gate and output voltage in steps of vdd / (GRID_POINTS - 1)
GRID_POINTS = 46


@dataclass
class Stage:
    name: str
    node: str
    capacitance: float


@dataclass
class Offsets:
    """The trip point of one corner, its sensitivities and sigma, and the same of the half-width input pair."""
    corner: str
    vcm: float
    above: float
    trip: Trip
    sensitivities: dict
    sigma: float
    shares: dict
    half_pair: dict

    @property
    def offset(self):
        return self.trip.vin - (self.vcm + self.above)


@dataclass
class CornerModel(Offsets):
    """The offsets of one corner with what its delays need: the rest point, the node capacitances, the
    converter's current over vin and its output conductance, the comparator's currents over its two nodes and
    the driver."""
    vdd: float
    rest_cin: float
    rest_fb: float
    rest_current: float
    c_input: float
    c_feedback: float
    c_coupling: float
    curve: np.ndarray
    drawn: np.ndarray
    gm_scale: dict
    gm_lag: dict
    output_conductance: float
    grid_input: np.ndarray
    grid_feedback: np.ndarray
    comparator_currents: np.ndarray
    stages: list
    grid: np.ndarray
    currents: np.ndarray
    initial: np.ndarray

    @property
    def parking(self):
        return abs(self.rest_cin - self.trip.switch_cin)

    @property
    def fb_swing(self):
        return abs(self.trip.switch_v - self.rest_fb)


def driver_stages(devices):
    """Pairs of driver devices by stage, each an inverter from the previous stage's node."""
    stages = []
    number = 1
    while True:
        names = (f"mp_drv{number}", f"mn_drv{number}")
        found = [device for device in devices if device.name in names]
        if not found:
            break
        if len(found) != 2 or found[0].drain != found[1].drain or found[0].gate != found[1].gate:
            raise ToolError(f"driver stage {number} is not an inverter of {' and '.join(names)}")
        stages.append(found)
        number += 1
    if len(stages) < 2 or len(stages) % 2:
        raise ToolError(f"the driver needs an even count of stages, at least two, not {len(stages)}")
    used = {device.name for stage in stages for device in stage}
    left = [device.name for device in devices if device.stage == "driver" and device.name not in used]
    if left:
        raise ToolError(f"driver devices {', '.join(left)} lie beyond stage {len(stages)}, whose successor is missing")
    return stages


def node_capacitance(tables, devices, node, vdd):
    """Capacitance at a driver node at mid swing: the drains that drive it and the gates that it drives."""
    total = 0.0
    for device in devices:
        if node not in (device.drain, device.gate):
            continue
        voltages = {"vdd": vdd, "vss": 0.0, device.drain: vdd / 2, device.gate: vdd / 2}
        matrix = vi.device_bias(tables, device, voltages).capacitances
        if device.drain == node:
            total += matrix[0, 0]
        if device.gate == node:
            total += matrix[1, 1]
    return total


def offset_widths(devices):
    """Finger widths that the offsets read: the converter, the comparator and the first driver stage, and the
    converter's inputs at half width."""
    chosen = mismatch_devices(devices) + mismatch_devices(half_input_pair(devices))
    return [device.finger_width for device in chosen]


def offsets(spec, devices, tables, corner, spread=True, half=True):
    """Trip point, its sensitivities and sigma of the design and of the half-width input pair at one corner.

    Without spread the sigma and sensitivities are left out (nan and empty), and without half the half-width
    pair, so that a sizing search pays only for what it holds.
    """
    if not isinstance(tables, vi.Tables):
        tables = vi.Tables(tables, corner.name, offset_widths(devices))
    vcm = spec.conditions.input.common_mode_v
    above = spec.conditions.threshold_above_common_mode_mv * 1e-3
    vth = vcm + above
    near = vi.rest_voltage(tables, devices, corner.vdd)
    found = trip(tables, devices, corner.vdd, vth, near)
    trip_sensitivities, sigma, shares = {}, math.nan, {}
    if spread:
        trip_sensitivities = sensitivities(tables, devices, corner.vdd, vth, near, found)
        sigma, shares = offset_sigma(devices, trip_sensitivities)
    half_pair = {"offset": math.nan, "sigma": math.nan}
    if half:
        halved = half_input_pair(devices)
        half_trip = trip(tables, halved, corner.vdd, vth, near)
        half_pair = {"offset": half_trip.vin - vth, "sigma": math.nan}
        if spread:
            half_pair["sigma"], _ = offset_sigma(halved, sensitivities(tables, halved, corner.vdd, vth, near,
                                                                        half_trip))
    return Offsets(corner.name, vcm, above, found, trip_sensitivities, sigma, shares, half_pair)


def corner_model(spec, devices, tables_root, corner, overdrives_mv, frequencies_mhz, spread=True, half=True):
    """Every figure of one corner that the delay and the offsets need, from the tables; tables_root may also be
    the corner's tables already loaded."""
    vcm = spec.conditions.input.common_mode_v
    above = spec.conditions.threshold_above_common_mode_mv * 1e-3
    vth, vdd = vcm + above, corner.vdd
    if isinstance(tables_root, vi.Tables):
        tables = tables_root
    else:
        widths = [device.finger_width for device in devices + (half_input_pair(devices) if half else [])]
        tables = vi.Tables(tables_root, corner.name, widths)
    found_offsets = offsets(spec, devices, tables, corner, spread, half)
    found = found_offsets.trip

    # the rest point of the closed loop, and the node capacitances of the loop model there
    rest = cc.bias_point(tables, devices, corner.name, "rest", vdd, vcm, vth)
    small = cc.network(tables, devices, rest, cc.frequencies())
    held = vi.BiasPoint(corner.name, vcm, "rest", rest.voltages, rest.biases, rest.output_current)
    sweep = [cc.LOW_FREQUENCY] + [mhz * 1e6 for mhz in frequencies_mhz]
    gm = vi.response(*vi.matrices(held, devices, tables), sweep)["gm"]
    gm_scale = {mhz: float(abs(gm[index + 1]) / abs(gm[0])) for index, mhz in enumerate(frequencies_mhz)}
    gm_lag = {mhz: float(-np.angle(gm[index + 1] / gm[0]) / (2 * math.pi * mhz * 1e6))
              for index, mhz in enumerate(frequencies_mhz)}

    # the converter's current drawn from the input node as vin rises, its output held where the comparator
    # trips, and its output conductance there
    bound = kernel.bind(tables, vi.vi_devices(devices))
    currents = kernel.curve_currents(bound.circuit, bound.voltages(vdd=vdd, vth=vth), vcm + CURVE, found.switch_cin)
    if not np.all(np.isfinite(currents)):
        raise ToolError(f"{corner.name}: the converter's bias point is lost at some vin of its current curve")
    at_rest = float(np.interp(0.0, CURVE, currents))
    rest_current = rest.output_current
    if at_rest == found.current:
        raise ToolError(f"{corner.name}: the converter's held current does not move between rest and the trip point")
    conductance = (converter_current(tables, devices, vdd, found.vin, vth, found.switch_cin - OUTPUT_STEP)[0]
                   - converter_current(tables, devices, vdd, found.vin, vth, found.switch_cin + OUTPUT_STEP)[0]) \
        / (2 * OUTPUT_STEP)

    # the curve is scaled so that, with the output conductance, the converter meets the rest current at rest
    # and the comparator's need at the trip point, as the DC trip search has it
    needed = rest_current - found.current - conductance * (found.switch_cin - rest.voltages["cin"])
    drawn = (at_rest - currents) * needed / (at_rest - found.current)
    if drawn[-1] <= needed:
        raise ToolError(f"{corner.name}: the converter's current does not pass the trip current as vin rises")

    # the comparator's currents into its input node and fb, and the capacitance between the two
    comparator = kernel.bind(tables, cc.pick(devices, cc.COMPARATOR))
    grid_input = np.linspace(0.0, vdd, COMPARATOR_POINTS[0])
    grid_feedback = np.linspace(0.0, vdd, COMPARATOR_POINTS[1])
    comparator_currents = kernel.comparator_table(comparator.circuit, comparator.voltages(vdd=vdd), grid_input,
                                                  grid_feedback)
    nets = cc.SMALL_SIGNAL_NETS
    _, capacitance = cc.stamp(tables, cc.pick(devices, cc.COMPARATOR + cc.FIRST_STAGE), rest, nets)
    coupling = -capacitance[nets.index("cin"), nets.index("fb")]

    stages = driver_stages(devices)
    chain = [Stage(f"drv{number}", stage[0].drain, node_capacitance(tables, devices, stage[0].drain, vdd))
             for number, stage in enumerate(stages, start=1)]
    grid = np.linspace(0.0, vdd, GRID_POINTS)
    initial, gate = [], rest.voltages["fb"]
    for stage in stages:
        gate = cc.stage_output(tables, stage, vdd, gate)
        initial.append(gate)
    return CornerModel(**vars(found_offsets), vdd=vdd, rest_cin=rest.voltages["cin"], rest_fb=rest.voltages["fb"],
                       rest_current=rest_current, c_input=small.model["c_input"],
                       c_feedback=small.model["c_feedback_node"], c_coupling=coupling, curve=CURVE.copy(),
                       drawn=drawn, gm_scale=gm_scale, gm_lag=gm_lag, output_conductance=conductance,
                       grid_input=grid_input, grid_feedback=grid_feedback, comparator_currents=comparator_currents,
                       stages=chain, grid=grid,
                       currents=stage_currents(tables, stages, vdd, grid), initial=np.array(initial))


# delay prediction

TERMS = ("shift", "charge", "driver")


@dataclass
class Prediction:
    corner: str
    netlist: str
    overdrive_mv: float
    frequency_mhz: float
    terms: dict
    delay: float
    reason: str = ""

    @property
    def edge(self):
        return math.isfinite(self.delay)


def predict_delay(model, spec, overdrive_mv, frequency_mhz, wiring=None, netlist="schematic"):
    """Delay of one sine at one corner from the comparator's input node and fb, and the driver.

    The converter's current drives the two nodes through the comparator's own currents, from the sine's start
    at rest; the trip comes when fb reaches the first driver stage's switching point, and fb then drives the
    driver chain into the load. The delay splits into the shift of the trip crossing from vth's by the
    systematic offset, the trip's lag behind the trip crossing, and the driver. wiring adds each net's
    capacitance.
    """
    wiring = wiring or {}
    window = spec.conditions.delay.window_ns * 1e-9
    amplitude = model.above + overdrive_mv * 1e-3
    frequency = frequency_mhz * 1e6
    omega = 2 * math.pi * frequency
    level = model.above + model.offset
    terms = {}

    def none(reason):
        return Prediction(model.corner, netlist, overdrive_mv, frequency_mhz, terms, math.nan, reason)

    if level >= amplitude:
        return none(f"the sine peaks {(level - amplitude) * 1e3:.2f} mV below the trip point")
    terms["shift"] = crossing_shift(model.offset, model.above, amplitude, frequency)
    input_capacitance = model.c_input + wiring.get("cin", 0.0)
    feedback_capacitance = model.c_feedback + wiring.get("fb", 0.0)
    capacitance = np.array([[input_capacitance, -model.c_coupling], [-model.c_coupling, feedback_capacitance]])
    terms["input_fc"] = input_capacitance * model.parking * 1e15
    terms["fb_fc"] = feedback_capacitance * model.fb_swing * 1e15
    scale = model.gm_scale[frequency_mhz]

    vth_time = math.asin(model.above / amplitude) / omega
    stop = vth_time + window
    converter = (model.rest_current, scale, (model.curve, model.drawn), model.output_conductance, model.rest_cin)
    time, input_node, fb_wave = comparator_transient(
        converter, model.grid_input, model.grid_feedback, model.comparator_currents, capacitance,
        (model.rest_cin, model.rest_fb), frequency, amplitude, model.gm_lag[frequency_mhz], stop)

    # the charge that the two nodes hold past rest, against what the trip needs, for a search's shortfall
    towards_input = math.copysign(1.0, model.trip.switch_cin - model.rest_cin)
    towards_fb = math.copysign(1.0, model.trip.switch_v - model.rest_fb)
    stored = (input_capacitance * towards_input * (input_node - model.rest_cin)
              + feedback_capacitance * towards_fb * (fb_wave - model.rest_fb))
    terms["stored_fc"] = float(stored.max()) * 1e15

    trip_time = first_reach(time, towards_fb * fb_wave, towards_fb * model.trip.switch_v)
    if trip_time is None:
        peak = fb_wave[np.argmax(towards_fb * fb_wave)]
        return none(f"fb peaks at {peak:.4f} V, short of the first driver stage's switching point at "
                    f"{model.trip.switch_v:.4f} V")
    terms["charge"] = trip_time - (vth_time + terms["shift"])
    capacitances = [stage.capacitance + wiring.get(stage.node, 0.0) for stage in model.stages]
    crossings = driver_transient(model.grid, model.currents, capacitances, model.initial, load.ladder(spec.load),
                                 (time, fb_wave), model.vdd, stop)
    terms["nodes"] = crossings
    if crossings[-1] is None:
        return none("the load does not reach vdd/2 within the window")
    terms["driver"] = crossings[-1] - trip_time
    delay = crossings[-1] - vth_time
    if delay <= 0:
        return none(f"the output would rise {-delay * 1e12:.0f} ps before the input crosses vth")
    return Prediction(model.corner, netlist, overdrive_mv, frequency_mhz, terms, delay)


def dispersion(delays):
    """Largest less smallest delay of one corner; nan where any delay is missing."""
    values = list(delays)
    if not values:
        raise ToolError("no delay to take a dispersion of")
    if any(not math.isfinite(value) for value in values):
        return math.nan
    return max(values) - min(values)


def largest(values, what):
    """The largest of (figure, label) pairs, a missing edge (nan) counting as the largest."""
    if not values:
        raise ToolError(f"no {what} to judge")
    missing = [item for item in values if not math.isfinite(item[0])]
    if missing:
        return missing[0]
    return max(values, key=lambda item: item[0])


# targets of the optimiser: the case that the cold corners must answer after extraction
COLD_CORNERS = ("ss_n40c", "sf_n40c")
TARGET_CASE = (20, 1000)
KNOBS = ("input node capacitance", "parking distance", "fb capacitance", "converter current")
# factors searched, and the bisection's steps in their logarithm
KNOB_RANGE = (0.05, 20.0)
KNOB_STEPS = 14


def scaled(model, knob, factor):
    """The model with one quantity scaled: a capacitance, the parking distance (the comparator's currents
    stretched along the input node about rest), or the converter's current past its rest current, the
    comparator held."""
    if knob == "input node capacitance":
        return replace(model, c_input=model.c_input * factor), {"cin": factor}
    if knob == "fb capacitance":
        return replace(model, c_feedback=model.c_feedback * factor), {"fb": factor}
    if knob == "parking distance":
        moved = replace(model.trip, switch_cin=model.rest_cin + factor * (model.trip.switch_cin - model.rest_cin))
        stretched = model.rest_cin + factor * (model.grid_input - model.rest_cin)
        return replace(model, trip=moved, grid_input=stretched), {}
    if knob == "converter current":
        return replace(model, drawn=model.drawn * factor), {}
    raise ToolError(f"no knob named {knob}")


def target(model, spec, wiring, knob, bound):
    """The factor on one quantity at which the target case's predicted delay just meets the bound, all else held;
    nan when every factor in the searched range gives the same verdict."""
    overdrive, frequency = TARGET_CASE

    def meets(factor):
        changed, wire_scale = scaled(model, knob, factor)
        nets = {net: value * wire_scale.get(net, 1.0) for net, value in (wiring or {}).items()}
        prediction = predict_delay(changed, spec, overdrive, frequency, nets)
        return prediction.edge and prediction.delay <= bound

    low, high = (math.log(value) for value in KNOB_RANGE)
    at_low, at_high = meets(math.exp(low)), meets(math.exp(high))
    if at_low == at_high:
        return math.nan
    for _ in range(KNOB_STEPS):
        middle = (low + high) / 2
        if meets(math.exp(middle)) == at_low:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def corner_task(spec, devices, tables_root, corner, overdrives_mv, frequencies_mhz, wiring):
    """The model of one corner, its delays on the schematic and, with wiring, on the extracted cell, and at a
    cold corner with wiring the optimiser's targets."""
    model = corner_model(spec, devices, tables_root, corner, overdrives_mv, frequencies_mhz)
    netlists = {"schematic": None}
    if wiring is not None:
        netlists["extracted"] = wiring
    predictions = [predict_delay(model, spec, overdrive, frequency, nets, name)
                   for name, nets in netlists.items() for overdrive in overdrives_mv for frequency in frequencies_mhz]
    targets = {}
    if wiring is not None and corner.name in COLD_CORNERS and TARGET_CASE[0] in overdrives_mv \
            and TARGET_CASE[1] in frequencies_mhz:
        bound = spec.row("delay_20mv").max * 1e-9
        now = {"input node capacitance": (model.c_input + wiring.get("cin", 0.0)) * 1e15,
               "parking distance": model.parking * 1e3,
               "fb capacitance": (model.c_feedback + wiring.get("fb", 0.0)) * 1e15,
               "converter current": 1.0}
        targets = {knob: (now[knob], target(model, spec, wiring, knob, bound)) for knob in KNOBS}
    return model, predictions, targets


# benches

def trip_offset(result, vth):
    """Trip point less vth from the rising and falling sweeps of a detector deck."""
    missing = [name for name in ("trip_rising", "trip_falling") if name not in result.figures]
    if missing:
        raise ToolError(f"{result.name}: the bench printed no {', '.join(missing)}")
    return (result.figures["trip_rising"] + result.figures["trip_falling"]) / 2 - vth


@dataclass
class Benches:
    delays: list
    offsets: dict
    samples: dict
    cpu_seconds: float

    @property
    def sigmas(self):
        return {key: sample_sigma(values) for key, values in self.samples.items()}


def sample_sigma(values):
    """Standard deviation of offset samples, with one degree of freedom taken by the mean."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ToolError(f"a sigma needs at least two finite samples, not {len(values)}")
    return float(np.std(values, ddof=1))


VARIANTS = ("design", "half pair")


def bench_jobs(spec, sizes_path, devices, extracted, delay_corners, offset_corners, sigma_corners, samples,
               overdrives_mv, frequencies_mhz, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vcm = spec.conditions.input.common_mode_v
    schematic = folder / f"{circuit.CELL}.spice"
    schematic.write_text(circuit.write_netlist(sizes_path, devices, generator="neetrip equations delay"))
    half = folder / f"{circuit.CELL}_half_pair.spice"
    half.write_text(circuit.write_netlist(sizes_path, half_input_pair(devices),
                                          generator="neetrip equations delay, the four inputs at half width"))
    netlists = {"schematic": schematic}
    if extracted is not None:
        if not Path(extracted).is_file():
            raise ToolError(f"no extracted netlist {extracted}")
        netlists["extracted"] = Path(extracted)
    cases = [case for overdrive in overdrives_mv for case in delay_runs.cases(spec, overdrive, frequencies_mhz)]
    jobs, keys = [], []
    # one deck a netlist and corner holds every delay case, so that the models load once for them
    for name, path in netlists.items():
        for corner in delay_corners:
            tag = f"{name}_{corner.name}_delays"
            title = f"delay transients of the detector bench on the {name} netlist at {corner.name}, written by neetrip"
            jobs.append(simulate.Job(tag, folder / tag, delay_runs.render_cases(spec, corner, path, cases, title)))
            keys.append(("delay", name, corner, cases))
    for corner in offset_corners:
        tag = f"trip_{corner.name}"
        title = f"trip search of the schematic at {corner.name}, written by neetrip"
        jobs.append(simulate.Job(tag, folder / tag, study.render(spec, corner, schematic, vcm, None, [], title)))
        keys.append(("trip", "schematic", corner, None))
    for variant, path in zip(VARIANTS, (schematic, half)):
        for corner in sigma_corners:
            for seed in range(1, samples + 1):
                tag = f"mc_{variant.replace(' ', '_')}_{corner.name}_seed{seed}"
                title = f"trip search of the {variant} with mismatch at {corner.name}, seed {seed}, written by neetrip"
                jobs.append(simulate.Job(tag, folder / tag, study.render(spec, corner, path, vcm, seed, [], title)))
                keys.append(("sample", variant, corner, seed))
    return jobs, keys


def read_benches(spec, jobs_keys, results):
    vth = spec.conditions.input.common_mode_v + spec.conditions.threshold_above_common_mode_mv * 1e-3
    delays, offsets, samples = [], {}, {}
    for (kind, name, corner, extra), result in zip(jobs_keys, results):
        if kind == "delay":
            delays += [delay_runs.measure(spec, corner, result, case, name) for case in extra]
        elif kind == "trip":
            offsets[corner.name] = trip_offset(result, vth)
        else:
            samples.setdefault((corner.name, name), []).append(trip_offset(result, vth))
    return Benches(delays, offsets, samples, sum(result.cpu_seconds for result in results))


# comparison

@dataclass
class Comparison:
    kind: str
    corner: str
    where: str
    predicted: float
    simulated: float

    @property
    def within(self):
        """Both without an edge, or within the factor with the same sign; an offset also within 1.5 mV."""
        predicted, simulated = self.predicted, self.simulated
        if math.isnan(predicted) and math.isnan(simulated):
            return True
        if not math.isfinite(predicted) or not math.isfinite(simulated):
            return False
        if self.kind == "offset" and abs(predicted - simulated) <= OFFSET_TOLERANCE:
            return True
        if simulated == 0 or predicted / simulated <= 0:
            return False
        return 1 / TOLERANCE <= predicted / simulated <= TOLERANCE


def case_key(case_name):
    """Overdrive (mV) and frequency (MHz) of a detector bench case name such as delay_20mv_1ghz."""
    parts = case_name.split("_")
    if len(parts) != 3 or parts[0] != "delay" or not parts[1].endswith("mv"):
        raise ToolError(f"{case_name} is not a delay case of the detector bench")
    frequency = parts[2]
    scale = {"ghz": 1000.0, "mhz": 1.0}.get(frequency[-3:])
    if scale is None:
        raise ToolError(f"{case_name} names no frequency")
    try:
        return float(parts[1][:-2]), float(frequency[:-3]) * scale
    except ValueError:
        raise ToolError(f"{case_name} names no overdrive or frequency in numbers") from None


def measured_delays(measurement):
    """The judged delays of one transient, each nan where the transient was flagged."""
    return [math.nan if measurement.flag else value for value in measurement.delays]


def compare(predictions, benches):
    by_key = {(item.netlist, item.corner, item.overdrive_mv, item.frequency_mhz): item for item in predictions}
    result, spread = [], {}
    for measurement in benches.delays:
        overdrive, frequency = case_key(measurement.case)
        key = (measurement.netlist, measurement.corner, overdrive, frequency)
        if key not in by_key:
            raise ToolError(f"no prediction for {measurement.netlist} {measurement.corner} {measurement.case}")
        predicted = by_key[key].delay
        values = measured_delays(measurement)
        for crossing, value in zip(("first", "third"), values):
            where = f"{measurement.netlist}, {overdrive:g} mV, {frequency:g} MHz, {crossing} crossing"
            result.append(Comparison("delay", measurement.corner, where, predicted, value))
        group = spread.setdefault((measurement.netlist, measurement.corner), ([], []))
        group[0].append(predicted)
        group[1].extend(values)
    for (netlist, corner), (predicted, simulated) in spread.items():
        result.append(Comparison("dispersion", corner, netlist, dispersion(predicted), dispersion(simulated)))
    return result


def compare_offsets(models, benches):
    result = []
    for corner, simulated in benches.offsets.items():
        if corner not in models:
            raise ToolError(f"no equations at {corner}")
        result.append(Comparison("offset", corner, "systematic", models[corner].offset, simulated))
    for (corner, variant), sigma in benches.sigmas.items():
        if corner not in models:
            raise ToolError(f"no equations at {corner}")
        model = models[corner]
        predicted = model.sigma if variant == "design" else model.half_pair["sigma"]
        result.append(Comparison("sigma", corner, variant, predicted, sigma))
    return result


# the rows of the specification on the predictions

@dataclass
class Judged:
    row: str
    bound: str
    worst: float
    corner: str
    where: str
    met: bool


def judge(spec, models, predictions):
    """delay_20mv, dispersion, offset_sigma and systematic_offset on the equations, on each netlist."""
    result = []
    netlists = list(dict.fromkeys(item.netlist for item in predictions))
    for netlist in netlists:
        chosen = [item for item in predictions if item.netlist == netlist]
        row = spec.row("delay_20mv")
        values = [(item.delay * 1e9, item.corner) for item in chosen if item.overdrive_mv == 20]
        worst, corner = largest(values, "delay at 20 mV")
        result.append(Judged(row.name, f"at most {row.max:g} {row.unit}", worst, corner, netlist,
                             math.isfinite(worst) and worst <= row.max))
        row = spec.row("dispersion")
        corners = list(dict.fromkeys(item.corner for item in chosen))
        values = [(dispersion([item.delay * 1e12 for item in chosen if item.corner == corner]), corner)
                  for corner in corners]
        worst, corner = largest(values, "dispersion")
        result.append(Judged(row.name, f"at most {row.max:g} {row.unit}", worst, corner, netlist,
                             math.isfinite(worst) and worst <= row.max))
    row = spec.row("offset_sigma")
    worst, corner = largest([(model.sigma * 1e3, name) for name, model in models.items()], "offset sigma")
    result.append(Judged(row.name, f"at most {row.max:g} {row.unit}", worst, corner, "design", worst <= row.max))
    worst, corner = largest([(model.half_pair["sigma"] * 1e3, name) for name, model in models.items()],
                            "offset sigma")
    result.append(Judged(row.name, f"at most {row.max:g} {row.unit}", worst, corner, "half pair", worst <= row.max))
    row = spec.row("systematic_offset")
    worst, corner = largest([(abs(model.offset) * 1e3, name) for name, model in models.items()], "systematic offset")
    signed = models[corner].offset * 1e3
    result.append(Judged(row.name, f"{row.min:g} to {row.max:g} {row.unit}", signed, corner, "design",
                         row.min <= signed <= row.max))
    return result


# report

def _ps(value):
    return "no edge" if not math.isfinite(value) else f"{value * 1e12:.0f}"


def _mv(value, digits=2):
    return "none" if not math.isfinite(value) else f"{value * 1e3:+.{digits}f}"


def report(models, predictions, benches, comparisons, judged, command, targets=None):
    lines = [f"Generated by `{command}`. The equations run on the characterisation tables and are fitted to "
             "nothing. A delay is from the input's rising crossing of vth to the load's rising crossing of vdd/2, "
             "as the detector testbench takes it. The benches are the detector testbench's delay transients on "
             "the schematic and on the extracted netlist (first crossing, and the third cycle at 600 MHz and "
             "1 GHz), its DC trip search on the schematic without mismatch, and the same search on fixed-seed "
             "mismatch samples. A flagged transient and a predicted missing edge both read no edge.", ""]
    wired = any(item.netlist == "extracted" for item in predictions)
    lines += ["## Delay against overdrive and frequency", "",
              "Equation terms on the schematic: the shift of the trip crossing from vth's by the systematic "
              "offset, the lag of the stored charge behind the trip crossing, and the driver from the trip to the "
              "load.", ""]
    head = ["corner", "overdrive (mV)", "frequency (MHz)", "equation, schematic (ps)", "shift (ps)", "charge (ps)",
            "driver (ps)"]
    bench_by_key = {}
    if benches:
        for measurement in benches.delays:
            overdrive, frequency = case_key(measurement.case)
            bench_by_key[(measurement.netlist, measurement.corner, overdrive, frequency)] = measured_delays(measurement)
        head.append("bench, schematic (ps)")
    if wired:
        head.append("equation, extracted (ps)")
        if benches:
            head.append("bench, extracted (ps)")
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    by_key = {(item.netlist, item.corner, item.overdrive_mv, item.frequency_mhz): item for item in predictions}
    for item in predictions:
        if item.netlist != "schematic":
            continue
        terms = item.terms
        cells = [item.corner, f"{item.overdrive_mv:g}", f"{item.frequency_mhz:g}",
                 _ps(item.delay) + ("" if item.edge else f" ({item.reason})")]
        cells += [_ps(terms[name]) if name in terms else "" for name in TERMS]
        key = (item.corner, item.overdrive_mv, item.frequency_mhz)
        if benches:
            values = bench_by_key.get(("schematic",) + key)
            cells.append(" / ".join(_ps(value) for value in values) if values else "not run")
        if wired:
            other = by_key[("extracted",) + key]
            cells.append(_ps(other.delay) + ("" if other.edge else f" ({other.reason})"))
            if benches:
                values = bench_by_key.get(("extracted",) + key)
                cells.append(" / ".join(_ps(value) for value in values) if values else "not run")
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "## Dispersion and the largest delay at 20 mV (equation)", "",
              "| corner | netlist | largest delay at 20 mV (ps) | dispersion (ps) |", "|---|---|---|---|"]
    for netlist in dict.fromkeys(item.netlist for item in predictions):
        for corner in dict.fromkeys(item.corner for item in predictions):
            chosen = [item for item in predictions if item.netlist == netlist and item.corner == corner]
            worst, _ = largest([(item.delay, "") for item in chosen if item.overdrive_mv == 20], "delay at 20 mV")
            lines.append(f"| {corner} | {netlist} | {_ps(worst)} | {_ps(dispersion([item.delay for item in chosen]))} |")

    lines += ["", "## Charge and driver at each corner (equation)", "",
              "The trip needs the input node's capacitance times the parking distance and fb's capacitance times "
              "its swing from rest to the first driver stage's switching point, on the schematic.", "",
              "| corner | input node C (fF) | parking (mV) | input node charge (fC) | fb C (fF) | fb swing (mV) | "
              "fb charge (fC) | converter gm at 1 GHz over DC | " + " | ".join(
                  f"{stage.node} C (fF)" for stage in next(iter(models.values())).stages) + " |",
              "|" + "---|" * (8 + len(next(iter(models.values())).stages))]
    for corner, model in models.items():
        cells = [corner, f"{model.c_input * 1e15:.1f}", f"{model.parking * 1e3:.1f}",
                 f"{model.c_input * model.parking * 1e15:.2f}", f"{model.c_feedback * 1e15:.1f}",
                 f"{model.fb_swing * 1e3:.0f}", f"{model.c_feedback * model.fb_swing * 1e15:.2f}",
                 f"{model.gm_scale[max(model.gm_scale)]:.3f}"]
        cells += [f"{stage.capacitance * 1e15:.1f}" for stage in model.stages]
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "## Systematic offset and offset sigma", "",
              "The trip point is the input at which the converter delivers the current that puts fb at the first "
              "driver stage's switching point. The sigma sums each device's threshold sigma (the kit's Pelgrom "
              "coefficients, with the nfet model's own length and width factors) times its trip sensitivity, over "
              "the converter, the comparator and the first driver stage. The half pair has the four converter "
              "inputs at half width.", "",
              "| corner | vbias at the trip (V) | first stage switches at (V) | input node at the trip (V) | "
              "systematic offset, equation (mV) | trip search (mV) | sigma, equation (mV) | largest shares | "
              "half pair offset (mV) | half pair sigma, equation (mV) |" + (" samples | sigma, bench (mV) | "
                                                                            "half pair sigma, bench (mV) |"
                                                                            if benches else ""),
              "|" + "---|" * (10 + (3 if benches else 0))]
    for corner, model in models.items():
        shares = sorted(model.shares.items(), key=lambda item: -item[1])[:3]
        cells = [corner, f"{model.trip.vbias:.4f}", f"{model.trip.switch_v:.4f}", f"{model.trip.switch_cin:.4f}",
                 _mv(model.offset), _mv(benches.offsets[corner]) if benches and corner in benches.offsets
                 else "not run", f"{model.sigma * 1e3:.2f}",
                 ", ".join(f"{name} {share:.0%}" for name, share in shares), _mv(model.half_pair["offset"]),
                 f"{model.half_pair['sigma'] * 1e3:.2f}"]
        if benches:
            sigmas = benches.sigmas
            count = len(benches.samples.get((corner, "design"), []))
            cells += [f"{count}" if count else "not run",
                      f"{sigmas[(corner, 'design')] * 1e3:.2f}" if (corner, "design") in sigmas else "not run",
                      f"{sigmas[(corner, 'half pair')] * 1e3:.2f}" if (corner, "half pair") in sigmas else "not run"]
        lines.append("| " + " | ".join(cells) + " |")

    if targets:
        overdrive, frequency = TARGET_CASE
        lines += ["", "## Targets of the cold corners after extraction (equation)", "",
                  f"Each quantity alone is scaled until the predicted {overdrive:g} mV, {frequency:g} MHz delay on the "
                  "extracted netlist just meets the delay_20mv bound, all else held; the capacitances include their "
                  "nets' wiring. A factor under 1 on a capacitance or on the parking distance is a cut that the "
                  "case needs (or, where it already meets the bound, the growth it can take is above 1), and on "
                  f"the converter's current the least factor. None means no factor from {KNOB_RANGE[0]:g} to "
                  f"{KNOB_RANGE[1]:g} changes the verdict.", "",
                  "| corner | quantity | now | factor | target |", "|---|---|---|---|---|"]
        units = {"input node capacitance": "fF", "parking distance": "mV", "fb capacitance": "fF",
                 "converter current": "times as sized"}
        for corner, found in targets.items():
            for knob, (now, factor) in found.items():
                shown = "none" if not math.isfinite(factor) else f"{factor:.3g}"
                goal = f"{now * factor:.3g} {units[knob]}" if math.isfinite(factor) else ""
                lines.append(f"| {corner} | {knob} | {now:.3g} {units[knob]} | {shown} | {goal} |")

    lines += ["", "## Rows of the specification on the equations", "",
              "| row | bound | worst | corner | of | met |", "|---|---|---|---|---|---|"]
    for item in judged:
        worst = "no edge" if not math.isfinite(item.worst) else f"{item.worst:.4g}"
        lines.append(f"| {item.row} | {item.bound} | {worst} | {item.corner} | {item.where} | "
                     f"{'yes' if item.met else 'no'} |")

    if comparisons:
        missed = [item for item in comparisons if not item.within]
        lines += ["", "## Equation against bench", "",
                  f"{len(comparisons) - len(missed)} of {len(comparisons)} figures lie within {TOLERANCE:g} times "
                  f"their bench, an offset also within {OFFSET_TOLERANCE * 1e3:g} mV; a missing edge agrees only "
                  f"with a missing edge. The benches ran in {benches.cpu_seconds:.0f} CPU seconds.", "",
                  "| figure | corner | where | equation | bench | within |", "|---|---|---|---|---|---|"]
        for item in comparisons:
            if item.kind in ("delay", "dispersion"):
                values = _ps(item.predicted), _ps(item.simulated)
            elif item.kind == "sigma":
                values = f"{item.predicted * 1e3:.2f}", f"{item.simulated * 1e3:.2f}"
            else:
                values = _mv(item.predicted), _mv(item.simulated)
            lines.append(f"| {item.kind} | {item.corner} | {item.where} | {values[0]} | {values[1]} | "
                         f"{'yes' if item.within else 'no'} |")
    return "\n".join(lines) + "\n"


def plot(predictions, benches, path, corners):
    """Delay against overdrive at each corner: equations as lines, benches as markers."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corners = [corner for corner in corners if any(item.corner == corner for item in predictions)]
    columns = min(2, len(corners))
    rows = math.ceil(len(corners) / columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(6 * columns, 4 * rows), squeeze=False, sharey=True)
    bench = {}
    if benches:
        for measurement in benches.delays:
            overdrive, frequency = case_key(measurement.case)
            bench[(measurement.netlist, measurement.corner, overdrive, frequency)] = measured_delays(measurement)[0]
    frequencies = sorted({item.frequency_mhz for item in predictions})
    colours = dict(zip(frequencies, ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")))
    for axis, corner in zip(axes.flat, corners):
        for netlist, style, mark in (("schematic", "-", "o"), ("extracted", "--", "s")):
            for frequency in frequencies:
                chosen = sorted((item for item in predictions if item.corner == corner and item.netlist == netlist
                                 and item.frequency_mhz == frequency), key=lambda item: item.overdrive_mv)
                if not chosen:
                    continue
                overdrives = [item.overdrive_mv for item in chosen]
                axis.plot(overdrives, [item.delay * 1e12 for item in chosen], style, color=colours[frequency],
                          label=f"equation, {netlist}, {frequency:g} MHz")
                measured = [bench.get((netlist, corner, overdrive, frequency), math.nan) for overdrive in overdrives]
                if any(math.isfinite(value) for value in measured):
                    axis.plot(overdrives, [value * 1e12 for value in measured], mark, color=colours[frequency],
                              fillstyle="none", label=f"bench, {netlist}, {frequency:g} MHz")
        axis.set_xscale("log")
        overdrives = sorted({item.overdrive_mv for item in predictions})
        axis.set_xticks(overdrives, [f"{value:g}" for value in overdrives])
        axis.minorticks_off()
        axis.set_title(corner)
        axis.set_xlabel("overdrive (mV)")
        axis.set_ylabel("delay (ps)")
        axis.grid(True, which="both", alpha=0.3)
    for axis in list(axes.flat)[len(corners):]:
        axis.set_visible(False)
    axes.flat[0].legend(fontsize=6)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


def run(spec, sizes_path, tables_root, corners, delay_corners, sigma_corners, samples, folder, extracted=None,
        schematic_names=None, workers=None):
    """Equations at every corner, the benches beside them, and the comparisons."""
    _, devices = circuit.load_sizes(sizes_path)
    conditions = spec.conditions
    overdrives, frequencies = tuple(conditions.overdrives_mv), tuple(conditions.frequencies_mhz)
    wiring = cc.extracted_wiring(extracted, schematic_names) if extracted else None
    with simulate.process_pool(workers or max(1, (os.cpu_count() or 2) // 2)) as pool:
        futures = [pool.submit(corner_task, spec, devices, tables_root, corner, overdrives, frequencies, wiring)
                   for corner in corners]
        benches = None
        if delay_corners or sigma_corners:
            jobs, keys = bench_jobs(spec, sizes_path, devices, extracted, delay_corners, corners, sigma_corners,
                                    samples, overdrives, frequencies, folder)
            results = simulate.run_all(jobs, executor=pool, progress=None)
            benches = read_benches(spec, keys, results)
        models, predictions, targets = {}, [], {}
        for corner, future in zip(corners, futures):
            model, chosen, found = future.result()
            models[corner.name] = model
            predictions += chosen
            if found:
                targets[corner.name] = found
    comparisons = []
    if benches:
        comparisons = compare(predictions, benches) + compare_offsets(models, benches)
    return models, predictions, benches, comparisons, judge(spec, models, predictions), targets
