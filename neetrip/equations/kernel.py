"""Compiled inner loops of the equations: table currents, node balances, nested root searches and the
fixed-step integrations of the delay model."""

import math

from numba import njit
import numpy as np

from ..errors import ToolError

# nets the kernels address by number; the netlist's other nets follow in order of appearance
NETS = ("vdd", "vss", "vin", "vth", "cin", "vh", "vl", "vbias", "fb", "d1", "d2", "d3", "d4", "d5", "out")
VDD, VSS, VIN, VTH, CIN, VH, VL, VBIAS, FB = range(9)

# device groups, one row each of the group table
CONVERTER, COMPARATOR, INVERTER, FIRST_STAGE, SECOND_STAGE = range(5)
STAGES = 2

# status of a search
FOUND, NO_SIGN_CHANGE, NO_CONVERGENCE, NO_CROSSING = range(4)

ITERATIONS = 200


# table current

@njit(cache=True)
def _segment(axis, value):
    count = axis.shape[0]
    index = np.searchsorted(axis, value, side="right") - 1
    index = min(max(index, 0), count - 2)
    weight = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, min(max(weight, 0.0), 1.0)


@njit(cache=True)
def table_current(circuit, curve, vgs, vds, vsb, clamp):
    """Current and slope in vds of one finger from the length-interpolated id and gds curves (vds, vsb, vgs),
    linear in vsb and vgs and a cubic Hermite in vds; ok is False for a point off the grid without clamp."""
    currents, slopes, vsb_axis, vds_axis, vgs_axis = circuit[0], circuit[1], circuit[2], circuit[3], circuit[4]
    top = vds_axis[vds_axis.shape[0] - 1]
    if clamp:
        vds = min(max(vds, 0.0), top)
        vsb = min(max(vsb, vsb_axis[0]), vsb_axis[vsb_axis.shape[0] - 1])
        vgs = min(max(vgs, 0.0), vgs_axis[vgs_axis.shape[0] - 1])
    elif (not -1e-12 <= vds <= top + 1e-9 or not vsb_axis[0] - 1e-9 <= vsb <= vsb_axis[vsb_axis.shape[0] - 1] + 1e-9
          or not vgs_axis[0] - 1e-9 <= vgs <= vgs_axis[vgs_axis.shape[0] - 1] + 1e-9):
        return 0.0, 0.0, False
    j, fj = _segment(vsb_axis, vsb)
    v, fv = _segment(vgs_axis, vgs)
    if vds <= vds_axis[0]:
        low = 0
    else:
        low, _ = _segment(vds_axis, vds)
    values = np.empty(4)
    for offset in range(2):
        i = low + offset
        values[offset] = ((1 - fj) * ((1 - fv) * currents[curve, i, j, v] + fv * currents[curve, i, j, v + 1])
                          + fj * ((1 - fv) * currents[curve, i, j + 1, v] + fv * currents[curve, i, j + 1, v + 1]))
        values[2 + offset] = ((1 - fj) * ((1 - fv) * slopes[curve, i, j, v] + fv * slopes[curve, i, j, v + 1])
                              + fj * ((1 - fv) * slopes[curve, i, j + 1, v] + fv * slopes[curve, i, j + 1, v + 1]))
    if vds <= vds_axis[0]:
        first, current, slope = vds_axis[0], values[0], values[2]
        square = (slope * first - current) / first ** 2
        linear = slope - 2 * square * first
        return linear * vds + square * vds ** 2, linear + 2 * square * vds, True
    span = vds_axis[low + 1] - vds_axis[low]
    t = (vds - vds_axis[low]) / span
    low_value, high_value = values[0], values[1]
    low_slope, high_slope = values[2] * span, values[3] * span
    value = ((2 * t ** 3 - 3 * t ** 2 + 1) * low_value + (t ** 3 - 2 * t ** 2 + t) * low_slope
             + (-2 * t ** 3 + 3 * t ** 2) * high_value + (t ** 3 - t ** 2) * high_slope)
    slope = ((6 * t ** 2 - 6 * t) * low_value + (3 * t ** 2 - 4 * t + 1) * low_slope
             + (-6 * t ** 2 + 6 * t) * high_value + (3 * t ** 2 - 2 * t) * high_slope) / span
    return value, slope, True


@njit(cache=True)
def drain_current(circuit, device, voltages, clamp):
    """Current into a device's drain in SPICE's sense, with its threshold shift; ok as in table_current."""
    numbers = circuit[5]
    return terminal_current(circuit, device, voltages[numbers[device, 2]], voltages[numbers[device, 3]],
                            voltages[numbers[device, 4]], voltages[numbers[device, 5]], clamp)


@njit(cache=True)
def terminal_current(circuit, device, drain, gate, source, bulk, clamp):
    numbers, values = circuit[5], circuit[6]
    curve, fingers = numbers[device, 0], numbers[device, 1]
    sign, shift = values[device, 0], values[device, 1]
    drain, gate, source, bulk = sign * drain, sign * gate, sign * source, sign * bulk
    swapped = drain < source
    if swapped:
        drain, source = source, drain
    vgs = max(gate - source, 0.0)
    if shift != 0.0:
        vgs = max(vgs - shift, 0.0)
    current, _, ok = table_current(circuit, curve, vgs, drain - source, source - bulk, clamp)
    current *= fingers
    if swapped:
        current = -current
    return sign * current, ok


@njit(cache=True)
def residual(circuit, group, node, voltages, clamp):
    """Current flowing out of a group's devices into one node; ok is False if any device left the grid."""
    members, numbers = circuit[7], circuit[5]
    total = 0.0
    ok = True
    for slot in range(members.shape[1]):
        device = members[group, slot]
        if device < 0:
            break
        drain, source = numbers[device, 2], numbers[device, 4]
        if node != drain and node != source:
            continue
        current, inside = drain_current(circuit, device, voltages, clamp)
        ok = ok and inside
        if drain == node:
            total -= current
        if source == node:
            total += current
    return total, ok


@njit(cache=True)
def terminal_slopes(circuit, device, terminals, step):
    """The derivative of the drain current in each terminal voltage (drain, gate, source, bulk) by central
    differences, one-sided where a step leaves the grid; ok is False where the centre or both sides leave it."""
    result = np.zeros(4)
    centre, ok = terminal_current(circuit, device, terminals[0], terminals[1], terminals[2], terminals[3], False)
    if not ok:
        return result, False
    for index in range(4):
        values = np.empty(2)
        steps = np.empty(2)
        for side_index in range(2):
            sign = 1.0 if side_index == 0 else -1.0
            moved = terminals.copy()
            moved[index] += sign * step
            value, inside = terminal_current(circuit, device, moved[0], moved[1], moved[2], moved[3], False)
            if inside:
                values[side_index], steps[side_index] = value, sign * step
            else:
                values[side_index], steps[side_index] = centre, 0.0
        if steps[0] == steps[1]:
            return result, False
        result[index] = (values[0] - values[1]) / (steps[0] - steps[1])
    return result, True


# Brent's search as a state machine, so that each search evaluates its own function inline and no kernel
# has to take another as an argument

S_A, S_B, S_C, S_FA, S_FB, S_FC, S_D, S_E, S_XTOL, S_RTOL, S_STEPS = range(11)


@njit(cache=True)
def brent_start(low, high, at_low, at_high, xtol, rtol):
    state = np.empty(11)
    state[S_A], state[S_B], state[S_C] = low, high, low
    state[S_FA], state[S_FB], state[S_FC] = at_low, at_high, at_low
    state[S_D] = state[S_E] = high - low
    state[S_XTOL], state[S_RTOL], state[S_STEPS] = xtol, rtol, 0.0
    return state


@njit(cache=True)
def brent_next(state):
    """The next point to evaluate, or nan once the bracket has closed on the root (state[S_B])."""
    a, b, c = state[S_A], state[S_B], state[S_C]
    fa, fb, fc = state[S_FA], state[S_FB], state[S_FC]
    d, e = state[S_D], state[S_E]
    if fb * fc > 0:
        c, fc = a, fa
        d = e = b - a
    if abs(fc) < abs(fb):
        a, b, c = b, c, b
        fa, fb, fc = fb, fc, fb
    tolerance = 0.5 * (state[S_XTOL] + state[S_RTOL] * abs(b))
    middle = 0.5 * (c - b)
    if abs(middle) <= tolerance or fb == 0.0:
        state[S_A], state[S_B], state[S_C], state[S_FA], state[S_FB], state[S_FC] = a, b, c, fa, fb, fc
        return math.nan
    if abs(e) < tolerance or abs(fa) <= abs(fb):
        d = e = middle
    else:
        ratio = fb / fa
        if a == c:
            p = 2 * middle * ratio
            q = 1 - ratio
        else:
            q = fa / fc
            r = fb / fc
            p = ratio * (2 * middle * q * (q - r) - (b - a) * (r - 1))
            q = (q - 1) * (r - 1) * (ratio - 1)
        if p > 0:
            q = -q
        else:
            p = -p
        if 2 * p < min(3 * middle * q - abs(tolerance * q), abs(e * q)):
            e = d
            d = p / q
        else:
            d = e = middle
    a, fa = b, fb
    if abs(d) > tolerance:
        b += d
    else:
        b += tolerance if middle > 0 else -tolerance
    state[S_A], state[S_B], state[S_C], state[S_FA], state[S_FC], state[S_D], state[S_E] = a, b, c, fa, fc, d, e
    state[S_STEPS] += 1
    if state[S_STEPS] > ITERATIONS:
        return math.inf
    return b


@njit(cache=True)
def brent_take(state, value):
    state[S_FB] = value


# bias points

@njit(cache=True)
def falling_root_start(low, high, at_low, at_high, xtol, rtol):
    """The start of a search for the root of a function falling from low to high: status and, where an end is
    the root or there is no sign change, the answer."""
    if at_low < 0 or at_high > 0:
        return NO_SIGN_CHANGE, math.nan, brent_start(low, high, at_low, at_high, xtol, rtol)
    if at_low == 0:
        return FOUND, low, brent_start(low, high, at_low, at_high, xtol, rtol)
    if at_high == 0:
        return FOUND, high, brent_start(low, high, at_low, at_high, xtol, rtol)
    return -1, math.nan, brent_start(low, high, at_low, at_high, xtol, rtol)


@njit(cache=True)
def side(circuit, voltages, node):
    """vh or vl balancing its tail against the two inputs at the voltages' vbias, inside the supply."""
    vdd = voltages[VDD]
    work = voltages.copy()
    work[VH], work[VL] = vdd, 0.0
    work[node] = 0.0
    at_low, _ = residual(circuit, CONVERTER, node, work, True)
    work[node] = vdd
    at_high, _ = residual(circuit, CONVERTER, node, work, True)
    status, value, state = falling_root_start(0.0, vdd, at_low, at_high, 1e-9, 1e-12)
    if status >= 0:
        return status, value
    while True:
        point = brent_next(state)
        if math.isnan(point):
            return FOUND, state[S_B]
        if math.isinf(point):
            return NO_CONVERGENCE, math.nan
        work[node] = point
        value, _ = residual(circuit, CONVERTER, node, work, True)
        brent_take(state, value)


@njit(cache=True)
def _inverter_balance(circuit, voltages, vbias):
    work = voltages.copy()
    work[VBIAS] = vbias
    status, high = side(circuit, work, VH)
    if status != FOUND:
        return status, math.nan
    status, low = side(circuit, work, VL)
    if status != FOUND:
        return status, math.nan
    work[VH], work[VL] = high, low
    value, _ = residual(circuit, CONVERTER, VBIAS, work, True)
    return FOUND, value


@njit(cache=True)
def converter_solve(circuit, voltages):
    """vh, vl and vbias of the converter with vin, vth and the output (cin) as the voltages hold them; writes
    them into voltages and returns the status."""
    vdd = voltages[VDD]
    status, at_low = _inverter_balance(circuit, voltages, 0.0)
    if status != FOUND:
        return status
    status, at_high = _inverter_balance(circuit, voltages, vdd)
    if status != FOUND:
        return status
    status, vbias, state = falling_root_start(0.0, vdd, at_low, at_high, 1e-9, 1e-12)
    if status == NO_SIGN_CHANGE:
        return status
    if status < 0:
        while True:
            point = brent_next(state)
            if math.isnan(point):
                vbias = state[S_B]
                break
            if math.isinf(point):
                return NO_CONVERGENCE
            status, value = _inverter_balance(circuit, voltages, point)
            if status != FOUND:
                return status
            brent_take(state, value)
    voltages[VBIAS] = vbias
    status, voltages[VH] = side(circuit, voltages, VH)
    if status != FOUND:
        return status
    status, voltages[VL] = side(circuit, voltages, VL)
    return status


@njit(cache=True)
def converter_current(circuit, voltages):
    """Current from the converter into its output held at voltages[CIN], after solving its nodes."""
    status = converter_solve(circuit, voltages)
    if status != FOUND:
        return status, math.nan
    value, _ = residual(circuit, CONVERTER, CIN, voltages, True)
    return FOUND, value


@njit(cache=True)
def node_root(circuit, group, node, voltages, low, high, tied):
    """The voltage of a node (and of the tied node, unless negative) at which a group's current into it
    balances, searched over [low, high] for a falling balance; written into voltages."""
    work = voltages
    work[node] = low
    if tied >= 0:
        work[tied] = low
    at_low, _ = residual(circuit, group, node, work, True)
    work[node] = high
    if tied >= 0:
        work[tied] = high
    at_high, _ = residual(circuit, group, node, work, True)
    status, value, state = falling_root_start(low, high, at_low, at_high, 1e-9, 1e-12)
    if status < 0:
        while True:
            point = brent_next(state)
            if math.isnan(point):
                status, value = FOUND, state[S_B]
                break
            if math.isinf(point):
                status, value = NO_CONVERGENCE, math.nan
                break
            work[node] = point
            if tied >= 0:
                work[tied] = point
            result, _ = residual(circuit, group, node, work, True)
            brent_take(state, result)
    work[node] = value
    if tied >= 0:
        work[tied] = value
    return status, value


@njit(cache=True)
def feedback_node(circuit, voltages):
    """fb where the feedback inverter's current meets the feedback pair's, at the voltages' cin."""
    return node_root(circuit, COMPARATOR, FB, voltages, 0.0, voltages[VDD], -1)


@njit(cache=True)
def _comparator_in(circuit, voltages, cin):
    voltages[CIN] = cin
    status, _ = feedback_node(circuit, voltages)
    if status != FOUND:
        return status, math.nan
    value, _ = residual(circuit, COMPARATOR, CIN, voltages, True)
    return FOUND, value


@njit(cache=True)
def alone(circuit, voltages, current):
    """Input node and fb of the comparator alone with a current driven into its input node; written into
    voltages."""
    vdd = voltages[VDD]
    status, value = _comparator_in(circuit, voltages, 0.0)
    if status != FOUND:
        return status
    at_low = current + value
    status, value = _comparator_in(circuit, voltages, vdd)
    if status != FOUND:
        return status
    at_high = current + value
    status, cin, state = falling_root_start(0.0, vdd, at_low, at_high, 1e-9, 1e-12)
    if status == NO_SIGN_CHANGE:
        return status
    if status < 0:
        while True:
            point = brent_next(state)
            if math.isnan(point):
                cin = state[S_B]
                break
            if math.isinf(point):
                return NO_CONVERGENCE
            status, value = _comparator_in(circuit, voltages, point)
            if status != FOUND:
                return status
            brent_take(state, current + value)
    status, _ = _comparator_in(circuit, voltages, cin)
    return status


@njit(cache=True)
def _loop_balance(circuit, voltages, cin):
    voltages[CIN] = cin
    status, drawn = converter_current(circuit, voltages)
    if status != FOUND:
        return status, math.nan
    status, into = _comparator_in(circuit, voltages, cin)
    return status, drawn + into


@njit(cache=True)
def closed_loop(circuit, voltages):
    """The converter and the comparator together: the input node where their currents meet, with fb balanced
    and the first two driver stages settled; written into voltages."""
    vdd = voltages[VDD]
    low, high = 0.05, vdd - 0.05
    status, at_low = _loop_balance(circuit, voltages, low)
    if status != FOUND:
        return status
    status, at_high = _loop_balance(circuit, voltages, high)
    if status != FOUND:
        return status
    status, cin, state = falling_root_start(low, high, at_low, at_high, 1e-9, 1e-12)
    if status == NO_SIGN_CHANGE:
        return status
    if status < 0:
        while True:
            point = brent_next(state)
            if math.isnan(point):
                cin = state[S_B]
                break
            if math.isinf(point):
                return NO_CONVERGENCE
            status, value = _loop_balance(circuit, voltages, point)
            if status != FOUND:
                return status
            brent_take(state, value)
    status, _ = _loop_balance(circuit, voltages, cin)
    if status != FOUND:
        return status
    for stage in range(STAGES):
        status = stage_output(circuit, voltages, FIRST_STAGE + stage)
        if status != FOUND:
            return status
    return FOUND


@njit(cache=True)
def _stage_nets(circuit, group):
    members, numbers = circuit[7], circuit[5]
    device = members[group, 0]
    return numbers[device, 2], numbers[device, 3]


@njit(cache=True)
def stage_output(circuit, voltages, group):
    """The output of an inverting stage with no DC load, its gate as the voltages hold it."""
    node, _ = _stage_nets(circuit, group)
    status, _ = node_root(circuit, group, node, voltages, 0.0, voltages[VDD], -1)
    return status


@njit(cache=True)
def switching_point(circuit, voltages, group):
    """The input at which an inverting stage's output equals its input."""
    node, gate = _stage_nets(circuit, group)
    return node_root(circuit, group, node, voltages, 0.0, voltages[VDD], gate)


@njit(cache=True)
def switch_input(circuit, voltages, fb, near):
    """The input node at which fb sits at a given voltage, the crossing on a 5 mV scan nearest near."""
    vdd = voltages[VDD]
    work = voltages.copy()
    work[FB] = fb
    count = int(round(vdd / 5e-3)) + 1
    grid = np.linspace(0.0, vdd, count)
    values = np.empty(count)
    for index in range(count):
        work[CIN] = grid[index]
        values[index], _ = residual(circuit, COMPARATOR, FB, work, True)
    chosen = -1
    for index in range(count - 1):
        if values[index] * values[index + 1] <= 0:
            if chosen < 0 or abs(grid[index] - near) < abs(grid[chosen] - near):
                chosen = index
    if chosen < 0:
        return NO_CROSSING, math.nan
    if values[chosen] == 0:
        return FOUND, grid[chosen]
    state = brent_start(grid[chosen], grid[chosen + 1], values[chosen], values[chosen + 1], 1e-9, 4 * 2.220446049250313e-16)
    while True:
        point = brent_next(state)
        if math.isnan(point):
            return FOUND, state[S_B]
        if math.isinf(point):
            return NO_CONVERGENCE, math.nan
        work[CIN] = point
        value, _ = residual(circuit, COMPARATOR, FB, work, True)
        brent_take(state, value)


@njit(cache=True)
def comparator_trip(circuit, voltages, near):
    """The first driver stage's switching point, the input node at which fb reaches it, and the current that
    the converter must deliver there."""
    work = voltages.copy()
    status, switch = switching_point(circuit, work, FIRST_STAGE)
    if status != FOUND:
        return status, math.nan, math.nan, math.nan
    status, cin = switch_input(circuit, voltages, switch, near)
    if status != FOUND:
        return status, switch, math.nan, math.nan
    work[CIN], work[FB] = cin, switch
    into, _ = residual(circuit, COMPARATOR, CIN, work, True)
    return FOUND, switch, cin, -into


@njit(cache=True)
def held_current(circuit, voltages, vin, held):
    work = voltages.copy()
    work[VIN], work[CIN] = vin, held
    return converter_current(circuit, work)


@njit(cache=True)
def trip(circuit, voltages, near, span):
    """The input at which the converter delivers the current that puts fb at the first driver stage's
    switching point: status, vin, switch voltage, input node, needed current and vbias."""
    status, switch, cin, needed = comparator_trip(circuit, voltages, near)
    if status != FOUND:
        return status, math.nan, switch, cin, needed, math.nan
    vth = voltages[VTH]
    low, high = vth - span, vth + span
    status, value = held_current(circuit, voltages, low, cin)
    if status != FOUND:
        return status, math.nan, switch, cin, needed, math.nan
    at_low = value - needed
    status, value = held_current(circuit, voltages, high, cin)
    if status != FOUND:
        return status, math.nan, switch, cin, needed, math.nan
    at_high = value - needed
    if at_low * at_high > 0:
        return NO_SIGN_CHANGE, at_low, switch, cin, needed, at_high
    state = brent_start(low, high, at_low, at_high, 1e-8, 4 * 2.220446049250313e-16)
    vin = high if at_high == 0 else low
    if at_low != 0 and at_high != 0:
        while True:
            point = brent_next(state)
            if math.isnan(point):
                vin = state[S_B]
                break
            if math.isinf(point):
                return NO_CONVERGENCE, math.nan, switch, cin, needed, math.nan
            status, value = held_current(circuit, voltages, point, cin)
            if status != FOUND:
                return status, math.nan, switch, cin, needed, math.nan
            brent_take(state, value - needed)
    work = voltages.copy()
    work[VIN], work[CIN] = vin, cin
    status = converter_solve(circuit, work)
    return status, vin, switch, cin, needed, work[VBIAS]


@njit(cache=True)
def curve_currents(circuit, voltages, inputs, held):
    """The converter's current into its output held at one voltage, at each vin; nan where its bias point
    cannot be found or lies outside the tables."""
    result = np.empty(inputs.shape[0])
    for index in range(inputs.shape[0]):
        work = voltages.copy()
        work[VIN], work[CIN] = inputs[index], held
        status, result[index] = converter_current(circuit, work)
        for node in (VH, VL, VBIAS):
            _, ok = residual(circuit, CONVERTER, node, work, False)
            if not ok:
                status = NO_CONVERGENCE
        if status != FOUND:
            result[index] = math.nan
    return result


@njit(cache=True)
def stage_table(circuit, voltages, group, grid):
    """A stage's current into its output over its gate (rows) and output (columns) voltages."""
    node, gate = _stage_nets(circuit, group)
    work = voltages.copy()
    result = np.empty((grid.shape[0], grid.shape[0]))
    for row in range(grid.shape[0]):
        work[gate] = grid[row]
        for column in range(grid.shape[0]):
            work[node] = grid[column]
            result[row, column], _ = residual(circuit, group, node, work, True)
    return result


@njit(cache=True)
def comparator_table(circuit, voltages, grid_input, grid_feedback):
    """The comparator's currents into its input node (first) and fb (second) over both nodes' grids."""
    work = voltages.copy()
    result = np.empty((2, grid_input.shape[0], grid_feedback.shape[0]))
    for row in range(grid_input.shape[0]):
        work[CIN] = grid_input[row]
        for column in range(grid_feedback.shape[0]):
            work[FB] = grid_feedback[column]
            result[0, row, column], _ = residual(circuit, COMPARATOR, CIN, work, True)
            result[1, row, column], _ = residual(circuit, COMPARATOR, FB, work, True)
    return result


# integrations of the delay model

@njit(cache=True)
def _interp(x, xs, ys):
    count = xs.shape[0]
    if x <= xs[0]:
        return ys[0]
    if x >= xs[count - 1]:
        return ys[count - 1]
    index = np.searchsorted(xs, x, side="right") - 1
    return ys[index] + (x - xs[index]) * (ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index])


@njit(cache=True)
def _plane(first_grid, second_grid, table, first, second):
    first_step, second_step = first_grid[1] - first_grid[0], second_grid[1] - second_grid[0]
    first_last, second_last = first_grid.shape[0] - 1, second_grid.shape[0] - 1
    first = min(max(first, first_grid[0]), first_grid[first_last])
    second = min(max(second, second_grid[0]), second_grid[second_last])
    row = min(int((first - first_grid[0]) / first_step), first_last - 1)
    column = min(int((second - second_grid[0]) / second_step), second_last - 1)
    across = (first - first_grid[row]) / first_step
    down = (second - second_grid[column]) / second_step
    return ((1 - across) * (1 - down) * table[row, column] + across * (1 - down) * table[row + 1, column]
            + (1 - across) * down * table[row, column + 1] + across * down * table[row + 1, column + 1])


@njit(cache=True)
def _comparator_slopes(time, level, feedback, omega, amplitude, lag, rest_current, scale, curve, drawn, conductance,
                       rest_input, grid_input, grid_feedback, currents, inverse):
    value = amplitude * math.sin(omega * (time - lag)) if time > lag else 0.0
    into_input = (rest_current - scale * _interp(value, curve, drawn) - conductance * (level - rest_input)
                  + _plane(grid_input, grid_feedback, currents[0], level, feedback))
    into_feedback = _plane(grid_input, grid_feedback, currents[1], level, feedback)
    return (inverse[0, 0] * into_input + inverse[0, 1] * into_feedback,
            inverse[1, 0] * into_input + inverse[1, 1] * into_feedback)


@njit(cache=True)
def comparator_transient(start_input, start_feedback, frequency, amplitude, lag, rest_current, scale, curve, drawn,
                         conductance, rest_input, grid_input, grid_feedback, currents, inverse, step, count):
    """The input node and fb at count points step apart, by fourth-order Runge-Kutta, as the converter drives
    them through the comparator's own currents."""
    omega = 2 * math.pi * frequency
    input_node = np.empty(count)
    feedback_node = np.empty(count)
    level, feedback = start_input, start_feedback
    input_node[0], feedback_node[0] = level, feedback
    arguments = (omega, amplitude, lag, rest_current, scale, curve, drawn, conductance, rest_input, grid_input,
                 grid_feedback, currents, inverse)
    for index in range(1, count):
        time = (index - 1) * step
        a1, b1 = _comparator_slopes(time, level, feedback, *arguments)
        a2, b2 = _comparator_slopes(time + step / 2, level + step / 2 * a1, feedback + step / 2 * b1, *arguments)
        a3, b3 = _comparator_slopes(time + step / 2, level + step / 2 * a2, feedback + step / 2 * b2, *arguments)
        a4, b4 = _comparator_slopes(time + step, level + step * a3, feedback + step * b3, *arguments)
        level += step / 6 * (a1 + 2 * a2 + 2 * a3 + a4)
        feedback += step / 6 * (b1 + 2 * b2 + 2 * b3 + b4)
        input_node[index], feedback_node[index] = level, feedback
    return input_node, feedback_node


@njit(cache=True)
def _bilinear(grid, table, first, second):
    step = grid[1] - grid[0]
    last = grid.shape[0] - 1
    first = min(max(first, grid[0]), grid[last])
    second = min(max(second, grid[0]), grid[last])
    row = min(int((first - grid[0]) / step), last - 1)
    column = min(int((second - grid[0]) / step), last - 1)
    across = (first - grid[row]) / step
    down = (second - grid[column]) / step
    return ((1 - across) * (1 - down) * table[row, column] + across * (1 - down) * table[row + 1, column]
            + (1 - across) * down * table[row, column + 1] + across * down * table[row + 1, column + 1])


@njit(cache=True)
def _driver_slopes(time, state, grid, currents, capacitances, gate_time, gate_wave, inductance, resistance,
                   load_capacitance, result):
    stages = capacitances.shape[0]
    sections = inductance.shape[0]
    for stage in range(stages):
        gate = _interp(time, gate_time, gate_wave) if stage == 0 else state[stage - 1]
        into = _bilinear(grid, currents[stage], gate, state[stage])
        if stage == stages - 1:
            into -= state[stages]
        result[stage] = into / capacitances[stage]
    for section in range(sections):
        before = state[stages - 1] if section == 0 else state[stages + sections + section - 1]
        far = state[stages + sections + section]
        flow = state[stages + section]
        result[stages + section] = (before - far - resistance * flow) / inductance[section]
        after = state[stages + section + 1] if section < sections - 1 else 0.0
        result[stages + sections + section] = (flow - after) / load_capacitance[section]


@njit(cache=True)
def driver_transient(grid, currents, capacitances, initial, inductance, resistance, load_capacitance, gate_time,
                     gate_wave, level, step, stop):
    """The driver chain and the load ladder by fourth-order Runge-Kutta until the far end first rises through
    level or the stop: the first crossing of level by each driver node in the sense of its edge and by the far
    end, nan where none."""
    stages = capacitances.shape[0]
    sections = inductance.shape[0]
    size = stages + 2 * sections
    state = np.zeros(size)
    state[:stages] = initial
    crossings = np.full(stages + 1, math.nan)
    k1, k2, k3, k4 = np.empty(size), np.empty(size), np.empty(size), np.empty(size)
    count = int(math.ceil(stop / step - 1e-9))
    time = 0.0
    for _ in range(count):
        span = min(step, stop - time)
        _driver_slopes(time, state, grid, currents, capacitances, gate_time, gate_wave, inductance, resistance,
                       load_capacitance, k1)
        _driver_slopes(time + span / 2, state + span / 2 * k1, grid, currents, capacitances, gate_time, gate_wave,
                       inductance, resistance, load_capacitance, k2)
        _driver_slopes(time + span / 2, state + span / 2 * k2, grid, currents, capacitances, gate_time, gate_wave,
                       inductance, resistance, load_capacitance, k3)
        _driver_slopes(time + span, state + span * k3, grid, currents, capacitances, gate_time, gate_wave,
                       inductance, resistance, load_capacitance, k4)
        after = state + span / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        for stage in range(stages):
            if math.isnan(crossings[stage]):
                rising = initial[stage] < level
                before_value = state[stage] if rising else -state[stage]
                after_value = after[stage] if rising else -after[stage]
                target = level if rising else -level
                if after_value >= target:
                    share = 0.0 if before_value >= target else (target - before_value) / (after_value - before_value)
                    crossings[stage] = time + share * span
        far_before, far_after = state[size - 1], after[size - 1]
        if far_before < level <= far_after:
            crossings[stages] = time + (level - far_before) / (far_after - far_before) * span
            break
        state = after
        time += span
    return crossings


# binding a netlist and its tables to the kernels

def _curves(table, kind, length):
    cached = table.__dict__.setdefault("_kernel_curves", {})
    key = (kind, round(length, 6))
    if key not in cached:
        lengths = [float(value) for value in table.grid.lengths]
        if not lengths[0] - 1e-9 <= length <= lengths[-1] + 1e-9:
            raise ToolError(f"length = {length:g} lies outside the grid, {lengths[0]:g} to {lengths[-1]:g}")
        index = min(max(int(np.searchsorted(lengths, length, side="right")) - 1, 0), len(lengths) - 2)
        weight = min(max((length - lengths[index]) / (lengths[index + 1] - lengths[index]), 0.0), 1.0)
        keys = [f"{kind}.id", f"{kind}.gds"]
        arrays = table.arrays.many(keys) if hasattr(table.arrays, "many") else [table.arrays[key] for key in keys]
        cached[key] = tuple(np.ascontiguousarray((1 - weight) * array[index] + weight * array[index + 1])
                            for array in arrays)
    return cached[key]


class Bound:
    """A device list bound to one corner's tables: the arrays that every kernel reads, and the net numbers."""

    def __init__(self, tables, devices):
        from . import current_comparator as cc
        self.devices = list(devices)
        nets = list(NETS)
        for device in self.devices:
            for net in (device.drain, device.gate, device.source, device.bulk):
                if net not in nets:
                    nets.append(net)
        self.nets = {net: number for number, net in enumerate(nets)}
        keys, currents, slopes = {}, [], []
        numbers = np.zeros((len(self.devices), 6), dtype=np.int64)
        values = np.zeros((len(self.devices), 2))
        first_table = None
        for position, device in enumerate(self.devices):
            table = tables.table(device)
            first_table = first_table or table
            key = (id(table), device.kind, round(device.l, 6))
            if key not in keys:
                keys[key] = len(currents)
                current, slope = _curves(table, device.kind, device.l)
                currents.append(current)
                slopes.append(slope)
            numbers[position] = [keys[key], device.nf] + [self.nets[net] for net in
                                                          (device.drain, device.gate, device.source, device.bulk)]
            values[position] = [1.0 if device.kind == "nfet" else -1.0, 0.0]
        names = [device.name for device in self.devices]
        groups = [[index for index, device in enumerate(self.devices) if device.stage == "vi"],
                  [names.index(name) for name in cc.COMPARATOR if name in names],
                  [names.index(name) for name in cc.INVERTER if name in names],
                  [names.index(name) for name in cc.FIRST_STAGE if name in names],
                  [names.index(name) for name in cc.SECOND_STAGE if name in names]]
        later = sorted({int(name[6:]) for name in names if name[:6] in ("mp_drv", "mn_drv") and name[6:].isdigit()
                        and int(name[6:]) > STAGES})
        for number in later:
            groups.append([names.index(name) for name in (f"mp_drv{number}", f"mn_drv{number}") if name in names])
        members = np.full((len(groups), max(1, max(len(group) for group in groups))), -1, dtype=np.int64)
        for row, group in enumerate(groups):
            members[row, :len(group)] = group
        self.groups = groups
        grid = first_table.grid if first_table is not None else None
        if grid is None:
            raise ToolError("no devices to bind to the tables")
        empty = np.zeros((1, 1, 1, 1))
        self.circuit = (np.stack(currents) if currents else empty, np.stack(slopes) if slopes else empty,
                        np.array(grid.vsb, dtype=float), np.array(grid.vds, dtype=float),
                        np.array(grid.vgs, dtype=float), numbers, values, members)
        self.values = values

    def shifted(self, shifts):
        """The same binding with threshold shifts on named devices."""
        copy = object.__new__(Bound)
        copy.__dict__.update(self.__dict__)
        values = self.values.copy()
        names = [device.name for device in self.devices]
        for name, shift in shifts.items():
            values[names.index(name), 1] = shift
        copy.values = values
        copy.circuit = self.circuit[:6] + (values,) + self.circuit[7:]
        return copy

    def voltages(self, **known):
        result = np.zeros(len(self.nets))
        for net, value in known.items():
            result[self.nets[net]] = value
        return result

    def group_of(self, names):
        """The group that holds exactly the named devices."""
        wanted = sorted(names)
        for number, group in enumerate(self.groups):
            if sorted(self.devices[index].name for index in group) == wanted:
                return number
        raise ToolError(f"{', '.join(names)} form no group of the kernels")


def bind(tables, devices):
    """The binding of a device list to a corner's tables, kept on the tables."""
    cache = tables.__dict__.setdefault("_bound", {})
    key = tuple(devices)
    bound = cache.get(key)
    if bound is None:
        if len(cache) > 24:
            cache.clear()
        bound = cache[key] = Bound(tables, devices)
    return bound


def check(status, what):
    """Raise the failure of a search by its status."""
    if status == FOUND:
        return
    reasons = {NO_SIGN_CHANGE: "no sign change inside the supply", NO_CONVERGENCE: "the root search did not converge",
               NO_CROSSING: "no crossing over the range"}
    raise ToolError(f"{what}: {reasons.get(status, f'search status {status}')}")


def inside(bound, group, nodes, voltages):
    """Whether every device of a group that touches the nodes lies inside the tables at the voltages."""
    return all(residual(bound.circuit, group, bound.nets[node], voltages, False)[1] for node in nodes)


def _quantities(table, kind, length, names):
    cached = table.__dict__.setdefault("_kernel_quantities", {})
    key = (kind, round(length, 6), names)
    if key not in cached:
        lengths = [float(value) for value in table.grid.lengths]
        index = min(max(int(np.searchsorted(lengths, length, side="right")) - 1, 0), len(lengths) - 2)
        weight = min(max((length - lengths[index]) / (lengths[index + 1] - lengths[index]), 0.0), 1.0)
        keys = [f"{kind}.{name}" for name in names]
        arrays = table.arrays.many(keys) if hasattr(table.arrays, "many") else [table.arrays[key] for key in keys]
        cached[key] = np.stack([(1 - weight) * array[index] + weight * array[index + 1] for array in arrays])
    return cached[key]


def quantities_at(table, kind, length, vsb, vgs, vds, names):
    """Table quantities at one bias, linear in length, vsb and vgs and read linearly in vds as np.interp
    reads it (held at the ends); a vsb or vgs off the grid is refused as the table's own lookup refuses it."""
    from ..characterise import GridError
    grid = table.grid
    lengths = [float(value) for value in grid.lengths]
    if not lengths[0] - 1e-9 <= length <= lengths[-1] + 1e-9:
        raise GridError(f"length = {length:g} lies outside the grid, {lengths[0]:g} to {lengths[-1]:g}")
    stacked = _quantities(table, kind, length, tuple(names))
    vsb_axis = np.asarray(grid.vsb, dtype=float)
    vgs_axis = grid.vgs
    for name, axis, value in (("vsb", vsb_axis, vsb), ("vgs", vgs_axis, vgs)):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise GridError(f"{name} = {value:g} lies outside the grid, {axis[0]:g} to {axis[-1]:g}")
    j, fj = _segment(vsb_axis, vsb)
    v, fv = _segment(vgs_axis, vgs)
    curves = ((1 - fj) * ((1 - fv) * stacked[:, :, j, v] + fv * stacked[:, :, j, v + 1])
              + fj * ((1 - fv) * stacked[:, :, j + 1, v] + fv * stacked[:, :, j + 1, v + 1]))
    vds_axis = np.asarray(grid.vds, dtype=float)
    if vds <= vds_axis[0]:
        values = curves[:, 0]
    elif vds >= vds_axis[-1]:
        values = curves[:, -1]
    else:
        i, fi = _segment(vds_axis, vds)
        values = (1 - fi) * curves[:, i] + fi * curves[:, i + 1]
    return dict(zip(names, (float(value) for value in values)))


def warm():
    """Compile every kernel on a small stand-in circuit, so that the compiled code is cached on disk before
    process pools start and their workers load it instead of each compiling its own."""
    currents = np.zeros((1, 5, 2, 3))
    circuit = (currents, currents.copy(), np.array([0.0, 1.0]), np.array([0.1, 0.45, 0.9, 1.35, 1.8]),
               np.array([0.0, 0.9, 1.8]), np.zeros((1, 6), dtype=np.int64), np.array([[1.0, 0.0]]),
               np.zeros((STAGES + 4, 1), dtype=np.int64))
    voltages = np.zeros(len(NETS))
    voltages[VDD] = 1.8
    terminal_slopes(circuit, 0, np.array([0.9, 0.9, 0.0, 0.0]), 5e-3)
    closed_loop(circuit, voltages.copy())
    alone(circuit, voltages.copy(), 1e-6)
    trip(circuit, voltages.copy(), 0.9, 0.2)
    curve_currents(circuit, voltages.copy(), np.array([0.9, 0.95]), 0.9)
    stage_table(circuit, voltages.copy(), FIRST_STAGE, np.linspace(0.0, 1.8, 3))
    node_root(circuit, INVERTER, FB, voltages.copy(), 0.0, 1.8, CIN)
    switching_point(circuit, voltages.copy(), FIRST_STAGE)
    stage_output(circuit, voltages.copy(), FIRST_STAGE)
    switch_input(circuit, voltages.copy(), 0.9, 0.9)
    feedback_node(circuit, voltages.copy())
    held_current(circuit, voltages.copy(), 0.9, 0.9)
    converter_solve(circuit, voltages.copy())
    residual(circuit, COMPARATOR, CIN, voltages, False)
    drain_current(circuit, 0, voltages, True)
    terminal_current(circuit, 0, 0.9, 0.9, 0.0, 0.0, True)
    line = np.array([0.0, 1.0])
    table = comparator_table(circuit, voltages.copy(), line, line)
    comparator_transient(0.0, 0.0, 1e9, 0.04, 0.0, 0.0, 1.0, line, line, 0.0, 0.0, line, line, table,
                         np.eye(2) * 1e15, 1e-12, 3)
    grid = np.linspace(0.0, 1.8, 3)
    driver_transient(grid, np.zeros((1, 3, 3)), np.array([1e-15]), np.array([0.0]), np.ones(4), 0.1, np.ones(4),
                     line, line, 0.9, 1e-12, 2e-12)
