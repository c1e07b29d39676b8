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


# ngspice's message when it backs up to a time that the d_cosim logic has already passed
COSIM_BEHIND = "XSPICE time is behind vtime"
# ngspice's last line of a finished transient
FINISHED = "No. of Data Rows"


def check_cosim_log(path):
    """Fail a run whose d_cosim logic fell out of step with ngspice.

    The co-simulator cannot go back in time. When ngspice rejects a time step
    after the logic has run to its end, ngspice reports that XSPICE time is
    behind, and the logic has seen its inputs early; the codes of such a run
    are not the circuit's. A log that never says the transient finished fails
    too, so that a missing or cut log is not a pass.
    """
    text = open(path).read()
    behind = text.count(COSIM_BEHIND)
    if behind:
        raise ValueError(f"{path}: the Icarus logic fell out of step with ngspice {behind} times "
                         f"({COSIM_BEHIND})")
    if FINISHED not in text:
        raise ValueError(f"{path}: no finished transient ({FINISHED!r} not found)")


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


DATA_BITS = [f"v(data{bit})" for bit in range(7, -1, -1)]


def run_codes(path, vdd):
    """(t, code) of every DONE pulse in a converter bench's wrdata file of DONE and DATA."""
    table = read_wrdata(path, ["v(done)"] + DATA_BITS)
    return codes_at_done(table["time"], table["v(done)"], [table[name] for name in DATA_BITS], vdd / 2)


def input_errors(inputs_lsb, conversions):
    """(code, error) of each conversion against its input in LSB, in conversion order."""
    if len(conversions) != len(inputs_lsb):
        raise ValueError(f"{len(conversions)} DONE pulses, {len(inputs_lsb)} conversions expected")
    return [(code, abs(value - (code + 0.5))) for value, (_, code) in zip(inputs_lsb, conversions)]


def pin_step_delays(time, pin, sample, supply, settle=1e-9):
    """Delay from each sampling instant (SAMPLE falling) to the pin leaving the value it had.

    The sampled value is the pin's 1 ns before the instant, and the pin has left
    it once it is 5 % of the supply away. Moves within settle of the instant are
    ignored, because the gate's channel charge kicks the pin there. Returns the
    instants and the delays in seconds; a frame whose pin stays until the next
    instant or the end of the record has None.
    """
    time = np.asarray(time, dtype=float)
    pin = np.asarray(pin, dtype=float)
    sample = np.asarray(sample, dtype=float)
    if len(pin) != len(time) or len(sample) != len(time) or len(time) < 2:
        raise ValueError("time, pin and sample differ in length or are too short")
    instants = _crossings(time, sample, supply / 2, rising=False)
    if not len(instants):
        raise ValueError("SAMPLE never falls")
    delays = []
    for index, instant in enumerate(instants):
        if instant - 1e-9 < time[0]:
            raise ValueError(f"sampling instant {instant:.4e} s is too close to the start of the record")
        held = float(np.interp(instant - 1e-9, time, pin))
        stop = instants[index + 1] if index + 1 < len(instants) else time[-1]
        window = (time >= instant + settle) & (time <= stop)
        away = np.nonzero(window & (np.abs(pin - held) > 0.05 * supply))[0]
        delays.append(float(time[away[0]] - instant) if len(away) else None)
    return instants, delays


def frame_decisions(time, topp, topn, cmpclk, sample, supply, before=0.2e-9):
    """TOP_P - TOP_N just before each CMPCLK rise, eight for each frame.

    A frame starts where SAMPLE falls and must hold eight CMPCLK rises, b7 first,
    before the next frame starts or the record ends.
    """
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(array, dtype=float) for array in (topp, topn, cmpclk, sample)]
    if any(len(array) != len(time) for array in arrays) or len(time) < 2:
        raise ValueError("time and the signals differ in length or are too short")
    topp, topn, cmpclk, sample = arrays
    rises = _crossings(time, cmpclk, supply / 2, rising=True)
    starts = _crossings(time, sample, supply / 2, rising=False)
    if not len(starts):
        raise ValueError("SAMPLE never falls")
    frames = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else np.inf
        edges = rises[(rises > start) & (rises < stop)]
        if len(edges) != 8:
            raise ValueError(f"frame {index} at {start:.4e} s has {len(edges)} decisions, 8 expected")
        instants = edges - before
        frames.append(np.interp(instants, time, topp) - np.interp(instants, time, topn))
    return frames


def first_differing_bit(code_a, code_b):
    """Position of the first bit, b7 being 0, in which two codes differ; 8 if they are equal."""
    for position in range(8):
        if (code_a ^ code_b) >> (7 - position) & 1:
            return position
    return 8


def decision_shift(code_a, residues_a, code_b, residues_b):
    """Largest change of the top-plate difference between two conversions of one input.

    Only the decisions up to and including the first bit that differs are
    compared, because until then both conversions hold the same DAC state.
    """
    if len(residues_a) != 8 or len(residues_b) != 8:
        raise ValueError("eight decisions a conversion are needed")
    last = min(first_differing_bit(code_a, code_b), 7)
    return max(abs(float(residues_b[k]) - float(residues_a[k])) for k in range(last + 1))
