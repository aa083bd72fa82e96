import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from pavrefsizer import design, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop.spice"
GUARD = ROOT / "benches" / "guard.inc"
CASES = ROOT / "tests" / "cases"
FIGURES = ["pm_deg", "pm_outer_deg", "crossover_outer_hz", "pm_inner_deg", "crossover_inner_hz"]
FINE = np.logspace(1, 9, 801)
# The row's condition of 100 pF and no load
LOAD = {"cload": 100e-12, "iload": 0.0}


def bench_grid():
    # The notch and the resonance fall between the bench's points, so the
    # reference crossings are read on the same points as the bench reads them
    points, start, stop = re.search(r"(?m)^ac dec (\d+) (\S+) (\S+)$", BENCH.read_text()).groups()
    decades = np.log10(float(stop)) - np.log10(float(start))
    return np.logspace(np.log10(float(start)), np.log10(float(stop)), int(round(decades * int(points))) + 1)


def measure(case, folder, **params):
    # The known loops get the bench's own control block, so the margins are the bench's
    control = re.search(r"(?ms)^\.control$.*^\.endc$", BENCH.read_text()).group(0)
    text = case.read_text().replace("\n.end\n", f"\n{control}\n\n.end\n")
    deck = folder / case.name
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    shutil.copy(GUARD, folder)
    return spice.run(deck, folder / "run", FIGURES, params=params)


# KNOWN LOOPS
def _load(s, pole_c):
    load = 1 / (1 / 1e6 + s * pole_c)
    return load / (1e3 + load)


def notch_outer(gain, s):
    notch = (s * s * 1e-3 * 1e-12 + s * 50 * 1e-12 + 1) / (s * s * 1e-3 * 1e-12 + s * 3000 * 1e-12 + 1)
    return gain / (1 + s * 1e3 * 15.9e-9) * notch * _load(s, 3e-12)


def resonance_outer(gain, s):
    resonance = 1 / (s * s * 1e-3 * 1e-12 + s * 100 * 1e-12 + 1)
    return gain / (1 + s * 1e3 * 1.59e-9) * resonance * _load(s, 15.9e-12)


def two_pole(gain, s):
    return gain / (1 + s * 1e3 * 1.59e-9) * _load(s, 159e-12)


def crossings(loop, grid=FINE):
    s = 2j * np.pi * grid
    values = loop(s)
    gain = 20 * np.log10(abs(values))
    phase = np.degrees(np.unwrap(np.angle(values)))
    found = []
    for index in range(len(grid) - 1):
        if gain[index] >= 0 > gain[index + 1]:
            share = gain[index] / (gain[index] - gain[index + 1])
            margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
            frequency = grid[index] * (grid[index + 1] / grid[index]) ** share
            found.append((frequency, (margin + 180) % 360 - 180))
    return found


# PROBE AGAINST HAND
def test_rc_loop_margin_matches_hand(tmp_path):
    figures = measure(CASES / "loop_probe_notch.spice", tmp_path, gain_outer=3000, gain_inner=10)
    (frequency, margin), = crossings(lambda s: two_pole(10, s))
    assert figures["pm_inner_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["crossover_inner_hz"] == pytest.approx(frequency, rel=0.01)


@pytest.mark.parametrize("case, gain, loop, least", [
    ("loop_probe_notch.spice", 3000, notch_outer, 0),
    ("loop_probe_resonance.spice", 10, resonance_outer, 1),
])
def test_least_of_two_crossings(tmp_path, case, gain, loop, least):
    figures = measure(CASES / case, tmp_path, gain_outer=gain, gain_inner=10)
    found = crossings(lambda s: loop(gain, s), bench_grid())
    assert len(found) == 2 and found[least][1] < found[1 - least][1]
    assert figures["pm_outer_deg"] == pytest.approx(found[least][1], abs=0.5)
    assert figures["crossover_outer_hz"] == pytest.approx(found[least][0], rel=0.01)


@pytest.mark.parametrize("gain_inner, lesser", [(10, "outer"), (300, "inner")])
def test_pm_is_the_lesser_probe(tmp_path, gain_inner, lesser):
    figures = measure(CASES / "loop_probe_notch.spice", tmp_path, gain_outer=3000, gain_inner=gain_inner)
    assert figures["pm_outer_deg"] != figures["pm_inner_deg"]
    assert figures["pm_deg"] == figures[f"pm_{lesser}_deg"]
    assert figures["pm_deg"] == min(figures["pm_outer_deg"], figures["pm_inner_deg"])


def test_loop_below_unity_prints_no_margin(tmp_path):
    with pytest.raises(spice.SpiceError, match="pm_deg"):
        measure(CASES / "loop_probe_notch.spice", tmp_path, gain_outer=3000, gain_inner=0.5)
    assert "no falling crossing of unity at inner" in (tmp_path / "run" / spice.LOG).read_text()


# SECOND SIMULATION
def second_order_margin(overshoot_pct):
    # A two-pole loop of damping zeta overshoots by exp(-zeta pi / sqrt(1 - zeta^2))
    decay = -np.log(overshoot_pct / 100)
    zeta = decay / np.sqrt(np.pi**2 + decay**2)
    return np.degrees(np.arctan(2 * zeta / np.sqrt(np.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))


@pytest.fixture(scope="module")
def loop_tt(tmp_path_factory):
    return spice.run(BENCH, tmp_path_factory.mktemp("loop"), FIGURES, corner="tt", params=LOAD)


def test_margin_against_closed_loop_step(tmp_path, loop_tt):
    # At tt with 100 pF and no load the outer probe reads near 60 degrees, where
    # the step overshoots by a few per cent; 30 or 120 degrees would read 37 % or none
    step = spice.run(CASES / "loop_step.spice", tmp_path / "step", ["overshoot_pct", "step_mv"],
                     corner="tt", params=LOAD)
    # vout follows a step at fb by the divider's gain
    assert step["step_mv"] == pytest.approx(1.72, rel=0.05)
    assert second_order_margin(step["overshoot_pct"]) == pytest.approx(loop_tt["pm_outer_deg"], abs=6)


# FIRST CUT
def test_first_cut_misses_fifty_degrees(tmp_path):
    # The core before the mirror bias filter, the wide buffer and the capacitor at ng
    deck = tmp_path / "loop.spice"
    deck.write_text(BENCH.read_text().replace(
        "../cells/bgr_core.spice", (CASES / "bgr_core_first_cut.spice").as_posix()).replace(
        "../cells/bgr_cell.spice", (ROOT / "cells" / "bgr_cell.spice").as_posix()))
    shutil.copy(GUARD, tmp_path)
    figures = spice.run(deck, tmp_path / "run", FIGURES, corner="tt", params=LOAD)
    assert figures["pm_inner_deg"] < 25
    assert figures["pm_deg"] == figures["pm_inner_deg"]


def test_bench_trim_is_the_default_code():
    code = int(re.search(r"(?m)^\.param code=(\d+)$", BENCH.read_text()).group(1))
    assert code == design.load(ROOT / "designs" / "bgr.toml").core.default_code


# GUARD
def test_guard_leaves_the_figures_unchanged(tmp_path, loop_tt):
    # With an empty include in the guard's place every figure prints the same
    deck = tmp_path / "loop.spice"
    deck.write_text(BENCH.read_text().replace("../cells/", f"{(ROOT / 'cells').as_posix()}/"))
    (tmp_path / GUARD.name).write_text("")
    assert spice.run(deck, tmp_path / "run", FIGURES, corner="tt", params=LOAD) == loop_tt
