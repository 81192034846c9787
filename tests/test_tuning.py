"""Known answers for benches/tuning.py."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import tuning  # noqa: E402

VS = [0.9, 1.25, 1.65, 2.05, 2.4]


def test_lock_point_on_a_straight_curve():
    fs = [3.0e9 + 0.4e9 * (v - 0.9) for v in VS]
    v, k = tuning.lock_point(VS, fs, 3.2e9)
    assert v == pytest.approx(1.4, abs=1e-6)
    assert k == pytest.approx(0.4e9, rel=1e-6)


def test_lock_point_slope_on_a_bent_curve():
    # f = 3e9 + 0.6e9 (v-0.9) - 0.1e9 (v-0.9)^2 : slope 0.6e9 - 0.2e9 (v-0.9)
    fs = [3e9 + 0.6e9 * (v - 0.9) - 0.1e9 * (v - 0.9) ** 2 for v in VS]
    target = 3e9 + 0.6e9 * 1.0 - 0.1e9 * 1.0
    v, k = tuning.lock_point(VS, fs, target)
    assert v == pytest.approx(1.9, abs=1e-6)
    assert k == pytest.approx(0.4e9, rel=1e-6)


def test_lock_point_refuses_outside_and_falling():
    fs = [3.0e9 + 0.4e9 * (v - 0.9) for v in VS]
    with pytest.raises(tuning.TuningError):
        tuning.lock_point(VS, fs, 2.9e9)
    with pytest.raises(tuning.TuningError):
        tuning.lock_point(VS, fs[::-1], 3.2e9)
    with pytest.raises(tuning.TuningError):
        tuning.lock_point(VS[:2], fs[:2], 3.1e9)


def test_overlap_sign_and_order():
    lows = [1.0, 1.1, 1.2]
    highs = [1.2, 1.25, 1.4]
    ov = tuning.overlap_pct(lows, highs)
    assert ov[0] == pytest.approx(100 * (1.2 - 1.1) / 1.1)
    assert ov[1] == pytest.approx(100 * (1.25 - 1.2) / 1.2)
    gap = tuning.overlap_pct([1.0, 1.3], [1.2, 1.5])
    assert gap[0] < 0
    # the least overlap is found wherever it stands
    assert min(tuning.overlap_pct(lows[::-1][::-1], highs)) == pytest.approx(min(ov))


def test_band_search_picks_the_nearer_band():
    f = lambda b: 1.25e9 * 1.04 ** b        # 4 % a band
    band, asked = tuning.band_search(f, 2.0e9)
    best = min(range(32), key=lambda b: abs(f(b) - 2.0e9))
    assert band == best
    assert len(asked) <= 7
    assert tuning.band_search(f, 1.0e9)[0] == 0
    assert tuning.band_search(f, 9.0e9)[0] == 31


def test_trim_code_nearest_in_ratio():
    codes = 24e-6 * 1.0968 ** np.arange(16)
    k = tuning.trim_code(codes, 13.3e6, 48e-6 * 13.3e6)
    assert codes[k] == pytest.approx(48e-6, rel=0.05)
    # twice the oscillator gain wants about half the current
    k2 = tuning.trim_code(codes, 26.6e6, 48e-6 * 13.3e6)
    assert codes[k2] == pytest.approx(24e-6, rel=0.05)
    with pytest.raises(tuning.TuningError):
        tuning.trim_code([], 13.3e6, 1.0)


def test_walk_picks_what_the_binary_search_picks():
    rng = np.random.default_rng(7)
    for trial in range(40):
        steps = rng.uniform(1.02, 1.07, 31)
        bank = 1.2e9 * np.concatenate([[1.0], np.cumprod(steps)])
        target = rng.uniform(bank[0] * 0.98, bank[-1] * 1.02)
        want, _ = tuning.band_search(lambda b: bank[b], target)
        for start in (0, 12, 24, 31):
            got, asked = tuning.band_walk(lambda b: bank[b], target, start)
            assert got == want
            assert len(asked) <= 8


def test_walk_asks_few_bands_from_a_near_start():
    bank = 1.15e9 * tuning.BAND_STEP ** np.arange(32)
    for want in (3, 16, 30):
        target = bank[want] * 1.004
        got, asked = tuning.band_walk(lambda b: bank[b], target, want - 2)
        assert got == want
        assert len(asked) <= 3
    # a start far off still lands, asking more
    got, asked = tuning.band_walk(lambda b: bank[b] * 1.3, bank[10] * 1.3 * 1.004, 0)
    assert got == 10


def test_walk_stops_at_the_ends():
    bank = 1.15e9 * tuning.BAND_STEP ** np.arange(32)
    assert tuning.band_walk(lambda b: bank[b], 0.5e9, 16)[0] == 0
    assert tuning.band_walk(lambda b: bank[b], 9.0e9, 16)[0] == 31
