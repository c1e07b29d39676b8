"""Figures of the model bench: decision common modes, block tables, code agreement and SNDR."""

import math
import re
from pathlib import Path

import numpy as np

BITS = 8
LEVEL_ORDER = [0, 7, 1, 6, 2, 5, 3, 4]


def level_vin(k, vdd):
    return (0.02 + 0.96 * k / 7) * vdd


def decisions(vin, vref, fixed_p=1.0, fixed_n=1.0):
    """(common mode, V_P - V_N) of each decision of an ideal conversion, b7 first."""
    c_p = 255 + fixed_p
    c_n = 255 + fixed_n
    v_p = vin
    v_n = vref - 128 / c_n * vref
    steps = []
    for bit in range(BITS - 1, -1, -1):
        steps.append(((v_p + v_n) / 2, v_p - v_n))
        if bit == 0:
            break
        weight = 1 << (bit - 1)
        if v_p > v_n:
            v_p -= weight / c_p * vref
        else:
            v_n -= weight / c_n * vref
    return steps


def trip_common_modes(vdd, close_lsb=1.5, grid=0.025):
    """Common modes where the trip point is measured.

    The span's ends (from 15 mV, as the comparator is characterised) and every
    common mode where one of the eight levels takes a decision on an input of
    less than close_lsb, where a trip point can change the bit. Points closer
    than one grid step are merged.
    """
    lsb = vdd / 2 ** BITS
    points = {0.015, 0.03, round(vdd - 0.03, 4)}
    for k in range(8):
        for common, difference in decisions(level_vin(k, vdd), vdd):
            if abs(difference) < close_lsb * lsb:
                points.add(round(round(common / grid) * grid, 4))
    merged = []
    for point in sorted(points):
        if merged and point - merged[-1] < grid / 2:
            continue
        merged.append(point)
    return merged


ECHO = re.compile(r"^(\w+?)_level(\d) = (\S+)$")
SAMPLING_NAMES = ("vin", "err_p", "err_n")


def parse_sampling(lines):
    """Rows (vin, err_p, err_n) of the eight levels, in rising vin.

    The deck echoes `NAME_levelK = VALUE` for each name and level; every one
    must be there once and be a finite number.
    """
    values = {}
    for line in lines:
        match = ECHO.match(line.strip())
        if not match or match.group(1) not in SAMPLING_NAMES:
            continue
        key = (match.group(1), int(match.group(2)))
        if key in values:
            raise ValueError(f"{key[0]} of level {key[1]} printed twice")
        try:
            value = float(match.group(3))
        except ValueError:
            raise ValueError(f"{key[0]} of level {key[1]} is not a number: {match.group(3)}") from None
        if not math.isfinite(value):
            raise ValueError(f"{key[0]} of level {key[1]} is {value}")
        values[key] = value
    rows = []
    for level in range(8):
        missing = [name for name in SAMPLING_NAMES if (name, level) not in values]
        if missing:
            raise ValueError(f"level {level} lacks {', '.join(missing)}")
        rows.append(tuple(values[(name, level)] for name in SAMPLING_NAMES))
    rows.sort()
    return rows


CAPACITANCE = re.compile(r"^capacitance (\w+) (\S+) (\S+)$")


def parse_capacitance(lines, points):
    """{side: [(volts, farads), ...]} from `capacitance SIDE V F` lines, points each.

    Every value must be a positive, finite capacitance, and the voltages must
    rise.
    """
    tables = {}
    for line in lines:
        match = CAPACITANCE.match(line.strip())
        if not match:
            continue
        try:
            volts, farads = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise ValueError(f"capacitance line is not numbers: {line.strip()}") from None
        if not (math.isfinite(volts) and math.isfinite(farads) and farads > 0):
            raise ValueError(f"capacitance line out of range: {line.strip()}")
        tables.setdefault(match.group(1), []).append((volts, farads))
    for side in ("p", "n", "unit"):
        rows = tables.get(side, [])
        expected = 1 if side == "unit" else points
        if len(rows) != expected:
            raise ValueError(f"{len(rows)} capacitance rows for {side}, {expected} expected")
        if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
            raise ValueError(f"capacitance of {side} is not in rising voltage")
    return tables


def read_sweep(path, name, step, inner, outer=1):
    """Currents of a DC sweep written by wrdata, as outer x inner nested lists.

    The inner sweep's voltage is the first column and must run 0, step, ...
    (inner - 1) step within each outer block.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != ["v-sweep", name.lower()]:
        raise ValueError(f"{path}: header is not v-sweep {name}")
    rows = lines[1:]
    if len(rows) != inner * outer:
        raise ValueError(f"{path}: {len(rows)} points, {inner * outer} expected")
    grid = []
    for block in range(outer):
        currents = []
        for index in range(inner):
            words = rows[block * inner + index]
            try:
                volts, amps = float(words[0]), float(words[1])
            except (ValueError, IndexError):
                raise ValueError(f"{path}: cannot read {' '.join(words)}") from None
            if abs(volts - index * step) > step * 1e-3 or not math.isfinite(amps):
                raise ValueError(f"{path}: point {index} of block {block} reads {' '.join(words)}")
            currents.append(amps)
        grid.append(currents)
    return grid


def never_switched_units(netlist, cell="trova_cdacp", pin="B[7]"):
    """Unit capacitors of a cell on its never-switched bottom plate, from the cell netlist.

    Each must be a MIM instance of the unit's size (that of the cell's other
    capacitors) with no multiplier, so that one instance is one unit.
    """
    inside = False
    found = False
    sizes = set()
    count = 0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = found = True
            continue
        if not inside or not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if len(words) < 4 or "cap_mim" not in words[3]:
            continue
        settings = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        if settings.get("mf", "1") != "1" or settings.get("m", "1") != "1":
            raise ValueError(f"{netlist}: {words[0]} has a multiplier")
        sizes.add((settings.get("w"), settings.get("l")))
        if words[2] == pin:
            count += 1
    if not found:
        raise ValueError(f"{netlist}: no subcircuit {cell}")
    if len(sizes) != 1:
        raise ValueError(f"{netlist}: capacitors of {cell} come in {len(sizes)} sizes")
    if count == 0:
        raise ValueError(f"{netlist}: no capacitor of {cell} on {pin}")
    return count


def parameter_text(unit, capacitance, leak_step, leak_gate, leak_tie, sampling, trips, noise, seed, p_fixed):
    """The model's parameter file."""
    lines = [f"unit {unit:.6g}", f"p_fixed {int(p_fixed)}", f"seed {int(seed)}"]
    for side in ("p", "n"):
        for volts, farads in capacitance[side]:
            lines.append(f"cap_{side} {volts:.6g} {farads:.6g}")
    lines.append(f"leak_grid {len(leak_gate[0][1])} {leak_step:.6g}")
    for pin, currents in leak_gate:
        for plate, amps in enumerate(currents):
            lines.append(f"leak_p {pin:.6g} {plate} {amps:.6g}")
    for index, amps in enumerate(leak_tie):
        lines.append(f"leak_n {index * leak_step:.6g} {amps:.6g}")
    for row in sampling:
        lines.append("sampling " + " ".join(f"{value:.6g}" for value in row))
    for common, trip in sorted(trips.items()):
        lines.append(f"trip {common:.6g} {trip:.6g}")
    for common, sigma in sorted(noise.items()):
        lines.append(f"noise {common:.6g} {sigma:.6g}")
    return "\n".join(lines) + "\n"


def read_codes(path, count):
    """Codes, one integer a line, exactly count of them, each 0 to 255."""
    with open(path) as handle:
        words = handle.read().split()
    if len(words) != count:
        raise ValueError(f"{path}: {len(words)} codes, {count} expected")
    codes = []
    for word in words:
        if not re.fullmatch(r"\d+", word) or int(word) > 2 ** BITS - 1:
            raise ValueError(f"{path}: {word} is not a code")
        codes.append(int(word))
    return codes


def code_difference(model, spice):
    """Largest |model code - transistor code| over levels present in both."""
    if set(model) != set(spice) or not model:
        raise ValueError(f"levels differ: model {sorted(model)}, transistors {sorted(spice)}")
    return max(abs(model[level] - spice[level]) for level in model)


def sine_inputs(vref, count=4096, cycles=1949, level_dbfs=-0.5, phase=0.3):
    """A coherent sine about VREF/2, one value a conversion."""
    if math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not coherent")
    amplitude = 10 ** (level_dbfs / 20) * vref / 2
    k = np.arange(count)
    return vref / 2 + amplitude * np.sin(2 * np.pi * cycles * k / count + phase)


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal's bin against all others but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 16:
        raise ValueError(f"{codes.size} codes are too few for a spectrum")
    if not 0 < cycles < codes.size // 2:
        raise ValueError(f"signal bin {cycles} is outside the spectrum")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("no signal or no noise in the spectrum")
    return 10 * math.log10(signal / rest)
