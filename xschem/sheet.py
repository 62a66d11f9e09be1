# xschem sheet writer

import re
from pathlib import Path
import os

PDK_XSCHEM = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"
DEVICES = Path("/usr/local/share/xschem/xschem_library/devices")

_pins = {}


def pins_of(symbol):
    """Pin name to (x, y) centre, read from the symbol file."""
    if symbol not in _pins:
        for folder in (PDK_XSCHEM, DEVICES, Path(__file__).parent):
            path = folder / symbol
            if path.exists():
                break
        else:
            raise FileNotFoundError(symbol)
        found = {}
        for x1, y1, x2, y2, props in re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", path.read_text(), re.M):
            name = re.search(r"name=(\S+)", props)[1]
            found[name] = ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
        _pins[symbol] = found
    return _pins[symbol]


def _fmt(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


class Sheet:
    """Places devices on a grid and names every pin's net with a label, so no wires are drawn."""

    def __init__(self, title, generator):
        self.lines = []
        self.count = 0
        self.column = 0
        self.row = 0
        self.text(f"{title}  (written by {generator}, which is its source)", -200, -300, size=0.5)

    def _label(self, x, y, net):
        self.count += 1
        self.lines.append(f"C {{lab_pin.sym}} {_fmt(x)} {_fmt(y)} 0 0 {{name=l{self.count} sig_type=std_logic lab={net}}}")

    def place(self, symbol, props, nets, note=""):
        """Put one device at the next grid slot; nets maps each pin to its net."""
        x, y = 400 * self.column, 200 * self.row
        self.column += 1
        if self.column == 8:
            self.column, self.row = 0, self.row + 1
        pins = pins_of(symbol)
        if set(pins) != set(nets):
            raise ValueError(f"{props.get('name')}: {symbol} has pins {sorted(pins)}, given {sorted(nets)}")
        body = " ".join(f"{key}={_fmt(value)}" for key, value in props.items())
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{body}}}")
        for pin, (px, py) in pins.items():
            self._label(x + px, y + py, nets[pin])
        if note:
            self.text(note, x - 40, y + 40, size=0.2)

    def port(self, name, direction):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
        x, y = -600, 40 * len([l for l in self.lines if "pin.sym" in l and "lab_pin" not in l])
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name=p{name} lab={name}}}")

    def text(self, words, x, y, size=0.3):
        words = words.replace("{", "(").replace("}", ")")
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def write(self, path):
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        Path(path).write_text("\n".join(head + self.lines) + "\n")


def mos(kind, name, d, g, s, b, w, l, nf=1):
    """Properties and nets of one kit MOSFET, with junction areas for diffusion ends of 0.29 um."""
    props = {"name": name, "L": l, "W": w, "nf": nf, "mult": 1,
             "ad": f"{int((nf + 1) / 2) * w / nf * 0.29:.4g}", "as": f"{int((nf + 2) / 2) * w / nf * 0.29:.4g}",
             "pd": f"{2 * int((nf + 1) / 2) * (w / nf + 0.29):.4g}", "ps": f"{2 * int((nf + 2) / 2) * (w / nf + 0.29):.4g}",
             "nrd": f"{0.29 / w:.4g}", "nrs": f"{0.29 / w:.4g}", "sa": 0, "sb": 0, "sd": 0,
             "model": kind, "spiceprefix": "X"}
    return f"sky130_fd_pr/{kind}.sym", props, {"D": d, "G": g, "S": s, "B": b}
