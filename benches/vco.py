#!/usr/bin/env python3
import argparse
import sys
import time

import numpy as np

import benchenv
import clkmeas
import decks
import measure
import oscbench
import pll
import spicerun
import tuning


CLK_TARGET = 3.2e9
CLK_SPAN = 40e-9        # the duty loop settles in about 30 ns
CLK_FROM = 30e-9
CLK_TOLERANCE = 0.003


def clk_point(ctx, presets, window, log=print):
    """The band that the calibration's search picks for 3.2 GHz (walked at
    vmid) and the control voltage for 3.2 GHz on it, from the band at 0.9 V,
    vlo, vmid, vhi and 2.4 V. window gives each band's frequencies at 0.9 and
    2.4 V, as the sweep measured them."""
    vlo, vmid, vhi = presets
    f_at_vmid, asked = oscbench.at_one_voltage(ctx, vmid, "clk_search")
    band, _ = tuning.band_walk(f_at_vmid, CLK_TARGET, decks.band_near(CLK_TARGET))
    inner, _ = oscbench.measure_bands(ctx, [band], (vlo, vhi), tag="clk_curve")
    vcs = (0.9, vlo, vmid, vhi, 2.4)
    fs = np.array([window[band][0], inner[band][0], asked[band], inner[band][1], window[band][-1]])
    if not fs[0] <= CLK_TARGET <= fs[-1]:
        raise measure.MeasureError(f"band {band} does not reach {CLK_TARGET/1e9:.1f} GHz inside the window")
    vc, slope = tuning.lock_point(vcs, fs, CLK_TARGET)
    log(f"clkcmos point: band {band} (searched at vmid), " + " ".join(f"{f/1e9:.4f}" for f in fs)
        + " GHz at vctrl " + " ".join(f"{v:.3f}" for v in vcs) + f" V; 3.2 GHz at {vc:.4f} V")
    return band, vc, slope


def clkcmos(ctx, presets, window):
    """Duty and edges of clkcmos at 3.2 GHz (clk_point), read over whole
    periods after the duty loop has settled. A point whose ring runs more
    than CLK_TOLERANCE from 3.2 GHz is moved once along the local slope."""
    band, vc, slope = clk_point(ctx, presets, window)
    for attempt in range(2):
        path = ctx.deck(f"clkcmos{attempt}", decks.oscillator(band, (round(vc, 4),), oscbench.nodeset(ctx), span=CLK_SPAN))
        ctx.run(path)
        cols = measure.read_columns(path.parent / "osc_0.txt", ["vd", "clkcmos"])
        late = cols["time"] > CLK_FROM
        ring = measure.frequency(measure.edges(cols["time"][late], cols["vd"][late], 0.0, rising=True))
        if abs(ring / CLK_TARGET - 1) <= CLK_TOLERANCE:
            break
        vc += (CLK_TARGET - ring) / slope
    else:
        raise measure.MeasureError(f"clkcmos point runs at {ring/1e9:.4f} GHz, not within "
                                   f"{100*CLK_TOLERANCE:g} % of {CLK_TARGET/1e9:.1f} GHz")
    duty, rise, fall = clkmeas.duty_and_rise(cols["time"], cols["clkcmos"], ctx.vddl, CLK_FROM)
    print(f"run: clkcmos at {ctx.corner}, band {band} at {vc:.4f} V ({ring/1e9:.4f} GHz), loaded by 20 fF and two "
          "clock-tree buffers, read after 30 ns (schematic)")
    print(f"  duty {duty:.2f} %, rise {rise:.1f} ps, fall {fall:.1f} ps (20-80 %)")
    print(f"clkcmos_duty_dev_pct = {abs(duty - 50):.3f}")
    print(f"clkcmos_edge_ps = {max(rise, fall):.2f}")


def main():
    ap = argparse.ArgumentParser(description="The ring's 32 bands at both ends of the control window, and the CMOS clock at 3.2 GHz")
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
        clkcmos(ctx, pll.measure_presets(ctx), curves)
    print(spicerun.cost_line("vco", ctx.corner, time.time() - start))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:      # a bench that can't finish must fail, never print a partial pass
        print(f"vco bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
