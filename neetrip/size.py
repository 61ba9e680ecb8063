"""Sizing search on the equations, and the ngspice confirmation of every candidate that it returns."""

from concurrent.futures import ThreadPoolExecutor
import csv
from dataclasses import dataclass, field, replace
import math
import os
from pathlib import Path
import resource
import shutil
import subprocess
import time

import numpy as np
from scipy.optimize import differential_evolution
import yaml

from . import circuit, delays as delay_runs, layout, magic, simulate, study
from .errors import ToolError
from .equations import current_comparator as cc, threshold_detector as td, vi_converter as vi

# search space

@dataclass(frozen=True)
class Variable:
    """A size that the search moves: a finger count between two bounds, or one of a list of widths or lengths.

    skew adds fingers to the devices after the first, so that a pair keeps its drawn difference."""
    name: str
    devices: tuple
    what: str
    values: tuple
    finger_width: float = 0.0
    skew: tuple = ()


# lengths of the characterisation grid, for the converter's tails and inputs
LENGTHS = (0.15, 0.18, 0.25, 0.3, 0.35, 0.5, 1.0)

VARIABLES = (
    Variable("pmos inputs", ("mp_ref", "mp_sig"), "fingers", (6, 20), 4.0, (0, 1)),
    Variable("nmos inputs", ("mn_ref", "mn_sig"), "fingers", (2, 10), 4.0, (0, 0)),
    Variable("pmos input length", ("mp_ref", "mp_sig"), "length", LENGTHS),
    Variable("nmos input length", ("mn_ref", "mn_sig"), "length", LENGTHS),
    Variable("pmos tail", ("mp_tail",), "fingers", (1, 24), 8.0),
    Variable("nmos tail", ("mn_tail",), "fingers", (1, 24), 8.0),
    Variable("pmos tail length", ("mp_tail",), "length", LENGTHS),
    Variable("nmos tail length", ("mn_tail",), "length", LENGTHS),
    Variable("feedback inverter pmos", ("mp_inv",), "fingers", (1, 8), 4.0),
    Variable("feedback inverter nmos", ("mn_inv",), "fingers", (1, 6), 4.0),
    Variable("nmos follower", ("mn_follow",), "width", (0.42, 1.0, 2.0)),
    Variable("pmos follower", ("mp_follow",), "width", (0.42, 1.0, 2.0, 4.0)),
    Variable("feedback nfet length", ("mn_feedback",), "length", (0.15, 0.18, 0.25, 0.3, 0.35, 0.5)),
    Variable("feedback pfet", ("mp_feedback",), "width", (0.42, 1.0, 2.0)),
    Variable("first stage pmos", ("mp_drv1",), "fingers", (1, 4), 4.0),
    Variable("first stage nmos", ("mn_drv1",), "fingers", (1, 4), 4.0),
    Variable("second stage pmos", ("mp_drv2",), "fingers", (1, 4), 4.5),
    Variable("second stage nmos", ("mn_drv2",), "fingers", (1, 3), 4.0),
)

# the same devices with room for twice the converter's current and a stronger first stage
WIDE = tuple(replace(variable, values=(variable.values[0], 2 * variable.values[1]))
             if variable.name in ("pmos inputs", "nmos inputs", "pmos tail", "nmos tail", "first stage pmos",
                                  "first stage nmos") else variable for variable in VARIABLES)
VARIABLE_SETS = {"all": VARIABLES, "wide": WIDE}


def decode(variables, x):
    """Sizes of the named devices at a point of the unit cube: finger counts on a log scale, choices by bin."""
    if len(x) != len(variables):
        raise ToolError(f"a point of {len(x)} values for {len(variables)} variables")
    sizes = {}
    for variable, value in zip(variables, x):
        value = min(max(float(value), 0.0), 1.0)
        if variable.what == "fingers":
            low, high = variable.values
            count = int(round(math.exp(math.log(low) + value * (math.log(high) - math.log(low)))))
            skew = variable.skew or (0,) * len(variable.devices)
            for name, extra in zip(variable.devices, skew):
                sizes.setdefault(name, {}).update(nf=count + extra, w=(count + extra) * variable.finger_width)
        else:
            choice = variable.values[min(int(value * len(variable.values)), len(variable.values) - 1)]
            for name in variable.devices:
                sizes.setdefault(name, {}).update({"l": choice} if variable.what == "length" else {"w": choice, "nf": 1})
    return sizes


def encode(variables, devices):
    """The point of the unit cube that decodes to the devices' sizes; a size off the space is refused."""
    by_name = {device.name: device for device in devices}
    x = []
    for variable in variables:
        first = by_name[variable.devices[0]]
        if variable.what == "fingers":
            low, high = variable.values
            if abs(first.finger_width - variable.finger_width) > 1e-6 or not low <= first.nf <= high:
                raise ToolError(f"{first.name} ({first.w:g} um in {first.nf} fingers) lies outside the variable "
                                f"{variable.name}")
            x.append((math.log(first.nf) - math.log(low)) / (math.log(high) - math.log(low)))
        else:
            value = first.l if variable.what == "length" else first.w
            matches = [index for index, choice in enumerate(variable.values) if abs(choice - value) < 1e-6]
            if not matches:
                raise ToolError(f"{first.name}: {value:g} um is not a choice of the variable {variable.name}")
            x.append((matches[0] + 0.5) / len(variable.values))
        for name, change in decode([variable], [x[-1]]).items():
            device = by_name[name]
            if any(abs(getattr(device, key) - value) > 1e-6 for key, value in change.items()):
                raise ToolError(f"{name} ({device.w:g}/{device.l:g} um in {device.nf} fingers) is not a point of "
                                f"the variable {variable.name}")
    return np.array(x)


def apply(devices, sizes):
    result = []
    for device in devices:
        change = sizes.get(device.name)
        result.append(replace(device, **change) if change else device)
    for device in result:
        circuit.check_size(device.name, {"w": device.w, "l": device.l, "nf": device.nf})
    return result


# area

# footprint of one finger beyond its drawn width and length, and the routing's share of the cell,
# set from the committed layout (64.02 by 28.26 um against its device footprint)
FINGER_MARGIN = (0.9, 0.6)
ROUTING = 2.42


def area_estimate(devices):
    """Cell area in um2 from each device's finger footprint and a routing factor."""
    extra_w, extra_l = FINGER_MARGIN
    footprint = sum(device.nf * (device.finger_width + extra_w) * (device.l + extra_l) for device in devices)
    return ROUTING * footprint


# figures of one corner

@dataclass
class CornerFigures:
    corner: str
    figures: dict = field(default_factory=dict)
    reason: str = ""


SUPPLIED = ("mp_tail", "mp_ref_load", "mp_sig_load", "mp_inv", "mn_follow", "mp_drv1", "mp_drv2")


def supply_current(tables, devices, corner, vdd, vin, vth):
    """Current drawn from vdd with the loop settled: the converter's tail and PMOS loads where drawn, the
    feedback inverter, the NMOS follower and the first two driver stages. Later stages swing rail to rail and
    draw none."""
    voltages = cc.closed_loop(tables, devices, vdd, vin, vth)
    present = {device.name for device in devices}
    return sum(cc.magnitudes(tables, cc.pick(devices, [name for name in SUPPLIED if name in present]),
                             voltages).values())


def corner_figures(spec, devices, tables_root, corner, wiring, spread, charge=1.0):
    """The binding figures of one corner from the equations, on the extracted cell where wiring is given, with
    the converter's current past rest scaled by charge."""
    conditions = spec.conditions
    vcm = conditions.input.common_mode_v
    vth = vcm + conditions.threshold_above_common_mode_mv * 1e-3
    found = CornerFigures(corner.name)
    tables = tables_root
    if not isinstance(tables, vi.Tables):
        tables = vi.Tables(tables_root, corner.name, [device.finger_width for device in devices])
    try:
        model = td.corner_model(spec, devices, tables, corner, tuple(conditions.overdrives_mv),
                                tuple(conditions.frequencies_mhz), spread=spread, half=False)
        if charge != 1.0:
            model, _ = td.scaled(model, "converter current", charge)
        predictions = [td.predict_delay(model, spec, overdrive, frequency, wiring,
                                        "extracted" if wiring else "schematic")
                       for overdrive in conditions.overdrives_mv for frequency in conditions.frequencies_mhz]
        currents = [supply_current(tables, devices, corner, corner.vdd, vth + offset * 1e-3, vth)
                    for offset in conditions.static_current.vin_from_vth_mv]
        margins, ratios = [], []
        sweep = cc.frequencies()
        for state in cc.RATIO_STATES:
            point = cc.bias_point(tables, devices, corner.name, state, corner.vdd, vth + cc.STATES[state], vth)
            small = cc.network(tables, devices, point, sweep)
            impedance = cc.impedance_figures(sweep, small.converter, small.comparator, small.feedback_per_current)
            ratios.append(impedance["ratio_least"])
            loop = cc.margin_figures(cc.margin(sweep, small.loop))
            if math.isfinite(loop["unity_ghz"]):
                margins.append(loop["pm_deg"])
            elif loop["loop_gain"] >= 1:
                # a gain still above 1 at the top of the sweep is undecided, so it holds no margin
                margins.append(0.0)
    except (ToolError, ValueError, ArithmeticError) as error:
        found.reason = str(error)
        return found
    shortfalls = [edge_shortfall(item) for item in predictions if not item.edge]
    delays_20mv = [item.delay for item in predictions if item.overdrive_mv == 20]
    every = [item.delay for item in predictions]
    found.figures = {
        "delay_20mv_ps": max(delays_20mv) * 1e12 if all(map(math.isfinite, delays_20mv)) else math.inf,
        "dispersion_ps": td.dispersion(every) * 1e12 if all(map(math.isfinite, every)) else math.inf,
        "static_current_ma": max(currents) * 1e3,
        "offset_mv": model.offset * 1e3,
        "sigma_mv": model.sigma * 1e3,
        "phase_margin_deg": min(margins) if margins else math.inf,
        "impedance_ratio": min(ratios),
        "edge_shortfall": max(shortfalls) if shortfalls else 0.0,
    }
    missing = [item for item in predictions if not item.edge]
    if missing:
        found.reason = (f"no edge predicted at {missing[0].overdrive_mv:g} mV, {missing[0].frequency_mhz:g} MHz: "
                        f"{missing[0].reason}")
    return found


# a missing edge scores between these, falling as the stored charge grows past what the trip needs, so that
# the search sees which way an edge lies
SHORTFALL_RANGE = (1.5, 3.0)


def edge_shortfall(prediction):
    """Violation of a case with no predicted edge: 1 + needed / stored charge, within SHORTFALL_RANGE."""
    low, high = SHORTFALL_RANGE
    stored = prediction.terms.get("stored_fc")
    needed = prediction.terms.get("input_fc", 0.0) + prediction.terms.get("fb_fc", 0.0)
    if stored is None or stored <= 0 or needed <= 0:
        return high
    return min(max(1 + needed / stored, low), high)


# constraints and objective

# the bound of each binding row is held this much tighter in the search, for extraction and mismatch
MARGINS = {"delay_20mv_ps": 0.2, "dispersion_ps": 0.2, "static_current_ma": 0.05, "sigma_mv": 0.1, "area_um2": 0.1}
PHASE_MARGIN_DEG = 60.0
RATIO_GOAL = 10.0
# the trip point is held this many offset sigmas above the common mode
TRIP_SIGMAS = 3.0

# weights of the objective's terms; the least margin wins over current, which wins over offset and area
# the excess of a corner whose equations have no solution, and of a point that cannot be drawn; both lie above
# what a solved corner's rows add up to in most points
UNSOLVED = 10.0
UNDRAWABLE = 1000.0

WEIGHTS = {"least margin": 4.0, "current at ff_85c": 1.0, "systematic offset": 0.5, "area": 0.3,
           "impedance ratio": 0.3}
INFEASIBLE = 100.0


def limits(spec):
    """Upper bounds of the binding rows in the search's units."""
    return {"delay_20mv_ps": spec.row("delay_20mv").max * 1e3, "dispersion_ps": spec.row("dispersion").max,
            "static_current_ma": spec.row("supply_current").max, "sigma_mv": spec.row("offset_sigma").max,
            "area_um2": spec.row("area").max}


@dataclass
class Corrections:
    """Learnt ratios of simulation to prediction by (figure, corner), additive shifts of the systematic offset,
    margins raised where a simulation found no edge that the equations predicted, and notes that say in plain
    sentences what could not be learnt and why."""
    factors: dict = field(default_factory=dict)
    shifts: dict = field(default_factory=dict)
    raised: dict = field(default_factory=dict)
    margins: dict = field(default_factory=lambda: dict(MARGINS))
    notes: list = field(default_factory=list)

    def corrected(self, figure, corner, value):
        if figure == "offset_mv":
            return value + self.shifts.get(corner, 0.0)
        return value * self.factors.get((figure, corner), self.factors.get((figure, "*"), 1.0))

    def margin(self, figure, corner):
        return self.margins.get(figure, 0.0) + self.raised.get((figure, corner), 0.0)


def violations(spec, by_corner, devices, corrections, sigma_corners):
    """Each binding row's normalised excess over its bound less the margin, by corner; 0 where it is held."""
    bounds = limits(spec)
    above = spec.conditions.threshold_above_common_mode_mv
    sigmas = [corrections.corrected("sigma_mv", name, found.figures["sigma_mv"])
              for name, found in by_corner.items() if found.figures and math.isfinite(found.figures["sigma_mv"])]
    spread = max(sigmas) if sigmas else math.nan
    result = {}
    for name, found in by_corner.items():
        if not found.figures:
            result[("equations", name)] = UNSOLVED
            continue
        for figure in ("delay_20mv_ps", "dispersion_ps", "static_current_ma"):
            value = corrections.corrected(figure, name, found.figures[figure])
            bound = bounds[figure] / (1 + corrections.margin(figure, name))
            if math.isfinite(value):
                result[(figure, name)] = max(0.0, value / bound - 1)
            else:
                result[(figure, name)] = found.figures.get("edge_shortfall") or SHORTFALL_RANGE[1]
        if name in sigma_corners:
            value = corrections.corrected("sigma_mv", name, found.figures["sigma_mv"])
            bound = bounds["sigma_mv"] / (1 + corrections.margin("sigma_mv", name))
            result[("sigma_mv", name)] = max(0.0, value / bound - 1) if math.isfinite(value) else 1.0
        trip = above + corrections.corrected("offset_mv", name, found.figures["offset_mv"])
        if math.isfinite(spread):
            short = TRIP_SIGMAS * spread - trip
            result[("trip_mv", name)] = max(0.0, short) / (TRIP_SIGMAS * spread) if math.isfinite(short) else 1.0
        result[("phase_margin_deg", name)] = max(0.0, 1 - found.figures["phase_margin_deg"] / PHASE_MARGIN_DEG)
    area = corrections.corrected("area_um2", "*", area_estimate(devices))
    result[("area_um2", "*")] = max(0.0, area / (bounds["area_um2"] / (1 + corrections.margin("area_um2", "*"))) - 1)
    return result


def least_margin(spec, by_corner, corrections):
    """The smallest relative distance of a delay, dispersion or current figure from its bound."""
    bounds = limits(spec)
    values = []
    for name, found in by_corner.items():
        for figure in ("delay_20mv_ps", "dispersion_ps", "static_current_ma"):
            value = corrections.corrected(figure, name, found.figures[figure])
            values.append(1 - value / bounds[figure])
    return min(values)


def objective_terms(spec, by_corner, devices, corrections):
    offsets = [abs(corrections.corrected("offset_mv", name, found.figures["offset_mv"]))
               for name, found in by_corner.items()]
    if "ff_85c" not in by_corner:
        raise ToolError("the objective needs the supply current at ff_85c, which is not among the held corners")
    current = by_corner["ff_85c"].figures["static_current_ma"]
    return {"least margin": least_margin(spec, by_corner, corrections),
            "current at ff_85c": current / limits(spec)["static_current_ma"],
            "systematic offset": max(offsets) / 3.0,
            "area": corrections.corrected("area_um2", "*", area_estimate(devices)) / limits(spec)["area_um2"],
            "impedance ratio": min(found.figures["impedance_ratio"] for found in by_corner.values()) / RATIO_GOAL}


def score(spec, by_corner, devices, corrections, sigma_corners, weights=WEIGHTS):
    """Objective where every constraint holds at every corner; otherwise a penalty above any objective that
    grows with the summed excess of every row at every corner."""
    excess = violations(spec, by_corner, devices, corrections, sigma_corners)
    total = sum(excess.values())
    if total > 0:
        return INFEASIBLE * (1 + total)
    terms = objective_terms(spec, by_corner, devices, corrections)
    return (-weights["least margin"] * terms["least margin"] + weights["current at ff_85c"] * terms["current at ff_85c"]
            + weights["systematic offset"] * terms["systematic offset"] + weights["area"] * terms["area"]
            - weights["impedance ratio"] * min(terms["impedance ratio"], 1.0))


# evaluation in the search's workers

_TABLES = {}


def corner_tables(root, corner, widths):
    """The tables of a corner, opened once per worker process. They are read lazily, so that a worker keeps only
    the slices of the lengths and quantities that its equations use (every width of one corner read whole takes
    about 0.2 GB)."""
    key = (str(root), corner)
    kept = _TABLES.setdefault(key, {})
    tables = object.__new__(vi.Tables)
    tables.corner = corner
    tables.by_width = {}
    for width in sorted({round(width, 6) for width in widths}):
        if width not in kept:
            kept[width] = vi.Tables(root, corner, [width], lazy=True).by_width[width]
        tables.by_width[width] = kept[width]
    return tables


@dataclass
class Problem:
    spec: object
    devices: list
    variables: tuple
    tables_root: Path
    wiring: dict
    corners: list
    sigma_corners: tuple
    corrections: Corrections
    weights: dict = field(default_factory=lambda: dict(WEIGHTS))


def timed_figures(spec, devices, tables_root, corner, wiring, spread, charge=1.0):
    start = time.process_time()
    tables = corner_tables(tables_root, corner.name, [device.finger_width for device in devices])
    found = corner_figures(spec, devices, tables, corner, wiring, spread, charge)
    return found, time.process_time() - start


def benchmark(spec, devices, tables_root, wiring, repeats=3):
    """CPU seconds of the equations of one candidate at every corner in one process, as a search's worker
    scores a point: the first pass opens the tables and reads the slices it needs, and each later pass drops
    the kernels' bindings so that it pays for them as a new point would."""
    def one_pass():
        start = time.process_time()
        found = {corner.name: timed_figures(spec, devices, tables_root, corner, wiring,
                                            corner.name in SIGMA_CORNERS)[0] for corner in spec.corners}
        return time.process_time() - start, found

    first, found = one_pass()
    later = []
    for _ in range(repeats):
        for kept in _TABLES.values():
            for table in kept.values():
                table.__dict__.pop("_bound", None)
        seconds, _ = one_pass()
        later.append(seconds)
    return {"first": first, "passes": later, "unsolved": sorted(name for name, item in found.items()
                                                               if not item.figures)}


# the charge factor is sought over this range, in this many halvings of its logarithm
CHARGE_RANGE = (0.25, 4.0)
CHARGE_STEPS = 10


def charge_factor(spec, devices, tables_root, corner, wiring, target_ps):
    """The factor on the converter's current past rest at which the equations' worst 20 mV delay meets the
    simulated one; None where the target lies outside what the range reaches."""
    frequencies = tuple(spec.conditions.frequencies_mhz)
    tables = corner_tables(tables_root, corner.name, [device.finger_width for device in devices])
    try:
        model = td.corner_model(spec, devices, tables, corner, (20,), frequencies, spread=False, half=False)
    except (ToolError, ValueError, ArithmeticError):
        return None

    def delay(prediction):
        # an output that would rise before the input's crossing is faster than any target
        if not prediction.edge and "driver" in prediction.terms:
            return 0.0
        return prediction.delay

    def worst(factor):
        changed, _ = td.scaled(model, "converter current", factor)
        delays = [delay(td.predict_delay(changed, spec, 20, frequency, wiring)) for frequency in frequencies]
        return max(delays) * 1e12 if all(map(math.isfinite, delays)) else math.inf

    low, high = (math.log(value) for value in CHARGE_RANGE)
    try:
        if worst(math.exp(high)) > target_ps or worst(math.exp(low)) < target_ps:
            return None
        for _ in range(CHARGE_STEPS):
            middle = (low + high) / 2
            if worst(math.exp(middle)) > target_ps:
                low = middle
            else:
                high = middle
    except (ToolError, ValueError, ArithmeticError):
        return None
    return math.exp((low + high) / 2)


def evaluate(problem, x):
    """Score of one point on the extracted prediction at every corner of the problem, each scored in full."""
    try:
        devices = apply(problem.devices, decode(problem.variables, x))
    except (ToolError, circuit.SizesError):
        return INFEASIBLE * (1 + UNDRAWABLE)
    by_corner = {}
    for corner in problem.corners:
        found, _ = timed_figures(problem.spec, devices, problem.tables_root, corner, problem.wiring,
                                 corner.name in problem.sigma_corners,
                                 problem.corrections.factors.get(("charge", corner.name), 1.0))
        by_corner[corner.name] = found
    return score(problem.spec, by_corner, devices, problem.corrections, problem.sigma_corners,
                 weights=problem.weights)


# search

SIGMA_CORNERS = ("tt_27c", "ss_n40c", "sf_n40c", "ff_85c")


@dataclass
class SearchResult:
    x: np.ndarray
    score: float
    evaluations: int
    generations: int
    wall_seconds: float


def search(scorer, start, seed, population, generations, pool=None, progress=print):
    """Differential evolution from the start point on the unit cube, its members scored side by side on the
    pool; scorer must pickle, because the pool's workers call it."""
    began = time.monotonic()
    count = {"generation": 0}

    def report(intermediate_result):
        count["generation"] += 1
        if progress:
            progress(f"  generation {count['generation']}: best score {intermediate_result.fun:.4g}")

    result = differential_evolution(
        scorer, [(0.0, 1.0)] * len(start), seed=seed, popsize=population, maxiter=generations,
        init="latinhypercube", x0=start, polish=False, updating="deferred",
        workers=pool.map if pool is not None else 1, callback=report, tol=0.0, mutation=(0.5, 1.0),
        recombination=0.7)
    return SearchResult(result.x, float(result.fun), int(result.nfev), count["generation"],
                        time.monotonic() - began)


class Scorer:
    def __init__(self, problem):
        self.problem = problem

    def __call__(self, x):
        return evaluate(self.problem, x)


def every_corner(spec, devices, tables_root, wiring, pool, sigma_corners=SIGMA_CORNERS):
    """The equations of one set of sizes at every corner, side by side; returns the figures and CPU seconds."""
    futures = [pool.submit(timed_figures, spec, devices, tables_root, corner, wiring, corner.name in sigma_corners)
               for corner in spec.corners]
    found = [future.result() for future in futures]
    return {item.corner: item for item, _ in found}, sum(seconds for _, seconds in found)


# confirmation

EXTRACTED_CORNERS = ("ss_n40c", "sf_n40c", "fs_85c")
COMMON_MODES = (0.6, 1.0)
SAMPLES = 40


@dataclass
class Confirmation:
    schematic: dict
    common_modes: dict
    extracted: dict
    samples: dict
    area_um2: float
    wiring: dict
    cpu_seconds: float

    @property
    def sigmas(self):
        """Sigma of each sampled corner in mV; nan where a sample could not be read."""
        return {name: td.sample_sigma(values) * 1e3 if all(map(math.isfinite, values)) else math.nan
                for name, values in self.samples.items()}


def lef_area(path):
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"no LEF {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            try:
                width, height = float(words[1]), float(words[3])
            except ValueError:
                break
            if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
                break
            return width * height
    raise ToolError(f"{path} holds no readable SIZE line")


def extraction_config(folder, root):
    """A sign-off configuration of the candidate's own views, for its extraction alone."""
    relative = Path(os.path.relpath(folder, root)).as_posix()
    return "\n".join([
        'include = "signoff/threshold_detector.limits.toml"',
        'name = "threshold_detector"',
        "",
        "[[cell]]",
        f'name = "{circuit.CELL}"',
        f'layout = "{relative}/gds/{circuit.CELL}.gds"',
        f'schematic = "{relative}/views/{circuit.CELL}.spice"',
        f'lef = "{relative}/views/{circuit.CELL}.lef"',
        'ports = "vin vth out vdd vss"',
        'parasitics = "rc"',
        ""])


def extract(sizes_path, devices, folder, root):
    """The candidate's netlist, layout and LEF, and its extraction by the sign-off command."""
    folder = Path(folder)
    views, gds_folder = folder / "views", folder / "gds"
    views.mkdir(parents=True, exist_ok=True)
    netlist = views / f"{circuit.CELL}.spice"
    netlist.write_text(circuit.write_netlist(sizes_path, devices, generator="neetrip size"))
    script = views / f"{circuit.CELL}.tcl"
    lef = views / f"{circuit.CELL}.lef"
    script.write_text(layout.layout_script(devices, sizes_path))
    magic.run_script(script, gds=gds_folder / f"{circuit.CELL}.gds", lef=lef, workdir=folder / "magic")
    config = folder / "extract.toml"
    config.write_text(extraction_config(folder, root))
    command = ["signoff", "extract", os.path.relpath(config, root), circuit.CELL, "--to",
               os.path.relpath(folder / "extracted", root), "--out", os.path.relpath(folder / "signoff", root)]
    if not shutil.which("signoff"):
        raise ToolError("signoff is not on PATH")
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    extracted = folder / "extracted" / f"{circuit.CELL}.spice"
    if done.returncode != 0 or not extracted.is_file():
        raise ToolError(f"signoff extract of {sizes_path} failed (exit {done.returncode}), see {folder / 'extract.log'}")
    return netlist, extracted, lef_area(lef)


def schematic_jobs(spec, netlist, corners, common_modes, cases, folder):
    jobs, keys = [], []
    for vcm in common_modes:
        for corner in corners:
            tag = f"schematic_{corner.name}_cm{round(vcm * 1000)}"
            title = f"detector on the schematic, {tag}, written by neetrip size"
            jobs.append(simulate.Job(tag, Path(folder) / tag, study.render(spec, corner, netlist, vcm, None, cases,
                                                                           title)))
            keys.append(("schematic", corner, vcm))
    return jobs, keys


def sample_jobs(spec, netlist, corners, samples, folder):
    vcm = spec.conditions.input.common_mode_v
    jobs, keys = [], []
    for corner in corners:
        for seed in range(1, samples + 1):
            tag = f"sample_{corner.name}_seed{seed}"
            title = f"trip search with mismatch at {corner.name}, seed {seed}, written by neetrip size"
            jobs.append(simulate.Job(tag, Path(folder) / tag, study.render(spec, corner, netlist, vcm, seed, [],
                                                                           title)))
            keys.append(("sample", corner, seed))
    return jobs, keys


def delay_cases(spec):
    """The delay transients of the detector bench at every overdrive and frequency of the figures."""
    return [case for overdrive in spec.conditions.overdrives_mv
            for case in delay_runs.cases(spec, overdrive, spec.conditions.frequencies_mhz)]


def extracted_figures(spec, measurements):
    """delay_20mv and dispersion of each corner from the delay transients; a flagged transient reads 3 ns.
    A corner must hold every case of delay_cases exactly once."""
    expected = [case.name for case in delay_cases(spec)]
    by_corner = {}
    for item in measurements:
        by_corner.setdefault(item.corner, []).append(item)
    figures = {}
    for corner, items in by_corner.items():
        names = [item.case for item in items]
        missing = [name for name in expected if name not in names]
        if missing:
            raise ToolError(f"{corner}: the extracted runs hold no transient of {', '.join(missing)}")
        stray = [name for name in dict.fromkeys(names) if name not in expected]
        if stray:
            raise ToolError(f"{corner}: the extracted runs hold {', '.join(stray)}, beyond the delay cases of the "
                            "detector bench")
        repeated = [name for name in dict.fromkeys(names) if names.count(name) > 1]
        if repeated:
            raise ToolError(f"{corner}: the extracted runs hold {', '.join(repeated)} more than once")
        empty = [item.case for item in items if not item.delays]
        if empty:
            raise ToolError(f"{corner}: {', '.join(empty)} holds no delay")
        every = [delay for item in items for delay in item.delays]
        twenty = [delay for item in items if item.case.startswith("delay_20mv") for delay in item.delays]
        if not twenty:
            raise ToolError(f"{corner}: no 20 mV transient among the extracted runs")
        figures[corner] = {"delay_20mv_ns": max(twenty) * 1e9, "dispersion_ps": (max(every) - min(every)) * 1e12,
                           "flagged": int(any(item.flag for item in items))}
    return figures


def tolerant_run(job):
    """One ngspice run whose failure is returned rather than raised, so that one void point of a candidate
    fails that candidate's row instead of the whole sizing run."""
    try:
        return simulate.run_job(job)
    except ToolError as error:
        return error


def run_tolerant(jobs, pool):
    return [future.result() for future in [pool.submit(tolerant_run, job) for job in jobs]]


# a testbench run that failed reads as these figures, which fail every row they enter
VOID = {"delay_20mv_ns": math.nan, "dispersion_ps": math.nan, "static_current_ma": math.nan, "offset_mv": math.nan,
        "toggle_500mhz": 0, "toggle_1000mhz": 0, "flagged": 1}


def confirm(spec, sizes_path, devices, folder, pool, root, extracted_corners=EXTRACTED_CORNERS,
            sigma_corners=SIGMA_CORNERS, samples=SAMPLES, common_modes=COMMON_MODES, progress=print):
    """The candidate's detector bench on the schematic at every corner and common mode, its offset samples,
    and its delay transients on its own extraction at the cold corners."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{circuit.CELL}.spice"
    netlist.write_text(circuit.write_netlist(sizes_path, devices, generator="neetrip size"))
    vcm = spec.conditions.input.common_mode_v
    cases = study.transients(spec)
    jobs, keys = schematic_jobs(spec, netlist, spec.corners, (vcm,) + tuple(common_modes), cases, folder / "runs")
    more, more_keys = sample_jobs(spec, netlist, [spec.corner(name) for name in sigma_corners], samples,
                                  folder / "runs")
    jobs, keys = jobs + more, keys + more_keys
    chosen = delay_cases(spec)
    if progress:
        progress(f"  {len(jobs)} schematic runs, then the layout, its extraction and "
                 f"{len(extracted_corners) * len(chosen)} extracted transients")
    with ThreadPoolExecutor(max_workers=1) as thread:
        running = thread.submit(run_tolerant, jobs, pool)
        _, extracted, area = extract(sizes_path, devices, folder / "layout", root)
        wiring = cc.extracted_wiring(extracted, netlist)
        transients, transient_keys = [], []
        for name in extracted_corners:
            corner = spec.corner(name)
            for case in chosen:
                tag = f"extracted_{name}_{case.name}"
                title = f"{case.name} of the detector testbench on the extracted cell at {name}, written by neetrip size"
                transients.append(simulate.Job(tag, folder / "extracted_runs" / tag,
                                               delay_runs.render(spec, corner, extracted, case, title)))
                transient_keys.append((corner, case))
        done = run_tolerant(transients, pool)
        results = running.result()
    window = spec.conditions.delay.window_ns * 1e-9
    measured = []
    for (corner, case), result in zip(transient_keys, done):
        if isinstance(result, ToolError):
            measured.append(delay_runs.Measurement("extracted", corner.name, case.name, [window] * min(case.cycles, 2),
                                                   True, 0.0))
        else:
            measured.append(delay_runs.measure(spec, corner, result, case, "extracted"))
    vth = vcm + spec.conditions.threshold_above_common_mode_mv * 1e-3
    schematic, modes, collected = {}, {}, {}
    for key, result in zip(keys, results):
        if key[0] == "schematic":
            _, corner, at = key
            if isinstance(result, ToolError):
                figures = dict(VOID, failed=str(result))
            else:
                figures = study.measure(spec, corner, study.Point(corner.name, at, None), result, cases).figures
            (schematic if at == vcm else modes.setdefault(at, {}))[corner.name] = figures
        else:
            _, corner, _ = key
            value = math.nan if isinstance(result, ToolError) else td.trip_offset(result, vth)
            collected.setdefault(corner.name, []).append(value)
    cpu = sum(result.cpu_seconds for result in results + done if not isinstance(result, ToolError))
    return Confirmation(schematic, modes, extracted_figures(spec, measured), collected, area, wiring, cpu)


# comparison, corrections and verdict

def learn_factor(predicted, simulated):
    """Ratio of the worst simulated figure to the worst predicted one; None where either is missing."""
    predicted, simulated = list(predicted), list(simulated)
    if not predicted or not simulated:
        return None
    if any(value is None or not math.isfinite(value) for value in predicted + simulated):
        return None
    worst_predicted, worst_simulated = max(predicted), max(simulated)
    if worst_predicted <= 0:
        return None
    return worst_simulated / worst_predicted


# a margin is raised by this step at a corner where the simulation found no edge that the equations predicted
RAISE_STEP = 0.2


def comparisons(spec, predicted_schematic, predicted_extracted, confirmation):
    """(corner, netlist, figure, predicted, simulated) of every figure that the confirmation simulated."""
    rows = []
    for corner in spec.corners:
        name = corner.name
        simulated = confirmation.schematic[name]
        figures = predicted_schematic[name].figures
        for figure, key, scale in (("delay_20mv_ps", "delay_20mv_ns", 1e3), ("dispersion_ps", "dispersion_ps", 1.0),
                                   ("static_current_ma", "static_current_ma", 1.0), ("offset_mv", "offset_mv", 1.0)):
            value = simulated[key] * scale
            if figure in ("delay_20mv_ps", "dispersion_ps") and simulated["flagged"]:
                value = math.nan
            rows.append((name, "schematic", figure, figures.get(figure, math.nan), value))
        if name in confirmation.extracted:
            found = confirmation.extracted[name]
            figures = predicted_extracted[name].figures
            for figure, key, scale in (("delay_20mv_ps", "delay_20mv_ns", 1e3), ("dispersion_ps", "dispersion_ps", 1)):
                value = math.nan if found["flagged"] else found[key] * scale
                rows.append((name, "extracted", figure, figures.get(figure, math.nan), value))
        if name in confirmation.samples:
            rows.append((name, "schematic", "sigma_mv", predicted_schematic[name].figures.get("sigma_mv", math.nan),
                         confirmation.sigmas[name]))
    return rows


def unread(predicted, simulated, what="value"):
    """Why a comparison teaches nothing, as a clause; empty where both sides are finite."""
    clauses = []
    for side, value in (("predicted", predicted), ("simulated", simulated)):
        if value is None or math.isnan(value):
            clauses.append(f"the {side} {what} is not a number")
        elif math.isinf(value):
            clauses.append(f"the {side} {what} is infinite")
    return " and ".join(clauses)


def learn(rows, area_predicted, area_simulated):
    """Corrections from one confirmation: extracted figures where they were simulated, else the schematic's.
    A figure that teaches nothing leaves a note, and the run goes on with what was learnt before."""
    corrections = Corrections()
    extracted = {(corner, figure) for corner, netlist, figure, _, _ in rows if netlist == "extracted"}
    for corner, netlist, figure, predicted, simulated in rows:
        if figure in ("delay_20mv_ps", "dispersion_ps") and netlist == "schematic" and (corner, figure) in extracted:
            continue
        if figure == "offset_mv":
            reason = unread(predicted, simulated, "offset")
            if reason:
                corrections.notes.append(f"No shift of the systematic offset was learnt at {corner}, because "
                                         f"{reason}. The corner keeps any shift that an earlier candidate taught.")
            else:
                corrections.shifts[corner] = simulated - predicted
            continue
        if math.isfinite(predicted) and math.isnan(simulated):
            corrections.raised[(figure, corner)] = RAISE_STEP
            continue
        factor = learn_factor([predicted], [simulated])
        if factor is not None:
            corrections.factors[(figure, corner)] = factor
        else:
            reason = unread(predicted, simulated) or f"the predicted value is {predicted:g}"
            corrections.notes.append(f"No factor of {figure} was learnt at {corner} ({netlist}), because {reason}.")
    if area_predicted > 0 and math.isfinite(area_simulated):
        corrections.factors[("area_um2", "*")] = area_simulated / area_predicted
    else:
        corrections.notes.append(f"No area factor was learnt, because the estimate is {area_predicted:g} um2 and "
                                 f"the layout {area_simulated:g} um2.")
    return corrections


def charge_targets(spec, confirmation):
    """The simulated worst 20 mV delay of each corner, from the extraction where it was run, with its wiring."""
    targets = {}
    for corner in spec.corners:
        found = confirmation.extracted.get(corner.name)
        wiring = confirmation.wiring
        if found is None:
            found, wiring = confirmation.schematic[corner.name], None
        if not found["flagged"] and math.isfinite(found["delay_20mv_ns"]):
            targets[corner.name] = (found["delay_20mv_ns"] * 1e3, wiring)
    return targets


def learn_charges(spec, devices, tables_root, confirmation, pool):
    """Charge factors of the corners whose 20 mV delay was simulated with an edge, side by side."""
    targets = charge_targets(spec, confirmation)
    futures = {name: pool.submit(charge_factor, spec, devices, tables_root, spec.corner(name), wiring, target)
               for name, (target, wiring) in targets.items()}
    return {name: future.result() for name, future in futures.items()}


def with_charges(corrections, charges):
    """A learnt charge factor replaces the delay and dispersion factors of its corner, which it makes stale."""
    factors = dict(corrections.factors)
    factors.update({("charge", name): factor for name, factor in charges.items() if factor is not None})
    for figure, name in [key for key in factors if key[0] == "charge"]:
        factors.pop(("delay_20mv_ps", name), None)
        factors.pop(("dispersion_ps", name), None)
    low, high = CHARGE_RANGE
    notes = [f"No charge factor was learnt at {name}, because the equations meet the simulated 20 mV delay at no "
             f"factor from {low:g} to {high:g} or could not be solved there. The corner keeps its earlier factors."
             for name, factor in charges.items() if factor is None]
    return replace(corrections, factors=factors, notes=corrections.notes + notes)


def merged(old, new):
    """New factors and shifts replace old ones, and raised margins and notes add up."""
    raised = dict(old.raised)
    for key, value in new.raised.items():
        raised[key] = raised.get(key, 0.0) + value
    return Corrections({**old.factors, **new.factors}, {**old.shifts, **new.shifts}, raised, dict(old.margins),
                       old.notes + new.notes)


def unmet(spec, confirmation, margins=MARGINS, extracted_corners=None, sigma_corners=None):
    """Binding rows that the confirmation misses: delay and dispersion on the schematic with the search's
    margins, the supply current and toggling there at the bounds, the extracted cell at the bounds, the samples,
    the trip point against the common mode, and the area. A figure that is not a number is a miss."""
    extracted_corners = EXTRACTED_CORNERS if extracted_corners is None else extracted_corners
    sigma_corners = SIGMA_CORNERS if sigma_corners is None else sigma_corners
    bounds = limits(spec)
    above = spec.conditions.threshold_above_common_mode_mv
    absent = [f"{corner.name} (schematic)" for corner in spec.corners if corner.name not in confirmation.schematic]
    absent += [f"{name} (extracted)" for name in extracted_corners if name not in confirmation.extracted]
    absent += [f"{name} (samples)" for name in sigma_corners if name not in confirmation.samples]
    if absent:
        raise ToolError(f"the confirmation holds no figures at {', '.join(absent)}")
    misses = []
    for name, found in confirmation.schematic.items():
        checks = (("delay_20mv", found["delay_20mv_ns"] * 1e3, bounds["delay_20mv_ps"] / (1 + margins["delay_20mv_ps"])),
                  ("dispersion", found["dispersion_ps"], bounds["dispersion_ps"] / (1 + margins["dispersion_ps"])),
                  ("supply_current", found["static_current_ma"], bounds["static_current_ma"]))
        for row, value, bound in checks:
            if found["flagged"] and row != "supply_current" or not value <= bound:
                misses.append(f"{row} at {name} (schematic)")
        if found["toggle_500mhz"] != 1:
            misses.append(f"toggle_500mhz at {name} (schematic)")
    for name, found in confirmation.extracted.items():
        for row, value, bound in (("delay_20mv", found["delay_20mv_ns"] * 1e3, bounds["delay_20mv_ps"]),
                                  ("dispersion", found["dispersion_ps"], bounds["dispersion_ps"])):
            if found["flagged"] or not value <= bound:
                misses.append(f"{row} at {name} (extracted)")
    sigmas = confirmation.sigmas
    for name, sigma in sigmas.items():
        if not sigma <= bounds["sigma_mv"]:
            misses.append(f"offset_sigma at {name}")
    spread = max(sigmas.values()) if sigmas else math.nan
    for name, found in confirmation.schematic.items():
        if not found["offset_mv"] + above >= TRIP_SIGMAS * spread:
            misses.append(f"trip point within {TRIP_SIGMAS:g} sigma of the common mode at {name}")
    if not confirmation.area_um2 <= bounds["area_um2"]:
        misses.append("area")
    return misses


def simulated_margin(spec, confirmation):
    bounds = limits(spec)
    values = [1 - found["delay_20mv_ns"] * 1e3 / bounds["delay_20mv_ps"] for found in confirmation.extracted.values()]
    values += [1 - found["dispersion_ps"] / bounds["dispersion_ps"] for found in confirmation.extracted.values()]
    values += [1 - found["static_current_ma"] / bounds["static_current_ma"]
               for found in confirmation.schematic.values()]
    return min(values)


# sizes files and their records

def number(value):
    value = round(float(value), 4)
    return int(value) if value == int(value) else value


def size_entries(devices):
    return {device.name: {"w": number(device.w), "l": number(device.l), "nf": device.nf} for device in devices}


HEADER = ("# Written by neetrip size, with the record of the simulations that confirmed these sizes. The record's\n"
          "# hash covers the size values, so an edit of a size makes the file stale until neetrip size runs again.\n")


def write_sizes(path, devices, driver_stages, record):
    entries = size_entries(devices)
    data = {"cell": circuit.CELL, "confirmation": dict(record, hash=circuit.size_hash(entries)),
            "driver_stages": driver_stages, "devices": entries}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + yaml.safe_dump(data, sort_keys=False, default_flow_style=None, width=120))
    return path


RECORD_KEYS = ("writer", "command", "candidate", "corners", "netlists", "samples", "margins", "figures", "unmet",
               "hash")


def check_record(path):
    """The record of a sizes file: written by neetrip size, with every part, and a hash that matches the sizes."""
    data, _ = circuit.load_sizes(path)
    record = data.get("confirmation")
    if not isinstance(record, dict):
        raise ToolError(f"{path}: the sizes carry no confirmation record")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise ToolError(f"{path}: the confirmation record has no {', '.join(missing)}")
    if record["writer"] != "neetrip size":
        raise ToolError(f"{path}: the record was written by {record['writer']!r}, not neetrip size")
    if record["hash"] != circuit.size_hash(data["devices"]):
        raise ToolError(f"{path}: the record's hash does not match the size values, which were edited after it "
                        f"was written")
    return record


RECORDED = ("delay_20mv_ns", "dispersion_ps", "static_current_ma", "offset_mv", "toggle_500mhz", "toggle_1000mhz",
            "flagged")


def rounded(figures, digits=4):
    return {key: (None if not math.isfinite(value) else float(round(value, digits))) if isinstance(value, float)
            else value for key, value in figures.items() if key in RECORDED}


def record_of(spec, command, number_, confirmation, misses, extracted_corners, sigma_corners, samples,
              margins=MARGINS):
    figures = {"schematic": {name: rounded(found) for name, found in confirmation.schematic.items()},
               "extracted": {name: rounded(found) for name, found in confirmation.extracted.items()},
               "sigma_mv": {name: round(value, 4) for name, value in confirmation.sigmas.items()},
               "area_um2": round(confirmation.area_um2, 2)}
    for vcm, by_corner in confirmation.common_modes.items():
        figures[f"common_mode_{vcm:g}v"] = {name: rounded(found) for name, found in by_corner.items()}
    return {"writer": "neetrip size", "command": command, "candidate": number_,
            "corners": [corner.name for corner in spec.corners],
            "netlists": {"schematic": "every corner, at the common modes of the figures",
                         "extracted": list(extracted_corners)},
            "samples": {"corners": list(sigma_corners), "count": samples, "seeds": f"1-{samples}"},
            "margins": dict(margins), "figures": figures, "unmet": misses}


# the sizing loop

# defaults of a sizing run: the start and two searched candidates, each search of POPULATION members per
# variable over GENERATIONS generations
CANDIDATES = 3
POPULATION = 3
GENERATIONS = 12

@dataclass
class Candidate:
    number: int
    origin: str
    devices: list
    sizes_path: Path
    predicted_schematic: dict = None
    predicted_extracted: dict = None
    equation_misses: list = None
    confirmation: Confirmation = None
    rows: list = None
    misses: list = None
    search: SearchResult = None


CSV_COLUMNS = ("candidate", "origin", "corner", "netlist", "figure", "predicted", "simulated", "ratio")


def csv_rows(candidate):
    for corner, netlist, figure, predicted, simulated in candidate.rows:
        ratio = simulated / predicted if math.isfinite(predicted) and math.isfinite(simulated) and predicted else ""
        yield {"candidate": candidate.number, "origin": candidate.origin, "corner": corner, "netlist": netlist,
               "figure": figure, "predicted": "" if not math.isfinite(predicted) else f"{predicted:.6g}",
               "simulated": "" if not math.isfinite(simulated) else f"{simulated:.6g}",
               "ratio": ratio if ratio == "" else f"{ratio:.4g}"}


def write_csv(path, candidates):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, CSV_COLUMNS)
        writer.writeheader()
        for candidate in candidates:
            if candidate.rows:
                writer.writerows(csv_rows(candidate))
    return path


def equation_misses(spec, by_corner, devices, corrections):
    excess = violations(spec, by_corner, devices, corrections, SIGMA_CORNERS)
    return [f"{figure} at {corner}" for (figure, corner), value in excess.items() if value > 0]


def rank(spec, candidate):
    return (len(candidate.misses), -simulated_margin(spec, candidate.confirmation))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(spec, start_path, tables_root, extracted, schematic, folder, root, command, candidates=CANDIDATES, seed=1,
        population=POPULATION, generations=GENERATIONS, jobs=None, progress=print, margins=MARGINS, weights=WEIGHTS,
        variables=VARIABLES):
    """The start confirmed, then rounds of search and confirmation until a candidate meets every binding row with
    its margin or the count of candidates is reached."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data, start = circuit.load_sizes(start_path)
    stages = data["driver_stages"]
    wiring = cc.extracted_wiring(extracted, schematic)
    corrections = Corrections(margins=dict(margins))
    x_next = encode(variables, start)
    done, seen = [], {}
    benchmark = {}
    began_wall, began_cpu = time.monotonic(), cpu_seconds()
    with simulate.process_pool(jobs or os.cpu_count()) as pool:
        for number_ in range(1, candidates + 1):
            if number_ == 1:
                devices, origin, found = start, f"start ({Path(start_path).as_posix()})", None
            else:
                problem = Problem(spec, start, variables, Path(tables_root), wiring, list(spec.corners),
                                  SIGMA_CORNERS, corrections, dict(weights))
                if progress:
                    progress(f"candidate {number_}: search over {len(variables)} variables at "
                             f"{len(spec.corners)} corners, seed {seed + number_}")
                found = search(Scorer(problem), x_next, seed + number_, population, generations, pool, progress)
                devices = apply(start, decode(variables, found.x))
                origin = f"search, seed {seed + number_}"
            key = circuit.size_hash(size_entries(devices))
            candidate = Candidate(number_, origin, devices, folder / f"candidate{number_}.yaml", search=found)
            if key in seen:
                previous = seen[key]
                if progress:
                    progress(f"candidate {number_} repeats candidate {previous.number}; its equations and "
                             f"confirmation are reused")
                for name in ("predicted_schematic", "predicted_extracted", "equation_misses", "confirmation", "rows",
                             "misses"):
                    setattr(candidate, name, getattr(previous, name))
            else:
                began = time.monotonic()
                candidate.predicted_schematic, equation_cpu = every_corner(spec, devices, tables_root, None, pool)
                if number_ == 1:
                    benchmark = {"wall": time.monotonic() - began, "cpu": equation_cpu}
                    if progress:
                        progress(f"equations of one candidate at {len(spec.corners)} corners: "
                                 f"{benchmark['wall']:.1f} s wall, {equation_cpu:.1f} s CPU")
                write_sizes(candidate.sizes_path, devices, stages, {"writer": "neetrip size", "unconfirmed": True})
                if progress:
                    progress(f"candidate {number_} ({origin}): confirming")
                candidate.confirmation = confirm(spec, candidate.sizes_path, devices, folder / f"candidate{number_}",
                                                 pool, root, progress=progress)
                candidate.predicted_extracted, _ = every_corner(spec, devices, tables_root,
                                                                candidate.confirmation.wiring, pool)
                candidate.equation_misses = equation_misses(spec, candidate.predicted_extracted, devices, corrections)
                candidate.rows = comparisons(spec, candidate.predicted_schematic, candidate.predicted_extracted,
                                             candidate.confirmation)
                corrections = merged(corrections, learn(candidate.rows, area_estimate(devices),
                                                        candidate.confirmation.area_um2))
                charges = learn_charges(spec, devices, tables_root, candidate.confirmation, pool)
                corrections = with_charges(corrections, charges)
                candidate.misses = unmet(spec, candidate.confirmation, margins)
            wiring = candidate.confirmation.wiring
            record = record_of(spec, command, number_, candidate.confirmation, candidate.misses, EXTRACTED_CORNERS,
                               SIGMA_CORNERS, SAMPLES, margins)
            write_sizes(candidate.sizes_path, devices, stages, record)
            seen[key] = candidate
            done.append(candidate)
            write_csv(folder / "candidates.csv", done)
            if progress:
                progress(f"candidate {number_}: {len(candidate.misses)} binding misses"
                         + (f" ({'; '.join(candidate.misses[:6])})" if candidate.misses else "")
                         + f", least extracted margin {simulated_margin(spec, candidate.confirmation):+.3f}")
            if not candidate.misses:
                break
            # the next search starts from the best candidate confirmed so far
            x_next = encode(variables, min(done, key=lambda item: rank(spec, item)).devices)
    best = min(done, key=lambda item: rank(spec, item))
    wall, cpu = time.monotonic() - began_wall, cpu_seconds() - began_cpu
    return done, best, corrections, benchmark, {"wall": wall, "cpu": cpu}


# report

def _cell(value, form="{:.0f}"):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "none"
    return form.format(value)


def sizes_table(candidates, variables=VARIABLES):
    names = list(dict.fromkeys(name for variable in variables for name in variable.devices))
    lines = ["| candidate | origin | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for candidate in candidates:
        by_name = {device.name: device for device in candidate.devices}
        cells = [f"{by_name[name].w:g}/{by_name[name].l:g}" for name in names]
        lines.append(f"| {candidate.number} | {candidate.origin} | " + " | ".join(cells) + " |")
    return lines


def report(spec, candidates, best, corrections, benchmark, totals, command, population, generations,
           variables=VARIABLES, weights=WEIGHTS):
    lines = [f"Generated by `{command}`. Every candidate was confirmed by ngspice: the detector bench on the "
             f"schematic at {len(spec.corners)} corners and 0.9 V, and at 0.6 and 1.0 V, {SAMPLES} fixed-seed "
             f"mismatch samples at {', '.join(SIGMA_CORNERS)}, and the delay transients on its own extraction at "
             f"{', '.join(EXTRACTED_CORNERS)}. The search is SciPy's differential evolution with "
             f"{population} x {len(variables)} members and {generations} generations at most. Margins held in "
             "the search: " + ", ".join(f"{name} {value:.0%}" for name, value in corrections.margins.items())
             + ". Weights of the objective: " + ", ".join(f"{name} {value:g}" for name, value in weights.items())
             + ".", "",
             f"Equations of one candidate at {len(spec.corners)} corners: {benchmark['wall']:.1f} s wall, "
             f"{benchmark['cpu']:.1f} s CPU. The whole run: {totals['wall']:.0f} s wall, {totals['cpu']:.0f} s CPU "
             f"on {os.cpu_count()} cores.", "", "## Sizes (w/l in um)", ""]
    lines += sizes_table(candidates, variables)
    lines += ["", "## Verdicts", "", "| candidate | search score | equation misses | simulated misses |",
              "|---|---|---|---|"]
    for candidate in candidates:
        score_text = "start" if candidate.search is None else f"{candidate.search.score:.4g}"
        lines.append(f"| {candidate.number} | {score_text} | {'; '.join(candidate.equation_misses) or 'none'} | "
                     f"{'; '.join(candidate.misses) or 'none'} |")
    lines += ["", f"Best: candidate {best.number}, {best.sizes_path.name}.", "",
              "## Predictions beside simulations", "",
              "| candidate | corner | netlist | figure | predicted | simulated | simulated / predicted |",
              "|---|---|---|---|---|---|---|"]
    for candidate in candidates:
        for row in csv_rows(candidate):
            lines.append(f"| {row['candidate']} | {row['corner']} | {row['netlist']} | {row['figure']} | "
                         f"{row['predicted'] or 'none'} | {row['simulated'] or 'none'} | {row['ratio'] or 'none'} |")
    lines += ["", "## Corrections after the last candidate", "", "| figure | corner | factor |", "|---|---|---|"]
    for (figure, corner), factor in sorted(corrections.factors.items()):
        lines.append(f"| {figure} | {corner} | {factor:.3f} |")
    for corner, shift in sorted(corrections.shifts.items()):
        lines.append(f"| offset_mv (added, mV) | {corner} | {shift:+.2f} |")
    for (figure, corner), raised in sorted(corrections.raised.items()):
        lines.append(f"| {figure} margin raised by | {corner} | {raised:.0%} |")
    notes = {}
    for note in corrections.notes:
        notes[note] = notes.get(note, 0) + 1
    if notes:
        lines.append("")
        lines += [f"- {note}" + (f" This held for {count} candidates." if count > 1 else "")
                  for note, count in notes.items()]
    return "\n".join(lines) + "\n"
