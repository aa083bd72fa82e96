import os
from pathlib import Path

import pytest

from pavrefsizer import cli, netlist_check

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "bgr_cell.spice"
CASES = "tests/cases"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def check(capsys, *arguments):
    status = cli.main(["check", "netlist", *arguments])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def case(name):
    return f"{CASES}/netlist_{name}.spice"


# COMMITTED CELLS
@pytest.mark.parametrize("arguments, names", [
    ([], ["bgr", "bgr_cell", "bgr_core"]),
    (["--cells", "cells"], ["bgr", "bgr_cell", "bgr_core"]),
    (["cells/bgr_cell.spice"], ["bgr_cell"]),
])
def test_committed_cells_pass(capsys, arguments, names):
    instances = sum(
        line.startswith("X") for name in names for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines()
    )
    status, lines, _ = check(capsys, *arguments)
    assert lines == [f"netlist check: pass, {len(names)} files, {instances} instances"]
    assert status == 0


# PLANTED VIOLATIONS
PLANTED = {
    "rsil": [
        "2: instance XR1 uses kit resistor rsil, cells use rppd or rhigh",
        "3: instance XR2 uses kit resistor RSIL, cells use rppd or rhigh",
    ],
    "ideal_source": [
        f"{number}: ideal element {name} is refused"
        for number, name in enumerate(["V1", "I1", "E1", "F1", "G1", "H1", "B1"], 3)
    ],
    "plain_passive": [
        f"{number}: plain R, C or L element {name} is refused, use a kit device"
        for number, name in enumerate(["R1", "C1", "L1"], 2)
    ],
    "other_element": [
        f"{number}: element {name} is refused, cells instance devices on X lines only"
        for number, name in enumerate(["M1", "Q1", "D1"], 2)
    ],
    "own_multiplier": [
        "5: instance Xu1 of own subcircuit unit carries m=2, which ngspice can drop on a subcircuit",
        "6: instance Xu2 of own subcircuit UNIT carries M=2, which ngspice can drop on a subcircuit",
        "7: instance Xu3 of own subcircuit unit carries m=2, which ngspice can drop on a subcircuit",
        "8: instance Xu4 of own subcircuit unit carries m=2, which ngspice can drop on a subcircuit",
    ],
    "unknown_device": [
        "2: instance XR1 uses rpoly, which is neither a project subcircuit nor an allowed kit device",
        "3: instance XQ1 uses npn13G2_5t, which is neither a project subcircuit nor an allowed kit device",
    ],
    "not_utf8": ["3: bytes that are not UTF-8"],
    "orphan_continuation": ["2: continuation line with no line to continue"],
    "unclassified": [
        "2: cannot classify the line $ note",
        "3: cannot classify the line # note",
        "4: cannot classify the line 1R a b 1e+03",
    ],
    "control_line": [
        "1: control line .include is not allowed in a cell netlist",
        "3: control line .param is not allowed in a cell netlist",
        "6: control line .end is not allowed in a cell netlist",
    ],
    "subckt_no_name": ["1: .subckt without a name"],
    "nested_subckt": ["2: .subckt inner opens inside .subckt outer of line 1"],
    "missing_ends": ["1: .subckt open has no .ends"],
    "stray_ends": ["4: .ends without .subckt"],
    "outside_subckt": ["1: XR1 is outside any .subckt"],
    "short_instance": [
        "2: instance XR1 has too few fields for nodes and a subcircuit",
        "3: instance XR2 has too few fields for nodes and a subcircuit",
    ],
    "word_after_parameters": ["2: instance XR1 has vss after its parameters"],
    "duplicate_subckt": [f"4: .subckt Unit is already defined at {case('duplicate_subckt')}:1"],
    "kit_name": ["1: .subckt rppd takes the name of a kit device"],
}


@pytest.mark.parametrize("name", PLANTED)
def test_planted_violation_fails(capsys, name):
    status, lines, _ = check(capsys, case(name))
    assert lines[:-1] == [f"{case(name)}:{message}" for message in PLANTED[name]]
    assert lines[-1] == f"netlist check: FAIL, {len(PLANTED[name])} violations"
    assert status == 1


def test_orphan_continuation_is_not_joined_to_the_next_file(capsys):
    status, lines, _ = check(capsys, case("inside_rules"), case("orphan_continuation"))
    assert lines[:-1] == [f"{case('orphan_continuation')}:2: continuation line with no line to continue"]
    assert status == 1


# INSIDE THE RULES
def test_inside_rules_passes(capsys):
    status, lines, _ = check(capsys, case("inside_rules"))
    assert lines == ["netlist check: pass, 1 files, 14 instances"]
    assert status == 0


def test_kit_names_are_kit_subcircuits():
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    defined = set()
    for path in models.glob("*.lib"):
        for line in path.read_text(errors="replace").splitlines():
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                defined.add(fields[1])
    assert set(netlist_check.KIT_DEVICES + netlist_check.REFUSED_RESISTORS) <= defined


def test_subcircuit_from_another_file_is_own(capsys):
    status, lines, _ = check(capsys, case("hierarchy_top"), case("hierarchy_leaf"))
    assert lines == ["netlist check: pass, 2 files, 3 instances"]
    assert status == 0
    status, lines, _ = check(capsys, case("hierarchy_top"))
    assert lines[0] == (
        f"{case('hierarchy_top')}:2: instance Xl1 uses leaf, "
        "which is neither a project subcircuit nor an allowed kit device"
    )
    assert status == 1


def test_folder_reads_only_spice_files(capsys, tmp_path):
    (tmp_path / "leaf.spice").write_text((ROOT / case("hierarchy_leaf")).read_text())
    (tmp_path / "notes.txt").write_text("V1 a 0 1\n")
    status, lines, _ = check(capsys, "--cells", str(tmp_path))
    assert lines == ["netlist check: pass, 1 files, 1 instances"]
    assert status == 0


# MISSING AND UNREADABLE INPUT
def test_missing_file_fails(capsys, tmp_path):
    path = tmp_path / "absent.spice"
    status, lines, _ = check(capsys, str(path))
    assert lines == [f"{path.as_posix()}: file not found", "netlist check: FAIL, 1 violations"]
    assert status == 1


def test_missing_folder_fails(capsys, tmp_path):
    folder = tmp_path / "absent"
    status, lines, _ = check(capsys, "--cells", str(folder))
    assert lines == [f"{folder.as_posix()}: no such folder", "netlist check: FAIL, 1 violations"]
    assert status == 1


def test_empty_folder_fails(capsys, tmp_path):
    status, lines, _ = check(capsys, "--cells", str(tmp_path))
    assert lines == [
        f"{tmp_path.as_posix()}: no .spice files in the folder",
        "netlist check: FAIL, 1 violations",
    ]
    assert status == 1


def test_unreadable_file_fails(capsys, tmp_path):
    # A folder with a netlist's name fails to read even for root
    (tmp_path / "broken.spice").mkdir()
    status, lines, _ = check(capsys, "--cells", str(tmp_path))
    assert lines == [
        f"{(tmp_path / 'broken.spice').as_posix()}: cannot read the file, Is a directory",
        "netlist check: FAIL, 1 violations",
    ]
    assert status == 1


def test_files_and_folder_together_are_refused(capsys):
    status, lines, error = check(capsys, case("inside_rules"), "--cells", "cells")
    assert status == 1
    assert lines == []
    assert error == "pavrefsizer: give netlist files or --cells, not both\n"


# THE WHOLE REFERENCE
@pytest.mark.parametrize("name, element", [
    ("bgr_core", "Vplanted vout tap 0"),
    ("bgr", "Bplanted vout vss V = 1.8"),
])
def test_planted_ideal_element_in_a_copy_fails(capsys, tmp_path, name, element):
    cells = tmp_path / "cells"
    cells.mkdir()
    for path in (ROOT / "cells").glob("*.spice"):
        (cells / path.name).write_text(path.read_text())
    copy = cells / f"{name}.spice"
    copy.write_text(copy.read_text().replace(".ends", f"{element}\n.ends"))
    status, lines, _ = check(capsys, "--cells", str(cells))
    assert status == 1
    planted = element.split()[0]
    assert any(f"{name}.spice" in line and planted in line for line in lines), lines
