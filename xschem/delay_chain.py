#!/usr/bin/env python3
# write delay chain leaf

from pathlib import Path

from sheet import Sheet, mos

HERE = Path(__file__).parent
ELEMENTS = 16

# starving device, at least 6 um2 and gm/I at most 5 per volt
STARVE_W, STARVE_L = 2, 3
DIODE_UNITS = 9

# lead elements, every device LEAD_SCALE times an element's width, driving as many write-line loads
LEAD_SCALE = 4

# trim and control currents, as mirrors of the 10 uA master diode (nfet 2/1)
BASE_W = 3.8
LSB_W, LSB_L = 0.47, 2
VCTRL_OUT_UNITS = 4
VCTRL_RES_L = 215

sheet = Sheet("delay_chain", "delay_chain.py")

# ports
sheet.port("a_in", "in")
sheet.port("a_ref", "in")
sheet.port("wr_en", "in")
sheet.port("vctrl", "in")
for bit in range(4):
    sheet.port(f"trim{bit}", "in")
sheet.port("nbias", "in")
sheet.port("vc", "in")
for i in range(1, ELEMENTS + 1):
    sheet.port(f"wr{i}", "out")
sheet.port("tap", "out")
sheet.port("ref", "out")
sheet.port("vdd", "inout")
sheet.port("vss", "inout")


def nmos(name, d, g, s, w, l=0.15, kind="nfet_01v8", nf=1, note=""):
    sheet.place(*mos(kind, name, d, g, s, "vss", w, l, nf), note=note)


def pmos(name, d, g, s, w, l=0.15, kind="pfet_01v8", nf=1, note=""):
    sheet.place(*mos(kind, name, d, g, s, "vdd", w, l, nf), note=note)


def inverter(name, a, y, wn=0.84, wp=1.68, note=""):
    nmos(f"MN_{name}", y, a, "vss", wn, note=note)
    pmos(f"MP_{name}", y, a, "vdd", wp)


def nand2(name, a, b, y, wn=0.84, wp=0.84, note=""):
    nmos(f"MNA_{name}", y, a, f"{name}_mid", wn, note=note)
    nmos(f"MNB_{name}", f"{name}_mid", b, "vss", wn)
    pmos(f"MPA_{name}", y, a, "vdd", wp)
    pmos(f"MPB_{name}", y, b, "vdd", wp)


def tgate(name, a, b, on, off, wn, wp, note=""):
    nmos(f"MN_{name}", a, on, b, wn, note=note)
    pmos(f"MP_{name}", a, off, b, wp)


def polarity(name, a, invert, y, note=""):
    # Both branches are built and loaded in every instance, and the static input picks one, so the
    # A_in and A_ref paths hold the same devices. The held-on gate stands in for the inverter's delay.
    inverter(f"{name}_pol", invert, f"{name}_pol_b", note=note)
    inverter(f"{name}_neg", a, f"{name}_negative", wn=0.84, wp=1.68)
    tgate(f"{name}_pass", a, f"{name}_positive", "vdd", "vss", 0.64, 0.64)
    tgate(f"{name}_sn", f"{name}_negative", y, invert, f"{name}_pol_b", 0.84, 0.84)
    tgate(f"{name}_sp", f"{name}_positive", y, f"{name}_pol_b", invert, 0.84, 0.84)


def lead_element(name, a, y, note=""):
    scale = LEAD_SCALE
    pmos(f"MPS_{name}", f"x_{name}", "vbp", "vdd", STARVE_W * scale, STARVE_L, kind="pfet_01v8_lvt", nf=2 * scale,
         note=note)
    pmos(f"MPI_{name}", f"s_{name}", a, f"x_{name}", 0.42 * scale, nf=scale)
    nmos(f"MNI_{name}", f"s_{name}", a, "vss", 1.5 * scale, nf=scale)
    nmos(f"MN2_{name}", y, f"s_{name}", "vss", 2 * scale, nf=scale)
    pmos(f"MP2_{name}", y, f"s_{name}", "vdd", 3 * scale, nf=scale)

    # write-switch gates with their source at vc, one per scale unit
    nmos(f"MNW_{name}", "vc", y, "vc", 7 * scale, nf=scale)


def element(index, a, y, note=""):
    # Keep the starving device at the rail, so its gate sees no source swing and the
    # leading edge of all 16 lines does not kick vbp.
    pmos(f"MPS{index}", f"x{index}", "vbp", "vdd", STARVE_W, STARVE_L, kind="pfet_01v8_lvt", nf=2,
         note="starving 2/3 LVT in two fingers, 6 um2; LVT keeps vbp up at ss_m40" if index == 1 else note)
    pmos(f"MPI{index}", f"s{index}", a, f"x{index}", 0.42, note="minimum, small charge shared from x" if index == 1 else "")
    nmos(f"MNI{index}", f"s{index}", a, "vss", 1.5)
    nmos(f"MN2_{index}", y, f"s{index}", "vss", 2, note="2/0.15, its gate is most of the starved node" if index == 1 else "")
    pmos(f"MP2_{index}", y, f"s{index}", "vdd", 3)


# turn the rising edge of a_ref into a falling edge through the same gate as a_in
polarity("pin", "a_in", "vss", "ain_p", note="same gates and buffers for a_in and a_ref")
polarity("pref", "a_ref", "vdd", "aref_p")

# gate both with wr_en
nand2("gin", "ain_p", "wr_en", "ain_n")
inverter("bin", "ain_n", "ain_b", wn=1.5, wp=3)
nand2("gref", "aref_p", "wr_en", "aref_n")
inverter("bref", "aref_n", "aref_b", wn=1.5, wp=3)

# lead elements, so every counted element is driven by an element's edge
# ref falls one lead element after a_ref rises, as wr0 does after a_in falls.
lead_element("lin", "ain_b", "wr0", note="lead elements, 4x an element, 4 write-switch gates each")
lead_element("lref", "aref_b", "ref")

# match the loads of wr0 and ref, which also drives the phase detector's inverter and a dummy element
inverter("lsense", "wr0", "lead_sense", wn=0.42, wp=1.26, note="copy of the detector's input inverter")
element(ELEMENTS + 2, "ref", "ref_dummy", note="dummy element on ref, as on wr16")

# sixteen elements and a dummy load element
previous = "wr0"
for i in range(1, ELEMENTS + 1):
    element(i, previous, f"wr{i}")
    previous = f"wr{i}"
element(ELEMENTS + 1, previous, "wr_dummy", note="dummy element loads wr16 like the others")

# tap is write line 16
sheet.place("sky130_fd_pr/res_generic_m1.sym", {"name": "R_tap", "W": 0.5, "L": 1, "model": "res_generic_m1", "mult": 1},
            {"P": "wr16", "M": "tap"}, note="metal link, wr16 to tap")

# starving bias line
for unit in range(DIODE_UNITS):
    pmos(f"MPD{unit}", "vbp", "vbp", "vdd", STARVE_W, STARVE_L, kind="pfet_01v8_lvt", nf=2,
         note="diode 9x the starving device, for bias settling in 30 ns" if unit == 0 else "")

# fixed share of the trim current
nmos("MNB", "vbp", "nbias", "vss", BASE_W, 1, note="base about 19 uA")

# binary trim, unit instances per bit
for bit in range(4):
    nmos(f"MNS{bit}", "vbp", f"trim{bit}", f"trim_src{bit}", 1, note="trim switch" if bit == 0 else "")
    for unit in range(2 ** bit):
        nmos(f"MNT{bit}_{unit}", f"trim_src{bit}", "nbias", "vss", LSB_W, LSB_L,
             note="LSB unit 0.47/2, about 1.2 uA, LSB under 6% of T at code 0" if bit == 0 and unit == 0 else "")

# vctrl to current
# A native device with source degeneration keeps the gain set by the resistor at every corner,
# and vctrl near 0.6 V stays well above its threshold.
nmos("MNV", "pv", "vctrl", "vsrc", 1, 0.5, kind="nfet_03v3_nvt", note="native 1/0.5")
sheet.place("sky130_fd_pr/res_high_po_0p35.sym", {"name": "RV", "L": VCTRL_RES_L, "model": "res_high_po_0p35",
                                                     "mult": 1, "spiceprefix": "X"},
            {"P": "vsrc", "M": "vss", "B": "vss"}, note="about 200 kOhm, sets the servo gain")
pmos("MPV0", "pv", "pv", "vdd", 2, 1, kind="pfet_01v8_lvt")
pmos("MPV1", "nv", "pv", "vdd", 2, 1, kind="pfet_01v8_lvt")
nmos("MNV0", "nv", "nv", "vss", 1, 1)
for unit in range(VCTRL_OUT_UNITS):
    nmos(f"MNV{unit + 1}", "vbp", "nv", "vss", 1, 1, note="4x into vbp" if unit == 0 else "")

# estimated wire load
sheet.column, sheet.row = 0, sheet.row + 1
sheet.text("estimated wire load", -40, 200 * sheet.row - 60, size=0.4)
wires = [("vbp", "20f"), ("ain_b", "3f"), ("aref_b", "3f"), ("wr0", "20f"), ("ref", "20f"), ("nbias", "10f"), ("vctrl", "5f"), ("nv", "3f")]
wires += [(f"wr{i}", "2f") for i in range(1, ELEMENTS + 1)]
for net, value in wires:
    sheet.place("capa.sym", {"name": f"Cw_{net}", "value": value, "m": 1}, {"p": net, "m": "vss"})

sheet.write(HERE / "delay_chain.sch")
