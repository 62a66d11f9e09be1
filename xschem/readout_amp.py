#!/usr/bin/env python3
# readout amplifier leaf

from pathlib import Path

from sheet import Sheet, mos

HERE = Path(__file__).parent
sheet = Sheet("readout_amp", "readout_amp.py")

# size the non-overlap RC sections, about 0.6 ns each
DELAY_LENGTH = 8.5
DELAY_SIDE = 5

# declare the ports
for name, direction in [("vb", "in"), ("rbus", "inout"), ("aout", "out"), ("rd_clk", "in"), ("read_mode", "in"),
                        ("rd_en", "out"), ("ptr_clk", "out"), ("ibias", "inout"), ("nbias", "out"),
                        ("vdd", "inout"), ("vss", "inout")]:
    sheet.port(name, direction)


def nmos(name, d, g, s, w, l=0.15, kind="nfet_01v8", nf=1, note=""):
    sheet.place(*mos(kind, name, d, g, s, "vss", w, l, nf), note=note)


def pmos(name, d, g, s, w, l=0.15, kind="pfet_01v8", nf=1, note=""):
    sheet.place(*mos(kind, name, d, g, s, "vdd", w, l, nf), note=note)


def inverter(name, a, y, wn=0.42, wp=0.84, l=0.15, note=""):
    nmos(f"MN_{name}", y, a, "vss", wn, l, note=note)
    pmos(f"MP_{name}", y, a, "vdd", wp, l)


def nor2(name, a, b, y, wn=0.42, wp=1.68):
    nmos(f"MNA_{name}", y, a, "vss", wn)
    nmos(f"MNB_{name}", y, b, "vss", wn)
    pmos(f"MPA_{name}", f"{name}_mid", a, "vdd", wp)
    pmos(f"MPB_{name}", y, b, f"{name}_mid", wp)


def nand2(name, a, b, y, wn=0.84, wp=0.84):
    nmos(f"MNA_{name}", y, a, f"{name}_mid", wn)
    nmos(f"MNB_{name}", f"{name}_mid", b, "vss", wn)
    pmos(f"MPA_{name}", y, a, "vdd", wp)
    pmos(f"MPB_{name}", y, b, "vdd", wp)


# take the host bias current
# The diode's drain takes ibias and its gate is nbias. A metal link joins the two, so each keeps its own port.
# The PMOS bias branch runs at about 40 uA because every output step couples into pbias through the Cgd of M7,
# and at 10 uA the line took long enough to recover that the next read ended 0.7 mV off.
sheet.place("sky130_fd_pr/res_generic_m1.sym", {"name": "R_link", "W": 0.5, "L": 1, "model": "res_generic_m1", "mult": 1},
            {"P": "ibias", "M": "nbias"}, note="metal link, ibias to nbias")
nmos("MB0", "nbias", "nbias", "vss", 2, 1, note="master diode 2/1 at 10 uA, mirrored by chain and detector")
nmos("MB1", "pbias", "nbias", "vss", 8, 1, nf=2, note="about 40 uA, so pbias recovers fast after an output step")
pmos("MB2", "pbias", "pbias", "vdd", 64, 1, kind="pfet_01v8_lvt", nf=8, note="LVT at low density, so the tail keeps headroom at ss_m40")

# build the PMOS LVT input stage
# vb drives M2 on the output side, so rbus is the inverting input.
pmos("M5", "tail", "pbias", "vdd", 192, 1, kind="pfet_01v8_lvt", nf=12, note="tail about 120 uA, 3x MB2, for reset speed")
pmos("M1", "d1", "rbus", "tail", 24, 0.5, kind="pfet_01v8_lvt", nf=2, note="pair 24/0.5, moderate inversion for headroom")
pmos("M2", "x", "vb", "tail", 24, 0.5, kind="pfet_01v8_lvt", nf=2)
nmos("M3", "d1", "d1", "vss", 16, 1, kind="nfet_01v8_lvt", nf=2, note="LVT load keeps x low, so the pair stays saturated at fs_105")
nmos("M4", "x", "d1", "vss", 16, 1, kind="nfet_01v8_lvt", nf=2)

# add the output stage
nmos("M6", "aout", "x", "vss", 60, 0.5, kind="nfet_01v8_lvt", nf=6, note="gm about 3.5 mS puts p2 above crossover with 3 pF")
pmos("M7", "aout", "pbias", "vdd", 320, 1, kind="pfet_01v8_lvt", nf=16, note="200 uA, 5x MB2, for slew into 3 pF")

# compensate with Cc and Rz
# Rz of about 2 kohm, well above 1/gm6, puts the zero in the left half plane near the reset crossover.
# A larger Rz moves the zero below crossover, where it leaves a slow pole-zero doublet in the settling.
sheet.place("sky130_fd_pr/res_high_po_0p35.sym", {"name": "Rz", "L": 1.0, "model": "res_high_po_0p35", "mult": 1, "spiceprefix": "X"},
            {"P": "x", "M": "cz", "B": "vss"}, note="Rz about 2 kohm, LHP zero near crossover")
sheet.place("sky130_fd_pr/cap_mim_m3_1.sym", {"name": "Cc", "W": 17, "L": 17, "MF": 1, "model": "cap_mim_m3_1", "spiceprefix": "X"},
            {"c0": "cz", "c1": "aout"}, note="Cc about 0.6 pF, bottom plate on aout")

# reset through M_rst and cancel its charge
# The dummy turns on one inverter after M_rst turns off, so it takes up the channel charge that M_rst leaves on rbus.
nmos("M_rst", "aout", "rst", "rbus", 4, kind="nfet_01v8_lvt", note="LVT 4/0.15, still on at 0.6 V at ss_m40")
nmos("M_dummy", "rbus", "rst_late_b", "rbus", 2, kind="nfet_01v8_lvt", note="half of M_rst")
inverter("dummy", "rst", "rst_late_b")

# gate rd_clk with read_mode
inverter("clkb", "rd_clk", "rd_clk_b")
nand2("req", "rd_clk_b", "read_mode", "read_b")
inverter("req", "read_b", "read")

# cross-couple the two phases
nor2("rst", "read", "rd_en_late", "rst_next")
inverter("rst1", "rst_next", "rst_i", wn=0.84, wp=1.68)
inverter("rst2", "rst_i", "rst", wn=0.84, wp=1.68)
nor2("rden", "read_b", "rst_late", "rd_en_next")
inverter("rden1", "rd_en_next", "rd_en_i", wn=0.84, wp=1.68)
inverter("rden2", "rd_en_i", "rd_en", wn=2, wp=4, note="drives 16 read-line gates")

# delay each phase before it releases the other
# Each delay is two poly RC sections, whose spread over corners is far smaller than that of gate delays,
# so the 1 ns gap at ff_105 costs little reset time at ss_m40.
for phase in ("rst", "rd_en"):
    inverter(f"{phase}_dly1", phase, f"{phase}_d1")
    inverter(f"{phase}_dly2", f"{phase}_s1", f"{phase}_d2")
    inverter(f"{phase}_dly3", f"{phase}_s2", f"{phase}_d3")
    inverter(f"{phase}_dly4", f"{phase}_d3", f"{phase}_late")
    for stage in ("1", "2"):
        sheet.place("sky130_fd_pr/res_high_po_0p35.sym", {"name": f"R_{phase}_{stage}", "L": DELAY_LENGTH,
                                                            "model": "res_high_po_0p35", "mult": 1, "spiceprefix": "X"},
                    {"P": f"{phase}_d{stage}", "M": f"{phase}_s{stage}", "B": "vss"}, note="delay R" if stage == "1" else "")
        sheet.place("sky130_fd_pr/cap_mim_m3_1.sym", {"name": f"C_{phase}_{stage}", "W": DELAY_SIDE, "L": DELAY_SIDE, "MF": 1,
                                                        "model": "cap_mim_m3_1", "spiceprefix": "X"},
                    {"c0": f"{phase}_s{stage}", "c1": "vss"}, note="delay C" if stage == "1" else "")

# form ptr_clk from rd_clk and not rd_en
nor2("ptr", "rd_clk_b", "rd_en", "ptr_clk_next")
inverter("ptr1", "ptr_clk_next", "ptr_clk_n")
inverter("ptr2", "ptr_clk_n", "ptr_clk", wn=0.84, wp=1.68)

# add the estimated wire load
sheet.column, sheet.row = 0, sheet.row + 1
sheet.text("estimated wire load", -40, 200 * sheet.row - 60, size=0.4)
for net, value in [("aout", "20f"), ("rbus", "5f"), ("x", "5f"), ("tail", "5f"), ("cz", "3f"), ("rst", "3f"),
                   ("rd_en", "10f"), ("ptr_clk", "5f"), ("nbias", "10f"), ("pbias", "5f")]:
    sheet.place("capa.sym", {"name": f"Cw_{net}", "value": value, "m": 1}, {"p": net, "m": "vss"})

sheet.write(HERE / "readout_amp.sch")
