import contextlib
import os
from pathlib import Path

import pytest

from neetrip import circuit, simulate, size, spec as specification
from neetrip.errors import ToolError

ROOT = Path(__file__).resolve().parents[1]
with contextlib.chdir(ROOT):
    SPEC = specification.load_spec("specs/threshold_detector.yaml")
_, DEVICES = circuit.load_sizes(ROOT / "designs/threshold_detector/sizes.yaml")


def worker_view():
    return simulate.SPICEINIT, os.environ.get("NEETRIP_POOL_PROBE"), os.getpid()


def test_a_pool_spawns_its_workers_in_the_environment_of_the_caller(monkeypatch):
    original = simulate.SPICEINIT
    with simulate.process_pool(1) as pool:
        pool.submit(worker_view).result()
    monkeypatch.setattr(simulate, "SPICEINIT", "* changed in the parent alone\n")
    monkeypatch.setenv("NEETRIP_POOL_PROBE", "seen")
    with simulate.process_pool(1) as pool:
        spiceinit, probe, pid = pool.submit(worker_view).result()
    # a forked worker would see the changed module, and a fork server's worker the environment of the first pool
    assert spiceinit == original
    assert probe == "seen"
    assert pid != os.getpid()


def test_every_process_pool_of_the_package_comes_from_process_pool():
    package = Path(simulate.__file__).parent
    made = {path.relative_to(package).as_posix(): path.read_text().count("ProcessPoolExecutor(")
            for path in package.rglob("*.py")}
    assert {name: count for name, count in made.items() if count} == {"simulate.py": 1}
    for module in ("size.py", "equations/threshold_detector.py"):
        assert "simulate.process_pool(" in (package / module).read_text(), module


def test_the_calls_of_the_sizing_run_reach_a_spawned_worker(tmp_path):
    tables = tmp_path / "tables"
    tables.mkdir()
    problem = size.Problem(SPEC, DEVICES, size.VARIABLES, tables, None, list(SPEC.corners),
                           size.SIGMA_CORNERS, size.Corrections(notes=["a note that travels with the problem"]))
    with simulate.process_pool(2) as pool:
        with pytest.raises(ToolError, match="no table"):
            list(pool.map(size.Scorer(problem), [size.encode(size.VARIABLES, DEVICES)]))
        with pytest.raises(ToolError, match="no table"):
            pool.submit(size.timed_figures, SPEC, DEVICES, tables, SPEC.corner("tt_27c"), None, True).result()
        job = simulate.Job("void", tmp_path / "void", "* a deck that ngspice cannot read\nx1 a b nothing\n.end\n")
        assert isinstance(pool.submit(size.tolerant_run, job).result(), ToolError)
