"""Shared test set-up"""

from pathlib import Path
import sys

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "src"))
