"""Shared test set-up"""

import os
from pathlib import Path
import re
import shutil
import subprocess
import sys

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "src"))


def copy_project(destination, record):
    shutil.copytree(ROOT / "src", destination / "src",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", destination / "cells")
    shutil.copy(record, destination / "cells" / "paths.toml")


def patched_copy(folder, patch=None):
    """A copy of the sources with a deliberate test patch applied, when one is given"""
    copy_project(folder, ROOT / "cells" / "paths.toml")
    if patch:
        applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr


def run_adtally(folder, *arguments, extra_path=None, unset=()):
    search = [str(folder / "src")]
    if extra_path:
        search.insert(0, str(extra_path))
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(search))
    for name in unset:
        environment.pop(name, None)
    return subprocess.run([sys.executable, "-m", "adtally", *arguments], cwd=folder,
                          env=environment, capture_output=True, text=True)


def run_bench(main, config, monkeypatch, capsys, folder, corner="tt",
              stub="qload_stub_outputs_low.sp", unset=(), **values):
    """(exit status, captured output) of a command bench's main at a tt corner as sign-off
    sets it, with the given variables changed or unset, on a stand-in netlist in tests/cases"""
    settings = {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
                "SIGNOFF_TEMP": "25", "SIGNOFF_HEADER": str(CASES / "qload_header.spice"),
                "SIGNOFF_NETLIST": str(CASES / stub), "SIGNOFF_DIR": str(folder)}
    settings.update(values)
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    for name in unset:
        monkeypatch.delenv(name)
    print(f"running the bench at corner {corner} on {stub}")
    status = main(["--config", str(config)])
    printed = capsys.readouterr()
    print(printed.out, printed.err, f"exit code {status}", sep="\n")
    return status, printed


# a figure line as a command bench prints it for sign-off
FIGURE = re.compile(r"(?m)^\w+ = \S+$")


def assert_command_failed(tag, status, printed, message):
    """A command bench that stopped with one line naming `message` and printed no figure"""
    assert status == 1
    assert message in printed.err
    assert printed.err.count("\n") == 1 and printed.err.startswith(f"{tag}: failed: ")
    assert not FIGURE.search(printed.out)


def crossings(pwl, level):
    """Times where a PWL list crosses a level"""
    values = [float(v) for v in pwl.split()]
    points = list(zip(values[0::2], values[1::2]))
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def source(text, point, pin):
    """The pwl of one input in the transient of a deck whose measures are named after `point`"""
    block = next(block for block in text.split("destroy all") if f" {point}_q_" in block)
    return re.search(rf"(?m)^alter @v{pin}\[pwl\] = \[ (.*) \]$", block)[1]
