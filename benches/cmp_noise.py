#!/usr/bin/env python3
"""Comparator input-referred noise: .noise of both preamplifier stages frozen where the latch releases, each weighted by its own integration window."""

import math
import os
import re
import subprocess
import sys

from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import cmp_cm  # noqa: E402
from adcmeasure import crossings, read_columns, read_wrdata  # noqa: E402

BOLTZMANN = 1.380649e-23

# Noise sweep. Below 1 kHz the noise moves slower than a 1 ms record and shows
# as offset, so the integral starts there.
F_LOW = 1e3
F_HIGH = 1e11
PER_DECADE = 20
F_AC = 1e6

# Dense grid of the window integrals: a log grid up to 1/T, then steps of
# 1/(20 T) up to 100/T, and the 1/f^2 asymptote of the window beyond.
LOG_POINTS = 200
LINEAR_TOP = 100
LINEAR_STEP = 1 / 20
WINDOW_SAMPLES = 2000
WHITE_FREQUENCY = 100e6

METHOD = ("frozen .noise at the latch release (P1/Q1, P2/Q2 held): P1/Q1 current noise "
          "through a boxcar of T_int, P2/Q2 current noise through the sub stage's leaky "
          "integrator and M31/M41, referred to the same two-stage signal gain")

# Why two stages. A single .noise of the P1/Q1 current with P2/Q2 held misses
# the sub preamplifier, which carries the whole gain at low common mode (the main
# pair is off below its threshold and still weak where the latch releases at
# 0.39 V). Letting P2/Q2 float in .noise would treat the sub stage as running
# forever, so its noise would grow as 1/f^2 without the reset that bounds it.
# We therefore hold all four nodes, take the two current spectra separately and
# the small-signal links between them from an .ac run, and weight each source
# by its own window in time: a boxcar of T_int into P1/Q1, and into P2/Q2 the
# response of C2 (leaking through the sub pair's output conductance) seen
# through M31/M41 until the release. The signal gain takes the same path, so
# the result reduces to S/(2 T_int gm^2) for a white main-pair noise alone.


def run_ngspice(directory, name, text):
    """Run a deck in batch and return its output lines; any error raises."""
    lines = cmp_cm.run_ngspice(directory, name, text)
    suspect = [line for line in lines
               if re.search(r"\b(error|nan|singular|timestep too small)\b", line, re.IGNORECASE)]
    if suspect:
        raise RuntimeError(f"ngspice reported problems in {name}: " + "; ".join(suspect[:5]))
    if any("klu" in line.lower() for line in lines):
        raise RuntimeError(f"{name} ran with KLU, which gives wrong .noise results")
    return lines


# integration point from the transient

def integration_point(time, clk, p1, q1, p2, q2, vdd):
    """Instants and voltages of the integration phase, from one balanced decision.

    Integration starts when CLK rises through VDD/2 and ends when the P1/Q1 common
    mode falls through VDD/2, where M21/M22 release the latch outputs and their
    difference starts to grow.
    """
    half = vdd / 2
    rising = crossings(time, clk, half, rising=True)
    if len(rising) == 0:
        raise ValueError("CLK never rises through VDD/2")
    start = rising[0]
    common = (np.asarray(p1) + np.asarray(q1)) / 2
    falling = [t for t in crossings(time, common, half, rising=False) if t > start]
    if not falling:
        raise ValueError("P1/Q1 never fall through VDD/2 after CLK rises")
    stop = falling[0]
    if stop - start <= 0:
        raise ValueError("empty integration window")
    sub = (np.interp(stop, time, p2) + np.interp(stop, time, q2)) / 2
    step = 0.05 * (stop - start)
    slope = (np.interp(stop + step, time, common) - np.interp(stop - step, time, common)) / (2 * step)
    if not slope < 0:
        raise ValueError(f"P1/Q1 not falling at the release (slope {slope:.3g} V/s)")
    return {"start": start, "stop": stop, "v_main": half, "v_sub": sub, "slope": slope}


# noise output

def read_spectrum(path):
    """Frequencies and output PSD (squared wrdata onoise_spectrum) of one .noise run."""
    header, table = read_columns(path)
    if header != ["frequency", "onoise_spectrum"]:
        raise ValueError(f"{path}: header is not 'frequency onoise_spectrum': {' '.join(header)}")
    frequency, density = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path}: frequencies are not positive and increasing")
    if np.any(density <= 0):
        raise ValueError(f"{path}: non-positive noise density")
    return frequency, density ** 2


def parse_summary(lines, plot):
    """Integrated output noise of each device from a printed noise summary plot."""
    pattern = re.compile(r"^onoise_total\.m\.(\w+)\.(\w+)\.m\w+\s*=\s*(\S+)$", re.IGNORECASE)
    marker = f"summary {plot}"
    inside = False
    found = {}
    for line in lines:
        text = line.strip()
        if text == marker:
            inside = True
            continue
        if inside and text.startswith("summary "):
            break
        match = pattern.match(text) if inside else None
        if match:
            value = float(match.group(3))
            if not math.isfinite(value):
                raise ValueError(f"noise summary {plot}: {text}")
            if match.group(1).lower() == "xcmp":
                found[match.group(2).lower()] = value
    if not found:
        raise ValueError(f"no device lines in noise summary {plot}")
    return found


def parse_ac(lines, label):
    """Complex v(o1) and v(o2) printed after the line 'ac LABEL'."""
    pattern = re.compile(r"^v\((o[12])\)\s*=\s*(\S+?),(\S+)$", re.IGNORECASE)
    inside = False
    found = {}
    for line in lines:
        text = line.strip()
        if text == f"ac {label}":
            inside = True
            continue
        if inside:
            match = pattern.match(text)
            if match:
                found[match.group(1).lower()] = complex(float(match.group(2)), float(match.group(3)))
            if len(found) == 2:
                break
    if len(found) != 2 or not all(math.isfinite(abs(value)) for value in found.values()):
        raise ValueError(f"ac {label}: v(o1) and v(o2) not both printed")
    return found["o1"], found["o2"]


def parse_currents(lines):
    """DC currents of the four holding sources."""
    pattern = re.compile(r"^i\((v[pq][12])\)\s*=\s*(\S+)$", re.IGNORECASE)
    found = {}
    for line in lines:
        match = pattern.match(line.strip())
        if match:
            found.setdefault(match.group(1).lower(), float(match.group(2)))
    if sorted(found) != ["vp1", "vp2", "vq1", "vq2"]:
        raise ValueError(f"holding currents missing: {sorted(found)}")
    return found


def comparator_devices(netlist):
    """MOS instances of trova_comparator whose terminals are not all one net."""
    devices = []
    inside = False
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1] == "trova_comparator"
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if inside and words[0][0] in "XxMm" and len(words) > 5 and "fet" in words[5]:
                if len({word.lower() for word in words[1:5]}) > 1:
                    devices.append(words[0].lower())
    if not devices:
        raise ValueError(f"{netlist}: no MOS devices in trova_comparator")
    return devices


# windows and integrals

def frequency_grid(t_int, f_low=F_LOW):
    """Dense grid for the window integrals up to LINEAR_TOP / t_int."""
    corner = 1 / t_int
    decades = math.log10(corner / f_low)
    low = np.logspace(math.log10(f_low), math.log10(corner), int(LOG_POINTS * decades) + 1)
    high = np.arange(corner, LINEAR_TOP * corner, LINEAR_STEP * corner)[1:]
    return np.concatenate([low, high, [LINEAR_TOP * corner]])


def window_power(weight, t_int, frequency):
    """|W(f)|^2 of a weight sampled at the midpoints of WINDOW_SAMPLES steps over [0, t_int]."""
    step = t_int / len(weight)
    instants = (np.arange(len(weight)) + 0.5) * step
    power = np.empty(len(frequency))
    for first in range(0, len(frequency), 256):
        block = frequency[first:first + 256]
        phase = np.exp(-2j * np.pi * np.outer(block, instants))
        power[first:first + 256] = np.abs(phase @ weight * step) ** 2
    return power


def sub_weight(t_int, tau, samples=WINDOW_SAMPLES):
    """Charge per unit current injected into P2/Q2 at each instant, before the M31/M41 factor.

    A unit current at s leaves (1 - exp(-(T - s)/tau)) / g on P2/Q2 by the release,
    integrated over time: tau (1 - exp(-(T - s)/tau)) volt-seconds per farad of C2.
    """
    instants = (np.arange(samples) + 0.5) * t_int / samples
    remaining = t_int - instants
    if tau is None or not tau < 1e3 * t_int:
        return remaining
    return -tau * np.expm1(-remaining / tau)


def window_variance(frequency, psd, weight, t_int):
    """Integral of psd(f) |W(f)|^2 from the first frequency of the sweep to infinity."""
    grid = frequency_grid(t_int, frequency[0])
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))
    variance = np.trapezoid(density * window_power(weight, t_int, grid), grid)

    # Beyond the grid |W|^2 averages w_jump^2 / (2 pi f)^2, where w_jump is the
    # step at the window's edges; the psd is held at its last value past the sweep.
    jumps = weight[0] ** 2 + weight[-1] ** 2
    top = grid[-1]
    if frequency[-1] > top:
        beyond = frequency > top
        tail_frequency = np.concatenate([[top], frequency[beyond]])
        tail_density = np.concatenate([[density[-1]], psd[beyond]])
        variance += np.trapezoid(tail_density * jumps / (2 * np.pi * tail_frequency) ** 2, tail_frequency)
        variance += psd[-1] * jumps / (4 * np.pi ** 2 * frequency[-1])
    else:
        variance += density[-1] * jumps / (4 * np.pi ** 2 * top)
    return variance


def input_sigma(stages, t_int, samples=WINDOW_SAMPLES):
    """Input-referred sigma and equivalent white input PSD of the two-stage preamplifier.

    stages holds for the main stage (P1/Q1) and the sub stage (P2/Q2) the output
    current spectra (frequency, psd in A^2/Hz) and transconductances from the
    input, plus the sub stage's C2, its output conductance and g31 (P1/Q1 current
    per P2/Q2 volt). Currents and gains share one sign convention.
    """
    main, sub = stages["main"], stages["sub"]
    boxcar = np.ones(samples)
    if stages["g_out"] > 0:
        tau = stages["c2"] / stages["g_out"]
    else:
        tau = None
    sub_charge = stages["g31"] / stages["c2"] * sub_weight(t_int, tau, samples)

    gain = main["gm"] * t_int + sub["gm"] * np.mean(sub_charge) * t_int
    if not abs(gain) > 0:
        raise ValueError("zero signal gain")

    variance = (window_variance(main["frequency"], main["psd"], boxcar, t_int)
                + window_variance(sub["frequency"], sub["psd"], sub_charge, t_int))
    white_main = np.interp(WHITE_FREQUENCY, main["frequency"], main["psd"])
    white_sub = np.interp(WHITE_FREQUENCY, sub["frequency"], sub["psd"])
    white = (white_main * t_int + white_sub * np.mean(sub_charge ** 2) * t_int) / 2
    sigma = math.sqrt(variance) / abs(gain)
    psd = 2 * t_int * white / gain ** 2
    if not (math.isfinite(sigma) and sigma > 0 and math.isfinite(psd) and psd > 0):
        raise ValueError(f"input noise not positive: sigma {sigma}, psd {psd}")
    return sigma, psd, gain


# decks

def transient_deck(header, netlist, vdd, common_mode, path):
    stop = cmp_cm.FIRST_EDGE + cmp_cm.EVALUATE
    nodes = "v(clk) v(xcmp.p1) v(xcmp.q1) v(xcmp.p2) v(xcmp.q2)"
    return cmp_cm.circuit(header, netlist, vdd) + f"""
.control
set wr_vecnames
set wr_singlescale
save {nodes}
alterparam vcm = {common_mode}
reset
tran 10p {stop:.6g} 0 10p
wrdata {path} {nodes}
.endc
.end
"""


def frozen_deck(header, netlist, vdd, common_mode, point, main_path, sub_path):
    sweep = f"dec {PER_DECADE} {F_LOW:g} {F_HIGH:g} 1"
    return f"""* TROVA comparator frozen at the latch release
.include {header}
.include {netlist}

vsupply vdd 0 {vdd}
vclock clk 0 {vdd}

* differential input about the common mode
vdiff diff 0 dc 0 ac 1
vcm cm 0 {common_mode}
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5
xcmp inp inn clk outp outn vdd 0 trova_comparator

* integrating nodes held where the release finds them
vp1 xcmp.p1 0 dc {point['v_main']:.6g}
vq1 xcmp.q1 0 dc {point['v_main']:.6g}
vp2 xcmp.p2 0 dc {point['v_sub']:.6g} ac 0
vq2 xcmp.q2 0 dc {point['v_sub']:.6g} ac 0

* differential currents into P1/Q1 and P2/Q2
hp1 np1 0 vp1 1
hq1 o1 np1 vq1 -1
hp2 np2 0 vp2 1
hq2 o2 np2 vq2 -1

.control
set wr_vecnames
set wr_singlescale
op
print i(vp1) i(vq1) i(vp2) i(vq2)

noise v(o1) vdiff {sweep}
setplot noise1
wrdata {main_path} onoise_spectrum
setplot noise2
echo "summary main"
print all

noise v(o2) vdiff {sweep}
setplot noise3
wrdata {sub_path} onoise_spectrum
setplot noise4
echo "summary sub"
print all
echo "summary end"

ac lin 1 {F_AC:g} {F_AC:g}
echo "ac input"
print v(o1) v(o2)
alter vdiff acmag = 0
alter vp2 acmag = 0.5
alter vq2 acmag = -0.5
ac lin 1 {F_AC:g} {F_AC:g}
echo "ac sub"
print v(o1) v(o2)
.endc
.end
"""


def noise_sigma(header, netlist, directory, vdd, common_mode):
    """Input-referred noise of the comparator at one common mode."""
    tag = f"{common_mode:.4f}".replace(".", "p")

    # balanced decision for the integration window
    waves = os.path.join(directory, f"noise_tran_{tag}.txt")
    run_ngspice(directory, f"noise_tran_{tag}", transient_deck(header, netlist, vdd, common_mode, waves))
    names = ["v(clk)", "v(xcmp.p1)", "v(xcmp.q1)", "v(xcmp.p2)", "v(xcmp.q2)"]
    data = read_wrdata(waves, names)
    point = integration_point(data["time"], *(data[name] for name in names), vdd)
    t_int = point["stop"] - point["start"]

    # frozen preamplifier
    main_path = os.path.join(directory, f"noise_main_{tag}.txt")
    sub_path = os.path.join(directory, f"noise_sub_{tag}.txt")
    lines = run_ngspice(directory, f"noise_frozen_{tag}",
                        frozen_deck(header, netlist, vdd, common_mode, point, main_path, sub_path))
    currents = parse_currents(lines)
    main_frequency, main_psd = read_spectrum(main_path)
    sub_frequency, sub_psd = read_spectrum(sub_path)
    main_input, sub_input = parse_ac(lines, "input")
    main_link, sub_drive = parse_ac(lines, "sub")

    # Every MOS of the comparator must reach one of the two outputs.
    contributions = {}
    for plot in ("main", "sub"):
        for device, value in parse_summary(lines, plot).items():
            contributions[device] = contributions.get(device, 0.0) + value
    silent = [device for device in comparator_devices(netlist) if not contributions.get(device, 0.0) > 0]
    if silent:
        raise RuntimeError(f"no noise from {', '.join(silent)} at {common_mode} V")

    # Holding-source currents are positive into P and Q from the devices, so a
    # driven P2/Q2 returns -(g_out + j w C2) per volt.
    omega = 2 * math.pi * F_AC
    stages = {
        "main": {"frequency": main_frequency, "psd": main_psd, "gm": main_input.real},
        "sub": {"frequency": sub_frequency, "psd": sub_psd, "gm": sub_input.real},
        "g31": main_link.real,
        "c2": -sub_drive.imag / omega,
        "g_out": -sub_drive.real,
    }
    if not stages["c2"] > 0:
        raise RuntimeError(f"P2/Q2 capacitance not positive at {common_mode} V: {stages['c2']:.3g} F")
    sigma, psd, gain = input_sigma(stages, t_int)

    # kT/C of P1/Q1 seen at the input, a floor for the thermal part
    c1 = abs((currents["vp1"] + currents["vq1"]) / 2 / point["slope"])
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    floor = math.sqrt(2 * BOLTZMANN * temperature / c1) / abs(gain / c1)
    if sigma < 0.5 * floor:
        raise RuntimeError(f"sigma {sigma:.3g} V is below half the kT/C floor {floor:.3g} V at {common_mode} V")

    return {
        "sigma_v": sigma,
        "t_int_s": t_int,
        "psd_v2_per_hz": psd,
        "method": METHOD,
        "gain_per_volt": gain / c1,
        "c1_f": c1,
        "c2_f": stages["c2"],
        "gm_main_s": stages["main"]["gm"],
        "gm_sub_s": stages["sub"]["gm"],
        "g31_s": stages["g31"],
        "g_out_s": stages["g_out"],
        "ktc_floor_v": floor,
        "v_main": point["v_main"],
        "v_sub": point["v_sub"],
    }


def main():
    header, netlist, directory, vdd = cmp_cm.environment()
    for common_mode in (0.03, 0.39, 0.9, round(vdd - 0.03, 4)):
        result = noise_sigma(header, netlist, directory, vdd, common_mode)
        name = f"{common_mode:.2f}".replace(".", "p")
        print(f"noise_{name}_uv = {result['sigma_v'] * 1e6:.2f}")
        print(f"{common_mode} V: T_int {result['t_int_s'] * 1e9:.3f} ns, "
              f"white {math.sqrt(result['psd_v2_per_hz']) * 1e9:.2f} nV/rtHz, "
              f"gain {result['gain_per_volt']:.2f}, C1 {result['c1_f'] * 1e15:.1f} fF, "
              f"C2 {result['c2_f'] * 1e15:.1f} fF, gm main {result['gm_main_s'] * 1e6:.2f} uS, "
              f"gm sub {result['gm_sub_s'] * 1e6:.2f} uS, g31 {result['g31_s'] * 1e6:.2f} uS, "
              f"g_out {result['g_out_s'] * 1e6:.2f} uS, kT/C floor {result['ktc_floor_v'] * 1e6:.1f} uV",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
