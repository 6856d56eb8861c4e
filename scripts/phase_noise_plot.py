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

    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for name in sources:
        label = name.removesuffix("_dbc_per_hz")
        # the oscillator's parts are high-passed by the loop, the rest low-passed
        style = "-" if label.startswith("vco") else "--"
        axes.semilogx(frequency, data[name], style, linewidth=1.0, label=label.replace("_", " "))
    axes.semilogx(frequency, total, "k", linewidth=1.6, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    # every source stays in view down to -200 dBc/Hz, and the legend sits above the curves
    lowest = min(float(np.min(data[name])) for name in sources)
    axes.set_ylim(max(lowest, -200) - 5, total.max() + 30)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=3, loc="upper right")
    axes.set_title(f"Phase noise by source, N = 18.37, {Path(folder).resolve().name}, model estimate", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(USAGE)
    main(sys.argv[1], sys.argv[2])
