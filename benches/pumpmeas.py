#!/usr/bin/env python3
"""Pump and detector figures for the blocks bench: the pump's net charge for
equal UP and DN pulses across the control window, the detector and pump
together against small phase errors, and the late flag's threshold.

    python3 benches/pumpmeas.py offsets --corner tt
    python3 benches/pumpmeas.py linearity --corner ss
    python3 benches/pumpmeas.py late --corner ff
    python3 benches/pumpmeas.py all          (under signoff)
"""
import argparse
import math
import sys

import numpy as np

import benchenv
import decks


class PumpMeasureError(RuntimeError):
    """A run that did not give every figure asked of it, or gave one that is not a number."""


WINDOW_ENDS = (0.9, 2.4)
PULSE_WIDTH = 250e-12
LINEARITY_ERRORS = (-50e-12, -20e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12, 20e-12, 50e-12)
LATE_ERRORS = tuple(round(0.6e-9 + 0.1e-9 * k, 12) for k in range(11))    # 0.6 to 1.6 ns


def _rows(text, tag, width):
    """The numbers of every output line that starts with tag and has width fields after it."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != width + 1:
            raise PumpMeasureError(f"garbled line: {line.strip()!r}")
        try:
            values = [float(w) for w in words[1:]]
        except ValueError as exc:
            raise PumpMeasureError(f"garbled line: {line.strip()!r}") from exc
        if not all(math.isfinite(v) for v in values):
            raise PumpMeasureError(f"a figure is not a number: {line.strip()!r}")
        rows.append(values)
    return rows


def _pump_load(node):
    """The sampler's pump-side path as a load: 1 kOhm of switch and a 0.6 pF
    capacitor, 50 fF of wire, and a measuring source in series."""
    return f"""vq{node} {node} {node}q 0
cw{node} {node}q 0 50f
xrl{node} {node}q {node}s 0 rppd w=1e-6 l=3.4e-6 m=1 b=0
xcs{node} {node}s 0 cap_cmim w=20e-6 l=20e-6 m=1"""


def _controls(code):
    return "\n".join([decks.bits("t", code, 4),
                      "vcpoff cpoff_s 0 0", "rcpoff cpoff_s cpoff 1k",
                      "vsbh sbh_s 0 0", "rsbh sbh_s sbh 1k"])


# equal pulses

def offset_deck(points, code, width=PULSE_WIDTH):
    """One pump (with its own bias) a point, out held at the point's voltage.
    Two operating points give UP's and DN's current (out held through 100 Ohm),
    then a transient with equal UP and DN pulses every 10 ns through 50 Ohm with
    100 ps edges; the second cycle's net charge is read."""
    lines = [f"""
.param upon=0 dnon=0 rhold=100
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vsb sb_s 0 0
rsb sb_s sb 1k
vup upp 0 pulse(0 {{vddl}} 4.95n 100p 100p {width - 100e-12:.4g} 10n)
vupdc ups upp {{vddl*upon}}
vdn dnp 0 pulse(0 {{vddl}} 4.95n 100p 100p {width - 100e-12:.4g} 10n)
vdndc dns dnp {{vddl*dnon}}
rup ups up 50
rdn dns dn 50
{_controls(code)}
.subckt offsetpoint vdd vddl sb up dn t0 t1 t2 t3 cpoff sbh out params: vout=1.65
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
xl1 ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl2 ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl3 ib_div ib_div 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl4 ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl5 ib_c2c1 ib_c2c1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl6 ib_c2c2 ib_c2c2 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vhold hold 0 {{vout}}
xcp vdd vddl 0 ib_cp up dn t0 t1 t2 t3 cpoff sbh hold out cp
rh outq hold {{rhold}}
{_pump_load('out')}
.ends"""]
    for k, v in enumerate(points):
        lines.append(f"xp{k} vdd vddl sb up dn t0 t1 t2 t3 cpoff sbh o{k} offsetpoint vout={v:.4f}")
    lines += [".options method=trap", ".control", "set num_threads=1",
              "alterparam upon=1", "reset", "op"]
    lines += [f'echo "iup {k} $&i(v.xp{k}.vqout)"' for k in range(len(points))]
    lines += ["alterparam upon=0", "alterparam dnon=1", "reset", "op"]
    lines += [f'echo "idn {k} $&i(v.xp{k}.vqout)"' for k in range(len(points))]
    lines += ["alterparam dnon=0", "alterparam rhold=1g", "reset", "tran 5p 20.5n 0 5p"]
    for k, v in enumerate(points):
        lines.append(f"meas tran q{k} integ i(v.xp{k}.vqout) from=10n to=20n")
        lines.append(f'echo "charge {k} {v:.4f} $&q{k}"')
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def offsets_from_output(text, count):
    """Rows (vout, Q0, Icp, Q0/Icp) from an offset run of count points; Icp is
    the mean of UP's and DN's magnitudes at that point."""
    iup = {int(r[0]): r[1] for r in _rows(text, "iup", 2)}
    idn = {int(r[0]): r[1] for r in _rows(text, "idn", 2)}
    charge = {int(r[0]): (r[1], r[2]) for r in _rows(text, "charge", 3)}
    want = set(range(count))
    if set(iup) != want or set(idn) != want or set(charge) != want:
        raise PumpMeasureError("the offset run did not give every point its currents and charge")
    rows = []
    for k in range(count):
        # i(vq) is positive into the load: UP pushes, DN pulls
        if iup[k] <= 0 or idn[k] >= 0:
            raise PumpMeasureError(f"point {k}: UP {iup[k]:.3g} A or DN {idn[k]:.3g} A has the wrong sign")
        icp = (iup[k] - idn[k]) / 2
        vout, q0 = charge[k]
        rows.append((vout, q0, icp, q0 / icp))
    return rows


def worst_offset(rows):
    """The largest |Q0/Icp| of the rows, in seconds."""
    if not rows:
        raise PumpMeasureError("no offset points")
    return max(abs(r[3]) for r in rows)


def static_offsets(ctx, vlo, vmid, vhi, code, log=print):
    """Worst |Q0/Icp| (ps) for equal UP and DN pulses with out at 0.9 V, vlo,
    vmid, vhi and 2.4 V: the pump's share of the static phase offset."""
    points = (WINDOW_ENDS[0], vlo, vmid, vhi, WINDOW_ENDS[1])
    out = ctx.run(ctx.deck("pump_offset", offset_deck(points, code)))
    rows = offsets_from_output(out, len(points))
    for vout, q0, icp, t in rows:
        log(f"  equal pulses at out {vout:.3f} V: Q0 {q0*1e15:+.2f} fC, Icp {icp*1e6:.1f} uA, "
            f"Q0/Icp {t*1e12:+.1f} ps")
    return worst_offset(rows) * 1e12


# detector and pump

def linearity_deck(errors, vout, code):
    """The real detector driving the real pump, one pair a phase error, refin and
    fdiv at 100 MHz through 50 Ohm with 100 ps edges; fdiv lags refin by the
    error (negative: it leads). The second cycle's net charge is read."""
    lines = [f"""
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vsb sb_s 0 0
rsb sb_s sb 1k
vrst rst_s 0 pwl(0 {{vddl}} 0.5n {{vddl}} 0.6n 0)
rrst rst_s rst 1k
vr rs 0 pulse(0 {{vddl}} 0.95n 100p 100p 4.9n 10n)
rr rs refin 50
{_controls(code)}
.subckt linpoint vdd vddl sb refin rst t0 t1 t2 t3 cpoff sbh out params: dt=0
vf fs 0 pulse(0 {{vddl}} {{0.95n+dt}} 100p 100p 4.9n 10n)
rf fs fdiv 50
xpfd vddl 0 refin fdiv rst ref up dn late pfd
cref ref 0 20f
clate late 0 5f
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
xl1 ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl2 ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl3 ib_div ib_div 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl4 ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl5 ib_c2c1 ib_c2c1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl6 ib_c2c2 ib_c2c2 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vhold hold 0 {vout:.4f}
xcp vdd vddl 0 ib_cp up dn t0 t1 t2 t3 cpoff sbh hold out cp
rh outq hold 1g
{_pump_load('out')}
.ends"""]
    for k, dt in enumerate(errors):
        lines.append(f"xe{k} vdd vddl sb refin rst t0 t1 t2 t3 cpoff sbh o{k} linpoint dt={dt:.4g}")
    lines += [".options method=trap", ".control", "set num_threads=1", "tran 5p 16n 0 5p"]
    for k, dt in enumerate(errors):
        lines.append(f"meas tran q{k} integ i(v.xe{k}.vqout) from=6n to=16n")
        lines.append(f'echo "netcharge {k} {dt:.4g} $&q{k}"')
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def charges_from_output(text, errors):
    """(error, net charge) pairs of a linearity run, in the order of errors."""
    found = {int(r[0]): (r[1], r[2]) for r in _rows(text, "netcharge", 3)}
    if set(found) != set(range(len(errors))):
        raise PumpMeasureError("the linearity run did not give every phase error its charge")
    pairs = []
    for k, dt in enumerate(errors):
        got_dt, q = found[k]
        if abs(got_dt - dt) > 1e-15:
            raise PumpMeasureError(f"point {k} is for {got_dt:.3g} s, not {dt:.3g} s")
        pairs.append((dt, q))
    return pairs


def linearity_figures(pairs):
    """From (phase error, net charge) pairs: the slope of the least-squares line
    (A, charge per second of error), its worst deviation as a share of the
    slope times the largest error, the count of points whose charge does not
    move from the zero-error charge in the error's own direction, and the
    zero-error charge as time (s, over the slope)."""
    if len(pairs) < 3:
        raise PumpMeasureError("three or more phase errors are needed for a line")
    dt = np.array([p[0] for p in pairs])
    q = np.array([p[1] for p in pairs])
    if not (np.all(np.isfinite(dt)) and np.all(np.isfinite(q))):
        raise PumpMeasureError("a charge or error is not a number")
    zero = np.nonzero(dt == 0)[0]
    if zero.size != 1:
        raise PumpMeasureError("exactly one point must be at zero phase error")
    if dt.min() >= 0 or dt.max() <= 0:
        raise PumpMeasureError("the errors must span both signs")
    slope, intercept = np.polyfit(dt, q, 1)
    if not slope > 0:
        raise PumpMeasureError(f"the charge falls as fdiv comes later (slope {slope:.3g} A)")
    span = slope * np.max(np.abs(dt))
    deviation = float(np.max(np.abs(q - (intercept + slope * dt))) / span)
    q0 = q[zero[0]]
    wrong = int(sum(1 for d, c in zip(dt, q) if d != 0 and (c - q0) * d <= 0))
    return float(slope), deviation, wrong, float(q0 / slope)


def detector_pump_linearity(ctx, vmid, code, log=print):
    """The detector and pump against fdiv early and late by 5 to 50 ps: a dict
    of slope_ua, deviation_pct, wrong_sign and zero_ps."""
    out = ctx.run(ctx.deck("pump_linearity", linearity_deck(LINEARITY_ERRORS, vmid, code)))
    pairs = charges_from_output(out, LINEARITY_ERRORS)
    for dt, q in pairs:
        log(f"  fdiv {dt*1e12:+5.0f} ps: net charge {q*1e15:+.2f} fC")
    slope, deviation, wrong, zero = linearity_figures(pairs)
    log(f"  slope {slope*1e6:.1f} uA, worst deviation {100*deviation:.1f} % of the 50 ps charge, "
        f"{wrong} point(s) of the wrong sign, zero-error charge as time {zero*1e12:+.1f} ps")
    return dict(slope_ua=slope * 1e6, deviation_pct=100 * deviation, wrong_sign=wrong, zero_ps=zero * 1e12)


# late flag

def late_deck(errors):
    """One detector an error and sign, refin and fdiv at 100 MHz through 50 Ohm
    with 100 ps edges; rst falls at 8.5 ns with both inputs low, so the first
    edge pair (near 11 ns) sets the sign. The flag is read at 28 ns, after the
    reference's fall at 25.85 ns has taken the second cycle's result."""
    lines = ["""
.subckt latepoint vdl late params: dt=0
vrst rst 0 pwl(0 {vddl} 8.5n {vddl} 8.6n 0)
vr rs 0 pulse(0 {vddl} 0.95n 100p 100p 4.9n 10n)
rr rs refin 50
vf fs 0 pulse(0 {vddl} {0.95n+dt} 100p 100p 4.9n 10n)
rf fs fdiv 50
xp vdl 0 refin fdiv rst ref up dn late pfd
cref ref 0 20f
cup up 0 25f
cdn dn 0 25f
clate late 0 5f
.ends
vdl vdl 0 {vddl}"""]
    for k, e in enumerate(errors):
        lines.append(f"xg{k} vdl lag{k} latepoint dt={e:.4g}")
        lines.append(f"xl{k} vdl lead{k} latepoint dt={10e-9 - e:.4g}")
    lines += [".options method=trap", ".control", "set num_threads=1",
              "save " + " ".join(f"v(lag{k}) v(lead{k})" for k in range(len(errors))),
              "tran 20p 28.5n 0 20p"]
    for k, e in enumerate(errors):
        for side in ("lag", "lead"):
            lines.append(f"meas tran {side}{k} find v({side}{k}) at=28n")
            lines.append(f'echo "late {side} {e:.4g} $&{side}{k}"')
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def late_flags_from_output(text, errors, vddl):
    """{(side, error): 0 or 1} of a late run, the flag read against half of vddl."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "late":
            continue
        if len(words) != 4 or words[1] not in ("lag", "lead"):
            raise PumpMeasureError(f"garbled line: {line.strip()!r}")
        try:
            e, v = float(words[2]), float(words[3])
        except ValueError as exc:
            raise PumpMeasureError(f"garbled line: {line.strip()!r}") from exc
        if not (math.isfinite(e) and math.isfinite(v)):
            raise PumpMeasureError(f"a figure is not a number: {line.strip()!r}")
        found[(words[1], round(e, 12))] = 1 if v > vddl / 2 else 0
    want = {(side, round(e, 12)) for side in ("lag", "lead") for e in errors}
    if set(found) != want:
        raise PumpMeasureError("the late run did not give every error on both sides")
    return found


def late_thresholds(flags, errors):
    """Per side, the largest error that left the flag clear and the smallest
    that set it (s). The flag must be clear below and set above one step;
    a side that never sets, is set at the smallest error, or sets and clears
    again fails."""
    errors = sorted(errors)
    result = {}
    for side in ("lag", "lead"):
        seen = [flags[(side, round(e, 12))] for e in errors]
        if 1 not in seen:
            raise PumpMeasureError(f"{side}: the flag never set up to {errors[-1]*1e9:.2f} ns")
        first = seen.index(1)
        if first == 0:
            raise PumpMeasureError(f"{side}: the flag is already set at {errors[0]*1e9:.2f} ns")
        if 0 in seen[first:]:
            raise PumpMeasureError(f"{side}: the flag clears again above {errors[first]*1e9:.2f} ns")
        result[side] = (errors[first - 1], errors[first])
    return result


def late_threshold_ns(ctx, log=print):
    """The late flag's threshold for feedback late and early, worst over both
    signs: the least error that still left it clear and the greatest error it
    needed to set (ns)."""
    out = ctx.run(ctx.deck("late_threshold", late_deck(LATE_ERRORS)))
    sides = late_thresholds(late_flags_from_output(out, LATE_ERRORS, ctx.vddl), LATE_ERRORS)
    for side, (clear, set_) in sides.items():
        log(f"  late flag, fdiv {side}: clear at {clear*1e9:.1f} ns, set at {set_*1e9:.1f} ns")
    return min(s[0] for s in sides.values()) * 1e9, max(s[1] for s in sides.values()) * 1e9


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("what", choices=["offsets", "linearity", "late", "all"])
    ap.add_argument("--corner", help="outside signoff: the locked corner to run")
    ap.add_argument("--code", type=int, default=7)
    args = ap.parse_args()
    import pll
    ctx = benchenv.Context(args.corner)
    if args.what in ("offsets", "linearity", "all"):
        vlo, vmid, vhi = pll.measure_presets(ctx)
    if args.what in ("offsets", "all"):
        print(f"run: pump offset at {ctx.corner}, code {args.code} (bias and cp, schematic)")
        print(f"pump_offset_ps = {static_offsets(ctx, vlo, vmid, vhi, args.code):.2f}")
    if args.what in ("linearity", "all"):
        print(f"run: detector and pump at {ctx.corner}, code {args.code} (bias, pfd and cp, schematic)")
        figures = detector_pump_linearity(ctx, vmid, args.code)
        print(f"pump_deviation_pct = {figures['deviation_pct']:.2f}")
        print(f"pump_wrong_sign = {figures['wrong_sign']}")
        print(f"pump_zero_ps = {figures['zero_ps']:.2f}")
    if args.what in ("late", "all"):
        print(f"run: late flag threshold at {ctx.corner} (pfd, schematic)")
        clear, set_ = late_threshold_ns(ctx)
        print(f"late_clear_ns = {clear:.2f}")
        print(f"late_set_ns = {set_:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:
        print(f"failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)
