import math

import numpy as np


class MeasureError(ValueError):
    """The waveform can't answer the question asked of it."""


def _arrays(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def edges(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), by linear interpolation."""
    t, v = _arrays(t, v)
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[idx], t[idx + 1]
    v0, v1 = v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, div_edges, period):
    """Feedback edge minus its reference edge, for each reference edge that has
    a feedback edge within half a period; positive when feedback is late."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("no edges to pair")
    if not period > 0:
        raise MeasureError("the period must be positive")
    pos = np.searchsorted(div_edges, ref_edges)
    out_t, out_e = [], []
    for tr, p in zip(ref_edges, pos):
        best = None
        for q in (p - 1, p):
            if 0 <= q < div_edges.size:
                d = div_edges[q] - tr
                if abs(d) < period / 2 and (best is None or abs(d) < abs(best)):
                    best = d
        if best is not None:
            out_t.append(tr)
            out_e.append(best)
    if not out_e:
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return np.array(out_t), np.array(out_e)


def worst_offset(errors, last):
    """Largest magnitude of the last `last` phase errors."""
    errors = np.asarray(errors, dtype=float)
    if last < 1 or errors.size < last:
        raise MeasureError(f"needs {last} phase errors, has {errors.size}")
    return float(np.max(np.abs(errors[-last:])))


def count_between(osc_edges, first, last):
    """Oscillator edges in (first, last]: the cycles between two feedback edges."""
    osc_edges = np.asarray(osc_edges, dtype=float)
    if not last > first:
        raise MeasureError("the window is empty")
    if osc_edges.size == 0 or osc_edges[0] > first or osc_edges[-1] < last:
        raise MeasureError("the oscillator's edges don't cover the window")
    return int(np.count_nonzero((osc_edges > first) & (osc_edges <= last)))


def frequency(edge_times, skip=0):
    """Mean frequency over whole periods from the (skip+1)th edge to the last."""
    e = np.asarray(edge_times, dtype=float)[skip:]
    if e.size < 3:
        raise MeasureError(f"needs three or more edges, has {e.size}")
    return (e.size - 1) / (e[-1] - e[0])


def spur_dbc(edge_times, f_offset, f_carrier):
    """Spur at f_offset from the carrier, in dBc, from the jitter of edge times.

    The edge times' deviation from a straight line is the phase modulation
    phi(t) = 2 pi f_carrier dt(t). A sinusoidal modulation of peak phi_p makes
    sidebands of phi_p/2 each (narrow band), so the spur is 20 log10(phi_p/2).
    The edges must span a whole number of modulation periods; the amplitude at
    f_offset is read by projection on sine and cosine."""
    e = np.asarray(edge_times, dtype=float)
    if e.size < 8:
        raise MeasureError(f"needs eight or more edges, has {e.size}")
    if not (f_offset > 0 and f_carrier > 0):
        raise MeasureError("offset and carrier must be positive")
    n = np.arange(e.size)
    slope, icpt = np.polyfit(n, e, 1)
    dev = e - (icpt + slope * n)
    span = e[-1] - e[0]
    if span * f_offset < 1 - 1e-6:
        raise MeasureError("the edges span less than one period of the offset")
    tt = e
    c = np.cos(2 * math.pi * f_offset * tt)
    s = np.sin(2 * math.pi * f_offset * tt)
    basis = np.vstack([c, s, np.ones_like(tt)]).T
    coef, *_ = np.linalg.lstsq(basis, dev, rcond=None)
    dt_peak = math.hypot(coef[0], coef[1])
    phi_peak = 2 * math.pi * f_carrier * dt_peak
    if phi_peak <= 0:
        return -400.0
    return 20 * math.log10(phi_peak / 2)


def read_columns(path, names):
    """Columns of an ngspice wrdata file (pairs of time and value) as arrays.

    wrdata writes 'x y x y ...'; names are given in the order of the vectors.
    Fails on a missing file, a short or garbled line or a column count that
    doesn't match."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"can't read {path}: {exc}") from exc
    if raw.shape[1] != 2 * len(names) or raw.shape[0] < 2:
        raise MeasureError(f"{path}: {raw.shape[1]} columns for {len(names)} vectors")
    out = {"time": raw[:, 0]}
    for k, name in enumerate(names):
        out[name] = raw[:, 2 * k + 1]
    return out


def spur_from_phase(t, phase_cycles, f_offset):
    """Spur at f_offset, in dBc, from an oscillator's phase (in cycles) over time.

    The phase less its straight line is the modulation; its component at
    f_offset, of peak phi_p radians, makes a sideband of phi_p/2 (narrow band).
    The waveform must span a whole number of periods of f_offset (within 1 %)."""
    t, ph = _arrays(t, phase_cycles)
    if not f_offset > 0:
        raise MeasureError("the offset must be positive")
    span = t[-1] - t[0]
    periods = span * f_offset
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 0.01:
        raise MeasureError(f"the waveform spans {periods:.3f} periods of the offset, not a whole number")
    # uniform grid, so that the projection weighs time equally
    n = max(64, int(periods * 64))
    tu = np.linspace(t[0], t[-1], n, endpoint=False)
    pu = np.interp(tu, t, ph)
    slope, icpt = np.polyfit(tu - tu[0], pu, 1)
    dev = pu - (icpt + slope * (tu - tu[0]))
    w = 2 * math.pi * f_offset * (tu - tu[0])
    a = 2 * np.mean(dev * np.cos(w))
    b = 2 * np.mean(dev * np.sin(w))
    phi_peak = 2 * math.pi * math.hypot(a, b)
    if phi_peak <= 0:
        return -400.0
    return 20 * math.log10(phi_peak / 2)


def ring_spur_dbc(osc_edges, start, periods, period, f_offset):
    """Spur at f_offset, in dBc, from an oscillator's rising edges over exactly
    `periods` reference periods from start.

    The phase (in cycles) is the edge count, interpolated at the window's two
    ends. A quadratic in time (the frequency and its drift while the loop
    corrects), a tone at f_offset and one at f_offset / 2 whose amplitude may
    change linearly are fitted to it together by least squares; the tone at
    f_offset, of peak phi_p radians, makes a sideband of phi_p/2 (narrow
    band). The half-rate tone is fitted because the ping-pong sampler's spur
    there is some 20 dB stronger and its amplitude still moves while the loop
    settles, which a projection on f_offset alone lets through. The window must hold a whole number of
    periods of f_offset and at least four edges each."""
    e = np.asarray(osc_edges, dtype=float)
    if e.ndim != 1 or e.size < 2 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise MeasureError("the oscillator's edges must be two or more rising times")
    if not (periods >= 1 and period > 0 and f_offset > 0) or int(periods) != periods:
        raise MeasureError("needs a whole number of periods, a period and an offset, all positive")
    end = start + periods * period
    cycles = (end - start) * f_offset
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"the window holds {cycles:.3f} periods of the offset, not a whole number")
    if e[0] > start or e[-1] < end:
        raise MeasureError("the oscillator's edges don't cover the window")
    inside = e[(e > start) & (e < end)]
    if inside.size < 4 * round(cycles):
        raise MeasureError(f"{inside.size} edges in the window, too few to read a spur at {f_offset/1e6:g} MHz")
    count = np.arange(e.size, dtype=float)
    t = np.concatenate([[start], inside, [end]])
    phase = np.interp(t, e, count)
    n = max(256, 16 * inside.size)
    grid = np.linspace(start, end, n, endpoint=False)
    x = (grid - start) / (end - start)
    ph = np.interp(grid, t, phase)
    w = 2 * math.pi * f_offset * (grid - start)
    half = w / 2
    columns = [np.ones_like(x), x, x * x, np.cos(w), np.sin(w),
               np.cos(half), np.sin(half), x * np.cos(half), x * np.sin(half)]
    coef, *_ = np.linalg.lstsq(np.vstack(columns).T, ph, rcond=None)
    phi_peak = 2 * math.pi * math.hypot(coef[3], coef[4])
    if phi_peak <= 0:
        return -400.0
    return 20 * math.log10(phi_peak / 2)
