"""How the shared simulator judges what ngspice prints, without loading ngspice."""

import io

import pytest

from trim.engine import Ngspice, SimulationError


class FakeLibrary:
    """Stands in for libngspice: each command prints the lines given for it."""

    def __init__(self, sim, script):
        self.sim = sim
        self.script = script

    def ngSpice_Command(self, text):
        for line in self.script.get(text.decode(), []):
            self.sim._on_char(line.encode(), 0, None)
        return 0


def simulator(script):
    sim = object.__new__(Ngspice)
    sim.errors = []
    sim.singular = []
    sim.log = io.StringIO()
    sim.lib = FakeLibrary(sim, script)
    return sim


def test_clean_command_passes():
    sim = simulator({"op": ["stdout No. of Data Rows : 1"]})
    sim.command("op")


def test_error_on_stderr_fails():
    sim = simulator({"op": ["stderr Error: no convergence in op"]})
    with pytest.raises(SimulationError, match="no convergence"):
        sim.command("op")


def test_word_error_on_stdout_is_data():
    sim = simulator({"print": ["stdout shape_error_db = 0.1"]})
    sim.command("print")


def test_singular_matrix_recovered_by_gmin_stepping_passes():
    sim = simulator({"ac": [
        "stderr Warning: singular matrix:  check node x.cm",
        "stdout Note: Starting dynamic gmin stepping",
        "stdout Note: Dynamic gmin stepping completed",
    ]})
    sim.command("ac")
    assert "singular matrix" in sim.log.getvalue()


def test_singular_matrix_without_recovery_fails():
    sim = simulator({"ac": ["stderr Warning: singular matrix:  check node x.cm"]})
    with pytest.raises(SimulationError, match="singular"):
        sim.command("ac")


def test_recovery_in_an_earlier_command_does_not_clear_a_later_singular_matrix():
    sim = simulator({
        "op": ["stdout Note: Dynamic gmin stepping completed"],
        "ac": ["stderr Warning: singular matrix:  check node x.m"],
    })
    sim.command("op")
    with pytest.raises(SimulationError):
        sim.command("ac")


def test_time_step_too_small_fails():
    sim = simulator({"tran": ["stderr doAnalyses: TRAN:  Timestep too small"]})
    with pytest.raises(SimulationError):
        sim.command("tran")


@pytest.mark.parametrize("stream", ["stdout", "stderr"])
def test_redefined_subcircuit_fails(stream):
    print(f"a .subckt redefinition on {stream} must stop the run")
    sim = simulator({"source deck.sp": [f"{stream} Warning: redefinition of .subckt rbank_f0, ignored"]})
    with pytest.raises(SimulationError, match="redefinition"):
        sim.command("source deck.sp")
