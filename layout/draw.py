import tomllib

import pya

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICK_GATE_OXIDE = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}
METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3}

# VIA STACK
VIA = 0.19
PAD = 0.4
CONT_SIZE = 0.16
CONT_PITCH = 0.36


def load_design(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def new_layout():
    if pya.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def kit_cell(layout, name, params):
    return layout.create_cell(name, "SG13_dev", params)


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

    def place(self, child, x, y):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(x, y)))

    def via_stack(self, x, y, bottom, top):
        # bottom and top metal numbers, pads on each metal between
        for level in range(bottom, top):
            self.square(VIAS[level], x, y, VIA)
        for level in range(bottom + 1, top):
            self.square(METALS[level], x, y, PAD)


def frame_region(layout, x1, y1, x2, y2, width):
    outer = pya.DBox(x1 - width, y1 - width, x2 + width, y2 + width)
    inner = pya.DBox(x1, y1, x2, y2)
    return pya.Region(outer.to_itype(layout.dbu)) - pya.Region(inner.to_itype(layout.dbu))


def points_along(start, stop, pitch):
    count = int((stop - start) // pitch) + 1
    used = (count - 1) * pitch
    first = start + (stop - start - used) / 2
    return [round(first + index * pitch, 3) for index in range(count)]
