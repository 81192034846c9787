import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import sampler  # noqa: E402

F = 50e6
WINDOW = (60e-9, 140e-9)


def square(t, half_step, phase=0.0):
    return half_step * np.sign(np.sin(2 * math.pi * F * t + phase) + 1e-12)


def test_square_wave_gives_four_over_pi_of_its_half_step():
    t = np.linspace(0, 160e-9, 16001)
    peak = sampler.half_rate_peak(t, 1.65 + square(t, 1e-3), F, *WINDOW)
    assert peak == pytest.approx(4e-3 / math.pi, rel=0.01)


def test_sine_known_answer_any_phase():
    t = np.linspace(0, 160e-9, 4001)
    for phase in (0.0, 1.0, 2.5):
        v = 2.0 + 0.5e-3 * np.cos(2 * math.pi * F * t + phase)
        assert sampler.half_rate_peak(t, v, F, *WINDOW) == pytest.approx(0.5e-3, rel=1e-3)


def test_drift_and_reference_rate_leave_nothing():
    t = np.linspace(0, 160e-9, 8001)
    v = 1.2 + 2e3 * t + 1e-3 * np.sin(2 * math.pi * 2 * F * t)
    assert sampler.half_rate_peak(t, v, F, *WINDOW) < 1e-7


def test_drift_does_not_hide_the_ripple():
    t = np.linspace(0, 160e-9, 16001)
    v = 1.2 - 5e4 * t + 0.2e-3 * np.cos(2 * math.pi * F * t)
    assert sampler.half_rate_peak(t, v, F, *WINDOW) == pytest.approx(0.2e-3, rel=0.01)


def test_uneven_time_steps():
    t = np.sort(np.concatenate([np.linspace(0, 160e-9, 900), np.random.default_rng(1).uniform(0, 160e-9, 900)]))
    v = 0.3e-3 * np.sin(2 * math.pi * F * t)
    assert sampler.half_rate_peak(t, v, F, *WINDOW) == pytest.approx(0.3e-3, rel=0.01)


def test_window_must_be_whole_periods_and_covered():
    t = np.linspace(0, 160e-9, 1601)
    v = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        sampler.half_rate_peak(t, v, F, 60e-9, 130e-9)
    with pytest.raises(measure.MeasureError):
        sampler.half_rate_peak(t, v, F, 100e-9, 180e-9)


def test_garbled_waveform_fails():
    t = np.linspace(0, 160e-9, 1601)
    v = np.zeros_like(t)
    v[10] = np.nan
    with pytest.raises(measure.MeasureError):
        sampler.half_rate_peak(t, v, F, *WINDOW)
    with pytest.raises(measure.MeasureError):
        sampler.half_rate_peak(t[:-1], np.zeros(t.size), F, *WINDOW)
    with pytest.raises(measure.MeasureError):
        sampler.half_rate_peak(t[::-1], v, F, *WINDOW)


def test_spur_known_answer():
    # 400 MHz/V and 25 mV peak: beta = 0.2, sideband 0.1, -20 dBc
    assert sampler.spur_dbc(400e6, 25e-3, 50e6) == pytest.approx(-20.0, abs=1e-9)
    # twice the ripple, 6 dB more
    assert sampler.spur_dbc(400e6, 50e-6, 50e6) - sampler.spur_dbc(400e6, 25e-6, 50e6) == pytest.approx(6.0206, abs=1e-3)


def test_spur_rejects_bad_input():
    for args in ((0, 1e-6, 50e6), (400e6, -1e-6, 50e6), (400e6, float("nan"), 50e6), (400e6, 1e-6, 0)):
        with pytest.raises(measure.MeasureError):
            sampler.spur_dbc(*args)


def ring(scale, k1=0.16, k2=0.02):
    """A bank near band_guess times scale, rising with vctrl on a parabola."""
    import decks

    def f(band, vc, vmid=1.65):
        x = vc - vmid
        return scale * decks.band_guess(band) * (1 + 0.003 * math.sin(band) + k1 * x + k2 * x * x)
    return f


@pytest.mark.parametrize("scale", [0.93, 1.07, 1.25])
def test_lock_and_gain_known_answer(scale):
    import tuning
    f = ring(scale)
    calls = []

    def frequency(band, vc, tag, f_expected):
        calls.append((band, round(vc, 6)))
        assert f_expected <= f(band, vc)
        return f(band, vc)

    band, v_lock, kvco = sampler.lock_and_gain(frequency, 1.65, lambda text: None)
    want, _ = tuning.band_search(lambda b: f(b, 1.65), sampler.TARGET)
    assert band == want
    vs = np.linspace(0.9, 2.4, 15001)
    true_lock = float(np.interp(sampler.TARGET, f(band, vs), vs))
    true_gain = (f(band, true_lock + 1e-4) - f(band, true_lock - 1e-4)) / 2e-4
    assert v_lock == pytest.approx(true_lock, abs=2e-3)
    assert kvco == pytest.approx(true_gain, rel=0.01)
    assert len(calls) == len(set(calls)) and len(calls) <= 5


def test_lock_and_gain_fails_on_a_falling_band():
    f = ring(1.07, k1=-0.16)
    with pytest.raises(measure.MeasureError):
        sampler.lock_and_gain(lambda b, v, tag, e: f(b, v), 1.65, lambda text: None)


def test_chord_known_answer_and_bad_input():
    v, k = sampler.chord(3.0e9, 3.4e9, 1.2, 2.0, 3.2e9)
    assert (v, k) == (pytest.approx(1.6), pytest.approx(500e6))
    with pytest.raises(measure.MeasureError):
        sampler.chord(3.4e9, 3.0e9, 1.2, 2.0, 3.2e9)
    with pytest.raises(measure.MeasureError):
        sampler.chord(3.0e9, 3.4e9, 2.0, 1.2, 3.2e9)
    with pytest.raises(measure.MeasureError):
        sampler.chord(3.0e9, 3.1e9, 1.2, 2.0, 3.2e9)


def test_point_deck_sizes_its_run_from_the_expected_frequency():
    import decks
    periods = decks.START_PERIODS + decks.READ_PERIODS + 1
    short = sampler.point_deck(25, 1.6, 3.2e9)
    assert f"let tstop = {periods / (sampler.SHORT * 3.2e9):.4e}" in short
    assert f"let tstop = {periods / (decks.SLOWEST * decks.band_guess(25)):.4e}" in sampler.point_deck(25, 1.6)


HEADER = """.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/models/cornerMOShv.lib mos_ss_mismatch
.lib /kit/models/cornerRES.lib res_wcs_mismatch
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=3 reltol=1e-4
.param vdd=3.135
"""


def test_nominal_header_drops_every_mismatch_section():
    text, drew = sampler.nominal_header(HEADER)
    assert drew
    assert "_mismatch" not in text
    assert ".lib /kit/models/cornerMOShv.lib mos_ss\n" in text
    assert ".lib /kit/models/cornerRES.lib res_wcs\n" in text
    assert ".lib /kit/models/cornerDIO.lib dio_ss\n" in text
    assert ".param vdd=3.135" in text


def test_nominal_header_of_a_plain_header_is_unchanged():
    plain, _ = sampler.nominal_header(HEADER)
    again, drew = sampler.nominal_header(plain)
    assert not drew
    assert again == plain


def test_nominal_header_without_models_fails():
    with pytest.raises(measure.MeasureError):
        sampler.nominal_header(".option seed=1\n.param vdd=3.3\n")
    with pytest.raises(measure.MeasureError):
        sampler.nominal_header("")


def test_first_sample_of_each_draw():
    assert sampler.first_sample("1")
    assert sampler.first_sample("70001")
    assert not sampler.first_sample("2")
    assert not sampler.first_sample("5")
    assert not sampler.first_sample("70002")
    assert not sampler.first_sample("")
    for garbled in ("x", "-1", "0", "1.5"):
        with pytest.raises(measure.MeasureError):
            sampler.first_sample(garbled)
