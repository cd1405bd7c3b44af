"""The kit's PCell library loads in a temporary folder of its own"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from adtally import kit

PROBE = """
import tempfile, sys
from adtally.layout import npn
npn.library()
print("TEMPDIR", tempfile.gettempdir())
"""


def _modules():
    ihp = kit.klayout_tech().parent / "python" / "sg13g2_pycell_lib" / "ihp"
    names = sorted(path.stem for path in ihp.glob("*_code.py"))
    if not names:
        pytest.fail(f"no device modules under {ihp}")
    return names


def test_library_loads_when_the_shared_names_are_taken(tmp_path):
    # The kit writes <module>_pre.py into the temporary folder and removes it again;
    # a folder of that name in the shared temporary folder stands for another process
    # holding it, and makes a write there fail.
    for name in _modules():
        (tmp_path / f"{name}_pre.py").mkdir()
    env = dict(os.environ, TMPDIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-c", PROBE], env=env, capture_output=True,
                          text=True, check=False, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"TEMPDIR {tmp_path}\n" in done.stdout
    left = sorted(path.name for path in Path(tmp_path).iterdir())
    assert left == sorted(f"{name}_pre.py" for name in _modules())
