from blocks import tie_strip
from draw import (METAL2, METAL3, METAL4, METALS, NWELL, PAD, THICK_GATE_OXIDE, VIA, VIAS, Drawing)

# CHANNELS
# Rows of blocks stack upwards with a channel below each and one above the
# last. A terminal reaches the channel on its side on Metal2 (upwards) or
# Metal4 (downwards), each net has one Metal3 track in each channel it uses,
# and a net in more than one channel, or a port, joins its tracks on a Metal4
# trunk left of the rows.
TRACK = 0.3
TRACK_GAP = 0.5
CHANNEL_MARGIN = 1.2
STUB = 0.3
TRUNK = 0.6
TRUNK_GAP = 0.8
TRUNK_CLEAR = 3.0
VIA_PITCH = 0.41
BLOCK_GAP = 2.0
WELL_MARGIN = 1.0
PIN_DEPTH = 2.0


class Wiring:
    """Track width, trunk width, stub width and vias in a bar, for a net that carries current."""

    def __init__(self, track, trunk, stub, vias):
        self.track = track
        self.trunk = trunk
        self.stub = stub
        self.vias = vias


SIGNAL = Wiring(TRACK, TRUNK, STUB, 1)


class Row:
    def __init__(self, name, blocks, gap=BLOCK_GAP, well=False, thick=False, tie=False):
        self.name = name
        self.blocks = blocks
        self.gap = gap
        self.well = well
        self.thick = thick
        self.tie = tie
        self.offsets = []
        x = 0.0
        for block in blocks:
            box = block.box()
            self.offsets.append((x - box.left, -box.bottom))
            x += box.width() + gap
        self.width = x - gap
        self.height = max(block.box().height() for block in blocks)

    def terminals(self):
        for block, (dx, dy) in zip(self.blocks, self.offsets):
            for terminal in block.terminals:
                yield terminal, dx, dy


class Floor:
    def __init__(self, layout, cell):
        self.draw = Drawing(layout, cell)
        self.rows = []
        self.trunk_x = {}
        self.trunk_width = {}
        self.pin_y = None

    def add(self, row):
        self.rows.append(row)

    def route(self, ports, wiring=None, labels=True):
        draw = self.draw
        wiring = wiring or {}
        kind = lambda net: wiring.get(net, SIGNAL)

        # CHANNEL NETS
        channels = [set() for _ in range(len(self.rows) + 1)]
        for index, row in enumerate(self.rows):
            for terminal, _, _ in row.terminals():
                channels[index + (1 if terminal.direction == "up" else 0)].add(terminal.net)
        missing = [net for net in ports if not any(net in nets for nets in channels)]
        if missing:
            raise ValueError("ports with no terminal: %s" % " ".join(missing))

        # STACK
        y = 0.0
        track_y = []
        row_y = []
        for index, nets in enumerate(channels):
            tracks = {}
            level = y + CHANNEL_MARGIN
            for net in sorted(nets):
                tracks[net] = level + kind(net).track / 2
                level += kind(net).track + TRACK_GAP
            track_y.append(tracks)
            y = level - TRACK_GAP + CHANNEL_MARGIN if nets else y + 2 * CHANNEL_MARGIN
            if index < len(self.rows):
                row_y.append(y)
                y += self.rows[index].height

        # BLOCKS AND WELLS
        for row, y0 in zip(self.rows, row_y):
            for block, (dx, dy) in zip(row.blocks, row.offsets):
                draw.place(block.cell, dx, y0 + dy)
            box = (-WELL_MARGIN, y0 - WELL_MARGIN, row.width + WELL_MARGIN, y0 + row.height + WELL_MARGIN)
            if row.well:
                draw.box(NWELL, *box)
            if row.thick:
                draw.box(THICK_GATE_OXIDE, *box)
            if row.tie:
                taps = [(dx, y0 + dy) for block, (dx, dy) in zip(row.blocks, row.offsets) if block.kind == "ptap"]
                tie_strip(draw, taps, y0)

        # STUBS
        reach = [dict() for _ in channels]
        for index, (row, y0) in enumerate(zip(self.rows, row_y)):
            for terminal, dx, dy in row.terminals():
                x, y = terminal.x + dx, terminal.y + y0 + dy
                channel = index + (1 if terminal.direction == "up" else 0)
                target = track_y[channel][terminal.net]
                net = kind(terminal.net)
                vias = min(net.vias, terminal.vias)
                width = net.stub if vias > 1 else STUB
                if terminal.direction == "up":
                    self.bar(x, y, terminal.level, 2, vias)
                    draw.box(METAL2, x - width / 2, y, x + width / 2, target + PAD / 2)
                    self.bar(x, target, 2, 3, vias)
                else:
                    self.bar(x, y, terminal.level, 4, vias)
                    draw.box(METAL4, x - width / 2, target - PAD / 2, x + width / 2, y)
                    self.bar(x, target, 3, 4, vias)
                reach[channel].setdefault(terminal.net, []).append(x)

        # TRUNKS
        used = {}
        for index, nets in enumerate(channels):
            for net in nets:
                used.setdefault(net, []).append(index)
        trunked = list(ports) + sorted(net for net, where in used.items() if len(where) > 1 and net not in ports)
        self.trunk_x = {}
        self.trunk_width = {net: kind(net).trunk for net in trunked}
        edge = -TRUNK_CLEAR
        for net in trunked:
            self.trunk_x[net] = edge - kind(net).trunk / 2
            edge -= kind(net).trunk + TRUNK_GAP
        self.pin_y = -PIN_DEPTH
        for net in trunked:
            x = self.trunk_x[net]
            half = kind(net).trunk / 2
            ys = [track_y[index][net] for index in used[net]]
            low = self.pin_y if net in ports else min(ys)
            draw.box(METAL4, x - half, low - half, x + half, max(ys) + kind(net).track / 2)
            for track in ys:
                self.bar(x, track, 3, 4, kind(net).vias)
            if net in ports and labels:
                draw.text(METAL4, net, x, self.pin_y)

        # TRACKS
        for index, nets in enumerate(reach):
            for net, xs in nets.items():
                left = self.trunk_x.get(net, min(xs))
                y = track_y[index][net]
                half = kind(net).track / 2
                reach_x = max(kind(net).stub, kind(net).trunk) / 2
                draw.box(METAL3, left - reach_x, y - half, max(xs) + reach_x, y + half)

    def bar(self, x, y, level, to, count):
        via_bar(self.draw, x, y, level, to, count)


def via_bar(draw, x, y, level, to, count):
    # vias in a row along x from one metal to another, with pads on each
    low, high = sorted((level, to))
    span = (count - 1) * VIA_PITCH
    for step in range(count):
        for cut in range(low, high):
            draw.square(VIAS[cut], x - span / 2 + step * VIA_PITCH, y, VIA)
    for metal in range(low, high + 1):
        draw.box(METALS[metal], x - span / 2 - PAD / 2, y - PAD / 2, x + span / 2 + PAD / 2, y + PAD / 2)
