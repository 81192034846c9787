import numpy as np

import decks
import measure
import oscbench

STEP_V = 0.02          # each way from the lock voltage
STEP_AT = 3e-9         # both runs are the same run until here
RISE = 20e-12
FIT_FROM = 18e-9       # after the step: the settled frequencies' line
FIT_TO = 24e-9
SETTLED = 0.02         # the line's two halves may differ this much in slope
SHOWN_AT = (2e-9, 5e-9, 10e-9, 15e-9)


class StepError(RuntimeError):
    pass


def step_deck(band, vc, dv, nodeset=None):
    """The oscillator at band held at vc, vctrl stepped by dv at STEP_AT;
    writes step.txt (time, op - on)."""
    source = f"pwl(0 {vc:.6f} {STEP_AT:.4e} {vc:.6f} {STEP_AT + RISE:.4e} {vc + dv:.6f})"
    tmax = decks.oscillator_step(band)
    return f"""
{decks.oscillator_circuit(band, source, nodeset)}.control
set num_threads=1
tran {tmax} {STEP_AT + FIT_TO:.4e} 0 {tmax}
wrdata step.txt v(op)-v(on)
.endc
"""


def read_edges(path):
    """Rising zero crossings of op - on in a step run's file."""
    cols = measure.read_columns(path, ["vd"])
    edges = measure.edges(cols["time"], cols["vd"], 0.0, rising=True)
    if edges.size < 10 or edges[-1] < STEP_AT + FIT_TO - 1e-9:
        raise StepError(f"{path}: {edges.size} rising edges, ending at {edges[-1] * 1e9 if edges.size else 0:.1f} ns; "
                        "the ring did not run through the step")
    return edges


def delay(up, down, step_v=STEP_V, t_step=STEP_AT):
    """The tuning path's delay from the rising edges of two runs that are the
    same until t_step, where vctrl steps by +step_v in up and -step_v in down.

    The cycles that up gains on down grow as (f_up - f_down)(t - t_step - T)
    once the frequencies have settled: T, the area above the normalised step
    response, is where the line through the settled part crosses zero.
    Returns the delay (s), Kvco (Hz/V) and the normalised response at
    SHOWN_AT after the step."""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    n = min(up.size, down.size)
    up, down = up[:n], down[:n]
    before = up < t_step
    if np.count_nonzero(before) < 3:
        raise StepError("fewer than three edges before the step")
    if np.max(np.abs(up[before] - down[before])) > 1e-15:
        raise StepError("the two runs differ before the step")
    f0 = 1 / np.mean(np.diff(up[before][-3:]))
    gained = f0 * (down - up)
    t = (up + down) / 2
    late = (t >= t_step + FIT_FROM) & (t <= t_step + FIT_TO)
    if np.count_nonzero(late) < 8:
        raise StepError(f"{np.count_nonzero(late)} edge pairs in the settled window")
    slope, offset = np.polyfit(t[late], gained[late], 1)
    if not slope > 0:
        raise StepError("the ring did not speed up when vctrl rose")
    halves = np.array_split(np.nonzero(late)[0], 2)
    parts = [np.polyfit(t[h], gained[h], 1)[0] for h in halves]
    if abs(parts[1] - parts[0]) > SETTLED * slope:
        raise StepError(f"the frequencies had not settled: slope {parts[0] / 1e6:.3f} then {parts[1] / 1e6:.3f} MHz")
    # the line still misses the last of the response's tail: that share is
    # taken from two equal poles fitted to the whole response
    x = t - t_step
    after = (x > 0) & (x <= FIT_TO)
    tau = fitted_tau(x[after], gained[after])
    model = two_poles(x[late], tau)
    model_slope, model_offset = np.polyfit(x[late], model, 1)
    lag = -offset / slope - t_step + 2 * tau + model_offset / model_slope
    if not 0 < lag < FIT_FROM / 2:
        raise StepError(f"delay {lag * 1e9:.2f} ns lies outside 0 to {FIT_FROM / 2e-9:.0f} ns")
    # per-period difference for the log, three periods averaged
    df = 1 / np.diff(up) - 1 / np.diff(down)
    mid = (up[1:] + up[:-1]) / 2
    shown = []
    for x in SHOWN_AT:
        k = int(np.argmin(np.abs(mid - (t_step + x))))
        shown.append(float(np.mean(df[max(k - 1, 0):k + 2]) / slope))
    return dict(delay_s=float(lag), kvco=float(slope / (2 * step_v)), shown=shown, f0=float(f0), tau_fit=tau)


def two_poles(x, tau):
    """The phase gained after a unit frequency step through two equal poles."""
    return x - 2 * tau + np.exp(-x / tau) * (2 * tau + x)


def fitted_tau(x, gained):
    """The equal poles' tau whose response, scaled, best fits gained (least squares)."""
    best, found = None, None
    for tau in np.linspace(0.1e-9, FIT_FROM / 2, 800):
        shape = two_poles(x, tau)
        scale = np.dot(shape, gained) / np.dot(shape, shape)
        miss = float(np.sum((gained - scale * shape) ** 2))
        if best is None or miss < best:
            best, found = miss, float(tau)
    return found


def measure_delays(ctx, points, tag="tune"):
    """{key: delay()} for points {key: (band, vctrl)}, every run side by side."""
    guess = oscbench.nodeset(ctx)
    paths = {}
    for key, (band, vc) in points.items():
        for name, dv in (("up", STEP_V), ("down", -STEP_V)):
            paths[key, name] = ctx.deck(f"{tag}_{key}_{name}", step_deck(band, vc, dv, guess))
    ctx.run_many(list(paths.values()))
    return {key: delay(read_edges(paths[key, "up"].parent / "step.txt"),
                       read_edges(paths[key, "down"].parent / "step.txt"))
            for key in points}


def tau(delay_s):
    """Each of the loop equations' two equal poles for a measured delay."""
    return delay_s / 2
