#!/usr/bin/env python3
# readout settling figures

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from waves import crossings  # noqa: E402


def log(message):
    print(f"settle: {message}", file=sys.stderr, flush=True)


def load(path):
    """Time and one (out, rd_clk) pair for each copy, from a wrdata file of v(aout) v(rd_clk) pairs."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] % 4 or data.shape[0] < 100:
        raise ValueError(f"{path}: expected groups of 4 columns and at least 100 rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    time = data[:, 0]
    if any(not np.array_equal(time, data[:, column]) for column in range(2, data.shape[1], 2)):
        raise ValueError(f"{path}: the time columns differ")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time, [(data[:, column + 1], data[:, column + 3]) for column in range(0, data.shape[1], 4)]


def reads(time, clock):
    """Read windows, from each falling edge of rd_clk to the next rising edge or the end."""
    level = (clock.max() + clock.min()) / 2
    if clock.max() - clock.min() < 0.5:
        raise ValueError("rd_clk does not switch")
    falls = crossings(time, clock, level, rising=False)
    rises = crossings(time, clock, level, rising=True)
    windows = []
    for start in falls:
        later = rises[rises > start]
        windows.append((start, later[0] if len(later) else time[-1]))
    return windows


def final_value(time, out, window, average):
    start, end = window
    mask = (time >= end - average) & (time <= end)
    if mask.sum() < 3:
        raise ValueError(f"too few points to average the read ending at {end:g} s")
    return out[mask].mean()


def settle_time(time, out, window, reference, band):
    """Time after the window start until out stays within band of reference, or the window length if it never does."""
    start, end = window
    mask = (time >= start) & (time <= end)
    t, error = time[mask], np.abs(out[mask] - reference)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        log(f"read at {start * 1e9:.1f} ns never stays within {band * 1e3:g} mV")
        return end - start
    # interpolate the last exit from the band
    e0, e1 = error[last], error[last + 1]
    return t[last] + (e0 - band) * (t[last + 1] - t[last]) / (e0 - e1) - start


def step_figures(time, out, window, reference, band, least_step):
    """Slew time to 10% of the step, mean slew rate from 10% to 90%, and the fitted time constant."""
    start, end = window
    # on a uniform 10 ps grid, so that the simulator's step sizes weigh neither the crossings nor the fit
    t = np.arange(start, end, 10e-12)
    v = np.interp(t, time, out)
    step = reference - v[0]
    if abs(step) < least_step:
        return None
    error = (reference - v) / step
    ten = t[np.nonzero(error <= 0.9)[0][0]]
    ninety = t[np.nonzero(error <= 0.1)[0][0]]
    slew_time = ninety - start
    slew_rate = 0.8 * abs(step) / (ninety - ten)

    # fit ln|error| on the tail, between 30 mV and four times the band
    absolute = np.abs(reference - v)
    tail = (t > ninety) & (absolute < 0.03) & (absolute > 4 * band)
    if tail.sum() < 5:
        raise ValueError(f"read at {start * 1e9:.1f} ns has too few points on its settling tail")
    slope = np.polyfit(t[tail], np.log(absolute[tail]), 1)[0]
    if slope >= 0:
        raise ValueError(f"read at {start * 1e9:.1f} ns does not decay")
    return slew_time, slew_rate, -1 / slope


def analyse(time, copies, references, band=0.5e-3, average=10e-9, least_step=0.2):
    """Worst settle time, slew time, slew rate and time constant over the reads of the first copy.

    references holds, for each read of the first copy, the (copy, read) whose final value is its long-reset value.
    """
    # find the reads of every copy
    windows = [reads(time, clock) for out, clock in copies]
    out = copies[0][0]
    if len(windows[0]) != len(references):
        raise ValueError(f"found {len(windows[0])} reads, expected {len(references)}")
    # hold each read of the first copy to its reference
    settle, slew, rate, tau = [], [], [], []
    for number, (window, (copy, source)) in enumerate(zip(windows[0], references), start=1):
        if not 0 <= copy < len(copies) or not 1 <= source <= len(windows[copy]):
            raise ValueError(f"reference read {copy}:{source} does not exist")
        reference = final_value(time, copies[copy][0], windows[copy][source - 1], average)
        settle.append(settle_time(time, out, window, reference, band))
        steps = step_figures(time, out, window, reference, band, least_step)
        log(f"read {number} at {window[0] * 1e9:.1f} ns, reference {reference:.5f} V from {copy}:{source}, "
            f"settles in {settle[-1] * 1e9:.2f} ns")
        if steps:
            slew.append(steps[0])
            rate.append(steps[1])
            tau.append(steps[2])
    if not tau:
        raise ValueError("no read has a step large enough to fit")
    return {"settle_ns": max(settle) * 1e9, "slew_ns": max(slew) * 1e9,
            "slew_v_per_us": min(rate) * 1e-6, "tau_ns": max(tau) * 1e9}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("data", nargs="?", help="wrdata file (default: readout.txt in $SIGNOFF_DIR)")
    parser.add_argument("--references", default="0:1,0:2,1:3,2:4",
                        help="for each read of the first copy, copy:read of its long-reset value")
    parser.add_argument("--band", type=float, default=0.5e-3, help="settling band in volts")
    args = parser.parse_args(argv)

    # locate the data written by the deck
    if args.data:
        path = Path(args.data)
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SystemExit("settle: no data file given and SIGNOFF_DIR is not set")
        path = Path(folder) / "readout.txt"
    log(f"reading {path}")
    references = [tuple(int(number) for number in item.split(":")) for item in args.references.split(",")]
    if any(len(item) != 2 for item in references):
        raise SystemExit(f"settle: bad references {args.references}")
    figures = analyse(*load(path), references, band=args.band)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
