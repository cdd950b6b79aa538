"""Set-up checks and the ngspice runner: clear errors, failures never read as numbers."""
from pathlib import Path

import pytest

from relosc import env, sim


def test_missing_pdk_root_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(env.SetupError, match="PDK_ROOT"):
        env.require(("ngspice",))


def test_wrong_pdk_root_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(env.SetupError, match="kit not found"):
        env.require(("ngspice",))


def test_missing_program_is_named(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert any("ngspice" in m for m in env.missing(("ngspice",)))


def test_this_machine_is_set_up():
    assert env.missing(("ngspice", "klayout")) == []


def test_failed_simulation_raises_with_ngspice_message(tmp_path):
    deck = ("* broken\n" + sim.lib_lines() + "X1 d g 0 0 no_such_device w=1u l=1u\nV1 d 0 1\nV2 g 0 1\n"
            ".control\nop\nwrite broken_data.raw all\n.endc\n.end\n")
    with pytest.raises(sim.SimulationError, match="no_such_device"):
        sim.run_deck(deck, "broken", tmp_path)


def test_run_deck_reads_vectors(tmp_path):
    deck = ("* divider\nR1 a b 1k\nR2 b 0 3k\nV1 a 0 2\n.control\nop\nwrite div_data.raw v(b)\n.endc\n.end\n")
    out = sim.run_deck(deck, "div", tmp_path)
    assert out["v(b)"][0] == pytest.approx(1.5)


def test_aborted_transient_is_a_failure_even_with_exit_0():
    """ngspice writes a partial raw file and exits 0 after 'Timestep too small'."""
    log = ('doAnalyses: TRAN:  Timestep too small; time = 5.14e-05, timestep = 1.25e-20: '
           'trouble with node "xdut.nbias"\ntran simulation(s) aborted\n')
    with pytest.raises(sim.SimulationError, match="Timestep too small"):
        sim.check_run(0, True, log, Path("x.cir"))
    sim.check_run(0, True, "Circuit: ok\n", Path("x.cir"))
