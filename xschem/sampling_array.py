# sampling array sheet

from pathlib import Path

from sheet import Sheet, mos

CELLS = 16
NMOS = "nfet_01v8"
PMOS = "pfet_01v8"

# cell sizes
CELL_SIDE = 4.85  # 50 fF at tt, 58 fF at the high capacitor corner
# The kit's nfet_01v8 model bin from 7 um leaks 4 to 16 times less than 3 to 6 um when off at ff_105,
# so the write switch stays at 7 um although 3 um would meet R_w C_i.
WRITE_WIDTH = 7  # R_w C_i 29 ps at ss_m40 and vc 0.6 V
# The read switch pole sits 14x above a 28 MHz read loop crossover at ss_m40, taking 150 fF on rbus.
READ_WIDTH = 0.65  # 9.8 kohm at ss_m40 and vc 0.6 V

# input and output switch sizes
# M_in gives 55 to 119 ohm at ss_m40 and 86 to 140 ohm at fs_105 over 0.6 to 1.2 V.
IN_NATIVE_WIDTH = 20
IN_NMOS_WIDTH = 10
IN_PMOS_WIDTH = 20
# M_out gives 157 to 291 ohm over 0.55 to 1.25 V at ss_m40 and fs_105.
OUT_NATIVE_WIDTH = 10
OUT_PMOS_WIDTH = 10

# logic sizes
N_LOGIC = 0.65
P_LOGIC = 1.0


def inverter(sheet, name, a, y, n=N_LOGIC, p=P_LOGIC, note=""):
    sheet.place(*mos(NMOS, f"MN{name}", y, a, "vss", "vss", n, 0.15), note=note)
    sheet.place(*mos(PMOS, f"MP{name}", y, a, "vdd", "vdd", p, 0.15))


def nand(sheet, name, a, b, y):
    middle = f"{name}_stack"
    sheet.place(*mos(NMOS, f"MNA{name}", y, a, middle, "vss", N_LOGIC, 0.15))
    sheet.place(*mos(NMOS, f"MNB{name}", middle, b, "vss", "vss", N_LOGIC, 0.15))
    sheet.place(*mos(PMOS, f"MPA{name}", y, a, "vdd", "vdd", P_LOGIC, 0.15))
    sheet.place(*mos(PMOS, f"MPB{name}", y, b, "vdd", "vdd", P_LOGIC, 0.15))


def nor(sheet, name, a, b, y, note=""):
    middle = f"{name}_stack"
    sheet.place(*mos(NMOS, f"MNA{name}", y, a, "vss", "vss", N_LOGIC, 0.15), note=note)
    sheet.place(*mos(NMOS, f"MNB{name}", y, b, "vss", "vss", N_LOGIC, 0.15))
    sheet.place(*mos(PMOS, f"MPA{name}", middle, a, "vdd", "vdd", 2 * P_LOGIC, 0.15))
    sheet.place(*mos(PMOS, f"MPB{name}", y, b, middle, "vdd", 2 * P_LOGIC, 0.15))


def build():
    sheet = Sheet("sampling_array", "sampling_array.py")

    # declare the ports
    for name in ["vin", "vc", "aout", "rbus"]:
        sheet.port(name, "inout")
    for i in range(1, CELLS + 1):
        sheet.port(f"wr{i}", "in")
    for i in range(1, CELLS + 1):
        sheet.port(f"ptr{i}", "in")
    for name in ["rd_en", "read_mode"]:
        sheet.port(name, "in")
    for name in ["vdd", "vss"]:
        sheet.port(name, "inout")

    # place the cells
    for i in range(1, CELLS + 1):
        bottom = f"bottom{i}"
        sheet.place("sky130_fd_pr/cap_mim_m3_1.sym",
                    {"name": f"C{i}", "model": "cap_mim_m3_1", "W": CELL_SIDE, "L": CELL_SIDE, "MF": 1, "spiceprefix": "X"},
                    {"c0": "top", "c1": bottom}, note="50 fF" if i == 1 else "")
        sheet.place(*mos(NMOS, f"MW{i}", bottom, f"wr{i}", "vc", "vss", WRITE_WIDTH, 0.15),
                    note="R_w C_i 29 ps at ss_m40, low-leakage bin" if i == 1 else "")
        sheet.place(*mos(NMOS, f"MR{i}", bottom, f"rd{i}", "rbus", "vss", READ_WIDTH, 0.15),
                    note="smallest with pole 10x read crossover" if i == 1 else "")

    # form each read line from ptr and rd_en
    for i in range(1, CELLS + 1):
        nand(sheet, f"rd{i}", f"ptr{i}", "rd_en", f"rd{i}_n")
        inverter(sheet, f"rd{i}", f"rd{i}_n", f"rd{i}")

    # connect vin to the top bus
    # The native device carries mid-range, where the LVT NMOS is off and the LVT PMOS has little overdrive at ss_m40.
    sheet.place(*mos("nfet_03v3_nvt", "MIA", "top", "in_on", "vin", "vss", IN_NATIVE_WIDTH, 0.5),
                note="native, with the TG under 150 ohm at 0.6 to 1.2 V, ss_m40")
    sheet.place(*mos("nfet_01v8_lvt", "MIN", "top", "in_on", "vin", "vss", IN_NMOS_WIDTH, 0.15), note="low end")
    sheet.place(*mos("pfet_01v8_lvt", "MIP", "top", "in_off", "vin", "vdd", IN_PMOS_WIDTH, 0.35), note="high end, LVT minimum length")

    # connect the top bus to aout
    sheet.place(*mos("nfet_03v3_nvt", "MOA", "top", "out_on", "aout", "vss", OUT_NATIVE_WIDTH, 0.5),
                note="under 300 ohm, pole above 500 MHz in the read loop")
    sheet.place(*mos("pfet_01v8_lvt", "MOP", "top", "out_off", "aout", "vdd", OUT_PMOS_WIDTH, 0.35))

    # order the mode switches
    # Each side is enabled only after the other side's NMOS gate, which turns off last, has been seen low
    # through two more inverters, so the slow edge of a large gate has reached the rail first.
    inverter(sheet, "mode", "read_mode", "write_mode")
    nor(sheet, "in", "read_mode", "out_seen", "in_enable", note="M_in enable")
    inverter(sheet, "in_off", "in_enable", "in_off", n=1, p=2)
    inverter(sheet, "in_on", "in_off", "in_on", n=1, p=2)
    inverter(sheet, "in_sense", "in_on", "in_sense_n")
    inverter(sheet, "in_seen", "in_sense_n", "in_seen")
    nor(sheet, "out", "write_mode", "in_seen", "out_enable", note="M_out enable")
    inverter(sheet, "out_off", "out_enable", "out_off", n=1, p=2)
    inverter(sheet, "out_on", "out_off", "out_on", n=1, p=2)
    inverter(sheet, "out_sense", "out_on", "out_sense_n")
    inverter(sheet, "out_seen", "out_sense_n", "out_seen")

    # add the estimated wire load
    sheet.text("estimated wire load", 400 * sheet.column, 200 * sheet.row - 80, size=0.4)
    # The top bus takes the 0.1 pF of wiring in the bandwidth budget.
    wires = [("Cw_top", "top", "100f"), ("Cw_rbus", "rbus", "50f"), ("Cw_vin", "vin", "30f"), ("Cw_aout", "aout", "20f")]
    wires += [(f"Cw_bottom{i}", f"bottom{i}", "1f") for i in range(1, CELLS + 1)]
    wires += [(f"Cw_wr{i}", f"wr{i}", "3f") for i in range(1, CELLS + 1)]
    for name, net, value in wires:
        sheet.place("capa.sym", {"name": name, "value": value, "m": 1}, {"p": net, "m": "vss"})

    sheet.write(Path(__file__).with_suffix(".sch"))


if __name__ == "__main__":
    build()
