import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import pll  # noqa: E402
import tunestep  # noqa: E402

F0 = 3.2e9
KVCO = 400e6


def edges(dv, tau, t_end=tunestep.STEP_AT + tunestep.FIT_TO + 0.5e-9, f0=F0, kvco=KVCO):
    """Rising edges of a ring whose frequency follows a vctrl step of dv at
    STEP_AT through two equal poles of tau: its phase integrated in closed form."""
    t = np.arange(0.0, t_end, 0.1e-12)
    x = np.clip(t - tunestep.STEP_AT, 0.0, None)
    if tau > 0:
        settled = x - 2 * tau + np.exp(-x / tau) * (2 * tau + x)
    else:
        settled = x
    cycles = f0 * t + kvco * dv * settled
    k = np.arange(1, int(cycles[-1]))
    return np.interp(k, cycles, t)


def test_known_delay_and_gain():
    got = tunestep.delay(edges(0.02, 2.5e-9), edges(-0.02, 2.5e-9))
    assert got["delay_s"] == pytest.approx(5e-9, rel=0.02)
    assert got["kvco"] == pytest.approx(KVCO, rel=0.01)
    # two equal poles: 1 - (1 + t/tau) exp(-t/tau) at 5 ns is 0.594
    assert got["shown"][1] == pytest.approx(1 - 3 * math.exp(-2), abs=0.03)


@pytest.mark.parametrize("tau", [1.25e-9, 3.5e-9])
def test_delay_follows_the_poles(tau):
    # tight enough to tell these apart from 5 ns, or from one pole's tau
    got = tunestep.delay(edges(0.02, tau), edges(-0.02, tau))
    assert got["delay_s"] == pytest.approx(2 * tau, rel=0.03)


def test_no_lag_reads_near_zero_and_is_refused():
    # a delay of zero lies outside the bench's range: such a ring would need a check of its own
    with pytest.raises(tunestep.StepError, match="outside"):
        tunestep.delay(edges(0.02, 0.0), edges(-0.02, 0.0))


def test_swapped_runs_fail():
    with pytest.raises(tunestep.StepError, match="speed up"):
        tunestep.delay(edges(-0.02, 2.5e-9), edges(0.02, 2.5e-9))


def test_unsettled_response_fails():
    with pytest.raises(tunestep.StepError, match="settled"):
        tunestep.delay(edges(0.02, 5e-9), edges(-0.02, 5e-9))


def test_runs_that_differ_before_the_step_fail():
    up = edges(0.02, 2.5e-9)
    down = edges(-0.02, 2.5e-9, f0=F0 * 1.001)
    with pytest.raises(tunestep.StepError, match="before the step"):
        tunestep.delay(up, down)


def test_short_run_fails():
    up = edges(0.02, 2.5e-9)
    down = edges(-0.02, 2.5e-9)
    short = up[up < tunestep.STEP_AT + 10e-9]
    with pytest.raises(tunestep.StepError):
        tunestep.delay(short, down[:short.size])


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        tunestep.read_edges(tmp_path / "step.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0.1\n1e-9 garbled\n")
    with pytest.raises(measure.MeasureError):
        tunestep.read_edges(bad)


def test_a_run_that_stops_early_fails(tmp_path):
    t = np.arange(0, 10e-9, 1e-12)
    path = tmp_path / "step.txt"
    np.savetxt(path, np.column_stack([t, np.sin(2 * np.pi * F0 * t)]))
    with pytest.raises(tunestep.StepError, match="did not run through"):
        tunestep.read_edges(path)


def test_delay_between_points_and_beyond():
    delays = {1.2: 4e-9, 1.8: 6e-9}
    assert pll.delay_at(delays, 1.5) == pytest.approx(5e-9)
    assert pll.delay_at(delays, 1.0) == pytest.approx(4e-9)
    assert pll.delay_at(delays, 2.0) == pytest.approx(6e-9)
    assert pll.delay_at({1.8: 6e-9, 1.2: 4e-9}, 1.35) == pytest.approx(4.5e-9)


def test_picked_bands_move_on_where_the_target_lies_outside():
    # bands 1.0 GHz apart at vmid, each spanning +-0.3 GHz from vlo to vhi
    curves = {b: (1.0e9 + 0.1e9 * b - 0.03e9, 1.0e9 + 0.1e9 * b, 1.0e9 + 0.1e9 * b + 0.03e9) for b in range(32)}
    got = pll.picked_bands(curves)
    for n, b in got.items():
        assert curves[b][0] <= n * 100e6 <= curves[b][2]
    assert got[16] == 6 and got[32] == 22
