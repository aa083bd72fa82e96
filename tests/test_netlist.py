from pathlib import Path

import pytest

from pavrefsizer import cli, design

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "bgr_cell.spice"


@pytest.fixture(scope="module")
def lines():
    return CELL.read_text().splitlines()


@pytest.fixture(scope="module")
def point():
    return design.load(ROOT / "designs" / "bgr.toml")


def instances(lines, prefix):
    return [line.split() for line in lines if line.startswith(f"X{prefix}_")]


def test_committed_netlist_is_fresh(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(["netlist", "--out", str(tmp_path)]) == 0
    assert "bgr_cell.spice" in capsys.readouterr().out
    assert (tmp_path / "bgr_cell.spice").read_text() == CELL.read_text()


def test_device_counts(lines, point):
    array = point.array
    assert len(instances(lines, "Q1")) == array.q1 == array.k
    assert len(instances(lines, "Q2")) == array.q2 == 8 * array.k
    assert len(instances(lines, "QD")) == array.dummies == array.columns * array.rows - 9 * array.k
    assert len(instances(lines, "RD")) == 2 * point.resistors.dummies_each_end


def test_transistor_pins(lines):
    assert {tuple(fields[1:5]) for fields in instances(lines, "Q1")} == {("c1", "fb", "ec", "vss")}
    assert {tuple(fields[1:5]) for fields in instances(lines, "Q2")} == {("c2", "b2", "e2", "vss")}


@pytest.mark.parametrize(
    "name, first, last",
    [("R2", "e2", "ec"), ("R1", "ec", "r1b"), ("R3", "fb", "b2")],
)
def test_series_chain(lines, point, name, first, last):
    chain = instances(lines, name)
    assert len(chain) == getattr(point.resistors, name.lower()).segments
    assert chain[0][1] == first
    assert chain[-1][2] == last
    for before, after in zip(chain, chain[1:]):
        assert before[2] == after[1]
    assert {fields[3] for fields in chain} == {"vss"}
    nodes = [fields[1] for fields in chain] + [last]
    assert len(set(nodes)) == len(nodes)


def test_r3_in_q2_base_lead(lines):
    r3 = instances(lines, "R3")
    assert (r3[0][1], r3[-1][2]) == ("fb", "b2")
    users = {
        line.split("_")[0] for line in lines if line.startswith("X") and "b2" in line.split()
    }
    assert users == {"XQ2", "XR3"}


def test_sizes_in_si(lines, point):
    # 1 um is written 1e-06
    for name in ("R1", "R3"):
        chain = getattr(point.resistors, name.lower())
        for fields in instances(lines, name):
            assert fields[5:7] == [f"w={chain.w_um * 1e-6:.6g}", f"l={chain.l_um * 1e-6:.6g}"]
    assert instances(lines, "R1")[0][5] == "w=1e-06"


def test_cli_error_is_one_line(tmp_path, capsys):
    assert cli.main(["netlist", "--design", str(tmp_path / "absent.toml"), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert "absent.toml" in error
