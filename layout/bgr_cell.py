import os
import tomllib

import pya

# Run as: klayout -zz -r layout/bgr_cell.py -rd design=designs/bgr.toml -rd out=build/gds/bgr_cell.gds
# with KLAYOUT_PATH at the kit's klayout folder, so that SG13_dev loads.

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
TEXT = {METAL1: (8, 25), METAL3: (30, 25), METAL4: (50, 25)}

# npn13G2 (Nx = 1) terminals, relative to the PCell origin
COLLECTOR_TOP = 1.25
COLLECTOR_BAR_BOTTOM = 1.01
BASE_BOTTOM = -1.26
BASE_BAR_TOP = -1.02
BASE_BAR_HALF_WIDTH = 0.975
EMITTER_BOTTOM = -0.785
EMITTER_M1_HALF_WIDTH = 0.35
RING_ACTIV = (-3.15, -3.13, 3.15, 3.58)
# rppd contact pads reach this far past each end of the body
RPPD_PAD_REACH = 0.43

# ROUTING
VIA = 0.19
PAD = 0.4
STRIP = 0.4
TRACK = 0.3
COLLECTOR_X = 0.5
BASE_X = -0.5
EMITTER_X = 0.2
# track centres above the lower row of a channel
TRACK_Y = {"c1": 1.75, "c2": 2.30, "fb": 2.85, "b2": 3.40, "ec": 3.95, "e2": 4.50, "vss": 5.05}
TRUNK_ORDER = ["c1", "c2", "fb", "b2", "ec", "e2"]
TRUNK_WIDTH = 0.5
TRUNK_PITCH = 1.0
TRUNK_START = 1.5
GUARD_GAP = 0.6
GUARD_WIDTH = 1.0
GUARD_METAL = 0.6
CONT_SIZE = 0.16
CONT_PITCH = 0.36

# resistor block, below the guard ring
RES_PITCH = 2.0
RES_TOP_TERMINAL_Y = -5.6
RES_STRAP_GAP = 0.7
RES_CLEAR = 0.6


def load_design(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        self.cell.shapes(self.layer(spec)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def region(self, spec, region):
        self.cell.shapes(self.layer(spec)).insert(region)

    def text(self, spec, name, x, y):
        self.cell.shapes(self.layer(TEXT[spec])).insert(pya.DText(name, pya.DTrans(x, y)))

    def via_stack(self, x, y, bottom, top):
        # bottom and top metal numbers, pads on each metal between
        vias = {1: VIA1, 2: VIA2, 3: VIA3}
        metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4}
        for level in range(bottom, top):
            self.square(vias[level], x, y, VIA)
        for level in range(bottom + 1, top):
            self.square(metals[level], x, y, PAD)


def frame_region(layout, x1, y1, x2, y2, width):
    outer = pya.DBox(x1 - width, y1 - width, x2 + width, y2 + width)
    inner = pya.DBox(x1, y1, x2, y2)
    return pya.Region(outer.to_itype(layout.dbu)) - pya.Region(inner.to_itype(layout.dbu))


def points_along(start, stop, pitch):
    count = int((stop - start) // pitch) + 1
    used = (count - 1) * pitch
    first = start + (stop - start - used) / 2
    return [round(first + index * pitch, 3) for index in range(count)]


# ARRAY ROLES
UNITS_PER_SIDE = 3
RATIO_MAX = UNITS_PER_SIDE * UNITS_PER_SIDE - 1


# The R2 low-discrepancy sequence uses the plastic number. Ranking positions by
# it spreads any count of picks evenly over a unit of any size.
PLASTIC = 1.324717957244746


def spread_rank(x, y):
    return ((0.5 + x / PLASTIC + y / PLASTIC ** 2) % 1, y, x)


def roles(design):
    array = design["array"]
    unit_columns, unit_rows = array["unit_columns"], array["unit_rows"]
    k, ratio = array["k"], array["ratio"]
    if k != unit_columns * unit_rows:
        raise ValueError("array.k = %d does not fill one %d x %d unit" % (k, unit_columns, unit_rows))
    if not 1 <= ratio <= RATIO_MAX:
        raise ValueError("array.ratio = %d cannot be drawn, the %d units around Q1 hold 1 to %d times k"
                         % (ratio, RATIO_MAX, RATIO_MAX))
    if ratio * k % 2:
        raise ValueError("array.ratio x array.k = %d Q2 devices cannot sit in pairs about the array centre"
                         % (ratio * k))
    columns = unit_columns * UNITS_PER_SIDE + 2
    rows = unit_rows * UNITS_PER_SIDE + 2
    grid = {}
    for column in range(columns):
        for row in range(rows):
            if column in (0, columns - 1) or row in (0, rows - 1):
                grid[column, row] = "dummy"
                continue
            unit = ((column - 1) // unit_columns, (row - 1) // unit_rows)
            grid[column, row] = "q1" if unit == (1, 1) else "dummy"

    # Q2 takes mirrored pairs about the array centre, so its centroid is exact.
    # The first unit of each pair picks by spread rank and its mirror copies it.
    first_units = [(0, 0), (1, 0), (2, 0), (0, 1)]
    local = sorted(((x, y) for x in range(unit_columns) for y in range(unit_rows)),
                   key=lambda point: spread_rank(*point))
    pairs = ratio * k // 2
    for index, (unit_x, unit_y) in enumerate(first_units):
        count = pairs // len(first_units) + (1 if index < pairs % len(first_units) else 0)
        for x, y in local[:count]:
            column = 1 + unit_x * unit_columns + x
            row = 1 + unit_y * unit_rows + y
            grid[column, row] = "q2"
            grid[columns - 1 - column, rows - 1 - row] = "q2"
    return columns, rows, grid


NETS = {
    "q1": {"collector": "c1", "base": "fb", "emitter": "ec"},
    "q2": {"collector": "c2", "base": "b2", "emitter": "e2"},
}


# RESISTOR ORDER
def resistor_order(design):
    names = ["r1", "r2", "r3"]
    keyed = []
    for name in names:
        count = design["resistor"][name]["segments"]
        for index in range(count):
            keyed.append(((index + 0.5) / count, names.index(name), name))
    keyed.sort()
    dummies = design["resistor"]["dummies"]["each_end"]
    return ["dummy"] * dummies + [name for _, _, name in keyed] + ["dummy"] * dummies


def build(design):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("bgr_cell")
    draw = Drawing(layout, top)
    array = design["array"]
    pitch_x = array["pitch_x_um"]
    pitch_y = array["pitch_y_um"]
    columns, rows, grid = roles(design)

    # DEVICES
    if pya.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
    npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": array["nx"]})
    for (column, row), role in sorted(grid.items()):
        x, y = column * pitch_x, row * pitch_y
        top.insert(pya.DCellInstArray(npn.cell_index(), pya.DTrans(x, y)))

    array_left = RING_ACTIV[0]
    array_right = (columns - 1) * pitch_x + RING_ACTIV[2]
    array_bottom = RING_ACTIV[1]
    array_top = (rows - 1) * pitch_y + RING_ACTIV[3]

    # GUARD RING
    inner = (array_left - GUARD_GAP, array_bottom - GUARD_GAP, array_right + GUARD_GAP, array_top + GUARD_GAP)
    draw.region(ACTIV, frame_region(layout, *inner, GUARD_WIDTH))
    draw.region(PSD, frame_region(layout, array_left - 0.2, array_bottom - 0.2,
                                  array_right + 0.2, array_top + 0.2, GUARD_GAP + GUARD_WIDTH))
    centre = GUARD_WIDTH / 2
    ring_left = inner[0] - centre
    ring_right = inner[2] + centre
    ring_bottom = inner[1] - centre
    ring_top = inner[3] + centre
    draw.region(METAL1, frame_region(layout, ring_left + GUARD_METAL / 2, ring_bottom + GUARD_METAL / 2,
                                     ring_right - GUARD_METAL / 2, ring_top - GUARD_METAL / 2, GUARD_METAL))
    for x in points_along(ring_left, ring_right, CONT_PITCH):
        draw.square(CONT, x, ring_bottom, CONT_SIZE)
        draw.square(CONT, x, ring_top, CONT_SIZE)
    for y in points_along(ring_bottom + CONT_PITCH, ring_top - CONT_PITCH, CONT_PITCH):
        draw.square(CONT, ring_left, y, CONT_SIZE)
        draw.square(CONT, ring_right, y, CONT_SIZE)
    draw.text(METAL1, "vss", ring_left, (ring_bottom + ring_top) / 2)

    # DUMMY TIES
    tracks = {}
    for (column, row), role in grid.items():
        if role != "dummy":
            continue
        x, y = column * pitch_x, row * pitch_y
        draw.box(METAL1, x - EMITTER_M1_HALF_WIDTH, y + BASE_BOTTOM, x + EMITTER_M1_HALF_WIDTH, y + COLLECTOR_TOP)
        if row == 0:
            draw.box(METAL1, x - EMITTER_M1_HALF_WIDTH, ring_bottom, x + EMITTER_M1_HALF_WIDTH, y + BASE_BOTTOM)
        elif row == rows - 1:
            draw.box(METAL1, x - EMITTER_M1_HALF_WIDTH, y + COLLECTOR_TOP, x + EMITTER_M1_HALF_WIDTH, ring_top)
        elif column == 0:
            draw.box(METAL1, ring_left, y + BASE_BOTTOM, x - BASE_BAR_HALF_WIDTH, y + BASE_BAR_TOP)
        elif column == columns - 1:
            draw.box(METAL1, x + BASE_BAR_HALF_WIDTH, y + BASE_BOTTOM, ring_right, y + BASE_BAR_TOP)
        else:
            # an inner dummy, where Q2 takes fewer than eight units: base lead down to a vss track
            track_y = y - pitch_y + TRACK_Y["vss"]
            draw.box(METAL1, x + BASE_X - STRIP / 2, track_y - PAD / 2, x + BASE_X + STRIP / 2, y + BASE_BAR_TOP)
            draw.via_stack(x + BASE_X, track_y, 1, 3)
            tracks.setdefault((row - 1, "vss"), []).append(x + BASE_X)

    # DEVICE STUBS
    for (column, row), role in grid.items():
        if role == "dummy":
            continue
        nets = NETS[role]
        x, y = column * pitch_x, row * pitch_y
        # collector up to the channel above
        track_y = y + TRACK_Y[nets["collector"]]
        draw.box(METAL1, x + COLLECTOR_X - STRIP / 2, y + COLLECTOR_BAR_BOTTOM,
                 x + COLLECTOR_X + STRIP / 2, track_y + PAD / 2)
        draw.via_stack(x + COLLECTOR_X, track_y, 1, 3)
        tracks.setdefault((row, nets["collector"]), []).append(x + COLLECTOR_X)
        # base down to the channel below
        track_y = y - pitch_y + TRACK_Y[nets["base"]]
        draw.box(METAL1, x + BASE_X - STRIP / 2, track_y - PAD / 2, x + BASE_X + STRIP / 2, y + BASE_BAR_TOP)
        draw.via_stack(x + BASE_X, track_y, 1, 3)
        tracks.setdefault((row - 1, nets["base"]), []).append(x + BASE_X)
        # emitter down on Metal2
        track_y = y - pitch_y + TRACK_Y[nets["emitter"]]
        draw.box(METAL2, x + EMITTER_X - STRIP / 2, track_y - PAD / 2, x + EMITTER_X + STRIP / 2, y + EMITTER_BOTTOM + 0.2)
        draw.via_stack(x + EMITTER_X, track_y, 2, 3)
        tracks.setdefault((row - 1, nets["emitter"]), []).append(x + EMITTER_X)

    # TRUNKS
    trunk_x = {net: ring_left - GUARD_WIDTH / 2 - TRUNK_START - index * TRUNK_PITCH
               for index, net in enumerate(TRUNK_ORDER)}
    trunk_span = {net: [] for net in TRUNK_ORDER}

    def track(net, track_y, xs):
        if net == "vss":
            # vss tracks end on the guard ring
            draw.box(METAL3, ring_left - PAD / 2, track_y - TRACK / 2, max(xs) + PAD / 2, track_y + TRACK / 2)
            draw.via_stack(ring_left, track_y, 1, 3)
            return
        if net == "r1b":
            # r1b has no trunk, its track runs out to the cell's left edge
            left = min(trunk_x.values()) - TRUNK_WIDTH / 2
            draw.box(METAL3, left, track_y - TRACK / 2, max(xs) + PAD / 2, track_y + TRACK / 2)
            draw.text(METAL3, net, left + TRACK / 2, track_y)
            return
        draw.box(METAL3, trunk_x[net] - TRUNK_WIDTH / 2, track_y - TRACK / 2, max(xs) + PAD / 2, track_y + TRACK / 2)
        draw.square(VIA3, trunk_x[net], track_y, VIA)
        trunk_span[net].append(track_y)

    for (channel, net), xs in sorted(tracks.items()):
        track(net, channel * pitch_y + TRACK_Y[net], xs)

    # RESISTORS
    order = resistor_order(design)
    resistors = design["resistor"]
    longest = max(resistors[name]["l_um"] for name in ("r1", "r2", "r3"))
    strap_y = {}
    y = RES_TOP_TERMINAL_Y - RES_STRAP_GAP
    for name in ("r1", "r2", "r3"):
        strap_y["top", name] = y
        y -= RES_STRAP_GAP
    body_bottom = strap_y["top", "r3"] - RES_CLEAR - RPPD_PAD_REACH - longest
    y = body_bottom - RPPD_PAD_REACH - RES_CLEAR
    for name in ("r1", "r2", "r3"):
        strap_y["bottom", name] = y
        y -= RES_STRAP_GAP
    terminal_y = {"b2": RES_TOP_TERMINAL_Y}
    for net in ("e2", "ec", "fb", "r1b"):
        terminal_y[net] = y
        y -= RES_STRAP_GAP

    width = (len(order) - 1) * RES_PITCH
    first_x = (columns - 1) * pitch_x / 2 - width / 2
    if first_x - RES_PITCH / 2 < ring_left or first_x + width + RES_PITCH / 2 > ring_right:
        raise ValueError("the resistor row (%d segments) is wider than the guard ring" % len(order))
    chains = {name: [] for name in ("r1", "r2", "r3")}
    for position, name in enumerate(order):
        x = first_x + position * RES_PITCH
        spec = resistors["r1"] if name == "dummy" else resistors[name]
        segment = layout.create_cell("rppd", "SG13_dev", {
            "w": "%gu" % spec["w_um"], "l": "%gu" % spec["l_um"], "b": 0})
        top.insert(pya.DCellInstArray(segment.cell_index(), pya.DTrans(x - spec["w_um"] / 2, body_bottom)))
        pad_bottom = body_bottom - RPPD_PAD_REACH
        pad_top = body_bottom + spec["l_um"] + RPPD_PAD_REACH
        if name == "dummy":
            draw.box(METAL1, x - STRIP / 2, pad_bottom, x + STRIP / 2, ring_bottom)
        else:
            chains[name].append((x, pad_bottom, pad_top))

    def stub(x, pad_y, target_y, top_level):
        # Metal1 from a segment pad to a track, then vias up to the track's metal
        if target_y > pad_y:
            draw.box(METAL1, x - STRIP / 2, pad_y - 0.15, x + STRIP / 2, target_y + PAD / 2)
        else:
            draw.box(METAL1, x - STRIP / 2, target_y - PAD / 2, x + STRIP / 2, pad_y + 0.15)
        if top_level > 1:
            draw.via_stack(x, target_y, 1, top_level)

    ends = {"r1": ("ec", "r1b"), "r2": ("e2", "ec"), "r3": ("fb", "b2")}
    terminal_x = {net: [] for net in terminal_y}
    for name, segments in chains.items():
        for index in range(len(segments) - 1):
            side = "top" if index % 2 == 0 else "bottom"
            (x_a, bottom_a, top_a), (x_b, bottom_b, top_b) = segments[index], segments[index + 1]
            pad_a, pad_b = (top_a, top_b) if side == "top" else (bottom_a, bottom_b)
            track_y = strap_y[side, name]
            stub(x_a, pad_a, track_y, 2)
            stub(x_b, pad_b, track_y, 2)
            draw.box(METAL2, x_a - PAD / 2, track_y - PAD / 2, x_b + PAD / 2, track_y + PAD / 2)
        first, last = segments[0], segments[-1]
        last_side = "top" if len(segments) % 2 == 1 else "bottom"
        terminals = [(ends[name][0], first[0], first[1], "bottom"),
                     (ends[name][1], last[0], last[2] if last_side == "top" else last[1], last_side)]
        for net, x, pad_y, side in terminals:
            target_y = terminal_y[net]
            terminal_x[net].append(x)
            if (target_y > pad_y) == (side == "top"):
                stub(x, pad_y, target_y, 3)
                continue
            # The target lies across the segment body, so the lead rises to
            # Metal4 at the pad and crosses over the body and the straps.
            pad_centre = pad_y + (0.15 if side == "bottom" else -0.15)
            draw.via_stack(x, pad_centre, 1, 4)
            draw.box(METAL4, x - STRIP / 2, min(pad_centre, target_y) - PAD / 2,
                     x + STRIP / 2, max(pad_centre, target_y) + PAD / 2)
            draw.via_stack(x, target_y, 3, 4)

    for net, xs in terminal_x.items():
        track(net, terminal_y[net], xs)

    for net, spans in trunk_span.items():
        if not spans:
            continue
        low, high = min(spans) - TRUNK_WIDTH, max(spans) + TRUNK_WIDTH
        draw.box(METAL4, trunk_x[net] - TRUNK_WIDTH / 2, low, trunk_x[net] + TRUNK_WIDTH / 2, high)
        draw.text(METAL4, net, trunk_x[net], high - TRUNK_WIDTH / 2)

    return layout


def main():
    design = load_design(globals().get("design") or "designs/bgr.toml")
    layout = build(design)
    path = globals().get("out") or "build/gds/bgr_cell.gds"
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print("wrote %s" % path)


main()
