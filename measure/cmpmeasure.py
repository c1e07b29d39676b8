"""Comparator measurements: trip points, wrong decisions and decision times."""

import math

import numpy as np

from adcmeasure import crossings


def _probe_values(words, line):
    """Common mode, input and Q of one echoed probe line."""
    if len(words) != 4:
        raise ValueError(f"{words[0]} line with {len(words) - 1} values: {line.strip()}")
    try:
        values = tuple(float(word) for word in words[1:])
    except ValueError:
        raise ValueError(f"{words[0]} line not numeric: {line.strip()}") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{words[0]} line not finite: {line.strip()}")
    return values


def parse_search(lines, vdd):
    """Collect the search decisions that the deck echoes as `search CM VDIFF Q`.

    Returns {common mode: [(vdiff, decided high), ...]} in the order run. Q is
    read at the falling clock edge, so it must sit within 10% of a rail there.
    A probe left metastable is echoed as `unresolved CM VDIFF Q` and run again
    at a moved input; it is skipped only when the next probe line is that
    re-probe's `search` line at the same common mode.
    """
    if not vdd > 0:
        raise ValueError(f"supply {vdd} is not positive")
    found = {}
    pending = None
    for line in lines:
        words = line.split()
        if not words or words[0] not in ("search", "unresolved"):
            continue
        common, vdiff, q = _probe_values(words, line)
        at_rail = not 0.1 * vdd < q < 0.9 * vdd

        if pending is not None and (words[0] != "search" or round(common, 6) != pending[0]):
            raise ValueError(f"no re-probe after: {pending[1]}")
        pending = None

        if words[0] == "unresolved":
            if at_rail:
                raise ValueError(f"unresolved line with Q at a logic level: {line.strip()}")
            pending = (round(common, 6), line.strip())
            continue

        if not at_rail:
            raise ValueError(f"Q is {q} V at the clock edge, not a logic level: {line.strip()}")
        found.setdefault(round(common, 6), []).append((vdiff, q > vdd / 2))

    if pending is not None:
        raise ValueError(f"no re-probe after: {pending[1]}")
    if not found:
        raise ValueError("no search lines")
    return found


def trip_point(decisions, resolution):
    """Trip point from (vdiff, decided high) pairs, to within resolution.

    The decisions must split into two runs along vdiff, low then high or, for
    a comparator with inverted polarity, high then low. The closest pair across
    the split must be no further apart than the resolution.
    """
    low = [vdiff for vdiff, high in decisions if not high]
    high = [vdiff for vdiff, high in decisions if high]
    if not low or not high:
        raise ValueError("the search never saw both decisions")
    if max(low) < min(high):
        below, above = max(low), min(high)
    elif max(high) < min(low):
        below, above = max(high), min(low)
    else:
        raise ValueError("decisions are not monotonic in the input")
    if above - below > resolution * 1.001:
        raise ValueError(f"bracket {above - below} is wider than {resolution}")
    return (below + above) / 2


def count_wrong(decided, expected):
    """Number of decisions that differ from the expected ones."""
    if len(decided) != len(expected):
        raise ValueError(f"{len(decided)} decisions against {len(expected)} expected")
    return sum(1 for got, want in zip(decided, expected) if bool(got) != bool(want))


def shift(trips, low, high):
    """Largest minus smallest trip point over common modes from low to high."""
    inside = [trip for common, trip in trips.items() if low - 1e-9 <= common <= high + 1e-9]
    if len(inside) < 2:
        raise ValueError(f"{len(inside)} trip points between {low} and {high} V")
    return max(inside) - min(inside)


def _value_at(time, signal, instant):
    return float(np.interp(instant, time, signal))


def decisions(time, clk, q, vdd, expected):
    """Read each clock pulse of a sequence run.

    For pulse k the decision is Q at the falling clock edge, and the decision
    time runs from the rising edge until Q last enters the band within 10% of
    VDD of the expected level. Returns (decided high, time or None, pulse
    width) per pulse; None means Q was not in that band at the falling edge.
    """
    time, clk, q = (np.asarray(values, dtype=float) for values in (time, clk, q))
    if not (time.shape == clk.shape == q.shape) or time.ndim != 1 or len(time) < 2:
        raise ValueError("time, clock and Q must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(clk)) and np.all(np.isfinite(q))):
        raise ValueError("waveform is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")

    half = vdd / 2
    rises = crossings(time, clk, half, rising=True)
    falls = crossings(time, clk, half, rising=False)
    if len(rises) != len(expected):
        raise ValueError(f"{len(rises)} clock pulses, {len(expected)} expected")

    results = []
    for rise, want in zip(rises, expected):
        later = falls[falls > rise]
        if not len(later):
            raise ValueError(f"clock pulse at {rise:.4g} s never falls")
        fall = later[0]
        decided = _value_at(time, q, fall) > half
        rail = vdd if want else 0.0
        window = (time > rise) & (time < fall)
        span_time = np.concatenate(([rise], time[window], [fall]))
        span_q = np.concatenate(([_value_at(time, q, rise)], q[window], [_value_at(time, q, fall)]))
        outside = np.abs(span_q - rail) > 0.1 * vdd
        if outside[-1]:
            results.append((decided, None, fall - rise))
            continue
        if not outside.any():
            results.append((decided, 0.0, fall - rise))
            continue
        last = np.nonzero(outside)[0][-1]
        edge = rail - 0.1 * vdd if want else rail + 0.1 * vdd
        start, stop = span_q[last], span_q[last + 1]
        entry = span_time[last] + (edge - start) / (stop - start) * (span_time[last + 1] - span_time[last])
        results.append((decided, float(entry - rise), fall - rise))
    return results


def sequence_figures(time, clk, q, vdd, offsets, window, decide):
    """Wrong decisions and slowest decision time of one sequence run.

    offsets are the inputs of the pulses relative to the trip point. Pulses at
    +-window are counted when decided wrongly, and pulses at +-decide give the
    decision time. A timed pulse that never settles at the right level counts
    with its whole width, as a lower bound. Returns (wrong, slowest time,
    indices of the timed pulses that never settled).
    """
    expected = [offset > 0 for offset in offsets]
    results = decisions(time, clk, q, vdd, expected)
    checked = [k for k, offset in enumerate(offsets) if math.isclose(abs(offset), window)]
    timed = [k for k, offset in enumerate(offsets) if math.isclose(abs(offset), decide)]
    if not checked or not timed:
        raise ValueError("the sequence has no window pulse or no timed pulse")
    wrong = count_wrong([results[k][0] for k in checked], [expected[k] for k in checked])
    unsettled = [k for k in timed if results[k][1] is None]
    slowest = max(results[k][2] if results[k][1] is None else results[k][1] for k in timed)
    return wrong, slowest, unsettled
