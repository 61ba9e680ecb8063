import argparse
import math
import os
import sys
from pathlib import Path

from . import circuit
from .errors import ToolError


def views(args):
    from . import layout, magic

    sizes_path = Path(args.sizes)
    _, devices = circuit.load_sizes(sizes_path)
    out = Path(args.out)
    gds_dir = Path(args.gds)
    out.mkdir(parents=True, exist_ok=True)
    gds_dir.mkdir(parents=True, exist_ok=True)

    netlist = out / f"{circuit.CELL}.spice"
    netlist.write_text(circuit.write_netlist(sizes_path, devices))

    script = out / f"{circuit.CELL}.tcl"
    gds = gds_dir / f"{circuit.CELL}.gds"
    lef = out / f"{circuit.CELL}.lef"
    script.write_text(layout.layout_script(devices, sizes_path))
    magic.run_script(script, gds=gds, lef=lef, workdir=Path(args.work))
    for path in (netlist, script, gds, lef):
        print(f"wrote {path}")


def write_benches(args):
    from . import benches, spec as specification

    spec = specification.load_spec(args.spec)
    for path in benches.write(spec, args.out):
        print(f"wrote {path}")


def seed_list(text):
    if text in ("", "none"):
        return [None]
    if "-" in text:
        first, last = (int(word) for word in text.split("-"))
        return list(range(first, last + 1))
    return [int(word) for word in text.split(",")]


def chosen_corners(spec, text):
    if text == "all":
        return spec.corners
    return [spec.corner(name) for name in text.split(",")]


def study(args):
    from . import spec as specification, study as runs

    spec = specification.load_spec(args.spec)
    corners = chosen_corners(spec, args.corners)
    vcms = [float(word) for word in args.vcm.split(",")]
    points = runs.run(spec, args.sizes, corners, vcms, seed_list(args.seeds), args.work, workers=args.jobs,
                      trip_at_mv=args.trip_at)
    command = "neetrip " + " ".join(args.words)
    text = runs.report(points, command)
    if args.report:
        Path(args.report).write_text(text)
        print(f"wrote {args.report}")
    print(text)


def named_netlists(words):
    netlists = {}
    for word in words:
        name, _, path = word.partition("=")
        if not name or not path or name in netlists:
            raise ToolError(f"give each netlist once as NAME=PATH, not {word!r}")
        netlists[name] = path
    return netlists


def delays(args):
    from . import delays as runs, spec as specification

    spec = specification.load_spec(args.spec)
    netlists = named_netlists(args.netlist)
    frequencies = [float(word) for word in args.frequencies.split(",")]
    chosen = runs.cases(spec, args.overdrive, frequencies)
    measurements = runs.run(spec, netlists, chosen_corners(spec, args.corners), chosen, args.work, workers=args.jobs)
    text = runs.report(measurements, "neetrip " + " ".join(args.words))
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(text)
    print(f"wrote {args.report}")


def step(args):
    from . import spec as specification, step as runs

    spec = specification.load_spec(args.spec)
    netlists = named_netlists(args.netlist)
    figures = runs.run(spec, netlists, chosen_corners(spec, args.corners), args.work, step_mv=args.step_mv,
                       workers=args.jobs, stop_ns=args.stop_ns)
    text = runs.report(figures, "neetrip " + " ".join(args.words), stop_ns=args.stop_ns)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(text)
    print(f"{len(figures)} runs, {sum(item.cpu_seconds for item in figures):.1f} CPU seconds of ngspice; "
          f"wrote {args.report}")


def characterise(args):
    from . import characterise as tables, spec as specification

    spec = specification.load_spec(args.spec)
    corners = chosen_corners(spec, args.corners)
    widths = [tables.FINGER_WIDTH] if args.finger_width is None else [float(word) for word in args.finger_width.split(",")]
    for width in widths:
        grid = tables.Grid(finger_width=width)
        out = tables.table_path(args.out, "corner", width).parent
        work = Path(args.work) / f"w{width:g}um"
        print(f"characterising nfet_01v8 and pfet_01v8 at {len(corners)} corners, {width:g} um fingers")
        paths, wall, cpu = tables.timed_run(corners, work, out, grid, workers=args.jobs or os.cpu_count())
        for path in paths:
            print(f"wrote {path}")
        # plots of the first width only, so that a second width does not overwrite them
        if width == widths[0]:
            if any(corner.name == args.plot_corner for corner in corners):
                table = tables.Table.load(out / f"{args.plot_corner}.npz")
                for path in tables.plot(table, args.plots):
                    print(f"wrote {path}")
            else:
                print(f"no plots: {args.plot_corner} was not characterised")
        print(f"characterised {len(corners)} corners at {width:g} um in {wall:.1f} s wall, {cpu:.1f} s CPU")


def equations(args):
    from . import spec as specification
    from .equations import current_comparator, vi_converter

    spec = specification.load_spec(args.spec)
    corners = chosen_corners(spec, args.corners)
    command = "neetrip " + " ".join(args.words)
    work = args.work or f"build/equations/{args.block}"
    out = Path(args.out or f"build/equations/{args.block}.md")
    if args.block == "delay":
        return delay_equations(args, spec, corners, command, work, out)
    if args.block == "vi":
        bench_corners = chosen_corners(spec, args.bench_corners or ",".join(vi_converter.BENCH_CORNERS))
        vcms = [float(word) for word in args.vcm.split(",")]
        predicted, points, comparisons = vi_converter.run(spec, args.sizes, args.tables, corners, bench_corners,
                                                          vcms, work, workers=args.jobs)
        text = vi_converter.report(predicted, points, comparisons, command, args.tables)
        tolerance = vi_converter.TOLERANCE
        misses = [f"{item.corner} {item.vcm:g} V {item.state} {item.name}" for item in comparisons if not item.within]
    else:
        bench_corners = chosen_corners(spec, args.bench_corners or ",".join(current_comparator.BENCH_CORNERS))
        predicted, models, simulated, comparisons, cpu = current_comparator.run(
            spec, args.sizes, args.tables, corners, bench_corners, work, workers=args.jobs)
        wiring = None
        if args.extracted:
            wiring = current_comparator.extracted_wiring(args.extracted, args.schematic)
        budgets = {corner.name: current_comparator.budget(spec, predicted, models, corner.name, wiring)
                   for corner in corners}
        cases = sorted(predicted + simulated, key=lambda case: (case.corner, case.state != "alone", case.state))
        text = current_comparator.report(cases, models, comparisons, [], command, cpu, budgets)
        tolerance = current_comparator.TOLERANCE
        misses = [f"{item.corner} {item.state} {item.name}" for item in comparisons if not item.within]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    print(f"wrote {out}")
    # the misses are listed, not fatal, because the tests hold each one by name
    for item in misses:
        print(f"beyond its tolerance ({tolerance:g} times, or the margin's degrees): {item}", file=sys.stderr)


def delay_equations(args, spec, corners, command, work, out):
    from .equations import threshold_detector

    def named(text, default):
        text = text if text is not None else ",".join(default)
        return [] if text == "none" else chosen_corners(spec, text)

    delay_corners = named(args.bench_corners, threshold_detector.DELAY_CORNERS)
    sigma_corners = named(args.sigma_corners, threshold_detector.SIGMA_CORNERS) if args.samples else []
    models, predictions, benches, comparisons, judged, targets = threshold_detector.run(
        spec, args.sizes, args.tables, corners, delay_corners, sigma_corners, args.samples, work,
        extracted=args.extracted, schematic_names=args.schematic, workers=args.jobs)
    text = threshold_detector.report(models, predictions, benches, comparisons, judged, command, targets)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    picture = threshold_detector.plot(predictions, benches, out.with_suffix(".png"),
                                      [corner.name for corner in delay_corners or corners])
    print(text)
    print(f"wrote {out} and {picture}")
    for item in comparisons:
        if not item.within:
            print(f"beyond its tolerance: {item.kind} at {item.corner}, {item.where}: equation {item.predicted:.4g}, "
                  f"bench {item.simulated:.4g}", file=sys.stderr)


def check(args):
    from . import spec as specification
    from .equations import current_comparator

    spec = specification.load_spec(args.spec)
    corners = chosen_corners(spec, args.corners)
    _, devices = circuit.load_sizes(args.sizes)
    simulated, cpu = current_comparator.simulate_benches(spec, devices, corners, args.work, workers=args.jobs)
    results = current_comparator.checks(simulated, [corner.name for corner in corners])
    pending = current_comparator.pending_rows(args.pending)
    faults = current_comparator.gate(results, pending)
    text = current_comparator.report(simulated, {}, [], results, "neetrip " + " ".join(args.words), cpu)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for result in results:
        state = "holds" if result.met else f"fails, {'listed' if result.row in pending else 'not listed'} in {args.pending}"
        print(f"{result.name}: least {result.worst:.4g} at {result.corner} {result.state} against "
              f"{result.limit:g}, {state}")
    print(f"{len(corners)} corners, {cpu:.0f} CPU seconds of ngspice; wrote {out}")
    for fault in faults:
        print(f"neetrip: {fault}", file=sys.stderr)
    return 1 if faults else 0


def parasitics(args):
    from . import parasitics as nets, spec as specification

    spec = specification.load_spec(args.spec)
    text = nets.run(spec, args.extracted, args.schematic, spec.corner(args.corner), args.work)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    print(f"wrote {out}")


def net_names(text):
    return frozenset(word for word in text.split(",") if word)


def what_if(args):
    from . import parasitics as nets

    pairs = set()
    for word in args.drop_pair:
        first, _, second = word.partition("-")
        if not first or not second:
            raise ToolError(f"give a net pair as A-B, not {word!r}")
        pairs.add(frozenset((first, second)))
    edits = nets.Edits(net_names(args.short), args.below, net_names(args.drop), frozenset(pairs))
    shorted, removed = nets.what_if(args.extracted, args.schematic, edits, args.out)
    print(f"wrote {args.out}: {shorted} resistors shorted, {removed} capacitors removed")


def netlist_arguments(command):
    command.add_argument("--extracted", default=f"build/extracted/{circuit.CELL}.spice")
    command.add_argument("--schematic", default=f"build/views/{circuit.CELL}.spice")


def named_values(words, known, option):
    """NAME=VALUE words of a repeated option, each a known name with a finite value of 0 or more."""
    values = {}
    for word in words or []:
        name, _, value = word.partition("=")
        if name not in known:
            raise ToolError(f"{option}: no name {name!r}; the names are {', '.join(known)}")
        try:
            values[name] = float(value)
        except ValueError:
            raise ToolError(f"{option} {name} must be a number, not {value!r}") from None
        if not (math.isfinite(values[name]) and values[name] >= 0):
            raise ToolError(f"{option} {name} must be a finite number of 0 or more, not {value}")
    return values


def at_least_one(args, options):
    for option in options:
        value = getattr(args, option[2:].replace("-", "_"))
        if value is not None and value < 1:
            raise ToolError(f"{option} must be 1 or more, not {value}")


def missing_tables(root, corners, widths):
    from . import characterise

    paths = [characterise.table_path(root, corner.name, width) for corner in corners for width in sorted(widths)]
    return [path for path in paths if not path.is_file()]


def size(args):
    import shutil
    from . import size as sizing, spec as specification

    # every option is checked before the search starts, because a run takes hours
    at_least_one(args, ("--candidates", "--population", "--generations", "--jobs"))
    if args.seed < 0:
        raise ToolError(f"--seed must be 0 or more, not {args.seed}")
    margins = dict(sizing.MARGINS, **named_values(args.margin, sizing.MARGINS, "--margin"))
    weights = dict(sizing.WEIGHTS, **named_values(args.weight, sizing.WEIGHTS, "--weight"))
    spec = specification.load_spec(args.spec)
    _, start = circuit.load_sizes(args.sizes)
    for path in (args.extracted, args.schematic):
        if not Path(path).is_file():
            raise ToolError(f"no {path}; run make views and signoff extract on the start sizes first")
    absent = missing_tables(args.tables, spec.corners, {round(device.finger_width, 6) for device in start})
    if absent:
        raise ToolError(f"--tables {args.tables} lacks {len(absent)} tables of the start sizes, {absent[0]} the "
                        "first; run make tables")
    command = "neetrip " + " ".join(args.words)
    folder = Path(args.work)
    variables = sizing.VARIABLE_SETS[args.variables]
    candidates, best, corrections, benchmark, totals = sizing.run(
        spec, args.sizes, args.tables, args.extracted, args.schematic, folder, Path.cwd(), command,
        candidates=args.candidates, seed=args.seed, population=args.population, generations=args.generations,
        jobs=args.jobs, margins=margins, weights=weights, variables=variables)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(best.sizes_path, out)
    text = sizing.report(spec, candidates, best, corrections, benchmark, totals, command, args.population,
                         args.generations, variables, weights)
    (folder / "report.md").write_text(text)
    print(f"wrote {folder / 'candidates.csv'}, {folder / 'report.md'} and {out} (candidate {best.number}, "
          f"{len(best.misses)} binding misses)")
    print(f"whole run: {totals['wall']:.0f} s wall, {totals['cpu']:.0f} s CPU")


def benchmark(args):
    from . import size as sizing, spec as specification
    from .equations import current_comparator, kernel

    spec = specification.load_spec(args.spec)
    _, devices = circuit.load_sizes(args.sizes)
    wiring = current_comparator.extracted_wiring(args.extracted, args.schematic) if args.extracted else None
    kernel.warm()
    found = sizing.benchmark(spec, devices, Path(args.tables), wiring, args.repeats)
    if found["unsolved"]:
        raise ToolError(f"the equations have no solution at {', '.join(found['unsolved'])}")
    netlist = "the extracted cell" if wiring else "the schematic"
    print(f"equations of {args.sizes} at {len(spec.corners)} corners on {netlist}, one process: "
          f"{found['first']:.2f} CPU s with the tables opened, then "
          + ", ".join(f"{value:.2f}" for value in found["passes"]) + " CPU s")


def main(argv=None):
    from . import size as sizing_defaults

    parser = argparse.ArgumentParser(prog="neetrip", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("views", help="write the netlist, the Magic script, the GDS and the LEF of a sizes file")
    command.add_argument("sizes")
    command.add_argument("--out", default="build/views")
    command.add_argument("--gds", default="build/gds")
    command.add_argument("--work", default="build/magic")
    command.set_defaults(run=views)

    command = commands.add_parser("size", help="search the sizes on the equations and confirm every candidate in "
                                  "ngspice on the schematic and its own extraction")
    command.add_argument("spec", help="specification YAML")
    command.add_argument("--sizes", default="designs/threshold_detector/sizes.yaml", help="start sizes, confirmed "
                         "as the first candidate")
    command.add_argument("--candidates", type=int, default=sizing_defaults.CANDIDATES, help="candidates confirmed at "
                         "most, the start included")
    command.add_argument("--seed", type=int, default=1, help="seed of the search; round N uses seed + N")
    command.add_argument("--population", type=int, default=sizing_defaults.POPULATION, help="members per variable in "
                         "the search")
    command.add_argument("--generations", type=int, default=sizing_defaults.GENERATIONS, help="generations of each "
                         "search at most")
    command.add_argument("--jobs", type=int, default=None, help="processes at once (default: one per core)")
    command.add_argument("--tables", default="build/tables", help="folder of the characterisation tables")
    command.add_argument("--extracted", default=f"build/extracted/{circuit.CELL}.spice", help="extraction of the "
                         "start, whose wiring the first search holds")
    command.add_argument("--schematic", default=f"build/views/{circuit.CELL}.spice", help="schematic netlist of "
                         "the start, whose nets name the extraction's")
    command.add_argument("--variables", default="all", choices=["all", "wide"], help="all: the converter, the "
                         "comparator and the first two driver stages; wide: the same with twice the finger range of "
                         "the converter and the first stage")
    command.add_argument("--margin", action="append", metavar="FIGURE=VALUE", help="a search margin other than "
                         "the default (delay_20mv_ps, dispersion_ps, static_current_ma, sigma_mv, area_um2)")
    command.add_argument("--weight", action="append", metavar="TERM=VALUE", help="a weight of the objective other "
                         "than the default")
    command.add_argument("--work", default="build/size", help="folder of the candidates, their runs and the report")
    command.add_argument("--out", default="build/size/sizes.yaml", help="the best confirmed candidate")
    command.set_defaults(run=size)

    command = commands.add_parser("benchmark", help="time the sizing search's equations of one candidate at every "
                                  "corner")
    command.add_argument("spec", help="specification YAML")
    command.add_argument("--sizes", default="designs/threshold_detector/sizes.yaml", help="sizes file")
    command.add_argument("--tables", default="build/tables", help="folder of the characterisation tables")
    command.add_argument("--extracted", default=f"build/extracted/{circuit.CELL}.spice", help="extracted netlist "
                         "whose wiring the search holds; an empty value times the schematic")
    command.add_argument("--schematic", default=f"build/views/{circuit.CELL}.spice")
    command.add_argument("--repeats", type=int, default=3, help="passes after the first")
    command.set_defaults(run=benchmark)

    command = commands.add_parser("benches", help="write the short sign-off benches of a specification")
    command.add_argument("spec")
    command.add_argument("--out", default="build/benches")
    command.set_defaults(run=write_benches)

    command = commands.add_parser("characterise", help="sweep the unit devices at every corner and write the gm/ID tables")
    command.add_argument("spec")
    command.add_argument("--corners", default="all")
    command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one per core)")
    command.add_argument("--finger-width", default=None, metavar="UM",
                         help="finger widths, comma separated; other widths than 4 um go to a folder of their own")
    command.add_argument("--work", default="build/characterise")
    command.add_argument("--out", default="build/tables")
    command.add_argument("--plots", default="build/plots")
    command.add_argument("--plot-corner", default="tt_27c")
    command.set_defaults(run=characterise)

    command = commands.add_parser("equations", help="solve a sub-block's equations on the tables and simulate "
                                  "its benches beside them")
    command.add_argument("block", choices=["vi", "comparator", "delay"], help="vi: the V-I converter; comparator: "
                         "the current comparator with the converter as its source; delay: the whole detector's delay, "
                         "dispersion, systematic offset and offset sigma")
    command.add_argument("spec", help="specification YAML")
    command.add_argument("--sizes", default="designs/threshold_detector/sizes.yaml", help="sizes file")
    command.add_argument("--tables", default="build/tables", help="folder of the characterisation tables")
    command.add_argument("--corners", default="all", help="corners of the equations, comma separated, or all")
    command.add_argument("--bench-corners", default=None, help="corners of the benches, comma separated, or none "
                         "(default: tt_27c, ss_n40c and ff_85c for vi, sf_n40c beside them for comparator, and "
                         "tt_27c, ss_n40c, sf_n40c and fs_85c for the delay transients of delay)")
    command.add_argument("--sigma-corners", default=None, help="corners of the mismatch samples (delay only; "
                         "default tt_27c and sf_n40c)")
    command.add_argument("--samples", type=int, default=40, help="fixed-seed mismatch samples of the design and of "
                         "the half-width input pair at each sigma corner, seeds 1 to N (delay only; 0 runs none)")
    command.add_argument("--vcm", default="0.6,0.9,1.0", help="common modes in V, comma separated (vi only; the "
                         "comparator runs at 0.9 V)")
    command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: half the cores)")
    command.add_argument("--work", default=None, help="folder of the bench runs (default: build/equations/BLOCK)")
    command.add_argument("--out", default=None, help="Markdown report (default: build/equations/BLOCK.md)")
    command.add_argument("--extracted", default=None, help="extracted netlist whose wiring capacitance joins the "
                         "charge budget (comparator) or the delay model, whose delay transients then run as well "
                         "(delay), e.g. build/extracted/threshold_detector.spice")
    command.add_argument("--schematic", default=f"build/views/{circuit.CELL}.spice", help="schematic netlist that "
                         "names the nets of the extracted one")
    command.set_defaults(run=equations)

    command = commands.add_parser("check", help="run a sub-block's project checks at every corner and judge them "
                                  "against the pending list")
    command.add_argument("block", choices=["comparator"], help="comparator: impedance ratio and phase margin")
    command.add_argument("spec", help="specification YAML")
    command.add_argument("--sizes", default="designs/threshold_detector/sizes.yaml", help="sizes file")
    command.add_argument("--corners", default="all", help="corners, comma separated, or all")
    command.add_argument("--pending", default="signoff/pending", help="the pending list that a failed check must "
                         "stand in")
    command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: half the cores)")
    command.add_argument("--work", default="build/check/comparator", help="folder of the bench runs")
    command.add_argument("--out", default="build/check/comparator.md", help="Markdown report")
    command.set_defaults(run=check)

    command = commands.add_parser("delays", help="run the detector bench's delay transients on schematic and extracted netlists")
    command.add_argument("spec")
    command.add_argument("--netlist", action="append", required=True, metavar="NAME=PATH",
                         help="a netlist of the cell, repeated; ratios are against the first")
    command.add_argument("--corners", default="tt_27c,ss_n40c,sf_n40c")
    command.add_argument("--overdrive", type=float, default=20.0, metavar="MV")
    command.add_argument("--frequencies", default="100,1000", metavar="MHZ")
    command.add_argument("--jobs", type=int, default=None)
    command.add_argument("--work", default="build/delays")
    command.add_argument("--report", default="build/delays.md")
    command.set_defaults(run=delays)

    command = commands.add_parser("step", help="step the input and read the comparator input node's overshoot, "
                                  "ringing and settling on schematic and extracted netlists")
    command.add_argument("spec", help="specification YAML")
    command.add_argument("--netlist", action="append", required=True, metavar="NAME=PATH",
                         help="a flat netlist of the cell, repeated (e.g. schematic=build/views/threshold_detector.spice)")
    command.add_argument("--corners", default="tt_27c,ss_n40c,sf_n40c,ff_85c",
                         help="corners, comma separated, or all")
    command.add_argument("--step-mv", type=float, default=2.0, metavar="MV",
                         help="input step in mV, upwards from 20 mV below vth")
    command.add_argument("--stop-ns", type=float, default=10.0, metavar="NS",
                         help="length of the transient; the last tenth gives the final value")
    command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: half the cores)")
    command.add_argument("--work", default="build/step", help="folder of the run folders")
    command.add_argument("--report", default="build/step.md", help="Markdown report")
    command.set_defaults(run=step)

    command = commands.add_parser("study", help="run the detector on the schematic at chosen corners, common modes and seeds")
    command.add_argument("spec")
    command.add_argument("--sizes", default="designs/threshold_detector/sizes.yaml")
    command.add_argument("--corners", default="all")
    command.add_argument("--vcm", default="0.9")
    command.add_argument("--seeds", default="none", help="none, a list 1,2,3 or a range 1-8")
    command.add_argument("--jobs", type=int, default=None)
    command.add_argument("--work", default="build/study")
    command.add_argument("--report", default=None)
    command.add_argument("--trip-at", type=float, default=None, metavar="MV",
                         help="also rerun each point with the threshold source moved so that the trip point lies MV above vth")
    command.set_defaults(run=study)

    command = commands.add_parser("parasitics", help="report the wiring, resistance and device capacitance of each "
                                  "net of the extracted netlist")
    command.add_argument("spec")
    netlist_arguments(command)
    command.add_argument("--corner", default="tt_27c")
    command.add_argument("--work", default="build/parasitics")
    command.add_argument("--out", default="build/parasitics.md")
    command.set_defaults(run=parasitics)

    command = commands.add_parser("whatif", help="copy the extracted netlist with chosen resistors shorted and "
                                  "capacitors removed, to see what each costs")
    command.add_argument("out")
    netlist_arguments(command)
    command.add_argument("--short", default="", metavar="NETS", help="nets whose resistors become 1 mohm, or all")
    command.add_argument("--below", type=float, default=float("inf"), metavar="OHM",
                         help="short only the resistors under this value")
    command.add_argument("--drop", default="", metavar="NETS", help="nets whose capacitors are removed, or all")
    command.add_argument("--drop-pair", action="append", default=[], metavar="A-B",
                         help="remove the capacitors between two nets, repeated")
    command.set_defaults(run=what_if)

    args = parser.parse_args(argv)
    args.words = list(argv if argv is not None else sys.argv[1:])
    try:
        status = args.run(args)
    except (circuit.SizesError, ToolError, OSError, ValueError, KeyError) as error:
        print(f"neetrip: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
