#!/usr/bin/env python3
# Per-cell offset and transfer measurement

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from capture import CELLS, sample_out  # noqa: E402
from waves import MeasureError, read_log_values, read_wrdata  # noqa: E402

READS = 17
FULL_SCALE = 0.6  # input range 0.6 to 1.2 V


def readouts(time, out, rd_clk, vdd, count):
    """The 16 values of each of count readouts of 17 rd_clk pulses."""
    return np.array([sample_out(time, out, rd_clk, vdd, first=READS * n) for n in range(count)])


def offsets(values, level):
    """Each cell's offset, the common pedestal, and the rms spread about it."""
    values = np.asarray(values, float)
    if values.shape != (CELLS,):
        raise MeasureError(f"need {CELLS} values")
    offset = values - level
    pedestal = offset.mean()
    return offset, pedestal, float(np.sqrt(np.mean((offset - pedestal) ** 2)))


def transfer(levels, values):
    """Gain of each cell and its worst deviation from its own straight line, as a share of full scale."""
    levels, values = np.asarray(levels, float), np.asarray(values, float)
    if values.ndim != 2 or values.shape != (len(levels), CELLS) or len(levels) < 3:
        raise MeasureError("need at least three levels of 16 values")
    gains, deviations = [], []
    for cell in values.T:
        slope, intercept = np.polyfit(levels, cell, 1)
        gains.append(slope)
        deviations.append(np.max(np.abs(cell - (slope * levels + intercept))) / FULL_SCALE)
    return np.array(gains), np.array(deviations)


def spread_pct(gains):
    gains = np.asarray(gains, float)
    return float(np.sqrt(np.mean((gains - gains.mean()) ** 2)) / gains.mean() * 100)


def small_cap_gains(levels, main_values, small_values):
    """Gain of the small cell and of the same cell in the main channel over the first and last level."""
    span = levels[-1] - levels[0]
    if len(main_values) != 2 or len(small_values) != 2 or span <= 0:
        raise MeasureError("need two values of each channel over a rising span")
    return (small_values[1] - small_values[0]) / span, (main_values[1] - main_values[0]) / span


def main(mode):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD is not set")
    logged = read_log_values(folder / "run.log")
    waves = read_wrdata(folder / "readout.txt")
    time = waves["time"]

    if mode == "pedestal":
        print("pedestal: sampling 16 reads", file=sys.stderr)
        if "level_v" not in logged:
            raise MeasureError("run.log has no level_v")
        values = readouts(time, waves["out"], waves["rd_clk"], vdd, 1)[0]
        offset, pedestal, spread = offsets(values, logged["level_v"])
        for index, value in enumerate(offset, 1):
            print(f"offset_cell{index}_mv = {value * 1e3:.4f}")
        print(f"pedestal_mv = {pedestal * 1e3:.4f}")
        print(f"offset_spread_mv = {spread * 1e3:.4f}")
        return

    print("transfer: sampling 5 readouts", file=sys.stderr)
    names = sorted((name for name in logged if name.startswith("level") and name.endswith("_v")), key=lambda n: int(n[5:-2]))
    levels = [logged[name] for name in names]
    if len(levels) != 5:
        raise MeasureError(f"run.log gives {len(levels)} levels, not 5")
    values = readouts(time, waves["out"], waves["rd_clk"], vdd, 5)

    if mode == "small_cap":
        # The small channel is read at the first and the last level only, so both channels'
        # cell 16 is compared over those two.
        print("small_cap: sampling 2 readouts of the small channel", file=sys.stderr)
        small = read_wrdata(folder / "small.txt")
        small_values = readouts(small["time"], small["small_out"], small["rd_clk_small"], vdd, 2)[:, 15]
        small_gain, main_gain = small_cap_gains(levels, values[[0, -1], 15], small_values)
        print(f"gain_cell16 = {main_gain:.6f}")
        print(f"gain_small_cap_cell16 = {small_gain:.6f}")
        print(f"gain_small_cap_change_pct = {(small_gain / main_gain - 1) * 100:.4f}")
        return

    gains, deviations = transfer(levels, values)
    for index, (gain, deviation) in enumerate(zip(gains, deviations), 1):
        print(f"gain_cell{index} = {gain:.6f}")
        print(f"nonlinearity_cell{index}_pct = {deviation * 100:.4f}")
    print(f"gain_cells2to16_mean = {gains[1:].mean():.6f}")
    print(f"gain_spread_cells2to16_pct = {spread_pct(gains[1:]):.4f}")
    print(f"nonlinearity_cells2to16_pct = {deviations[1:].max() * 100:.4f}")
    print(f"gain_spread_pct = {spread_pct(gains):.4f}")
    print(f"nonlinearity_pct = {deviations.max() * 100:.4f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2 or sys.argv[1] not in ("pedestal", "transfer", "small_cap"):
            raise MeasureError("usage: cells.py pedestal|transfer|small_cap")
        main(sys.argv[1])
    except MeasureError as error:
        print(f"cells: {error}", file=sys.stderr)
        sys.exit(1)
