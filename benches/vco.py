#!/usr/bin/env python3
"""Bench vco: the ring with v2i, the bias and its real loads (cml_div4, cml_buf,
cml2cmos), all 32 bands at both ends of the control window and at its middle.
Prints f_low_ghz, f_high_ghz, overlap_min_pct, and Kvco/N at each band's lock
voltage for every N whose target the band reaches inside the window (the
quadratic through the three points). Schematic with estimated wire loads;
transistors throughout."""
import argparse
import sys
import time

import numpy as np

import benchenv
import decks
import oscbench
import tuning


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
    vcs = decks.WINDOW_POINTS
    curves, currents = oscbench.measure_bands(ctx, bands, vcs)
    print(f"vco at {ctx.corner}: frequency (GHz) at vctrl " + " ".join(f"{v:.2f}" for v in vcs) + " V (schematic)")
    for b in bands:
        print(f"  band {b:2d}: " + " ".join(f"{f/1e9:6.3f}" for f in curves[b]))
    for b in bands:
        for n, target in tuning.targets():
            fs = curves[b]
            if fs[0] <= target <= fs[-1]:
                v, k = tuning.lock_point(vcs, fs, target)
                print(f"  band {b:2d} N {n}: lock at {v:.3f} V, Kvco/N {k/n/1e6:.2f} MHz/V")
    if 0 in bands:
        print(f"f_low_ghz = {curves[0][0]/1e9:.4f}")
    if 31 in bands:
        print(f"f_high_ghz = {curves[31][-1]/1e9:.4f}")
    if bands == list(range(32)):
        ov = tuning.overlap_pct([curves[b][0] for b in bands], [curves[b][-1] for b in bands])
        worst = int(np.argmin(ov))
        print(f"  least overlap between bands {worst} and {worst + 1}")
        print(f"overlap_min_pct = {ov[worst]:.3f}")
    print(f"wall time: vco {ctx.corner} {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:      # a bench that can't finish must fail, never print a partial pass
        print(f"vco bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
