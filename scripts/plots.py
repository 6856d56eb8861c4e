import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_csv(path):
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0:
        raise SystemExit(f"{path}: no rows")
    return data


def lock(folder, output):
    offsets = read_csv(Path(folder) / "offsets.csv")
    vctrl = read_csv(Path(folder) / "vctrl.csv")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    top.plot(offsets["t_ref_s"] * 1e6, offsets["fb_minus_ref_s"] * 1e12, ".-", markersize=2, linewidth=0.6)
    top.set_ylabel("fb - ref (ps)")
    top.grid(alpha=0.3)
    # mean over each reference period: the tank's pickup through the varactor
    # otherwise fills the trace
    period = 10e-9
    index = np.floor(vctrl["t_s"] / period).astype(int)
    counts = np.bincount(index)
    keep = counts > 0
    means = np.bincount(index, weights=vctrl["vctrl_v"])[keep] / counts[keep]
    bottom.plot((np.nonzero(keep)[0] + 0.5) * period * 1e6, means, linewidth=0.8)
    bottom.set_ylabel("vctrl, mean a period (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle("Lock at N = 18.37, tt_1v80_27c, transistor schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def tuning(folder, output):
    curves = read_csv(Path(folder) / "tuning.csv")
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for band in np.unique(curves["band"]):
        rows = curves[curves["band"] == band]
        order = np.argsort(rows["vctrl_v"])
        axes.plot(rows["vctrl_v"][order], rows["f_ghz"][order], "o-", markersize=3, label=f"band {int(band)}")
    axes.axhspan(1.82, 1.90, color="grey", alpha=0.15, label="output range")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    axes.set_title("VCO tuning, tt_1v80_27c, transistor schematic, transient runs", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


USAGE = """usage: python3 scripts/plots.py lock RUN_FOLDER doc/img/lock_typical.png
       python3 scripts/plots.py tuning RUN_FOLDER doc/img/tuning_typical.png"""

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("lock", "tuning"):
        raise SystemExit(USAGE)
    {"lock": lock, "tuning": tuning}[sys.argv[1]](sys.argv[2], sys.argv[3])
