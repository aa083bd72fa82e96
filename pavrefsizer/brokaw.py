import math

from scipy.constants import elementary_charge, k as boltzmann

# Sections and equations of "A Simple Three-Terminal IC Bandgap Reference" (Brokaw).


def _positive(name, value):
    if not value > 0:
        raise ValueError(f"{name} must be positive, got {value!r}")


def thermal_voltage(temp_k):
    _positive("temperature", temp_k)
    return boltzmann * temp_k / elementary_charge


def delta_vbe(temp_k, ratio=8, nf=1.0):
    # Section III.A, equation 1
    if not ratio > 1:
        raise ValueError(f"emitter ratio must be above 1, got {ratio!r}")
    _positive("emission coefficient", nf)
    return nf * thermal_voltage(temp_k) * math.log(ratio)


def vr1(r1, r2, dvbe):
    # Section III.A, equation 2, with 2I through R1
    _positive("R1", r1)
    _positive("R2", r2)
    _positive("delta VBE", dvbe)
    return 2 * (r1 / r2) * dvbe


def r2_for(dvbe, current):
    _positive("delta VBE", dvbe)
    _positive("current", current)
    return dvbe / current


def r3_for(r1, r2, r4, r5, p1=1):
    # Section III.C, equation 4, base lead resistor of Q2
    for name, value in (("R1", r1), ("R2", r2), ("R4", r4), ("R5", r5)):
        _positive(name, value)
    if p1 < 0:
        raise ValueError(f"p1 must not be negative, got {p1!r}")
    return (p1 + 1) * r2 * r4 * r5 / (2 * r1 * (r4 + r5))


def base_current_shift(r1, r2, r3, r4, r5, ib2):
    # Section III.C, equation 3, the term that R3 adds to the output
    for name, value in (("R1", r1), ("R2", r2), ("R4", r4), ("R5", r5)):
        _positive(name, value)
    if r3 < 0:
        raise ValueError(f"R3 must not be negative, got {r3!r}")
    return -ib2 * r3 * (2 * r1 / r2) * (1 + r4 / r5)


def divider_base_error(r4, ib1, ib2):
    # Section III.C, equation 3, the base currents through R4
    _positive("R4", r4)
    return r4 * (ib1 + ib2)


def transconductance(r1, ratio=8):
    # Section V, equation 9, d(Ic1 - Ic2)/dE of the cell
    _positive("R1", r1)
    if not ratio > 1:
        raise ValueError(f"emitter ratio must be above 1, got {ratio!r}")
    return math.log(ratio) / ((2 + math.log(ratio)) * r1)


def crossover(gm, cc, e, vout):
    # Section V, unity-gain frequency of the loop with Cc from the output
    for name, value in (("gm", gm), ("Cc", cc), ("E", e), ("vout", vout)):
        _positive(name, value)
    return gm / (2 * math.pi * cc) * e / vout


def optimum_cell_voltage(vg0, m, temp0_k):
    # Appendix A, equation 15, E for zero TC at T0
    _positive("Vg0", vg0)
    return vg0 + (m - 1) * thermal_voltage(temp0_k)


def optimum_cell_voltage_nf(vg0, m, nf0, nf_tc, temp0_k):
    # Equation 15 when every kT/q carries NF(T) = NF0 (1 + nf_tc (T - T0)), as the
    # kit's model has it. Setting dE/dT = 0 at T0 then divides by 1 + nf_tc T0.
    _positive("Vg0", vg0)
    _positive("NF", nf0)
    _positive("1 + nf_tc T0", 1 + nf_tc * temp0_k)
    return (vg0 + (m - 1) * nf0 * thermal_voltage(temp0_k)) / (1 + nf_tc * temp0_k)


def common_tcr_shift(tcr, nf, temp0_k):
    # Appendix B, equation 16. A common TCR of R1 and R2 moves the current and so
    # VBE of Q1 by -NF kT/q per unit of R, which moves the zero-TC E up by T0 times that.
    _positive("NF", nf)
    return temp0_k * nf * thermal_voltage(temp0_k) * tcr


def error_tc(delta_e, temp_k):
    # Appendix A, an absolute error of E at T gives a slope of delta E / T
    _positive("temperature", temp_k)
    return delta_e / temp_k


def emission_coefficient(temp_k, nf0, nf_tc, temp0_k):
    _positive("NF", nf0)
    value = nf0 * (1 + nf_tc * (temp_k - temp0_k))
    _positive("NF at temperature", value)
    return value
