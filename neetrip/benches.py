"""Short sign-off benches of the threshold detector, rendered from the specification's conditions."""

from dataclasses import dataclass
import math
from pathlib import Path

from . import load, simulate

START = 0.2e-9
STEP = 5e-12
# the internal step of a delay transient may reach three print steps, which moved the delays at tt_27c
# by 0.6 to 1.8 ps and cut the deck's time by about a fifth
TRANSIENT_MAX = 15e-12
# The transients damp the trapezoidal rule slightly and let the truncation error, not the ringing of the
# load's lumped ladder, set the step, which nearly halves their Newton iterations and moves no delay by more
# than a few picoseconds. Their operating points go straight to source stepping when Newton fails, because at
# -40 C dynamic and true gmin stepping took about twice as many iterations to the same solution. The trip
# searches keep ngspice's own order, because source stepping failed at some of their operating points at
# sf_n40c and left them to the transient fallback.
TRANSIENT_OPTIONS = "xmu=0.45 trtol=40 gminsteps=0"
NAMES = ("detector", "offset")

# The trip point is found on a staircase of settled input levels run as a transient, because at the cold
# corners a DC sweep of the extracted cell failed Newton at nearly every point and fell back on gmin and
# source stepping. Each search stops at the end of the first level at which out crosses vdd/2 and stays
# across it, and a trip point outside the coarse span prints the flag value.
SPAN = 0.03
REST = 5e-9
HOLD = 5e-9
EDGE = 0.5e-9
FLAG_MV = 1000.0

@dataclass(frozen=True)
class Transient:
    name: str
    amplitude: float
    frequency: float
    cycles: int
    stop: float
    toggle: bool = False


def frequency_name(mhz):
    return f"{mhz / 1000:g}ghz" if mhz >= 1000 else f"{mhz:g}mhz"


def transients(spec):
    """Delay cases run half a cycle past the last judged rise plus the search window, so that the last
    fall is seen; toggle cases stop half a period after the rising crossing that closes the last period."""
    conditions = spec.conditions
    step = conditions.threshold_above_common_mode_mv * 1e-3
    window = conditions.delay.window_ns * 1e-9
    cases = []
    for overdrive in conditions.overdrives_mv:
        for mhz in conditions.frequencies_mhz:
            cycles = 3 if mhz in conditions.delay.third_cycle_mhz else 1
            frequency = mhz * 1e6
            cases.append(Transient(f"delay_{overdrive:g}mv_{frequency_name(mhz)}", step + overdrive * 1e-3,
                                   frequency, cycles, START + (cycles - 0.5) / frequency + window))
    toggle = conditions.toggle
    for mhz in toggle.frequencies_mhz:
        frequency = mhz * 1e6
        cycles = toggle.settle_periods + toggle.periods + 1
        cases.append(Transient(f"toggle_{frequency_name(mhz)}", step + toggle.past_threshold_mv * 1e-3,
                               frequency, cycles, START + (cycles - 0.5) / frequency, toggle=True))
    return cases


def stop_text(case):
    """The stop time rounded up to a whole picosecond."""
    return f"{math.ceil(round(case.stop / 1e-12, 6)) * 1e-12:.12g}"


def threshold(spec):
    conditions = spec.conditions
    vcm = conditions.input.common_mode_v
    return vcm, vcm + conditions.threshold_above_common_mode_mv * 1e-3


def staircase(spec):
    """Unit staircase: level k is reached EDGE after REST + (k - 1) HOLD and held to REST + k HOLD.

    The steps are a smooth function of time in a B source, because the corners of a PWL source are
    breakpoints that cut the time step at every level, which tripled the cost of a staircase."""
    sweep = spec.conditions.offset_sweep
    coarse_levels = round(2 * SPAN * 1e3 / sweep.coarse_step_mv)
    fine_levels = round(2 * sweep.coarse_step_mv / sweep.fine_step_mv)
    steps = f"(time - {REST:g}) / {HOLD:g}"
    rise = f"min(1, ({steps} - floor({steps})) / {EDGE / HOLD:g})"
    return {
        "source": f"time < {REST:g} ? 0 : floor({steps}) + {rise} * {rise} * (3 - 2 * {rise})",
        "rest": f"{REST:g}", "hold": f"{HOLD:g}", "guard": "1e-12", "print": f"{HOLD / 10:g}", "tmax": f"{HOLD / 2:g}",
        "coarse_levels": coarse_levels, "fine_levels": fine_levels,
    }


def sweeps(spec):
    """A flag of +1 says that the trip point lies above a search's span and -1 below it, read from the side
    on which the search ran off."""
    _, vth = threshold(spec)
    coarse = spec.conditions.offset_sweep.coarse_step_mv * 1e-3
    fine = spec.conditions.offset_sweep.fine_step_mv * 1e-3
    stair = staircase(spec)
    coarse_stop = f"{REST + stair['coarse_levels'] * HOLD:g}"
    fine_stop = f"{REST + stair['fine_levels'] * HOLD:g}"
    return [
        {"name": "rising", "start": f"{vth - SPAN:.4f}", "coarse": f"{coarse:g}", "fine": f"{fine:g}",
         "fine_shift": f"- {coarse:g}", "coarse_stop": coarse_stop, "fine_stop": fine_stop,
         "past": "gt", "short": "lt", "held": "ge", "edge": "rise", "below_span": -1, "beyond_span": 1},
        {"name": "falling", "start": f"{vth + SPAN:.4f}", "coarse": f"{-coarse:g}", "fine": f"{-fine:g}",
         "fine_shift": f"+ {coarse:g}", "coarse_stop": coarse_stop, "fine_stop": fine_stop,
         "past": "lt", "short": "gt", "held": "le", "edge": "fall", "below_span": 1, "beyond_span": -1},
    ]


def static_points(spec):
    _, vth = threshold(spec)
    points = []
    for offset_mv in spec.conditions.static_current.vin_from_vth_mv:
        side = "below" if offset_mv < 0 else "above"
        points.append({"name": f"current_{side}_{abs(offset_mv):g}mv_ma", "vin": f"{vth + offset_mv * 1e-3:.6f}"})
    return points


def runs(cases):
    """One transient for each stimulus, run to the latest stop of its cases, each case written to its own file.

    The 50 mV delay case at 1 GHz and the 1 GHz toggle case are the same sine from rest, so the toggle's longer
    transient serves both; every edge that the delay case judges lies well before its own stop, where the
    longer run's time steps are still the same."""
    merged = {}
    for case in cases:
        key = (f"{case.amplitude:.4f}", f"{case.frequency:g}")
        run = merged.setdefault(key, {"amplitude": key[0], "frequency": key[1], "stop": case, "names": []})
        if case.stop > run["stop"].stop:
            run["stop"] = case
        run["names"].append(case.name)
    return [dict(run, stop=stop_text(run["stop"])) for run in merged.values()]


def render(spec, name):
    if name not in NAMES:
        raise ValueError(f"benches: no bench named {name!r}, the benches are {', '.join(NAMES)}")
    vcm, vth = threshold(spec)
    cases = transients(spec)
    common = {
        "title": f"{name} bench of {spec.cell}, short form, generated by neetrip benches from {spec.source}, do not edit",
        "vcm": f"{vcm:.4f}", "vth": f"{vth:.6f}", "half": f"{spec.vdd / 2:g}", "sweeps": sweeps(spec),
        "stair": staircase(spec), "start": f"{START:g}", "first_frequency": f"{cases[0].frequency:g}",
        "flag_mv": f"{FLAG_MV:g}",
    }
    if name == "offset":
        return simulate.TEMPLATES.get_template("offset.sp.j2").render(**common)
    return simulate.TEMPLATES.get_template("detector.sp.j2").render(
        **common, step=f"{STEP:g}", transient_max=f"{TRANSIENT_MAX:g}", transient_options=TRANSIENT_OPTIONS, static=static_points(spec), first_amplitude=f"{cases[0].amplitude:.4f}",
        load=load.spice_lines(load.ladder(spec.load)),
        runs=runs(cases))


def write(spec, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in NAMES:
        path = folder / f"{name}.sp"
        path.write_text(render(spec, name))
        paths.append(path)
    return paths
