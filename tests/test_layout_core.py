from pathlib import Path

import klayout.db as db
import pytest

import klayout_run
from klayout_run import copy_tree

ROOT = Path(__file__).resolve().parents[1]
CORE_PORTS = {"vdd", "vss", "vout", "tap", "fb", "ng", "ngp", "trim0", "trim1", "trim2", "trim3", "trim4"}
METALS = [(8, 0), (10, 0), (30, 0), (50, 0)]
MIM = (36, 0)


def klayout(tree, script, **values):
    options = [item for key, value in values.items() for item in ("-rd", f"{key}={value}")]
    return klayout_run.klayout(f"layout/{script}", *options, cwd=tree)


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    return copy_tree(tmp_path_factory.mktemp("core"))


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def built(tree):
    run = klayout(tree, "bgr.py", design="designs/bgr.toml", cells="cells", out="bgr.gds")
    assert run.returncode == 0, run.stdout + run.stderr
    return read(tree / "bgr.gds")


@pytest.fixture(scope="module")
def core(tree):
    run = klayout(tree, "bgr_core.py", design="designs/bgr.toml", netlist="cells/bgr_core.spice", out="bgr_core.gds")
    assert run.returncode == 0, run.stdout + run.stderr
    return read(tree / "bgr_core.gds")


def labels(layout, name):
    # a label counts only where it sits on its metal in the named cell itself
    cell = layout.cell(name)
    found = set()
    for metal in METALS:
        text_layer = layout.find_layer(metal[0], 25)
        metal_layer = layout.find_layer(*metal)
        if text_layer is None or metal_layer is None:
            continue
        shapes = list(db.Region(cell.shapes(metal_layer)).merged().each())
        for text in cell.shapes(text_layer).each():
            if any(polygon.inside(text.text.trans.disp) for polygon in shapes):
                found.add(text.text.string)
    return found


def test_ports_labelled_on_metal_in_each_top_cell(built, core):
    assert CORE_PORTS <= labels(core, "bgr_core")
    assert labels(built, "bgr") == {"vdd", "vss", "vout"}


# The kit's LVS deck names a net after every label on it, so the core inside
# bgr carries no labels of its own
def test_core_inside_bgr_is_unlabelled(built):
    assert labels(built, "bgr_core") == set()


def test_no_wire_over_any_capacitor(built):
    top = built.cell("bgr")
    mim = db.Region(top.begin_shapes_rec(built.find_layer(*MIM)))
    assert mim.count() == 3
    for metal in METALS:
        wires = db.Region(top.begin_shapes_rec(built.find_layer(*metal)))
        assert (wires & mim).is_empty(), metal


def instance_centres(layout, parent, names):
    cell = layout.cell(parent)
    found = {}
    for instance in cell.each_inst():
        name = instance.cell.name
        if name in names:
            found[name] = instance.dbbox().center().x
    assert set(found) == set(names)
    return found


@pytest.mark.parametrize("group, first, second", [("mirror", "MM1", "MM2"), ("cascodes", "MC1", "MC2")])
def test_pairs_share_their_centroid(built, group, first, second):
    centres = instance_centres(built, group, [f"{first}_a", f"{first}_b", f"{second}_a", f"{second}_b"])
    assert centres[f"{first}_a"] != centres[f"{second}_a"]
    one = (centres[f"{first}_a"] + centres[f"{first}_b"]) / 2
    other = (centres[f"{second}_a"] + centres[f"{second}_b"]) / 2
    assert one == pytest.approx(other, abs=0.005)


# NETLISTS THAT ARE REFUSED
@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".ends", "XMX vout vout vss vss sg13_hv_nmos w=1e-06 l=1e-06 ng=1\n.ends", 1),
     "devices the layout does not place: MX"),
    (lambda text: text.replace("XMS vss sense ng vdd", "XMQ vss sense ng vdd", 1), "the netlist has no device MS"),
    (lambda text: text.replace("XR4_2 r4_1 r4_2", "XR4_2 r4_9 r4_2", 1), "R4_2 does not continue the chain R4"),
    (lambda text: text.replace("XMP vout ngp vdd vdd sg13_hv_pmos", "XMP vout ngp vdd vdd pfet", 1),
     "a line the layout cannot place: XMP"),
])
def test_netlist_the_layout_cannot_follow_is_refused(tmp_path, edit, message):
    tree = copy_tree(tmp_path)
    netlist = tree / "cells" / "bgr_core.spice"
    text = netlist.read_text()
    changed = edit(text)
    assert changed != text
    netlist.write_text(changed)
    run = klayout(tree, "bgr_core.py", design="designs/bgr.toml", netlist="cells/bgr_core.spice", out="bgr_core.gds")
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
    assert not (tree / "bgr_core.gds").exists()
