import pytest

from pavrefsizer import trim_check

LSB = 3e-3


def evenly(steps=None):
    # vout falls by one LSB a code, with some steps replaced
    steps = steps or {}
    vout = [1.85]
    for code in range(trim_check.CODES - 1):
        vout.append(vout[-1] - steps.get(code, LSB))
    return vout


def values(vout):
    return {f"vout_{code}": value for code, value in enumerate(vout)}


# GOOD TABLE
def test_even_steps_pass():
    lsb, steps, faults = trim_check.judge(evenly())
    assert faults == []
    assert lsb == pytest.approx(LSB)
    assert len(steps) == 31


def test_step_at_the_limit_passes():
    # 1.45 LSB at code 15 and the rest a little smaller, so the mean stays LSB
    table = evenly({15: 1.45 * LSB, 16: 0.55 * LSB})
    assert trim_check.judge(table)[2] == []


# FAULTS
def test_reversed_step_fails():
    table = evenly({7: -0.2 * LSB})
    faults = trim_check.judge(table)[2]
    assert faults == ["code 7 to 8: vout rises by 0.600 mV"]


def test_step_just_over_one_and_a_half_lsb_fails():
    # The mean step over 31 codes rises by 0.51 LSB / 31 with this step
    table = evenly({20: 1.56 * LSB})
    lsb, steps, faults = trim_check.judge(table)
    assert steps[20] / lsb > 1.5
    assert faults == [f"code 20 to 21: step {steps[20] / lsb:.2f} LSB, above 1.5"]


@pytest.mark.parametrize("first, second", [(0, 30), (30, 0)])
def test_two_faults_in_either_order(first, second):
    table = evenly({first: -LSB, second: 2.5 * LSB})
    faults = trim_check.judge(table)[2]
    assert len(faults) == 2
    assert any(f"code {first} to {first + 1}: vout rises" in fault for fault in faults)
    assert any(f"code {second} to {second + 1}: step" in fault for fault in faults)


def test_table_that_rises_overall_fails():
    with pytest.raises(trim_check.TrimError, match="vout rises by 93.000 mV from code 0 to code 31"):
        trim_check.judge(list(reversed(evenly())))


# INPUT
def test_missing_table_fails():
    with pytest.raises(trim_check.TrimError, match="no code table"):
        trim_check.table(None)


def test_missing_code_fails():
    table = values(evenly())
    del table["vout_12"]
    with pytest.raises(trim_check.TrimError, match="code table lacks vout_12"):
        trim_check.table(table)


@pytest.mark.parametrize("value", [float("nan"), "1.8", None])
def test_garbled_value_fails(value):
    table = values(evenly())
    table["vout_3"] = value
    with pytest.raises(trim_check.TrimError, match="vout_3 is .*, not a number"):
        trim_check.table(table)


def test_report_names_the_range():
    lines, faults = trim_check.report(evenly())
    assert faults == []
    assert lines[-2].startswith("LSB 3.000 mV, range 93.0 mV")
