#!/usr/bin/env python3
import argparse
import sys
import time

import benchenv
import decks
import leakmeas
import spicerun

PRESETS = decks.VCTRL_POINTS[1:4]


def main():
    ap = argparse.ArgumentParser(description="Standby leakage of cp_sampler alone at one corner.")
    ap.add_argument("--corner", help="outside signoff: the locked corner to run")
    args = ap.parse_args()
    began = time.monotonic()
    ctx = benchenv.Context(args.corner)
    worst, table = leakmeas.standby_leak_pa(ctx, *PRESETS, alone=True)
    print(f"run: standby leakage at {ctx.corner}, {ctx.temp:g} C (cp_sampler alone, presets "
          f"{', '.join(f'{v:.2f}' for v in PRESETS)} V from sources, filter nodes forced, DC)")
    for v, (into_vctrl, into_c1n, total) in sorted(table.items()):
        print(f"  at {v:.3f} V: {into_vctrl:.2f} pA into vctrl, {into_c1n:.2f} pA into c1n, {total:.2f} pA in all")
    print(f"leak_pa = {worst:.3f}")
    print(spicerun.cost_line("leak", ctx.corner, time.monotonic() - began))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:
        print(f"failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)
