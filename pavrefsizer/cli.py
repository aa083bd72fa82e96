import argparse
import sys
from pathlib import Path

from . import design, netlist, netlist_check


class _Parser(argparse.ArgumentParser):
    # One line on stderr instead of the usage block
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def _netlist(args):
    point = design.load(args.design)
    source = Path(args.design).as_posix()
    target = netlist.write(point, source, args.out)
    array = point.array
    resistors = point.resistors
    segments = resistors.r1.segments + resistors.r2.segments + resistors.r3.segments
    print(
        f"wrote {target.as_posix()}: {array.q1} Q1, {array.q2} Q2, "
        f"{array.dummies} dummy {array.device}, {segments} {netlist.RESISTOR} segments, "
        f"{2 * resistors.dummies_each_end} dummy {netlist.RESISTOR}"
    )


def _check_netlist(args):
    result = netlist_check.run(args.files, args.cells)
    for violation in result.violations:
        print(violation)
    if result.violations:
        print(f"netlist check: FAIL, {len(result.violations)} violations")
        return 1
    print(f"netlist check: pass, {result.files} files, {result.instances} instances")
    return 0


def _parser():
    parser = _Parser(prog="pavrefsizer")
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")
    command = commands.add_parser("netlist", help="write the bandgap cell netlist")
    command.add_argument("--design", default="designs/bgr.toml", help="design point")
    command.add_argument("--out", default="cells", help="output folder")
    command.set_defaults(run=_netlist)

    # CHECKS
    check = commands.add_parser("check", help="check the generated views")
    checks = check.add_subparsers(dest="check", required=True, metavar="check")
    command = checks.add_parser("netlist", help="check the cell netlists against the kit")
    command.add_argument("files", nargs="*", metavar="FILE", help="netlists to check instead of a folder")
    command.add_argument("--cells", help="folder whose .spice files are checked, cells by default")
    command.set_defaults(run=_check_netlist)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        return args.run(args) or 0
    except (ValueError, OSError) as error:
        print(f"pavrefsizer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
