import json
import math
import os
import sys

# KLayout's own Python has pya loaded before the script runs
if "pya" in sys.modules:
    import pya as db
else:
    import klayout.db as db

# Run as: klayout -zz -r layout/latchup_check.py -rd gds=build/gds/bgr_core.gds
# with -rd cell=NAME to check a cell other than the top cell.

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

RULES = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
RULE = "LU_b"
# The reach is a polygon inside its circle, whose sides come at most
# 1 - cos(pi / CORNERS) of the limit short of it, under 2 nm at the kit's.
# A part just inside the limit may so be reported, never one outside it.
CORNERS = 256


class LatchupCheckError(Exception):
    pass


def limit_um(path=None):
    path = path or os.path.join(os.environ.get("PDK_ROOT", ""), RULES)
    try:
        with open(path) as handle:
            value = json.load(handle)["drc_rules"][RULE]
    except OSError:
        raise LatchupCheckError("no rule file %s" % path)
    except (ValueError, KeyError, TypeError):
        raise LatchupCheckError("%s gives no %s" % (path, RULE))
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise LatchupCheckError("%s gives %s as %r, not a length" % (path, RULE, value))
    return float(value)


def top_cell(layout, path, name):
    if name:
        if not layout.has_cell(name):
            raise LatchupCheckError("%s has no cell named %s" % (path, name))
        return layout.cell(name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LatchupCheckError("%s has %d top cells; name one" % (path, len(tops)))
    return tops[0]


def reach(ties, distance):
    # Every point within distance of a tie lies in a tie, beside one of its
    # edges or around one of its convex corners, whose circles are drawn inside.
    circle = db.Polygon([db.Point(round(distance * math.cos(2 * math.pi * step / CORNERS)),
                                  round(distance * math.sin(2 * math.pi * step / CORNERS)))
                         for step in range(CORNERS)])
    near = ties + ties.edges().extended(0, 0, distance, distance, False)
    for corner in ties.corners_dots(-180, 0).each():
        near.insert(circle.moved(corner.p1.x, corner.p1.y))
    return near.merged()


def inspect(path, cell=None, rules=None):
    limit = limit_um(rules)
    if not os.path.isfile(path):
        raise LatchupCheckError("no GDS %s" % path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LatchupCheckError("cannot read %s: %s" % (path, str(error).splitlines()[0]))
    top = top_cell(layout, path, cell)

    def region(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

    activ = region(ACTIV)
    well = region(NWELL) + region(PWELL_BLOCK)
    nplus = (activ - region(PSD) - region(NSD_BLOCK) - well).merged()
    ties = (activ & region(PSD)) - well
    if nplus.is_empty():
        raise LatchupCheckError("%s holds no N+Activ outside NWell" % top.name)
    far = nplus - reach(ties, round(limit / layout.dbu))

    violations = []
    for polygon in sorted(far.each_merged(), key=lambda polygon: (polygon.bbox().center().y, polygon.bbox().center().x)):
        centre = polygon.bbox().center()
        violations.append("N+Activ outside NWell more than %.1f um from a substrate tie at (%.2f, %.2f)"
                          % (limit, centre.x * layout.dbu, centre.y * layout.dbu))
    return top.name, limit, nplus.count(), violations


def check(path, cell=None, rules=None):
    return inspect(path, cell, rules)[3]


def main():
    gds = globals().get("gds") or "build/gds/bgr_core.gds"
    try:
        name, limit, shapes, violations = inspect(gds, globals().get("cell"), globals().get("rules"))
    except Exception as error:
        print("latch-up check: error, %s" % error)
        sys.exit(2)
    for violation in violations:
        print(violation)
    if violations:
        count = len(violations)
        print("latch-up check: FAIL, %d part%s of N+Activ in %s beyond %.1f um (LU.b)"
              % (count, "" if count == 1 else "s", name, limit))
        sys.exit(1)
    print("latch-up check: pass, %d N+Activ shape%s in %s, each part within %.1f um of a substrate tie (LU.b)"
          % (shapes, "" if shapes == 1 else "s", name, limit))


if __name__ == "__main__":
    main()
