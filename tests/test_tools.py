# Build and report helper tests

import os

import pytest

import bench_times
import small_cap
from waves import MeasureError, read_wrdata

ARRAY = """** sch_path: sampling_array.sch
**.subckt sampling_array vin vc aout
*+ rbus
x_cell15 top bottom15 wr15 rd15 rd15_n vc rbus vss sampling_cell
x_cell16 top bottom16 wr16 rd16 rd16_n vc rbus vss sampling_cell
**.ends

.subckt sampling_cell top bottom wr rd rd_n vc rbus vss
XC top bottom sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
"""


def test_small_cap_shrinks_cell_16_alone():
    text = small_cap.shrink(ARRAY)
    assert ".subckt sampling_array_small vin vc aout" in text
    assert "+ rbus" in text
    assert "x_cell16 top bottom16 wr16 rd16 rd16_n vc rbus vss sampling_cell_small" in text
    assert "x_cell15 top bottom15 wr15 rd15 rd15_n vc rbus vss sampling_cell\n" in text
    assert ".subckt sampling_cell_small top bottom wr rd rd_n vc rbus vss\nXC top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=5" in text
    assert "XC top bottom sky130_fd_pr__cap_mim_m3_1 W=5 L=5" in text


def test_small_cap_without_the_cell_fails():
    with pytest.raises(SystemExit):
        small_cap.shrink(ARRAY.replace("x_cell16", "x_cell17"))


def test_bench_times_add_up(tmp_path):
    for corner, seconds in (("tt", 1.5), ("ss_m40", 2.0)):
        folder = tmp_path / "holdbank-ci" / "spec" / "readout" / corner
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* deck\n")
        (folder / "run.log").write_text("x = 1\n")
        os.utime(folder / "run.sp", (1000.0, 1000.0))
        os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))
    times = bench_times.bench_times([tmp_path / "holdbank-ci"])
    assert times["holdbank-ci", "readout"] == [3.5, 2]


def test_bench_times_need_the_deck(tmp_path):
    folder = tmp_path / "holdbank-ci" / "spec" / "readout" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("x = 1\n")
    with pytest.raises(SystemExit):
        bench_times.bench_times([tmp_path / "holdbank-ci"])


def test_wrdata_names_are_shortened(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(out) v(xdut.x_amp.rst)\n0 0.6 1.8\n1e-9 0.7 0\n")
    waves = read_wrdata(path)
    assert list(waves) == ["time", "out", "rst"]
    assert waves["rst"][1] == 0
    with pytest.raises(MeasureError):
        waves["rd_clk"]
