"""Batch ngspice runs, one folder and one thread each, on any concurrent.futures executor."""

from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
import math
import multiprocessing
import os
from pathlib import Path
import re
import shutil
import subprocess

import jinja2

from .errors import ToolError

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("neetrip", "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|no such|unknown|singular matrix|timestep too small",
                   re.IGNORECASE)


@dataclass(frozen=True)
class Job:
    name: str
    folder: Path
    deck: str


@dataclass
class Result:
    name: str
    folder: Path
    figures: dict
    log: str
    cpu_seconds: float = 0.0


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise ToolError(f"the kit's combined models are missing: {library}")
    return library


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise ToolError("ngspice is not on PATH")
    return path


def parse_figures(text, source):
    """Every 'name = number' line; a figure that ngspice could not measure is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ToolError(f"{source}: {name} was not measured ({value})") from None
        if not math.isfinite(number):
            raise ToolError(f"{source}: {name} is {value}")
        figures[name] = number
    return figures


def run_job(job):
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(job.deck)
    # the run's own resource usage is read from wait4, because a thread pool's runs share one parent
    with open(folder / "stdout.txt", "w") as stdout, open(folder / "stderr.txt", "w") as stderr:
        process = subprocess.Popen([ngspice(), "-b", "deck.sp"], cwd=folder, stdout=stdout, stderr=stderr,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / "stdout.txt").read_text(errors="replace")
    log = output + (folder / "stderr.txt").read_text(errors="replace")
    (folder / "run.txt").write_text(log)
    if process.returncode != 0:
        raise ToolError(f"{job.name}: ngspice exited with {process.returncode}, see {folder / 'run.txt'}")
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise ToolError(f"{job.name}: ngspice reported {errors[0].strip()!r}, see {folder / 'run.txt'}")
    cpu = usage.ru_utime + usage.ru_stime
    ledger = os.environ.get("NEETRIP_RUN_LEDGER")
    if ledger:
        # one short line per write, so that runs of several processes do not interleave
        with open(ledger, "a") as handle:
            handle.write(f"{job.name}\t{cpu:.3f}\t{folder}\n")
    return Result(job.name, folder, parse_figures(output, job.name), log, cpu)


def process_pool(workers):
    """A process pool whose workers are spawned. A fork while another thread of the caller runs can hang the child,
    and a fork server would keep the environment of its start, not the caller's (PDK_ROOT, the run ledger)."""
    return ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("spawn"))


def run_all(jobs, executor=None, workers=None, progress=print):
    """Runs the jobs side by side and returns their results in the order of the jobs.

    The first failure cancels the jobs not yet started and is raised.
    """
    ngspice()
    own = executor is None
    if own:
        executor = process_pool(workers or max(1, (os.cpu_count() or 2) // 2))
    try:
        futures = {executor.submit(run_job, job): index for index, job in enumerate(jobs)}
        results = [None] * len(jobs)
        for done, future in enumerate(as_completed(futures), start=1):
            index = futures[future]
            try:
                results[index] = future.result()
            except BaseException:
                for other in futures:
                    other.cancel()
                raise
            if progress:
                progress(f"  {done}/{len(jobs)} {jobs[index].name}")
        return results
    finally:
        if own:
            executor.shutdown(cancel_futures=True)
