# lock bench edge measurement tests

from pathlib import Path

import numpy as np
import pytest

import lock_edges

VDD = 1.8
NS = 1e-9
RAMP = 50e-12


class Signals:
    """Logic waveforms from lists of transitions, rendered with 50 ps ramps on one time grid."""

    def __init__(self):
        self.edges = {}

    def add(self, name, instant, level):
        self.edges.setdefault(name, []).append((instant, level))

    def pulse(self, name, rise, fall):
        self.add(name, rise, VDD)
        self.add(name, fall, 0.0)

    def render(self, stop):
        curves = {}
        for name, edges in self.edges.items():
            times, values, level = [0.0], [0.0], 0.0
            for instant, new in sorted(edges):
                times += [instant - RAMP / 2, instant + RAMP / 2]
                values += [level, new]
                level = new
            times.append(stop)
            values.append(level)
            curves[name] = (np.array(times), np.array(values))
        grid = np.unique(np.concatenate([times for times, _ in curves.values()]))
        waves = {"time": grid}
        for name, (times, values) in curves.items():
            waves[name] = np.interp(grid, times, values)
        return waves


def scenario(rate_after_drop=1.015, rate_after_gap=0.99, rate_after_early=1.005, decisions=(True, False, False, True),
             fixed_early_from=7, early_ref=6 * NS, ref_delay=1.2 * NS, rate_on_early=None):
    signals = Signals()
    signals.pulse("enable", 40 * NS, 20e-6)
    signals.add("ref", 1 * NS, VDD)
    signals.add("fref", 1 * NS, VDD)
    starts = [60 * NS + 50 * NS * k for k in range(28)] + [11310 * NS]
    for k, start in enumerate(starts):
        if k < 5:
            period = 1.05 * NS
        elif k == 25:
            period = NS / rate_after_drop
        elif k == 26 and rate_on_early:
            period = NS / rate_on_early
        elif k == 27:
            period = NS / rate_after_early
        elif k == 28:
            period = NS / rate_after_gap
        else:
            period = (1 + 0.05 * 0.5 ** (k - 5)) * NS
        error = 40e-12 + 400e-12 * 0.6 ** (k - 5) if 5 <= k < 24 else 0.0
        if k == 26:
            error = early_ref
        t1 = start + 5 * NS
        t16 = t1 + 15 * period
        signals.pulse("wr1", start + 0.5 * NS, t1)
        signals.pulse("wr16", start + 1.5 * NS, t16)
        signals.pulse("tap", start + 1.5 * NS, t16)
        if k != 24:
            # ref falls one lead element after a_ref rises
            signals.pulse("a_ref", t16 - error - ref_delay, t16 - error - ref_delay + 4 * NS)
            signals.add("ref", t16 - error, 0.0)
            signals.add("ref", t16 - error + 4 * NS, VDD)
        if 1 <= k <= 4 and decisions[k - 1]:
            signals.pulse("early", start + 20.5 * NS, start + 30 * NS)
        if k == 20:
            signals.add("lock_done", start + 24 * NS, VDD)
    # trim pins follow the search, one code per pair, changing on the falling edge of a_ref
    tested, found = lock_edges.search_codes(decisions)
    for k, code in enumerate(tested + [found]):
        for bit in range(4):
            signals.add(f"trim{bit}", 60 * NS + 50 * NS * k + 24.5 * NS, VDD if code >> bit & 1 else 0.0)

    # fixed-bias reference, every code held for two pairs, ref between codes fixed_early_from - 1 and it
    for k in range(32):
        code = k // 2
        start = 60 * NS + 50 * NS * k
        t1 = start + 5 * NS
        signals.pulse("fwr1", start + 0.5 * NS, t1)
        signals.pulse("fwr16", start + 1.5 * NS, t1 + 15 * (1.3 - 0.04 * code) * NS)
        ref = t1 + 15 * (1.3 - 0.04 * (fixed_early_from - 0.5)) * NS
        signals.add("fref", ref, 0.0)
        signals.add("fref", ref + 4 * NS, VDD)
    for name in ("early", "lock_done"):
        signals.add(name, 1 * NS, 0.0)
    return signals.render(11400 * NS)


def write_waves(folder, waves):
    names = ["time"] + [name for name in waves if name != "time"]
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    rows = np.column_stack([waves[name] for name in names])
    path = Path(folder) / lock_edges.WAVES
    np.savetxt(path, rows, header=header, comments="", fmt="%.12e")
    return path


def test_crossings_find_each_direction():
    print("crossings: rising and falling edges of one pulse")
    time = np.array([0, 1, 2, 3, 4.0])
    value = np.array([0, 0, 1.8, 1.8, 0])
    assert lock_edges.crossings(time, value, 0.9, True) == pytest.approx([1.5])
    assert lock_edges.crossings(time, value, 0.9, False) == pytest.approx([3.5])


def test_rate_is_fifteen_over_span():
    print("rate: 15 intervals of 1 ns and of 1.02 ns")
    assert lock_edges.rate_ghz(0.0, 15e-9) == pytest.approx(1.0)
    assert lock_edges.rate_ghz(0.0, 15.3e-9) == pytest.approx(1 / 1.02)


def test_worst_in_both_orders():
    print("worst: farthest from 1 GS/s in either order")
    assert lock_edges.worst([1.01, 0.97, 1.02]) == pytest.approx(0.97)
    assert lock_edges.worst([1.02, 0.97, 1.01]) == pytest.approx(0.97)
    assert lock_edges.worst([0.99, 1.03]) == pytest.approx(1.03)
    assert lock_edges.worst([1.03, 0.99]) == pytest.approx(1.03)


def test_search_codes_keep_bits_that_are_not_early():
    print("search: MSB first, a bit is cleared when early")
    tested, found = lock_edges.search_codes([True, False, False, True])
    assert tested == [8, 4, 6, 7]
    assert found == 6
    tested, found = lock_edges.search_codes([False, False, False, False])
    assert found == 15


def test_whole_bench(tmp_path):
    print("bench: synthetic lock with a drop and a gap")
    write_waves(tmp_path, scenario())
    figures = lock_edges.measure(lock_edges.read_waves(tmp_path / lock_edges.WAVES), VDD)
    assert figures["fs_locked_ghz"] == pytest.approx(1 / (1 + 0.05 * 0.5 ** 18), rel=1e-4)
    assert figures["fs_after_drop_ghz"] == pytest.approx(1.015, rel=1e-4)
    assert figures["fs_after_gap_ghz"] == pytest.approx(0.99, rel=1e-4)
    assert figures["fs_ghz"] == pytest.approx(1.015, rel=1e-4)
    assert figures["lock_time_us"] == pytest.approx(1.084 - 0.040, abs=1e-3)
    assert figures["fs_after_early_ref_ghz"] == pytest.approx(1.005, rel=1e-4)
    assert figures["search_ref_delay_ns"] == pytest.approx(1.2, abs=0.01)
    assert figures["trim_code"] == 6
    assert figures["servo_gain"] == pytest.approx(0.4, abs=0.01)
    assert figures["lock_error_ps"] == pytest.approx(40 + 400 * 0.6 ** 18, abs=0.5)
    assert "search_mismatches" not in figures


def test_early_ref_is_the_worst(tmp_path):
    print("bench: the pair after the early ref is the worst, in both orders with the drop")
    write_waves(tmp_path, scenario(rate_after_drop=1.01, rate_after_early=0.98))
    figures = lock_edges.measure(lock_edges.read_waves(tmp_path / lock_edges.WAVES), VDD)
    assert figures["fs_ghz"] == pytest.approx(0.98, rel=1e-4)
    write_waves(tmp_path, scenario(rate_after_drop=0.98, rate_after_early=1.01))
    figures = lock_edges.measure(lock_edges.read_waves(tmp_path / lock_edges.WAVES), VDD)
    assert figures["fs_ghz"] == pytest.approx(0.98, rel=1e-4)
    assert figures["fs_after_early_ref_ghz"] == pytest.approx(1.01, rel=1e-4)


def test_early_pair_is_left_out_of_the_lock_time(tmp_path):
    print("bench: a bad rate on the early pair itself does not restart the lock time")
    write_waves(tmp_path, scenario(rate_on_early=1.03))
    figures = lock_edges.measure(lock_edges.read_waves(tmp_path / lock_edges.WAVES), VDD)
    assert figures["lock_time_us"] == pytest.approx(1.084 - 0.040, abs=1e-3)
    assert figures["fs_ghz"] == pytest.approx(1.015, rel=1e-4)


def test_missing_early_ref_fails(tmp_path):
    print("input: no pair with an early ref")
    write_waves(tmp_path, scenario(early_ref=0.0))
    assert lock_edges.main(["lock_edges.py", str(tmp_path)]) != 0


def test_ref_on_the_wrong_edge_fails(tmp_path):
    print("input: ref with the sense of the buffered a_ref, rising")
    waves = scenario()
    waves["ref"] = VDD - waves["ref"]
    write_waves(tmp_path, waves)
    assert lock_edges.main(["lock_edges.py", str(tmp_path)]) != 0


def test_search_against_reference(tmp_path):
    print("search bench: the reference agrees with every decision")
    write_waves(tmp_path, scenario())
    figures = lock_edges.measure_search(lock_edges.read_waves(tmp_path / lock_edges.WAVES), VDD)
    assert figures["trim_code"] == 6
    assert figures["fixed_code"] == 6
    assert figures["search_mismatches"] == 0
    assert figures["period_code0_ps"] == pytest.approx(1300, rel=1e-4)
    assert figures["trim_lsb_pct"] == pytest.approx(40 / (1300 - 15 * 40) * 100, rel=1e-3)


def test_worst_case_swapped(tmp_path):
    print("bench: drop and gap errors swapped")
    write_waves(tmp_path, scenario(rate_after_drop=0.99, rate_after_gap=1.015))
    figures = lock_edges.measure(lock_edges.read_waves(tmp_path / lock_edges.WAVES), VDD)
    assert figures["fs_ghz"] == pytest.approx(1.015, rel=1e-4)
    assert figures["fs_after_drop_ghz"] == pytest.approx(0.99, rel=1e-4)


def test_lock_time_restarts_after_a_bad_pair(tmp_path):
    print("bench: a bad pair after the drop restarts the lock time")
    write_waves(tmp_path, scenario(rate_after_drop=1.03))
    figures = lock_edges.measure(lock_edges.read_waves(tmp_path / lock_edges.WAVES), VDD)
    settled = (60 + 50 * 27 + 5) * NS + 15 * NS / 1.005
    assert figures["lock_time_us"] == pytest.approx((settled - 40 * NS) * 1e6, abs=1e-3)


def test_mismatch_counted(tmp_path):
    print("bench: the reference calls code 6 early, the search did not")
    write_waves(tmp_path, scenario(fixed_early_from=6))
    figures = lock_edges.measure_search(lock_edges.read_waves(tmp_path / lock_edges.WAVES), VDD)
    assert figures["search_mismatches"] == 1
    assert figures["fixed_code"] == 5


def test_missing_file_fails(tmp_path):
    print("input: missing file")
    with pytest.raises(lock_edges.WaveError):
        lock_edges.read_waves(tmp_path / "absent.txt")
    assert lock_edges.main(["lock_edges.py", str(tmp_path)]) != 0


def test_garbled_file_fails(tmp_path):
    print("input: garbled number and short row")
    path = tmp_path / lock_edges.WAVES
    path.write_text("time v(wr1)\n0 0\n1e-9 abc\n2e-9 1.8\n")
    with pytest.raises(lock_edges.WaveError):
        lock_edges.read_waves(path)
    path.write_text("time v(wr1)\n0 0\n1e-9\n2e-9 1.8\n")
    with pytest.raises(lock_edges.WaveError):
        lock_edges.read_waves(path)
    assert lock_edges.main(["lock_edges.py", str(tmp_path)]) != 0


def test_missing_column_fails(tmp_path):
    print("input: no early column")
    waves = scenario()
    del waves["early"]
    write_waves(tmp_path, waves)
    assert lock_edges.main(["lock_edges.py", str(tmp_path)]) != 0


def test_search_without_reference_fails(tmp_path):
    print("input: search bench without the reference chain's columns")
    waves = scenario()
    del waves["fref"]
    write_waves(tmp_path, waves)
    assert lock_edges.main(["lock_edges.py", "--search", str(tmp_path)]) != 0
    assert lock_edges.main(["lock_edges.py", str(tmp_path)]) == 0
