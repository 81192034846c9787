"""Known answers for benches/clkmeas.py."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import clkmeas  # noqa: E402
from measure import MeasureError  # noqa: E402

VDDL = 1.2
PERIOD = 312.5e-12


def trapezoid(t, period, high_time, rise, fall, delay=20e-12, low=0.0, high=VDDL):
    """A clock with linear edges, rising from delay + k*period, whose time above
    mid-supply is exactly high_time."""
    phase = np.mod(t - delay, period)
    fall_start = high_time + rise / 2 - fall / 2
    v = np.full_like(t, low)
    up = phase < rise
    v = np.where(up, low + (high - low) * phase / rise, v)
    top = (phase >= rise) & (phase < fall_start)
    v = np.where(top, high, v)
    down = (phase >= fall_start) & (phase < fall_start + fall)
    v = np.where(down, high - (high - low) * (phase - fall_start) / fall, v)
    return v


def grid(periods=12, step=0.25e-12):
    return np.arange(0.0, periods * PERIOD, step)


def test_known_duty_and_edges():
    t = grid()
    v = trapezoid(t, PERIOD, 0.45 * PERIOD, rise=50e-12, fall=30e-12)
    duty, rise, fall = clkmeas.duty_and_rise(t, v, VDDL, 0.0)
    assert duty == pytest.approx(45.0, abs=0.1)
    # 20-80 % of a linear edge is 0.6 of the whole edge
    assert rise == pytest.approx(30.0, abs=0.3)
    assert fall == pytest.approx(18.0, abs=0.3)


def test_swapped_edges_are_told_apart():
    t = grid()
    slow_rise = trapezoid(t, PERIOD, 0.5 * PERIOD, rise=60e-12, fall=20e-12)
    slow_fall = trapezoid(t, PERIOD, 0.5 * PERIOD, rise=20e-12, fall=60e-12)
    _, r1, f1 = clkmeas.duty_and_rise(t, slow_rise, VDDL, 0.0)
    _, r2, f2 = clkmeas.duty_and_rise(t, slow_fall, VDDL, 0.0)
    assert r1 == pytest.approx(36.0, abs=0.3) and f1 == pytest.approx(12.0, abs=0.3)
    assert r2 == pytest.approx(12.0, abs=0.3) and f2 == pytest.approx(36.0, abs=0.3)


def test_duty_below_and_above_half():
    t = grid()
    low = trapezoid(t, PERIOD, 0.30 * PERIOD, rise=20e-12, fall=20e-12)
    high = trapezoid(t, PERIOD, 0.70 * PERIOD, rise=20e-12, fall=20e-12)
    assert clkmeas.duty_and_rise(t, low, VDDL, 0.0)[0] == pytest.approx(30.0, abs=0.1)
    assert clkmeas.duty_and_rise(t, high, VDDL, 0.0)[0] == pytest.approx(70.0, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_edge_is_reported_in_either_order(order):
    t = grid(periods=8)
    half = t.size // 2
    first = trapezoid(t, PERIOD, 0.5 * PERIOD, rise=25e-12, fall=25e-12)
    second = trapezoid(t, PERIOD, 0.5 * PERIOD, rise=55e-12, fall=45e-12)
    v = np.concatenate([first[:half], second[half:]]) if order == 1 else \
        np.concatenate([second[:half], first[half:]])
    _, rise, fall = clkmeas.duty_and_rise(t, v, VDDL, 0.0)
    assert rise == pytest.approx(33.0, abs=0.3)
    assert fall == pytest.approx(27.0, abs=0.3)


def test_only_periods_after_t_from_count():
    t = grid(periods=16)
    early = trapezoid(t, PERIOD, 0.30 * PERIOD, rise=20e-12, fall=20e-12)
    late = trapezoid(t, PERIOD, 0.50 * PERIOD, rise=20e-12, fall=20e-12)
    t_switch = 6 * PERIOD
    v = np.where(t < t_switch, early, late)
    duty, _, _ = clkmeas.duty_and_rise(t, v, VDDL, t_switch)
    assert duty == pytest.approx(50.0, abs=0.1)


def test_flat_signal_fails():
    t = grid()
    with pytest.raises(MeasureError, match="never crosses"):
        clkmeas.duty_and_rise(t, np.full_like(t, 0.6 * VDDL), VDDL, 0.0)


def test_short_of_the_rails_fails():
    t = grid()
    v = trapezoid(t, PERIOD, 0.5 * PERIOD, rise=30e-12, fall=30e-12, low=0.3, high=0.9)
    with pytest.raises(MeasureError, match="20 % and 80 %"):
        clkmeas.duty_and_rise(t, v, VDDL, 0.0)


def test_too_few_periods_fails():
    t = np.arange(0.0, 2.5 * PERIOD, 0.25e-12)
    v = trapezoid(t, PERIOD, 0.5 * PERIOD, rise=30e-12, fall=30e-12)
    with pytest.raises(MeasureError, match="whole periods"):
        clkmeas.duty_and_rise(t, v, VDDL, 0.0)


def test_extra_edge_in_a_period_fails():
    t = grid()
    v = trapezoid(t, PERIOD, 0.5 * PERIOD, rise=20e-12, fall=20e-12)
    # a runt pulse in the low half of the fifth period
    start = 20e-12 + 4 * PERIOD + 0.7 * PERIOD
    v = np.where((t > start) & (t < start + 20e-12), VDDL, v)
    with pytest.raises(MeasureError, match="irregular"):
        clkmeas.duty_and_rise(t, v, VDDL, 0.0)


@pytest.mark.parametrize("bad", ["empty", "nan", "length", "backwards", "supply", "late"])
def test_garbled_input_fails(bad):
    t = grid()
    v = trapezoid(t, PERIOD, 0.5 * PERIOD, rise=20e-12, fall=20e-12)
    vddl, t_from = VDDL, 0.0
    if bad == "empty":
        t, v = np.array([]), np.array([])
    elif bad == "nan":
        v[100] = np.nan
    elif bad == "length":
        v = v[:-1]
    elif bad == "backwards":
        t = t[::-1].copy()
    elif bad == "supply":
        vddl = 0.0
    elif bad == "late":
        t_from = t[-1] + 1e-9
    with pytest.raises(MeasureError):
        clkmeas.duty_and_rise(t, v, vddl, t_from)
