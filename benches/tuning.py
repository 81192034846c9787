import math

import numpy as np

F_REF = 100e6


class TuningError(ValueError):
    """A tuning curve that can't answer: too few points, not rising, target outside."""


def _curve(vs, fs):
    vs = np.asarray(vs, dtype=float)
    fs = np.asarray(fs, dtype=float)
    if vs.size < 3 or vs.shape != fs.shape or not np.all(np.isfinite(fs)):
        raise TuningError("a curve needs three or more finite points")
    if np.any(np.diff(vs) <= 0):
        raise TuningError("control voltages must rise")
    if np.any(np.diff(fs) <= 0):
        raise TuningError("the frequency does not rise with the control voltage")
    return vs, fs


def lock_point(vs, fs, target):
    """Control voltage where the curve meets target, and the local slope there (Hz/V).

    The curve is interpolated by a quadratic through the three points nearest
    the lock voltage; the slope is that quadratic's derivative."""
    vs, fs = _curve(vs, fs)
    if not fs[0] <= target <= fs[-1]:
        raise TuningError(f"target {target/1e9:.4f} GHz lies outside {fs[0]/1e9:.4f}-{fs[-1]/1e9:.4f} GHz")
    v_lin = float(np.interp(target, fs, vs))
    i = int(np.clip(np.searchsorted(vs, v_lin) - 1, 0, vs.size - 3))
    a, b, c = np.polyfit(vs[i:i + 3], fs[i:i + 3], 2)
    roots = np.roots([a, b, c - target]) if a != 0 else np.array([(target - c) / b])
    real = [float(r.real) for r in np.atleast_1d(roots) if abs(r.imag) < 1e-9]
    lo, hi = vs[i], vs[i + 2]
    inside = [r for r in real if lo - 1e-9 <= r <= hi + 1e-9]
    v = min(inside, key=lambda r: abs(r - v_lin)) if inside else v_lin
    return v, 2 * a * v + b


def overlap_pct(lows, highs):
    """Overlap of each adjacent pair of bands, in percent of the upper band's
    bottom: (top of band b - bottom of band b+1) / bottom of band b+1. A gap is
    negative."""
    lows = np.asarray(lows, dtype=float)
    highs = np.asarray(highs, dtype=float)
    if lows.size < 2 or lows.shape != highs.shape:
        raise TuningError("needs two or more bands with a low and a high each")
    return 100.0 * (highs[:-1] - lows[1:]) / lows[1:]


def band_search(f_at_vmid, target):
    """The calibration's search: binary over five bits from the top, keeping a
    bit while the frequency (the count) is still at or below target; then band
    b+1 is tried and the nearer kept. f_at_vmid(b) gives a band's frequency at
    vmid; returns (band, frequencies asked)."""
    asked = {}

    def f(b):
        if b not in asked:
            asked[b] = f_at_vmid(b)
        return asked[b]

    band = 0
    for bit in (16, 8, 4, 2, 1):
        if f(band | bit) <= target:
            band |= bit
    if band < 31 and abs(f(band + 1) - target) < abs(f(band) - target):
        band += 1
    return band, asked


BAND_STEP = (3.8 / 1.15) ** (1 / 31)   # the bank's mean ratio from one band to the next


def band_walk(f_at_vmid, target, start, step=BAND_STEP):
    """The band that band_search picks, found by walking: from start's
    frequency a jump by the bank's mean step, then one band at a time down
    while above target and up while the next is still at or below it, then
    the nearer of that band and the next. On a bank whose frequency rises with
    the code this is the binary search's band, for two to four bands asked
    instead of six. Returns (band, frequencies asked)."""
    asked = {}

    def f(b):
        if b not in asked:
            asked[b] = f_at_vmid(b)
        return asked[b]

    start = min(max(int(start), 0), 31)
    band = start + round(math.log(target / f(start)) / math.log(step))
    band = min(max(band, 0), 31)
    while band > 0 and f(band) > target:
        band -= 1
    while band < 31 and f(band + 1) <= target:
        band += 1
    if band < 31 and abs(f(band + 1) - target) < abs(f(band) - target):
        band += 1
    return band, asked


def trim_code(icp_codes, kvco_n, target_gain):
    """The pump code whose Icp * Kvco/N is nearest target_gain (A Hz/V),
    nearest in ratio since the codes are log-spaced."""
    icp_codes = np.asarray(icp_codes, dtype=float)
    if icp_codes.size == 0 or np.any(icp_codes <= 0) or not kvco_n > 0:
        raise TuningError("needs positive pump currents and a rising curve")
    err = np.abs(np.log(icp_codes * kvco_n / target_gain))
    return int(np.argmin(err))


def targets(n_values=(16, 20, 24, 28, 32), f_ref=F_REF):
    return [(n, n * f_ref) for n in n_values]


# the logic's pump trim (rtl/euclase_sequencer.sv): counts of fdiv over TRIM_COUNT
# reference cycles at vlo and at vhi, and a limit on their difference for each code
TRIM_COUNT = 256
TRIM_Q = (0, 832, 759, 692, 630, 575, 524, 478, 435, 397, 362, 330, 301, 274, 250, 228)


def trim_limit(code):
    """The largest count difference at which the logic still takes code (code 0 takes any)."""
    if not 1 <= code <= 15:
        return 0
    return TRIM_COUNT * TRIM_Q[code] // 4096


def rtl_trim(count_low, count_high):
    """The code the logic picks from its counts at vlo and vhi: from 15 down,
    the first whose limit holds their difference (0 if the count falls)."""
    if count_low < 0 or count_high < 0 or count_low != int(count_low) or count_high != int(count_high):
        raise TuningError("counts are whole numbers, zero or more")
    slope = count_high - count_low if count_high > count_low else 0
    for code in range(15, 0, -1):
        if slope <= trim_limit(code):
            return code
    return 0


def window_counts(f, n, cycles=TRIM_COUNT, f_ref=F_REF):
    """The counts that a window of `cycles` reference periods can give for an
    oscillator at f divided by n: the whole number below and above f/n over the
    window, depending on where the first fdiv edge falls."""
    if not (f > 0 and n > 0):
        raise TuningError("needs a positive frequency and divide ratio")
    x = f / n * cycles / f_ref
    low = math.floor(x)
    return (low,) if x == low else (low, low + 1)


def rtl_trim_codes(f_low, f_high, n):
    """Every code the logic can pick for a band at f_low (vlo) and f_high (vhi)
    divided by n, over the counts each window can give."""
    return sorted({rtl_trim(a, b) for a in window_counts(f_low, n) for b in window_counts(f_high, n)})


def rtl_trim_code(f_low, f_high, n, cycles=TRIM_COUNT, f_ref=F_REF):
    """The code the logic picks from the nearest whole counts, the likelier of each pair."""
    if not (f_low > 0 and f_high > 0 and n > 0):
        raise TuningError("needs positive frequencies and divide ratio")
    return rtl_trim(round(f_low / n * cycles / f_ref), round(f_high / n * cycles / f_ref))
