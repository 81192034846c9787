#!/usr/bin/env python3
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_csv(path):
    """Offsets and each column of a phase_noise_N.csv, as L(f) in dBc/Hz."""
    lines = pathlib.Path(path).read_text().splitlines()
    names = lines[0].split(",")
    if names[0] != "offset_hz" or names[-1] != "total" or len(lines) < 3:
        raise ValueError(f"{path}: not a phase noise table")
    data = np.array([[float(x) for x in line.split(",")] for line in lines[1:]])
    if data.shape[1] != len(names) or np.any(data[:, 1:] < 0):
        raise ValueError(f"{path}: a row does not match its header")
    f = data[:, 0]
    return f, {name: 10 * np.log10(np.maximum(data[:, k], 1e-30) / 2) for k, name in enumerate(names) if k}


def main():
    folder, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True, dpi=80)
    for ax, n in zip(axes, (16, 32)):
        f, curves = read_csv(folder / f"phase_noise_{n}.csv")
        for name, level in curves.items():
            style = dict(color="black", lw=1.6) if name == "total" else dict(lw=0.9)
            ax.semilogx(f, level, label=name, **style)
        ax.set_title(f"{n / 10:.1f} GHz, locked (estimate)", fontsize=9)
        ax.set_xlabel("offset (Hz)")
        ax.grid(True, which="both", lw=0.3)
        ax.set_ylim(-180, -70)
    axes[0].set_ylabel("L(f) (dBc/Hz)")
    axes[1].legend(fontsize=6, loc="lower left")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
