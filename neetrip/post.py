"""Post script of the detector bench: delay, dispersion, range error, energy and toggle figures.

The sign-off runs it in the project's root after each run of the deck, with the run's folder in
SIGNOFF_DIR and its supply in SIGNOFF_VDD. Every figure is computed before the first is printed,
so an input that is missing or garbled prints no figure at all and exits non-zero.
"""

import argparse
import os
from pathlib import Path
import re
import sys

from . import benches, edges, spec as specification
from .errors import MeasureError

LOG = "run.log"
CURRENTS = ("current_below_100mv_ma", "current_above_100mv_ma")
NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def printed(path, names):
    """The last value the deck printed under each name; a name that is missing or not a number is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error
    found = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"{path}: the deck printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise MeasureError(f"{path}: {name} = {found[name]} is not a number") from None
    return values


def check_levels(spec):
    """The edge measures apply fixed fractions of vdd, so a specification with others is refused."""
    conditions = spec.conditions
    wanted = {"output_fraction": (conditions.output_fraction, 0.5),
              "toggle low_fraction": (conditions.toggle.low_fraction, edges.LOW_FRACTION),
              "toggle high_fraction": (conditions.toggle.high_fraction, edges.HIGH_FRACTION)}
    for name, (given, applied) in wanted.items():
        if abs(given - applied) > 1e-12:
            raise MeasureError(f"the specification's {name} is {given:g}, but the edge measures apply {applied:g}")


def figures(spec, folder, vdd):
    """(name, value) pairs in print order; every delay of a flagged transient reads the window."""
    folder = Path(folder)
    _, vth = benches.threshold(spec)
    window = spec.conditions.delay.window_ns * 1e-9
    currents = printed(folder / LOG, CURRENTS)

    lines, every, twenty, flagged = [], [], [], 0
    for case in benches.transients(spec):
        wave = edges.read_wrdata(folder / f"{case.name}.txt", ["v(vin)", "v(load)"])
        if case.toggle:
            lines.append((case.name, edges.toggles(wave["time"], wave["v(vin)"], wave["v(load)"], vth, vdd,
                                                   spec.conditions.toggle.periods)))
            continue
        result = edges.transient_delays(wave["time"], wave["v(vin)"], wave["v(load)"], vth, vdd, case.cycles,
                                        window=window)
        flagged += result.flag

        # first crossing, and the third cycle where the conditions name it
        for crossing, delay in zip(("first", "third"), result.judged(case.cycles)):
            lines.append((f"{case.name}_{crossing}_ns", delay * 1e9))
            every.append(delay)
            if case.name.startswith("delay_20mv_"):
                twenty.append(delay)
    if not twenty:
        raise MeasureError("the conditions hold no 20 mV overdrive, so delay_20mv_ns has no value")

    spread = edges.dispersion(every)
    lines += [("delay_20mv_ns", delay * 1e9) for delay in twenty]
    lines += [
        ("dispersion_ps", spread * 1e12),
        ("range_error_cm", edges.range_error_cm(spread)),
        ("energy_pj", edges.energy_pj(vdd, [currents[name] * 1e-3 for name in CURRENTS], twenty)),
        ("flagged_transients", flagged),
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m neetrip.post", description=__doc__)
    parser.add_argument("--spec", default="specs/threshold_detector.yaml")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise MeasureError("no run folder: SIGNOFF_DIR is not set and --folder was not given")
        if args.vdd is None:
            raise MeasureError("no supply: SIGNOFF_VDD is not set and --vdd was not given")
        try:
            vdd = float(args.vdd)
        except ValueError:
            raise MeasureError(f"the supply {args.vdd!r} is not a number") from None
        spec = specification.load_spec(args.spec)
        check_levels(spec)
        lines = figures(spec, args.folder, vdd)
    except (MeasureError, specification.SpecError, OSError, ValueError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
