import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from pavrefsizer import design, kit, netlist, reference, spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
DESIGN = ROOT / "designs" / "bgr.toml"
SETTLE = "settle.inc"
GUARD = "guard.inc"
# As in the benches
HALF_NS = 2000
AFTER_RAMP_US = 60
BAND = 0.005


def row(name):
    with (ROOT / "signoff" / "bgr.limits.toml").open("rb") as stream:
        rows = tomllib.load(stream)["spec"]
    return next(entry for entry in rows if entry["name"] == name)


VOUT = row("vout")


def run(name, figures, folder, **options):
    return spice.run(BENCHES / f"{name}.spice", folder, figures, corner="tt", **options)


def case(name, figures, folder, **options):
    return spice.run(CASES / f"{name}.spice", folder / name, figures, **options)


def copy(tmp_path, name, old=None, new=None, cells=ROOT / "cells", guard=True):
    # A bench copied beside its cells, with one planted change, and beside the
    # guard or an empty include in its place
    benches = tmp_path / "benches"
    benches.mkdir(exist_ok=True)
    shutil.copy(BENCHES / SETTLE, benches)
    (benches / GUARD).write_text((BENCHES / GUARD).read_text() if guard else "")
    text = (BENCHES / f"{name}.spice").read_text()
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    (benches / f"{name}.spice").write_text(text)
    if cells != tmp_path / "cells":
        shutil.copytree(cells, tmp_path / "cells")
    return benches / f"{name}.spice"


# SETTLING MEASURE
# The RC and the edges of the case deck
TAU_S = 10e3 * 10e-12
EDGE_S = 1e-9


def rc_settle_ns(step_v, final_v):
    # An edge of finite length delays the RC's exponential by a factor of its own
    stretch = TAU_S / EDGE_S * (math.exp(EDGE_S / TAU_S) - 1)
    return 1e9 * TAU_S * math.log(stretch * step_v / (BAND * final_v))


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    figures = ["rise_ns", "fall_ns", "past_ns", "inside_ns", "low_in_ns", "high_in_ns"]
    return case("settle_rc", figures, tmp_path_factory.mktemp("rc"))


def test_rc_edges_match_hand_figures(rc):
    # 530 ns rising and 152 ns falling, so a factor of 2 or a swapped edge is far off
    assert rc["rise_ns"] == pytest.approx(rc_settle_ns(1.8, 1.8), rel=1e-3)
    assert rc["fall_ns"] == pytest.approx(rc_settle_ns(0.04, 1.76), rel=1e-3)


def test_glitch_just_past_the_band_is_the_last_exit(rc):
    # The triangle falls from 9.2 mV at 1.5 us to 0 at 1.6 us and leaves the 9 mV band on the way
    band_v = BAND * 1.8
    exit_s = 1.5e-6 + 100e-9 * (9.2e-3 - band_v) / 9.2e-3
    assert rc["past_ns"] == pytest.approx(1e9 * (exit_s - 0.1e-6), abs=0.05)
    assert rc["inside_ns"] == rc["rise_ns"]


@pytest.mark.parametrize("figure", ["low_in_ns", "high_in_ns"])
def test_final_value_just_inside_the_window_prints(rc, figure):
    # A bare 1 ns ramp enters the band at 99.5 % of its length
    assert rc[figure] == pytest.approx(1e9 * EDGE_S * (1 - BAND), rel=1e-3)


@pytest.mark.parametrize("figure, final", [("low_out_ns", "1.7549"), ("high_out_ns", "1.8451")])
def test_final_value_just_outside_the_window_voids(tmp_path, figure, final):
    with pytest.raises(spice.SpiceError, match=f"not printed: {figure}$"):
        case("settle_rc", [figure], tmp_path)
    log = (tmp_path / "settle_rc" / spice.LOG).read_text()
    assert f"{figure} void, final vout {final} V is outside {VOUT['min']} to {VOUT['max']} V" in log


def test_window_inside_the_run(tmp_path):
    values = case("settle_window", ["rise_ns"], tmp_path, params={"start": 0.1e-6, "stop": 2.1e-6})
    assert values["rise_ns"] == pytest.approx(rc_settle_ns(1.8, 1.8), rel=1e-3)


@pytest.mark.parametrize(
    "start, stop",
    [(2.1e-6, 0.1e-6), (0.1e-6, 0.1e-6), (-1e-6, 2.1e-6), (0.1e-6, 5e-6)],
    ids=["reversed", "empty", "before the run", "past the run"],
)
def test_window_outside_the_run_fails(tmp_path, start, stop):
    with pytest.raises(spice.SpiceError, match="rise_ns window from .* is not a window inside the run"):
        case("settle_window", ["rise_ns"], tmp_path, params={"start": start, "stop": stop})


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="settle_wave is not available"):
        case("settle_no_wave", ["rise_ns"], tmp_path)


# STEP
@pytest.fixture(scope="module")
def step(tmp_path_factory):
    figures = ["settle_on_ns", "settle_off_ns", "vout_loaded", "vout_unloaded"]
    return run("step", figures, tmp_path_factory.mktemp("step"))


def test_step_figures_are_sane(step):
    for figure in ("settle_on_ns", "settle_off_ns"):
        assert 0 < step[figure] < HALF_NS
    for figure in ("vout_loaded", "vout_unloaded"):
        assert VOUT["min"] <= step[figure] <= VOUT["max"]


def test_load_that_drags_vout_down_voids_the_step(tmp_path):
    # 20 mA is more than MP can source, so vout collapses while the load is on
    deck = copy(tmp_path, "step", "0.101u 200u 2.1u 200u", "0.101u 20m 2.1u 20m")
    with pytest.raises(spice.SpiceError, match=r"not printed: settle_on_ns\b"):
        spice.run(deck, tmp_path / "run", ["settle_on_ns", "vout_loaded"], corner="tt")
    log = (tmp_path / "run" / spice.LOG).read_text()
    assert "settle_on_ns void, final vout -" in log


# STARTUP
@pytest.fixture(scope="module")
def startup(tmp_path_factory):
    figures = ["startup_us", "startup_preset_us", "vout_started", "vout_preset_started"]
    return run("startup", figures, tmp_path_factory.mktemp("startup"))


def test_startup_figures_are_sane(startup, tmp_path):
    for figure in ("startup_us", "startup_preset_us"):
        assert 0 <= startup[figure] < AFTER_RAMP_US
    # Both copies end at the operating point that the op bench solves
    vout = run("op", ["vout"], tmp_path / "op")["vout"]
    for figure in ("vout_started", "vout_preset_started"):
        assert startup[figure] == pytest.approx(vout, abs=0.2e-3)


def test_committed_design_has_a_startup_branch():
    point = design.load(DESIGN)
    assert point.core.startup
    assert "* START-UP" in reference.render_core(point, "designs/bgr.toml")


def test_partial_startup_branch_is_refused(tmp_path):
    text = DESIGN.read_text()
    assert text.count("startup_segments = ") == 1
    path = tmp_path / "bgr.toml"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("startup_segments = ")))
    with pytest.raises(design.DesignError, match="core gives part of the start-up branch, without startup_segments$"):
        design.load(path)


def test_startup_removed_fails_the_preset_run(tmp_path):
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    patch = CASES / "startup_removed.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    point = design.load(tmp_path / "designs" / "bgr.toml")
    assert not point.core.startup
    netlist.write(point, "designs/bgr.toml", tmp_path / "cells")
    core = (tmp_path / "cells" / "bgr_core.spice").read_text()
    assert "START-UP" not in core and "XMS " not in core and "XMSC " not in core
    # From every node at zero, ng starts at vss and MP conducts, so the copy starts
    # without the branch. With ng held at vdd through the slow ramp it stays off at
    # tt, where the design with the branch starts.
    deck = copy(tmp_path, "startup", ".param ramp=1e-6", ".param ramp=1e-4", cells=tmp_path / "cells")
    figures = ["startup_us", "startup_preset_us"]
    with pytest.raises(spice.SpiceError, match="not printed: startup_preset_us$"):
        spice.run(deck, tmp_path / "run", figures, corner="tt")
    assert "startup_preset_us void, final vout" in (tmp_path / "run" / spice.LOG).read_text()


# PSRR
def test_psrr_figures_are_sane(tmp_path):
    values = run("psrr", ["psrr_db", "psrr_low_db"], tmp_path / "psrr")
    assert 0 < values["psrr_db"] < values["psrr_low_db"]
    # At 10 Hz the rejection is the slope of two operating points 0.1 V apart
    vdd = kit.corner("tt").vdd
    low = run("op", ["vout"], tmp_path / "low", params={"vdd": vdd - 0.05})["vout"]
    high = run("op", ["vout"], tmp_path / "high", params={"vdd": vdd + 0.05})["vout"]
    assert values["psrr_low_db"] == pytest.approx(-20 * math.log10(abs(high - low) / 0.1), abs=0.5)


def test_psrr_figures_match_runs_at_each_frequency(tmp_path):
    # The bench reads both figures from one sweep. The copy solves an operating point
    # and runs at one frequency for each, as the bench did before.
    figures = ["psrr_db", "psrr_low_db"]
    one = run("psrr", figures, tmp_path / "one")
    deck = copy(tmp_path, "psrr")
    text = deck.read_text()
    deck.write_text(text[:text.index(".control")] + f".include {(CASES / 'psrr_two_runs.inc').as_posix()}\n.end\n")
    two = spice.run(deck, tmp_path / "two", figures, corner="tt")
    assert one["psrr_low_db"] == pytest.approx(two["psrr_low_db"], abs=0.01)
    assert one["psrr_db"] == pytest.approx(two["psrr_db"], abs=0.01)
    # 10 Hz and 1 MHz lie far apart on the curve, so a figure read at the wrong point fails
    assert two["psrr_low_db"] - two["psrr_db"] > 10


@pytest.mark.parametrize("sweep, errors", [
    ("ac dec 2 10 1meg", ["Error: guard psrr holds 11 points, not 6"]),
    ("ac dec 1 10 100k", ["Error: guard psrr holds 5 points, not 6",
                          "Error: psrr sweep holds 10 Hz 1 times and 1 MHz 0 times, not once each"]),
    ("ac dec 1 20 2meg", ["Error: psrr sweep holds 10 Hz 0 times and 1 MHz 0 times, not once each"]),
])
def test_psrr_sweep_without_its_points_prints_no_figure(tmp_path, sweep, errors):
    deck = copy(tmp_path, "psrr", "ac dec 1 10 1meg", sweep)
    with pytest.raises(spice.SpiceError, match="Error"):
        spice.run(deck, tmp_path / "run", ["psrr_db", "psrr_low_db"], corner="tt")
    log = (tmp_path / "run" / spice.LOG).read_text().splitlines()
    assert [line.strip() for line in log if line.startswith("Error")] == errors
    assert not [line for line in log if line.startswith(("psrr_db", "psrr_low_db"))]


# NOISE
@pytest.fixture(scope="module")
def noise(tmp_path_factory):
    return run("noise", ["noise_uv", "noise_1hz_nv"], tmp_path_factory.mktemp("noise"))


def test_noise_figures_are_sane(noise):
    # Flicker noise dominates, and a 1/f density over two decades integrates to S(1 Hz) ln 100
    flicker_uv = 1e-3 * noise["noise_1hz_nv"] * math.sqrt(math.log(100))
    assert noise["noise_uv"] == pytest.approx(flicker_uv, rel=0.1)


def test_negative_noise_power_fails(tmp_path):
    # A negative resistor has negative thermal noise, as the kit can give a fully-on switch
    deck = copy(tmp_path, "noise", "Xbgr vdd 0 vout bgr\n", "Rtop vdd vout 2k\nRnegative vout 0 -1k\n")
    # the guesses at bgr's inner nodes go with it
    deck.write_text("\n".join(line for line in deck.read_text().splitlines() if "xbgr." not in line) + "\n")
    with pytest.raises(spice.SpiceError, match="output noise power density falls to -"):
        spice.run(deck, tmp_path / "run", ["noise_uv"], corner="tt")


# GUARD
# The guard only reads the benches' vectors, so with an empty include in its
# place every figure prints the same
@pytest.mark.parametrize("name", ["step", "startup", "noise"])
def test_guard_leaves_the_figures_unchanged(name, request, tmp_path):
    guarded = request.getfixturevalue(name)
    deck = copy(tmp_path, name, guard=False)
    assert spice.run(deck, tmp_path / "run", list(guarded), corner="tt") == guarded
