#!/usr/bin/env python3
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402
import pllloop  # noqa: E402


def draw(folder, out):
    folder, out = pathlib.Path(folder), pathlib.Path(out)
    cols, ref_e, div_e = pllloop.read_settling(folder / "settle" / "settle.txt")
    t_err, err = measure.phase_errors(ref_e, div_e, pllloop.T_REF)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=90)
    a1.plot(t_err * 1e6, err * 1e12, ".", ms=2)
    a1.set_ylabel("feedback - ref (ps)")
    a1.axhline(100, color="grey", lw=0.5)
    a1.axhline(-100, color="grey", lw=0.5)
    a1.set_title("settling run at tt: preset, transparent acquisition under the logic, ping-pong, 500 ps step", fontsize=9)
    t = cols["time"]
    step = max(1, t.size // 20000)
    a2.plot(t[::step] * 1e6, cols["vctrl"][::step], lw=0.6)
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("time (us)")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


def main():
    draw(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    main()
