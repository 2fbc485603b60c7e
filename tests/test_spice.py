import ctypes

import numpy as np
import pytest

from propel import spice

RC = """rc step through 1 kohm into 1 pF
vin in 0 pulse(0 1 0.1n 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p
.options method=trap
.tran 10p 1u
.end
"""


def plots(session):
    """Names of the plots ngspice holds."""
    session.library.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
    listed = session.library.ngSpice_AllPlots()
    names = []
    while listed[len(names)]:
        names.append(listed[len(names)].decode())
    return names


def value_at(session, node, time):
    return float(np.interp(time, session.vector("time"), session.vector(node)))


@pytest.fixture
def session(tmp_path):
    with spice.Session(RC, tmp_path, "rc") as run:
        yield run


def test_restart_reads_the_new_run_and_drops_the_old_plots(session):
    session.restart(5e-9, limit=10e-12, stop=8e-9)
    assert value_at(session, "out", 1.1e-9) == pytest.approx(1 - np.exp(-1), rel=0.01)
    assert session.vector("time")[-1] >= 5e-9

    # a smaller step in the second run: every vector must come from it alone
    session.command("alter @vin[pulse] = [ 0 0.5 0.1n 1p 1p 1 2 ]")
    session.restart(2e-9, limit=10e-12, stop=8e-9)
    time = session.vector("time")
    assert time[0] == 0 and 2e-9 <= time[-1] < 5e-9
    assert value_at(session, "out", 1.1e-9) == pytest.approx(0.5 * (1 - np.exp(-1)), rel=0.01)
    assert len(plots(session)) == 2 and "const" in plots(session)

    session.operating_point(("out",))
    assert len(plots(session)) == 2


def test_advance_resumes_as_far_as_the_stop(session):
    session.restart(2e-9, limit=10e-12, stop=6e-9)
    session.advance(4e-9)
    assert value_at(session, "out", 3.1e-9) == pytest.approx(1 - np.exp(-3), rel=0.01)
    with pytest.raises(spice.SimulationError, match="past the run's stop"):
        session.advance(7e-9)
    with pytest.raises(spice.SimulationError, match="cannot reach"):
        session.restart(3e-9, stop=2e-9)


def test_advance_reaches_a_stop_that_is_not_a_round_number(session):
    stop = 55 / 9e9
    session.restart(2e-9, limit=10e-12, stop=stop)
    session.advance(stop)
    assert session.time == pytest.approx(stop, rel=1e-9)


def test_peak_memory_counts_bytes():
    # 400 MB touched: a size in kB or in pages would fall far outside these bounds
    block = np.ones(50_000_000)
    assert block.nbytes <= spice.peak_memory() < 64e9
