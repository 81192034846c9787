#!/usr/bin/env python3
"""Bench vco: the ring with v2i, the bias and its real loads (cml_div4, cml_buf,
cml2cmos), all 32 bands at both ends of the control window: f_low_ghz,
f_high_ghz, overlap_min_pct. Then one long point at the band and control
voltage nearest 3.2 GHz, for the CMOS copy's duty and edges once its duty
loop has settled. Kvco/N at each lock point is bench blocks' (it has the
window's middle). Schematic with estimated wire loads; transistors throughout."""
import argparse
import sys
import time

import numpy as np

import benchenv
import clkmeas
import decks
import measure
import oscbench
import spicerun
import tuning


CLK_TARGET = 3.2e9
CLK_SPAN = 40e-9        # the duty loop settles in about 30 ns
CLK_FROM = 30e-9


def clkcmos(ctx, curves, vcs):
    """Duty and edges of clkcmos at the band and control voltage nearest 3.2 GHz
    (straight line between the window's ends), read over whole periods after
    the duty loop has settled."""
    reach = [b for b in curves if curves[b][0] <= CLK_TARGET <= curves[b][-1]]
    if not reach:
        raise measure.MeasureError("no band reaches 3.2 GHz inside the window")
    band = min(reach, key=lambda b: abs(np.interp(CLK_TARGET, curves[b], vcs) - np.mean(vcs)))
    vc = float(np.interp(CLK_TARGET, curves[band], vcs))
    path = ctx.deck("clkcmos", decks.oscillator(band, (round(vc, 4),), oscbench.nodeset(ctx), span=CLK_SPAN))
    ctx.run(path)
    cols = measure.read_columns(path.parent / "osc_0.txt", ["vd", "clkcmos"])
    duty, rise, fall = clkmeas.duty_and_rise(cols["time"], cols["clkcmos"], ctx.vddl, CLK_FROM)
    ring = measure.frequency(measure.edges(cols["time"][cols["time"] > CLK_FROM], cols["vd"][cols["time"] > CLK_FROM], 0.0, rising=True))
    print(f"run: clkcmos at {ctx.corner}, band {band} at {vc:.3f} V ({ring/1e9:.3f} GHz), loaded by 20 fF and two "
          "clock-tree buffers, read after 30 ns (schematic)")
    print(f"  duty {duty:.2f} %, rise {rise:.1f} ps, fall {fall:.1f} ps (20-80 %)")
    print(f"clkcmos_duty_dev_pct = {abs(duty - 50):.3f}")
    print(f"clkcmos_edge_ps = {max(rise, fall):.2f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", help="outside signoff: the locked corner to run")
    ap.add_argument("--bands", default="0-31", help="while designing: a range such as 0-31 or a list 0,15,31")
    args = ap.parse_args()
    start = time.time()
    ctx = benchenv.Context(args.corner)
    if "-" in args.bands:
        lo, hi = map(int, args.bands.split("-"))
        bands = list(range(lo, hi + 1))
    else:
        bands = [int(b) for b in args.bands.split(",")]
    vcs = (decks.WINDOW_POINTS[0], decks.WINDOW_POINTS[-1])
    curves, currents = oscbench.measure_bands(ctx, bands, vcs)
    print(f"vco at {ctx.corner}: frequency (GHz) at vctrl " + " ".join(f"{v:.2f}" for v in vcs) + " V (schematic)")
    for b in bands:
        print(f"  band {b:2d}: " + " ".join(f"{f/1e9:6.3f}" for f in curves[b]))
    if 0 in bands:
        print(f"f_low_ghz = {curves[0][0]/1e9:.4f}")
    if 31 in bands:
        print(f"f_high_ghz = {curves[31][-1]/1e9:.4f}")
    if bands == list(range(32)):
        ov = tuning.overlap_pct([curves[b][0] for b in bands], [curves[b][-1] for b in bands])
        worst = int(np.argmin(ov))
        print(f"  least overlap between bands {worst} and {worst + 1}")
        print(f"overlap_min_pct = {ov[worst]:.3f}")
    if bands == list(range(32)):
        clkcmos(ctx, curves, vcs)
    print(spicerun.cost_line("vco", ctx.corner, time.time() - start))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:      # a bench that can't finish must fail, never print a partial pass
        print(f"vco bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
