#!/usr/bin/env python3
"""Noise contributors"""
import os
import re
import sys
from pathlib import Path


def read_raw(path):
    """Read the names and values of a one-point ASCII raw file."""
    lines = path.read_text().splitlines()
    count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split("\t")[2] for k in range(count)]
    values_at = lines.index("Values:") + 1
    fields = " ".join(lines[values_at:]).split()
    values = [float(v) for v in fields[1:1 + count]]
    if len(values) != count:
        raise ValueError(f"{path}: {len(values)} values for {count} names")
    return dict(zip(names, values))


def device_totals(values):
    """Keep one input-referred total a device, dropping its generators."""
    inputs = {name[2:-1]: value for name, value in values.items() if name.startswith("i(inoise_total")}
    total = inputs.pop("inoise_total")
    devices = {}
    for name, value in inputs.items():
        parts = name.split(".")
        parents = {".".join(parts[:k]) for k in range(2, len(parts))}
        if not parents & inputs.keys():
            devices[name[len("inoise_total."):]] = value
    return total, devices


def instance_lines(netlist):
    """Map each subcircuit and the top level to its instance lines by name."""
    scopes = {"": {}}
    scope = ""
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            scope = words[1].lower()
            scopes[scope] = {}
        elif words[0].lower() == ".ends":
            scope = ""
        elif words[0][0].lower() == "x":
            nets = [w for w in words[1:] if "=" not in w]
            scopes[scope][words[0].lower()] = nets
    return scopes


def describe(device, scopes):
    """Name a device by its model and nets, through the instance path."""
    path = device.split(".")[1:-1]
    model = device.split(".")[-1][1:]
    scope = ""
    for k, name in enumerate(path):
        nets = scopes.get(scope, {}).get(name)
        if nets is None:
            return f"{'.'.join(path)} {model}"
        if k == len(path) - 1:
            return f"{'.'.join(path)} {model.replace('sky130_fd_pr__', '')} ({' '.join(nets[:-1])})"
        scope = nets[-1].lower()
    return f"{'.'.join(path)} {model}"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = read_raw(folder / "noise_totals.raw")
    total, devices = device_totals(values)
    if not devices or total <= 0:
        sys.exit("noise_rank: no device contributions in noise_totals.raw")
    scopes = instance_lines(folder / "cells.spice")
    scopes[""].update(instance_lines(folder / "run.sp")[""])
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)
    covered = sum(v * v for v in devices.values()) / (total * total)
    print(f"noise contributors: {len(devices)} devices, their powers add to {100 * covered:.1f}% of the total")
    for rank, (device, value) in enumerate(ranked[:3], 1):
        share = 100 * value * value / (total * total)
        print(f"noise contributor {rank}: {describe(device, scopes)}, {share:.1f}% of the noise power")


if __name__ == "__main__":
    main()
