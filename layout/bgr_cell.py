import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (ACTIV, CONT, CONT_PITCH, CONT_SIZE, METAL1, METAL2, METAL3, METAL4, PAD, PSD, VIA, VIA3,
                  Drawing, frame_region, kit_cell, load_design, new_layout, points_along)

# Run as: klayout -zz -r layout/bgr_cell.py -rd design=designs/bgr.toml -rd out=build/gds/bgr_cell.gds
# with KLAYOUT_PATH at the kit's klayout folder, so that SG13_dev loads.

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

# resistor block, below the guard ring
RES_PITCH = 2.0
RES_TOP_TERMINAL_Y = -5.6
RES_STRAP_GAP = 0.7
RES_CLEAR = 0.6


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


class Array:
    def __init__(self, design):
        array = design["array"]
        self.nx = array["nx"]
        self.pitch_x = array["pitch_x_um"]
        self.pitch_y = array["pitch_y_um"]
        self.columns, self.rows, self.grid = roles(design)
        self.left = RING_ACTIV[0]
        self.right = (self.columns - 1) * self.pitch_x + RING_ACTIV[2]
        self.bottom = RING_ACTIV[1]
        self.top = (self.rows - 1) * self.pitch_y + RING_ACTIV[3]

    def at(self, column, row):
        return column * self.pitch_x, row * self.pitch_y


class Ring:
    def __init__(self, array):
        self.inner = (array.left - GUARD_GAP, array.bottom - GUARD_GAP, array.right + GUARD_GAP, array.top + GUARD_GAP)
        centre = GUARD_WIDTH / 2
        self.left = self.inner[0] - centre
        self.right = self.inner[2] + centre
        self.bottom = self.inner[1] - centre
        self.top = self.inner[3] + centre


# DEVICES
def place_array(layout, draw, array):
    npn = kit_cell(layout, "npn13G2", {"Nx": array.nx})
    for (column, row), role in sorted(array.grid.items()):
        draw.place(npn, *array.at(column, row))


# GUARD RING
def draw_guard_ring(layout, draw, array):
    ring = Ring(array)
    draw.region(ACTIV, frame_region(layout, *ring.inner, GUARD_WIDTH))
    draw.region(PSD, frame_region(layout, array.left - 0.2, array.bottom - 0.2,
                                  array.right + 0.2, array.top + 0.2, GUARD_GAP + GUARD_WIDTH))
    draw.region(METAL1, frame_region(layout, ring.left + GUARD_METAL / 2, ring.bottom + GUARD_METAL / 2,
                                     ring.right - GUARD_METAL / 2, ring.top - GUARD_METAL / 2, GUARD_METAL))
    for x in points_along(ring.left, ring.right, CONT_PITCH):
        draw.square(CONT, x, ring.bottom, CONT_SIZE)
        draw.square(CONT, x, ring.top, CONT_SIZE)
    for y in points_along(ring.bottom + CONT_PITCH, ring.top - CONT_PITCH, CONT_PITCH):
        draw.square(CONT, ring.left, y, CONT_SIZE)
        draw.square(CONT, ring.right, y, CONT_SIZE)
    draw.text(METAL1, "vss", ring.left, (ring.bottom + ring.top) / 2)
    return ring


# DUMMY TIES
def tie_dummies(draw, array, ring, tracks):
    for (column, row), role in array.grid.items():
        if role != "dummy":
            continue
        x, y = array.at(column, row)
        draw.box(METAL1, x - EMITTER_M1_HALF_WIDTH, y + BASE_BOTTOM, x + EMITTER_M1_HALF_WIDTH, y + COLLECTOR_TOP)
        if row == 0:
            draw.box(METAL1, x - EMITTER_M1_HALF_WIDTH, ring.bottom, x + EMITTER_M1_HALF_WIDTH, y + BASE_BOTTOM)
        elif row == array.rows - 1:
            draw.box(METAL1, x - EMITTER_M1_HALF_WIDTH, y + COLLECTOR_TOP, x + EMITTER_M1_HALF_WIDTH, ring.top)
        elif column == 0:
            draw.box(METAL1, ring.left, y + BASE_BOTTOM, x - BASE_BAR_HALF_WIDTH, y + BASE_BAR_TOP)
        elif column == array.columns - 1:
            draw.box(METAL1, x + BASE_BAR_HALF_WIDTH, y + BASE_BOTTOM, ring.right, y + BASE_BAR_TOP)
        else:
            # an inner dummy, where Q2 takes fewer than eight units: base lead down to a vss track
            track_y = y - array.pitch_y + TRACK_Y["vss"]
            draw.box(METAL1, x + BASE_X - STRIP / 2, track_y - PAD / 2, x + BASE_X + STRIP / 2, y + BASE_BAR_TOP)
            draw.via_stack(x + BASE_X, track_y, 1, 3)
            tracks.setdefault((row - 1, "vss"), []).append(x + BASE_X)


# DEVICE STUBS
def stub_devices(draw, array, tracks):
    for (column, row), role in array.grid.items():
        if role == "dummy":
            continue
        nets = NETS[role]
        x, y = array.at(column, row)
        # collector up to the channel above
        track_y = y + TRACK_Y[nets["collector"]]
        draw.box(METAL1, x + COLLECTOR_X - STRIP / 2, y + COLLECTOR_BAR_BOTTOM,
                 x + COLLECTOR_X + STRIP / 2, track_y + PAD / 2)
        draw.via_stack(x + COLLECTOR_X, track_y, 1, 3)
        tracks.setdefault((row, nets["collector"]), []).append(x + COLLECTOR_X)
        # base down to the channel below
        track_y = y - array.pitch_y + TRACK_Y[nets["base"]]
        draw.box(METAL1, x + BASE_X - STRIP / 2, track_y - PAD / 2, x + BASE_X + STRIP / 2, y + BASE_BAR_TOP)
        draw.via_stack(x + BASE_X, track_y, 1, 3)
        tracks.setdefault((row - 1, nets["base"]), []).append(x + BASE_X)
        # emitter down on Metal2
        track_y = y - array.pitch_y + TRACK_Y[nets["emitter"]]
        draw.box(METAL2, x + EMITTER_X - STRIP / 2, track_y - PAD / 2, x + EMITTER_X + STRIP / 2, y + EMITTER_BOTTOM + 0.2)
        draw.via_stack(x + EMITTER_X, track_y, 2, 3)
        tracks.setdefault((row - 1, nets["emitter"]), []).append(x + EMITTER_X)


# TRUNKS
class Trunks:
    def __init__(self, draw, ring):
        self.draw = draw
        self.ring = ring
        self.x = {net: ring.left - GUARD_WIDTH / 2 - TRUNK_START - index * TRUNK_PITCH
                  for index, net in enumerate(TRUNK_ORDER)}
        self.spans = {net: [] for net in TRUNK_ORDER}

    def track(self, net, track_y, xs):
        draw = self.draw
        if net == "vss":
            # vss tracks end on the guard ring
            draw.box(METAL3, self.ring.left - PAD / 2, track_y - TRACK / 2, max(xs) + PAD / 2, track_y + TRACK / 2)
            draw.via_stack(self.ring.left, track_y, 1, 3)
            return
        if net == "r1b":
            # r1b has no trunk, its track runs out to the cell's left edge
            left = min(self.x.values()) - TRUNK_WIDTH / 2
            draw.box(METAL3, left, track_y - TRACK / 2, max(xs) + PAD / 2, track_y + TRACK / 2)
            draw.text(METAL3, net, left + TRACK / 2, track_y)
            return
        draw.box(METAL3, self.x[net] - TRUNK_WIDTH / 2, track_y - TRACK / 2, max(xs) + PAD / 2, track_y + TRACK / 2)
        draw.square(VIA3, self.x[net], track_y, VIA)
        self.spans[net].append(track_y)

    def channels(self, tracks, pitch_y):
        for (channel, net), xs in sorted(tracks.items()):
            self.track(net, channel * pitch_y + TRACK_Y[net], xs)

    def finish(self):
        for net, spans in self.spans.items():
            if not spans:
                continue
            low, high = min(spans) - TRUNK_WIDTH, max(spans) + TRUNK_WIDTH
            x = self.x[net]
            self.draw.box(METAL4, x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
            self.draw.text(METAL4, net, x, high - TRUNK_WIDTH / 2)


# RESISTORS
def resistor_rows(design, ring):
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
    return body_bottom, strap_y, terminal_y


def place_resistors(layout, draw, design, array, ring, body_bottom):
    order = resistor_order(design)
    resistors = design["resistor"]
    width = (len(order) - 1) * RES_PITCH
    first_x = (array.columns - 1) * array.pitch_x / 2 - width / 2
    if first_x - RES_PITCH / 2 < ring.left or first_x + width + RES_PITCH / 2 > ring.right:
        raise ValueError("the resistor row (%d segments) is wider than the guard ring" % len(order))
    chains = {name: [] for name in ("r1", "r2", "r3")}
    for position, name in enumerate(order):
        x = first_x + position * RES_PITCH
        spec = resistors["r1"] if name == "dummy" else resistors[name]
        segment = kit_cell(layout, "rppd", {"w": "%gu" % spec["w_um"], "l": "%gu" % spec["l_um"], "b": 0})
        draw.place(segment, x - spec["w_um"] / 2, body_bottom)
        pad_bottom = body_bottom - RPPD_PAD_REACH
        pad_top = body_bottom + spec["l_um"] + RPPD_PAD_REACH
        if name == "dummy":
            draw.box(METAL1, x - STRIP / 2, pad_bottom, x + STRIP / 2, ring.bottom)
        else:
            chains[name].append((x, pad_bottom, pad_top))
    return chains


def stub(draw, x, pad_y, target_y, top_level):
    # Metal1 from a segment pad to a track, then vias up to the track's metal
    if target_y > pad_y:
        draw.box(METAL1, x - STRIP / 2, pad_y - 0.15, x + STRIP / 2, target_y + PAD / 2)
    else:
        draw.box(METAL1, x - STRIP / 2, target_y - PAD / 2, x + STRIP / 2, pad_y + 0.15)
    if top_level > 1:
        draw.via_stack(x, target_y, 1, top_level)


def strap_chains(draw, chains, strap_y):
    for name, segments in chains.items():
        for index in range(len(segments) - 1):
            side = "top" if index % 2 == 0 else "bottom"
            (x_a, bottom_a, top_a), (x_b, bottom_b, top_b) = segments[index], segments[index + 1]
            pad_a, pad_b = (top_a, top_b) if side == "top" else (bottom_a, bottom_b)
            track_y = strap_y[side, name]
            stub(draw, x_a, pad_a, track_y, 2)
            stub(draw, x_b, pad_b, track_y, 2)
            draw.box(METAL2, x_a - PAD / 2, track_y - PAD / 2, x_b + PAD / 2, track_y + PAD / 2)


def lead_chain_ends(draw, chains, terminal_y):
    ends = {"r1": ("ec", "r1b"), "r2": ("e2", "ec"), "r3": ("fb", "b2")}
    terminal_x = {net: [] for net in terminal_y}
    for name, segments in chains.items():
        first, last = segments[0], segments[-1]
        last_side = "top" if len(segments) % 2 == 1 else "bottom"
        terminals = [(ends[name][0], first[0], first[1], "bottom"),
                     (ends[name][1], last[0], last[2] if last_side == "top" else last[1], last_side)]
        for net, x, pad_y, side in terminals:
            target_y = terminal_y[net]
            terminal_x[net].append(x)
            if (target_y > pad_y) == (side == "top"):
                stub(draw, x, pad_y, target_y, 3)
                continue
            # The target lies across the segment body, so the lead rises to
            # Metal4 at the pad and crosses over the body and the straps.
            pad_centre = pad_y + (0.15 if side == "bottom" else -0.15)
            draw.via_stack(x, pad_centre, 1, 4)
            draw.box(METAL4, x - STRIP / 2, min(pad_centre, target_y) - PAD / 2,
                     x + STRIP / 2, max(pad_centre, target_y) + PAD / 2)
            draw.via_stack(x, target_y, 3, 4)
    return terminal_x


def build_cell(layout, design):
    top = layout.create_cell("bgr_cell")
    draw = Drawing(layout, top)
    array = Array(design)
    place_array(layout, draw, array)
    ring = draw_guard_ring(layout, draw, array)
    tracks = {}
    tie_dummies(draw, array, ring, tracks)
    stub_devices(draw, array, tracks)
    trunks = Trunks(draw, ring)
    trunks.channels(tracks, array.pitch_y)
    body_bottom, strap_y, terminal_y = resistor_rows(design, ring)
    chains = place_resistors(layout, draw, design, array, ring, body_bottom)
    strap_chains(draw, chains, strap_y)
    terminal_x = lead_chain_ends(draw, chains, terminal_y)
    for net, xs in terminal_x.items():
        trunks.track(net, terminal_y[net], xs)
    trunks.finish()
    return top, ends(trunks, ring, terminal_y)


# ENDS FOR THE LEVEL ABOVE
def ends(trunks, ring, terminal_y):
    # net: (x, y, metal) of a point that the level above may join
    found = {net: (trunks.x[net], max(trunks.spans[net]) + TRUNK_WIDTH / 2, 4) for net in ("c1", "c2", "fb")}
    found["r1b"] = (min(trunks.x.values()) - TRUNK_WIDTH / 2, terminal_y["r1b"], 3)
    found["vss"] = (ring.right - 3 * GUARD_WIDTH, ring.top, 1)
    return found


def write(layout, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print("wrote %s" % path)


if __name__ == "__main__":
    layout = new_layout()
    build_cell(layout, load_design(globals().get("design") or "designs/bgr.toml"))
    write(layout, globals().get("out") or "build/gds/bgr_cell.gds")
