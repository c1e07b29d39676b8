"""Readers and measurements shared by the converter benches' post scripts."""

import math
import os

import numpy as np


def read_columns(path, min_rows=2):
    """Read a text table whose first line names its columns.

    Returns the lower-case column names and the rows as an array. Every row
    must have one finite number per name, and there must be min_rows rows.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header = [word.lower() for word in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise ValueError(f"{path}:{number}: {len(words)} fields, header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not numeric: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    if len(rows) < min_rows:
        raise ValueError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    return header, np.array(rows)


def read_wrdata(path, names, min_rows=2):
    """Read an ngspice wrdata file into a dict of arrays keyed by time and names.

    The deck must `set wr_vecnames`, so the first line names the columns. We
    accept both layouts: with `set wr_singlescale` one time column comes first,
    without it every vector comes after its own copy of the time column. Names
    are matched without regard to case.
    """
    header, table = read_columns(path, min_rows)
    if header[0] != "time":
        raise ValueError(f"{path}: first line is not a header starting with time "
                         "(the deck must set wr_vecnames)")
    paired = len(header) % 2 == 0 and all(word == "time" for word in header[0::2])
    if paired:
        columns = {header[i]: i for i in range(1, len(header), 2)}
    else:
        if "time" in header[1:]:
            raise ValueError(f"{path}: header mixes layouts: {' '.join(header)}")
        columns = {word: i for i, word in enumerate(header) if i > 0}

    wanted = {}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise ValueError(f"{path}: no column {name} (columns: {' '.join(header)})")
        wanted[name] = columns[key]

    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time goes backwards")
    if paired:
        for i in range(2, len(header), 2):
            if not np.allclose(table[:, i], time, rtol=0, atol=1e-15):
                raise ValueError(f"{path}: column {i + 1} is not the same time scale")

    data = {"time": time}
    for name, index in wanted.items():
        data[name] = table[:, index]
    return data


def _crossings(time, signal, threshold, rising):
    """Interpolated instants where signal crosses threshold in one direction."""
    above = signal > threshold
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[edges], time[edges + 1]
    v0, v1 = signal[edges], signal[edges + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def codes_at_done(time, done, bits, threshold, supply=None):
    """Return (t, code) for each high pulse of done, read at the pulse's middle.

    bits lists eight arrays, DATA[7] first. t is the instant of the reading.
    A bit closer than 10% of the supply to the threshold at that instant is
    undecided and raises ValueError, as does a pulse cut off by either end of
    the record. The supply defaults to twice the threshold.
    """
    time = np.asarray(time, dtype=float)
    done = np.asarray(done, dtype=float)
    if len(bits) != 8:
        raise ValueError(f"{len(bits)} bit arrays given, 8 needed")
    bits = [np.asarray(bit, dtype=float) for bit in bits]
    if any(len(array) != len(time) for array in [done] + bits) or len(time) < 2:
        raise ValueError("time, done and bits differ in length or are too short")
    if supply is None:
        supply = 2.0 * threshold
    margin = 0.1 * supply

    if done[0] > threshold or done[-1] > threshold:
        raise ValueError("done is high at an end of the record, so a pulse is cut off")
    rises = _crossings(time, done, threshold, rising=True)
    falls = _crossings(time, done, threshold, rising=False)
    if len(rises) != len(falls) or np.any(falls <= rises):
        raise ValueError("done edges do not pair up")

    codes = []
    for rise, fall in zip(rises, falls):
        middle = 0.5 * (rise + fall)
        code = 0
        for position, bit in enumerate(bits):
            level = float(np.interp(middle, time, bit))
            if abs(level - threshold) < margin:
                raise ValueError(f"DATA[{7 - position}] undecided at {middle:.4e} s: "
                                 f"{level:.3f} V against {threshold:.3f} V")
            code = 2 * code + (1 if level > threshold else 0)
        codes.append((middle, code))
    return codes


def level_error_lsb(vin, vref, code):
    """Distance of the input from the centre of its code, in LSB of vref / 256."""
    return abs(vin / (vref / 256.0) - (code + 0.5))


def mean_current(time, current, t_start, t_stop):
    """Trapezoidal time average of current between t_start and t_stop."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(time) != len(current) or len(time) < 2:
        raise ValueError("time and current differ in length or are too short")
    if not t_stop > t_start:
        raise ValueError(f"empty window {t_start:.4e} to {t_stop:.4e} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window {t_start:.4e} to {t_stop:.4e} s lies outside the data "
                         f"({time[0]:.4e} to {time[-1]:.4e} s)")

    inside = (time > t_start) & (time < t_stop)
    t = np.concatenate(([t_start], time[inside], [t_stop]))
    i = np.concatenate(([np.interp(t_start, time, current)], current[inside],
                        [np.interp(t_stop, time, current)]))
    area = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    return area / (t_stop - t_start)


def run_file(name):
    """Path of a file that the deck wrote in the signoff run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def corner_vdd():
    """The corner's supply from SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise ValueError("SIGNOFF_VDD is not set")
    value = float(text)
    if not 1.0 < value < 2.5:
        raise ValueError(f"SIGNOFF_VDD = {text} is not a 1.8 V supply")
    return value


def level_vin(k, vdd):
    """Input of level k, (0.02 + 0.96 k / 7) of the supply."""
    return (0.02 + 0.96 * k / 7.0) * vdd


def crossings(time, signal, threshold, rising=True):
    """Interpolated instants where signal crosses threshold, rising or falling."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 2:
        raise ValueError("time and signal differ in length or are too short")
    return _crossings(time, signal, threshold, rising)
