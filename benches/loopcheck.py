#!/usr/bin/env python3
import argparse
import math
import pathlib
import sys
import time
import tomllib

import benchenv
import decks
import leakmeas
import oscbench
import pll
import spicerun
import tuning

LIMITS = benchenv.ROOT / "signoff" / "euclase.limits.toml"
# row name, the figure it judges, the bound it needs, and the unit read
ROWS = (("bandwidth_min", "blocks.bw_min_mhz", "min", "MHz"),
        ("bandwidth_max", "blocks.bw_max_mhz", "max", "MHz"),
        ("phase_margin", "blocks.pm_min_deg", "min", "deg"))
TARGETS = (1.6e9, 2.4e9, 3.2e9)
# the trim holds Icp Kvco/N within 15 % of its target; the codes step 9.7 %
TRIM_BUDGET = 0.15
FAIL = "loopcheck FAIL"


class CheckError(RuntimeError):
    """An input the check can't read: a missing or garbled limit, too few rows."""


def read_limits(path=LIMITS):
    """{row: (bound, limit)} for the rows of ROWS, from the limits file, with
    bound 'min' or 'max'. Each row must be there once, judge its figure, in
    its unit, with a finite number for its bound."""
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except OSError as exc:
        raise CheckError(f"no limits file: {exc}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise CheckError(f"{path}: not TOML: {exc}") from exc
    specs = [s for s in data.get("spec", []) if isinstance(s, dict)]
    out = {}
    for name, figure, bound, unit in ROWS:
        found = [s for s in specs if s.get("name") == name]
        if len(found) != 1:
            raise CheckError(f"{path}: row {name} found {len(found)} times, needs once")
        row = found[0]
        if row.get("figure") != figure or row.get("unit") != unit:
            raise CheckError(f"{path}: row {name} judges {row.get('figure')} in {row.get('unit')}, "
                             f"not {figure} in {unit}")
        value = row.get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{path}: row {name} has no number for {bound}")
        out[name] = (bound, float(value))
    return out


def worst(rows):
    """The least bandwidth, the greatest bandwidth and the least phase margin
    over loop_over_bands' rows, each as (figure, band, N); bandwidth in MHz."""
    if not rows:
        raise CheckError("no loop rows to judge")
    least_bw = min(rows, key=lambda r: r[8])
    most_bw = max(rows, key=lambda r: r[8])
    least_pm = min(rows, key=lambda r: r[7])
    return {"bandwidth_min": (least_bw[8] / 1e6, least_bw[0], least_bw[1]),
            "bandwidth_max": (most_bw[8] / 1e6, most_bw[0], most_bw[1]),
            "phase_margin": (least_pm[7], least_pm[0], least_pm[1])}


def judge(figures, limits):
    """Failure lines, one for each row whose figure lies outside its limit."""
    lines = []
    for name, _, _, unit in ROWS:
        if name not in figures:
            raise CheckError(f"no figure for row {name}")
        if name not in limits:
            raise CheckError(f"no limit for row {name}")
        value, band, n = figures[name]
        bound, limit = limits[name]
        if not math.isfinite(value):
            lines.append(f"{FAIL}: {name} is not a number at band {band} N {n}")
        elif bound == "min" and value < limit:
            lines.append(f"{FAIL}: {name} {value:.3f} {unit} at band {band} N {n}, below its limit of {limit:g} {unit}")
        elif bound == "max" and value > limit:
            lines.append(f"{FAIL}: {name} {value:.3f} {unit} at band {band} N {n}, above its limit of {limit:g} {unit}")
    return lines


def trim_misses(rows, curves, vcs, icp, target_gain=pll.TARGET_GAIN, budget=TRIM_BUDGET):
    """Failure lines for rows whose trim code leaves Icp Kvco/N (Kvco the chord
    from vlo to vhi, as the trim counts it) further than budget from
    target_gain: 'saturates' when the code sits at an end of its range."""
    lines = []
    for row in rows:
        band, n, code = row[0], row[1], row[4]
        fs = curves[band]
        chord = (fs[-1] - fs[0]) / (vcs[-1] - vcs[0])
        ratio = icp[code] * chord / n / target_gain
        if abs(ratio - 1) <= budget:
            continue
        what = "saturates at code" if code in (0, len(icp) - 1) else "misses its target at code"
        lines.append(f"{FAIL}: the pump trim {what} {code} at band {band} N {n}: "
                     f"Icp Kvco/N is {100 * (ratio - 1):+.1f} % from its target")
    return lines


def nearest_band(f_at, target, bands=32):
    """The band whose frequency is nearest target, and {band: frequency} asked.

    f_at(b) must rise with b. The first band asked is the one that
    decks.band_guess puts nearest target; the search jumps by the steps of
    that guess's ratio that the last reading misses by, then walks one band
    at a time until target lies between two adjacent bands."""
    asked = {}

    def f(b):
        if b not in asked:
            value = float(f_at(b))
            if not math.isfinite(value) or value <= 0:
                raise CheckError(f"band {b}: frequency {value!r}")
            asked[b] = value
        return asked[b]

    ratio = decks.band_guess(1) / decks.band_guess(0)
    top = bands - 1
    b = min(top, max(0, round(math.log(target / decks.band_guess(0)) / math.log(ratio))))
    for _ in range(2):
        jump = round(math.log(target / f(b)) / math.log(ratio))
        moved = min(top, max(0, b + jump))
        if moved == b or moved in asked:
            break
        b = moved
    for _ in range(bands):
        if f(b) <= target:
            if b == top:
                lo = hi = top
                break
            if f(b + 1) > target:
                lo, hi = b, b + 1
                break
            b += 1
        else:
            if b == 0:
                lo = hi = 0
                break
            if f(b - 1) <= target:
                lo, hi = b - 1, b
                break
            b -= 1
    else:
        raise CheckError(f"no two adjacent bands bracket {target / 1e9:.2f} GHz; the bands do not rise")
    read = [asked[k] for k in sorted(asked)]
    if any(b <= a for a, b in zip(read, read[1:])):
        raise CheckError("the bands asked do not rise: " + ", ".join(f"{k} {asked[k] / 1e9:.3f}" for k in sorted(asked)))
    return (hi if abs(f(hi) - target) < abs(f(lo) - target) else lo), asked


def check(ctx, log):
    """Measure and judge; returns (figures, failure lines)."""
    limits = read_limits(LIMITS)
    vlo, vmid, vhi = pll.measure_presets(ctx)
    vcs = (vlo, vmid, vhi)
    log(f"presets at {ctx.corner}: vlo {vlo:.3f} V, vmid {vmid:.3f} V, vhi {vhi:.3f} V (bias, schematic)")
    try:
        icp, _, _ = pll.measure_pump(ctx, vmid)
    except pll.BenchError as exc:
        return {}, [f"{FAIL}: pump: {exc}"]
    log("pump codes (uA, mean of UP and DN at vmid): " + " ".join(f"{x * 1e6:.1f}" for x in icp))
    r, c1, c2 = pll.measure_filter(ctx, vmid)
    csa, csb, ron, _ = leakmeas.sampling_caps(ctx, vmid)
    cs = (csa + csb) / 2
    log(f"filter: R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF (lpf, schematic); "
        f"Cs {cs * 1e15:.1f} fF, Ron {ron:.0f} Ohm (sampler, schematic)")

    # band search at vmid
    f_at_vmid, at_vmid = oscbench.at_one_voltage(ctx, vmid, "chk_vmid")

    chosen = sorted({nearest_band(f_at_vmid, t)[0] for t in TARGETS})
    log("bands at vmid (GHz): " + ", ".join(f"{b} {f / 1e9:.3f}" for b, f in sorted(at_vmid.items()))
        + "; nearest 1.6, 2.4, 3.2 GHz: " + " ".join(str(b) for b in chosen))

    # the chosen bands at vlo and vhi
    ends, _ = oscbench.measure_bands(ctx, chosen, (vlo, vhi), tag="chk_ends")
    curves = {b: (ends[b][0], at_vmid[b], ends[b][1]) for b in chosen}
    for b in chosen:
        if not curves[b][0] < curves[b][1] < curves[b][2]:
            raise CheckError(f"band {b}: frequency does not rise from vlo to vhi "
                             + " ".join(f"{f / 1e9:.3f}" for f in curves[b]))
    try:
        rows = pll.loop_over_bands(curves, vcs, icp, r, c1, c2, cs, ron, log)
    except ValueError as exc:
        return {}, [f"{FAIL}: the loop's equations refuse the loop: {exc}"]
    fails = []
    for t in TARGETS:
        if not any(abs(row[1] * tuning.F_REF - t) < 1 for row in rows):
            fails.append(f"{FAIL}: no band reaches {t / 1e9:.1f} GHz between vlo and vhi")
    figures = worst(rows)
    return figures, fails + judge(figures, limits) + trim_misses(rows, curves, vcs, icp)


def main():
    ap = argparse.ArgumentParser(description="The loop's gains at one corner on the bands nearest 1.6, 2.4 and 3.2 GHz")
    ap.add_argument("--corner", help="outside signoff: the locked corner to run")
    args = ap.parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    start = time.time()
    ctx = benchenv.Context(args.corner)
    figures, fails = check(ctx, print)
    if figures:
        print(f"run: loopcheck at {ctx.corner}, the bands nearest 1.6, 2.4 and 3.2 GHz at vmid "
              "(gains from the block benches, schematic; loop figures from model/loop.py)")
        print(f"bw_min_mhz = {figures['bandwidth_min'][0]:.3f}")
        print(f"bw_max_mhz = {figures['bandwidth_max'][0]:.3f}")
        print(f"pm_min_deg = {figures['phase_margin'][0]:.2f}")
    for line in fails:
        print(line)
    print(spicerun.cost_line("loopcheck", ctx.corner, time.time() - start))
    if fails:
        return 1
    print(f"loopcheck pass at {ctx.corner}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:      # a check that can't finish fails, and never reads as a pass
        print(f"loopcheck could not finish: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(2)
