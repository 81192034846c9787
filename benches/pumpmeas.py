#!/usr/bin/env python3
import argparse
import math
import sys
import time

import numpy as np

import benchenv
import decks
import spicerun


class PumpMeasureError(RuntimeError):
    """A run that did not give every figure asked of it, or gave one that is not a number."""


WINDOW_ENDS = (0.9, 2.4)
PULSE_WIDTH = 250e-12
LINEARITY_ERRORS = (-50e-12, -20e-12, -5e-12, 0.0, 5e-12, 20e-12, 50e-12)

PERIOD = 10e-9
FIRST_EDGE = 1e-9
METER = 1e-12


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
    capacitor, 50 fF of wire, and a measuring source in series. A copy of the
    load current charges the meter m{node}, an ideal METER capacitor."""
    return f"""vq{node} {node} {node}q 0
cw{node} {node}q 0 50f
xrl{node} {node}q {node}s 0 rppd w=1e-6 l=3.4e-6 m=1 b=0
xcs{node} {node}s 0 cap_cmim w=20e-6 l=20e-6 m=1
fm{node} 0 m{node} vq{node} 1
cm{node} m{node} 0 {METER:.4g}
rm{node} m{node} 0 1g"""


def _controls(code):
    return "\n".join([decks.bits("t", code, 4),
                      "vcpoff cpoff_s 0 0", "rcpoff cpoff_s cpoff 1k",
                      "vsbh sbh_s 0 0", "rsbh sbh_s sbh 1k"])


def _bias():
    return """xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
xl1 ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl2 ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl3 ib_div ib_div 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl4 ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl5 ib_c2c1 ib_c2c1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl6 ib_c2c2 ib_c2c2 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1"""


class Stepping:
    """Time-step settings of a deck. The guide, a decaying sine on a lone
    capacitor from 0.2 ns before the first edge, holds the step to a few ps
    through the pulses; its truncation error fades within about 1 ns and the
    step may then grow to quiet_step. Every copy in a deck shares these steps."""

    def __init__(self, guide_hz=40e9, quiet_step=100e-12, reltol=1e-3):
        self.guide_hz = guide_hz
        self.quiet_step = quiet_step
        self.reltol = reltol

    def finer(self):
        """Half the step everywhere and a tenth of reltol: the check that a figure has converged."""
        return Stepping(2 * self.guide_hz, self.quiet_step / 2, self.reltol / 10)

    def __str__(self):
        return (f"guide {self.guide_hz / 1e9:.0f} GHz, quiet step {self.quiet_step * 1e12:.0f} ps, "
                f"reltol {self.reltol:.3g}")

    def guide(self):
        return (f"vguide guide 0 sin(0 1 {self.guide_hz:.4g} {FIRST_EDGE - 0.2e-9:.4g} 4e9)\n"
                "cguide guide 0 1p")

    def options(self):
        return f".options method=trap reltol={self.reltol:.3g}"

    def tran(self):
        return f"tran {self.quiet_step:.4g} {_window()[1] + 0.1e-9:.4g} 0 {self.quiet_step:.4g}"


OFFSET_STEPPING = Stepping()

# at ss, 100 ps steps after the pulses moved the inner linearity points by up to 0.2 fC
LINEARITY_STEPPING = Stepping(quiet_step=25e-12)


def _window():
    return FIRST_EDGE - 0.5e-9, FIRST_EDGE + PERIOD - 0.5e-9


def _read_charge(tag, k, label, meter, begin, end):
    """The meter's voltage at both ends of the window. Its capacitor is integrated
    step by step as the load's are. meas integ on i(vq) at the same steps misread
    the net charge by up to 0.9 fC at ff."""
    return [f"meas tran qa{k} find v({meter}) at={begin:.4g}",
            f"meas tran qb{k} find v({meter}) at={end:.4g}",
            f'echo "{tag} {k} {label} $&qa{k} $&qb{k}"']


# equal pulses

def offset_deck(points, code, width=PULSE_WIDTH, stepping=None):
    """One pump (with its own bias) a point, out held at the point's voltage.
    Two operating points give UP's and DN's current (out held through 100 Ohm),
    then a transient with equal UP and DN pulses through 50 Ohm with 100 ps
    edges reads the net charge of the first cycle."""
    lines = [f"""
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vsb sb_s 0 0
rsb sb_s sb 1k
vup upp 0 pulse(0 {{vddl}} {FIRST_EDGE:.4g} 100p 100p {width - 100e-12:.4g} {PERIOD:.4g})
vupdc ups upp {{vddl}}
vdn dnp 0 pulse(0 {{vddl}} {FIRST_EDGE:.4g} 100p 100p {width - 100e-12:.4g} {PERIOD:.4g})
vdndc dns dnp 0
rup ups up 50
rdn dns dn 50
{_controls(code)}
.subckt offsetpoint vdd vddl sb up dn t0 t1 t2 t3 cpoff sbh out params: vout=1.65
{_bias()}
vhold hold 0 {{vout}}
xcp vdd vddl 0 ib_cp up dn t0 t1 t2 t3 cpoff sbh hold out cp
rh outq hold 100
{_pump_load('out')}
.ends"""]
    for k, v in enumerate(points):
        lines.append(f"xp{k} vdd vddl sb up dn t0 t1 t2 t3 cpoff sbh o{k} offsetpoint vout={v:.4f}")
    stepping = stepping or OFFSET_STEPPING
    lines += [stepping.guide(), stepping.options(), ".control", "set num_threads=1"]

    # static currents
    lines.append("op")
    lines += [f'echo "iup {k} $&i(v.xp{k}.vqout)"' for k in range(len(points))]
    lines += ["let level = v(vddl)", "alter vupdc dc = 0", "alter vdndc dc = $&level", "op"]
    lines += [f'echo "idn {k} $&i(v.xp{k}.vqout)"' for k in range(len(points))]

    # equal pulses, out floating on its load
    lines += ["alter vdndc dc = 0"] + [f"alter r.xp{k}.rh = 1e9" for k in range(len(points))]
    lines.append(stepping.tran())
    begin, end = _window()
    for k, v in enumerate(points):
        lines += _read_charge("charge", k, f"{v:.4f}", f"xp{k}.mout", begin, end)
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def offsets_from_output(text, count):
    """Rows (vout, Q0, Icp, Q0/Icp) from an offset run of count points; Icp is
    the mean of UP's and DN's magnitudes at that point."""
    iup = {int(r[0]): r[1] for r in _rows(text, "iup", 2)}
    idn = {int(r[0]): r[1] for r in _rows(text, "idn", 2)}
    charge = {int(r[0]): (r[1], (r[3] - r[2]) * METER) for r in _rows(text, "charge", 4)}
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


def static_offsets(ctx, vlo, vmid, vhi, code, log=print, stepping=None):
    """Worst |Q0/Icp| (ps) for equal UP and DN pulses with out at 0.9 V, vlo,
    vmid, vhi and 2.4 V: the pump's share of the static phase offset."""
    points = (WINDOW_ENDS[0], vlo, vmid, vhi, WINDOW_ENDS[1])
    out = ctx.run(ctx.deck("pump_offset", offset_deck(points, code, stepping=stepping)))
    rows = offsets_from_output(out, len(points))
    for vout, q0, icp, t in rows:
        log(f"  equal pulses at out {vout:.3f} V: Q0 {q0*1e15:+.2f} fC, Icp {icp*1e6:.1f} uA, "
            f"Q0/Icp {t*1e12:+.1f} ps")
    return worst_offset(rows) * 1e12


# detector and pump

def linearity_deck(errors, vout, code, stepping=None):
    """The real detector driving the real pump, one pair a phase error, each with
    its own refin and fdiv at 100 MHz through 50 Ohm with 100 ps edges (a shared
    refin carried every detector's input and came late); fdiv lags refin by the
    error (negative: it leads). The first cycle's net charge is read, from just
    after rst falls."""
    release = FIRST_EDGE - 0.45e-9
    lines = [f"""
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vsb sb_s 0 0
rsb sb_s sb 1k
vrst rst_s 0 pwl(0 {{vddl}} {release:.4g} {{vddl}} {release + 0.1e-9:.4g} 0)
rrst rst_s rst 1k
{_controls(code)}
.subckt linpoint vdd vddl sb rst t0 t1 t2 t3 cpoff sbh out params: dt=0
vr rs 0 pulse(0 {{vddl}} {FIRST_EDGE:.4g} 100p 100p 4.9n {PERIOD:.4g})
rr rs refin 50
vf fs 0 pulse(0 {{vddl}} {{{FIRST_EDGE:.4g}+dt}} 100p 100p 4.9n {PERIOD:.4g})
rf fs fdiv 50
xpfd vddl 0 refin fdiv rst ref up dn late pfd
cref ref 0 20f
clate late 0 5f
{_bias()}
vhold hold 0 {vout:.4f}
xcp vdd vddl 0 ib_cp up dn t0 t1 t2 t3 cpoff sbh hold out cp
rh outq hold 1g
{_pump_load('out')}
.ends"""]
    for k, dt in enumerate(errors):
        lines.append(f"xe{k} vdd vddl sb rst t0 t1 t2 t3 cpoff sbh o{k} linpoint dt={dt:.4g}")
    stepping = stepping or LINEARITY_STEPPING
    lines += [stepping.guide(), stepping.options(), ".control", "set num_threads=1", stepping.tran()]
    begin, end = release + 0.15e-9, _window()[1]
    for k, dt in enumerate(errors):
        lines += _read_charge("netcharge", k, f"{dt:.4g}", f"xe{k}.mout", begin, end)
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def charges_from_output(text, errors):
    """(error, net charge) pairs of a linearity run, in the order of errors."""
    found = {int(r[0]): (r[1], (r[3] - r[2]) * METER) for r in _rows(text, "netcharge", 4)}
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


def detector_pump_linearity(ctx, vmid, code, log=print, stepping=None):
    """The detector and pump against fdiv early and late by 5 to 50 ps: a dict
    of slope_ua, deviation_pct, wrong_sign and zero_ps."""
    out = ctx.run(ctx.deck("pump_linearity", linearity_deck(LINEARITY_ERRORS, vmid, code, stepping)))
    pairs = charges_from_output(out, LINEARITY_ERRORS)
    for dt, q in pairs:
        log(f"  fdiv {dt*1e12:+5.0f} ps: net charge {q*1e15:+.2f} fC")
    slope, deviation, wrong, zero = linearity_figures(pairs)
    log(f"  slope {slope*1e6:.1f} uA, worst deviation {100*deviation:.1f} % of the 50 ps charge, "
        f"{wrong} point(s) of the wrong sign, zero-error charge as time {zero*1e12:+.1f} ps")
    return dict(slope_ua=slope * 1e6, deviation_pct=100 * deviation, wrong_sign=wrong, zero_ps=zero * 1e12)


def main():
    ap = argparse.ArgumentParser(description="Pump offset, or detector-pump linearity, at one corner.")
    ap.add_argument("part", choices=["offset", "linearity"],
                    help="offset: bench pump (bias and cp); linearity: bench pumpdet (bias, pfd and cp)")
    ap.add_argument("--corner", help="outside signoff: the locked corner to run")
    ap.add_argument("--code", type=int, default=7)
    ap.add_argument("--finer", action="store_true",
                    help="half the time step and a tenth of reltol, to check that the figures have converged")
    args = ap.parse_args()
    offset_stepping, linearity_stepping = OFFSET_STEPPING, LINEARITY_STEPPING
    if args.finer:
        offset_stepping, linearity_stepping = OFFSET_STEPPING.finer(), LINEARITY_STEPPING.finer()
    import pll
    began = time.monotonic()
    ctx = benchenv.Context(args.corner)
    vlo, vmid, vhi = pll.measure_presets(ctx)
    log = []
    if args.part == "offset":
        offset_ps = static_offsets(ctx, vlo, vmid, vhi, args.code, log.append, offset_stepping)
        print(f"run: pump offset at {ctx.corner}, code {args.code} (bias and cp, schematic), {offset_stepping}")
        print("\n".join(log))
        print(f"pump_offset_ps = {offset_ps:.2f}")
        bench = "pump"
    else:
        figures = detector_pump_linearity(ctx, vmid, args.code, log.append, linearity_stepping)
        print(f"run: detector and pump at {ctx.corner}, code {args.code}, out at vmid (bias, pfd and cp, schematic), "
              f"{linearity_stepping}")
        print("\n".join(log))
        print(f"pump_deviation_pct = {figures['deviation_pct']:.2f}")
        print(f"pump_wrong_sign = {figures['wrong_sign']}")
        print(f"pump_zero_ps = {figures['zero_ps']:.2f}")
        bench = "pumpdet"
    print(spicerun.cost_line(bench, ctx.corner, time.monotonic() - began))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:
        print(f"failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)
