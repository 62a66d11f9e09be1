#!/usr/bin/env python3
# lock bench edge measurements

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from waves import crossings  # noqa: E402

WAVES = "lock_waves.txt"
SERVO_FIRST_PAIR = 5
TOLERANCE = 0.02
MIN_GAIN_ERROR = 50e-12
GAP = 1e-6
EARLY_REF = 2e-9


class WaveError(Exception):
    pass


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, keyed by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path}: too short")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: {len(names)} names but rows of another length")
    if not np.all(np.diff(data[:, 0]) >= 0):
        raise WaveError(f"{path}: time is not monotonic")
    waves = {}
    for k, name in enumerate(names):
        key = name[2:-1] if name.startswith(("v(", "i(")) else name
        waves[key] = data[:, k]
    waves["time"] = data[:, 0]
    return waves


def value_at(time, value, instant):
    return float(np.interp(instant, time, value))


def pairs_of(first_falls, last_falls, window=30e-9):
    """Match each falling edge of line 1 with the next falling edge of line 16."""
    pairs = []
    for t1 in first_falls:
        later = last_falls[(last_falls > t1) & (last_falls < t1 + window)]
        if len(later):
            pairs.append((t1, later[0]))
    return pairs


def rate_ghz(t1, t16):
    return 15 / ((t16 - t1) * 1e9)


def worst(rates):
    """The rate farthest from 1 GS/s."""
    return max(rates, key=lambda rate: abs(rate - 1.0))


def lock_time(start, pair_times, rates, done):
    """Time from start until every later rate is within tolerance, or until done if later."""
    settled = None
    for instant, rate in zip(pair_times, rates):
        if abs(rate - 1.0) <= TOLERANCE:
            if settled is None:
                settled = instant
        else:
            settled = None
    if settled is None:
        raise WaveError("the rate never settles within 2%")
    return max(settled, done) - start


def search_codes(decisions):
    """Codes tested and the code found by the sequencer's search, MSB first, bit kept while not early."""
    code, tested = 0, []
    for bit, early in zip((8, 4, 2, 1), decisions):
        tested.append(code + bit)
        if not early:
            code += bit
    return tested, code


def pin_code(waves, half, instant):
    """Trim code on the four trim pins at one instant."""
    return sum(int(value_at(waves["time"], waves[f"trim{bit}"], instant) > half) << bit for bit in range(4))


def servo_gain(errors):
    """Median of 1 - e(n+1)/e(n) over pairs whose error is large enough to read.

    Errors are taken about the mean of the last three, because the detector's static offset
    is where the loop settles and not zero.
    """
    if len(errors) < 5:
        return None
    final = float(np.mean(errors[-3:]))
    errors = [error - final for error in errors]
    ratios = [1 - after / before for before, after in zip(errors[:-1], errors[1:]) if abs(before) >= MIN_GAIN_ERROR]
    if not ratios:
        return None
    return float(np.median(ratios))


def require(waves, names):
    for name in names:
        if name not in waves:
            raise WaveError(f"no column {name}")


def enable_and_done(waves, half):
    """Rise of enable and first rise of lock_done."""
    time = waves["time"]
    enable = crossings(time, waves["enable"], half, True)
    done = crossings(time, waves["lock_done"], half, True)
    if len(enable) != 1 or len(done) < 1:
        raise WaveError("enable or lock_done edge missing")
    return enable[0], done[0]


def measure(waves, vdd):
    """Rate, lock time and servo figures of the servo channel."""
    time = waves["time"]
    half = vdd / 2
    require(waves, ("enable", "a_ref", "wr1", "wr16", "tap", "ref", "early", "lock_done",
                    "trim0", "trim1", "trim2", "trim3"))
    start, done = enable_and_done(waves, half)

    # every servo pair's rate
    # ref is the A_ref lead element's output, so its falling edge is the reference edge.
    pairs = pairs_of(crossings(time, waves["wr1"], half, False), crossings(time, waves["wr16"], half, False))
    pairs = [pair for pair in pairs if pair[0] > start]
    ref_falls = crossings(time, waves["ref"], half, False)
    tap_falls = crossings(time, waves["tap"], half, False)
    if len(pairs) < 8:
        raise WaveError(f"only {len(pairs)} pairs after enable")
    rates = [rate_ghz(t1, t16) for t1, t16 in pairs]
    ends = [t16 for _, t16 in pairs]
    refs = [ref_falls[(ref_falls > t1) & (ref_falls < t1 + 30e-9)] for t1, _ in pairs]
    has_ref = [bool(len(ref)) for ref in refs]

    # locked, after the dropped a_ref, after the gap
    dropped = [k for k, present in enumerate(has_ref) if not present and pairs[k][0] > done]
    if len(dropped) != 1 or dropped[0] + 1 >= len(pairs) or dropped[0] < 1:
        raise WaveError(f"expected one dropped a_ref after lock_done with pairs around it, found {len(dropped)}")
    drop = dropped[0]
    gaps = [k for k in range(1, len(pairs)) if pairs[k][0] - pairs[k - 1][0] > GAP]
    if len(gaps) != 1:
        raise WaveError(f"expected one idle gap, found {len(gaps)}")
    locked, after_drop, after_gap = rates[drop - 1], rates[drop + 1], rates[gaps[0]]

    # pair whose ref came so early that its pulse ran alone into the bound
    early = [k for k, (t1, t16) in enumerate(pairs) if k > drop and has_ref[k] and t16 - refs[k][0] > EARLY_REF]
    if len(early) != 1 or early[0] + 1 >= len(pairs) or early[0] + 1 in gaps:
        raise WaveError(f"expected one early ref after the drop with a pair after it, found {len(early)}")
    after_early = rates[early[0] + 1]

    # leave the early pair's own burst out of the lock time
    # Its ref lead element fires in the middle of the burst and pulls the bias line, so that burst is
    # not a capture that the host may make.
    kept_ends = [end for k, end in enumerate(ends) if k != early[0]]
    kept_rates = [rate for k, rate in enumerate(rates) if k != early[0]]

    # servo error per pair after the handover
    errors = []
    for (t1, t16), ref in zip(pairs[SERVO_FIRST_PAIR:drop], refs[SERVO_FIRST_PAIR:drop]):
        tap = tap_falls[(tap_falls > t1 - 1e-9) & (tap_falls < t1 + 30e-9)]
        if len(ref) and len(tap):
            errors.append(tap[0] - ref[0])

    # ref must reach the detector well before the sequencer reads early on the fall of a_ref
    aref_rises = crossings(time, waves["a_ref"], half, True)
    aref_rises = aref_rises[aref_rises > start][:SERVO_FIRST_PAIR]
    aref_falls = crossings(time, waves["a_ref"], half, False)
    if len(aref_rises) < SERVO_FIRST_PAIR:
        raise WaveError("search pairs missing")
    delays = []
    for rise in aref_rises:
        ref = ref_falls[(ref_falls > rise) & (ref_falls < rise + 10e-9)]
        fall = aref_falls[aref_falls > rise]
        if not len(ref) or not len(fall) or ref[0] > fall[0]:
            raise WaveError(f"ref did not fall while a_ref was high, a_ref rising at {rise * 1e9:.1f} ns")
        delays.append(ref[0] - rise)

    return {
        "fs_ghz": worst([locked, after_drop, after_gap, after_early]),
        "fs_locked_ghz": locked,
        "fs_after_drop_ghz": after_drop,
        "fs_after_gap_ghz": after_gap,
        "fs_after_early_ref_ghz": after_early,
        "search_ref_delay_ns": max(delays) * 1e9,
        "lock_time_us": lock_time(start, kept_ends, kept_rates, done) * 1e6,
        "trim_code": pin_code(waves, half, done),
        "servo_gain": servo_gain(errors),
        "lock_error_ps": float(errors[-1] * 1e12) if errors else None,
    }


def measure_search(waves, vdd):
    """Search decisions of the servo channel against a fixed-bias reference chain held at every code."""
    time = waves["time"]
    half = vdd / 2
    require(waves, ("enable", "a_ref", "early", "lock_done", "trim0", "trim1", "trim2", "trim3",
                    "fwr1", "fwr16", "fref"))
    start, done = enable_and_done(waves, half)

    # search decisions, read as the sequencer does on each falling edge of a_ref,
    # each with the code on the trim pins while its pair ran
    ref_falls = crossings(time, waves["a_ref"], half, False)
    ref_falls = ref_falls[ref_falls > start]
    if len(ref_falls) < SERVO_FIRST_PAIR:
        raise WaveError("search pairs missing")
    decisions = [value_at(time, waves["early"], instant) > half for instant in ref_falls[1:SERVO_FIRST_PAIR]]
    tested = [pin_code(waves, half, instant - 10e-9) for instant in ref_falls[1:SERVO_FIRST_PAIR]]
    found = pin_code(waves, half, done)

    # fixed-bias reference, second pair of every code, early when tap falls before ref falls
    fixed_pairs = pairs_of(crossings(time, waves["fwr1"], half, False), crossings(time, waves["fwr16"], half, False))
    fixed_refs = crossings(time, waves["fref"], half, False)
    if len(fixed_pairs) < 32:
        raise WaveError(f"only {len(fixed_pairs)} fixed-bias reference pairs")
    early_fixed, periods = [], []
    for code in range(16):
        t1, t16 = fixed_pairs[2 * code + 1]
        ref = fixed_refs[(fixed_refs > t1) & (fixed_refs < t1 + 30e-9)]
        if not len(ref):
            raise WaveError(f"no fixed-bias ref edge for code {code}")
        early_fixed.append(bool(t16 < ref[0]))
        periods.append((t16 - t1) / 15)
    periods = np.array(periods)
    code = 0
    for bit in (8, 4, 2, 1):
        if not early_fixed[code + bit]:
            code += bit
    steps = np.abs(np.diff(periods)) / periods[1:]
    lsb_found = max(steps[max(found - 1, 0)], steps[min(found, 14)])

    return {
        "search_mismatches": sum(int(early != early_fixed[code]) for code, early in zip(tested, decisions)),
        "trim_code": found,
        "fixed_code": code,
        "trim_lsb_pct": float(steps.max() * 100),
        "trim_lsb_found_pct": float(lsb_found * 100),
        "period_code0_ps": float(periods[0] * 1e12),
        "period_code15_ps": float(periods[15] * 1e12),
    }


def report(figures):
    """Print each figure as name = value, and say which could not be measured."""
    for name, value in figures.items():
        if value is None:
            print(f"lock_edges: {name} not measurable", file=sys.stderr)
        else:
            print(f"{name} = {value:.6g}")


def main(argv):
    search = "--search" in argv[1:]
    paths = [arg for arg in argv[1:] if arg != "--search"]
    folder = Path(paths[0]) if paths else Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"reading {folder / WAVES} at vdd {vdd}", file=sys.stderr)
    try:
        figures = (measure_search if search else measure)(read_waves(folder / WAVES), vdd)
    except WaveError as error:
        print(f"lock_edges: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
