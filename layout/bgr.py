import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bgr_cell import write
from bgr_core import PORTS, build_core
from draw import METAL3, METAL4, Drawing, load_design, new_layout
from route import via_bar

# Run as: klayout -zz -r layout/bgr.py -rd design=designs/bgr.toml -rd cells=cells -rd out=build/gds/bgr.gds

STRAP = 0.5
STRAP_GAP = 0.8


def core_nets(path):
    # the nets of bgr that each port of its one bgr_core takes, in port order
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("*")]
    ports = next(words[2:] for words in lines if words[0].lower() == ".subckt" and words[1] == "bgr")
    cores = [words for words in lines if words[-1] == "bgr_core"]
    if len(cores) != 1 or len(cores[0]) != len(PORTS) + 2:
        raise ValueError("%s: bgr must hold one bgr_core with %d ports" % (path, len(PORTS)))
    return ports, dict(zip(PORTS, cores[0][1:-1]))


def build_bgr(layout, design, cells):
    ports, nets = core_nets(os.path.join(cells, "bgr.spice"))
    # The core's pins go unlabelled here. The kit's LVS deck names a net after
    # every label on it, so a strapped pair such as tap and fb would not match
    # the schematic's one port.
    core, floor = build_core(layout, design, os.path.join(cells, "bgr_core.spice"), labels=False)
    top = layout.create_cell("bgr")
    draw = Drawing(layout, top)
    draw.place(core, 0, 0)

    # STRAPS
    # One Metal3 strap for each net of bgr, below the core's pins, joins the
    # port trunks that the net takes. The supplies and the output take wide
    # straps with a bar of vias on each trunk.
    groups = {}
    for port in PORTS:
        groups.setdefault(nets[port], []).append(port)
    y = floor.pin_y - STRAP_GAP
    for net in sorted(groups):
        width = max(STRAP, max(floor.trunk_width[port] for port in groups[net]) - 1.0)
        y -= width / 2
        xs = [floor.trunk_x[port] for port in groups[net]]
        for port in groups[net]:
            x, half = floor.trunk_x[port], floor.trunk_width[port] / 2
            draw.box(METAL4, x - half, y - width / 2, x + half, floor.pin_y)
            via_bar(draw, x, y, 3, 4, 3 if half > 0.7 and width > STRAP else 1)
        draw.box(METAL3, min(xs) - 1.0, y - width / 2, max(xs) + 1.0, y + width / 2)
        if net in ports:
            draw.text(METAL3, net, min(xs), y)
        y -= width / 2 + STRAP_GAP
    missing = [port for port in ports if port not in groups]
    if missing:
        raise ValueError("bgr ports that no core port takes: %s" % " ".join(missing))
    return top


if __name__ == "__main__":
    layout = new_layout()
    build_bgr(layout, load_design(globals().get("design") or "designs/bgr.toml"), globals().get("cells") or "cells")
    write(layout, globals().get("out") or "build/gds/bgr.gds")
