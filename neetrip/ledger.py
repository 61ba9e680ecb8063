"""CPU seconds of the ngspice runs that NEETRIP_RUN_LEDGER recorded, summed by kind of run."""

import argparse
from pathlib import Path
import re
import sys

from .errors import MeasureError

CORNER = re.compile(r"(^|_)(tt|ss|ff|sf|fs)_n?\d+c(?=_|$)")
SEED = re.compile(r"_?seed\d+$")
CASE = re.compile(r"delay_\d+mv_\d+[mg]hz")


def group(name, folder):
    """The folder the run lies in, without its number, and the run's name without corner, seed or case."""
    kind = SEED.sub("", CASE.sub("delay", CORNER.sub(r"\1", name)))
    kind = re.sub(r"\d+$", "", re.sub("_+", "_", kind)).strip("_") or "corner"
    place = re.sub(r"[\d.]+$", "", Path(folder).parent.name) or "."
    return f"{place}/{kind}"


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("\t")
        if len(fields) != 3:
            raise MeasureError(f"{path}, line {number}: {len(fields)} fields, 3 are needed")
        name, cpu, folder = fields
        try:
            seconds = float(cpu)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: CPU seconds {cpu!r} is not a number") from None
        if not name or not folder or not seconds >= 0:
            raise MeasureError(f"{path}, line {number}: a name, a folder and CPU seconds of at least 0 are needed")
        rows.append((name, seconds, folder))
    if not rows:
        raise MeasureError(f"{path}: no run recorded")
    return rows


def summary(rows):
    """(group, runs, CPU seconds), the largest first and groups of equal cost by name."""
    totals = {}
    for name, seconds, folder in rows:
        runs, cpu = totals.get(group(name, folder), (0, 0.0))
        totals[group(name, folder)] = (runs + 1, cpu + seconds)
    return sorted(((key, runs, cpu) for key, (runs, cpu) in totals.items()), key=lambda item: (-item[2], item[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m neetrip.ledger", description=__doc__)
    parser.add_argument("ledger")
    args = parser.parse_args(argv)
    try:
        rows = summary(read(args.ledger))
    except MeasureError as error:
        print(f"ledger: {error}", file=sys.stderr)
        return 1
    print(f"{'runs of':<44} {'runs':>5} {'CPU s':>9}")
    for key, runs, cpu in rows:
        print(f"{key:<44} {runs:5d} {cpu:9.1f}")
    print(f"{'all':<44} {sum(runs for _, runs, _ in rows):5d} {sum(cpu for _, _, cpu in rows):9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
