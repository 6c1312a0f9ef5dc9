import io

import numpy as np
import pytest

from waitwin.ngspice import Session, SimulationError

RC = ["rc charge", "vin in 0 pwl(0 0 1p 1)", "r1 in out 1k", "c1 out 0 1p", ".end"]


@pytest.fixture(scope="module")
def session():
    session = Session(io.StringIO())
    session.command("set num_threads=1")
    return session


def test_rc_charge_known_answer(session):
    session.circuit(RC)
    session.command("tran 5p 3n")
    time, out = session.vector("time"), session.vector("v(out)")
    assert np.interp(1e-9, time, out) == pytest.approx(1 - np.exp(-1), abs=2e-3)
    assert np.interp(2e-9, time, out) == pytest.approx(1 - np.exp(-2), abs=2e-3)

    # half the resistance charges twice as fast
    session.command("alter r1 500")
    session.command("tran 5p 3n")
    assert np.interp(0.5e-9, session.vector("time"), session.vector("v(out)")) == pytest.approx(
        1 - np.exp(-1), abs=2e-3)


def test_long_vector_reaches_the_source(session):
    session.circuit(RC)
    times = np.linspace(0, 3e-9, 300)
    levels = (np.arange(300) % 5) / 4
    session.alter_vector("@vin[pwl]", np.column_stack([times, levels]).ravel())
    session.command("tran 5p 3n")
    assert np.interp(times[1:-1], session.vector("time"), session.vector("v(in)")) == pytest.approx(levels[1:-1], abs=1e-6)


def test_value_reads_a_parameter(session):
    session.circuit(RC)
    assert session.value("@r1[resistance]") == pytest.approx(1000)


def test_errors_fail(session):
    session.circuit(RC)
    with pytest.raises(SimulationError, match="TSTOP"):
        session.command("tran 5p")
    with pytest.raises(SimulationError):
        session.vector("v(nowhere)")
    with pytest.raises(SimulationError, match="longer"):
        session.command("echo " + "x" * 1200)
