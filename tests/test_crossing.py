import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from pavrefsizer import centre, crossing, kit, spice

CASES = Path(__file__).resolve().parent / "cases"
DIODE = CASES / "crossing_diode.spice"
SPAN_C = 165


def header(folder, process="sf", vdd=2.7):
    corner = dataclasses.replace(kit.corner("hbt_wcs_res_bcs"), process=process)
    path = folder / "header.spice"
    path.write_text("\n".join(["* hbt_wcs_res_bcs", *corner.model_lines(), ".option noopiter gminfactor=3 abstol=1e-10",
                               ".temp 125", f".param vdd={vdd:g}"]) + "\n")
    return path


@pytest.fixture(scope="module")
def diode_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("crossing")
    return crossing.run(header(folder), DIODE, folder / "runs")


# HEADER
def test_header_takes_the_mos_corner_of_both_model_files(tmp_path):
    text = header(tmp_path).read_text()
    swapped = crossing.header_at(text, "ff")
    assert "cornerMOSlv.lib mos_ff" in swapped and "cornerMOShv.lib mos_ff" in swapped
    assert "mos_sf" not in swapped
    assert swapped.replace("mos_ff", "mos_sf") == text


@pytest.mark.parametrize("drop", ["cornerMOSlv", "cornerMOShv"])
def test_header_without_a_mos_line_fails(tmp_path, drop):
    text = "".join(line for line in header(tmp_path).read_text().splitlines(True) if drop not in line)
    with pytest.raises(crossing.CrossingError, match="1 MOS model lines"):
        crossing.header_at(text, "tt")


def test_header_with_a_mos_line_twice_fails(tmp_path):
    text = header(tmp_path).read_text()
    line = next(line for line in text.splitlines() if "cornerMOSlv" in line)
    with pytest.raises(crossing.CrossingError, match="3 MOS model lines"):
        crossing.header_at(text + line + "\n", "tt")


def test_unknown_mos_corner_fails(tmp_path):
    with pytest.raises(crossing.CrossingError, match="'sf' is not one of tt, ss, ff"):
        crossing.header_at(header(tmp_path).read_text(), "sf")


# DECK
def test_deck_takes_signoff_cells_and_keeps_the_guard(tmp_path):
    text = crossing.deck_text(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert "../cells/" not in text
    assert f".include {(tmp_path / 'header.spice').as_posix()}" in text.splitlines()[1]
    assert ".include guard.inc" in text.splitlines()
    assert text.count("dc temp") == 2


def test_each_run_has_the_guard_beside_its_deck(tmp_path):
    folder = tmp_path / "runs"
    crossing.run(header(tmp_path), DIODE, folder)
    for process in centre.PROCESSES:
        assert (folder / f"mos_{process}" / "guard.inc").read_text() == centre.GUARD.read_text()
        assert f".include {(folder / f'mos_{process}' / 'guard.inc').resolve().as_posix()}" in \
            (folder / f"mos_{process}" / "run" / spice.DECK).read_text()


# RUNS
def test_one_run_at_each_mos_corner(diode_runs):
    assert list(diode_runs) == list(centre.PROCESSES)


def test_mos_corner_moves_the_diode_in_its_sense(diode_runs):
    # A slow NMOS has the higher threshold, so its diode sits highest
    vout = {process: figures["vout_27"] for process, figures in diode_runs.items()}
    assert vout["ss"] > vout["tt"] + 0.01
    assert vout["tt"] > vout["ff"] + 0.01


def test_tc_matches_a_plain_sweep(tmp_path, diode_runs):
    # Second simulation: a DC sweep in 1 C steps, with the box TC taken here
    corner = dataclasses.replace(kit.corner("hbt_wcs_res_bcs"), process="tt")
    figures = spice.run(CASES / "crossing_sweep.spice", tmp_path / "sweep",
                        ["vout_27", "vout_max", "vout_min"], corner=corner)
    hand = 1e6 * (figures["vout_max"] - figures["vout_min"]) / (figures["vout_27"] * SPAN_C)
    assert hand > 100
    assert diode_runs["tt"]["tc_ppm"] == pytest.approx(hand, rel=0.01)
    assert diode_runs["tt"]["vout_27"] == pytest.approx(figures["vout_27"], abs=1e-6)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(crossing.CrossingError, match="no netlist"):
        crossing.run(header(tmp_path), tmp_path / "cells.spice", tmp_path / "runs")


def test_missing_header_fails(tmp_path):
    with pytest.raises(crossing.CrossingError, match="no header"):
        crossing.run(tmp_path / "header.spice", DIODE, tmp_path / "runs")


def test_netlist_without_bgr_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIODE.read_text().replace(".subckt bgr ", ".subckt other "))
    with pytest.raises(spice.SpiceError):
        crossing.run(header(tmp_path), netlist, tmp_path / "runs")


# OUTPUT
def test_every_corner_prints_a_tc_line():
    results = {"tt": {"tc_ppm": 31.5, "vout_27": 1.8}, "ss": {"tc_ppm": 38.25, "vout_27": 1.81},
               "ff": {"tc_ppm": 35.0, "vout_27": 1.79}}
    text = crossing.lines(results)
    assert [line for line in text if line.startswith("tc_ppm =")] == ["tc_ppm = 31.5", "tc_ppm = 38.25", "tc_ppm = 35"]
    assert "tc_ppm_mos_ss = 38.25" in text


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_outside_signoff_fails(tmp_path, name):
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path)}
    del environment[name]
    with pytest.raises(crossing.CrossingError, match=f"not run by signoff: {name} not set"):
        crossing.from_environment(environment)


def test_command_exits_non_zero_outside_signoff(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path)}
    completed = subprocess.run([sys.executable, "-m", "pavrefsizer.cli", "crossing"], env=environment,
                               capture_output=True, text=True, cwd=Path(__file__).resolve().parents[1])
    assert completed.returncode == 1
    assert "not run by signoff" in completed.stderr
