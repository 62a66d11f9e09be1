#!/usr/bin/env python3
# Device parameters of two netlists

import sys
from collections import Counter
from pathlib import Path


def cards(path):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(lines):
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name].append(words)
    return found


def number(text):
    try:
        return f"{float(text):.6g}"
    except ValueError:
        return text


def devices(found, cell):
    """Every device below cell as (model, parameters), counted over the hierarchy."""
    counts = Counter()
    for words in found[cell]:
        params = tuple(sorted(f"{key.lower()}={number(value)}" for key, value in
                              (word.split("=", 1) for word in words if "=" in word)))
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1]
        if words[0][0] in "Xx" and model in found:
            counts.update(devices(found, model))
        elif words[0][0] in "Cc" and not model.startswith("sky130"):
            counts[("capacitor", (number(model),) + params)] += 1
        else:
            counts[(model, params)] += 1
    return counts


def main():
    new, old, cell = sys.argv[1:4]
    drawn = devices(subcircuits(cards(new)), cell)
    generated = devices(subcircuits(cards(old)), cell)
    if drawn == generated:
        print(f"{cell}: all {sum(drawn.values())} devices have the same parameters")
        return 0
    for key in sorted(set(drawn) | set(generated)):
        if drawn[key] != generated[key]:
            print(f"{cell}: {drawn[key]} drawn, {generated[key]} generated: {key[0]} {' '.join(key[1])}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
