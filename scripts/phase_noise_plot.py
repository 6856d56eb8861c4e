import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

USAGE = "usage: python3 scripts/phase_noise_plot.py RUN_FOLDER doc/img/phase_noise_typical.png"


def main(folder, output):
    path = Path(folder) / "phase_noise_by_source.csv"
    if not path.exists():
        raise SystemExit(f"{path}: no such file; run the model bench first")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 2 or "frequency_hz" not in data.dtype.names:
        raise SystemExit(f"{path}: no spectrum in it")
    frequency = data["frequency_hz"]
    sources = [name for name in data.dtype.names if name.endswith("_dbc_per_hz")]
    total = 10 * np.log10(sum(10 ** (data[name] / 10) for name in sources))

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for name in sources:
        axes.semilogx(frequency, data[name], linewidth=1.0, label=name.removesuffix("_dbc_per_hz").replace("_", " "))
    axes.semilogx(frequency, total, "k", linewidth=1.6, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_ylim(max(total.min(), -180) - 10, total.max() + 10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    axes.set_title(f"Phase noise by source, N = 18.37, {Path(folder).resolve().name}, model estimate", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(USAGE)
    main(sys.argv[1], sys.argv[2])
