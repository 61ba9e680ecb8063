from concurrent.futures import Executor, Future, ProcessPoolExecutor, ThreadPoolExecutor
import contextlib
from dataclasses import dataclass
import functools
import heapq
import itertools
import multiprocessing
from pathlib import Path
import threading

import pytest

from neetrip import characterise, circuit, simulate, spec as specification
from neetrip.equations import current_comparator as comparator, threshold_detector as detector, vi_converter as vi

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs/threshold_detector/sizes.yaml"
with contextlib.chdir(ROOT):
    SPEC = specification.load_spec("specs/threshold_detector.yaml")
WORKERS = 8

# the corners of both comparisons with their benches, on a grid reduced in length only: every device of the
# converter, the comparator and the first two driver stages is 0.15 um long but the 0.3 um feedback nfet
REDUCED_CORNERS = ("tt_27c", "ss_n40c", "sf_n40c", "ff_85c")
REDUCED_LENGTHS = (0.15, 0.18, 0.3)

# pool priorities, most urgent first
URGENT, EARLY, LATE = range(3)


class Scheduler:
    """Feeds the process pool from a priority queue with one call per worker at a time, so that a call of a
    more urgent lane never waits behind the queued benches of another."""

    def __init__(self, pool, slots):
        self.pool = pool
        self.slots = slots
        self.waiting = []
        self.order = itertools.count()
        self.running = 0
        self.closed = False
        self.changed = threading.Condition()
        self.feeder = threading.Thread(target=self.feed, daemon=True)
        self.feeder.start()

    def submit(self, priority, function, args):
        future = Future()
        with self.changed:
            if self.closed:
                raise RuntimeError("the scheduler is closed")
            heapq.heappush(self.waiting, (priority, next(self.order), future, function, args))
            self.changed.notify_all()
        return future

    def feed(self):
        while True:
            with self.changed:
                while not self.closed and (self.running >= self.slots or not self.waiting):
                    self.changed.wait()
                if self.closed:
                    return
                _, _, future, function, args = heapq.heappop(self.waiting)
                if not future.set_running_or_notify_cancel():
                    continue
                self.running += 1
            try:
                self.pool.submit(function, *args).add_done_callback(functools.partial(self.finish, future))
            except Exception as error:
                self.finish(future, None, error)

    def finish(self, future, done, error=None):
        with self.changed:
            self.running -= 1
            self.changed.notify_all()
        try:
            if error is not None:
                raise error
            future.set_result(done.result())
        except Exception as raised:
            future.set_exception(raised)

    def close(self):
        with self.changed:
            self.closed = True
            waiting, self.waiting = self.waiting, []
            self.changed.notify_all()
        for _, _, future, _, _ in waiting:
            future.cancel()
        self.feeder.join()


class Lane(Executor):
    """One priority of the scheduler, taken wherever neetrip takes an executor."""

    def __init__(self, scheduler, priority):
        self.scheduler = scheduler
        self.priority = priority

    def submit(self, function, /, *args, **keywords):
        if keywords:
            function = functools.partial(function, **keywords)
        return self.scheduler.submit(self.priority, function, args)


@dataclass
class ComparatorRuns:
    predicted: list
    models: dict
    simulated: list


@dataclass
class ViRuns:
    predicted: list
    simulated: list


@dataclass
class DetectorRuns:
    models: dict
    offsets: dict
    predictions: list
    benches: detector.Benches


def reduced_widths(devices):
    return sorted({round(device.finger_width, 6) for device in devices if device.stage != "driver"
                   or device.name in ("mp_drv1", "mn_drv1", "mp_drv2", "mn_drv2")} | {characterise.FINGER_WIDTH})


def every_width(devices):
    return sorted({round(device.finger_width, 6) for device in devices + detector.half_input_pair(devices)})


def offset_widths(devices):
    return sorted({round(width, 6) for width in detector.offset_widths(devices)})


class Campaign:
    """The tables and the benches of the three comparisons, run side by side on the scheduler.

    Every table is built once on the reduced length grid and kept in one folder, whichever comparison asked
    for it first, because the comparisons build identical decks for the corners and widths they share. The
    widths asked for together at a corner share one deck, so that the models load once for them.
    """

    def __init__(self, scheduler, folder):
        self.early = Lane(scheduler, EARLY)
        self.late = Lane(scheduler, LATE)
        self.folder = folder
        self.tables = folder / "tables"
        _, self.devices = circuit.load_sizes(SIZES)
        self.lock = threading.Lock()
        self.built = {}
        self.decks = {}
        self.started = {}
        # blocking waits only, the work itself runs on the pool
        self.builders = ThreadPoolExecutor(max_workers=2 * WORKERS)
        self.chains = ThreadPoolExecutor(max_workers=16)

    def reduced_builds(self, corners=REDUCED_CORNERS):
        return [(name, width) for name in corners for width in reduced_widths(self.devices)]

    def detector_builds(self):
        runs = [(name, width) for name in detector.DELAY_CORNERS for width in every_width(self.devices)]
        return runs + [(corner.name, width) for corner in SPEC.corners if corner.name not in detector.DELAY_CORNERS
                       for width in offset_widths(self.devices)]

    def build(self, name, widths, count):
        grid = characterise.Grid(lengths=REDUCED_LENGTHS)
        characterise.run_widths([SPEC.corner(name)], self.folder / f"work{count}", self.tables, widths, grid,
                                executor=self.early, progress=None)

    def order(self, runs):
        with self.lock:
            missing = {}
            for name, width in runs:
                if (name, width) not in self.built and width not in missing.setdefault(name, []):
                    missing[name].append(width)
            for name, widths in missing.items():
                if widths:
                    count = self.decks[name] = self.decks.get(name, 0) + 1
                    future = self.builders.submit(self.build, name, widths, count)
                    self.built.update({(name, width): future for width in widths})
            return [self.built[run] for run in runs]

    def wait(self, runs):
        for future in self.order(runs):
            future.result()
        return self.tables

    def start(self, name):
        """Starts the runs of one comparison once; returns their future."""
        if name not in self.started:
            tables = {"comparator": lambda: self.reduced_builds(comparator.BENCH_CORNERS),
                      "vi": lambda: self.reduced_builds(vi.BENCH_CORNERS), "detector": self.detector_builds}
            self.order(tables[name]())
            self.started[name] = self.chains.submit(getattr(self, f"run_{name}"))
        return self.started[name]

    def run_comparator(self):
        corners = [SPEC.corner(name) for name in comparator.BENCH_CORNERS]
        simulated = self.chains.submit(comparator.simulate_benches, SPEC, self.devices, corners,
                                       self.folder / "comparator", executor=self.early)
        futures = []
        for corner in corners:
            tables = self.wait(self.reduced_builds([corner.name]))
            futures.append(self.early.submit(comparator.predict, SPEC, self.devices, tables, [corner]))
        predicted, models = [], {}
        for future in futures:
            cases, corner_models = future.result()
            predicted += cases
            models.update(corner_models)
        return ComparatorRuns(predicted, models, simulated.result()[0])

    def run_vi(self):
        corners = [SPEC.corner(name) for name in vi.BENCH_CORNERS]
        simulated = self.chains.submit(vi.simulate_benches, SPEC, self.devices, corners, vi.COMMON_MODES,
                                       self.folder / "vi", executor=self.early)
        # one corner a call, because the cases of a corner and common mode depend on no other
        futures = []
        for corner in corners:
            tables = self.wait(self.reduced_builds([corner.name]))
            futures.append(self.early.submit(vi.predict, SPEC, self.devices, tables, [corner], vi.COMMON_MODES))
        predicted = [case for future in futures for case in future.result()[0]]
        return ViRuns(predicted, simulated.result())

    def run_detector(self):
        overdrives = tuple(SPEC.conditions.overdrives_mv)
        frequencies = tuple(SPEC.conditions.frequencies_mhz)
        delay_corners = [SPEC.corner(name) for name in detector.DELAY_CORNERS]
        sigma_corners = [SPEC.corner(name) for name in detector.SIGMA_CORNERS]
        jobs, keys = detector.bench_jobs(SPEC, SIZES, self.devices, None, delay_corners, SPEC.corners, sigma_corners,
                                         detector.SAMPLES, overdrives, frequencies, self.folder / "detector_benches")

        # the cold corners and the trip searches go first, because their runs take longest and a long run at
        # the end leaves workers idle
        order = sorted(range(len(jobs)), key=lambda index: (keys[index][2].temp >= 0, keys[index][0] == "delay"))
        running = self.chains.submit(simulate.run_all, [jobs[index] for index in order], executor=self.late,
                                     progress=None)

        tasks, offsets = {}, {}
        for corner in delay_corners:
            tables = self.wait([(corner.name, width) for width in every_width(self.devices)])
            tasks[corner.name] = self.early.submit(detector.corner_task, SPEC, self.devices, tables, corner,
                                                   overdrives, frequencies, None)
        for corner in SPEC.corners:
            if corner.name not in tasks:
                tables = self.wait([(corner.name, width) for width in offset_widths(self.devices)])
                offsets[corner.name] = self.early.submit(detector.offsets, SPEC, self.devices, tables, corner)

        results = [None] * len(jobs)
        for index, result in zip(order, running.result()):
            results[index] = result
        benches = detector.read_benches(SPEC, keys, results)
        models, predictions = {}, []
        for name, future in tasks.items():
            model, chosen, _ = future.result()
            models[name] = model
            predictions += chosen
        return DetectorRuns(models, {name: future.result() for name, future in offsets.items()}, predictions, benches)

    def close(self):
        for pool in (self.chains, self.builders):
            pool.shutdown(wait=True, cancel_futures=True)


def pytest_sessionstart(session):
    # compiled once here, so that the workers load the kernels from the disk cache instead of each compiling them
    from neetrip.equations import kernel
    kernel.warm()


@pytest.fixture(scope="session")
def scheduler():
    # workers come from a fork server, because the campaign submits from several threads, and a worker forked
    # while another thread holds a lock of the pool can hang the whole session
    with ProcessPoolExecutor(max_workers=WORKERS, mp_context=multiprocessing.get_context("forkserver")) as pool:
        feeding = Scheduler(pool, WORKERS)
        yield feeding
        feeding.close()


@pytest.fixture(scope="session")
def executor(scheduler):
    return Lane(scheduler, URGENT)


@pytest.fixture(scope="session")
def campaign(tmp_path_factory, scheduler):
    runs = Campaign(scheduler, tmp_path_factory.mktemp("campaign"))
    yield runs
    scheduler.close()
    runs.close()


@pytest.fixture(scope="session", autouse=True)
def early_start(request):
    """Starts the tables and runs that the selected tests need, so that the quick tests go on beside them."""
    needed = {name for item in request.session.items for name in item.fixturenames}
    wanted = [name for name in ("comparator", "vi", "detector") if f"{name}_runs" in needed]
    if not wanted and not needed & {"reduced_tables", "detector_tables"}:
        return
    campaign = request.getfixturevalue("campaign")

    # every table first and at once, so that each corner's widths share one deck
    runs = []
    if {"comparator", "vi"} & set(wanted) or "reduced_tables" in needed:
        runs += campaign.reduced_builds()
    if "detector" in wanted or "detector_tables" in needed:
        runs += campaign.detector_builds()
    campaign.order(runs)
    for name in wanted:
        campaign.start(name)


@pytest.fixture(scope="session")
def reduced_tables(campaign):
    """Tables of the committed sizes' finger widths at the bench corners; returns their folder."""
    return campaign.wait(campaign.reduced_builds())


@pytest.fixture(scope="session")
def detector_tables(campaign):
    """Tables of every finger width at the delay corners, and of the widths that the offsets read elsewhere."""
    return campaign.wait(campaign.detector_builds())


@pytest.fixture(scope="session")
def comparator_runs(campaign):
    return campaign.start("comparator").result()


@pytest.fixture(scope="session")
def vi_runs(campaign):
    return campaign.start("vi").result()


@pytest.fixture(scope="session")
def detector_runs(campaign):
    return campaign.start("detector").result()
