#!/usr/bin/env python3
"""The sampling gate's devices per um of width: off leakage, on-conductance and channel charge."""

import os
import re
import subprocess
import sys
from pathlib import Path

# LVT devices of the gate, and the standard PMOS for comparison
DEVICES = [("nfet_01v8_lvt", length) for length in (0.15, 0.18, 0.25, 0.35, 0.5)]
DEVICES += [("pfet_01v8_lvt", length) for length in (0.35, 0.45, 0.5, 0.6, 0.8, 1.0)]
DEVICES += [("pfet_01v8", 0.35)]
WIDTH = 10
CONDUCTANCE_VOLTS = (0.9, 0.95, 1.0, 1.05)
PROBE = 0.005
LINE = re.compile(r"^(leak|cond|charge) (\w+) (\d+p\d+) (\d+p\d+) (\S+)$")


def tag(value):
    return f"{value:.2f}".replace(".", "p")


def name(model):
    return "nlvt" if model == "nfet_01v8_lvt" else "plvt" if model == "pfet_01v8_lvt" else "p"


def deck(header, netlist, vdd):
    """Three groups of single devices: off with the pin at 0.98 VDD and the plate at
    0.02 VDD, fully on with both ends at a voltage, and a gate edge with both ends at
    the input where its channel charge is largest (0.02 VDD for NMOS, 0.98 VDD for PMOS)."""
    pin, plate = 0.98 * vdd, 0.02 * vdd
    area = f"ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * (WIDTH + 0.29)} ps={2 * (WIDTH + 0.29)}"
    lines = ["* TROVA sampling-gate devices", f".include {header}", f".include {netlist}", f"vdd vdd 0 {vdd}",
             f"vpin pin 0 {pin}", f"vplate plate 0 {plate}", "vlevel level 0 0.9", f"vprobe probe level {PROBE}"]
    control = [".control", "op"]
    for index, (model, length) in enumerate(DEVICES):
        device = f"sky130_fd_pr__{model} W={WIDTH} L={length} nf=1 {area}"
        nmos = model.startswith("n")
        body, on, off = ("0", "vdd", "0") if nmos else ("vdd", "0", "vdd")
        edge = f"pwl(0 0 1n 0 2n {vdd})" if nmos else f"pwl(0 {vdd} 1n {vdd} 2n 0)"
        lines += [f"xoff{index} pin {off} leak{index} {body} {device}", f"voff{index} leak{index} plate 0",
                  f"xon{index} level {on} on{index} {body} {device}", f"von{index} on{index} probe 0",
                  f"xq{index} ends{index} gate{index} ends{index} {body} {device}",
                  f"vends{index} ends{index} 0 {plate if nmos else pin}", f"vgate{index} gate{index} 0 {edge}"]
        control.append(f'echo "leak {name(model)} {tag(length)} 0p00 $&i(voff{index})"')
    control += [f"foreach volts {' '.join(str(v) for v in CONDUCTANCE_VOLTS)}", "  alter vlevel dc = $volts", "  op"]
    for index, (model, length) in enumerate(DEVICES):
        control.append(f'  echo "cond {name(model)} {tag(length)} $volts $&i(von{index})"')
    control += ["end", "tran 0.01n 4n"]
    for index, (model, length) in enumerate(DEVICES):
        control += [f"let q{index} = integ(i(vends{index}))", f"let qend{index} = q{index}[length(q{index}) - 1]",
                    f'echo "charge {name(model)} {tag(length)} 0p00 $&qend{index}"']
    control += [".endc", ".end"]
    return "\n".join(lines) + "\n" + "\n".join(control) + "\n"


def parse(lines):
    """Figures per um of width: off leakage in nA, conductance in uS at each voltage,
    channel charge in fC. Every device must have every figure once."""
    figures = {}
    for line in lines:
        words = line.strip().split()
        if not words or words[0] not in ("leak", "cond", "charge"):
            continue
        kind, device, length = words[:3]
        if len(words) != 5:
            raise ValueError(f"cannot read {line.strip()!r}")
        volts = tag(float(words[3])) if kind == "cond" else None
        try:
            value = abs(float(words[4])) / WIDTH
        except ValueError:
            raise ValueError(f"not a number in {line.strip()!r}") from None
        if kind == "leak":
            key, value = f"leak_{device}_l{length}_na_per_um", value * 1e9
        elif kind == "cond":
            key, value = f"cond_{device}_l{length}_at_{volts}_us_per_um", value / PROBE * 1e6
        else:
            key, value = f"charge_{device}_l{length}_fc_per_um", value * 1e15
        if key in figures:
            raise ValueError(f"{key} printed twice")
        figures[key] = value
    expected = len(DEVICES) * (2 + len(CONDUCTANCE_VOLTS))
    if len(figures) != expected:
        raise ValueError(f"{len(figures)} figures, {expected} expected")
    return figures


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise RuntimeError(f"{missing} is not set; run this sweep through signoff") from None
    path = directory / "gate_devices.sp"
    path.write_text(deck(header, netlist, vdd))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (directory / "gate_devices.log").write_text(result.stdout)
    if result.returncode != 0 or any(line.lower().startswith("error") for line in result.stdout.splitlines()):
        raise RuntimeError(f"ngspice failed, see {directory / 'gate_devices.log'}")
    for key, value in parse(result.stdout.splitlines()).items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
