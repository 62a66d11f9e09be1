#!/usr/bin/env python3
# Plot a capture against its input

import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent))
from capture import CELLS, sample_out  # noqa: E402
from waves import MeasureError, read_log_values, read_wrdata  # noqa: E402


def main(folder, target):
    runs = [path for path in (Path(folder) / "capture" / "tt" / "run.log",) if path.is_file()] or sorted(Path(folder).glob("capture/*/run.log"))
    if not runs:
        raise MeasureError(f"no capture run under {folder}")
    run = runs[0].parent
    logged = read_log_values(run / "run.log")
    waves = read_wrdata(run / "readout.txt")
    vdd = logged.get("supply") or 1.8
    values = sample_out(waves["time"], waves["out"], waves["rd_clk"], vdd)

    # written input over the burst
    t1 = logged["t_cell1"]
    time = np.linspace(t1 - 2e-9, t1 + 17e-9, 400)
    written = 0.9 + logged["sine_amp"] * np.sin(2 * math.pi * logged["sine_freq"] * time + logged["sine_phase_rad"])
    instants = t1 + np.arange(CELLS) * 1e-9

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot((time - t1) * 1e9 + 1, written, color="0.6", label="input at vin")
    axes.plot((instants - t1) * 1e9 + 1, values, "o", color="C0", label="out 75 ns after each rd_clk fall (with the common pedestal)")
    axes.set_xlabel("cell (sampling instant, ns after the first)")
    axes.set_ylabel("V")
    axes.set_title(f"50 MHz capture, whole channel, {run.name}")
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_capture: wrote {target}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (MeasureError, KeyError, TypeError) as error:
        print(f"plot_capture: {error}", file=sys.stderr)
        sys.exit(1)
