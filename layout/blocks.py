from dataclasses import dataclass, field

from draw import (ACTIV, CONT, CONT_PITCH, CONT_SIZE, GATPOLY, METAL1, METAL2, METAL4, METAL5, PAD, PSD, TOP_METAL1,
                  TOP_VIA1, VIA, VIA1, VIA4, Drawing, kit_cell, points_along)

# MOS STRAPS
# The kit's hv PCells put a 0.16 um Metal1 strip on each source and drain, at
# a pitch of l + 0.38 um, and end each poly finger 0.18 um past the Activ.
STRIP_PITCH = 0.38
STRIP_CENTRE = 0.15
ACTIV_OVERHANG = 0.30
POLY_ENDCAP = 0.18
STRAP_WIDTH = 0.36
BUS_REACH = 1.4
BUS_HEIGHT = 0.4
GATE_BAR = 0.4
GATE_OFFSET = 0.6
# a bus holds a bar of three vias where its terminal leaves
BAR_SPAN = 1.4
BAR_VIAS = 3

# TAPS
TAP_WIDTH = 1.0
TAP_IMPLANT = 0.2
# a row's tie strip below its foot, clear of the source straps' Metal1 there
TIE_ACTIV = 0.6
TIE_METAL_BOTTOM = 0.55
TIE_METAL_CLEAR = 0.2

# RESISTOR SEGMENTS
SEGMENT_PITCH = 2.0
PAD_REACH = 0.43
PAD_HEIGHT = 0.26
LEAD = 0.4
END_LEAD = 1.0
END_VIAS = 2
LEVEL_GAP = 0.7
LEVEL_START = 0.8

# MIM TABS
PLATE_MARGIN = 0.6
TAB = 1.8
TOP_VIA = 0.42
ISLAND = 3.4
ISLAND_GAP = 2.0


@dataclass
class Terminal:
    net: str
    x: float
    y: float
    level: int
    direction: str
    vias: int = 1


@dataclass
class Block:
    cell: object
    terminals: list = field(default_factory=list)
    kind: str = ""

    def box(self):
        return self.cell.dbbox()


def microns(value):
    return "%gu" % round(value * 1e6, 4)


# MOS
def mos(layout, name, model, w, l, ng, drain, gate, source):
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    kit_name = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model]
    draw.place(kit_cell(layout, kit_name, {"w": microns(w), "l": microns(l), "ng": ng}), 0, 0)
    finger = round(w * 1e6 / ng, 3)
    pitch = l * 1e6 + STRIP_PITCH
    right = ng * pitch + ACTIV_OVERHANG
    strips = [round(index * pitch + STRIP_CENTRE, 3) for index in range(ng + 1)]
    sources, drains = strips[0::2], strips[1::2]
    half = STRAP_WIDTH / 2

    # source bus below, long enough for a bar of vias
    bus_y = -BUS_REACH + BUS_HEIGHT / 2
    for x in sources:
        draw.box(METAL1, x - half, -BUS_REACH, x + half, 0.2)
        draw.square(VIA1, x, bus_y, VIA)
    source_left = sources[0] - 0.2
    draw.box(METAL2, source_left, -BUS_REACH, max(sources[-1] + 0.2, source_left + BAR_SPAN), -BUS_REACH + BUS_HEIGHT)

    # drain bus above, over the gate bar
    drain_y = finger + BUS_REACH - BUS_HEIGHT / 2
    for x in drains:
        draw.box(METAL1, x - half, finger - 0.2, x + half, finger + BUS_REACH)
        draw.square(VIA1, x, drain_y, VIA)
    drain_right = drains[-1] + 0.2
    draw.box(METAL2, min(drains[0] - 0.2, drain_right - BAR_SPAN), finger + BUS_REACH - BUS_HEIGHT,
             drain_right, finger + BUS_REACH)

    # gate bar and its contact past the last strip
    gate_x = right + GATE_OFFSET
    gate_y = finger + POLY_ENDCAP + GATE_BAR / 2
    draw.box(GATPOLY, STRIP_CENTRE + 0.19, finger + POLY_ENDCAP, gate_x + 0.25, finger + POLY_ENDCAP + GATE_BAR)
    # The bar is also contacted above each inner source strip, where no drain
    # lead crosses it, and strapped on Metal2. Contacted at one end only, the
    # bar of MP would be some 80 squares of poly long.
    contacts = sources[1:-1] if ng % 2 == 0 else sources[1:]
    for x in contacts + [gate_x]:
        draw.square(CONT, x, gate_y, CONT_SIZE)
        draw.square(METAL1, x, gate_y, PAD)
        draw.square(VIA1, x, gate_y, VIA)
    draw.box(METAL2, (contacts or [gate_x])[0] - PAD / 2, gate_y - PAD / 2, gate_x + PAD / 2, gate_y + PAD / 2)

    return Block(cell, [Terminal(drain, drain_right - BAR_SPAN / 2, drain_y, 2, "up", BAR_VIAS),
                        Terminal(gate, gate_x, gate_y, 2, "up"),
                        Terminal(source, source_left + BAR_SPAN / 2, bus_y, 2, "down", BAR_VIAS)], kind=model)


def mos_group(layout, name, units, taps=None, gap=1.5):
    # units: (name, model, w, l, ng, drain, gate, source), drawn left to right,
    # with a tap block from taps(index) between each two
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    terminals = []
    x = 0.0
    blocks = []
    for index, unit in enumerate(units):
        if index and taps:
            blocks.append(taps(index))
        blocks.append(mos(layout, *unit))
    for block in blocks:
        box = block.box()
        offset = x - box.left
        draw.place(block.cell, offset, 0)
        terminals += [Terminal(t.net, t.x + offset, t.y, t.level, t.direction) for t in block.terminals]
        x += box.width() + gap
    return Block(cell, terminals, kind=units[0][1])


# TAPS
# Drawn from layers rather than the kit's ntap1 PCell, whose well label makes
# the kit's LVS deck extract a device between the tie and the well
def tap(layout, name, kind, height, net):
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    draw.box(ACTIV, 0, 0, TAP_WIDTH, height)
    if kind == "ptap":
        draw.box(PSD, -TAP_IMPLANT, -TAP_IMPLANT, TAP_WIDTH + TAP_IMPLANT, height + TAP_IMPLANT)
    draw.box(METAL1, 0.08, 0.08, TAP_WIDTH - 0.08, height - 0.08)
    for y in points_along(0.3, height - 0.3, CONT_PITCH):
        draw.square(CONT, TAP_WIDTH / 2, y, CONT_SIZE)
    return Block(cell, [Terminal(net, TAP_WIDTH / 2, height - 0.5, 1, "up")], kind=kind)


def tie_strip(draw, taps, y):
    # A substrate tie along the foot of a row, from its first tap to its last,
    # with a Metal1 riser into each. The taps between blocks alone leave the
    # middle of a long-channel device beyond LU.b's reach of a tie.
    left = min(x for x, _ in taps)
    right = max(x for x, _ in taps) + TAP_WIDTH
    top = min(bottom for _, bottom in taps)
    draw.box(ACTIV, left, y - TIE_ACTIV, right, top)
    draw.box(PSD, left - TAP_IMPLANT, y - TIE_ACTIV - TAP_IMPLANT, right + TAP_IMPLANT, top + TAP_IMPLANT)
    metal_bottom, metal_top = y - TIE_METAL_BOTTOM, y - TIE_METAL_CLEAR
    draw.box(METAL1, left + 0.08, metal_bottom, right - 0.08, metal_top)
    for x in points_along(left + 0.3, right - 0.3, CONT_PITCH):
        draw.square(CONT, x, (metal_bottom + metal_top) / 2, CONT_SIZE)
    for x, bottom in taps:
        draw.box(METAL1, x + 0.08, metal_bottom, x + TAP_WIDTH - 0.08, bottom + 0.08)


# RESISTOR SEGMENTS
def segments(layout, name, kit_name, w, l, chains, dummies=0, dummy_net="vss"):
    # Each chain is its list of nodes, one more than its segments, with None
    # for a node that joins only its two segments
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    order = []
    for index, nodes in enumerate(chains):
        count = len(nodes) - 1
        order += [((position + 0.5) / count, index, position) for position in range(count)]
    order.sort()
    slots = [None] * dummies + [(index, position) for _, index, position in order] + [None] * dummies
    segment = kit_cell(layout, kit_name, {"w": microns(w), "l": microns(l), "b": 0})
    width, length = w * 1e6, l * 1e6
    bottom_pad = -PAD_REACH + 0.15
    top_pad = length + PAD_REACH - 0.15
    levels = len(chains)
    top_level = {index: top_pad + LEVEL_START + index * LEVEL_GAP for index in range(levels)}
    bottom_level = {index: bottom_pad - LEVEL_START - index * LEVEL_GAP for index in range(levels)}
    top_lead = top_pad + LEVEL_START + levels * LEVEL_GAP
    bottom_lead = bottom_pad - LEVEL_START - levels * LEVEL_GAP
    where = {}
    terminals = []
    for slot, entry in enumerate(slots):
        x = slot * SEGMENT_PITCH
        draw.place(segment, x - width / 2, 0)
        if entry is None:
            draw.box(METAL1, x - LEAD / 2, bottom_pad - 0.15, x + LEAD / 2, top_pad + 0.15)
            draw.box(METAL1, x - END_LEAD / 2, bottom_lead - 0.15, x + END_LEAD / 2, bottom_pad)
            terminals.append(Terminal(dummy_net, x, bottom_lead, 1, "down", END_VIAS))
        else:
            where[entry] = x

    def lead(x, side, to_y, width=LEAD):
        pad = top_pad if side == "top" else bottom_pad
        draw.box(METAL1, x - width / 2, min(pad, to_y) - 0.15, x + width / 2, max(pad, to_y) + 0.15)

    for index, nodes in enumerate(chains):
        count = len(nodes) - 1
        for position in range(count + 1):
            # node n joins segment n - 1 and segment n, at the top for odd n
            side = "top" if position % 2 == 1 else "bottom"
            xs = [where[index, n] for n in (position - 1, position) if 0 <= n < count]
            if len(xs) == 2:
                level = top_level[index] if side == "top" else bottom_level[index]
                for x in xs:
                    lead(x, side, level)
                    draw.square(VIA1, x, level, VIA)
                draw.box(METAL2, min(xs) - PAD / 2, level - PAD / 2, max(xs) + PAD / 2, level + PAD / 2)
            net = nodes[position]
            if net is None:
                continue
            x = xs[0] if position < count else xs[-1]
            lead_y = top_lead if side == "top" else bottom_lead
            lead(x, side, lead_y, END_LEAD)
            terminals.append(Terminal(net, x, lead_y, 1, "up" if side == "top" else "down", END_VIAS))
    return Block(cell, terminals, kind=kit_name)


# MIM CAPACITOR
def mim(layout, name, side, top_net, bottom_net):
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    size = side * 1e6
    capacitor = kit_cell(layout, "cmim", {"w": microns(side), "l": microns(side)})
    draw.place(capacitor, 0, 0)
    plate = capacitor.dbbox_per_layer(draw.layer(TOP_METAL1))
    # bottom plate tab, to the left
    tab_x = -PLATE_MARGIN - TAB
    draw.box(METAL5, tab_x, 1.0, -PLATE_MARGIN, 1.0 + TAB)
    draw.square(VIA4, tab_x + 0.5, 1.0 + TAB / 2, VIA)
    draw.square(METAL4, tab_x + 0.5, 1.0 + TAB / 2, PAD)
    # top plate, TopMetal1 on down to an island of Metal5. Magic reads a lone
    # TopVia1 as a sliver, so the island takes a 3 x 3 array.
    island_x = size / 2
    island_top = -PLATE_MARGIN - ISLAND_GAP
    island_bottom = island_top - ISLAND
    draw.box(TOP_METAL1, plate.left, island_bottom, plate.right, plate.bottom + 1.0)
    draw.box(METAL5, island_x - ISLAND / 2, island_bottom, island_x + ISLAND / 2, island_top)
    centre_y = island_top - ISLAND / 2 + 0.3
    for column in (-1, 0, 1):
        for row in (-1, 0, 1):
            draw.square(TOP_VIA1, island_x + column * 2 * TOP_VIA, centre_y + row * 2 * TOP_VIA, TOP_VIA)
    via_y = island_bottom + 0.3
    draw.square(VIA4, island_x, via_y, VIA)
    draw.square(METAL4, island_x, via_y, PAD)
    return Block(cell, [Terminal(bottom_net, tab_x + 0.5, 1.0 + TAB / 2, 4, "down"),
                        Terminal(top_net, island_x, via_y, 4, "down")], kind="cap_cmim")
