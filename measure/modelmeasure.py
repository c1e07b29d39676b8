"""Figures of the model bench: decision common modes, block tables, code agreement and SNDR."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

import adcmeasure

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


TRACKING = re.compile(r"^tracking (\S+) (\S+) (\S+) (\S+) (\S+)$")
SAMPLE = re.compile(r"^sample (\S+) (\S+)$")


def parse_tracking(lines, points, vdd):
    """Rows (volts, V_pin, V_top) of the tracking network's AC runs, in rising volts.

    Each point echoes `sample V SAMPLE` from its operating point, then
    `tracking V PIN_RE PIN_IM TOP_RE TOP_IM`: the complex pin and TOP_P
    voltages for a source of 1 at DC voltage V. SAMPLE must be high at every
    point, or the gate was off.
    """
    samples = {}
    rows = []
    for line in lines:
        text = line.strip()
        match = SAMPLE.match(text) or TRACKING.match(text)
        if not match:
            continue
        try:
            numbers = [float(word) for word in match.groups()]
        except ValueError:
            raise ValueError(f"tracking line is not numbers: {text}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise ValueError(f"tracking line out of range: {text}")
        if text.startswith("sample"):
            samples[numbers[0]] = numbers[1]
            continue
        volts = numbers[0]
        if volts not in samples:
            raise ValueError(f"no operating point before the AC run at {volts:.3g} V")
        if samples[volts] < vdd / 2:
            raise ValueError(f"SAMPLE is {samples[volts]:.3g} V at {volts:.3g} V: the gate was off")
        rows.append((volts, complex(numbers[1], numbers[2]), complex(numbers[3], numbers[4])))
    if len(rows) != points:
        raise ValueError(f"{len(rows)} tracking rows, {points} expected")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise ValueError("tracking rows are not in rising voltage")
    return rows


def gate_and_plate(rows, frequency, r_source):
    """Rows (volts, R_gate, R_plate, C) of the tracking network between the pin and TOP_P's charge.

    The source of 1 drives the pin through r_source, so the pin current is
    I = (1 - V_pin)/R_S. The gate carries it onto TOP_P, R_gate = Re((V_pin -
    V_top)/I). Beyond the top plate node the array looks like R_plate in
    series with C, V_top/I = R_plate + 1/(jwC): R_plate is mostly the bottom
    plates' drivers, which carry the same current to VREF.
    """
    omega = 2 * math.pi * frequency
    table = []
    for volts, pin, top in rows:
        current = (1 - pin) / r_source
        if current == 0 or top == 0:
            raise ValueError(f"no current into TOP_P at {volts:.3g} V")
        gate = (pin - top) / current
        plate = top / current
        capacitance = -1 / (omega * plate.imag) if plate.imag != 0 else -1.0
        if gate.real < 0 or plate.real < 0 or capacitance <= 0:
            raise ValueError(f"no gate and plate at {volts:.3g} V: gate {gate.real:.3g} Ohm, "
                             f"plate {plate.real:.3g} Ohm and {capacitance:.3g} F")
        table.append((volts, gate.real, plate.real, capacitance))
    return table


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


def parameter_text(unit, capacitance, leak_step, leak_p, leak_n, sampling, trips, noise, seed, p_fixed,
                   r_source=None, tracking=()):
    """The model's parameter file. Each plate's leakage is a list of (pin voltage, currents
    on the plate's grid of leak_step), the pins in rising order."""
    lines = [f"unit {unit:.6g}", f"p_fixed {int(p_fixed)}", f"seed {int(seed)}"]
    if tracking:
        lines.append(f"source {r_source:.6g}")
        lines += [f"tracking {volts:.6g} {gate:.6g} {plate:.6g} {farads:.6g}" for volts, gate, plate, farads in tracking]
    for side in ("p", "n"):
        for volts, farads in capacitance[side]:
            lines.append(f"cap_{side} {volts:.6g} {farads:.6g}")
    points = len(leak_p[0][1])
    lines.append(f"leak_grid {points} {leak_step:.6g}")
    for side, table in (("p", leak_p), ("n", leak_n)):
        for pin, currents in table:
            if len(currents) != points:
                raise ValueError(f"leakage of {side} at {pin} V has {len(currents)} points, {points} expected")
            lines += [f"leak_{side} {pin:.6g} {plate} {amps:.6g}" for plate, amps in enumerate(currents)]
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


CONVERSION_RATE = 2e6


def sine_source(vref, count=4096, cycles=1949, level_dbfs=-0.5, phase=0.3, conversions=None):
    """A coherent sine about VREF/2 that drives the model continuously, as its testbench's arguments.

    Its frequency is cycles/count of the conversion rate, so that count
    conversions hold exactly cycles periods. The model runs count conversions
    unless conversions says otherwise.
    """
    if math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not coherent")
    if not 0 < cycles < count / 2:
        raise ValueError(f"{cycles} cycles in {count} conversions is not below half the conversion rate")
    amplitude = 10 ** (level_dbfs / 20) * vref / 2
    return [f"+sine_hz={cycles / count * CONVERSION_RATE:.12g}", f"+sine_amplitude={amplitude:.9g}",
            f"+sine_offset={vref / 2:.9g}", f"+sine_phase={phase:.12g}", f"+conversions={conversions or count}"]


ROOT = Path(__file__).resolve().parents[1]
# the model's testbench: the logic, the model of the analog core and the bench around them
MODEL_SOURCES = [ROOT / "rtl/trova_sar.sv", ROOT / "model/trova_analog.sv", ROOT / "model/tb_trova_model.sv"]


def build_image(image):
    """Compile the model's testbench into image with Icarus; raise with its output if that fails."""
    build = subprocess.run(["iverilog", "-g2012", "-s", "tb_trova_model", "-o", str(image)]
                           + [str(source) for source in MODEL_SOURCES],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed: {build.stdout.strip()}")
    return Path(image)


def run_model(image, folder, name, vref, parameters, inputs=None, sine=None, samples=False):
    """Codes of the model in Icarus, on a list of inputs (one a conversion) or a sine source.

    parameters is a parameter file's path, or None for the ideal model. With
    samples, the testbench also writes the source and the held TOP_P at each
    sampling instant to NAME_samples.txt.
    """
    folder = Path(folder)
    arguments = ["vvp", "-n", str(Path(image).resolve()), f"+vref={vref:.9g}", f"+codes={name}_codes.txt"]
    if (inputs is None) == (sine is None):
        raise ValueError("the model takes either a list of inputs or a sine")
    if inputs is not None:
        (folder / f"{name}_inputs.txt").write_text("".join(f"{value:.9g}\n" for value in inputs))
        arguments.append(f"+inputs={name}_inputs.txt")
        count = len(inputs)
    else:
        arguments += sine
        count = int(next(word for word in sine if word.startswith("+conversions=")).split("=")[1])
    if parameters is not None:
        arguments.append(f"+trova_analog={Path(parameters).resolve()}")
    if samples:
        arguments.append(f"+samples={name}_samples.txt")
    result = subprocess.run(arguments, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise RuntimeError(f"the model run {name} failed: {result.stdout.strip()[-400:]}")
    return read_codes(folder / f"{name}_codes.txt", count)


SAMPLES_HEADER = ["time_ns", "source_v", "tracked_v", "held_v"]


def read_samples(path, count=None):
    """{column: array} of the model's sampling instants, as its testbench writes them with +samples."""
    with open(path) as handle:
        lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    if not lines or lines[0] != SAMPLES_HEADER:
        raise ValueError(f"{path}: header is not {' '.join(SAMPLES_HEADER)}")
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]], dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a row is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(SAMPLES_HEADER) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: rows of {len(SAMPLES_HEADER)} finite numbers expected")
    if count is not None and len(table) != count:
        raise ValueError(f"{path}: {len(table)} sampling instants, {count} expected")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: sampling instants do not rise")
    return {name: table[:, index] for index, name in enumerate(SAMPLES_HEADER)}


def plate_at_sampling(time, top, sample, vdd, hold=15e-9):
    """(instants, tracked, held) of TOP_P on transistors at each falling edge of SAMPLE.

    The instant is SAMPLE's crossing of VDD/2. TOP_P is read there (tracked)
    and hold seconds later (held), before the first P step, as the model
    bench's sampling runs read it.
    """
    time = np.asarray(time, dtype=float)
    top = np.asarray(top, dtype=float)
    instants = adcmeasure.crossings(time, np.asarray(sample, dtype=float), vdd / 2, rising=False)
    if len(top) != len(time):
        raise ValueError("time and TOP_P differ in length")
    if len(instants) == 0:
        raise ValueError("SAMPLE never falls")
    if instants[-1] + hold > time[-1]:
        raise ValueError(f"the record ends before TOP_P is read {hold * 1e9:.0f} ns after the last sampling instant")
    return instants, np.interp(instants, time, top), np.interp(instants + hold, time, top)


def aligned_phase(phase, hz, spice_instant, model_instant):
    """Phase at the model's time zero that puts the model's sampling instant where the transistors' is."""
    return phase + 2 * math.pi * hz * (spice_instant - model_instant)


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
