#!/usr/bin/env python3
import argparse
import os
import sys
import time

import benchenv
import measure
import pll
import pllloop
import spicerun
import tuning


def main():
    ap = argparse.ArgumentParser(description='make loop-full: the all-transistor loop at one corner, settling from preset codes')
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--us", type=float, default=4.0, help="simulated time after the first edge, us")
    args = ap.parse_args()
    ctx = benchenv.Context(args.corner)
    lines = []

    def log(text):
        print(text, flush=True)
        lines.append(text)

    start = time.time()
    record = benchenv.ROOT / "doc" / "runs" / f"loop_full_{args.corner}.txt"
    try:
        vlo, vmid, vhi = pll.measure_presets(ctx)
        band, vcs, fs, _ = pllloop.choose_band(ctx, vlo, vmid, vhi, log)
        code = tuning.rtl_trim_code(fs[1], fs[3], pllloop.N_LOOP)
        log(f"loop-full at {args.corner}: band {band}, trim {code}, start at vmid {vmid:.3f} V, feedback 1 ns late, "
            f"{args.us:g} us after the first edge")
        levels = ("cp_sampler", "pll_core")
        deck = ctx.deck("full", pllloop.transistor_deck(band, code, vmid, ctx.vddl, 1e-9, args.us * 1e-6), levels=levels)
        out = ctx.run(deck, timeout=6 * 3600)
        t1 = pllloop.first_edge(out) + pllloop.T_REF - 1e-9
        cols = measure.read_columns(deck.parent / "tenc.txt", ["ref", "fdiv", "osc", "vctrl", "c1n", "csa", "csb", "idd", "iddl"])
        t = cols["time"]
        tr, er = measure.phase_errors(measure.edges(t, cols["ref"], ctx.vddl / 2),
                                      measure.edges(t, cols["fdiv"], ctx.vddl / 2), pllloop.T_REF)
        er = er[tr >= t1 - 1e-9]
        log("phase error every 20 cycles (ps): " + " ".join(f"{e*1e12:.0f}" for e in er[::20]))
        log(f"lock_phase_ps (last 30 cycles) = {measure.worst_offset(er, 30)*1e12:.2f}")
        verdict = "settled" if measure.worst_offset(er, 30) < 100e-12 else "NOT settled within the run"
        log(f"result: {verdict}")
    except Exception as exc:      # a failure is recorded too
        log(f"result: FAILED: {type(exc).__name__}: {exc}")
    log(spicerun.cost_line("loop-full", args.corner, time.time() - start) + f"; host {os.cpu_count()} cores")
    record.write_text("make loop-full (benches/loopfull.py): all-transistor loop, schematic\n"
                      f"run on {time.strftime('%Y-%m-%d')}\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
