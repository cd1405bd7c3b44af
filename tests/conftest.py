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


def run_adtally(folder, *arguments, extra_path=None, unset=()):
    search = [str(folder / "src")]
    if extra_path:
        search.insert(0, str(extra_path))
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(search))
    for name in unset:
        environment.pop(name, None)
    return subprocess.run([sys.executable, "-m", "adtally", *arguments], cwd=folder,
                          env=environment, capture_output=True, text=True)
