#!/usr/bin/env python3
# Capture bench measurement

import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).parent))
from waves import MeasureError, crossings, read_log_values, read_wrdata, value_at, wrap  # noqa: E402
import lock_edges  # noqa: E402

CELLS = 16
SAMPLE_DELAY = 75e-9        # out is sampled this long after each falling edge of rd_clk
FREQUENCY_SPAN = 0.05       # the fit may move the frequency this far from the written one
AMPLITUDE_TOLERANCE = 0.10  # fitted amplitude against the written one, relative
PHASE_TOLERANCE = 0.3       # fitted phase at cell 1 against the written one, rad


def sample_out(time, out, rd_clk, vdd, delay=SAMPLE_DELAY, first=0):
    """out at delay after 16 falling edges of rd_clk from edge number first; rd_clk must still be low there."""
    falls = crossings(time, rd_clk, vdd / 2, rising=False)
    rises = crossings(time, rd_clk, vdd / 2, rising=True)
    if len(falls) < first + CELLS:
        raise MeasureError(f"rd_clk falls {len(falls)} times, fewer than {first + CELLS}")
    samples = []
    for fall in falls[first:first + CELLS]:
        instant = fall + delay
        later = rises[rises > fall]
        if value_at(time, rd_clk, instant) > vdd / 2 or (len(later) and later[0] <= instant):
            raise MeasureError(f"the sample at {instant * 1e9:.1f} ns falls inside the next reset (rd_clk high)")
        samples.append(value_at(time, out, instant))
    return np.array(samples)


def count_pulses(time, lines, vdd):
    return sum(len(crossings(time, line, vdd / 2, rising=True)) for line in lines)


def smallest_gap(time, rst, lines, vdd):
    """Least time from rst falling to a read line rising; negative when a line rises while rst is high."""
    falls = crossings(time, rst, vdd / 2, rising=False)
    gaps = []
    for line in lines:
        for rise in crossings(time, line, vdd / 2, rising=True):
            if value_at(time, rst, rise) > vdd / 2:
                gaps.append(-1.0)
                continue
            before = falls[falls <= rise]
            if not len(before):
                raise MeasureError("a read line rises before rst has ever fallen")
            gaps.append(rise - before[-1])
    if not gaps:
        raise MeasureError("no read line rises")
    return min(gaps)


def fit_sine(values, cycles_per_cell):
    """Four-parameter fit, A sin(2 pi f (k - 1) + phase) + offset, f held within 5% of the written one."""
    values = np.asarray(values, float)
    if values.shape != (CELLS,) or not np.all(np.isfinite(values)):
        raise MeasureError(f"need {CELLS} finite read values")
    k = np.arange(CELLS)
    # start from the three-parameter fit at the written frequency
    basis = np.column_stack([np.sin(2 * math.pi * cycles_per_cell * k), np.cos(2 * math.pi * cycles_per_cell * k), np.ones(CELLS)])
    (s, c, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    start = [math.hypot(s, c), math.atan2(c, s), offset, cycles_per_cell]

    def residual(p):
        return p[0] * np.sin(2 * math.pi * p[3] * k + p[1]) + p[2] - values

    low = [0, -np.inf, -np.inf, cycles_per_cell * (1 - FREQUENCY_SPAN)]
    high = [np.inf, np.inf, np.inf, cycles_per_cell * (1 + FREQUENCY_SPAN)]
    start[0] = max(start[0], 1e-9)
    found = least_squares(residual, start, bounds=(low, high), x_scale="jac")
    amplitude, phase, offset, frequency = found.x
    return {"amplitude": amplitude, "phase": wrap(phase), "offset": offset, "frequency": frequency,
            "residual_rms": float(np.sqrt(np.mean(found.fun ** 2)))}


def judge_fit(fit, written_amplitude, written_phase):
    """Misses of the written sine's amplitude and phase, which a reversed, inverted or scaled readout shows."""
    misses = []
    amplitude_error = fit["amplitude"] / written_amplitude - 1
    phase_error = wrap(fit["phase"] - written_phase)
    if abs(amplitude_error) > AMPLITUDE_TOLERANCE:
        misses.append(f"fitted amplitude off by {amplitude_error * 100:.1f}%")
    if abs(phase_error) > PHASE_TOLERANCE:
        misses.append(f"fitted phase off by {phase_error:.2f} rad")
    return amplitude_error, phase_error, misses


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD is not set")
    print("capture: reading the lock waveforms", file=sys.stderr)
    try:
        lock = lock_edges.measure(lock_edges.read_waves(folder / lock_edges.WAVES), vdd)
    except lock_edges.WaveError as error:
        raise MeasureError(f"lock: {error}") from None
    print("capture: reading the readout waveforms", file=sys.stderr)
    waves = read_wrdata(folder / "readout.txt")
    logged = read_log_values(folder / "run.log")
    for name in ("t_cell1", "sine_freq", "sine_amp", "sine_phase_rad", "t_lock", "t_capture"):
        if name not in logged or not math.isfinite(logged[name]):
            raise MeasureError(f"run.log has no value {name}")
    time = waves["time"]
    lines = [waves[f"rd{i}"] for i in range(1, CELLS + 1)]

    values = sample_out(time, waves["out"], waves["rd_clk"], vdd)
    pulses = count_pulses(time, lines, vdd)
    gap = smallest_gap(time, waves["rst"], lines, vdd)

    # compare with the written sine at the sampling instant of cell 1
    frequency = logged["sine_freq"]
    written_phase = wrap(2 * math.pi * frequency * logged["t_cell1"] + logged["sine_phase_rad"])
    fit = fit_sine(values, frequency * 1e-9)
    amplitude_error, phase_error, misses = judge_fit(fit, logged["sine_amp"], written_phase)

    lock_edges.report(lock)
    for index, value in enumerate(values, 1):
        print(f"cell{index}_v = {value:.6f}")
    print(f"read_pulses = {pulses}")
    print(f"nonoverlap_ns = {gap * 1e9:.4f}")
    print(f"lock_margin_ns = {(logged['t_capture'] - logged['t_lock']) * 1e9:.3f}")
    print(f"fit_amplitude_error_pct = {amplitude_error * 100:.3f}")
    print(f"fit_phase_error_rad = {phase_error:.4f}")
    problems = list(misses)
    if pulses != CELLS:
        problems.append(f"{pulses} read pulses, not {CELLS}")
    if gap < 1e-9:
        problems.append(f"rst to read line gap of {gap * 1e9:.2f} ns, under 1 ns")
    if logged["t_lock"] >= logged["t_capture"]:
        problems.append("lock_done rose after the capture")
    for problem in problems:
        print(f"capture: {problem}", file=sys.stderr)
    # void the fit on any failed check
    # The function rows judge fit_residual_mv alone, so a wrong order, count or gap must fail it too.
    print(f"fit_raw_residual_mv = {fit['residual_rms'] * 1e3:.4f}")
    print(f"fit_residual_mv = {fit['residual_rms'] * 1e3 if not problems else 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"capture: {error}", file=sys.stderr)
        sys.exit(1)
