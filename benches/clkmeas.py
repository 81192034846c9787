import numpy as np

from measure import MeasureError, _arrays, edges as _crossings

MIN_PERIODS = 3
PERIOD_SPREAD = 0.2


def _edge_time(t, v, start, stop, low, high, rising):
    """20-80 % time of the one edge that crosses mid-supply between start and stop:
    from the last crossing of the near level before it to the first of the far level after it."""
    near, far = (low, high) if rising else (high, low)
    mid = 0.5 * (low + high)
    centre = _crossings(t, v, mid, rising)
    centre = centre[(centre >= start) & (centre < stop)]
    if centre.size != 1:
        raise MeasureError(f"{centre.size} {'rising' if rising else 'falling'} edges where one was expected")
    before = _crossings(t, v, near, rising)
    before = before[(before >= start) & (before <= centre[0])]
    after = _crossings(t, v, far, rising)
    after = after[(after >= centre[0]) & (after < stop)]
    if before.size == 0 or after.size == 0:
        raise MeasureError("an edge does not reach 20 % and 80 % of the supply")
    return after[0] - before[-1]


def duty_and_rise(t, v, vddl, t_from, min_periods=MIN_PERIODS):
    """(duty %, rise ps, fall ps) of the clock v(t) over its whole periods after t_from.

    A period runs from one rising crossing of vddl/2 to the next and must hold
    exactly one falling crossing, and no period may differ from the median by
    more than PERIOD_SPREAD of it. Duty is the high time over all whole periods
    divided by their span. Rise and fall are 20-80 % of vddl, each the slowest
    edge of its kind over those periods. Raises MeasureError on a garbled input,
    fewer than min_periods whole periods, a signal that never crosses mid-supply,
    or an edge that stops short of 20 % or 80 % of vddl."""
    t, v = _arrays(t, v)
    if not (np.isfinite(vddl) and vddl > 0):
        raise MeasureError(f"supply {vddl} is not a positive voltage")
    if not np.isfinite(t_from) or t_from >= t[-1]:
        raise MeasureError(f"nothing after t_from = {t_from}")
    keep = t >= t_from
    t, v = t[keep], v[keep]
    if t.size < 2:
        raise MeasureError("fewer than two points after t_from")
    low, mid, high = 0.2 * vddl, 0.5 * vddl, 0.8 * vddl

    rises = _crossings(t, v, mid, True)
    falls = _crossings(t, v, mid, False)
    if rises.size == 0 or falls.size == 0:
        raise MeasureError("the clock never crosses mid-supply")
    # start on a rising edge that has a fall before it, so that the edge is whole
    rises = rises[rises > falls[0]]
    periods = rises.size - 1
    if periods < min_periods:
        raise MeasureError(f"{periods} whole periods after t_from, {min_periods} needed")

    lengths = np.diff(rises)
    typical = np.median(lengths)
    if np.any(np.abs(lengths - typical) > PERIOD_SPREAD * typical):
        raise MeasureError("irregular periods: a runt pulse or a missing edge")

    high_time = 0.0
    rise_worst = fall_worst = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period at {start:.4g} s")
        high_time += inside[0] - start
        # each edge is looked for between its neighbours' mid-supply crossings
        rise_from = falls[falls < start][-1]
        rise_worst = max(rise_worst, _edge_time(t, v, rise_from, inside[0], low, high, True))
        fall_worst = max(fall_worst, _edge_time(t, v, start, stop, low, high, False))

    span = rises[-1] - rises[0]
    return 100.0 * high_time / span, rise_worst * 1e12, fall_worst * 1e12
