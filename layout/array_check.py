import os
import statistics
import sys
import tomllib
from dataclasses import dataclass, field

# KLayout's own Python has pya loaded before the script runs
if "pya" in sys.modules:
    import pya as db
else:
    import klayout.db as db

# Run as: klayout -zz -r layout/array_check.py -rd gds=build/gds/bgr_cell.gds -rd design=designs/bgr.toml
# with -rd cell=NAME to check a cell other than the top cell.

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
EMWIND = (33, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0)]
VIAS = [(19, 0), (29, 0), (49, 0)]
TEXT_DATATYPE = 25
VSS = "vss"
Q1_EMITTER = "ec"
Q2_EMITTER = "e2"

# One step of the kit's 5 nm manufacturing grid. A symmetric array puts both
# centroids on the array centre exactly, and windows on their grid positions.
GRID_STEP_UM = 0.005


class ArrayCheckError(Exception):
    pass


@dataclass
class Window:
    x: int
    y: int
    net: object


@dataclass
class Report:
    path: str
    windows: int = 0
    columns: int = 0
    rows: int = 0
    q1: int = 0
    q2: int = 0
    dummies: int = 0
    violations: list = field(default_factory=list)

    def verdict(self):
        if self.violations:
            count = len(self.violations)
            return "array check: FAIL, %d violation%s in %s" % (count, "" if count == 1 else "s", self.path)
        return ("array check: pass, %d windows on a %d x %d grid, Q1 %d, Q2 %d, %d dummies, "
                "guard ring closed on vss" % (self.windows, self.columns, self.rows, self.q1, self.q2, self.dummies))


# INPUT
def load(path, name=None):
    if not os.path.isfile(path):
        raise ArrayCheckError("no GDS at %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ArrayCheckError("cannot read %s: %s" % (path, str(error).splitlines()[0])) from error
    if name:
        top = layout.cell(name)
        if top is None:
            raise ArrayCheckError("%s has no cell named %s" % (path, name))
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ArrayCheckError("%s has %d top cells, expected one" % (path, len(tops)))
        top = tops[0]
    top.flatten(True)
    return layout, top


# CONNECTIVITY
def extract(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def conductor(spec, name):
        return l2n.make_polygon_layer(layout.layer(*spec), name)

    emwind = conductor(EMWIND, "emwind")
    cont = conductor(CONT, "cont")
    activ = conductor(ACTIV, "activ")
    psd = conductor(PSD, "psd")
    ptap = activ & psd
    l2n.register(ptap, "ptap")
    metals = [conductor(spec, "metal%d" % (index + 1)) for index, spec in enumerate(METALS)]
    vias = [conductor(spec, "via%d" % (index + 1)) for index, spec in enumerate(VIAS)]

    for region in [emwind, cont, ptap] + metals + vias:
        l2n.connect(region)
    l2n.connect(emwind, metals[0])
    l2n.connect(cont, metals[0])
    l2n.connect(cont, ptap)
    for index, via in enumerate(vias):
        l2n.connect(metals[index], via)
        l2n.connect(via, metals[index + 1])

    # labels on x/25 name the net of the metal x/0 below them
    for spec, metal in zip(METALS, metals):
        text_layer = layout.find_layer(spec[0], TEXT_DATATYPE)
        if text_layer is None:
            continue
        texts = l2n.make_text_layer(text_layer, "text%d" % spec[0])
        l2n.connect(metal, texts)

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    nets = list(circuit.each_net()) if circuit else []
    return l2n, nets, {"emwind": emwind, "cont": cont, "ptap": ptap, "metal1": metals[0]}


def labels(net):
    return set(filter(None, (net.name or "").split(",")))


def net_windows(l2n, nets, emwind):
    windows = []
    for net in nets:
        for polygon in l2n.shapes_of_net(net, emwind, True).each():
            centre = polygon.bbox().center()
            windows.append(Window(centre.x, centre.y, net))
    return windows


# GRID
def axis(values, size):
    # Coordinates closer than one window size belong to the same column or row.
    # The pitch is the median step, so that one stray window can't redefine the grid.
    clusters = [[values[0]]]
    for value in values[1:]:
        if value - clusters[-1][-1] > size:
            clusters.append([])
        clusters[-1].append(value)
    medians = [statistics.median(cluster) for cluster in clusters]
    if len(medians) == 1:
        return medians[0], 0, 1
    span = medians[-1] - medians[0]
    steps = round(span / statistics.median(b - a for a, b in zip(medians, medians[1:])))
    return medians[0], span / steps, steps + 1


def place(value, origin, pitch):
    if pitch == 0:
        return 0, value - origin
    index = round((value - origin) / pitch)
    return index, value - origin - index * pitch


# GUARD RING
def encloses(polygon, windows):
    # Dummy windows sit on Metal1 fingers of the ring itself, so we test against
    # the outer contour and ask for a hole besides.
    if polygon.holes() == 0:
        return False
    contour = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return windows.inside(contour).count() == windows.count()


def metal_ring(l2n, vss_nets, layer, windows):
    region = db.Region()
    for net in vss_nets:
        region += l2n.shapes_of_net(net, layer, True)
    for polygon in region.merged().each():
        if encloses(polygon, windows):
            return db.Region(polygon)
    return None


def ptap_ring(region, windows):
    # The devices' own substrate rings merge into a mesh whose outer contour
    # encloses the array too, so the guard ring is the one with a hole around
    # every window.
    for polygon in region.merged().each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if windows.inside(inside).count() == windows.count():
                return db.Region(polygon)
    return None


def bare_sides(hole, contacts):
    # Corner contacts belong to no side
    centres = [polygon.bbox().center() for polygon in contacts.each()]
    across = lambda c: hole.bottom <= c.y <= hole.top
    along = lambda c: hole.left <= c.x <= hole.right
    sides = {
        "left": [c for c in centres if c.x < hole.left and across(c)],
        "right": [c for c in centres if c.x > hole.right and across(c)],
        "bottom": [c for c in centres if c.y < hole.bottom and along(c)],
        "top": [c for c in centres if c.y > hole.top and along(c)],
    }
    return [side for side, found in sides.items() if not found]


# CHECKS
def labelled(nets, name, violations):
    found = [net for net in nets if name in labels(net)]
    if not found:
        violations.append("no net is labelled %s" % name)
    if len(found) > 1:
        violations.append("%s is on %d separate nets" % (name, len(found)))
    for net in found:
        if len(labels(net)) > 1:
            violations.append("%s is shorted to %s" % (name, ", ".join(sorted(labels(net) - {name}))))
    return {net.cluster_id for net in found}


def positions_text(places):
    shown = ", ".join("column %d row %d" % place for place in places[:4])
    return shown + (", ..." if len(places) > 4 else "")


def inspect(path, k, ratio, cell=None):
    report = Report(str(path))
    violations = report.violations
    layout, top = load(str(path), cell)
    dbu = layout.dbu
    step = round(GRID_STEP_UM / dbu)
    um = lambda value: "%.3f" % (value * dbu)

    window_region = db.Region(top.begin_shapes_rec(layout.layer(*EMWIND)))
    if window_region.is_empty():
        raise ArrayCheckError("%s has no emitter windows on EmWind %d/%d" % (path, *EMWIND))
    l2n, nets, layers = extract(layout, top)
    windows = net_windows(l2n, nets, layers["emwind"])
    report.windows = len(windows)

    # nets and groups
    vss_ids = labelled(nets, VSS, violations)
    q1_ids = labelled(nets, Q1_EMITTER, violations)
    q2_ids = labelled(nets, Q2_EMITTER, violations)
    dummies = [window for window in windows if window.net.cluster_id in vss_ids]
    q1 = [window for window in windows if window.net.cluster_id in q1_ids - vss_ids]
    q2 = [window for window in windows if window.net.cluster_id in q2_ids - vss_ids - q1_ids]
    stray = len(windows) - len(dummies) - len(q1) - len(q2)
    report.q1, report.q2, report.dummies = len(q1), len(q2), len(dummies)
    if stray:
        violations.append("%d windows are on a net that is not %s, %s or %s" % (stray, Q1_EMITTER, Q2_EMITTER, VSS))
    if len(q1) != k:
        violations.append("%s holds %d windows, expected %d (Q1)" % (Q1_EMITTER, len(q1), k))
    if len(q2) != ratio * k:
        violations.append("%s holds %d windows, expected %d (Q2)" % (Q2_EMITTER, len(q2), ratio * k))

    # positions
    width = max(polygon.bbox().width() for polygon in window_region.each())
    height = max(polygon.bbox().height() for polygon in window_region.each())
    x0, pitch_x, columns = axis(sorted(window.x for window in windows), width)
    y0, pitch_y, rows = axis(sorted(window.y for window in windows), height)
    report.columns, report.rows = columns, rows
    occupants = {}
    position = {}
    for window in windows:
        column, dx = place(window.x, x0, pitch_x)
        row, dy = place(window.y, y0, pitch_y)
        position[id(window)] = column, row
        occupants.setdefault((column, row), []).append(window)
        if abs(dx) > step or abs(dy) > step:
            violations.append("window at column %d row %d is off its grid position by (%s, %s) um"
                              % (column, row, um(dx), um(dy)))
    for row in range(rows):
        for column in range(columns):
            found = occupants.get((column, row), [])
            if not found:
                violations.append("missing window at column %d row %d" % (column, row))
            elif len(found) > 1:
                violations.append("%d windows at column %d row %d" % (len(found), column, row))

    # overlaps and window size
    # Windows that overlap are counted from the drawn shapes. Two that were merged
    # before the GDS was written are one polygon, which shows only by its size.
    drawn = [polygon.bbox().center() for polygon in window_region.each()]
    merged = [polygon.bbox() for polygon in window_region.merged().each()]
    size = statistics.mode((box.width(), box.height()) for box in merged)
    for box in merged:
        column, row = place(box.center().x, x0, pitch_x)[0], place(box.center().y, y0, pitch_y)[0]
        count = sum(1 for centre in drawn if box.contains(centre))
        if count > 1:
            violations.append("%d emitter windows overlap at column %d row %d" % (count, column, row))
        elif (box.width(), box.height()) != size:
            violations.append("window at column %d row %d is %s x %s um, most windows are %s x %s um"
                              % (column, row, um(box.width()), um(box.height()), um(size[0]), um(size[1])))

    # dummies on the outer ring of positions, and (8 - ratio) k more inside
    inner_dummies = []
    for (column, row), found in sorted(occupants.items(), key=lambda item: (item[0][1], item[0][0])):
        outer = column in (0, columns - 1) or row in (0, rows - 1)
        dummy = all(window.net.cluster_id in vss_ids for window in found)
        if outer and not dummy:
            violations.append("outer position column %d row %d is not a dummy" % (column, row))
        if not outer and dummy:
            inner_dummies.append((column, row))
    expected = max(columns - 2, 0) * max(rows - 2, 0) - k - ratio * k
    if len(inner_dummies) != expected:
        violations.append("%d inner positions are dummies, expected %d (%s)"
                          % (len(inner_dummies), expected, positions_text(inner_dummies) or "none"))

    # Q1 in the centre unit
    inner_columns, inner_rows = columns - 2, rows - 2
    if inner_columns < 3 or inner_rows < 3 or inner_columns % 3 or inner_rows % 3:
        violations.append("inner positions %d x %d do not divide into 3 x 3 units" % (inner_columns, inner_rows))
    elif q1:
        unit_columns, unit_rows = inner_columns // 3, inner_rows // 3
        centre = {(column, row)
                  for column in range(1 + unit_columns, 1 + 2 * unit_columns)
                  for row in range(1 + unit_rows, 1 + 2 * unit_rows)}
        taken = {position[id(window)] for window in q1}
        if taken != centre:
            units = sorted({((column - 1) // unit_columns, (row - 1) // unit_rows) for column, row in taken})
            violations.append("Q1 does not occupy exactly the centre unit (1, 1), its windows are in unit %s"
                              % " and ".join("(%d, %d)" % unit for unit in units))

    # common centroid
    centre_x = x0 + pitch_x * (columns - 1) / 2
    centre_y = y0 + pitch_y * (rows - 1) / 2
    for name, group in (("Q1", q1), ("Q2", q2)):
        if not group:
            continue
        dx = sum(window.x for window in group) / len(group) - centre_x
        dy = sum(window.y for window in group) / len(group) - centre_y
        if abs(dx) > step or abs(dy) > step:
            violations.append("%s centroid is off the array centre by (%s, %s) um" % (name, um(dx), um(dy)))

    # guard ring
    outline = window_region.merged()
    metal = metal_ring(l2n, [net for net in nets if net.cluster_id in vss_ids], layers["metal1"], outline)
    ptap = ptap_ring(layers["ptap"], outline)
    if metal is None:
        violations.append("guard ring Metal1 on %s is not closed around the windows" % VSS)
    if ptap is None:
        violations.append("guard ring Activ and pSD is not closed around the windows")
    if metal is not None and ptap is not None:
        contacts = layers["cont"].interacting(metal).interacting(ptap)
        if contacts.is_empty():
            violations.append("guard ring has no Cont between its Metal1 and its Activ")
        else:
            for side in bare_sides(ptap.holes().bbox(), contacts):
                violations.append("guard ring has no Cont on its %s side" % side)

    return report


def check(path, k, ratio, cell=None):
    return inspect(path, k, ratio, cell).violations


def main():
    try:
        gds = globals().get("gds") or "build/gds/bgr_cell.gds"
        with open(globals().get("design") or "designs/bgr.toml", "rb") as handle:
            array = tomllib.load(handle)["array"]
        report = inspect(gds, array["k"], array["ratio"], globals().get("cell"))
    except Exception as error:
        print("array check: error, %s" % error)
        sys.exit(2)
    for violation in report.violations:
        print(violation)
    print(report.verdict())
    sys.exit(1 if report.violations else 0)


if __name__ == "__main__":
    main()
