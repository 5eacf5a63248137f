# ==============================================================================
# test_ngspice.py              Batch ngspice runner and corner setup
# ==============================================================================
import math

import numpy as np
import pytest

from sulmo import measure
from sulmo.ngspice import (Corner, SimulationError, check_log, read_wrdata, run, run_deck,
                           write_deck)

TAU     = 1e-6
STEP    = "V1 in 0 pwl(0 0 1n 1.8)\nX1 in out lowpass\n"
# A node held only by capacitors has no DC solution, so ngspice's Newton, gmin
# and source stepping fail and it falls back on its transient from zero state.
FLOATING = STEP + "C1 in mid 1p\nC2 mid 0 1p\n"


# ------------------------------------------------------------------------------
# Real decks
# ------------------------------------------------------------------------------
def test_rc_step_response_and_supply_power(signoff_env, monkeypatch):
    monkeypatch.chdir(signoff_env)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "run")
    corner = Corner.from_env()
    data = run(corner, "step", STEP, "tran 5n 5u 0 5n", ["v(out)", "i(v1)"])

    assert list(data) == ["time", "v(out)", "i(v1)"]
    t, out, current = data["time"], data["v(out)"], data["i(v1)"]
    assert np.interp(TAU, t, out) == pytest.approx(1.8 * (1 - math.exp(-1)), rel=5e-3)
    assert np.interp(1e-9, t, current) == pytest.approx(-1.8e-3, rel=5e-3)

    # the source delivers C V dV over the window
    start, stop = 1e-9, 5e-6
    charge = 1e-9 * (np.interp(stop, t, out) - np.interp(start, t, out))
    assert measure.average_power(t, current, 1.8, start, stop) \
        == pytest.approx(1.8 * charge / (stop - start), rel=2e-3)


def test_ac_vectors_come_back_complex(signoff_env):
    corner = Corner.from_env()
    corner_freq = 1 / (2 * math.pi * TAU)
    circuit = "V1 in 0 dc 0 ac 1\nX1 in out lowpass\n"
    data = run(corner, "pole", circuit, f"ac lin 1 {corner_freq} {corner_freq}", ["v(out)"])
    gain = data["v(out)"][0]
    assert abs(gain) == pytest.approx(1 / math.sqrt(2), rel=1e-4)
    assert math.degrees(np.angle(gain)) == pytest.approx(-45.0, abs=0.01)


def test_ignored_netlist_line_raises(signoff_env):
    corner = Corner.from_env()
    with pytest.raises(SimulationError, match="not a valid"):
        run(corner, "syntax", STEP + "R2 out\n", "tran 5n 1u", ["v(out)"])


def test_unknown_subcircuit_raises(signoff_env):
    corner = Corner.from_env()
    with pytest.raises(SimulationError, match="unknown subckt"):
        run(corner, "nosub", "V1 in 0 1.8\nX1 in out highpass\n", "op", ["v(out)"])


def test_missing_vector_leaves_no_table(signoff_env):
    corner = Corner.from_env()
    with pytest.raises(SimulationError, match="no such vector"):
        run(corner, "novec", STEP, "tran 5n 1u", ["v(nosuch)"])
    assert not (corner.workdir / "novec.dat").exists()


def test_run_without_table_raises(signoff_env):
    corner = Corner.from_env()
    with pytest.raises(SimulationError, match="was not written"):
        run(corner, "quit", STEP, "tran 5n 1u\nquit", ["v(out)"])


# ------------------------------------------------------------------------------
# Log and table checks
# ------------------------------------------------------------------------------
def test_check_log_reads_text_and_exit_code():
    check_log("clean", 0, "Circuit: * clean\nNo. of Data Rows : 208\n")
    with pytest.raises(SimulationError, match="Timestep too small"):
        check_log("stuck", 0, "doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(SimulationError, match="Error: unknown subckt"):
        check_log("nest", 0, "  Error: unknown subckt: x1 in out nosuch\n")
    with pytest.raises(SimulationError, match="exit code 1"):
        check_log("crash", 1, "Circuit: * crash\n")


def test_missing_table_raises(tmp_path):
    with pytest.raises(SimulationError, match="was not written"):
        read_wrdata(tmp_path / "none.dat", 1)


def test_table_keyed_by_probe_names(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" time v(a) vdd#branch\n 0 1 -2\n 1 3 -4\n")
    data = read_wrdata(path, 2, ["v(a)", "i(vdd)"])
    assert data["time"] == pytest.approx([0, 1])
    assert data["i(vdd)"] == pytest.approx([-2, -4])


@pytest.mark.parametrize("text, message", [
    (" time v(a) v(b)\n 0 1 2\n 1 3\n", "garbled"),
    (" time v(a) v(b)\n 0 1 2\n 1 x 4\n", "garbled"),
    (" time v(a)\n 0 1 2\n 1 3 4\n", "header"),
    (" time v(a) v(b)\n 0 1 nan\n 1 3 4\n", "NaN"),
    (" time v(a)\n 0 1\n 1 3\n", "expected 2 vectors"),
    (" time v(a) v(b)\n", "no rows"),
])
def test_garbled_table_raises(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        read_wrdata(path, 2)


# ------------------------------------------------------------------------------
# Corner from the environment
# ------------------------------------------------------------------------------
def test_corner_reads_environment(signoff_env):
    corner = Corner.from_env()
    assert (corner.name, corner.vdd, corner.temp, corner.seed) == ("tt", 1.8, 27.0, "1")
    assert corner.header.is_absolute() and corner.workdir.is_dir()


@pytest.mark.parametrize("key", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_corner_names_missing_variable(signoff_env, monkeypatch, key):
    monkeypatch.delenv(key)
    with pytest.raises(SimulationError, match=key):
        Corner.from_env()


def test_corner_names_missing_file(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_env / "gone.spice"))
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST .*gone.spice.* not a file"):
        Corner.from_env()


def test_corner_rejects_text_supply(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(SimulationError, match="SIGNOFF_VDD is not a number"):
        Corner.from_env()


# ------------------------------------------------------------------------------
# Operating point fallback
# ------------------------------------------------------------------------------
def test_fallback_is_stopped_and_the_next_nudge_runs(signoff_env):
    corner = Corner.from_env()
    deck = write_deck(corner, "floating", FLOATING, "tran 5n 100n", ["v(mid)"])
    text = run_deck(corner, "floating", deck, 60,
                    nudges=(".options gmin=1e-12", ".options rshunt=1e12"))
    assert "transient op started" not in text.lower()
    assert ".options rshunt=1e12\n.control" in deck.read_text()
    data = read_wrdata(corner.workdir / "floating.dat", 1, ["v(mid)"])
    # the shunt gives MID 0 V at DC, and the 1.8 V step halves across C1 and C2
    assert data["v(mid)"][-1] == pytest.approx(0.9, abs=1e-3)


def test_fallback_on_every_nudge_fails(signoff_env):
    corner = Corner.from_env()
    deck = write_deck(corner, "floating", FLOATING, "tran 5n 100n", ["v(mid)"])
    with pytest.raises(SimulationError, match="no operating point"):
        run_deck(corner, "floating", deck, 60, nudges=(".options gmin=1e-12",))


def test_nudge_needs_a_control_line(signoff_env):
    corner = Corner.from_env()
    deck = corner.workdir / "plain.sp"
    deck.write_text("* no control block\nV1 in 0 1\nR1 in 0 1k\n.op\n.end\n")
    with pytest.raises(SimulationError, match="no .control line"):
        run_deck(corner, "plain", deck, 60, nudges=(".options rshunt=1e12",))
