# ----------------------------------------------------------------------------
# plot_psd.py      Datasheet plot of the model's output PSD
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LIMIT = -41.0
SIZE  = (6, 3.5)
DPI   = 100


def read_psd(path):
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"plot_psd.py: missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or len(data) < 100:
        raise SystemExit(f"plot_psd.py: {path} is not a PSD table")
    return data[:, 0], data[:, 1]


def main():
    parser = argparse.ArgumentParser(description="Plot psd.txt of model bench runs against the PSD row.")
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", metavar="CORNER=PSD", help="corner name and its psd.txt")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for run in arguments.runs:
        corner, _, path = run.partition("=")
        if not path:
            raise SystemExit(f"plot_psd.py: '{run}' is not CORNER=PATH")
        centres, dbm = read_psd(path)
        peak = np.argmax(dbm)
        axes.plot(centres / 1e9, dbm, linewidth=0.6,
                  label=f"{corner}, peak {dbm[peak]:.1f} dBm/MHz at {centres[peak] / 1e9:.3f} GHz")

    axes.axhline(LIMIT, color="black", linestyle="--", linewidth=0.8, label="limit -41 dBm/MHz")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("PSD (dBm/MHz)")
    axes.set_ylim(-80, -35)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower center")
    axes.set_title("model, 500 Mb/s PRBS-15 into the antenna, 1 MHz bins", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
