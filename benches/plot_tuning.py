#!/usr/bin/env python3
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402



def read(path):
    text = open(path).read()
    head = re.search(r"vco at (\w+): frequency \(GHz\) at vctrl ([\d. ]+) V", text)
    if not head:
        raise SystemExit(f"{path}: no vco table")
    vcs = [float(x) for x in head.group(2).split()]
    bands = {}
    for m in re.finditer(r"^\s+band\s+(\d+):\s+([\d. ]+)$", text, re.M):
        fs = [float(x) for x in m.group(2).split()]
        if len(fs) != len(vcs):
            raise SystemExit(f"{path}: band {m.group(1)} has {len(fs)} points")
        bands[int(m.group(1))] = fs
    if len(bands) != 32:
        raise SystemExit(f"{path}: {len(bands)} bands, not 32")
    return head.group(1), vcs, bands


def main():
    corner, vcs, bands = read(sys.argv[1])
    fig, ax = plt.subplots(figsize=(5.5, 4), dpi=90)
    for b, fs in sorted(bands.items()):
        ax.plot(vcs, fs, color=plt.cm.viridis(b / 31), lw=0.9)
    ax.axhspan(1.6, 3.2, color="grey", alpha=0.12, lw=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_title(f"32 bands at {corner}, ring with its real loads (schematic, bench vco)", fontsize=8)
    fig.tight_layout()
    fig.savefig(sys.argv[2])
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
