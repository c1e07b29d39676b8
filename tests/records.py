"""Converter run files that the post-script tests write: DONE and DATA as ngspice's wrdata."""
import numpy as np

TCLK = 1 / 24e6


def write_codes(path, time, instants, codes, vdd):
    """DONE high for a cycle 8.5 cycles after each sampling instant, with that frame's code
    on DATA from 2 ns before it to 11 cycles after it."""
    done = np.zeros_like(time)
    bits = np.zeros((8, len(time)))
    for instant, code in zip(instants, codes):
        start = instant + 8.5 * TCLK
        done[(time > start) & (time < start + TCLK)] = vdd
        for position in range(8):
            if code >> (7 - position) & 1:
                bits[position, (time > start - 2e-9) & (time < start + 11 * TCLK)] = vdd
    header = "time v(done) " + " ".join(f"v(data{bit})" for bit in range(7, -1, -1))
    np.savetxt(path, np.column_stack([time, done] + list(bits)), header=header, comments="")
