#!/usr/bin/env python3
# phase detector and charge pump leaf

from pathlib import Path

from sheet import Sheet, mos

HERE = Path(__file__).parent

# pump and hold capacitors, cap_mim_m3_1 sides in um
HOLD_SIDE = 4
PUMP_SIDE = 4

# pump current units of 0.5/1 nfet, each about 2.5 uA from the 10 uA master diode (nfet 2/1)
PUMP_UNITS = 3

sheet = Sheet("phase_detector", "phase_detector.py")

# ports
for name, direction in [("a_in", "in"), ("tap", "in"), ("ref", "in"), ("cp_en", "in"), ("hold", "in"), ("vb", "in"),
                        ("nbias", "in"), ("early", "out"), ("vctrl", "out"), ("vdd", "inout"), ("vss", "inout")]:
    sheet.port(name, direction)


def nmos(name, d, g, s, w, l=0.15, kind="nfet_01v8", note=""):
    sheet.place(*mos(kind, name, d, g, s, "vss", w, l), note=note)


def pmos(name, d, g, s, w, l=0.15, kind="pfet_01v8", note=""):
    sheet.place(*mos(kind, name, d, g, s, "vdd", w, l), note=note)


def inverter(name, a, y, wn=0.42, wp=0.84, l=0.15, note=""):
    nmos(f"MN_{name}", y, a, "vss", wn, l, note=note)
    pmos(f"MP_{name}", y, a, "vdd", wp, l)


def nand(name, inputs, y, wn=0.84, wp=0.84, note=""):
    below = y
    for k, a in enumerate(inputs):
        above, below = below, ("vss" if k == len(inputs) - 1 else f"{name}_n{k}")
        nmos(f"MN{k}_{name}", above, a, below, wn, note=note if k == 0 else "")
        pmos(f"MP{k}_{name}", y, a, "vdd", wp)


def nor(name, inputs, y, wn=0.42, wp=1.68, note=""):
    below = y
    for k, a in enumerate(inputs):
        above, below = below, ("vdd" if k == len(inputs) - 1 else f"{name}_p{k}")
        pmos(f"MP{k}_{name}", above, a, below, wp, note=note if k == 0 else "")
        nmos(f"MN{k}_{name}", y, a, "vss", wn)


def gate_switch(name, a, b, on, off, wn=0.84, wp=0.84, note=""):
    nmos(f"MN_{name}", a, on, b, wn, note=note)
    pmos(f"MP_{name}", a, off, b, wp)


def mim(name, top, side, note=""):
    sheet.place("sky130_fd_pr/cap_mim_m3_1.sym", {"name": name, "W": side, "L": side, "MF": 1,
                                                     "model": "cap_mim_m3_1", "spiceprefix": "X"},
                {"c0": top, "c1": "vss"}, note=note)


# clear from the leading edge of a_in
# The latches clear four stages after clr, which leaves a window to note an incomplete pair.
inverter("clr0", "a_in", "clr_b")
inverter("clr1", "clr_b", "clr")
inverter("clr2", "clr", "clr_s1")
inverter("clr3", "clr_s1", "clr_s2")
inverter("clr4", "clr_s2", "clr_s3")
inverter("clr5", "clr_s3", "clr_late")

# edge latches, tap falling and ref rising
inverter("tapn", "tap", "tap_n", wn=0.42, wp=1.26, note="strong pull-up, matches ref's path")
nor("tl0", ["clr_late", "tap_qb"], "tap_q")
nor("tl1", ["tap_n", "tap_q"], "tap_qb")
nor("rl0", ["clr_late", "ref_qb"], "ref_q")
nor("rl1", ["ref", "ref_q"], "ref_qb")

# early flag, first of the two latches wins
nand("mx0", ["tap_q", "mutex_b"], "mutex_a", wn=0.42, wp=0.42, note="mutex")
nand("mx1", ["ref_q", "mutex_a"], "mutex_b", wn=0.42, wp=0.42)
inverter("early", "mutex_a", "early")

# end both pump pulses a fixed overlap after the second edge
nand("both", ["tap_q", "ref_q"], "both_b")
inverter("bd1", "both_b", "both_d1")
inverter("bd2", "both_d1", "both_d2")
inverter("bd3", "both_d2", "both_d3")
inverter("bd4", "both_d3", "stop_b")
nand("up", ["ref_q", "stop_b", "cp_en"], "up_b", note="up while ref has come and tap has not")
inverter("upn", "up_b", "up")
nand("dn", ["tap_q", "stop_b", "cp_en"], "dn_b")
inverter("dnn", "dn_b", "dn")

# share onto C_s after a complete pair
inverter("sd1", "stop_b", "share_d1")
inverter("sd2", "share_d1", "share_d2")
inverter("sd3", "share_d2", "share_d3")
nand("share", ["share_d3", "cp_en"], "share_b")
inverter("sharen", "share_b", "share")

# note an incomplete pair at clr, restore C_p until the next edge
# dirty_set lasts from clr to clr_late, while the edge latches still hold the last pair.
nand("done", ["tap_q", "ref_q", "cp_en"], "done_b")
inverter("donen", "done_b", "done")
nor("dset", ["clr_b", "clr_late", "done"], "dirty_set")
nor("edge", ["tap_q", "ref_q"], "no_edge")
nor("dclr", ["no_edge", "clr"], "dirty_clr")
nor("dl0", ["dirty_clr", "dirty_b"], "dirty")
nor("dl1", ["dirty_set", "dirty"], "dirty_b")
inverter("dirtyn", "dirty", "dirty_n")

# pump bias from nbias
nmos("MNP", "pbias", "nbias", "vss", 0.5, 1, note="2.5 uA into the PMOS diode")
pmos("MPP", "pbias", "pbias", "vdd", 1, 1, kind="pfet_01v8_lvt")

# steered pump currents, either into C_p or into the follower's output
# Steering keeps both sources' drains near vctrl, so no stored charge lands on C_p when they switch.
for unit in range(PUMP_UNITS):
    pmos(f"MPU{unit}", "up_src", "pbias", "vdd", 1, 1, kind="pfet_01v8_lvt", note="I_cp about 7.5 uA" if unit == 0 else "")
    nmos(f"MND{unit}", "dn_src", "nbias", "vss", 0.5, 1)
pmos("MPU_on", "cp", "up_b", "up_src", 0.42)
pmos("MPU_off", "follow", "up", "up_src", 0.42)
nmos("MND_on", "cp", "dn", "dn_src", 0.42)
nmos("MND_off", "follow", "dn_b", "dn_src", 0.42)

# follower copies vctrl for restoring C_p
# The follower also takes the difference of the two steered pump currents, so its tail is
# three times that difference to keep its offset near 10 mV.
for unit in range(3):
    pmos(f"MPF_tail{unit}", "f_tail", "pbias", "vdd", 1, 1, kind="pfet_01v8_lvt", note="follower tail 7.5 uA" if unit == 0 else "")
pmos("MPF_in", "f_d1", "vctrl", "f_tail", 2, 0.5, kind="pfet_01v8_lvt")
pmos("MPF_fb", "follow", "follow", "f_tail", 2, 0.5, kind="pfet_01v8_lvt")
nmos("MNF_d", "f_d1", "f_d1", "vss", 1, 1)
nmos("MNF_m", "follow", "f_d1", "vss", 1, 1)

# pump, restore, share and precharge switches
gate_switch("restore", "follow", "cp", "dirty", "dirty_n", note="restore C_p after an incomplete pair")
gate_switch("share", "cp", "vctrl", "share", "share_b", wn=0.42, wp=0.42, note="S2, share after both edges")
inverter("holdn", "hold", "hold_b")
gate_switch("hold", "vb", "vctrl", "hold", "hold_b", note="precharge vctrl to vb")

# pump and hold capacitors
mim("C_p", "cp", PUMP_SIDE, note="C_p about 35 fF")
mim("C_s", "vctrl", HOLD_SIDE, note="C_s about 35 fF, with C_p sets a gain of 0.25 to 0.6 per pair")

# estimated wire load
sheet.column, sheet.row = 0, sheet.row + 1
sheet.text("estimated wire load", -40, 200 * sheet.row - 60, size=0.4)
for net, value in [("vctrl", "10f"), ("cp", "3f"), ("follow", "3f"), ("early", "5f"), ("tap_n", "2f"), ("ref", "2f"),
                   ("nbias", "5f"), ("pbias", "3f"), ("clr", "3f")]:
    sheet.place("capa.sym", {"name": f"Cw_{net}", "value": value, "m": 1}, {"p": net, "m": "vss"})

sheet.write(HERE / "phase_detector.sch")
