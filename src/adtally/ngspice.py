"""ngspice runs"""

from dataclasses import dataclass
import os
from pathlib import Path
import re
import shutil
import subprocess
import tomllib

from adtally import kit

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "adtally.limits.toml"
HBT = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
DECK = "deck.sp"
LOG = "run.log"

# ngspice prints vectors and measures in lower case, which keeps out its upper-case
# statistics lines such as "Stack = 0 bytes."
NAMED = re.compile(r"^([a-z_][a-z0-9_]*)\s*=(.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"\s*({NUMBER})(?:\s+[a-z]+=\s*{NUMBER})*\s*")

# ngspice exits with 0 after dropping an element line it cannot parse and after a
# failed measure, so the log is searched for these as well as for errors
TROUBLE = re.compile(r"\berror\b|syntax error|\bignored\b|can't find model|singular matrix|"
                     r"timestep too small|\baborted\b|\bmeas(?:ure)?\b.*\bfailed\b", re.I)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    hbt: str

    def at(self, temp):
        return Corner(f"{self.name}{temp:+g}C", self.process, self.vdd, temp, self.hbt)

    def header(self):
        return (f".lib cornerMOSlv.lib mos_{self.process}\n"
                f".lib cornerHBT.lib hbt_{self.hbt}\n"
                f".temp {self.temp:g}\n"
                f".param vdd={self.vdd:g}\n")


# fast hot point of the bus release check, not a corner of the specification
FF_HOT = Corner("ff", "ff", 1.32, 125, "bcs")

# fast cold point of the clock-slew sweep, also outside the specification's corners
FF_COLD = Corner("ff", "ff", 1.32, -40, "bcs")


def corners(path=LIMITS):
    """Corners of the locked limits"""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners in {path}: {error}") from error
    found = {}
    for entry in table.get("corner", []):
        try:
            process = entry["process"]
            found[entry["name"]] = Corner(entry["name"], process, float(entry["vdd"]),
                                          float(entry["temp"]), entry.get("hbt", HBT[process]))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: corner {entry!r} lacks a readable {error}") from error
    if not found:
        raise SpiceError(f"{path} names no corner")
    return found


def body(text):
    """Lines of a deck after its title, without .end"""
    lines = text.splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end") + "\n"


def read_figures(text, source):
    """Every 'name = value' line of a log, also with the at=, from= or trig= words of meas"""
    figures = {}
    for line in text.splitlines():
        named = NAMED.match(line.strip())
        if named is None:
            continue
        value = VALUE.fullmatch(named[2])
        if value is None:
            raise SpiceError(f"{source}: cannot read the printed line {line.strip()!r}")
        figures[named[1]] = float(value[1])
    return figures


def run(folder, text, corner, netlist="", needed=(), title="adtally deck", header=None,
        usage=None):
    """Run one deck in its own emptied folder on one thread and return its printed figures

    With a list as `usage`, the run's CPU seconds (user and system) are appended to it.
    """
    if header is None:
        header = f"{corner.header()}.option seed=1\n"
    folder = Path(folder)
    deck = folder / DECK
    log = folder / LOG

    # stage the folder with a one-thread start-up file
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        spiceinit = (kit.root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    except (kit.KitError, OSError) as error:
        raise SpiceError(f"{deck}: no start-up file from the kit: {error}") from error
    (folder / ".spiceinit").write_text(spiceinit + "set num_threads=1\n")

    # write the deck
    deck.write_text(f"* {title}\n{header}{netlist}\n{text}\n.end\n")

    # simulate
    environment = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", DECK], cwd=folder, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=output,
                                       stderr=subprocess.STDOUT)
            _, status, resources = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise SpiceError(f"{deck}: ngspice not found on PATH") from None
    if usage is not None:
        usage.append(resources.ru_utime + resources.ru_stime)

    # refuse a failed run
    # The deck's title comes back on ngspice's Circuit line and is not searched.
    lines = log.read_text(errors="replace").splitlines()
    trouble = [line.strip() for line in lines
               if TROUBLE.search(line) and not line.startswith("Circuit:")]
    if process.returncode != 0 or trouble:
        if process.returncode != 0:
            reason = f"ngspice exited with code {process.returncode}"
        else:
            reason = "ngspice reported trouble"
        shown = "".join(f"\n{line}" for line in trouble[:5])
        raise SpiceError(f"{deck}: {reason}, see {log}{shown}")

    # read the figures
    figures = read_figures("\n".join(lines), deck)
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SpiceError(f"{deck}: missing figures: {', '.join(missing)}, see {log}")
    return figures
