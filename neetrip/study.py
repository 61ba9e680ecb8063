"""Schematic runs of the detector away from the sign-off's conditions: other common modes and mismatch."""

from dataclasses import dataclass, field
from pathlib import Path

from . import benches, circuit, edges, load, simulate
from .errors import ToolError

START = 0.2e-9
STEP = 5e-12
AMPLITUDES_MV = (40, 70, 120, 220)

# trip search: its span either side of vth, and its grids as multiples of the coarse and of the fine step
SPAN = 0.1
COARSE_GRIDS = (20, 5, 1)
FINE_GRIDS = (5, 1)


def transient(name, amplitude, frequency, cycles, toggle=False):
    """The study runs each case half a cycle longer than the sign-off's testbench, and each toggle case 3 ns longer as well."""
    return benches.Transient(name, amplitude, frequency, cycles, START + cycles / frequency + 3e-9, toggle)


@dataclass
class Point:
    corner: str
    vcm: float
    seed: object
    figures: dict = field(default_factory=dict)
    trip_target: object = None


def transients(spec, overdrives_mv=None, frequencies_mhz=None):
    """Delay transients (three cycles at the frequencies named in the conditions) and the toggle transients."""
    conditions = spec.conditions
    vth_step = conditions.threshold_above_common_mode_mv * 1e-3
    overdrives = overdrives_mv or conditions.overdrives_mv
    frequencies = frequencies_mhz or conditions.frequencies_mhz
    cases = []
    for overdrive in overdrives:
        for frequency in frequencies:
            cycles = 3 if frequency in conditions.delay.third_cycle_mhz else 1
            cases.append(transient(f"delay_{overdrive:g}mv_{frequency:g}mhz", vth_step + overdrive * 1e-3,
                                   frequency * 1e6, cycles))
    toggle = conditions.toggle
    for frequency in toggle.frequencies_mhz:
        cases.append(transient(f"toggle_{frequency:g}mhz", vth_step + toggle.past_threshold_mv * 1e-3,
                               frequency * 1e6, toggle.settle_periods + toggle.periods + 1, toggle=True))
    return cases


def trip_sweeps(offset_sweep, vth):
    """The rising and falling trip searches, each a list of grids from the widest step down to the fine one.

    In the kit's HSPICE mode every DC point is solved from a fresh operating point, so the value at a point does not
    depend on the points swept before it. Each grid after the first covers only the bracket of the crossing found on
    the grid before, on points of a full sweep at its own step, so the coarse crossing and the fine window are those
    of a full coarse sweep.
    """
    coarse = offset_sweep.coarse_step_mv * 1e-3
    fine = offset_sweep.fine_step_mv * 1e-3
    wide = coarse * COARSE_GRIDS[0]
    if abs(2 * SPAN / wide - round(2 * SPAN / wide)) > 1e-9:
        raise ToolError(f"the trip search's {wide * 1e3:g} mV grid does not divide its {2 * SPAN * 1e3:g} mV span")
    sweeps = []
    for name, start, sign in (("rising", vth - SPAN, 1), ("falling", vth + SPAN, -1)):
        levels = [{"name": f"{name}_{index}", "step": f"{sign * coarse * factor:g}", "origin": None}
                  for index, factor in enumerate(COARSE_GRIDS)]
        levels[-1]["name"] = f"coarse_{name}"
        fine_levels = [{"name": f"{name}_{len(levels) + index}", "step": f"{sign * fine * factor:g}", "origin": None}
                       for index, factor in enumerate(FINE_GRIDS)]
        fine_levels[0]["origin"] = f"coarse_{name} {'-' if sign > 0 else '+'} {coarse:g}"
        fine_levels[-1]["name"] = f"trip_{name}"
        sweeps.append({"name": name, "start": f"{start:.4f}", "stop": f"{start + sign * 2 * SPAN:.4f}",
                       "levels": levels + fine_levels})
    return sweeps


def render(spec, corner, netlist, vcm, seed, cases, title, source_shift=0.0):
    """source_shift moves the threshold source alone, while delays and the sweeps keep vth as their reference."""
    conditions = spec.conditions
    vth = vcm + conditions.threshold_above_common_mode_mv * 1e-3
    static = []
    for offset_mv in conditions.static_current.vin_from_vth_mv:
        side = "below" if offset_mv < 0 else "above"
        static.append({"name": f"i_{side}_{abs(offset_mv):g}mv", "vin": f"{vth + offset_mv * 1e-3:.6f}"})
    sweeps = trip_sweeps(conditions.offset_sweep, vth)
    section = corner.process + ("_mm" if seed is not None else "")
    return simulate.TEMPLATES.get_template("detector_schematic.sp.j2").render(
        title=title, library=simulate.kit_library(), section=section, seed=seed, temp=corner.temp,
        vdd=corner.vdd, netlist=Path(netlist).resolve(), vth=f"{vth:.6f}", vth_source=f"{vth + source_shift:.6f}", vcm=f"{vcm:.4f}", start=f"{START:g}",
        load=load.spice_lines(load.ladder(spec.load)), static=static, sweeps=sweeps, half=corner.vdd / 2,
        transients=[{"name": case.name, "amplitude": f"{case.amplitude:.4f}", "frequency": f"{case.frequency:g}",
                     "stop": f"{case.stop:.4g}"} for case in cases],
        step=f"{STEP:g}")


def measure(spec, corner, point, result, cases):
    vth = point.vcm + spec.conditions.threshold_above_common_mode_mv * 1e-3
    vdd = corner.vdd
    figures = dict(result.figures)
    trip = (figures.pop("trip_rising") + figures.pop("trip_falling")) / 2
    figures["offset_mv"] = (trip - vth) * 1e3
    delays_20mv, every_delay, flags = [], [], []
    for case in cases:
        wave = edges.read_wrdata(result.folder / f"{case.name}.txt", ["v(vin)", "v(load)"])
        if case.toggle:
            figures[case.name] = edges.toggles(wave["time"], wave["v(vin)"], wave["v(load)"], vth, vdd,
                                               spec.conditions.toggle.periods)
            continue
        delays = edges.transient_delays(wave["time"], wave["v(vin)"], wave["v(load)"], vth, vdd, case.cycles,
                                        window=spec.conditions.delay.window_ns * 1e-9)
        judged = delays.judged(case.cycles)
        figures[case.name + "_ns"] = max(judged) * 1e9
        every_delay += judged
        flags.append(delays.flag)
        if case.name.startswith("delay_20mv"):
            delays_20mv += judged
    figures["delay_20mv_ns"] = max(delays_20mv) * 1e9
    figures["dispersion_ps"] = edges.dispersion(every_delay) * 1e12
    figures["flagged"] = int(any(flags))
    figures["static_current_ma"] = max(value for name, value in figures.items() if name.startswith("i_"))
    point.figures = figures
    return point


def run(spec, sizes_path, corners, vcms, seeds, folder, cases=None, executor=None, workers=None, trip_at_mv=None):
    """One ngspice run per corner, common mode and seed (None for no mismatch).

    With trip_at_mv, a second run per point moves the threshold source so that the trip point found
    in the first lies trip_at_mv above vth, which shows the delay of a part whose offset sits there.
    """
    _, devices = circuit.load_sizes(sizes_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{circuit.CELL}.spice"
    netlist.write_text(circuit.write_netlist(sizes_path, devices, generator="neetrip study"))
    cases = cases or transients(spec)
    by_name = {corner.name: corner for corner in corners}

    def simulate_points(points, shifts):
        jobs = []
        for point, shift in zip(points, shifts):
            tag = f"{point.corner}_cm{round(point.vcm * 1000)}" + ("" if point.seed is None else f"_seed{point.seed}")
            if point.trip_target is not None:
                tag += f"_trip{point.trip_target:+g}mv"
            title = f"detector on the schematic, {tag}, written by neetrip study"
            deck = render(spec, by_name[point.corner], netlist, point.vcm, point.seed, cases, title, source_shift=shift)
            jobs.append(simulate.Job(tag, folder / tag, deck))
        results = simulate.run_all(jobs, executor=executor, workers=workers)
        return [measure(spec, by_name[point.corner], point, result, cases) for point, result in zip(points, results)]

    points = [Point(corner.name, vcm, seed) for corner in corners for vcm in vcms for seed in seeds]
    points = simulate_points(points, [0.0] * len(points))
    if trip_at_mv is None:
        return points

    # the trip point moves with the threshold source, so the offset of the first run is subtracted
    moved = [Point(point.corner, point.vcm, point.seed, trip_target=trip_at_mv) for point in points]
    moved = simulate_points(moved, [(trip_at_mv - point.figures["offset_mv"]) * 1e-3 for point in points])
    return [row for pair in zip(points, moved) for row in pair]


COLUMNS = [
    ("corner", "corner", "{}"),
    ("vcm", "common mode (V)", "{:.2f}"),
    ("seed", "seed", "{}"),
    ("trip_target", "trip moved to (mV from vth)", "{:+g}"),
    ("delay_20mv_ns", "delay at 20 mV (ns)", "{:.3f}"),
    ("dispersion_ps", "dispersion (ps)", "{:.0f}"),
    ("offset_mv", "trip less vth (mV)", "{:+.2f}"),
    ("i_below_100mv", "current 100 mV below vth (mA)", "{:.3f}"),
    ("i_below_20mv", "current at idle, 20 mV below vth (mA)", "{:.3f}"),
    ("i_above_20mv", "current 20 mV above vth (mA)", "{:.3f}"),
    ("i_above_100mv", "current 100 mV above vth (mA)", "{:.3f}"),
    ("toggle_500mhz", "toggle 500 MHz", "{:.0f}"),
    ("toggle_1000mhz", "toggle 1 GHz", "{:.0f}"),
    ("flagged", "flagged transient", "{:.0f}"),
]


def report(points, command):
    lines = [f"Generated by `{command}` on the schematic netlist. Delays are at the load capacitor, "
             "and a flagged transient reads 3 ns.", ""]
    if any(point.trip_target is not None for point in points):
        lines[0] += (" A row with a trip target comes from a second run of its point, whose threshold source was "
                     "moved so that the trip point lies there, and the trip column shows where it landed.")
    lines.append("| " + " | ".join(title for _, title, _ in COLUMNS) + " |")
    lines.append("|" + "---|" * len(COLUMNS))
    for point in points:
        cells = []
        for key, _, form in COLUMNS:
            value = getattr(point, key) if key in ("corner", "vcm", "seed", "trip_target") else point.figures[key]
            cells.append("none" if value is None else form.format(value))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
