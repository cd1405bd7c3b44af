"""Shared test set-up"""

import os
from pathlib import Path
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
