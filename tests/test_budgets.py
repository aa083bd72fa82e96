import dataclasses
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from pavrefsizer import budgets, design, kit, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LIMITS = ROOT / "signoff" / "bgr.limits.toml"
POINT = design.load(CASES / "budgets_design.toml")
FIT = SimpleNamespace(vg0=1.12, m=4.0, nf0=1.018, nf_tc=1e-4, t0_k=300.15, vbe0=0.70, current0_a=5e-6 / 36)
KIT_CONSTANTS = {"sg13g2_hv_pmos_delvto_mm": 0.0045, "sg13g2_hv_pmos_factuo_mm": 0.004}
DEVICE = {
    "vsg_mirror": 1.0,
    "gm_id_mirror": 10.0,
    "vgs_cascode": 1.0,
    "gm_id_cascode": 10.0,
    "vsg_pass": 1.0,
    "r_switch": 5.0,
    "r_bias_segment": 30e3,
    "r_startup_segment": 150e3,
}


def corner(name="hand", vdd=3.3, temp=27.0):
    return kit.Corner(name=name, process="tt", res="typ", cap="typ", hbt="typ", vdd=vdd, temp=temp)


def device(**changes):
    return {**DEVICE, **changes}


def with_bias(**changes):
    return dataclasses.replace(POINT, bias=dataclasses.replace(POINT.bias, **changes))


def with_core(**changes):
    return dataclasses.replace(POINT, core=dataclasses.replace(POINT.core, **changes))


def by_name(lines):
    return {line.name: line for line in lines}


def flagged(lines):
    return [line.name for line in lines if line.flag]


# HEADROOM
def test_headroom_hand_values():
    # 3.3 V at -40 C. Vs = (3.3 - 1.0) x 17/27 of the bias chains, V(R1) = 0.45 x 233.15/300.15
    lines = by_name(budgets.headroom(POINT, corner(temp=-40), DEVICE, 1.5))
    assert lines["I"].value == pytest.approx(3.883891, abs=1e-6)
    assert lines["mirror node"].value == pytest.approx(2.3)
    assert lines["cascode source Vs"].value == pytest.approx(1.448148, abs=1e-6)
    assert lines["cascode VDS"].value == pytest.approx(0.851852, abs=1e-6)
    assert lines["cascode VDS margin"].value == pytest.approx(0.651852, abs=1e-6)
    assert lines["Q1 VCB"].value == pytest.approx(0.398148, abs=1e-6)
    assert lines["Q1 VCE"].value == pytest.approx(1.098598, abs=1e-6)
    assert lines["Q1 VCE margin"].value == pytest.approx(0.401402, abs=1e-6)
    assert lines["MP gate room"].value == pytest.approx(1.651852, abs=1e-6)
    assert lines["MP margin"].value == pytest.approx(0.651852, abs=1e-6)
    assert flagged(lines.values()) == []


@pytest.mark.parametrize(
    "name, point, changes, vce_limit",
    [
        ("cascode VDS margin", None, {"vsg_mirror": 1.652}, 1.5),
        ("Q1 VCB", {"cell_e_v": 1.4491}, {}, 1.5),
        ("Q1 VCE margin", None, {}, 1.0985),
        ("MP margin", None, {"vsg_pass": 1.652}, 1.5),
    ],
)
def test_margin_just_past_its_limit_is_negative(name, point, changes, vce_limit):
    chosen = with_bias(**point) if point else POINT
    lines = budgets.headroom(chosen, corner(temp=-40), device(**changes), vce_limit)
    assert flagged(lines) == [name]
    line = by_name(lines)[name]
    assert -1e-3 < line.value < 0
    assert line.flag == budgets.NEGATIVE


@pytest.mark.parametrize(
    "point, changes, vce_limit",
    [
        (None, {"vsg_mirror": 1.651}, 1.5),
        ({"cell_e_v": 1.4471}, {}, 1.5),
        (None, {}, 1.0987),
        (None, {"vsg_pass": 1.651}, 1.5),
    ],
)
def test_margin_just_inside_its_limit_passes(point, changes, vce_limit):
    chosen = with_bias(**point) if point else POINT
    assert flagged(budgets.headroom(chosen, corner(temp=-40), device(**changes), vce_limit)) == []


def test_bias_chains_share_from_the_bottom():
    # Swapping the chains moves Vs from 17/27 to 10/27 of vdd less VGS
    swapped = with_core(bias_top_segments=17, bias_bottom_segments=10)
    assert budgets.cascode_source(swapped, 3.3, 1.0) == pytest.approx(2.3 * 10 / 27)


# CURRENT
def test_branches_hand_values():
    # I = 5 uA, Idiv = 1.8 V / 360 kOhm = 5 uA, MP = (5 + 20 x 0.5 x 5) / (1 + 20/5) = 11 uA
    branches = {name: 1e6 * amps for name, amps, _ in budgets.branches(POINT, 5e-6, 3.6, DEVICE)}
    assert branches == pytest.approx({
        "Q1 and Q2 through the mirror": 10,
        "Cc buffer, MBP and MBR": 10,
        "pull-down reference MAF": 2.5,
        "MP, divider and pull-down": 11,
        "MP replica MA": 2.2,
        "cascode bias chains": 2.6 / 0.81,
        "start-up sense": 3.6 / 4.05,
        "trim gates and start-up MS": 0,
    })
    assert sum(branches.values()) == pytest.approx(39.798765, abs=1e-6)


def test_pass_device_never_below_the_divider():
    # A reference of I/16 is used up by MA's copy, so the pull-down is off
    point = with_core(pulldown_reference_w_um=4)
    branches = {name: amps for name, amps, _ in budgets.branches(point, 5e-6, 3.6, DEVICE)}
    assert branches["MP, divider and pull-down"] == pytest.approx(5e-6)


def test_start_up_sense_limited_by_its_copy():
    branches = {name: amps for name, amps, _ in budgets.branches(POINT, 5e-6, 3.6, device(r_startup_segment=10e3))}
    assert branches["start-up sense"] == pytest.approx(5e-6 * 16 / 64)


@pytest.mark.parametrize("limit, flag", [(39.79, budgets.ABOVE), (39.80, "")])
def test_total_just_past_the_limit(limit, flag):
    corners = {"room": corner("room", temp=27)}
    lines = budgets.current_budget(POINT, corners, {"room": DEVICE}, 27, limit, 3.6)
    total = lines[-1]
    assert total.name == "total supply current"
    assert total.value == pytest.approx(39.798765, abs=1e-6)
    assert total.flag == flag


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_hot_budget_takes_the_corner_that_draws_most(order):
    # Lower rhigh draws more in the bias and start-up chains
    table = {"slow": DEVICE, "fast": device(r_bias_segment=20e3, r_startup_segment=100e3)}
    corners = {name: corner(name, temp=125) for name in order}
    devices = {name: table[name] for name in order}
    total = budgets.current_budget(POINT, corners, devices, 125, 80, 3.6)[-1]
    assert total.source.startswith("at fast ")
    current = 5e-6 * 398.15 / 300.15
    hand = {name: amps for name, amps, _ in budgets.branches(POINT, current, 3.6, table["fast"])}
    assert total.value == pytest.approx(1e6 * sum(hand.values()))


def test_no_corner_at_the_temperature_fails():
    with pytest.raises(budgets.BudgetError, match="no corner at 125 C"):
        budgets.current_budget(POINT, {"room": corner("room")}, {"room": DEVICE}, 125, 80, 3.6)


def test_idd_row_of_the_specification():
    assert budgets.idd_limit(LIMITS) == (80.0, 3.6)


def test_specification_without_the_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "vout"\nmin = 1.7\nmax = 1.9\n')
    with pytest.raises(budgets.BudgetError, match="no idd row"):
        budgets.idd_limit(limits)


# TRIM
def test_trim_hand_values():
    # 5 switches x 5 Ohm x 10 uA against 10 uA x 200 Ohm / 4
    lines = by_name(budgets.trim_budget(POINT, {"room": corner("room")}, {"room": DEVICE}))
    assert lines["five switches on"].value == pytest.approx(0.25)
    assert lines["quarter LSB of V(R1)"].value == pytest.approx(0.5)
    assert lines["trim switch margin"].value == pytest.approx(0.25)


@pytest.mark.parametrize("ohm, flag", [(10.01, budgets.NEGATIVE), (9.99, "")])
def test_trim_just_past_a_quarter_lsb(ohm, flag):
    # Five switches reach a quarter of a 200 Ohm unit at 10 Ohm each
    lines = budgets.trim_budget(POINT, {"room": corner("room")}, {"room": device(r_switch=ohm)})
    assert lines[-1].flag == flag


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_trim_takes_the_worst_corner(order):
    table = {"cold": (-40, 4.0), "hot": (125, 8.0)}
    corners = {name: corner(name, vdd=2.7, temp=table[name][0]) for name in order}
    devices = {name: device(r_switch=table[name][1]) for name in order}
    lines = by_name(budgets.trim_budget(POINT, corners, devices))
    assert "at hot, 2.7 V, 125 C" in lines["five switches on"].source
    current = 5e-6 * 398.15 / 300.15
    assert lines["trim switch margin"].value == pytest.approx(1e3 * 2 * current * (200 / 4 - 5 * 8.0))


# MIRROR OFFSET
def test_mirror_offset_hand_values():
    # sqrt(64 x 20) = 35.777 um, so 0.12578 mV and 0.01118 % a device
    lines, error = budgets.mirror_offset(POINT, 10.0, KIT_CONSTANTS, 300.15)
    lines = by_name(lines)
    assert lines["mirror VT sigma, one device"].value == pytest.approx(0.125779, abs=1e-6)
    assert lines["mirror factor sigma, one device"].value == pytest.approx(0.0111803, abs=1e-7)
    assert lines["mirror current mismatch, pair"].value == pytest.approx(0.178579, abs=1e-6)
    assert error == pytest.approx(0.0461894e-3, abs=1e-10)
    assert lines["mirror delta VBE error"].flag == ""


@pytest.mark.parametrize("gm_id, flag", [(21.72, budgets.ABOVE), (21.71, "")])
def test_mirror_offset_just_past_its_target(gm_id, flag):
    # 0.1 mV of delta VBE error is reached at a gm/Id of 21.717 /V
    lines, _ = budgets.mirror_offset(POINT, gm_id, KIT_CONSTANTS, 300.15)
    assert lines[-1].flag == flag


def test_kit_mismatch_constants():
    assert budgets.mismatch_constants() == KIT_CONSTANTS


PARAMETERS = (
    ".param sg13g2_hv_nmos_delvto_mm  = 0.007\n"
    ".param sg13g2_hv_pmos_delvto_mm  = 0.0045\n"
    ".param sg13g2_hv_pmos_factuo_mm  = 0.004\n"
)


def test_mismatch_constants_from_a_copy(tmp_path):
    library = tmp_path / "mismatch.lib"
    library.write_text(PARAMETERS)
    assert budgets.mismatch_constants(library) == KIT_CONSTANTS


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no kit mismatch library"),
        (PARAMETERS.replace("0.0045", "0.00.45"), "sg13g2_hv_pmos_delvto_mm is '0.00.45'"),
        (PARAMETERS.replace("0.004\n", "-0.004\n"), "factuo_mm must be positive"),
        (PARAMETERS.replace("factuo", "factu"), "no sg13g2_hv_pmos_factuo_mm"),
        (PARAMETERS + ".param sg13g2_hv_pmos_delvto_mm = 0.005\n", "delvto_mm given twice"),
    ],
)
def test_bad_mismatch_library_fails(tmp_path, text, message):
    library = tmp_path / "mismatch.lib"
    if text is not None:
        library.write_text(text)
    with pytest.raises(budgets.BudgetError, match=message):
        budgets.mismatch_constants(library)


# TC
def test_tc_without_a_fit_leaves_the_totals_out():
    # G = 0.45 / 0.055, and T E = 300.15 K x 1.05 V
    lines, notes = budgets.tc_budget(POINT, 0.1e-3, 40)
    lines = by_name(lines)
    assert "curvature" not in lines
    assert lines["array mismatch tilt, 3 sigma"].value == pytest.approx(33.8598, abs=1e-4)
    assert lines["mirror offset tilt"].value == pytest.approx(2.59610, abs=1e-5)
    assert lines["default code tilt"].value == sizing.DEFAULT_CODE_TILT_PPM
    assert lines["half LSB tilt"].value == pytest.approx(3.17302, abs=1e-5)
    assert notes == ["curvature and the box TC totals need the VBE fit and are left out"]


def test_tc_with_a_fit():
    lines, notes = budgets.tc_budget(POINT, 0.1e-3, 40, FIT)
    lines = by_name(lines)
    curvature = sizing.box_optimum(FIT)[1]
    assert notes == []
    assert lines["curvature"].value == curvature
    tilt = 33.8598 + 2.59610 + sizing.DEFAULT_CODE_TILT_PPM
    assert lines["untrimmed box TC at tt"].value == pytest.approx(sizing.untrimmed_box_tc(curvature, tilt), abs=1e-3)
    assert lines["trimmed box TC"].value == pytest.approx(sizing.untrimmed_box_tc(curvature, 3.17302), abs=1e-4)


@pytest.mark.parametrize("margin, flag", [(-1e-3, budgets.ABOVE), (1e-3, "")])
def test_untrimmed_tc_just_past_the_limit(margin, flag):
    untrimmed = by_name(budgets.tc_budget(POINT, 0.1e-3, 40, FIT)[0])["untrimmed box TC at tt"].value
    lines = by_name(budgets.tc_budget(POINT, 0.1e-3, untrimmed + margin, FIT)[0])
    assert lines["untrimmed box TC at tt"].flag == flag


# REPORT
def test_render_aligns_names_and_marks_flags():
    text = budgets.render([
        ("Heading", [budgets.Line("a", 1.5, "V", "first"), budgets.Line("longer", -2, "mV", "second", "NEGATIVE")],
         ["a note"]),
    ])
    assert text == [
        "Heading",
        "a                1.5 V       first",
        "longer            -2 mV      second  NEGATIVE",
        "a note",
    ]


def test_report_sections_from_the_corners(monkeypatch, tmp_path):
    monkeypatch.setattr(budgets, "run", lambda point, folder, cores, corners: {name: DEVICE for name in corners})
    text = budgets.lines(POINT, tmp_path, 2, limits=LIMITS)
    headings = [line for line in text if "  " not in line]
    assert headings == [
        *(f"Headroom at {name}, {c.vdd:g} V and {c.temp:g} C" for name, c in kit.corners(LIMITS).items()),
        "Current at 27 C",
        "Current at 125 C",
        "R1 trim switches",
        "Mirror offset",
        "TC budget at tt",
        "curvature and the box TC totals need the VBE fit and are left out",
    ]
    assert len(text) - len(headings) == 6 * 13 + 2 * 9 + 3 + 5 + 4


# DEVICES BENCH AT TT
@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    tt = kit.corner("tt")
    folder = tmp_path_factory.mktemp("devices")
    return budgets.run(POINT, folder, 1, {"tt": tt})["tt"], budgets.bench_params(POINT, tt), folder


def test_devices_bench_against_forced_voltages(devices):
    # A second deck sets each printed voltage on the same device and reads the current
    figures, params, folder = devices
    forced = {name: figures[name] for name in ("vsg_mirror", "vgs_cascode", "vsg_pass")}
    names = ["i_mirror", "i_mirror_low", "i_mirror_high", "i_cascode", "i_pass", "i_switch", "i_bias_pair",
             "i_startup_pair"]
    currents = spice.run(CASES / "budgets_devices_check.spice", folder / "check", names, corner="tt",
                         params={**params, **forced})
    current = params["current"]
    assert current == pytest.approx(5e-6)
    assert currents["i_mirror"] == pytest.approx(current, rel=1e-3)
    assert currents["i_cascode"] == pytest.approx(current, rel=1e-3)
    assert currents["i_pass"] == pytest.approx(budgets.PASS_CURRENT_A, rel=2e-3)
    gm_id = math.log(currents["i_mirror_high"] / currents["i_mirror_low"]) / 2e-3
    assert figures["gm_id_mirror"] == pytest.approx(gm_id, rel=0.02)
    assert figures["r_switch"] == pytest.approx(1e-3 / currents["i_switch"], rel=0.02)
    assert figures["r_bias_segment"] == pytest.approx(2 * budgets.SEGMENT_V / currents["i_bias_pair"] / 2, rel=0.01)
    assert figures["r_startup_segment"] == pytest.approx(budgets.SEGMENT_V / currents["i_startup_pair"], rel=0.01)
