# settling script tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import settle  # noqa: E402

STEP = 10e-12
VB = 0.6
TAU = 5e-9


def synthetic(finals, taus, offsets=None, period=100e-9, high=20e-9):
    """rd_clk with one read per final value, and out settling exponentially from vb to each final."""
    offsets = offsets or [0.0] * len(finals)
    time = np.arange(0, period * len(finals) + high, STEP)
    clock = np.full_like(time, 1.8)
    out = np.full_like(time, VB)
    for index, (final, tau, offset) in enumerate(zip(finals, taus, offsets)):
        fall = index * period + high
        rise = (index + 1) * period
        window = (time >= fall) & (time < rise)
        clock[window] = 0.0
        elapsed = time[window] - fall
        out[window] = final + offset + (VB - final - offset) * np.exp(-elapsed / tau)
    return time, out, clock


def write(path, time, *pairs):
    columns = []
    for out, clock in pairs:
        columns += [time, out, time, clock]
    np.savetxt(path, np.column_stack(columns))


def test_known_settle_time():
    print("checking one exponential read against tau ln(step / band)")
    time, out, clock = synthetic([1.2], [TAU])
    figures = settle.analyse(time, [(out, clock)], [(0, 1)])
    expected = TAU * math.log(0.6 / 0.5e-3) * 1e9
    assert figures["settle_ns"] == pytest.approx(expected, rel=0.02)
    assert figures["tau_ns"] == pytest.approx(TAU * 1e9, rel=0.02)
    assert figures["slew_ns"] == pytest.approx(TAU * math.log(10) * 1e9, rel=0.02)


def test_falling_step_is_measured_too():
    print("checking a read that falls below vb")
    time, out, clock = synthetic([0.3], [TAU])
    figures = settle.analyse(time, [(out, clock)], [(0, 1)])
    assert figures["settle_ns"] == pytest.approx(TAU * math.log(0.3 / 0.5e-3) * 1e9, rel=0.02)


def test_worst_read_wins_in_either_order():
    print("checking that the slower read sets the figure whichever comes first")
    slow = TAU * math.log(0.6 / 0.5e-3) * 1e9 * 1.5
    for taus in ([TAU, 1.5 * TAU], [1.5 * TAU, TAU]):
        time, out, clock = synthetic([1.2, 1.2], taus)
        figures = settle.analyse(time, [(out, clock)], [(0, 1), (0, 2)])
        assert figures["settle_ns"] == pytest.approx(slow, rel=0.02)
        assert figures["tau_ns"] == pytest.approx(1.5 * TAU * 1e9, rel=0.02)


def test_reference_comes_from_the_named_copy():
    print("checking that a read ending 1 mV off its reference copy never settles")
    time, out, clock = synthetic([1.2, 1.2], [TAU, TAU], offsets=[0.0, 1e-3])
    _, reference, _ = synthetic([1.2, 1.2], [TAU, TAU])
    copies = [(out, clock), (reference, clock)]
    figures = settle.analyse(time, copies, [(0, 1), (1, 2)])
    assert figures["settle_ns"] == pytest.approx(80.0, rel=0.01)
    figures = settle.analyse(time, copies, [(0, 1), (0, 2)])
    assert figures["settle_ns"] < 40
    copies = [(reference, clock), (out, clock)]
    figures = settle.analyse(time, copies, [(0, 1), (1, 2)])
    assert figures["settle_ns"] == pytest.approx(80.0, rel=0.01)


def test_wrong_number_of_reads_fails():
    print("checking that a missing read is an error")
    time, out, clock = synthetic([1.2], [TAU])
    with pytest.raises(ValueError):
        settle.analyse(time, [(out, clock)], [(0, 1), (0, 1)])
    with pytest.raises(ValueError):
        settle.analyse(time, [(out, clock)], [(1, 1)])


def test_missing_file_fails(tmp_path):
    print("checking that a missing data file fails")
    with pytest.raises(OSError):
        settle.main([str(tmp_path / "absent.txt")])


def test_garbled_file_fails(tmp_path):
    print("checking that a garbled data file fails")
    path = tmp_path / "readout.txt"
    path.write_text("time out\n1 2 3\nnot numbers here\n")
    with pytest.raises(ValueError):
        settle.main([str(path)])


def test_three_columns_fail(tmp_path):
    print("checking that a file without rd_clk fails")
    time, out, clock = synthetic([1.2], [TAU])
    path = tmp_path / "readout.txt"
    np.savetxt(path, np.column_stack([time, out, time]))
    with pytest.raises(ValueError):
        settle.main([str(path)])


def test_command_line_prints_figures(tmp_path, capsys):
    print("checking the printed figures of a whole file")
    time, out, clock = synthetic([0.6 + 1e-4, 1.2, 0.6 + 1e-4, 1.2], [TAU] * 4)
    path = tmp_path / "readout.txt"
    write(path, time, (out, clock), (out, clock), (out, clock))
    settle.main([str(path)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["settle_ns"]) == pytest.approx(TAU * math.log(0.6 / 0.5e-3) * 1e9, rel=0.02)
    assert set(lines) == {"settle_ns", "slew_ns", "slew_v_per_us", "tau_ns"}


def test_figures_do_not_follow_the_step_sizes():
    print("checking that 1 ns steps on the settling tail give the figures of 10 ps steps")
    time, out, clock = synthetic([1.2], [TAU])
    dense = settle.analyse(time, [(out, clock)], [(0, 1)])
    # every point within 3 ns of a clock edge, every hundredth point elsewhere, as a simulator steps
    near_edge = (np.abs(time - 20e-9) < 3e-9) | (np.abs(time - 100e-9) < 3e-9)
    keep = near_edge | (np.arange(len(time)) % 100 == 0)
    sparse = settle.analyse(time[keep], [(out[keep], clock[keep])], [(0, 1)])
    for name in ("settle_ns", "tau_ns", "slew_ns"):
        assert sparse[name] == pytest.approx(dense[name], rel=0.02)
