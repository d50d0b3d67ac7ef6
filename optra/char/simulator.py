"""ngspice set-up shared by the characterisers"""

import os
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import measure
from ..tech import kit_root

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "optra.limits.toml"
CONFIG = ROOT / "signoff" / "optra.toml"

# Index values, ns and pF
TRANSITIONS = [0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1.0]
LOADS = [0.001, 0.005, 0.015, 0.035, 0.075, 0.15, 0.3]

# Cheapest simulator setting whose delays and transitions agree within 0.5 ps, and whose energies agree
# within 1%, with a 1 ps step at reltol 1e-4 (doc/budget.md)
STEP_PS = 5
OPTIONS = {"reltol": 3e-3, "vntol": 1e-5, "abstol": 1e-10, "trtol": 7}
START_PS = 20
SETTLE = 0.01
TSTOP_NS = 200
CAP_TRANSITION = 0.06
CAP_LOAD = 0.005
CAP_SETTLE_NS = 3.0


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Run:
    """One transient or operating point of a deck."""
    name: str
    levels: dict                 # pin -> (before, after), 0 or 1
    transition: float = 0.0      # ns, 30% to 70%
    load: float = 0.0            # pF
    watch: tuple = None          # (output, rising): stop once settled
    tstop: float = TSTOP_NS      # ns
    op: bool = False
    vectors: tuple = ()


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in table.get("corner", [])]
    if not found:
        raise CharError(f"{path}: no [[corner]]")
    return found


def models(corner):
    path = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not path.is_file():
        raise CharError(f"{path}: file not found")
    return f".lib {path} mos_{corner.process}"


def spiceinit():
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    if not osdi.is_file():
        raise CharError(f"{osdi}: file not found")
    return f"set ngbehavior=hsa\nset num_threads=1\nosdi '{osdi}'\n"


def extract(cells, config=CONFIG, folder=ROOT / "build" / "extracted"):
    """Run signoff extract for the cells; return the netlist of each, or stop naming a missing one."""
    result = subprocess.run(["signoff", "extract", str(config), *cells, "--to", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise CharError(f"signoff extract failed: {result.stdout}{result.stderr}".strip())
    return {cell: extracted(cell, folder) for cell in cells}


def extracted(cell, folder=ROOT / "build" / "extracted"):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise CharError(f"{path}: extracted netlist not found")
    return path


def subckt_ports(path, cell):
    """Port order of the extracted subcircuit."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharError(f"{path}: no .subckt {cell}")


def ramp(transition):
    """Full swing time of a straight ramp whose 30% to 70% time is transition."""
    return transition / 0.4


def option_line(options, gmin_first=False):
    """Simulator options as a netlist card, because reset drops the options set by a control line.

    With gmin_first, operating points go straight to gmin stepping (noopiter). A first Newton attempt that
    fails leaves ngspice's iteration-limit code behind even when gmin stepping then converges, and the
    `stop when` of the transient then reports "Too many iterations without convergence" for a run that
    converged. A register's decks keep Newton's method first: .ic holds their latch nets, so it converges
    there, it is faster than gmin stepping, and .nodeset picks the stored state only in a Newton attempt.
    """
    return (".options " + " ".join(f"{name}={value:g}" for name, value in options.items())
            + (" noopiter" if gmin_first else ""))


def run_deck(folder, text):
    """Run one deck in batch mode in its folder, one thread; return its log and wall seconds."""
    for old in folder.glob("*.dat"):
        old.unlink()
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(text)
    started = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    seconds = time.perf_counter() - started
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode:
        raise CharError(f"{folder}/run.log: ngspice exited with {result.returncode}")
    measure.check_log(log, folder / "run.log")
    return log, seconds
