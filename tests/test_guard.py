import re
from pathlib import Path

import pytest

from pavrefsizer import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GUARD = ROOT / "benches" / "guard.inc"
TC = ROOT / "benches" / "tc.spice"
# As in the cases
START_V = 1.8
ROOM_C = 27
STEP_C = 12.25
HOT_C = 125
# The bounds of the tc bench's sweeps
BOUNDS = dict(re.findall(r"(?m)^let (cold|hot)_bend = (\S+)$", TC.read_text()))
BENDS = [float(BOUNDS["cold"]), float(BOUNDS["hot"])]
BEND = BENDS[0]
RUN_S = 2e-6
# The line bench's bound on a level's change within its step
DRIFT = float(re.search(r"(?m)^let guard_drift = (\S+)$", (ROOT / "benches" / "line.spice").read_text())[1])
LAST_LEVEL_V = 0.6

# CASES
# Each case holds one analysis and its guard. The sweep is a curve of
# temperature, and the transient and the operating point are a divider.
FLAT = {"slope": 0, "bow": 0, "jump": 0, "jump_at": ROOM_C + 4 * STEP_C, "fail_above": 200, "stop": HOT_C,
        "bend": BEND}
RUN = {"fail_after": 1, "end": RUN_S, "asked": RUN_S}
SOLVED = {"fail": 0}
STEPS = {"drift": 0, "drift_at": 0, "bound": DRIFT}
CASE = {
    "guard_sweep": ("vout_last", FLAT),
    "guard_tran": ("vout_end", RUN),
    "guard_op": ("vout", SOLVED),
    "guard_steps": ("level_last", STEPS),
}


def bow(share, bend=BEND):
    # A parabola's second difference is twice its bow times the step squared
    return share * bend / (2 * STEP_C**2)


def run(case, folder, **change):
    figure, params = CASE[case]
    return spice.run(CASES / f"{case}.spice", folder / case, [figure], params={**params, **change})


def guard_lines(folder, case):
    log = (folder / case / spice.LOG).read_text()
    return [line.strip() for line in log.splitlines() if line.startswith("Error: guard ")]


def printed(folder, case):
    figure = CASE[case][0]
    log = (folder / case / spice.LOG).read_text()
    return [line for line in log.splitlines() if re.match(rf"\s*{figure}\s*=", line)]


# MESSAGES OF THE INCLUDE
# Each echo becomes a pattern whose $ substitutions are the groups
def templates():
    return re.findall(r'(?m)^\s*echo "Error: guard (.*)"$', GUARD.read_text())


def pattern(template):
    parts = re.split(r"\$&?\w+", template)
    return re.compile("Error: guard " + r"(\S+?)".join(re.escape(part) for part in parts) + "$")


COUNT = "$guard_name holds $&guard_count points, not $&guard_points"
FEW = "$guard_name holds $&guard_count points"
BENT = "$guard_name bends by $&guard_worst between neighbours, past $&guard_bend"
SHORT = "$guard_name ends at $&guard_reached, $&guard_short ppm short of $&guard_end"
MOVED = "$guard_name moves by $&guard_moved within a step, past $&guard_drift"

JUMP_V = 5e-3
PAST_END = RUN_S * (1 + 2e-6)
FAILING = [
    # A load with no DC solution above 100 C stops the sweep after 88.25 C
    ("short sweep", "guard_sweep", {"fail_above": 100}, COUNT, ["sweep", 6, 9]),
    ("one point short", "guard_sweep", {"stop": HOT_C - STEP_C}, COUNT, ["sweep", 8, 9]),
    # One point off the curve bends its neighbours by twice its offset
    ("jump", "guard_sweep", {"jump": JUMP_V}, BENT, ["sweep", 2 * JUMP_V, BEND]),
    *[(f"just past the bend bound of {bend:g} V", "guard_sweep", {"bow": bow(1.01, bend), "bend": bend}, BENT,
       ["sweep", 1.01 * bend, bend]) for bend in BENDS],
    ("short transient", "guard_tran", {"fail_after": RUN_S / 2}, SHORT, ["tran", RUN_S / 2, 0.5e6, RUN_S]),
    ("end just short", "guard_tran", {"asked": PAST_END}, SHORT,
     ["tran", RUN_S, 1e6 * (1 - RUN_S / PAST_END), PAST_END]),
    ("transient with no point", "guard_tran", {"fail_after": 0}, FEW, ["tran", 0]),
    ("error line", "guard_op", {"fail": 1}, COUNT, ["op", 0, 1]),
    # The worst level is found wherever it stands and whichever way it moved
    *[(f"drift just past the bound at level {level}", "guard_steps",
       {"drift": sign * 1.01 * DRIFT, "drift_at": level}, MOVED, ["steps", 1.01 * DRIFT, DRIFT])
      for level, sign in ((0, 1), (2, -1))],
]


@pytest.mark.parametrize("case, change, template, fields", [entry[1:] for entry in FAILING],
                         ids=[entry[0] for entry in FAILING])
def test_guard_fires_and_prints_no_figure(tmp_path, case, change, template, fields):
    with pytest.raises(spice.SpiceError):
        run(case, tmp_path, **change)
    lines = guard_lines(tmp_path, case)
    assert len(lines) == 1, lines
    match = pattern(template).match(lines[0])
    assert match, lines[0]
    name, *numbers = match.groups()
    assert name == fields[0]
    # echo prints six digits
    assert [float(number) for number in numbers] == pytest.approx(fields[1:], rel=1e-5)
    assert printed(tmp_path, case) == []


def test_every_message_has_a_planted_case():
    assert templates(), f"{GUARD.name} echoes no guard message"
    assert sorted(templates()) == sorted({entry[3] for entry in FAILING})


# PASSING CASES
PASSING = [
    # A bandgap-like curve that falls 3.8 mV from 27 to 125 C bends by 0.12 mV
    ("smooth bandgap curve", "guard_sweep", {"bow": -0.4e-6}, START_V - 0.4e-6 * (HOT_C - ROOM_C) ** 2),
    # The emitter-ratio fault's 9 mV between 11 C points, a line that does not bend
    ("steep straight curve", "guard_sweep", {"slope": 0.8e-3}, START_V + 0.8e-3 * (HOT_C - ROOM_C)),
    *[(f"just inside the bend bound of {bend:g} V", "guard_sweep", {"bow": bow(0.99, bend), "bend": bend},
       START_V + bow(0.99, bend) * (HOT_C - ROOM_C) ** 2) for bend in BENDS],
    ("exactly the count", "guard_sweep", {}, START_V),
    ("end exactly at the time", "guard_tran", {}, START_V),
    ("solved operating point", "guard_op", {}, START_V),
    ("drift just inside the bound", "guard_steps", {"drift": 0.99 * DRIFT, "drift_at": 1}, LAST_LEVEL_V),
]


@pytest.mark.parametrize("case, change, value", [entry[1:] for entry in PASSING],
                         ids=[entry[0] for entry in PASSING])
def test_guard_passes_and_prints_the_figure(tmp_path, case, change, value):
    figures = run(case, tmp_path, **change)
    assert figures[CASE[case][0]] == pytest.approx(value, abs=1e-9)
    assert guard_lines(tmp_path, case) == []
    assert len(printed(tmp_path, case)) == 1
