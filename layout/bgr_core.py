import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bgr_cell import build_cell, write
from blocks import Block, Terminal, mim, mos, mos_group, segments, tap
from draw import METAL3, METAL4, PAD, Drawing, load_design, new_layout
from route import Floor, Row, Wiring

# Run as: klayout -zz -r layout/bgr_core.py -rd design=designs/bgr.toml -rd netlist=cells/bgr_core.spice
#   -rd out=build/gds/bgr_core.gds

PORTS = ["vdd", "vss", "vout", "tap", "fb", "ng", "ngp", "trim0", "trim1", "trim2", "trim3", "trim4"]
MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "cap_cmim", "bgr_cell"}
# widest finger drawn, for devices that the schematic gives as one long finger
FINGER_MAX = 20e-6
TAP_HEIGHT = 6.0
CELL_LEAD = 1.5

# WIRING
# The supplies, every wire in series with R1, the output and the path from ng
# to MP's gate, which bgr closes at the pins, are wide.
# Metal3 has about 0.1 Ohm a square, so 250 um of a 0.3 um track is 80 Ohm,
# which tilts the mirror copies on vdd and adds to R1 through the trim.
SUPPLY = Wiring(track=2.0, trunk=3.0, stub=1.2, vias=3)
SERIES = Wiring(track=1.5, trunk=2.0, stub=1.2, vias=3)
OUTPUT = Wiring(track=1.0, trunk=1.5, stub=1.2, vias=3)
WIRING = {"vdd": SUPPLY, "vss": SUPPLY, "vout": OUTPUT, "ng": OUTPUT, "ngp": OUTPUT, "r1b": SERIES,
          "trim_node0": SERIES, "trim_node1": SERIES, "trim_node2": SERIES, "trim_node3": SERIES}


# NETLIST
class Device:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params

    def value(self, key):
        return float(self.params[key])


def read_netlist(path, subckt="bgr_core"):
    devices = {}
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == subckt
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if not inside:
                continue
            model = next((index for index, word in enumerate(words) if word in MODELS), None)
            if model is None or not words[0].startswith("X"):
                raise ValueError("%s: a line the layout cannot place: %s" % (path, line.strip()))
            params = dict(word.split("=", 1) for word in words[model + 1:])
            devices[words[0][1:]] = Device(words[0][1:], words[1:model], words[model], params)
    if not devices:
        raise ValueError("%s holds no subcircuit %s" % (path, subckt))
    return devices


class Parts:
    def __init__(self, devices):
        self.devices = devices
        self.used = set()

    def take(self, name):
        if name not in self.devices:
            raise ValueError("the netlist has no device %s" % name)
        self.used.add(name)
        return self.devices[name]

    def chain(self, prefix):
        # series segments PREFIX_1 .. PREFIX_n, as nodes from the first's to the last's
        names = sorted((name for name in self.devices if name.startswith(prefix + "_")),
                       key=lambda name: int(name.rsplit("_", 1)[1]))
        if not names:
            raise ValueError("the netlist has no segments %s_*" % prefix)
        nodes = [self.take(names[0]).nets[0]]
        for name in names:
            device = self.devices[name]
            if device.nets[0] != nodes[-1]:
                raise ValueError("%s does not continue the chain %s" % (name, prefix))
            nodes.append(device.nets[1])
            self.used.add(name)
        return [self.devices[names[0]]], nodes

    def left(self):
        return sorted(set(self.devices) - self.used)


def transistor(device, name=None, width=None, fingers=None):
    w = width or device.value("w")
    ng = fingers or max(int(device.params.get("ng", 1)), math.ceil(w / FINGER_MAX - 1e-9))
    drain, gate, source, _ = device.nets
    return (name or device.name, device.model, w, device.value("l"), ng, drain, gate, source)


def halves(device):
    # two halves of one device, for a common-centroid pair
    w = device.value("w") / 2
    return [transistor(device, device.name + "_a", w, 1), transistor(device, device.name + "_b", w, 1)]


def dummy(model, w, l, rail, name):
    return (name, model, w, l, 1, rail, rail, rail)


def centroid_pair(layout, group, first, second, tap_kind, rail):
    # halves in the order first, second, second, first between two dummies, with a tap between each two
    a1, b1 = halves(first)
    a2, b2 = halves(second)
    model, w, l = first.model, a1[2], a1[3]
    units = [dummy(model, w, l, rail, group + "_dummy_left"), a1, a2, b2, b1, dummy(model, w, l, rail, group + "_dummy_right")]
    return mos_group(layout, group, units,
                     taps=lambda index: tap(layout, "%s_tap%d" % (group, index), tap_kind, TAP_HEIGHT, rail))


def single(layout, device):
    return mos(layout, *transistor(device))


def row_taps(layout, name, blocks, kind, net):
    # a tap before each block and after the last keeps every device within reach of one
    taps = []
    for index in range(len(blocks) + 1):
        taps.append(tap(layout, "%s_tap%d" % (name, index), kind, TAP_HEIGHT, net))
    placed = []
    for index, block in enumerate(blocks):
        placed += [taps[index], block]
    return placed + [taps[-1]]


# CELL LEADS
def cell_block(layout, design):
    cell, ends = build_cell(layout, design)
    leads = layout.create_cell("bgr_cell_leads")
    draw = Drawing(layout, leads)
    draw.place(cell, 0, 0)
    top = cell.dbbox().top + CELL_LEAD
    terminals = []
    for net in ("c1", "c2", "fb"):
        x, y, _ = ends[net]
        draw.box(METAL4, x - 0.25, y - 0.25, x + 0.25, top + PAD / 2)
        terminals.append(Terminal(net, x, top, 4, "up"))
    x, y, _ = ends["r1b"]
    draw.box(METAL3, x - 2.0, y - 0.15, x + 0.3, y + 0.15)
    terminals.append(Terminal("r1b", x - 1.7, y, 3, "down"))
    x, y, metal = ends["vss"]
    terminals.append(Terminal("vss", x, y, metal, "up"))
    return Block(leads, terminals, kind="bgr_cell")


# STEPS
def trim_switches(layout, parts):
    switches = [single(layout, parts.take("MT%d" % bit)) for bit in range(4, -1, -1)]
    return Row("trim switches", row_taps(layout, "switch", switches, "ptap", "vss"), thick=True)


def trim_segments(layout, parts):
    first, nodes = parts.chain("RT4")
    for bit in range(3, -1, -1):
        _, more = parts.chain("RT%d" % bit)
        if more[0] != nodes[-1]:
            raise ValueError("RT%d does not follow the trim chain" % bit)
        nodes += more[1:]
    named = {nodes[0], nodes[-1]} | {parts.devices["MT%d" % bit].nets[0] for bit in range(5)}
    chain = [node if node in named else None for node in nodes]
    device = first[0]
    trim = segments(layout, "trim", "rppd", device.value("w"), device.value("l"), [chain])
    return Row("trim segments", [trim])


def capacitors(layout, parts, cell):
    blocks = [cell]
    for name in ("CC", "CN", "CB"):
        device = parts.take(name)
        blocks.append(mim(layout, name.lower(), device.value("w"), device.nets[0], device.nets[1]))
    return Row("cell and capacitors", blocks, gap=6.0)


def divider(layout, parts):
    first4, nodes4 = parts.chain("R4")
    _, nodes5 = parts.chain("R5")
    device = first4[0]
    block = segments(layout, "divider", "rppd", device.value("w"), device.value("l"), [
        [node if node in ("vout", "tap") else None for node in nodes4],
        [node if node in ("tap", "vss") else None for node in nodes5]], dummies=1)
    bias = []
    for prefix in ("RB1", "RB2"):
        first, nodes = parts.chain(prefix)
        ends = {nodes[0], nodes[-1]}
        bias.append(segments(layout, prefix.lower(), "rhigh", first[0].value("w"), first[0].value("l"),
                             [[node if node in ends else None for node in nodes]]))
    return Row("divider and bias resistors", [block] + bias)


def nmos_row(layout, parts):
    cascodes = centroid_pair(layout, "cascodes", parts.take("MC1"), parts.take("MC2"), "ptap", "vss")
    # the pull-down's output first, so that its current leaves the vss track
    # before the mirrors tap it
    outputs = sorted((name for name in parts.devices if name.startswith("MPO_")), key=lambda n: int(n[4:]))
    first = parts.take(outputs[0])
    for name in outputs[1:]:
        parts.take(name)
    pulldown = mos(layout, *transistor(first, "MPO", first.value("w") * len(outputs), len(outputs)))
    others = [single(layout, parts.take(name)) for name in ("MB", "MBD", "MAD", "MAS", "MPD")]
    for name in ("MBS", "MBG"):
        others += [single(layout, parts.take(device)) for device in sorted(parts.devices)
                   if device.startswith(name + "_")]
    return Row("nmos", row_taps(layout, "nmos", [pulldown, cascodes] + others, "ptap", "vss"), thick=True, tie=True)


def pmos_row(layout, parts):
    mirror = centroid_pair(layout, "mirror", parts.take("MM1"), parts.take("MM2"), "ntap", "vdd")
    names = ["MBR", "MAF", "MSC", "MA", "MS"]
    names += sorted(name for name in parts.devices if name.startswith("MBP_"))
    others = [single(layout, parts.take(name)) for name in names]
    # the pass device first, so that its current leaves the vdd track before
    # the mirror and its copies tap it
    passing = single(layout, parts.take("MP"))
    return Row("pmos", row_taps(layout, "pmos", [passing, mirror] + others, "ntap", "vdd"), well=True, thick=True)


def filters(layout, parts):
    # the trim gates' rhigh sits here with the other long rhigh segments
    blocks = []
    for prefix in ["RF", "RS"] + ["RG%d" % bit for bit in range(5)]:
        first, nodes = parts.chain(prefix)
        ends = {nodes[0], nodes[-1]}
        blocks.append(segments(layout, prefix.lower(), "rhigh", first[0].value("w"), first[0].value("l"),
                               [[node if node in ends else None for node in nodes]]))
    return Row("filter, start-up and trim gate resistors", blocks)


def build_core(layout, design, netlist, labels=True):
    parts = Parts(read_netlist(netlist))
    core = layout.create_cell("bgr_core")
    parts.take("cell")
    floor = Floor(layout, core)
    floor.add(trim_switches(layout, parts))
    floor.add(trim_segments(layout, parts))
    floor.add(capacitors(layout, parts, cell_block(layout, design)))
    floor.add(divider(layout, parts))
    floor.add(nmos_row(layout, parts))
    floor.add(pmos_row(layout, parts))
    floor.add(filters(layout, parts))
    if parts.left():
        raise ValueError("devices the layout does not place: %s" % " ".join(parts.left()))
    floor.route(PORTS, WIRING, labels)
    return core, floor


if __name__ == "__main__":
    layout = new_layout()
    build_core(layout, load_design(globals().get("design") or "designs/bgr.toml"),
               globals().get("netlist") or "cells/bgr_core.spice")
    write(layout, globals().get("out") or "build/gds/bgr_core.gds")
