from pathlib import Path

import pytest

from pavrefsizer import spice

CASES = Path(__file__).resolve().parent / "cases"


def run(name, figures, tmp_path, **options):
    return spice.run(CASES / f"spice_{name}.spice", tmp_path / name, figures, **options)


# PASSING DECK
def test_divider_matches_hand_figure(tmp_path):
    values = run("divider", ["middle", "top"], tmp_path)
    assert values == pytest.approx({"middle": 0.75, "top": 1.0}, rel=1e-6)
    assert (tmp_path / "divider" / spice.LOG).is_file()


def test_figures_not_asked_for_are_ignored():
    lines = ["found = 1.0", "found = 2.0", "x = 3.0"]
    assert spice.parse("deck", lines, ["x"]) == {"x": 3.0}


def test_run_folder_is_emptied(tmp_path):
    stale = tmp_path / "divider" / "stale.raw"
    stale.parent.mkdir()
    stale.write_text("old")
    run("divider", ["middle"], tmp_path)
    assert not stale.exists()


# FAILING DECKS
@pytest.mark.parametrize(
    "name, figures, message",
    [
        ("printed_twice", ["top"], "spice_printed_twice.spice: log line \\d+: top printed twice"),
        ("divider", ["middle", "bottom"], "spice_divider.spice: not printed: bottom"),
        ("garbled", ["top"], "top has garbled value '1.2.3'"),
        ("not_finite", ["top"], "top is nan"),
        ("unknown_vector", ["top"], "vector bottom is not available"),
        ("measure_failed", ["top"], "measure +top +find\\(AT\\) : out of interval"),
        ("missing_model", ["top"], "unknown subckt"),
    ],
)
def test_failing_deck(tmp_path, name, figures, message):
    with pytest.raises(spice.SpiceError, match=message):
        run(name, figures, tmp_path)


def test_missing_deck(tmp_path):
    with pytest.raises(spice.SpiceError, match="spice_absent.spice: deck not found"):
        run("absent", ["top"], tmp_path)


def test_no_figures_asked(tmp_path):
    with pytest.raises(spice.SpiceError, match="no figures asked for"):
        run("divider", [], tmp_path)


def test_unknown_kit(tmp_path):
    with pytest.raises(spice.SpiceError, match="kit nokit: no ngspice setup"):
        run("divider", ["middle"], tmp_path, kit="nokit")


def test_unset_kit_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        run("divider", ["middle"], tmp_path)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        run("divider", ["middle"], tmp_path)


def test_exit_code(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'middle = 7.5e-01'\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    with pytest.raises(spice.SpiceError, match="ngspice exited with code 3, last line: middle = 7.5e-01"):
        run("divider", ["middle"], tmp_path)


# LOG PARSING
def test_recovered_stepping_is_not_an_error():
    lines = ["Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping", "x = 2.5e-01"]
    assert spice.parse("deck", lines, ["x"]) == {"x": 0.25}


def test_error_line_is_named():
    lines = ["x = 1", "Error: no such vector y"]
    with pytest.raises(spice.SpiceError, match="deck: log line 2: Error: no such vector y"):
        spice.parse("deck", lines, ["x"])


@pytest.mark.parametrize(
    "line",
    [
        " meas dc top find v(top) when v(top)=5 failed!",
        "run simulation(s) aborted",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node x",
        "Warning from checkvalid: vector y is not available or has zero length.",
        "no such vector y",
    ],
)
def test_fault_lines(line):
    with pytest.raises(spice.SpiceError, match="deck: log line 1: "):
        spice.parse("deck", [line, "x = 1"], ["x"])


def test_infinite_value():
    with pytest.raises(spice.SpiceError, match="x is inf"):
        spice.parse("deck", ["x = inf"], ["x"])
