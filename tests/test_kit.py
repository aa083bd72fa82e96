from pathlib import Path

import pytest

from pavrefsizer import kit

CASES = Path(__file__).resolve().parent / "cases"


# LOCKED CORNERS
def test_six_corners_of_the_specification():
    names = list(kit.corners())
    assert names == ["tt", "ss_cold", "ss_hot", "ff_hot", "hbt_wcs_res_bcs", "hbt_bcs_res_wcs"]


def test_crossing_corner_model_lines():
    corner = kit.corner("hbt_wcs_res_bcs")
    assert corner.model_lines() == [
        ".lib cornerMOSlv.lib mos_sf",
        ".lib cornerMOShv.lib mos_sf",
        ".lib cornerHBT.lib hbt_wcs",
        ".lib cornerRES.lib res_bcs",
        ".lib cornerCAP.lib cap_bcs",
    ]
    assert (corner.vdd, corner.temp) == (2.7, 125.0)


def test_typical_passives_by_default():
    assert kit.corner("tt").model_lines()[2:] == [
        ".lib cornerHBT.lib hbt_typ",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
    ]


# REFUSALS
def test_unknown_corner():
    with pytest.raises(kit.KitError, match="unknown corner 'tt_hot'"):
        kit.corner("tt_hot")


@pytest.mark.parametrize(
    "name, message",
    [
        ("nokit", "kit 'nokit', this tool models ihp-sg13g2"),
        ("garbled", "not valid TOML"),
        ("twice", "corner tt given twice"),
        ("bad_hbt", "hbt 'slow' is not one of typ, bcs, wcs"),
        ("no_corners", "no corners"),
        ("absent", "no such specification"),
    ],
)
def test_refused_specification(name, message):
    with pytest.raises(kit.KitError, match=message):
        kit.corners(CASES / f"kit_{name}.toml")


def test_kit_folder_nokit():
    with pytest.raises(kit.KitError, match="kit nokit: no ngspice setup"):
        kit.folder("nokit")
