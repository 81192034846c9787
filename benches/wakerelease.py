#!/usr/bin/env python3
"""The divider chain's release at wake, on transistors.

    python3 benches/wakerelease.py --corner tt --band 25 --m 8 --vctrl 1.617 --kick 10e-12 166e-12

The ring runs at a held control voltage with its real loads, and the chain
(cml_div4, cml2cmos, tspc_div) runs free until the logic's two release
flip-flops, the kit's standard cells clocked by the detector's buffered
reference, hold it for half a reference cycle and release it on a rising edge.
The detector leaves reset at the next falling edge. The first feedback edge it
compares is read against its reference edge, and the late flag at the falling
edge after it."""
import argparse
import sys
import time

import numpy as np

import benchenv
import decks
import measure
import spicerun

T_REF = 10e-9
REF_DELAY = 1e-9             # first rising reference edge
HOLD_EDGE = 2                # the rising reference edge (from 0) on which the chain is released
OFF_FROM = 90.0              # C: from here up the HBTs start the operating point off
RUN_END = REF_DELAY + 3.55 * T_REF
STDCELLS = spicerun.KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
NAMES = ["refin", "fdiv", "osc", "late", "hold", "rst"]


class ReleaseError(RuntimeError):
    pass


def release_times():
    """Release (rising reference edge), detector release (the falling edge after
    it) and the reference edge that the first compared feedback edge must meet."""
    release = REF_DELAY + HOLD_EDGE * T_REF
    return release, release + T_REF / 2, release + T_REF


def deck(band, m, v_lock, kick_at=10e-12, off=()):
    """The release run at one band, M and control voltage; the ring's start
    (and so its phase at the release) moves with kick_at. The kit HBTs named
    in off (ngspice names) start the operating point off, which it needs at
    105 C."""
    release, pfd_release, _ = release_times()
    set_at = REF_DELAY + (HOLD_EDGE - 1.5) * T_REF
    clear_at = release - T_REF / 2
    kick_end = kick_at + 100e-12
    return f"""
.include {STDCELLS}
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vsb sb_s 0 0
rsb sb_s sb 1k
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xdrg ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
* the held control voltage through 1 kOhm, as from the filter
vctl vcs 0 {v_lock:.5f}
rctl vcs vctrl 1k
{decks.bits("b", band, 5)}
{decks.bits("s", m - 4, 3)}
xv2i vdd 0 vctrl vmid ib_v2i ita itb v2i
xring vdd vddl 0 ita itb b0 b1 b2 b3 b4 0 op on ring
xbuf vdd 0 ib_buf op on clkp clkn cml_buf
{decks.CLOCK_NET}xc2c2 vdd vddl 0 ib_c2c2 op on clkcmos cml2cmos
{decks.TREE_LOAD}* the divider chain
xdiv vdd vddl 0 ib_div op on holdc d4p d4n cml_div4
xc2c1 vdd vddl 0 ib_c2c1 d4p d4n dclk cml2cmos
xtspc vddl 0 dclk s0 s1 s2 hold fdiv holdc tspc_div
* the reference through 50 Ohm with 100 ps edges, and the detector
vref refs 0 pulse(0 {{vddl}} {REF_DELAY * 1e9 - 0.05:.3f}n 100p 100p 4.9n 10n)
rref refs refin 50
vrst rsts 0 pwl(0 {{vddl}} {pfd_release * 1e9 - 0.05:.3f}n {{vddl}} {pfd_release * 1e9 + 0.05:.3f}n 0)
rrst rsts rst 1k
xpfd vddl 0 refin fdiv rst ref up dn late pfd
cref ref 0 10f
clate late 0 5f
* the logic's release, as the RTL makes it: hold_request on the rising edge, its copy on the
* falling edge, div_hold their AND. The flip-flops start reset, so the chain runs free from
* the operating point (a held cml_div4 there leaves the whole deck without one).
vreq reqs 0 pwl(0 0 {set_at * 1e9:.3f}n 0 {set_at * 1e9 + 0.1:.3f}n {{vddl}} {clear_at * 1e9:.3f}n {{vddl}} {clear_at * 1e9 + 0.1:.3f}n 0)
rreq reqs req 1k
vlrst lrsts 0 pwl(0 0 0.5n 0 0.6n {{vddl}})
rlrst lrsts lrst 1k
xinv refb ref vddl 0 sg13g2_inv_1
xffr hreq hreqn ref req lrst vddl 0 sg13g2_dfrbp_1
xfff hlate hlaten refb hreq lrst vddl 0 sg13g2_dfrbp_1
xand hold hreq hlate vddl 0 sg13g2_and2_1
cholda hold 0 10f
* start-up kick into op
ikick 0 op pwl(0 0 {kick_at * 1e12:.0f}p 0 {kick_at * 1e12 + 10:.0f}p {decks.KICK} {kick_end * 1e12:.0f}p {decks.KICK} {kick_end * 1e12 + 10:.0f}p 0)
* rshunt 1 Gohm, as in the loop's transistor runs: with 1 Tohm the bias's HBTs find no operating point
.options method=trap rshunt=1e9
.control
set num_threads=1
save v(refin) v(fdiv) v(op) v(on) v(late) v(hold) v(rst)
{"".join(f"alter @{name}[off]=1{chr(10)}" for name in off)}tran 5p {RUN_END * 1e9:.3f}n 0 10p
rusage time totiter traniter tranpoints accept rejected
wrdata release.txt v(refin) v(fdiv) v(op)-v(on) v(late) v(hold) v(rst)
.endc
"""


def first_pair(ref_edges, fdiv_edges, pfd_release, target):
    """Offset (s) of the first feedback edge after the detector's release against
    the reference edge nearest target; positive when the feedback is late. It
    must fall within half a reference period of that edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fdiv_edges = np.asarray(fdiv_edges, dtype=float)
    if ref_edges.size == 0 or fdiv_edges.size == 0:
        raise ReleaseError("no edges to pair")
    refs = ref_edges[np.abs(ref_edges - target) < T_REF / 4]
    if refs.size != 1:
        raise ReleaseError(f"{refs.size} reference edges near {target * 1e9:.2f} ns")
    after = fdiv_edges[fdiv_edges > pfd_release]
    if after.size == 0:
        raise ReleaseError("no feedback edge after the detector's release")
    offset = after[0] - refs[0]
    if abs(offset) > T_REF / 2:
        raise ReleaseError(f"the first compared feedback edge is {offset * 1e9:.2f} ns from its reference edge")
    return float(offset)


def worst(offsets):
    """The offset of largest magnitude."""
    values = [float(x) for x in offsets]
    if not values or not all(np.isfinite(values)):
        raise ReleaseError("no offsets, or one that is not finite")
    return max(values, key=abs)


def read(path, vddl, pfd_release, target):
    """Figures of one release run from its wrdata file: the first pair's offset,
    whether late was set at the falling edge after it, the ring's frequency
    before and after the release, and the number of feedback edges between the
    release and the detector's (none: the held divider's next edge is its M-th
    clock edge)."""
    cols = measure.read_columns(path, NAMES)
    t = cols["time"]
    half = vddl / 2
    ref_e = measure.edges(t, cols["refin"], half, rising=True)
    div_e = measure.edges(t, cols["fdiv"], half, rising=True)
    osc_e = measure.edges(t, cols["osc"], 0.0, rising=True)
    hold_fall = measure.edges(t, cols["hold"], half, rising=False)
    hold_fall = hold_fall[hold_fall > pfd_release - T_REF]
    if hold_fall.size == 0:
        raise ReleaseError("the hold never fell")
    offset = first_pair(ref_e, div_e, pfd_release, target)
    late_at = target + T_REF / 2 + 0.4e-9
    if t[-1] < late_at:
        raise ReleaseError("the run ends before the late flag is taken")
    late = float(np.interp(late_at, t, cols["late"])) > half
    before = osc_e[(osc_e > hold_fall[0] - 8e-9) & (osc_e < hold_fall[0])]
    after = osc_e[osc_e > hold_fall[0]]
    if before.size < 3 or after.size < 3:
        raise ReleaseError("too few ring cycles on one side of the release")
    early = div_e[(div_e > hold_fall[0]) & (div_e < pfd_release)]
    return dict(offset=offset, late=late, f_before=measure.frequency(before), f_after=measure.frequency(after),
                release=float(hold_fall[0]), early_edges=int(early.size))


def run(ctx, log, cases):
    """One release run for each (name, band, M, v_lock, kick_at). Returns the
    worst offset (s), the number of runs whose late flag fired on the first
    compared edges, and the number with a feedback edge before the detector's
    release."""
    release, pfd_release, target = release_times()
    off = ()
    if ctx.temp >= OFF_FROM:
        off = decks.bipolar_devices(ctx.netlist.read_text(), deck(*cases[0][1:]))
    paths = [ctx.deck(f"release_{name}", deck(band, m, v, kick, off)) for name, band, m, v, kick in cases]
    outs = ctx.run_many(paths, timeout=1200)
    offsets, late, early = [], 0, 0
    for (name, band, m, v, kick), path in zip(cases, paths):
        res = read(path.parent / "release.txt", ctx.vddl, pfd_release, target)
        period = 1 / res["f_after"]
        log(f"  release {name} (band {band}, M {m}, vctrl {v:.3f} V, kick at {kick * 1e12:.0f} ps): "
            f"first pair {res['offset'] * 1e12:.1f} ps ({res['offset'] / period:+.2f} ring periods), "
            f"late {int(res['late'])}, {res['early_edges']} feedback edges before the detector's release, "
            f"ring {res['f_before'] / 1e9:.4f} GHz before and {res['f_after'] / 1e9:.4f} GHz after the release")
        offsets.append(res["offset"])
        late += res["late"]
        early += res["early_edges"] > 0
    return worst(offsets), late, early


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", required=True, help="the locked corner to run")
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--m", type=int, required=True, choices=range(4, 9))
    ap.add_argument("--vctrl", type=float, required=True, help="held control voltage (V), the band's lock voltage")
    ap.add_argument("--kick", type=float, nargs="+", default=[10e-12],
                    help="start kicks of the ring (s), one run each; each moves the ring's phase at the release")
    args = ap.parse_args()
    start = time.time()
    ctx = benchenv.Context(args.corner)
    cases = [(f"m{args.m}_k{kick * 1e12:.0f}", args.band, args.m, args.vctrl, kick) for kick in args.kick]
    offset, late, early = run(ctx, print, cases)
    print(f"run: divider release at {ctx.corner}, {ctx.temp:g} C, M = {args.m}, band {args.band} at {args.vctrl:.3f} V "
          "(ring at a held vctrl with its loads, cml_div4, cml2cmos, tspc_div, pfd and the logic's release "
          "flip-flops as the kit's standard cells; schematic)")
    print(f"release_offset_ps = {offset * 1e12:.1f}")
    print(f"release_late_runs = {late}")
    print(f"release_early_runs = {early}")
    print(spicerun.cost_line("release", ctx.corner, time.time() - start))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:      # a run that can't finish must fail, never print a partial figure
        print(f"release run failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)
