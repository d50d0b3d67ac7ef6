"""OPTRA command line"""

import argparse
import os
import sys
from pathlib import Path

from .area import AreaError
from .char.char import CharError
from .char.datasheet import DatasheetError
from .char.liberty import LibertyError
from .char.logic import LogicError
from .char.measure import MeasureError
from .char.verilog import VerilogError
from .layout import cell
from .layout.build import collect_digests, layout
from .layout.diffusion import DiffusionError
from .layout.place import PlaceError
from .layout.route import RouteError
from .netlist import NetlistError
from .tech import TechError

STOPS = (AreaError, CharError, DatasheetError, DiffusionError, LibertyError, LogicError, MeasureError, NetlistError,
         PlaceError, RouteError, cell.LayoutError, TechError, VerilogError)

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(prog="optra")
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("layout", help="draw cells into build/")
    draw.add_argument("cells", nargs="*",
                      help="cell names (default: every cells/*.cdl, followed by build/layout/digests.txt)")
    draw.add_argument("--digests", action="store_true",
                      help="only write build/layout/digests.txt from the digest file of every cell drawn")
    draw.add_argument("--cells-dir", type=Path, default=ROOT / "cells")
    draw.add_argument("--build-dir", type=Path, default=ROOT / "build")
    simulate = commands.add_parser("char", help="characterise cells into build/lib and build/verilog")
    simulate.add_argument("cells", nargs="*", help="cell names (default: every cells/*.cdl)")
    simulate.add_argument("-j", "--workers", type=int, default=len(os.sched_getaffinity(0)))
    simulate.add_argument("--build-dir", type=Path, default=ROOT / "build")
    sheets = commands.add_parser("views", help="write datasheets from lib/")
    sheets.add_argument("--lib-dir", type=Path, default=ROOT / "lib")
    sheets.add_argument("--lef-dir", type=Path, default=ROOT / "lef")
    sheets.add_argument("--out", type=Path, default=ROOT / "build" / "datasheets")
    scan = commands.add_parser("scan", help="bisect each register constraint at the extreme transition pairs")
    scan.add_argument("cells", nargs="+", help="register names")
    scan.add_argument("-j", "--workers", type=int, default=len(os.sched_getaffinity(0)))
    scan.add_argument("--out", type=Path, default=ROOT / "scans")
    count = commands.add_parser("budget", help="time step study, run counts and a two-core timing")
    count.add_argument("--out", type=Path, default=ROOT / "build" / "budget")
    compare = commands.add_parser("area", help="kit composite of every cell by search over the kit's functions")
    compare.add_argument("--lib", type=Path, default=Path("lib") / "optra_typ_1p20V_25C.lib",
                         help="OPTRA Liberty file, relative to the project (default: %(default)s)")
    compare.add_argument("--lef-dir", type=Path, default=Path("lef"))
    compare.add_argument("--out", type=Path, default=ROOT / "build" / "area.md")
    args = parser.parse_args(argv)
    try:
        if args.command == "views":
            from .char import datasheet
            return datasheet.views(args.lib_dir, args.lef_dir, args.out, ROOT / "scans")
        if args.command == "area":
            from . import area
            return area.main(args.out, args.lib, args.lef_dir)
        if args.command == "budget":
            from .char import budget
            return budget.main(args.out)
        if args.command == "scan":
            from .char import char
            return char.scan(args.cells, args.workers, out=args.out)
        if args.command == "char":
            names = args.cells or sorted(p.stem for p in (ROOT / "cells").glob("*.cdl"))
            from .char import char
            return char.characterise(names, args.workers, args.build_dir)
        if args.digests:
            if args.cells:
                parser.error("--digests draws no cell; give no cell names with it")
            return collect_digests(args.build_dir)
        if args.cells:
            return layout(args.cells, args.cells_dir, args.build_dir)
        code = layout(sorted(p.stem for p in args.cells_dir.glob("*.cdl")), args.cells_dir, args.build_dir)
        return collect_digests(args.build_dir) or code
    except STOPS as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
