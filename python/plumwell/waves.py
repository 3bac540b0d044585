"""Reads the tables that the benches write with ngspice's wrdata (wr_singlescale and wr_vecnames set)."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or garbled."""


def short_name(name):
    """v(xmacro.xarray.pwa3) is pwa3, v(q0) is q0; currents keep their form, i(vvdd)."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1].rsplit(".", 1)[-1]
    return name


def load(path):
    """{name: array} with 'time' first, under the short names of the vectors that the deck wrote."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two samples")
    names = [short_name(name) for name in lines[0]]
    if len(set(names)) != len(names) or names[0] != "time":
        raise WaveError(f"{path}: the header is not 'time' followed by distinct vector names")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: a value is not a number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not all have {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return {name: table[:, index] for index, name in enumerate(names)}


def load_point(path, full_names=False):
    """{name: value} from the one row that wrdata writes after an operating point; its first column is the plot's scale.

    Names are short (as load gives them) unless full_names is set, for tables whose nodes share a last part.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such operating-point file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]) or len(lines[0]) < 2:
        raise WaveError(f"{path}: not one header and one row of equal length")
    names = [name.lower() if full_names else short_name(name) for name in lines[0][1:]]
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: two vectors share a name")
    try:
        values = [float(word) for word in lines[1][1:]]
    except ValueError as error:
        raise WaveError(f"{path}: a value is not a number ({error})") from None
    if not all(map(math.isfinite, values)):
        raise WaveError(f"{path}: a value is not finite")
    return dict(zip(names, values))


def vector(waves, name):
    key = name.lower()
    if key not in waves:
        raise WaveError(f"the waveform table has no vector {name}")
    return waves[key]


def value_at(time, values, when):
    """Linear interpolation of a waveform at one instant inside the run."""
    if not time[0] <= when <= time[-1] or math.isnan(when):
        raise WaveError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, values))


def load_raw(path):
    """{name: array} from a binary table that ngspice's write command made, under its full lower-case names (v(x1.n))."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such table")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveError(f"{path}: not a binary table (no 'Binary:' line)")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    for number, line in enumerate(header):
        key, _, value = line.partition(":")
        fields.setdefault(key.strip().lower(), (value.strip(), number))
    try:
        flags = fields["flags"][0].lower().split()
        count = int(fields["no. variables"][0])
        points = int(fields["no. points"][0])
        start = fields["variables"][1] + 1
    except (KeyError, ValueError):
        raise WaveError(f"{path}: the header lacks flags, variable and point counts or the variable list") from None
    if "real" not in flags or "complex" in flags:
        raise WaveError(f"{path}: only real tables are read, not {' '.join(flags)}")
    entries = [line.split() for line in header[start:start + count]]
    if len(entries) != count or any(len(entry) < 3 or entry[0] != str(number) for number, entry in enumerate(entries)):
        raise WaveError(f"{path}: the variable list does not hold {count} numbered entries")
    names = [entry[1].lower() for entry in entries]
    if len(set(names)) != count:
        raise WaveError(f"{path}: two variables share a name")
    body = data[marker + len(b"Binary:\n"):]
    if count < 1 or points < 1 or len(body) != 8 * count * points:
        raise WaveError(f"{path}: {len(body)} bytes of values for {points} points of {count} variables")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}
