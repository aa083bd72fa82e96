import pytest

from pavrefsizer import brokaw


def test_thermal_voltage():
    assert brokaw.thermal_voltage(300.15) == pytest.approx(25.865e-3, abs=0.001e-3)


def test_delta_vbe_equation_1():
    # kT/q ln 8 is 53.78 mV at 300.15 K and 53.76 mV at 300.00 K
    assert brokaw.delta_vbe(300.15) * 1e3 == pytest.approx(53.78, abs=0.01)
    assert brokaw.delta_vbe(300.0) * 1e3 == pytest.approx(53.76, abs=0.01)


def test_delta_vbe_scales_with_nf():
    assert brokaw.delta_vbe(300.15, nf=1.02) == pytest.approx(1.02 * brokaw.delta_vbe(300.15))


def test_vr1_equation_2():
    # 2 x (40 / 10) x 50 mV = 0.4 V
    assert brokaw.vr1(40e3, 10e3, 50e-3) == pytest.approx(0.4)


def test_r2_for():
    # 55.3 mV / 5 uA = 11.06 kOhm
    assert brokaw.r2_for(55.3e-3, 5e-6) == pytest.approx(11.06e3)


def test_r3_equation_4():
    # 2 x 11.06k x 146.8k x 213.2k / (2 x 40.09k x 360k) = 23.98 kOhm
    assert brokaw.r3_for(40.09e3, 11.06e3, 146.8e3, 213.2e3) == pytest.approx(23.98e3, abs=10)
    # p1 = 3 doubles it
    assert brokaw.r3_for(40.09e3, 11.06e3, 146.8e3, 213.2e3, p1=3) == pytest.approx(47.96e3, abs=20)


@pytest.mark.parametrize(
    "call",
    [
        lambda: brokaw.thermal_voltage(0),
        lambda: brokaw.thermal_voltage(-10),
        lambda: brokaw.delta_vbe(300, ratio=1),
        lambda: brokaw.delta_vbe(300, ratio=0.5),
        lambda: brokaw.delta_vbe(0),
        lambda: brokaw.delta_vbe(300, nf=0),
        lambda: brokaw.vr1(0, 10e3, 50e-3),
        lambda: brokaw.vr1(40e3, -10e3, 50e-3),
        lambda: brokaw.r2_for(55e-3, 0),
        lambda: brokaw.r2_for(-55e-3, 5e-6),
        lambda: brokaw.r3_for(40e3, 11e3, 0, 213e3),
        lambda: brokaw.r3_for(-40e3, 11e3, 146e3, 213e3),
        lambda: brokaw.r3_for(40e3, 11e3, 146e3, 213e3, p1=-1),
    ],
)
def test_refuses_non_physical_input(call):
    with pytest.raises(ValueError):
        call()


# SECTION III.C
def test_base_current_shift_equation_3():
    # 20 nA x 24k x 2 x 40k / 11k x (1 + 146.8 / 213.2) = 5.90 mV, downwards
    shift = brokaw.base_current_shift(40e3, 11e3, 24e3, 146.8e3, 213.2e3, 20e-9)
    assert shift * 1e3 == pytest.approx(-5.90, abs=0.01)
    assert brokaw.base_current_shift(40e3, 11e3, 0, 146.8e3, 213.2e3, 20e-9) == 0


def test_r3_cancels_the_divider_error():
    r1, r2, r4, r5, ib = 40.09e3, 11.06e3, 146.8e3, 213.2e3, 18e-9
    r3 = brokaw.r3_for(r1, r2, r4, r5)
    total = brokaw.divider_base_error(r4, ib, ib) + brokaw.base_current_shift(r1, r2, r3, r4, r5, ib)
    assert total == pytest.approx(0, abs=1e-12)


# SECTION V
def test_transconductance_equation_9():
    # ln 8 / ((2 + ln 8) x 40k) = 12.74 uS, near the paper's 1 / (2 R1)
    assert brokaw.transconductance(40e3) * 1e6 == pytest.approx(12.74, abs=0.01)
    assert brokaw.transconductance(40e3, ratio=4) < brokaw.transconductance(40e3)


def test_crossover():
    # 12.7 uS / (2 pi 10 pF) x 1.0 / 1.8 = 112 kHz
    assert brokaw.crossover(12.7e-6, 10e-12, 1.0, 1.8) == pytest.approx(112.3e3, rel=1e-3)


# APPENDIX A
def test_optimum_cell_voltage_equation_15():
    # 1.15 + 3 x 25.865 mV at 300.15 K
    assert brokaw.optimum_cell_voltage(1.15, 4, 300.15) == pytest.approx(1.2276, abs=1e-4)


def test_optimum_cell_voltage_with_nf():
    # NF = 1 without a TC is equation 15 itself
    assert brokaw.optimum_cell_voltage_nf(1.15, 4, 1.0, 0, 300.15) == brokaw.optimum_cell_voltage(1.15, 4, 300.15)
    # (1.0636 + 1.1966 x 1.0233 x 25.865 mV) / (1 + 1.711e-4 x 300.15) = 1.0418 V
    assert brokaw.optimum_cell_voltage_nf(1.0636, 2.1966, 1.0233, 1.711e-4, 300.15) == pytest.approx(1.0418, abs=1e-4)


def test_common_tcr_shift_equation_16():
    # 300.15 K x 25.865 mV x 1e-4/K = 0.776 mV, with the sign of the TCR
    assert brokaw.common_tcr_shift(1e-4, 1.0, 300.15) * 1e3 == pytest.approx(0.7763, abs=1e-4)
    assert brokaw.common_tcr_shift(-1e-4, 1.0, 300.15) * 1e3 == pytest.approx(-0.7763, abs=1e-4)
    assert brokaw.common_tcr_shift(1e-4, 1.02, 300.15) == pytest.approx(1.02 * brokaw.common_tcr_shift(1e-4, 1.0, 300.15))


def test_error_tc_is_the_papers_rule():
    # 3 % of E at 300 K gives 100 ppm/K
    assert brokaw.error_tc(0.03, 300) * 1e6 == pytest.approx(100)
    assert brokaw.error_tc(-0.03, 300) * 1e6 == pytest.approx(-100)


def test_emission_coefficient_at_temperature():
    assert brokaw.emission_coefficient(300.15, 1.018, 1e-4, 300.15) == 1.018
    assert brokaw.emission_coefficient(400.15, 1.018, 1e-4, 300.15) == pytest.approx(1.018 * 1.01)
    assert brokaw.emission_coefficient(200.15, 1.018, 1e-4, 300.15) == pytest.approx(1.018 * 0.99)


@pytest.mark.parametrize(
    "call, message",
    [
        (lambda: brokaw.base_current_shift(40e3, 11e3, -1, 146e3, 213e3, 1e-9), "R3 must not be negative"),
        (lambda: brokaw.base_current_shift(40e3, 0, 24e3, 146e3, 213e3, 1e-9), "R2 must be positive"),
        (lambda: brokaw.divider_base_error(0, 1e-9, 1e-9), "R4 must be positive"),
        (lambda: brokaw.transconductance(0), "R1 must be positive"),
        (lambda: brokaw.transconductance(40e3, ratio=1), "emitter ratio must be above 1"),
        (lambda: brokaw.crossover(1e-5, 0, 1.0, 1.8), "Cc must be positive"),
        (lambda: brokaw.optimum_cell_voltage(0, 4, 300), "Vg0 must be positive"),
        (lambda: brokaw.error_tc(0.01, 0), "temperature must be positive"),
        (lambda: brokaw.optimum_cell_voltage_nf(1.0, 2, 0, 0, 300), "NF must be positive"),
        (lambda: brokaw.common_tcr_shift(1e-4, 0, 300), "NF must be positive"),
        (lambda: brokaw.optimum_cell_voltage_nf(1.0, 2, 1, -1e-2, 300), "1 \\+ nf_tc T0 must be positive"),
        (lambda: brokaw.emission_coefficient(300, 0, 0, 300), "NF must be positive"),
        (lambda: brokaw.emission_coefficient(1300, 1.0, -1e-3, 300), "NF at temperature must be positive"),
    ],
)
def test_refused_arguments(call, message):
    with pytest.raises(ValueError, match=message):
        call()
