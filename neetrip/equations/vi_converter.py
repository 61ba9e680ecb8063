"""Equations of the self-biased V-I converter on the characterisation tables, and the bench that checks them."""

from dataclasses import dataclass, field
import math
from pathlib import Path

import numpy as np

from .. import characterise, circuit, simulate
from ..errors import ToolError
from . import kernel

DEVICES = ("mp_tail", "mn_tail", "mp_ref", "mn_ref", "mp_sig", "mn_sig")
INPUTS = ("mp_ref", "mn_ref", "mp_sig", "mn_sig")
INTERNAL = ("vh", "vl", "vbias")
COMMON_MODES = (0.6, 0.9, 1.0)
BENCH_CORNERS = ("tt_27c", "ss_n40c", "ff_85c")

# vin 20 mV below vth at rest, and at vth at the trip point
STATES = {"rest": -0.020, "trip": 0.0}

TOLERANCE = 1.5
# a device is flagged below this share of its current at the nominal point
STARVED = 0.1
NOMINAL = ("tt_27c", 0.9)

# slopes of the table current are taken over twice this step, one vgs step of the tables
STEP = 5e-3

GM_FREQUENCY = 1e6
CAPACITANCE_FREQUENCY = 1e8
HIGH_FREQUENCY = 1e9
SWEEP = (1e6, 1e10, 20)


def frequencies(sweep=SWEEP):
    start, stop, per_decade = sweep
    count = round(math.log10(stop / start) * per_decade) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


class Tables:
    """The tables of one corner, one for each finger width that the devices use."""

    def __init__(self, root, corner, widths, lazy=False):
        self.corner = corner
        self.by_width = {}
        for width in sorted(set(round(width, 6) for width in widths)):
            path = characterise.table_path(root, corner, width)
            if not path.is_file():
                raise ToolError(f"no table of {width:g} um fingers at {corner} ({path}); run neetrip characterise "
                                f"SPEC --corners {corner} --finger-width {width:g}")
            table = characterise.Table.load(path, lazy)
            if abs(table.grid.finger_width - width) > 1e-6 or table.provenance.get("corner") != corner:
                raise ToolError(f"{path} holds {table.provenance.get('corner')} at {table.grid.finger_width:g} um "
                                f"fingers, not {corner} at {width:g} um")
            self.by_width[width] = table

    def table(self, device):
        width = round(device.finger_width, 6)
        if width not in self.by_width:
            raise ToolError(f"no table of {width:g} um fingers for {device.name}")
        return self.by_width[width]


def oriented(device, terminals):
    """Magnitudes (drain, gate, source, bulk) as the tables hold them, and whether drain and source swapped."""
    sign = 1.0 if device.kind == "nfet" else -1.0
    drain, gate, source, bulk = (sign * value for value in terminals)
    if drain < source:
        return (source, gate, drain, bulk), True
    return (drain, gate, source, bulk), False


def drain_current(tables, device, terminals, clamp=False):
    """Current into the drain terminal in SPICE's sense (positive in a conducting nfet, negative in a pfet).

    terminals holds the drain, gate, source and bulk voltages. A gate below its source reads the table at
    vgs = 0, where the device carries only its leakage.
    """
    bound = kernel.bind(tables, (device,))
    current, ok = kernel.terminal_current(bound.circuit, 0, *(float(value) for value in terminals), clamp)
    if not ok:
        (drain, gate, source, bulk), _ = oriented(device, terminals)
        tables.table(device).current(device.kind, device.l, max(gate - source, 0.0), drain - source, source - bulk)
        raise characterise.GridError(f"{device.name} lies outside the tables")
    return float(current)


def terminal_voltages(device, voltages):
    return tuple(voltages[net] for net in (device.drain, device.gate, device.source, device.bulk))


def slopes(tables, device, terminals):
    """The derivative of the drain current in each terminal voltage, by central differences.

    A step that leaves the grid (a bulk tied to its source cannot be forward biased in the tables) is
    replaced by the one-sided difference on the other side.
    """
    bound = kernel.bind(tables, (device,))
    result, ok = kernel.terminal_slopes(bound.circuit, 0, np.asarray(terminals, dtype=float), STEP)
    if not ok:
        drain_current(tables, device, terminals)
        raise ToolError(f"{device.name}: no slope in some terminal inside the tables")
    return [float(value) for value in result]


def residual(tables, devices, node, voltages, clamp=False):
    """Current flowing out of the devices into one node."""
    total = 0.0
    for device in devices:
        if node not in (device.drain, device.source):
            continue
        current = drain_current(tables, device, terminal_voltages(device, voltages), clamp)
        if device.drain == node:
            total -= current
        if device.source == node:
            total += current
    return total


@dataclass
class DeviceBias:
    name: str
    kind: str
    current: float
    vgs: float
    vds: float
    vsb: float
    vdsat: float
    vth: float
    gm: float
    swapped: bool
    capacitances: dict = field(default_factory=dict)

    @property
    def gm_id(self):
        return self.gm / self.current if self.current > 0 else float("nan")

    @property
    def headroom(self):
        return self.vds - self.vdsat

    @property
    def overdrive(self):
        return self.vgs - self.vth


BIAS_QUANTITIES = ("vdsat", "vth", "cjd", "cjs", "cjd2", "cgso", "cgdo", "cgbo") + characterise.CHARGES


def device_bias(tables, device, voltages):
    terminals = terminal_voltages(device, voltages)
    (drain, gate, source, bulk), swapped = oriented(device, terminals)
    vgs, vds, vsb = gate - source, drain - source, source - bulk
    table = tables.table(device)
    current = abs(drain_current(tables, device, terminals))
    terminal_slopes = slopes(tables, device, terminals)
    # the gate slope is the same in both senses of the device
    gm = abs(terminal_slopes[1])
    curve_vgs = max(vgs, 0.0)
    values = kernel.quantities_at(table, device.kind, device.l, vsb, curve_vgs, vds, BIAS_QUANTITIES)
    return DeviceBias(device.name, device.kind, current, vgs, vds, vsb, values["vdsat"], values["vth"], gm, swapped,
                      capacitance_matrix(device, values, swapped))


def capacitance_matrix(device, values, swapped):
    """The change of each terminal's charge with each terminal's voltage, over drain, gate, source and bulk.

    The intrinsic part is the model's own charge derivatives, which are not reciprocal (in saturation the
    drain charge follows the gate about twice as much as the gate charge follows the drain, and hardly
    follows the drain at all), so it is kept whole, with the bulk row and column closing each sum to zero.
    The overlaps and junctions are plain capacitors. A junction's gate-edge part scales with the finger
    count and the rest with the count of diffusions, since a multi-finger device shares its inner ones;
    the split is the table's two-finger companion, and the source is taken to split as the drain does.
    """
    intrinsic = np.zeros((4, 4))
    intrinsic[0, :3] = [values["qdd"], values["qdg"], values["qds"]]
    intrinsic[1, :3] = [values["qgd"], values["qgg"], values["qgs"]]
    intrinsic[2, :3] = [values["qsd"], values["qsg"], values["qss"]]
    intrinsic[:3, 3] = -intrinsic[:3, :3].sum(axis=1)
    intrinsic[3, :] = -intrinsic[:3, :].sum(axis=0)
    matrix = device.nf * intrinsic
    drains, sources = (device.nf + 1) // 2, (device.nf + 2) // 2
    edge = min(max((values["cjd2"] - values["cjd"]) / values["cjd"], 0.0), 1.0) if values["cjd"] > 0 else 0.0
    drain_junction = values["cjd"] * ((1 - edge) * drains + edge * device.nf)
    source_junction = values["cjs"] * ((1 - edge) * sources + edge * device.nf)
    plain = [(1, 2, device.nf * values["cgso"]), (1, 0, device.nf * values["cgdo"]),
             (1, 3, device.nf * values["cgbo"]), (0, 3, drain_junction), (2, 3, source_junction)]
    for first, second, value in plain:
        matrix[first, first] += value
        matrix[second, second] += value
        matrix[first, second] -= value
        matrix[second, first] -= value
    if swapped:
        order = [2, 1, 0, 3]
        matrix = matrix[np.ix_(order, order)]
    return matrix


@dataclass
class BiasPoint:
    corner: str
    vcm: float
    state: str
    voltages: dict
    devices: dict
    # current from the converter into the held comparator input
    output_current: float = 0.0


def vi_devices(devices):
    chosen = [device for device in devices if device.stage == "vi"]
    names = [device.name for device in chosen]
    missing = [name for name in DEVICES if name not in names]
    if missing:
        raise ToolError(f"the V-I converter holds {', '.join(names)}, without {', '.join(missing)}")
    return chosen


def solve_voltages(tables, devices, vdd, vin, vth, held):
    """vh, vl and vbias by the currents at vh, vl and vbias, with the output held.

    vh alone balances the PMOS tail against the two PMOS inputs at a given vbias, and vl the NMOS side,
    so each is found inside the supply, and vbias then balances the threshold inverter.
    """
    bound = kernel.bind(tables, vi_devices(devices))
    voltages = bound.voltages(vdd=vdd, vin=vin, vth=vth, cin=held)
    kernel.check(kernel.converter_solve(bound.circuit, voltages), f"the converter with vin at {vin:.4f} V")
    if not kernel.inside(bound, kernel.CONVERTER, INTERNAL, voltages):
        raise ToolError("the bias point lies outside the tables")
    return {"vdd": vdd, "vss": 0.0, "vin": vin, "vth": vth, "cin": held,
            **{net: float(voltages[bound.nets[net]]) for net in INTERNAL}}


def solve(tables, devices, vdd, vin, vth, held):
    """The converter's nodes with the output held, and the bias of each of its devices."""
    voltages = solve_voltages(tables, devices, vdd, vin, vth, held)
    return voltages, {device.name: device_bias(tables, device, voltages) for device in vi_devices(devices)}


def rest_voltage(tables, devices, vdd):
    """The comparator input at rest: the feedback inverter at its own switching point.

    With no input current the resistive feedback carries none, so its input and output meet, and the
    followers see no gate drive and carry only their leakage, which is left out.
    """
    inverter = [device for device in devices if device.name in ("mp_inv", "mn_inv")]
    if len(inverter) != 2:
        raise ToolError("the comparator has no feedback inverter mp_inv and mn_inv")
    bound = kernel.bind(tables, inverter)
    voltages = bound.voltages(vdd=vdd)
    status, value = kernel.node_root(bound.circuit, kernel.INVERTER, kernel.FB, voltages, 0.0, vdd, kernel.CIN)
    kernel.check(status, "the feedback inverter's switching point")
    return float(value)


def rest_current(tables, devices, rest):
    """The feedback inverter's current at its switching point, which the comparator draws at rest."""
    nmos = next(device for device in devices if device.name == "mn_inv")
    return drain_current(tables, nmos, (rest, rest, 0.0, 0.0))


NETS = INTERNAL + ("vin", "cin", "vth", "vdd", "vss")


def matrices(point, devices, tables):
    """Conductance and capacitance matrices of the converter at its bias point, over NETS.

    Each device is its four terminal slopes of the table current and its capacitance matrix. A row holds the current that flows out of its net into the devices.
    """
    index = {net: number for number, net in enumerate(NETS)}
    conductance = np.zeros((len(NETS), len(NETS)))
    capacitance = np.zeros((len(NETS), len(NETS)))
    for device in vi_devices(devices):
        terminals = terminal_voltages(device, point.voltages)
        nodes = [index[net] for net in (device.drain, device.gate, device.source, device.bulk)]
        for node, slope in zip(nodes, slopes(tables, device, terminals)):
            conductance[nodes[0], node] += slope
            conductance[nodes[2], node] -= slope
        matrix = point.devices[device.name].capacitances
        for row, first in enumerate(nodes):
            for column, second in enumerate(nodes):
                capacitance[first, second] += matrix[row, column]
    return conductance, capacitance


def response(conductance, capacitance, sweep):
    """Transconductance into the held output, output admittance and input admittance over a sweep.

    vth and the supplies are AC ground, and vin and the output are driven one at a time.
    """
    index = {net: number for number, net in enumerate(NETS)}
    inner = [index[net] for net in INTERNAL]
    ports = [index["vin"], index["cin"]]
    result = {"frequency": np.asarray(sweep), "gm": [], "yout": [], "yin": []}
    for frequency in sweep:
        matrix = conductance + 2j * math.pi * frequency * capacitance
        for name, drive in (("input", (1.0, 0.0)), ("output", (0.0, 1.0))):
            drive = np.array(drive, dtype=complex)
            inside = -np.linalg.solve(matrix[np.ix_(inner, inner)], matrix[np.ix_(inner, ports)] @ drive)
            into = matrix[:, inner] @ inside + matrix[:, ports] @ drive
            if name == "input":
                result["gm"].append(-into[index["cin"]])
                result["yin"].append(into[index["vin"]])
            else:
                result["yout"].append(into[index["cin"]])
    return {name: np.asarray(values) for name, values in result.items()}


def at(frequency, values, target):
    """The value of a sweep at one of its own frequencies; a sweep without that point cannot be read."""
    position = int(np.argmin(abs(np.log(np.asarray(frequency) / target))))
    if abs(frequency[position] / target - 1) > 1e-6:
        raise ToolError(f"the AC sweep has no point at {target:g} Hz")
    return values[position]


def small_signal(response):
    """Figures of an AC response: a dict of frequency, gm, yout and yin arrays."""
    frequency = np.asarray(response["frequency"])
    gm, yout, yin = (np.asarray(response[name]) for name in ("gm", "yout", "yin"))

    low = at(frequency, gm, GM_FREQUENCY)
    magnitude = abs(gm)
    below = np.nonzero(magnitude < abs(low) / math.sqrt(2))[0]
    if len(below) and below[0] > 0:
        first = below[0]
        # interpolated in log frequency and log magnitude between the points either side
        level = math.log(abs(low) / math.sqrt(2))
        before, after = math.log(magnitude[first - 1]), math.log(magnitude[first])
        share = (before - level) / (before - after)
        bandwidth = math.exp(math.log(frequency[first - 1]) + share * math.log(frequency[first] / frequency[first - 1]))
    else:
        bandwidth = float("nan")
    low_omega, high_omega = 2 * math.pi * CAPACITANCE_FREQUENCY, 2 * math.pi * HIGH_FREQUENCY
    return {
        "gm_us": low.real * 1e6,
        "gm_1ghz_us": abs(at(frequency, gm, HIGH_FREQUENCY)) * 1e6,
        "gm_bandwidth_ghz": bandwidth * 1e-9,
        "gm_least_share": float(magnitude.min() / abs(low)),
        "rout_kohm": 1e-3 / at(frequency, yout, GM_FREQUENCY).real,
        "zout_1ghz_kohm": 1e-3 / abs(at(frequency, yout, HIGH_FREQUENCY)),
        "cout_100mhz_ff": at(frequency, yout, CAPACITANCE_FREQUENCY).imag / low_omega * 1e15,
        "cout_1ghz_ff": at(frequency, yout, HIGH_FREQUENCY).imag / high_omega * 1e15,
        "cin_100mhz_ff": at(frequency, yin, CAPACITANCE_FREQUENCY).imag / low_omega * 1e15,
    }


def bias_figures(point, rest):
    figures = {"rest_v": rest, "vbias_v": point.voltages["vbias"], "vh_v": point.voltages["vh"],
               "vl_v": point.voltages["vl"], "output_ua": point.output_current * 1e6}
    for name, device in point.devices.items():
        figures[f"{name}.id_ua"] = device.current * 1e6
        figures[f"{name}.gm_id"] = device.gm_id
        figures[f"{name}.vds_v"] = device.vds
        figures[f"{name}.vdsat_v"] = device.vdsat
        figures[f"{name}.headroom_v"] = device.headroom
        figures[f"{name}.overdrive_v"] = device.overdrive
    return figures


@dataclass
class Case:
    corner: str
    vcm: float
    state: str
    origin: str
    figures: dict


def add_zero_current(cases):
    """The input at which the held output carries no current, less vth, on the trip state's figures.

    It is found on the straight line through the output currents at rest and at the trip point, and it is
    the converter's share of the detector's systematic offset.
    """
    by_key = {(case.corner, case.vcm, case.state): case for case in cases}
    below = STATES["rest"] - STATES["trip"]
    for case in cases:
        if case.state != "trip":
            continue
        rest = by_key[(case.corner, case.vcm, "rest")].figures["output_ua"]
        trip = case.figures["output_ua"]
        if rest == trip:
            raise ToolError(f"{case.corner}, {case.vcm:g} V: the output current does not move with vin")
        case.figures["zero_current_mv"] = -below * trip / (rest - trip) * 1e3
    return cases


def predict(spec, devices, tables_root, corners, vcms):
    """Equation figures at every corner, common mode and state."""
    widths = [device.finger_width for device in devices if device.stage == "vi" or device.name in ("mp_inv", "mn_inv")]
    cases, points = [], {}
    sweep = frequencies()
    for corner in corners:
        tables = Tables(tables_root, corner.name, widths)
        rest = rest_voltage(tables, devices, corner.vdd)
        inverter = rest_current(tables, devices, rest)
        for vcm in vcms:
            vth = vcm + spec.conditions.threshold_above_common_mode_mv * 1e-3
            for state, below in STATES.items():
                voltages, biases = solve(tables, devices, corner.vdd, vth + below, vth, rest)
                output = residual(tables, vi_devices(devices), "cin", voltages)
                point = BiasPoint(corner.name, vcm, state, voltages, biases, output)
                points[(corner.name, vcm, state)] = point
                figures = bias_figures(point, rest)
                if state == "rest":
                    figures["comparator_rest_ua"] = inverter * 1e6
                figures.update(small_signal(response(*matrices(point, devices, tables), sweep)))
                cases.append(Case(corner.name, vcm, state, "equation", figures))
    return add_zero_current(cases), points


DEVICE_KEYS = ("id", "gm", "vdsat", "vth")


def render(spec, corner, devices, vcm, title):
    vth = vcm + spec.conditions.threshold_above_common_mode_mv * 1e-3
    start, stop, per_decade = SWEEP
    converter = circuit.stage_subcircuit(devices, "vi", "vi_converter", ("vin", "vth", "cin", "vdd", "vss"))
    comparator = circuit.stage_subcircuit(devices, "comparator", "comparator_core", ("cin", "vdd", "vss"))
    chosen = [{"name": device.name, "instance": f"@m.xvi.x{device.name}.m{device.model}"}
              for device in vi_devices(devices)]
    inverter = next(device for device in devices if device.name == "mn_inv")
    return simulate.TEMPLATES.get_template("vi.sp.j2").render(
        inverter=f"@m.xrest.x{inverter.name}.m{inverter.model}", title=title, library=simulate.kit_library(), section=corner.process, temp=f"{corner.temp:g}",
        vdd=corner.vdd, vth=f"{vth:.6f}", converter=converter, comparator=comparator,
        states=[{"name": state, "vin": f"{vth + below:.6f}"} for state, below in STATES.items()],
        nodes=INTERNAL, devices=chosen, device_keys=DEVICE_KEYS,
        sweep={"start": f"{start:g}", "stop": f"{stop:g}", "per_decade": per_decade})


def read_ac(path, names, source, sweep=SWEEP):
    """Columns of one wrdata file of an AC sweep; the scale column is the frequency."""
    frequency, columns = characterise.read_columns(path, names, source, what="AC file")
    expected = frequencies(sweep)
    if len(frequency) != len(expected) or not np.allclose(frequency, expected, rtol=1e-6):
        raise ToolError(f"{source}: {Path(path).name} does not sweep {sweep[0]:g} to {sweep[1]:g} Hz "
                        f"at {sweep[2]} points a decade")
    columns["frequency"] = frequency
    return columns


def measure(spec, corner, devices, vcm, result):
    """Simulation figures of one bench run, in the same names as the equation figures."""
    source = result.name
    figures = result.figures
    vth = vcm + spec.conditions.threshold_above_common_mode_mv * 1e-3

    def take(name):
        if name not in figures:
            raise ToolError(f"{source}: the bench printed no {name}")
        return figures[name]

    rest = take("rest_v")
    cases = []
    for state, below in STATES.items():
        voltages = {"vdd": corner.vdd, "vss": 0.0, "vin": vth + below, "vth": vth, "cin": rest}
        voltages.update({node: take(f"{state}_{node}_v") for node in INTERNAL})
        values = {"rest_v": rest, "output_ua": take(f"{state}_output_ua")}
        if state == "rest":
            values["comparator_rest_ua"] = abs(take("comparator_rest_ua"))
        for node in INTERNAL:
            values[f"{node}_v"] = voltages[node]
        for device in vi_devices(devices):
            (drain, gate, source_voltage, _), _ = oriented(device, terminal_voltages(device, voltages))
            current = abs(take(f"{state}_{device.name}_id"))
            gm = abs(take(f"{state}_{device.name}_gm"))
            vdsat = abs(take(f"{state}_{device.name}_vdsat"))
            values[f"{device.name}.id_ua"] = current * 1e6
            values[f"{device.name}.gm_id"] = gm / current if current > 0 else float("nan")
            values[f"{device.name}.vds_v"] = drain - source_voltage
            values[f"{device.name}.vdsat_v"] = vdsat
            values[f"{device.name}.headroom_v"] = drain - source_voltage - vdsat
            values[f"{device.name}.overdrive_v"] = gate - source_voltage - abs(take(f"{state}_{device.name}_vth"))
        inputs = read_ac(result.folder / f"{state}_input.txt", ("gm_re", "gm_im", "yin_re", "yin_im"), source)
        outputs = read_ac(result.folder / f"{state}_output.txt", ("yout_re", "yout_im"), source)
        if not np.allclose(inputs["frequency"], outputs["frequency"]):
            raise ToolError(f"{source}: the two AC sweeps of {state} differ in frequency")
        response = {"frequency": inputs["frequency"],
                    "gm": inputs["gm_re"] + 1j * inputs["gm_im"],
                    "yin": inputs["yin_re"] + 1j * inputs["yin_im"],
                    "yout": outputs["yout_re"] + 1j * outputs["yout_im"]}
        values.update(small_signal(response))
        cases.append(Case(corner.name, vcm, state, "simulation", values))
    return cases


def simulate_benches(spec, devices, corners, vcms, folder, executor=None, workers=None):
    folder = Path(folder)
    jobs, keys = [], []
    for corner in corners:
        for vcm in vcms:
            tag = f"{corner.name}_cm{round(vcm * 1000)}"
            title = f"V-I converter alone at {corner.name}, common mode {vcm:g} V, written by neetrip equations vi"
            jobs.append(simulate.Job(tag, folder / tag, render(spec, corner, devices, vcm, title)))
            keys.append((corner, vcm))
    results = simulate.run_all(jobs, executor=executor, workers=workers, progress=None)
    cases = []
    for (corner, vcm), result in zip(keys, results):
        cases += measure(spec, corner, devices, vcm, result)
    return add_zero_current(cases)


@dataclass
class Comparison:
    corner: str
    vcm: float
    state: str
    name: str
    predicted: float
    simulated: float

    @property
    def ratio(self):
        if self.simulated == 0 or not math.isfinite(self.predicted) or not math.isfinite(self.simulated):
            return float("nan")
        return self.predicted / self.simulated

    @property
    def within(self):
        """Within the factor of the simulation and of the same sign; a bandwidth beyond the sweep in both agrees."""
        if math.isnan(self.predicted) and math.isnan(self.simulated):
            return True
        ratio = self.ratio
        return math.isfinite(ratio) and 1 / TOLERANCE <= ratio <= TOLERANCE


def paired(predicted, simulated, key, where):
    """Each simulated figure with its prediction at the same key, as (case, name, predicted, simulated)."""
    by_key = {key(case): case for case in predicted}
    for case in simulated:
        if key(case) not in by_key:
            raise ToolError(f"no prediction at {where(case)}")
        equation = by_key[key(case)].figures
        missing = sorted(set(case.figures) ^ set(equation))
        if missing:
            raise ToolError(f"{where(case)}: figure {missing[0]} is not in both")
        for name, value in case.figures.items():
            yield case, name, float(equation[name]), float(value)


def compare(predicted, simulated):
    """Every simulated figure beside its prediction at the same corner, common mode and state."""
    pairs = paired(predicted, simulated, lambda case: (case.corner, case.vcm, case.state),
                   lambda case: f"{case.corner}, {case.vcm:g} V, {case.state}")
    return [Comparison(case.corner, case.vcm, case.state, name, equation, value)
            for case, name, equation, value in pairs]


@dataclass
class Headroom:
    corner: str
    vcm: float
    state: str
    least: float
    least_device: str
    devices: dict
    flags: list


def headroom(points):
    """The least VDS less VDSAT of the inputs and a flag per device out of saturation or starved."""
    rows = []
    for (corner, vcm, state), point in points.items():
        nominal = points.get((NOMINAL[0], NOMINAL[1], state))
        if nominal is None:
            raise ToolError(f"the headroom flags need the nominal point {NOMINAL[0]} at {NOMINAL[1]:g} V")
        least_device = min(INPUTS, key=lambda name: point.devices[name].headroom)
        triode = [name for name in point.devices if point.devices[name].headroom < 0]
        starved = [name for name in point.devices
                   if point.devices[name].current < STARVED * nominal.devices[name].current]
        flags = []
        if triode:
            flags.append("triode " + " ".join(triode))
        if starved:
            flags.append("under a tenth " + " ".join(starved))
        rows.append(Headroom(corner, vcm, state, point.devices[least_device].headroom, least_device,
                             point.devices, flags))
    return rows


def _format(value, digits=3):
    if isinstance(value, float) and math.isnan(value):
        return "beyond sweep"
    return f"{value:.{digits}g}"


def report(predicted, points, comparisons, command, tables_root):
    lines = [f"Generated by `{command}`, from the tables in {tables_root}. Each figure names its origin: "
             "the equations on the characterisation tables, or the V-I bench, which simulates the converter "
             "alone with its output held where the comparator alone rests. vth lies "
             "20 mV above the common mode, and vin lies 20 mV below vth at rest and at vth at the trip point.", ""]
    lines += ["## Bias point and small signal (equation)", "",
              "| corner | common mode (V) | state | rest (V) | vbias (V) | vh (V) | vl (V) | PMOS tail (uA) | "
              "NMOS tail (uA) | threshold branch (uA) | signal PMOS (uA) | signal NMOS (uA) | output (uA) | "
              "gm (uS) | gm at 1 GHz (uS) | gm bandwidth (GHz) | least gm over the sweep (share of 1 MHz) | rout (kohm) | zout at 1 GHz (kohm) | "
              "cout at 100 MHz (fF) | cout at 1 GHz (fF) | cin at 100 MHz (fF) | zero-current input less vth (mV) | comparator at rest (uA) |",
              "|" + "---|" * 24]
    for case in predicted:
        figures = case.figures
        cells = [case.corner, f"{case.vcm:.2f}", case.state] + [
            f"{figures[name]:.4f}" for name in ("rest_v", "vbias_v", "vh_v", "vl_v")] + [
            f"{figures[name]:.1f}" for name in ("mp_tail.id_ua", "mn_tail.id_ua", "mp_ref.id_ua", "mp_sig.id_ua",
                                                 "mn_sig.id_ua", "output_ua")] + [
            _format(figures[name]) for name in ("gm_us", "gm_1ghz_us", "gm_bandwidth_ghz", "gm_least_share", "rout_kohm",
                                                 "zout_1ghz_kohm", "cout_100mhz_ff", "cout_1ghz_ff", "cin_100mhz_ff")]
        cells.append(f"{figures['zero_current_mv']:+.2f}" if "zero_current_mv" in figures else "")
        cells.append(f"{figures['comparator_rest_ua']:.1f}" if "comparator_rest_ua" in figures else "")
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "## Headroom (equation)", "",
              f"VDS less VDSAT of each device in volts, and for the signal inputs gm/ID in 1/V, VGS less VTH in "
              f"volts and the current in uA. A flag marks a device in triode or below a tenth of its current at "
              f"{NOMINAL[0]} and {NOMINAL[1]:g} V in the same state.", "",
              "| corner | common mode (V) | state | least of the inputs (V) | "
              + " | ".join(next(iter(points.values())).devices) + " | mp_sig gm/ID, overdrive, current | "
              "mn_sig gm/ID, overdrive, current | flags |",
              "|" + "---|" * (7 + len(next(iter(points.values())).devices))]
    for row in headroom(points):
        devices = row.devices
        cells = [row.corner, f"{row.vcm:.2f}", row.state, f"{row.least:+.3f} ({row.least_device})"]
        cells += [f"{device.headroom:+.3f}" for device in devices.values()]
        cells += [f"{devices[name].gm_id:.1f}, {devices[name].overdrive:+.3f}, {devices[name].current * 1e6:.1f}"
                  for name in ("mp_sig", "mn_sig")]
        cells.append("; ".join(row.flags) or "none")
        lines.append("| " + " | ".join(cells) + " |")
    missed = [item for item in comparisons if not item.within]
    lines += ["", "## Equation against simulation", "",
              f"{len(comparisons) - len(missed)} of {len(comparisons)} figures lie within {TOLERANCE:g} times "
              f"their simulation, with the same sign. A bandwidth reads beyond sweep when the transconductance "
              f"stays within 3 dB up to {SWEEP[1] * 1e-9:g} GHz.", "",
              "| corner | common mode (V) | state | figure | equation | simulation | ratio | within |",
              "|---|---|---|---|---|---|---|---|"]
    for item in comparisons:
        lines.append(f"| {item.corner} | {item.vcm:.2f} | {item.state} | {item.name} | {_format(item.predicted, 4)} | "
                     f"{_format(item.simulated, 4)} | {_format(item.ratio)} | {'yes' if item.within else 'no'} |")
    return "\n".join(lines) + "\n"


def run(spec, sizes_path, tables_root, corners, bench_corners, vcms, folder, workers=None):
    _, devices = circuit.load_sizes(sizes_path)
    names = [corner.name for corner in corners]
    if NOMINAL[0] not in names:
        corners = list(corners) + [spec.corner(NOMINAL[0])]
    if NOMINAL[1] not in vcms:
        vcms = list(vcms) + [NOMINAL[1]]
    predicted, points = predict(spec, devices, tables_root, corners, vcms)
    simulated = simulate_benches(spec, devices, bench_corners, vcms, folder, workers=workers)
    return predicted, points, compare(predicted, simulated)
