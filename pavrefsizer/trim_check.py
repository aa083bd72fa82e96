import math
from pathlib import Path

from . import spice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "trim_codes.spice"
CODES = 32
CORNER = "tt"
# A step may reach one and a half times the mean step, as finding 19 of the plan's review has it
STEP_LIMIT_LSB = 1.5


class TrimError(ValueError):
    pass


# CODE TABLE
def figures():
    return [f"vout_{code}" for code in range(CODES)]


def table(values):
    if not isinstance(values, dict):
        raise TrimError("no code table")
    missing = [name for name in figures() if name not in values]
    if missing:
        raise TrimError(f"code table lacks {', '.join(missing)}")
    table = []
    for name in figures():
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"{name} is {value!r}, not a number")
        table.append(float(value))
    return table


# VERDICT
def judge(vout):
    # A higher code shorts more of R1, so vout falls at every step
    span = vout[0] - vout[-1]
    if span <= 0:
        raise TrimError(f"vout rises by {-1e3 * span:.3f} mV from code 0 to code {CODES - 1}")
    lsb = span / (CODES - 1)
    steps = [vout[code] - vout[code + 1] for code in range(CODES - 1)]
    faults = []
    for code, step in enumerate(steps):
        if step <= 0:
            faults.append(f"code {code} to {code + 1}: vout rises by {-1e3 * step:.3f} mV")
        elif step > STEP_LIMIT_LSB * lsb:
            faults.append(f"code {code} to {code + 1}: step {step / lsb:.2f} LSB, above {STEP_LIMIT_LSB}")
    return lsb, steps, faults


def run(folder):
    values = spice.run(BENCH, folder, figures(), corner=CORNER)
    return table(values)


def report(vout):
    lsb, steps, faults = judge(vout)
    middle = vout[CODES // 2]
    lines = [
        f"{'code':>4}  {'vout (V)':>10}  {'step (mV)':>9}  {'step (LSB)':>10}",
    ]
    for code, value in enumerate(vout):
        if code == 0:
            lines.append(f"{code:>4}  {value:10.5f}")
        else:
            step = steps[code - 1]
            lines.append(f"{code:>4}  {value:10.5f}  {1e3 * step:9.3f}  {step / lsb:10.2f}")
    lines += [
        f"LSB {1e3 * lsb:.3f} mV, range {1e3 * (vout[0] - vout[-1]):.1f} mV "
        f"({100 * (vout[0] - middle) / middle:+.2f} % to {100 * (vout[-1] - middle) / middle:+.2f} % of vout at code {CODES // 2})",
        f"largest step {max(steps) / lsb:.2f} LSB, least {min(steps) / lsb:.2f} LSB",
    ]
    return lines, faults
