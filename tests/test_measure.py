"""Known answers for the measurements in benches/measure.py."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

T = 10e-9


def square(t, period, delay, rise=100e-12, high=1.2):
    """A clock with linear edges; rising edges at delay + k*period."""
    ph = np.mod(t - delay, period)
    v = np.where(ph < period / 2, high, 0.0)
    up = ph < rise
    v = np.where(up, high * ph / rise, v)
    down = (ph >= period / 2) & (ph < period / 2 + rise)
    v = np.where(down, high * (1 - (ph - period / 2) / rise), v)
    return v


def test_edges_rising_and_falling_are_distinct():
    t = np.linspace(0, 50e-9, 50001)
    v = square(t, T, 1e-9)
    r = measure.edges(t, v, 0.6, rising=True)
    f = measure.edges(t, v, 0.6, rising=False)
    assert np.allclose(r[:4], 1e-9 + 50e-12 + T * np.arange(4), atol=2e-12)
    assert np.allclose(f[:4], 6e-9 + 50e-12 + T * np.arange(4), atol=2e-12)


def test_phase_error_sign_and_size():
    ref = 1e-9 + T * np.arange(20)
    late = ref + 0.3e-9
    early = ref - 0.7e-9
    _, e_late = measure.phase_errors(ref, late, T)
    _, e_early = measure.phase_errors(ref, early, T)
    assert np.allclose(e_late, 0.3e-9)
    assert np.allclose(e_early, -0.7e-9)


def test_worst_offset_picks_the_largest_in_either_order():
    a = np.array([5e-12, -80e-12, 20e-12, 40e-12])
    b = a[::-1].copy()
    assert measure.worst_offset(a, 4) == pytest.approx(80e-12)
    assert measure.worst_offset(b, 4) == pytest.approx(80e-12)
    # only the last two count
    assert measure.worst_offset(a, 2) == pytest.approx(40e-12)
    assert measure.worst_offset(b, 2) == pytest.approx(80e-12)


def test_count_between_feedback_edges():
    osc = 0.1e-9 + np.arange(400) / 3.2e9
    n = measure.count_between(osc, 1e-9, 1e-9 + 10 * T)
    assert n == 320
    n2 = measure.count_between(osc, 1e-9, 1e-9 + 5 * T)
    assert n2 == 160


def test_frequency_known_answer():
    e = 0.2e-9 + np.arange(100) / 1.6e9
    assert measure.frequency(e) == pytest.approx(1.6e9, rel=1e-9)
    assert measure.frequency(e, skip=10) == pytest.approx(1.6e9, rel=1e-9)


def test_spur_known_answer():
    fc, fm = 3.2e9, 100e6
    phi_p = 2 * 10 ** (-40 / 20)          # sidebands at -40 dBc
    k = np.arange(3200 * 4)
    ideal = k / fc
    e = ideal + phi_p / (2 * math.pi * fc) * np.sin(2 * math.pi * fm * ideal + 0.3)
    assert measure.spur_dbc(e, fm, fc) == pytest.approx(-40, abs=0.05)
    # half the modulation reads 6 dB lower, not the same
    e2 = ideal + 0.5 * phi_p / (2 * math.pi * fc) * np.sin(2 * math.pi * fm * ideal)
    assert measure.spur_dbc(e2, fm, fc) == pytest.approx(-46.02, abs=0.05)
    # the 100 MHz modulation is not seen at 50 MHz
    assert measure.spur_dbc(e, 50e6, fc) < -90


@pytest.mark.parametrize("bad", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([1.0, 0.0], [0.0, 1.0]),
])
def test_garbled_waveforms_fail(bad):
    with pytest.raises(measure.MeasureError):
        measure.edges(*bad, 0.5)


def test_missing_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([], [1e-9], T)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([1e-9], [6.5e-9], T)
    with pytest.raises(measure.MeasureError):
        measure.worst_offset([1e-12, 2e-12], 30)
    with pytest.raises(measure.MeasureError):
        measure.count_between(np.arange(10) * 1e-10, 0.0, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(np.arange(20) * 1e-10, 50e6, 3.2e9)


def test_read_columns_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "none.txt", ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(bad, ["a", "b"])
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    cols = measure.read_columns(good, ["a", "b"])
    assert list(cols["b"]) == [2.0, 4.0]
    with pytest.raises(measure.MeasureError):
        measure.read_columns(good, ["a"])


def test_spur_from_phase_known_answer():
    fm = 100e6
    t = np.linspace(0, 20 / fm, 20001)
    phi_p = 2 * 10 ** (-50 / 20)               # -50 dBc sidebands
    carrier = 3.2e9 * t                        # cycles
    ph = carrier + phi_p / (2 * math.pi) * np.sin(2 * math.pi * fm * t + 1.0)
    assert measure.spur_from_phase(t, ph, fm) == pytest.approx(-50, abs=0.1)
    # a 50 MHz offset sees nothing of it; a modulation twice as large reads 6 dB up
    assert measure.spur_from_phase(t, ph, 50e6) < -90
    ph2 = carrier + 2 * phi_p / (2 * math.pi) * np.sin(2 * math.pi * fm * t)
    assert measure.spur_from_phase(t, ph2, fm) == pytest.approx(-43.98, abs=0.1)


def test_spur_from_phase_refuses_a_partial_period():
    t = np.linspace(0, 2.5e-8, 1000)
    with pytest.raises(measure.MeasureError):
        measure.spur_from_phase(t, 3.2e9 * t, 100e6)


# the ring's 100 MHz spur over whole reference periods

def ring_edges(beta, drift=2e14, f0=3.2e9, phase=0.3, span=140e-9):
    """Rising edges of a ring whose phase (cycles) is f0 t + drift t^2 / 2 plus a
    100 MHz sine of peak beta radians."""
    t = np.linspace(-10e-9, span, 1400001)
    ph = f0 * t + 0.5 * drift * t ** 2 + beta / (2 * np.pi) * np.sin(2 * np.pi * 1e8 * t + phase)
    k = np.arange(np.ceil(ph[0]), np.floor(ph[-1]))
    return np.interp(k, ph, t)


def test_ring_spur_known_answer_with_a_trend():
    got = measure.ring_spur_dbc(ring_edges(0.02), 3e-9, 10, 10e-9, 100e6)
    assert got == pytest.approx(20 * np.log10(0.01), abs=0.2)


def test_ring_spur_twice_the_modulation_is_6_db():
    one = measure.ring_spur_dbc(ring_edges(0.01), 3e-9, 10, 10e-9, 100e6)
    two = measure.ring_spur_dbc(ring_edges(0.02), 3e-9, 10, 10e-9, 100e6)
    assert two - one == pytest.approx(6.02, abs=0.3)


def test_ring_spur_ignores_a_strong_half_rate_tone_that_grows():
    t = np.linspace(-10e-9, 140e-9, 1500001)
    beta = 0.02 * (1 + t / 100e-9)
    ph = 3.2e9 * t + 1e14 * t ** 2 + 0.001 / (2 * np.pi) * np.sin(2 * np.pi * 1e8 * t + 0.3) \
        + beta / (2 * np.pi) * np.sin(2 * np.pi * 5e7 * t + 1.1)
    edges = np.interp(np.arange(np.ceil(ph[0]), np.floor(ph[-1])), ph, t)
    got = measure.ring_spur_dbc(edges, 3e-9, 10, 10e-9, 100e6)
    assert got == pytest.approx(20 * np.log10(0.0005), abs=0.5)


def test_ring_spur_refuses_short_or_garbled_input():
    edges = ring_edges(0.02)
    with pytest.raises(measure.MeasureError):
        measure.ring_spur_dbc(edges[edges < 50e-9], 3e-9, 10, 10e-9, 100e6)
    with pytest.raises(measure.MeasureError):
        measure.ring_spur_dbc(edges[::-1], 3e-9, 10, 10e-9, 100e6)
    with pytest.raises(measure.MeasureError):
        measure.ring_spur_dbc(np.append(edges, np.nan), 3e-9, 10, 10e-9, 100e6)
    with pytest.raises(measure.MeasureError):
        measure.ring_spur_dbc(edges, 3e-9, 10.5, 10e-9, 100e6)
    with pytest.raises(measure.MeasureError):
        measure.ring_spur_dbc(edges[::200], 3e-9, 10, 10e-9, 100e6)
    with pytest.raises(measure.MeasureError):
        measure.ring_spur_dbc([], 3e-9, 10, 10e-9, 100e6)
