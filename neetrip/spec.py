"""The block's specification file and its agreement with the locked sign-off limits."""

from dataclasses import dataclass
import math
from pathlib import Path
import tomllib

import yaml

from .circuit import CELL, PORTS

KIND = "analog"
KIT = "sky130"
PDK = "sky130A"
DIRECTIONS = ("input", "output", "supply")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85)
MIN_SECTIONS = 4

ROWS = (
    "delay_20mv",
    "dispersion",
    "offset_sigma",
    "supply_current",
    "toggle_500mhz",
    "area",
    "dispersion_233ps",
    "range_error",
    "toggle_1ghz",
    "energy_per_decision",
    "systematic_offset",
)


def corner_name(process, temp):
    sign = "n" if temp < 0 else ""
    return f"{process}_{sign}{abs(temp):g}c"


CORNERS = tuple(corner_name(process, temp) for process in PROCESSES for temp in TEMPERATURES)


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    function: str


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    stretch: bool
    min: float | None = None
    max: float | None = None
    about: str | None = None
    samples: int | None = None
    statistic: str | None = None
    corners: tuple[str, ...] | None = None
    reason: str | None = None


@dataclass(frozen=True)
class Trace:
    length_mm: float
    permittivity: float
    dielectric_um: float
    width_um: float
    conductivity_s_per_m: float
    sections: int
    skin_depth_ghz: float


@dataclass(frozen=True)
class Load:
    bond_wire_nh: float
    trace: Trace
    switch_input_pf: float


@dataclass(frozen=True)
class Stimulus:
    shape: str
    common_mode_v: float
    start: str
    phase_deg: float


@dataclass(frozen=True)
class Delay:
    window_ns: float
    third_cycle_mhz: tuple[float, ...]


@dataclass(frozen=True)
class OffsetSweep:
    coarse_step_mv: float
    fine_step_mv: float


@dataclass(frozen=True)
class StaticCurrent:
    vin_from_vth_mv: tuple[float, ...]


@dataclass(frozen=True)
class Toggle:
    frequencies_mhz: tuple[float, ...]
    past_threshold_mv: float
    settle_periods: int
    periods: int
    low_fraction: float
    high_fraction: float


@dataclass(frozen=True)
class Conditions:
    input: Stimulus
    common_modes_v: tuple[float, ...]
    threshold_above_common_mode_mv: float
    overdrives_mv: tuple[float, ...]
    frequencies_mhz: tuple[float, ...]
    output_fraction: float
    delay: Delay
    offset_sweep: OffsetSweep
    static_current: StaticCurrent
    toggle: Toggle


@dataclass(frozen=True)
class Spec:
    source: str
    cell: str
    kind: str
    kit: str
    pdk: str
    vdd: float
    ports: tuple[Port, ...]
    rows: tuple[Row, ...]
    corners: tuple[Corner, ...]
    load: Load
    conditions: Conditions

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise KeyError(name)

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KeyError(name)


# record layouts, key to kind
STIMULUS = (Stimulus, {"shape": "text", "common_mode_v": "positive", "start": "text", "phase_deg": "number"})
TRACE = (Trace, {
    "length_mm": "positive",
    "permittivity": "positive",
    "dielectric_um": "positive",
    "width_um": "positive",
    "conductivity_s_per_m": "positive",
    "sections": "count",
    "skin_depth_ghz": "positive",
})
LOAD = (Load, {"bond_wire_nh": "positive", "trace": TRACE, "switch_input_pf": "positive"})
CONDITIONS = (Conditions, {
    "input": STIMULUS,
    "common_modes_v": "positives",
    "threshold_above_common_mode_mv": "number",
    "overdrives_mv": "positives",
    "frequencies_mhz": "positives",
    "output_fraction": "fraction",
    "delay": (Delay, {"window_ns": "positive", "third_cycle_mhz": "positives"}),
    "offset_sweep": (OffsetSweep, {"coarse_step_mv": "positive", "fine_step_mv": "positive"}),
    "static_current": (StaticCurrent, {"vin_from_vth_mv": "numbers"}),
    "toggle": (Toggle, {
        "frequencies_mhz": "positives",
        "past_threshold_mv": "positive",
        "settle_periods": "count",
        "periods": "count",
        "low_fraction": "fraction",
        "high_fraction": "fraction",
    }),
})
ROW_KEYS = ("name", "figure", "unit", "stretch", "min", "max", "about", "samples", "statistic", "corners", "reason")
SAMPLED_KEYS = ("samples", "statistic", "corners", "reason")
TOP_KEYS = ("cell", "kind", "kit", "pdk", "vdd", "ports", "rows", "corners", "load", "conditions")


class _Loader(yaml.SafeLoader):
    pass


def _mapping_without_duplicates(loader, node, deep=False):
    seen = []
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in seen:
            raise yaml.constructor.ConstructorError(None, None, f"duplicate key {key!r}", key_node.start_mark)
        seen.append(key)
    return yaml.SafeLoader.construct_mapping(loader, node, deep)


# plain PyYAML keeps the last of two equal keys without a word
_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping_without_duplicates)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _join(field, key):
    return f"{field}.{key}" if field else key


class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, field, problem):
        raise SpecError(f"{self.path}: {field}: {problem}")

    def mapping(self, value, field, required, optional=()):
        if not isinstance(value, dict):
            self.fail(field or "top level", "must be a mapping")
        for key in required:
            if key not in value:
                self.fail(_join(field, key), "missing")
        for key in value:
            if key not in required and key not in optional:
                self.fail(_join(field, str(key)), "unknown key")
        return value

    def read(self, kind, value, field):
        if isinstance(kind, tuple):
            return self.record(kind, value, field)
        if kind == "text":
            if not isinstance(value, str) or not value.strip():
                self.fail(field, "must be a non-empty string")
            return value
        if kind == "flag":
            if not isinstance(value, bool):
                self.fail(field, "must be true or false")
            return value
        if kind == "count":
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                self.fail(field, "must be a whole number of at least 1")
            return value
        if kind in ("numbers", "positives", "texts"):
            if not isinstance(value, list) or not value:
                self.fail(field, "must be a non-empty list")
            single = kind[:-1]
            return tuple(self.read(single, item, f"{field}[{index}]") for index, item in enumerate(value))
        if not _is_number(value):
            self.fail(field, "must be a number")
        if kind == "positive" and value <= 0:
            self.fail(field, "must be above zero")
        if kind == "fraction" and not 0 < value < 1:
            self.fail(field, "must lie between 0 and 1")
        return value

    def record(self, layout, value, field):
        cls, kinds = layout
        self.mapping(value, field, kinds)
        return cls(**{key: self.read(kind, value[key], _join(field, key)) for key, kind in kinds.items()})


def _named(reader, entries, field):
    if not isinstance(entries, list) or not entries:
        reader.fail(field, "must be a non-empty list")
    named = {}
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            reader.fail(f"{field}[{index}]", "must be a mapping with a name")
        if entry["name"] in named:
            reader.fail(f"{field}[{entry['name']}]", "duplicated")
        named[entry["name"]] = entry
    return named


def _check_names(reader, names, expected, field, what):
    for name in names:
        if name not in expected:
            reader.fail(f"{field}[{name}]", f"not a {what} of the project")
    for name in expected:
        if name not in names:
            reader.fail(field, f"{name} is missing")


def _ports(reader, entries):
    named = _named(reader, entries, "ports")
    _check_names(reader, named, PORTS, "ports", "port")
    ports = []
    for name in PORTS:
        field = f"ports[{name}]"
        entry = reader.mapping(named[name], field, ("name", "direction", "function"))
        direction = reader.read("text", entry["direction"], f"{field}.direction")
        if direction not in DIRECTIONS:
            reader.fail(f"{field}.direction", f"must be one of {', '.join(DIRECTIONS)}")
        ports.append(Port(name, direction, reader.read("text", entry["function"], f"{field}.function")))
    return tuple(ports)


def _corners(reader, entries, vdd):
    named = _named(reader, entries, "corners")
    _check_names(reader, named, CORNERS, "corners", "corner")
    corners = []
    for name, entry in named.items():
        field = f"corners[{name}]"
        reader.mapping(entry, field, ("name", "process", "vdd", "temp"))
        process = reader.read("text", entry["process"], f"{field}.process")
        temp = reader.read("number", entry["temp"], f"{field}.temp")
        corner_vdd = reader.read("positive", entry["vdd"], f"{field}.vdd")
        if process not in PROCESSES or corner_name(process, temp) != name:
            reader.fail(field, f"the name does not match process {process} at {temp:g} C")
        if corner_vdd != vdd:
            reader.fail(f"{field}.vdd", f"{corner_vdd:g} V differs from the supply of {vdd:g} V")
        corners.append(Corner(name, process, corner_vdd, temp))
    return tuple(corners)


def _rows(reader, entries):
    named = _named(reader, entries, "rows")
    _check_names(reader, named, ROWS, "rows", "row")
    rows = []
    for name, entry in named.items():
        field = f"rows[{name}]"
        reader.mapping(entry, field, ("name", "figure", "unit", "stretch"), ROW_KEYS)
        bounds = {key: reader.read("number", entry[key], f"{field}.{key}") for key in ("min", "max") if key in entry}
        if not bounds:
            reader.fail(field, "has no bound (min or max)")
        if len(bounds) == 2 and bounds["min"] > bounds["max"]:
            reader.fail(f"{field}.min", "lies above max")
        sampled = [key for key in SAMPLED_KEYS if key in entry]
        if sampled and len(sampled) != len(SAMPLED_KEYS):
            reader.fail(field, "samples, statistic, corners and reason must be given together")
        extra = {}
        if sampled:
            extra["samples"] = reader.read("count", entry["samples"], f"{field}.samples")
            extra["statistic"] = reader.read("text", entry["statistic"], f"{field}.statistic")
            extra["reason"] = reader.read("text", entry["reason"], f"{field}.reason")
            corners = reader.read("texts", entry["corners"], f"{field}.corners")
            for corner in corners:
                if corner not in CORNERS:
                    reader.fail(f"{field}.corners", f"{corner} is not a corner of the project")
            if len(set(corners)) != len(corners):
                reader.fail(f"{field}.corners", "holds a corner twice")
            extra["corners"] = corners
        if "about" in entry:
            extra["about"] = reader.read("text", entry["about"], f"{field}.about")
        rows.append(Row(
            name=name,
            figure=reader.read("text", entry["figure"], f"{field}.figure"),
            unit=reader.read("text", entry["unit"], f"{field}.unit"),
            stretch=reader.read("flag", entry["stretch"], f"{field}.stretch"),
            **bounds,
            **extra,
        ))
    return tuple(rows)


def load_spec(path):
    path = Path(path)
    reader = _Reader(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror})") from error
    try:
        data = yaml.load(text, Loader=_Loader)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        raise SpecError(f"{path}: not YAML{where}: {getattr(error, 'problem', None) or error}") from error

    reader.mapping(data, "", TOP_KEYS)
    identity = {key: reader.read("text", data[key], key) for key in ("cell", "kind", "kit", "pdk")}
    for key, expected in (("cell", CELL), ("kind", KIND), ("kit", KIT), ("pdk", PDK)):
        if identity[key] != expected:
            reader.fail(key, f"{identity[key]!r} is not {expected!r}, the only {key} the project uses")
    vdd = reader.read("positive", data["vdd"], "vdd")

    load = reader.record(LOAD, data["load"], "load")
    if load.trace.sections < MIN_SECTIONS:
        reader.fail("load.trace.sections", f"must be at least {MIN_SECTIONS}")

    conditions = reader.record(CONDITIONS, data["conditions"], "conditions")
    if conditions.input.common_mode_v not in conditions.common_modes_v:
        reader.fail("conditions.common_modes_v", "must include the common mode of conditions.input")
    if conditions.offset_sweep.fine_step_mv >= conditions.offset_sweep.coarse_step_mv:
        reader.fail("conditions.offset_sweep.fine_step_mv", "must be smaller than the coarse step")
    if conditions.toggle.low_fraction >= conditions.toggle.high_fraction:
        reader.fail("conditions.toggle.low_fraction", "must lie below high_fraction")

    return Spec(
        source=str(path),
        vdd=vdd,
        ports=_ports(reader, data["ports"]),
        rows=_rows(reader, data["rows"]),
        corners=_corners(reader, data["corners"], vdd),
        load=load,
        conditions=conditions,
        **identity,
    )


# limits comparison
LIMIT_TOP_KEYS = ("kind", "kit", "corner", "spec")
LIMIT_ROW_KEYS = ("name", "figure", "unit", "stretch", "min", "max", "samples", "statistic", "corners", "reason", "about")
COMPARED_ROW_KEYS = ("figure", "unit", "min", "max", "stretch", "samples", "statistic", "corners")
COMPARED_CORNER_KEYS = ("process", "vdd", "temp")


def _same(first, second):
    if isinstance(first, bool) or isinstance(second, bool):
        return first is second
    return first == second


def _show(value):
    return "absent" if value is None else repr(value)


def _limit_entries(limits, key, known, problems):
    entries = limits.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        problems.append(f"{key}: not a list of tables in the limits")
        return {}
    named = {}
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str):
            problems.append(f"{key}: an entry of the limits has no name")
            continue
        if name in named:
            problems.append(f"{key}[{name}]: twice in the limits")
        for extra in entry:
            if extra not in known:
                problems.append(f"{key}[{name}].{extra}: a key of the limits that is not compared")
        named[name] = entry
    return named


def _compare_entries(ours, theirs, keys, field, problems, normalise):
    for name in ours:
        if name not in theirs:
            problems.append(f"{field}[{name}]: not in the limits")
    for name in theirs:
        if name not in ours:
            problems.append(f"{field}[{name}]: in the limits, not in the specification")
    for name, values in ours.items():
        if name not in theirs:
            continue
        for key in keys:
            mine = values.get(key)
            locked = normalise(key, theirs[name].get(key))
            if not _same(mine, locked):
                problems.append(f"{field}[{name}].{key}: {_show(mine)} in the specification, {_show(locked)} in the limits")


def _normalise_row_value(key, value):
    if key == "stretch" and value is None:
        return False
    if key == "corners" and isinstance(value, list):
        return tuple(sorted(value))
    return value


def check_against_limits(spec, limits_path):
    path = Path(limits_path)
    try:
        with path.open("rb") as stream:
            limits = tomllib.load(stream)
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML: {error}") from error

    problems = []
    for key in limits:
        if key not in LIMIT_TOP_KEYS:
            problems.append(f"{key}: a key of the limits that is not compared")
    for key in ("kind", "kit"):
        if not _same(getattr(spec, key), limits.get(key)):
            problems.append(f"{key}: {getattr(spec, key)!r} in the specification, {_show(limits.get(key))} in the limits")

    rows = {
        row.name: {
            "figure": row.figure,
            "unit": row.unit,
            "min": row.min,
            "max": row.max,
            "stretch": row.stretch,
            "samples": row.samples,
            "statistic": row.statistic,
            "corners": None if row.corners is None else tuple(sorted(row.corners)),
        }
        for row in spec.rows
    }
    locked_rows = _limit_entries(limits, "spec", LIMIT_ROW_KEYS, problems)
    _compare_entries(rows, locked_rows, COMPARED_ROW_KEYS, "rows", problems, _normalise_row_value)

    corners = {corner.name: {key: getattr(corner, key) for key in COMPARED_CORNER_KEYS} for corner in spec.corners}
    locked_corners = _limit_entries(limits, "corner", ("name",) + COMPARED_CORNER_KEYS, problems)
    _compare_entries(corners, locked_corners, COMPARED_CORNER_KEYS, "corners", problems, lambda key, value: value)

    if problems:
        raise SpecError(f"{spec.source} disagrees with {path}:\n" + "\n".join(f"  {problem}" for problem in problems))
