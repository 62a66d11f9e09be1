# Waveform reading and edge helpers

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


class Waves(dict):
    """Vectors by short name; a missing one is a measurement error."""

    def __missing__(self, name):
        raise MeasureError(f"the waveform file has no vector {name}")


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise MeasureError(f"{path}: first line names no vectors")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise MeasureError(f"{path}: {len(names)} names but rows of another width or too few rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: non-finite values or time running backwards")
    return Waves({_short(name): data[:, index] for index, name in enumerate(names)})


def _short(name):
    """v(xdut.x_amp.rst) is read as rst."""
    name = re.sub(r"^v\((.*)\)$", r"\1", name.lower())
    return name.split(".")[-1]


def read_log_values(path):
    """The 'name = number' lines of an ngspice log, by name in lower case."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no log {path}")
    found = {}
    for name, word in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", path.read_text()):
        try:
            found[name.lower()] = float(word)
        except ValueError:
            continue
    return found


def crossings(time, signal, level, rising):
    """Times at which the signal crosses level in one direction, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"instant {instant:.4g} s lies outside the waveform")
    return float(np.interp(instant, time, signal))


def wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi
