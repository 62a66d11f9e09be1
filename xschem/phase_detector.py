#!/usr/bin/env python3
# phase detector and charge pump leaf

from pathlib import Path

from sheet import Sheet, mos

HERE = Path(__file__).parent

# pump and hold capacitors, cap_mim_m3_1 sides in um
HOLD_SIDE = 8
PUMP_SIDE = 4

# pump current units of 0.5/1 nfet, each about 2.5 uA from the 10 uA master diode (nfet 2/1)
PUMP_UNITS = 8
DUMP_TAIL_UNITS = 6
RESTORE_TAIL_UNITS = 3

# pulse bound, a timing capacitor run down by one current unit
BOUND_SIDE = 2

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
inverter("tapn", "tap", "tap_n", wn=0.42, wp=1.26, note="same inverter on tap and ref")
inverter("refn", "ref", "ref_n", wn=0.42, wp=1.26)
nor("tl0", ["clr_late", "tap_qb"], "tap_q")
nor("tl1", ["tap_n", "tap_q"], "tap_qb")
nor("rl0", ["clr_late", "ref_qb"], "ref_q")
nor("rl1", ["ref_n", "ref_q"], "ref_qb")

# early flag, first of the two latches wins
nand("mx0", ["tap_q", "mutex_b"], "mutex_a", wn=0.42, wp=0.42, note="mutex")
nand("mx1", ["ref_q", "mutex_a"], "mutex_b", wn=0.42, wp=0.42)
inverter("early", "mutex_a", "early")

# time out each latch about 3 ns after it sets, 4 uA into 2x2 um
for side in ("tap", "ref"):
    pmos(f"MPB_{side}", f"{side}_timer", f"{side}_q", "vdd", 0.42, note="bound, recharged while the latch is clear" if side == "tap" else "")
    nmos(f"MNB_{side}", f"{side}_timer", f"{side}_q", f"{side}_sink", 0.42)
    nmos(f"MNBI_{side}", f"{side}_sink", "nbias", "vss", 0.8, 1)
    mim(f"C_{side}_timer", f"{side}_timer", BOUND_SIDE)
    inverter(f"{side}_to0", f"{side}_timer", f"{side}_expired")
    inverter(f"{side}_to1", f"{side}_expired", f"{side}_live")

# mark a pair whose first edge timed out before the second came, so it is never shared
nand("late_tap", ["tap_expired", "ref_qb"], "late_tap_b")
nand("late_ref", ["ref_expired", "tap_qb"], "late_ref_b")
nand("late_set", ["late_tap_b", "late_ref_b"], "late_set")
nor("lt0", ["late_clr", "late_b"], "late")
nor("lt1", ["late_set", "late"], "late_b")

# end both pump pulses a fixed overlap after the second edge, or at the bound
nand("both", ["tap_q", "ref_q"], "both_b")
inverter("bd1", "both_b", "both_d1")
inverter("bd2", "both_d1", "both_d2")
inverter("bd3", "both_d2", "both_d3")
inverter("bd4", "both_d3", "stop_b")
nand("up", ["ref_q", "ref_live", "stop_b", "cp_en"], "up_b", note="up while ref has come and tap has not")
inverter("upn", "up_b", "up")
nand("dn", ["tap_q", "tap_live", "stop_b", "cp_en"], "dn_b")
inverter("dnn", "dn_b", "dn")

# share onto C_s after a complete pair
inverter("sd1", "stop_b", "share_d1")
inverter("sd2", "share_d1", "share_d2")
inverter("sd3", "share_d2", "share_d3")
nand("share", ["share_d3", "cp_en", "late_b"], "share_b")
inverter("sharen", "share_b", "share")

# clear the late mark only once share_d3 has fallen
# Clearing it with the edge latches would let share pulse on for the delay of the share chain.
nor("lclr", ["clr_s3", "share_d3"], "late_clr")

# note an incomplete pair at clr, restore C_p until the next edge
# dirty_set lasts from clr to clr_late, while the edge latches still hold the last pair.
nand("done", ["tap_q", "ref_q", "cp_en", "late_b"], "done_b")
inverter("donen", "done_b", "done")
nor("dset", ["clr_b", "clr_late", "done"], "dirty_set")
nor("edge", ["tap_q", "ref_q"], "no_edge")
nor("dclr", ["no_edge", "clr"], "dirty_clr")
nor("dl0", ["dirty_clr", "dirty_b"], "dirty")
nor("dl1", ["dirty_set", "dirty"], "dirty_b")

# restore C_p to vb while a_in is high, then to the follower
# The follower then slews at most the span of vctrl about vb, which keeps its kick on vctrl small.
nand("pre", ["dirty", "clr"], "pre_b")
inverter("pren", "pre_b", "pre")
nand("restore", ["dirty", "clr_b"], "restore_b")
inverter("restoren", "restore_b", "restore")

# pump bias from nbias
nmos("MNP", "pbias", "nbias", "vss", 0.5, 1, note="2.5 uA into the PMOS diode")
pmos("MPP", "pbias", "pbias", "vdd", 1, 1, kind="pfet_01v8_lvt")

# steered pump currents, either into C_p or into the dump node
# Steering keeps both sources' drains near vctrl, so no stored charge lands on C_p when they switch.
for unit in range(PUMP_UNITS):
    pmos(f"MPU{unit}", "up_src", "pbias", "vdd", 1, 1, kind="pfet_01v8_lvt", note="I_cp about 20 uA" if unit == 0 else "")
    nmos(f"MND{unit}", "dn_src", "nbias", "vss", 0.5, 1)
# Each steering switch is a transmission gate, so up and dn turn on and off at the same points of
# their gate edges. A PMOS alone on up, with its source near vctrl, conducted for a shorter time than
# the NMOS on dn, which put the servo about 100 ps off at tt.
gate_switch("up_on", "up_src", "cp", "up", "up_b", 0.42, 0.42)
gate_switch("up_off", "up_src", "dump", "up_b", "up", 0.42, 0.42)
gate_switch("dn_on", "dn_src", "cp", "dn", "dn_b", 0.42, 0.42)
gate_switch("dn_off", "dn_src", "dump", "dn_b", "dn", 0.42, 0.42)


def follower(name, output, tail_units, note=""):
    for unit in range(tail_units):
        pmos(f"MPF_{name}_tail{unit}", f"{name}_tail", "pbias", "vdd", 1, 1, kind="pfet_01v8_lvt",
             note=note if unit == 0 else "")
    pmos(f"MPF_{name}_in", f"{name}_d1", "vctrl", f"{name}_tail", 2, 0.5, kind="pfet_01v8_lvt")
    pmos(f"MPF_{name}_fb", output, output, f"{name}_tail", 2, 0.5, kind="pfet_01v8_lvt")
    nmos(f"MNF_{name}_d", f"{name}_d1", f"{name}_d1", "vss", 1, 1)
    nmos(f"MNF_{name}_m", output, f"{name}_d1", "vss", 1, 1)


# dump follower takes the idle pump currents
# It absorbs the difference of the two steered currents, so its tail is several times that difference.
follower("dump", "dump", DUMP_TAIL_UNITS, note="dump follower tail 15 uA")

# restoring follower copies vctrl onto C_p and carries no pump current
follower("restore", "follow", RESTORE_TAIL_UNITS, note="restoring follower tail 7.5 uA")

# pump, restore, share and precharge switches
gate_switch("prerestore", "vb", "cp", "pre", "pre_b", note="restore C_p after an incomplete pair, first to vb")
gate_switch("restore", "follow", "cp", "restore", "restore_b")
gate_switch("share", "cp", "vctrl", "share", "share_b", wn=0.42, wp=0.55, note="S2, share after both edges")
inverter("holdn", "hold", "hold_b")
gate_switch("hold", "vb", "vctrl", "hold", "hold_b", note="precharge vctrl to vb")

# pump and hold capacitors
mim("C_p", "cp", PUMP_SIDE, note="C_p about 35 fF")
mim("C_s", "vctrl", HOLD_SIDE, note="C_s about 4 C_p, so a restore offset reaches vctrl divided by 5")

# estimated wire load
sheet.column, sheet.row = 0, sheet.row + 1
sheet.text("estimated wire load", -40, 200 * sheet.row - 60, size=0.4)
for net, value in [("vctrl", "10f"), ("cp", "3f"), ("follow", "3f"), ("dump", "3f"), ("ref_n", "2f"), ("early", "5f"), ("tap", "2f"), ("tap_n", "2f"), ("ref", "2f"),
                   ("nbias", "5f"), ("pbias", "3f"), ("clr", "3f")]:
    sheet.place("capa.sym", {"name": f"Cw_{net}", "value": value, "m": 1}, {"p": net, "m": "vss"})

sheet.write(HERE / "phase_detector.sch")
