"""Inverter delay check in plain ngspice"""

import argparse
from pathlib import Path
import sys

from adtally import ngspice

ROOT = Path(__file__).resolve().parents[2]
CELLS = ("adtally_inv_1", "sg13g2_inv_1")
FIGURES = ("rise_ps", "fall_ps", "rise_slew_ps", "fall_slew_ps",
           "kit_rise_ps", "kit_fall_ps", "kit_rise_slew_ps", "kit_fall_slew_ps")
SIGNOFF_STEP = "tran 0.1p 2n 0 1p"
FINE_STEP = "tran 0.01p 2n 0 0.1p"


class CompareError(RuntimeError):
    pass


def fine_body(deck):
    """The sign-off deck below its title, at a 10 times finer time step"""
    lines = ngspice.body(deck.read_text()).splitlines()
    if lines.count(SIGNOFF_STEP) != 1:
        raise CompareError(f"the tran line of {deck} changed from '{SIGNOFF_STEP}'; "
                           "update adtally.compare")
    lines[lines.index(SIGNOFF_STEP)] = FINE_STEP
    return "\n".join(lines) + "\n"


def compare(deck, netlists, out):
    # check the extracted netlists
    includes = []
    for cell in CELLS:
        netlist = Path(netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise CompareError(f"{netlist} missing, run make extract first")
        includes.append(f".include {netlist.resolve()}")

    # simulate both cells at tt
    body = fine_body(Path(deck))
    corner = ngspice.corners()["tt"]
    print(f"inv_compare: running ngspice at {corner.name} in {out}", flush=True)
    return ngspice.run(out, body, corner, "\n".join(includes) + "\n", needed=FIGURES,
                       title="inverter delay, standalone check")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adtally.compare")
    parser.add_argument("--deck", default=str(ROOT / "benches" / "inv_delay.sp"))
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"),
                        help="folder with the extracted netlists of both inverters")
    parser.add_argument("--out", default=str(ROOT / "build" / "inv_compare"))
    arguments = parser.parse_args(argv)
    try:
        figures = compare(arguments.deck, arguments.netlists, arguments.out)
    except (CompareError, ngspice.SpiceError) as error:
        print(f"inv_compare: {error}", file=sys.stderr)
        return 1

    # report the eight figures
    print("inv_compare: figures in ps")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
