#!/usr/bin/env python3
# Array variant with a smaller cell 16

import re
import sys
from pathlib import Path

SHRINK = 0.8


def shrink(text, cell=16):
    """The array netlist as subcircuit sampling_array_small, whose cell 16 uses a copy of the cell with its capacitor width scaled by SHRINK."""
    text = re.sub(r"(?m)^\*\*\.subckt sampling_array\b", ".subckt sampling_array_small", text)
    text = re.sub(r"(?m)^\*\+", "+", text)
    text = re.sub(r"(?m)^\*\*\.ends", ".ends", text)

    # find cell 16 and the cell subcircuit
    instance = rf"(?m)^(x_cell{cell} .*) sampling_cell\s*$"
    body = re.findall(r"(?ms)^\.subckt sampling_cell\b.*?^\.ends", text)
    if len(re.findall(instance, text)) != 1 or len(body) != 1 or ".subckt sampling_array_small" not in text:
        raise SystemExit(f"small_cap: cannot find one instance x_cell{cell}, the cell subcircuit or the subcircuit line")

    # give cell 16 a copy of the cell with the narrower capacitor
    pattern = r"(?m)^(XC \S+ \S+ sky130_fd_pr__cap_mim_m3_1 W=)(\S+)"
    if len(re.findall(pattern, body[0])) != 1:
        raise SystemExit("small_cap: cannot find the capacitor XC in the cell")
    small = re.sub(pattern, lambda m: f"{m[1]}{float(m[2]) * SHRINK:.4g}", body[0])
    small = small.replace(".subckt sampling_cell", ".subckt sampling_cell_small", 1)
    text = re.sub(instance, lambda m: f"{m[1]} sampling_cell_small", text)
    return f"{text.rstrip()}\n\n{small}\n"


if __name__ == "__main__":
    source, target = map(Path, sys.argv[1:3])
    target.write_text("* written by scripts/small_cap.py from the array netlist\n" + shrink(source.read_text()))
    print(f"small_cap: wrote {target}")
