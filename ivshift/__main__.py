"""ivshift command line"""

import argparse
import os
import sys
from pathlib import Path

from ivshift.char.corner import characterise, log
from ivshift.liberty import write_library
from ivshift.report import write as write_results

DEFAULT_CORNERS = ["tt_1p20V_25C_fresh"]
DEFAULT_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_2"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ivshift")
    commands = parser.add_subparsers(dest="command", required=True)
    lib = commands.add_parser("lib", help="characterise corners and write their Liberty")
    lib.add_argument("--corner", action="append", help="corner name, repeatable")
    lib.add_argument("--cell", action="append", help="cell name, repeatable")
    lib.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    lib.add_argument("--root", default="build")
    report = commands.add_parser("report", help="write doc/results.md from the last run")
    report.add_argument("--corner", default=DEFAULT_CORNERS[0])
    report.add_argument("--root", default="build")
    args = parser.parse_args(argv)

    if args.command == "lib":
        for corner in args.corner or DEFAULT_CORNERS:
            results = characterise(corner, args.cell or DEFAULT_CELLS, jobs=args.jobs, root=args.root)
            path = write_library(corner, results, Path(args.root) / "lib" / f"ivshift_{corner}.lib")
            log(f"wrote {path}")
    if args.command == "report":
        log(f"wrote {write_results(args.corner, args.root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
