"""Shared set-up of the sign-off benches"""

import math
import os
import subprocess
import sys
from pathlib import Path

from optra.char import measure, simulator
from optra.tech import TechError, kit_root


class BenchError(Exception):
    pass


def spiceinit():
    """Every compiled model of the kit, because signoff's header reaches resistors and varactors too."""
    folder = kit_root() / "libs.tech" / "ngspice" / "osdi"
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise BenchError(f"{folder}: no compiled models")
    return "set ngbehavior=hsa\nset num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in models)


def simulate(folder, stem, text, output):
    """Run the deck as stem.sp in folder after removing its output file; a non-zero exit or an error in the
    log stops the bench."""
    folder = Path(folder)
    (folder / output).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{stem}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / f"{stem}.log").write_text(log)
    if result.returncode:
        raise BenchError(f"{folder}/{stem}.log: ngspice exited with {result.returncode}")
    try:
        measure.check_log(log, folder / f"{stem}.log")
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def environment(environ):
    """Header, netlist, folder, corner and supply that signoff sets for a command bench."""
    try:
        header, netlist = Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])
        folder, corner = Path(environ["SIGNOFF_DIR"]), environ["SIGNOFF_CORNER"]
        vdd = float(environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; signoff sets it for a command bench") from None
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {environ['SIGNOFF_VDD']!r}, not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD is {vdd:g}; it must be positive")
    return header, netlist, folder, corner, vdd


def main(name, run, label, argv=None, environ=None):
    """Run a bench for one cell and print each figure as signoff reads it, with the case that set it."""
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    if len(argv) != 1:
        print(f"usage: python -m benches.{name} CELL", file=sys.stderr)
        return 2
    try:
        found = run(argv[0], environ)
    except (BenchError, TechError, simulator.CharError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for figure, (value, where) in found.items():
        print(f"{figure} = {value:.6g}")
        print(f"  {label}: {where}")
    return 0
