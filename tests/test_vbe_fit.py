import math
import os
import struct
import tomllib

import numpy as np
import pytest
from scipy.constants import elementary_charge, k as boltzmann

from pavrefsizer import brokaw, design, spice, vbe_fit

T0 = vbe_fit.T0_K
TEMPS_C = [-40 + 5 * index for index in range(34)] + [27]

# Known figures of the synthetic device, away from the kit's so that a default shows
VG0 = 1.12
M = 2.5
NF0 = 1.01
NF_TC = 2.5e-4
I0 = 1e-7
IS0 = 1e-17


# SYNTHETIC DEVICE
def synthetic(temps_k):
    # The junction law of the kit's VBIC model, not the fitted form: IS scales as
    # (T/T0)^XIS exp(-EA (1 - T/T0) / (NF0 kT/q)) with XIS = m NF0 and EA = Vg0,
    # and the diode law takes NF(T).
    temps_k = np.asarray(temps_k, dtype=float)
    thermal = boltzmann * temps_k / elementary_charge
    nf = NF0 * (1 + NF_TC * (temps_k - T0))
    saturation = IS0 * (temps_k / T0) ** M * np.exp(-VG0 * (1 - temps_k / T0) / (NF0 * thermal))
    current = I0 * temps_k / T0
    vbe = nf * thermal * np.log(current / saturation)
    dvbe = vbe - nf * thermal * np.log(current / vbe_fit.RATIO / saturation)
    return vbe, dvbe


def synthetic_table():
    temps_k = np.array(TEMPS_C, dtype=float) + 273.15
    return (temps_k, *synthetic(temps_k))


def log_lines(version="** ngspice-0 (fake)"):
    temps_k, vbe, dvbe = synthetic_table()
    lines = [version]
    for index, (temp_k, one, delta) in enumerate(zip(temps_k, vbe, dvbe)):
        lines += [f"temp_{index} = {temp_k - 273.15:.6e}", f"vbe_{index} = {one:.6e}", f"dvbe_{index} = {delta:.6e}"]
    return lines


def fake_ngspice(tmp_path, monkeypatch, lines, corner_lines=None):
    # Prints a prepared log, another one for the deck of one corner
    folder = tmp_path / "fake"
    folder.mkdir()
    (folder / "log").write_text("\n".join(lines) + "\n")
    script = f"#!/bin/sh\ncat {folder / 'log'}\n"
    if corner_lines:
        corner, other = corner_lines
        (folder / "corner.log").write_text("\n".join(other) + "\n")
        script = (
            f"#!/bin/sh\nif grep -q '^\\* CORNER {corner}$' deck.spice; then cat {folder / 'corner.log'}; "
            f"else cat {folder / 'log'}; fi\n"
        )
    fake = folder / "ngspice"
    fake.write_text(script)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


# FIT OF THE SYNTHETIC DEVICE
def test_fit_recovers_known_figures():
    result = vbe_fit.fit("synthetic", *synthetic_table())
    assert result.vg0_v == pytest.approx(VG0, abs=0.1e-3)
    assert result.m == pytest.approx(M, abs=1e-3)
    assert result.nf0 == pytest.approx(NF0, rel=1e-6)
    assert result.nf_tc == pytest.approx(NF_TC, rel=1e-4)
    assert np.abs(result.vbe_residual_v).max() < 1e-9
    assert np.abs(result.dvbe_residual_v).max() < 1e-12


def test_fit_ignores_the_order_of_points():
    temps_k, vbe, dvbe = synthetic_table()
    order = np.random.default_rng(7).permutation(len(temps_k))
    result = vbe_fit.fit("synthetic", temps_k[order], vbe[order], dvbe[order])
    assert result.vg0_v == pytest.approx(VG0, abs=0.1e-3)
    assert result.vbe0_v == pytest.approx(synthetic([T0])[0][0], abs=1e-12)


def test_e0_is_equation_15_with_nf0():
    result = vbe_fit.fit("synthetic", *synthetic_table())
    hand = VG0 + (M - 1) * NF0 * brokaw.thermal_voltage(T0)
    assert result.e0_v == pytest.approx(hand, abs=0.1e-3)


def test_e0_with_nf_tc_has_zero_slope_at_t0():
    # E = VBE + G ΔVBE with G set for zero slope at T0 by a difference of 0.01 K
    result = vbe_fit.fit("synthetic", *synthetic_table())
    (vbe_low, vbe_t0, vbe_high), (dvbe_low, dvbe_t0, dvbe_high) = synthetic([T0 - 0.01, T0, T0 + 0.01])
    gain = -(vbe_high - vbe_low) / (dvbe_high - dvbe_low)
    assert result.e0_nf_tc_v == pytest.approx(vbe_t0 + gain * dvbe_t0, abs=0.1e-3)


# BAD TABLES
def test_too_few_points():
    temps_k, vbe, dvbe = synthetic_table()
    keep = [0, 10, 20, 34]
    with pytest.raises(vbe_fit.FitError, match="corner synthetic: 4 points, the fit needs at least 5"):
        vbe_fit.fit("synthetic", temps_k[keep], vbe[keep], dvbe[keep])


@pytest.mark.parametrize(
    "column, value, message",
    [
        (1, math.nan, "corner synthetic: VBE of point 3 is nan"),
        (2, math.inf, "corner synthetic: ΔVBE of point 3 is inf"),
        (0, -math.inf, "corner synthetic: temperature of point 3 is -inf"),
    ],
)
def test_non_finite_value(column, value, message):
    table = [np.array(values) for values in synthetic_table()]
    table[column][3] = value
    with pytest.raises(vbe_fit.FitError, match=message):
        vbe_fit.fit("synthetic", *table)


def test_two_points_at_one_temperature():
    temps_k, vbe, dvbe = synthetic_table()
    temps_k[5] = temps_k[6]
    with pytest.raises(vbe_fit.FitError, match="corner synthetic: two points at -10 C"):
        vbe_fit.fit("synthetic", temps_k, vbe, dvbe)


def test_no_point_at_t0():
    temps_k, vbe, dvbe = (values[:-1] for values in synthetic_table())
    with pytest.raises(vbe_fit.FitError, match="corner synthetic: no point at T0 = 300.15 K"):
        vbe_fit.fit("synthetic", temps_k, vbe, dvbe)


def test_swapped_devices():
    temps_k, vbe, dvbe = synthetic_table()
    with pytest.raises(vbe_fit.FitError, match="corner synthetic: ΔVBE at -40 C is -0.0414\\d+ V, not positive"):
        vbe_fit.fit("synthetic", temps_k, vbe, -dvbe)


def test_vbe_off_the_form():
    # 2 mV at one point is past the 0.5 mV limit
    temps_k, vbe, dvbe = synthetic_table()
    vbe[20] += 2e-3
    with pytest.raises(vbe_fit.FitError, match="corner synthetic: largest VBE residual 1.9.. mV is past 0.5 mV"):
        vbe_fit.fit("synthetic", temps_k, vbe, dvbe)


def test_dvbe_off_the_form():
    # 1 % at one point is past the 0.5 % limit
    temps_k, vbe, dvbe = synthetic_table()
    dvbe[20] *= 1.01
    with pytest.raises(vbe_fit.FitError, match="corner synthetic: largest ΔVBE residual 0.9\\d % is past 0.5 %"):
        vbe_fit.fit("synthetic", temps_k, vbe, dvbe)


# BAD RUNS
def edited(find, replace=None):
    lines = log_lines()
    index = next(number for number, line in enumerate(lines) if line.startswith(find))
    if replace is None:
        del lines[index]
    else:
        lines[index] = replace
    return lines


@pytest.mark.parametrize(
    "lines, message",
    [
        (edited("vbe_12 "), "corner tt: vbe_sweep.spice: not printed: vbe_12"),
        (
            edited("vbe_12 ", "vbe_12 = 5.5x-01"),
            "corner tt: vbe_sweep.spice: log line \\d+: vbe_12 has garbled value '5.5x-01'",
        ),
        (edited("dvbe_5 ", "dvbe_5 = nan"), "corner tt: vbe_sweep.spice: log line \\d+: dvbe_5 is nan"),
    ],
)
def test_bad_log(tmp_path, monkeypatch, lines, message):
    fake_ngspice(tmp_path, monkeypatch, lines)
    with pytest.raises(vbe_fit.FitError, match=message):
        vbe_fit.sweep(["tt"], tmp_path / "runs", I0, cores=1)


def test_failed_corner_is_named(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, log_lines(), corner_lines=("ss_cold", edited("vbe_3 ")))
    with pytest.raises(vbe_fit.FitError, match="corner ss_cold: vbe_sweep.spice: not printed: vbe_3"):
        vbe_fit.sweep(vbe_fit.CORNERS, tmp_path / "runs", I0, cores=2)


def test_failure_that_does_not_come_again(tmp_path, monkeypatch):
    def pool(jobs, cores):
        raise spice.SpiceError("lost")

    fake_ngspice(tmp_path, monkeypatch, log_lines())
    monkeypatch.setattr(spice, "pool", pool)
    with pytest.raises(vbe_fit.FitError, match="corners tt, ss_cold, ff_hot: lost"):
        vbe_fit.sweep(vbe_fit.CORNERS, tmp_path / "runs", I0, cores=2)


def test_log_without_version(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, log_lines(version="** no version here"))
    vbe_fit.sweep(["tt"], tmp_path / "runs", I0, cores=1)
    with pytest.raises(vbe_fit.FitError, match="corner tt: .*/tt/ngspice.log names no ngspice version"):
        vbe_fit.version(tmp_path / "runs", "tt")


# COMMAND
def test_main_writes_table_toml_and_png(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, log_lines())
    toml, png = tmp_path / "out" / "vbe_fit.toml", tmp_path / "out" / "vbe_fit.png"
    fits = vbe_fit.main(toml, png, cores=2, command="pavrefsizer fit --cores 2", folder=tmp_path / "runs")
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].split()[:3] == ["corner", "hbt", "Vg0"]
    assert [line.split()[:2] for line in printed[1:]] == [["tt", "typ"], ["ss_cold", "wcs"], ["ff_hot", "bcs"]]
    lines = toml.read_text().splitlines()
    assert lines[0] == "# Generated by `pavrefsizer fit`. Do not edit by hand, run it again."
    assert lines[1] == (
        f"# Made by `pavrefsizer fit --cores 2` with ngspice-0, kit {spice.kit_folder().as_posix()}."
    )
    data = tomllib.loads(toml.read_text())
    assert data["i0_a"] == pytest.approx(vbe_fit.current(), rel=1e-8)
    assert data["t0_k"] == T0
    assert list(data["corner"]) == list(vbe_fit.CORNERS)
    tt = data["corner"]["tt"]
    assert tt["vg0_v"] == pytest.approx(VG0, abs=1e-3)
    assert tt["nf_tc_per_k"] == pytest.approx(NF_TC, rel=1e-3)
    assert tt["e0_v"] == pytest.approx(fits[0].e0_v, abs=1e-5)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", png.read_bytes()[16:24])
    assert width > 400 and height > 400


# READING THE FIT BACK
def test_load_reads_what_main_wrote(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, log_lines())
    toml = tmp_path / "vbe_fit.toml"
    fits = vbe_fit.main(toml, tmp_path / "vbe_fit.png", cores=2, command="pavrefsizer fit", folder=tmp_path / "runs")
    loaded = vbe_fit.load(toml, "ss_cold")
    assert loaded.corner == "ss_cold"
    assert loaded.vg0 == pytest.approx(fits[1].vg0_v, abs=1e-6)
    assert loaded.m == pytest.approx(fits[1].m, abs=1e-4)
    assert loaded.vbe0 == pytest.approx(fits[1].vbe0_v, abs=1e-7)
    assert loaded.nf0 == pytest.approx(fits[1].nf0, abs=1e-6)
    assert loaded.nf_tc == pytest.approx(fits[1].nf_tc, rel=1e-4)
    assert loaded.e0 == pytest.approx(fits[1].e0_v, abs=1e-5)
    assert loaded.e0_nf_tc == pytest.approx(fits[1].e0_nf_tc_v, abs=1e-5)
    assert loaded.t0_k == T0
    assert loaded.current0_a == pytest.approx(vbe_fit.current(), rel=1e-8)


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no such fit, `pavrefsizer fit` writes it"),
        ("t0_k = ", "not valid TOML"),
        ("t0_k = 300.15\n[corner.ff_hot]\n", "no corner tt, the fit has ff_hot"),
        ("t0_k = 300.15\n", "no corner tt, the fit has none"),
        ("t0_k = 300.15\ni0_a = 1e-7\n[corner.tt]\nvg0_v = 'x'\n", "corner.tt.vg0_v must be a finite number, got 'x'"),
        ("t0_k = 300.15\n[corner.tt]\nvg0_v = 1.06\nm = 2.2\nvbe0_v = 0.61\nnf0 = 1.02\nnf_tc_per_k = 1.7e-4\n"
         "e0_v = 1.09\ne0_nf_tc_v = 1.04\n", "i0_a must be a finite number, got None"),
        ("t0_k = nan\n[corner.tt]\nvg0_v = 1.06\nm = 2.2\nvbe0_v = 0.61\nnf0 = 1.02\nnf_tc_per_k = 1.7e-4\n"
         "e0_v = 1.09\ne0_nf_tc_v = 1.04\n", "t0_k must be a finite number, got nan"),
    ],
)
def test_load_refuses(tmp_path, text, message):
    path = tmp_path / "vbe_fit.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(vbe_fit.FitError, match=message):
        vbe_fit.load(path, "tt")


def test_current_is_one_device_of_q1():
    point = design.load(vbe_fit.DESIGN)
    assert vbe_fit.current() == pytest.approx(point.bias.current_a / point.array.k)


def test_committed_fit_is_at_the_design_current():
    committed = vbe_fit.load(vbe_fit.OUT_TOML, "tt")
    assert committed.current0_a == pytest.approx(vbe_fit.current(), rel=1e-6)


# NGSPICE RUN AT THE TYPICAL CORNER
@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    figures = vbe_fit.sweep(["tt"], tmp_path_factory.mktemp("vbe_fit"), vbe_fit.current(), cores=1)
    return vbe_fit.fit("tt", *vbe_fit.table(figures["tt"]))


def test_committed_fit_is_this_run(typical):
    committed = vbe_fit.load(vbe_fit.OUT_TOML, "tt")
    assert committed.vg0 == pytest.approx(typical.vg0_v, abs=1e-6)
    assert committed.m == pytest.approx(typical.m, abs=1e-4)
    assert committed.vbe0 == pytest.approx(typical.vbe0_v, abs=1e-7)
    assert committed.nf0 == pytest.approx(typical.nf0, abs=1e-6)
    assert committed.nf_tc == pytest.approx(typical.nf_tc, rel=1e-4)


def test_typical_nf0(typical):
    assert 1.010 <= typical.nf0 <= 1.030


def test_typical_dvbe_is_equation_1(typical):
    measured = typical.dvbe_v[np.argmin(np.abs(typical.temps_k - T0))]
    hand = brokaw.delta_vbe(T0, vbe_fit.RATIO, nf=typical.nf0)
    assert measured == pytest.approx(hand, rel=0.005)


def test_typical_e0_with_nf_tc_has_zero_slope_at_t0(typical):
    # Slopes from a parabola through the points within 15 C of T0
    near = np.abs(typical.temps_k - T0) <= 15 + 1e-6
    offsets = typical.temps_k[near] - T0
    vbe_slope = np.polyfit(offsets, typical.vbe_v[near], 2)[1]
    dvbe_slope = np.polyfit(offsets, typical.dvbe_v[near], 2)[1]
    at_t0 = np.argmin(np.abs(typical.temps_k - T0))
    zero_slope = typical.vbe_v[at_t0] - vbe_slope / dvbe_slope * typical.dvbe_v[at_t0]
    assert typical.e0_nf_tc_v == pytest.approx(zero_slope, abs=1e-3)
