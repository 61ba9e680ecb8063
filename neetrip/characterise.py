"""Unit-device characterisation: DC sweeps per corner and the gm/ID tables read from them."""

import bisect
from collections.abc import Mapping
import dataclasses
from dataclasses import dataclass, field
import json
import math
from pathlib import Path
import resource
import subprocess
import time

import numpy as np

from . import circuit, simulate
from .errors import ToolError

KINDS = ("nfet", "pfet")

# the finger width that every device described by the tables is built from (the 3 to 5 um bin of the kit)
FINGER_WIDTH = 4.0

# operating-point values read from the kit's BSIM4 instance at each sweep point
OPERATING = ("gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "cdb", "csg", "csd",
             "css", "csb", "cgso", "cgdo", "cgbo", "capbd", "capbs")

# the intrinsic charge derivatives, qij being the change of terminal i's charge with terminal j's voltage
CHARGES = ("qgg", "qgd", "qgs", "qdg", "qdd", "qds", "qsg", "qsd", "qss")

QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdg", "cdd", "cdb", "csb", "cjd", "cjs",
              "cgso", "cgdo", "cgbo", "cjd2") + CHARGES + ("gm_id", "id_w", "gain", "ft")

UNITS = {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "vth": "V", "vdsat": "V",
         "cgg": "F", "cgs": "F", "cgd": "F", "cdg": "F", "cdd": "F", "cdb": "F", "csb": "F", "cjd": "F", "cjs": "F", "cgso": "F", "cgdo": "F", "cgbo": "F", "cjd2": "F",
         **{name: "F" for name in ("qgg", "qgd", "qgs", "qdg", "qdd", "qds", "qsg", "qsd", "qss")},
         "gm_id": "1/V", "id_w": "A/um", "gain": "V/V", "ft": "Hz", "vgs": "V"}


class GridError(ValueError):
    """A table lookup outside the characterised grid, or of a quantity the tables do not hold."""


@dataclass(frozen=True)
class Grid:
    lengths: tuple = (0.15, 0.18, 0.25, 0.3, 0.35, 0.5, 1.0)
    vds: tuple = (0.1, 0.45, 0.9, 1.35, 1.8)
    vsb: tuple = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.8)
    vgs_stop: float = 1.8
    vgs_step: float = 0.01
    finger_width: float = FINGER_WIDTH

    @property
    def vgs(self):
        count = round(self.vgs_stop / self.vgs_step) + 1
        return np.round(np.arange(count) * self.vgs_step, 9)


def device_name(kind, length, suffix=""):
    return f"{kind[0]}{round(length * 1000)}{suffix}"


def width_suffix(finger_width):
    """Tells the devices and files of one finger width apart in a deck that holds several."""
    return f"_w{finger_width:g}".replace(".", "p")


def instance(kind, length, suffix=""):
    """The BSIM4 instance inside the kit's subcircuit, as ngspice names it."""
    return f"m.x{device_name(kind, length, suffix)}.m{circuit.MODELS[kind]}"


def columns(kind, length, suffix=""):
    """Vector names of one device in the sweep files: the ammeter current, then the operating point."""
    name = device_name(kind, length, suffix)
    return [f"i(v{name})"] + [f"@{instance(kind, length, suffix)}[{key}]" for key in OPERATING]


def pair_column(kind, length, suffix=""):
    """The drain junction of a two-finger companion, whose one drain diffusion has two gate edges.

    The junction's gate-edge part grows with the finger count and the rest with the count of
    diffusions, and the companion tells the two apart.
    """
    return f"@m.x{device_name(kind, length, suffix)}p.m{circuit.MODELS[kind]}[capbd]"


# the drain and body sources, written beside the devices so that each file shows the bias it was taken at
BIAS = ["v(ds)", "v(sb)"]


def table_path(root, corner, finger_width=FINGER_WIDTH):
    """Tables of the default finger width lie in root, and those of another width in a folder of their own."""
    root = Path(root)
    if abs(finger_width - FINGER_WIDTH) < 1e-9:
        return root / f"{corner}.npz"
    return root / f"w{finger_width:g}um" / f"{corner}.npz"


def sweep_file(vds_index, vsb_index, suffix=""):
    return f"sweep_d{vds_index}_b{vsb_index}{suffix}.txt"


def width_grids(grid, widths):
    """One grid per finger width, with the suffix of its devices and files; a single width has none."""
    if not widths:
        raise GridError("a deck needs at least one finger width")
    if len({round(width, 6) for width in widths}) != len(widths):
        raise GridError(f"finger widths named twice: {', '.join(f'{width:g}' for width in widths)}")
    grids = [dataclasses.replace(grid, finger_width=float(width)) for width in widths]
    if len(grids) == 1:
        return [(grids[0], "")]
    return [(each, width_suffix(each.finger_width)) for each in grids]


def render(corner, grid=Grid(), section=None, title=None, widths=None):
    """One deck of the corner; with widths, every finger width has its own devices and sweep files in it.

    The kit's models are binned by width, so each width is a device of its own rather than an alter of one.
    """
    chosen = width_grids(grid, [grid.finger_width] if widths is None else widths)
    # one save line a device: with a single line for nine widths, the operating-point vectors of some devices
    # were not recorded and read the last point's value throughout
    devices, saves, files = [], [BIAS], []
    for each, suffix in chosen:
        names = list(BIAS)
        for kind in KINDS:
            gate, drive, bulk = ("gs", "ds", "bn") if kind == "nfet" else ("gp", "dp", "sb")
            for length in each.lengths:
                name = device_name(kind, length, suffix)
                device = circuit.Device(name, "characterise", kind, f"d{name}", gate, "0", bulk,
                                        each.finger_width, length, 1)
                pair = circuit.Device(f"{name}p", "characterise", kind, drive, gate, "0", bulk,
                                      2 * each.finger_width, length, 2)
                devices.append({"name": name, "drive": drive, "line": circuit.device_line(device),
                                "pair": circuit.device_line(pair)})
                saves.append(columns(kind, length, suffix) + [pair_column(kind, length, suffix)])
                names += saves[-1]
        files.append({"suffix": suffix, "columns": names})
    sweeps = [{"vds": f"{vds:g}", "vsb": f"{vsb:g}",
               "files": [{"name": sweep_file(i, j, file["suffix"]), "columns": file["columns"]} for file in files]}
              for i, vds in enumerate(grid.vds) for j, vsb in enumerate(grid.vsb)]
    fingers = ", ".join(f"{each.finger_width:g}" for each, _ in chosen)
    title = title or (f"nfet_01v8 and pfet_01v8 at {corner.name}, {fingers} um fingers, "
                      "written by neetrip characterise")
    return simulate.TEMPLATES.get_template("characterise.sp.j2").render(
        title=title, library=simulate.kit_library(), section=section or corner.process, temp=f"{corner.temp:g}",
        devices=devices, saves=saves, sweeps=sweeps,
        vgs={"start": "0", "stop": f"{grid.vgs_stop:g}", "step": f"{grid.vgs_step:g}"})


def read_columns(path, names, source, what="sweep file"):
    """The scale column and the named columns of one wrdata file; every line must hold one number per vector."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"{source}: the {what} {path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise ToolError(f"{source}: {path.name} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise ToolError(f"{source}: {path.name} lacks {missing[0]}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise ToolError(f"{source}: {path.name} line {number} holds {len(words)} fields, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ToolError(f"{source}: {path.name} line {number} is not numeric: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ToolError(f"{source}: {path.name} line {number} holds a value that is not finite")
        rows.append(values)
    if not rows:
        raise ToolError(f"{source}: {path.name} holds no data")
    data = np.array(rows)
    return data[:, 0], {name: data[:, header.index(name)] for name in names}


def read_sweep(path, names, vgs, source):
    scale, columns = read_columns(path, names, source)
    if len(scale) != len(vgs) or not np.allclose(scale, vgs, atol=1e-6):
        raise ToolError(f"{source}: {Path(path).name} does not sweep vgs over the grid ({len(scale)} points, "
                        f"{len(vgs)} expected)")
    return columns


def derive(raw, kind, finger_width):
    """Table quantities from the sweep vectors of one device.

    The kit's BSIM4 operating point gives the intrinsic capacitances as charge derivatives without the
    overlap and junction parts, so these are added here to give the capacitances seen at the terminals.
    cgd is the gate charge's response to the drain and cdg the drain charge's response to the gate,
    which differ in saturation. The junction parts are also kept on their own (cjd, cjs), because a
    multi-finger device shares its inner diffusions and so has fewer junctions per finger than the
    single-finger table device, and so are the overlaps and the model's intrinsic charge derivatives,
    from which the small-signal equations build each device's whole capacitance matrix.
    """
    current = raw["i"] if kind == "nfet" else -raw["i"]
    values = {
        "id": current,
        "gm": raw["gm"], "gds": raw["gds"], "gmb": raw["gmbs"],
        "vth": np.abs(raw["vth"]), "vdsat": np.abs(raw["vdsat"]),
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": raw["cgso"] - raw["cgs"],
        "cgd": raw["cgdo"] - raw["cgd"],
        "cdg": raw["cgdo"] - raw["cdg"],
        "cdd": raw["cdd"] + raw["cgdo"] + raw["capbd"],
        "cdb": raw["capbd"] - raw["cdb"],
        "csb": raw["capbs"] - raw["csb"],
        "cjd": raw["capbd"],
        "cjs": raw["capbs"],
        "cgso": raw["cgso"], "cgdo": raw["cgdo"], "cgbo": raw["cgbo"],
        "qgg": raw["cgg"], "qgd": raw["cgd"], "qgs": raw["cgs"],
        "qdg": raw["cdg"], "qdd": raw["cdd"], "qds": raw["cds"],
        "qsg": raw["csg"], "qsd": raw["csd"], "qss": raw["css"],
    }
    with np.errstate(divide="ignore", invalid="ignore"):
        # leakage can leave id at or below zero at vgs = 0, where gm/ID means nothing
        values["gm_id"] = np.where(current > 0, values["gm"] / current, np.nan)
        values["id_w"] = values["id"] / finger_width
        values["gain"] = values["gm"] / values["gds"]
        values["ft"] = values["gm"] / (2 * np.pi * values["cgg"])
    return values


def collect(folder, grid, source, suffix=""):
    """All sweep files of one width in a run folder as arrays indexed by length, vds, vsb and vgs."""
    vgs = grid.vgs
    shape = (len(grid.lengths), len(grid.vds), len(grid.vsb), len(vgs))
    arrays = {f"{kind}.{quantity}": np.empty(shape) for kind in KINDS for quantity in QUANTITIES}
    names = BIAS + [name for kind in KINDS for length in grid.lengths
                    for name in columns(kind, length, suffix) + [pair_column(kind, length, suffix)]]
    for i, vds in enumerate(grid.vds):
        for j, vsb in enumerate(grid.vsb):
            path = Path(folder) / sweep_file(i, j, suffix)
            sweep = read_sweep(path, names, vgs, source)
            for name, value in zip(BIAS, (vds, vsb)):
                if not np.allclose(sweep[name], value, atol=1e-6):
                    raise ToolError(f"{source}: {path.name} holds {name} at {sweep[name][0]:g} V, not {value:g} V")
            for kind in KINDS:
                for k, length in enumerate(grid.lengths):
                    device = columns(kind, length, suffix)
                    raw = {"i": sweep[device[0]]}
                    raw.update({key: sweep[name] for key, name in zip(OPERATING, device[1:])})
                    for quantity, value in derive(raw, kind, grid.finger_width).items():
                        arrays[f"{kind}.{quantity}"][k, i, j] = value
                    arrays[f"{kind}.cjd2"][k, i, j] = sweep[pair_column(kind, length, suffix)]

    # an operating-point vector that ngspice did not record reads one value along the whole sweep
    for kind in KINDS:
        flat = np.argwhere(np.ptp(arrays[f"{kind}.gm"], axis=-1) == 0)
        if len(flat):
            k, i, j = flat[0]
            raise ToolError(f"{source}: {kind} gm of the {grid.lengths[k]:g} um device in {sweep_file(i, j, suffix)} "
                            "does not vary with vgs, so its vector was not recorded")
    return arrays


def ngspice_version():
    process = subprocess.run([simulate.ngspice(), "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    for line in process.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise ToolError("ngspice -v printed no version")


class LazyArrays(Mapping):
    """The arrays of a table file, each read from the file when it is asked for."""

    def __init__(self, path, names):
        self.path = Path(path)
        self.names = list(names)

    def __getitem__(self, name):
        if name not in self.names:
            raise KeyError(name)
        try:
            with np.load(self.path, allow_pickle=False) as data:
                return data[f"table.{name}"]
        except (OSError, KeyError, ValueError) as error:
            raise ToolError(f"{self.path} cannot be read again: {error}") from None

    def many(self, names):
        """Several arrays of one reading of the file."""
        missing = [name for name in names if name not in self.names]
        if missing:
            raise KeyError(missing[0])
        try:
            with np.load(self.path, allow_pickle=False) as data:
                return [data[f"table.{name}"] for name in names]
        except (OSError, KeyError, ValueError) as error:
            raise ToolError(f"{self.path} cannot be read again: {error}") from None

    def __iter__(self):
        return iter(self.names)

    def __len__(self):
        return len(self.names)


@dataclass
class Table:
    """gm/ID tables of one corner; pfet voltages are magnitudes (source to gate, drain and bulk)."""
    grid: Grid
    arrays: dict
    provenance: dict = field(default_factory=dict)

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        grid = {"lengths": np.array(self.grid.lengths), "vds": np.array(self.grid.vds),
                "vsb": np.array(self.grid.vsb), "vgs": self.grid.vgs,
                "finger_width": np.array(self.grid.finger_width)}
        np.savez(path, provenance=np.array(json.dumps(self.provenance, sort_keys=True)), **grid,
                 **{f"table.{key}": value for key, value in self.arrays.items()})

    @classmethod
    def load(cls, path, lazy=False):
        """The table of a file; a lazy table reads each array from the file when asked and keeps none, for a
        process that keeps only the slices it uses."""
        path = Path(path)
        if not path.is_file():
            raise ToolError(f"no table {path}; run neetrip characterise first")
        try:
            with np.load(path, allow_pickle=False) as data:
                vgs = data["vgs"]
                step = float(vgs[1] - vgs[0])
                grid = Grid(tuple(float(v) for v in data["lengths"]), tuple(float(v) for v in data["vds"]),
                            tuple(float(v) for v in data["vsb"]), float(vgs[-1]), round(step, 9),
                            float(data["finger_width"]))
                names = [key[len("table."):] for key in data.files if key.startswith("table.")]
                arrays = LazyArrays(path, names) if lazy else {name: data[f"table.{name}"] for name in names}
                provenance = json.loads(str(data["provenance"]))
        except (OSError, KeyError, ValueError, IndexError) as error:
            raise ToolError(f"{path} is not a neetrip table: {error}") from None
        expected = {f"{kind}.{quantity}" for kind in KINDS for quantity in QUANTITIES}
        if set(arrays) != expected:
            missing, unknown = sorted(expected - set(arrays)), sorted(set(arrays) - expected)
            raise ToolError(f"{path} lacks {', '.join(missing[:3]) or 'nothing'} and holds unknown "
                            f"{', '.join(unknown[:3]) or 'nothing'}")
        return cls(grid, arrays, provenance)

    def _axis(self, name, values, value):
        # the axes are kept as float lists, because numpy's scalar calls cost most of a sizing search
        axes = self.__dict__.setdefault("_axes", {})
        points = axes.get(name)
        if points is None:
            points = axes[name] = [float(point) for point in (values() if callable(values) else values)]
        if not points[0] - 1e-9 <= value <= points[-1] + 1e-9:
            raise GridError(f"{name} = {value:g} lies outside the grid, {points[0]:g} to {points[-1]:g}")
        index = min(max(bisect.bisect_right(points, value) - 1, 0), len(points) - 2)
        weight = (value - points[index]) / (points[index + 1] - points[index])
        return index, float(min(max(weight, 0.0), 1.0))

    def along_vds(self, kind, quantity, length, vsb, vgs, clamp=False):
        """One quantity at every vds of the grid, interpolated linearly in length, vsb and vgs.

        With clamp, a vsb or vgs beyond the grid reads the grid's edge instead of being refused.
        """
        if kind not in KINDS:
            raise GridError(f"no device type {kind!r}; the tables hold {', '.join(KINDS)}")
        if quantity not in QUANTITIES:
            raise GridError(f"no quantity {quantity!r}; the tables hold {', '.join(QUANTITIES)}")
        if clamp:
            vsb = min(max(vsb, self.grid.vsb[0]), self.grid.vsb[-1])
            vgs = min(max(vgs, 0.0), self.grid.vgs_stop)
        k, fk = self._axis("length", self.grid.lengths, length)
        j, fj = self._axis("vsb", self.grid.vsb, vsb)
        v, fv = self._axis("vgs", lambda: self.grid.vgs, vgs)
        array = self.arrays[f"{kind}.{quantity}"]
        total = np.zeros(len(self.grid.vds))
        for dk, wk in ((0, 1.0 - fk), (1, fk)):
            for dj, wj in ((0, 1.0 - fj), (1, fj)):
                for dv, wv in ((0, 1.0 - fv), (1, fv)):
                    weight = wk * wj * wv
                    if weight:
                        total += weight * array[k + dk, :, j + dj, v + dv]
        return total

    def current(self, kind, length, vgs, vds, vsb=0.0, clamp=False):
        """Drain current and its slope in vds, for vds from zero to the top of the grid.

        Between grid points in vds the current is a cubic Hermite curve through the table's current and
        gds, because the 0.1 to 0.45 V step is too coarse for a straight line in triode. Below the first
        point it is the parabola through the origin with the same current and slope there.
        """
        vds_grid = np.asarray(self.grid.vds)
        if clamp:
            vds = min(max(vds, 0.0), vds_grid[-1])
        if not -1e-12 <= vds <= vds_grid[-1] + 1e-9:
            raise GridError(f"vds = {vds:g} lies outside 0 to {vds_grid[-1]:g}")
        currents = self.along_vds(kind, "id", length, vsb, vgs, clamp)
        slopes = self.along_vds(kind, "gds", length, vsb, vgs, clamp)
        if vds <= vds_grid[0]:
            first, current, slope = vds_grid[0], currents[0], slopes[0]
            square = (slope * first - current) / first ** 2
            linear = slope - 2 * square * first
            return linear * vds + square * vds ** 2, linear + 2 * square * vds
        points = self.__dict__.setdefault("_axes", {}).get("vds") or [float(point) for point in vds_grid]
        index = min(max(bisect.bisect_right(points, vds) - 1, 0), len(points) - 2)
        span = vds_grid[index + 1] - vds_grid[index]
        t = (vds - vds_grid[index]) / span
        low, high = currents[index], currents[index + 1]
        low_slope, high_slope = slopes[index] * span, slopes[index + 1] * span
        value = ((2 * t ** 3 - 3 * t ** 2 + 1) * low + (t ** 3 - 2 * t ** 2 + t) * low_slope
                 + (-2 * t ** 3 + 3 * t ** 2) * high + (t ** 3 - t ** 2) * high_slope)
        slope = ((6 * t ** 2 - 6 * t) * low + (3 * t ** 2 - 4 * t + 1) * low_slope
                 + (-6 * t ** 2 + 6 * t) * high + (3 * t ** 2 - 2 * t) * high_slope) / span
        return float(value), float(slope)

    def _curve(self, kind, quantity, k, i, j):
        if quantity == "vgs":
            return self.grid.vgs
        return self.arrays[f"{kind}.{quantity}"][k, i, j]

    def lookup(self, kind, quantity, length, vds, vsb=0.0, vgs=None, gm_id=None):
        """A quantity at a gate voltage or a gm/ID, interpolated linearly in length, vds, vsb and vgs.

        At a given gm/ID each curve is read on its strong-inversion side (see strong_side), where
        gm/ID falls as vgs rises, and a gm/ID beyond that side is refused.
        """
        if kind not in KINDS:
            raise GridError(f"no device type {kind!r}; the tables hold {', '.join(KINDS)}")
        if quantity not in QUANTITIES and quantity != "vgs":
            raise GridError(f"no quantity {quantity!r}; the tables hold {', '.join(QUANTITIES + ('vgs',))}")
        if (vgs is None) == (gm_id is None):
            raise GridError("give exactly one of vgs and gm_id")
        axes = [self._axis("length", self.grid.lengths, length), self._axis("vds", self.grid.vds, vds),
                self._axis("vsb", self.grid.vsb, vsb)]
        if vgs is not None:
            point = self._axis("vgs", lambda: self.grid.vgs, vgs)
        total = 0.0
        for corner in range(8):
            indices, weight = [], 1.0
            for bit, (index, fraction) in enumerate(axes):
                upper = (corner >> bit) & 1
                indices.append(index + upper)
                weight *= fraction if upper else 1.0 - fraction
            if weight == 0.0:
                continue
            curve = self._curve(kind, quantity, *indices)
            if vgs is not None:
                index, fraction = point
                value = curve[index] * (1.0 - fraction) + curve[index + 1] * fraction
            else:
                value = self._at_gm_id(kind, curve, indices, gm_id)
            total += weight * value
        return float(total)

    def _at_gm_id(self, kind, curve, indices, gm_id):
        ratio = self.arrays[f"{kind}.gm_id"][tuple(indices)]
        start = strong_side(ratio)
        branch = ratio[start:]
        if len(branch) < 2:
            raise GridError(f"{kind} gm/ID has no falling strong-inversion side at length index {indices[0]}, "
                            f"vds index {indices[1]}, vsb index {indices[2]}")
        if not branch[-1] - 1e-12 <= gm_id <= branch[0] + 1e-12:
            raise GridError(f"gm/ID = {gm_id:g} /V lies outside {branch[-1]:.3g} to {branch[0]:.3g} /V, the "
                            "strong-inversion side of this length, vds and vsb; look it up by vgs instead")
        return float(np.interp(gm_id, branch[::-1], curve[start:][::-1]))


def strong_side(ratio):
    """Index where gm/ID, read down from the top of the vgs sweep, stops rising.

    The kit's pfet has a second hump in gm/ID below its weak-inversion peak, so a gm/ID there names two
    gate voltages. Only the side between the top of the sweep and the first maximum below it is unique.
    """
    ratio = np.asarray(ratio, dtype=float)
    rising = np.diff(ratio) < 0
    index = len(ratio) - 1
    while index > 0 and rising[index - 1]:
        index -= 1
    return index


def check_grid(grid):
    circuit.check_size("the unit device", {"w": grid.finger_width, "l": min(grid.lengths), "nf": 1})
    for name in ("lengths", "vds", "vsb"):
        values = getattr(grid, name)
        if len(values) < 2 or list(values) != sorted(set(values)):
            raise GridError(f"the {name} of the grid must rise and hold at least two points")
    if grid.vgs_step <= 0 or grid.vgs_stop <= grid.vgs_step:
        raise GridError("the vgs sweep of the grid is empty")


def save_table(result, corner, grid, path, version, section=None, suffix=""):
    arrays = collect(result.folder, grid, corner.name, suffix)
    provenance = {"corner": corner.name, "section": section or corner.process, "temp": corner.temp,
                  "models": str(simulate.kit_library()), "simulator": version,
                  "finger_width_um": grid.finger_width, "units": UNITS,
                  "generator": "neetrip characterise",
                  "voltages": "vgs, vds and vsb; magnitudes for the pfet"}
    Table(grid, arrays, provenance).save(path)
    return path


def run(corners, work, out, grid=Grid(), executor=None, workers=None, progress=print, section=None):
    """One ngspice run per corner, side by side; returns the table paths in the order of the corners."""
    check_grid(grid)
    work, out = Path(work), Path(out)
    jobs = [simulate.Job(corner.name, work / corner.name, render(corner, grid, section=section))
            for corner in corners]
    version = ngspice_version()
    results = simulate.run_all(jobs, executor=executor, workers=workers, progress=progress)
    return [save_table(result, corner, grid, out / f"{corner.name}.npz", version, section)
            for corner, result in zip(corners, results)]


def run_widths(corners, work, root, widths, grid=Grid(), executor=None, workers=None, progress=print):
    """One ngspice run per corner for every finger width, so that the models load once a corner.

    The tables are written where table_path puts them under root; returns them by corner name and width.
    """
    chosen = width_grids(grid, widths)
    for each, _ in chosen:
        check_grid(each)
    work = Path(work)
    jobs = [simulate.Job(corner.name, work / corner.name, render(corner, grid, widths=widths)) for corner in corners]
    version = ngspice_version()
    results = simulate.run_all(jobs, executor=executor, workers=workers, progress=progress)
    paths = {}
    for corner, result in zip(corners, results):
        for each, suffix in chosen:
            path = table_path(root, corner.name, each.finger_width)
            paths[(corner.name, each.finger_width)] = save_table(result, corner, each, path, version, suffix=suffix)
    return paths


def timed_run(corners, work, out, grid=Grid(), executor=None, workers=None, progress=print):
    """run() with the wall time and the CPU time of the ngspice processes it waited for."""
    start_wall = time.perf_counter()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    paths = run(corners, work, out, grid, executor=executor, workers=workers, progress=progress)
    end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end_cpu.ru_utime - start_cpu.ru_utime) + (end_cpu.ru_stime - start_cpu.ru_stime)
    return paths, time.perf_counter() - start_wall, cpu


def plot(table, folder, vds=0.9, vsb=0.0):
    """gm/ID against current density, transit frequency and intrinsic gain for each length, as PNG files."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = table.provenance.get("corner", "table")
    i = table.grid.vds.index(vds)
    j = table.grid.vsb.index(vsb)
    figures = [("gm_id_density", "id_w", "current density (A/um)", "log"),
               ("transit_frequency", "ft", "transit frequency (GHz)", "linear"),
               ("intrinsic_gain", "gain", "intrinsic gain gm/gds", "log")]
    paths = []
    for name, quantity, label, scale in figures:
        figure, axes = pyplot.subplots(1, 2, figsize=(10, 4), sharey=quantity == "id_w")
        for axis, kind in zip(axes, KINDS):
            for k, length in enumerate(table.grid.lengths):
                ratio = table.arrays[f"{kind}.gm_id"][k, i, j]
                value = table.arrays[f"{kind}.{quantity}"][k, i, j]
                keep = np.isfinite(ratio) & (ratio > 0)
                if quantity != "id_w":
                    # below the gm/ID peak the leakage folds the curves back on themselves
                    keep &= np.arange(len(ratio)) >= np.nanargmax(ratio)
                if quantity == "id_w":
                    axis.plot(value[keep], ratio[keep], label=f"L = {length:g} um")
                else:
                    axis.plot(ratio[keep], value[keep] / (1e9 if quantity == "ft" else 1), label=f"L = {length:g} um")
            if quantity == "id_w":
                axis.set_xscale("log")
                axis.set_xlabel(label)
                axis.set_ylabel("gm/ID (1/V)")
            else:
                axis.set_xlabel("gm/ID (1/V)")
                axis.set_ylabel(label)
                axis.set_yscale(scale)
            axis.set_title(f"{kind}_01v8, {corner}, |vds| = {vds:g} V, |vsb| = {vsb:g} V, "
                           f"{table.grid.finger_width:g} um finger", fontsize=9)
            axis.grid(True, which="both", alpha=0.3)
            axis.legend(fontsize=7)
        figure.tight_layout()
        path = folder / f"{corner}_{name}.png"
        figure.savefig(path, dpi=110)
        pyplot.close(figure)
        paths.append(path)
    return paths
