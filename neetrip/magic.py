"""Batch runs of Magic with the kit's startup file."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from .errors import ToolError

RCFILE = Path("sky130A", "libs.tech", "magic", "sky130A.magicrc")
DONE = "neetrip: magic script done"


def command():
    if shutil.which("magic") is None:
        raise ToolError("magic is not on PATH; install Magic 8.3 to write the layout")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    rcfile = Path(root) / RCFILE
    if not rcfile.is_file():
        raise ToolError(f"no Magic startup file {rcfile} (PDK_ROOT={root})")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def _driver(script_name):
    # the catch turns a Tcl error into an exit code, since Magic itself exits 0 after one
    return (
        f"if {{[catch {{source {script_name}}} message]}} {{\n"
        f"    puts stderr \"neetrip: error in {script_name}: $message\"\n"
        f"    exit 2\n"
        f"}}\n"
        f"puts stdout \"{DONE}\"\n"
        f"quit -noprompt\n"
    )


def _errors(stdout, stderr):
    # a healthy run prints nothing on stderr
    found = [line.strip() for line in stderr.splitlines() if line.strip()]
    for line in stdout.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            found.append(line.strip())
    return found


def run_batch(script_text, run_dir, script_name="script.tcl"):
    """Runs one Tcl script in Magic inside run_dir and returns its stdout."""
    argv = command()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / script_name).write_text(script_text)
    (run_dir / "run.tcl").write_text(_driver(script_name))
    result = subprocess.run(argv + ["run.tcl"], cwd=run_dir, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    (run_dir / "magic.log").write_text(result.stdout + "\n--- stderr ---\n" + result.stderr)
    log = run_dir / "magic.log"
    if result.returncode != 0:
        detail = result.stderr.strip().splitlines()
        raise ToolError(f"magic exited with {result.returncode} on {script_name}"
                        f" ({detail[-1] if detail else 'no message'}); see {log}")
    errors = _errors(result.stdout, result.stderr)
    if errors:
        raise ToolError(f"magic reported an error on {script_name}: {errors[0]}; see {log}")
    if DONE not in result.stdout:
        raise ToolError(f"magic stopped before the end of {script_name}; see {log}")
    return result.stdout


def run_script(script, gds, lef, workdir):
    """Runs the layout script in its own folder under workdir and copies out the GDS and LEF.

    The script writes both files into Magic's working folder, under the names of gds and lef."""
    script = Path(script)
    if not script.is_file():
        raise ToolError(f"no Magic script {script}")
    run_dir = Path(workdir) / script.stem
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_batch(script.read_text(), run_dir, script.name)
    for target in (Path(gds), Path(lef)):
        made = run_dir / target.name
        if not made.is_file() or made.stat().st_size == 0:
            raise ToolError(f"magic wrote no {target.name} in {run_dir}")
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(made, target)


def generate_cells(requests):
    """Draws each (generator, parameters) request once and returns the saved .mag text of each."""
    lines = ["drc off", "units internal", "snap internal", "box values 0 0 0 0"]
    for index, (generator, parameters) in enumerate(requests):
        lines.append(f"set cell [magic::gencell_makecell sky130::{generator} {parameters}]")
        lines.append("load $cell")
        lines.append(f"save probe_{index}")
    with tempfile.TemporaryDirectory(prefix="neetrip-probe-") as folder:
        run_batch("\n".join(lines) + "\n", folder, "probe.tcl")
        texts = []
        for index in range(len(requests)):
            path = Path(folder) / f"probe_{index}.mag"
            if not path.is_file():
                raise ToolError(f"magic drew no cell for {requests[index][0]} {requests[index][1]}")
            texts.append(path.read_text())
    return texts
