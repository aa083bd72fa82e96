import argparse
import sys
from pathlib import Path

from . import budgets, centre, check, crossing, design, loop, netlist, netlist_check, report, sizing, spice, trim_check, trim_target, vbe_fit


class _Parser(argparse.ArgumentParser):
    # One line on stderr instead of the usage block
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def _netlist(args):
    point = design.load(args.design)
    source = Path(args.design).as_posix()
    targets = netlist.write(point, source, args.out)
    array = point.array
    resistors = point.resistors
    segments = resistors.r1.segments + resistors.r2.segments + resistors.r3.segments
    print(
        f"wrote {', '.join(target.as_posix() for target in targets)}: {array.q1} Q1, {array.q2} Q2, "
        f"{array.dummies} dummy {array.device}, {segments} {netlist.RESISTOR} segments in the cell, "
        f"{2 * resistors.dummies_each_end} dummy {netlist.RESISTOR}, default trim code {point.core.default_code}"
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


def _fit(args):
    vbe_fit.main(args.out, args.png, args.cores)


def _size(args):
    point = design.load(args.design)
    fit = vbe_fit.load(args.fit, "tt")
    result = sizing.size(point, fit, args.limits)
    width = max(len(figure.name) for figure in result.figures)
    for figure in result.figures:
        print(f"{figure.name.ljust(width)}  {figure.value:12.6g} {figure.unit:6}  {figure.source}")
    print()
    for line in budgets.lines(point, args.folder, args.cores, fit=fit, limits=args.limits):
        print(line)
    print()
    params, figures = loop.device_figures(point, Path(args.folder) / "loop_devices")
    print(loop.table(loop.margins(point, params, figures)))
    if args.write:
        # The trim target is found on the new sizes, so they are written out first
        command = "pavrefsizer size --write"
        folder = Path(args.folder) / "target"
        folder.mkdir(parents=True, exist_ok=True)
        sized = folder / Path(args.design).name
        sizing.write(point, result, sized, command)
        code, tc, vout, runs = trim_target.run(design.load(sized), folder, args.cores)
        trim = trim_target.Trim(vout, tc, code, result.lsb_v)
        print()
        print(f"trim target at tt: vout {vout:.6f} V at code {code:.3f}, box TC {tc:.2f} ppm/C, {runs} runs")
        for path in sizing.write(point, result, args.design, command, trim):
            print(f"wrote {path.as_posix()}")


def _centre(args):
    point = design.load(args.design)
    wanted = centre.conditions()
    codes = centre.codes_around(point.core.default_code, args.window)
    table = centre.run(point, args.folder, args.cores, codes, wanted, args.extracted)
    chosen = centre.choose(table, wanted)
    print(f"{'code':>4}  " + "  ".join(f"{corner:>16}" for corner in centre.CROSSING) + "  worst at")
    for code in sorted(table):
        worst = {name: max(value for condition, value in table[code].items() if condition[0] == name)
                 for name in centre.CROSSING}
        where = max(wanted, key=lambda condition: table[code][condition])
        mark = "  chosen" if code == chosen else ""
        print(f"{code:>4}  " + "  ".join(f"{worst[name]:16.2f}" for name in centre.CROSSING)
              + f"  {centre.label(where)}{mark}")
    if args.write:
        centre.write(args.design, chosen)
        print(f"wrote default_code = {chosen} to {Path(args.design).as_posix()}")


def _crossing(args):
    for line in crossing.lines(crossing.from_environment()):
        print(line)


def _check_relations(args):
    point = design.load(args.design)
    fit = vbe_fit.load(args.fit, "tt")
    pending = check.read_pending(args.pending) if args.pending else set()
    rows, search = check.relations(point, fit, args.folder, args.cores)
    for line in check.table(rows, pending):
        print(line)
    print(f"R1/R2 scale for zero TC at 27 C: {search['r1_scale_zero_tc']:.4f}, {search['runs']} runs")
    target = next(row for row in rows if row.name == "trim_target")
    print(f"trim target vout at 27 C: {target.hand:.2f} mV by hand, {target.simulated:.2f} mV in the design point, "
          f"{target.simulated - target.hand:+.2f} mV apart")
    lines, failed = check.verdicts(rows, pending)
    for line in lines:
        print(line)
    return 1 if failed else 0


def _check_trim(args):
    lines, faults = trim_check.report(trim_check.run(args.folder))
    for line in lines + faults:
        print(line)
    if faults:
        print(f"trim check: FAIL, {len(faults)} faults")
        return 1
    print("trim check: pass")
    return 0


def _report_cell(args):
    return report.cell(args.report, args.design, args.fit)


def _parser():
    parser = _Parser(prog="pavrefsizer")
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")
    command = commands.add_parser("netlist", help="write the bandgap cell netlist")
    command.add_argument("--design", default="designs/bgr.toml", help="design point")
    command.add_argument("--out", default="cells", help="output folder")
    command.set_defaults(run=_netlist)

    # DESIGN
    command = commands.add_parser("fit", help="fit Vg0, m and NF of npn13G2 to equation 11")
    command.add_argument("--out", default="designs/vbe_fit.toml", help="fitted figures")
    command.add_argument("--png", default="build/fit/vbe_fit.png", help="plot of VBE and the residual")
    command.add_argument("--cores", type=int, default=2, help="ngspice runs at once")
    command.set_defaults(run=_fit)

    command = commands.add_parser("size", help="size the cell from the fit and the specification")
    command.add_argument("--design", default="designs/bgr.toml", help="design point")
    command.add_argument("--fit", default="designs/vbe_fit.toml", help="fitted figures")
    command.add_argument("--limits", default="signoff/bgr.limits.toml", help="locked specification")
    command.add_argument("--folder", default="build/budgets", help="run folders of the device bench and the trim target")
    command.add_argument("--cores", type=int, default=2, help="ngspice runs at once")
    command.add_argument("--write", action="store_true", help="rewrite the design point")
    command.set_defaults(run=_size)

    command = commands.add_parser("centre", help="choose the default trim code between the crossing corners")
    command.add_argument("--design", default="designs/bgr.toml", help="design point")
    command.add_argument("--folder", default="build/centre", help="run folders")
    command.add_argument("--cores", type=int, default=2, help="ngspice runs at once")
    command.add_argument("--window", type=int, default=centre.WINDOW, help="codes on each side of the default one")
    command.add_argument("--extracted", help="extracted bgr_core netlist in place of the schematic one")
    command.add_argument("--write", action="store_true", help="rewrite the default code in the design point")
    command.set_defaults(run=_centre)

    command = commands.add_parser("crossing", help="the tc bench at tt, ss and ff MOS with signoff's corner, for its crossing row")
    command.set_defaults(run=_crossing)

    # CHECKS
    command = commands.add_parser("check", help="hand figures beside simulation, or a check of the views")
    command.add_argument("--design", default="designs/bgr.toml", help="design point")
    command.add_argument("--fit", default="designs/vbe_fit.toml", help="fitted figures")
    command.add_argument("--folder", default="build/check", help="run folders")
    command.add_argument("--cores", type=int, default=2, help="ngspice runs at once")
    command.add_argument("--pending", help="pending list whose release:check_ rows are listed misses")
    command.set_defaults(run=_check_relations)
    checks = command.add_subparsers(dest="check", required=False, metavar="check")
    command = checks.add_parser("netlist", help="check the cell netlists against the kit")
    command.add_argument("files", nargs="*", metavar="FILE", help="netlists to check instead of a folder")
    command.add_argument("--cells", help="folder whose .spice files are checked, cells by default")
    command.set_defaults(run=_check_netlist)
    command = checks.add_parser("trim", help="vout at every trim code of bgr_core at tt and 27 C")
    command.add_argument("--folder", default="build/trim", help="run folder")
    command.set_defaults(run=_check_trim)

    # REPORTS
    command = commands.add_parser("report", help="signoff's figures beside the hand figures")
    reports = command.add_subparsers(dest="report_kind", required=True, metavar="report")
    command = reports.add_parser("cell", help="the cell bench after extraction")
    command.add_argument("--report", default="build/signoff/bgr/report.json", help="signoff's report")
    command.add_argument("--design", default="designs/bgr.toml", help="design point")
    command.add_argument("--fit", default="designs/vbe_fit.toml", help="fitted figures")
    command.set_defaults(run=_report_cell)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        return args.run(args) or 0
    except (ValueError, OSError, spice.SpiceError) as error:
        print(f"pavrefsizer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
