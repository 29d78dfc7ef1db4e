#!/usr/bin/env python3
"""Lane drops of the drawn core, from the core_ir bench's node voltages."""
import os
import re
import sys

run = os.environ.get("SIGNOFF_DIR", ".")

# Read the node voltages
volts = {}
with open(os.path.join(run, "ir_nodes.txt")) as f:
    for line in f:
        m = re.match(r"^\s*(\S+)\s*=\s*(\S+)", line)
        if m:
            try:
                volts[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                sys.exit(f"core_ir: unreadable value in line: {line.strip()}")
if not volts:
    sys.exit("core_ir: no node voltages in ir_nodes.txt")

# Find the core's devices in the extracted netlist
lines = open(os.path.join(run, "cells.spice")).read().replace("\n+", " ").splitlines()
inside = False
devices = []
ports = []
for line in lines:
    if line.lower().startswith(".subckt core "):
        inside = True
        ports = line.split()[2:]
        continue
    if inside and line.lower().startswith(".ends"):
        break
    if inside and line[:1] in "Xx":
        fields = line.split()
        model = next((f for f in fields if f.startswith("sky130_fd_pr__")), "")
        nets = fields[1:fields.index(model)] if model else []
        size = dict(re.findall(r"(\w+)=(\S+)", line))
        devices.append((fields[0], model, nets, size))


def base(net):
    return net.split("__")[0].lower()


# Map the core's ports to the bench's nets
deck = open(os.path.join(run, "run.sp")).read().replace("\n+", " ").splitlines()
instance = next((line.split() for line in deck if line.lower().startswith("xcore ")), None)
if not instance or len(instance) != len(ports) + 2:
    sys.exit("core_ir: the core's instance does not match its ports")
outside = dict(zip((p.lower() for p in ports), (n.lower() for n in instance[1:-1])))


def voltage(net):
    key = outside[net.lower()] if net.lower() in outside else "xcore." + net.lower()
    if key not in volts:
        sys.exit(f"core_ir: no voltage for {key}")
    return volts[key]


# Group the halves and the returns by the drain they serve
groups = {"half_a": [], "half_b": [], "return_a": [], "return_b": []}
for name, model, nets, size in devices:
    if len(nets) != 4:
        continue
    drain, gate, source, _ = nets
    if model.endswith("nfet_01v8") and base(gate) == "vg" and base(source) == "ms":
        side = "a" if base(drain) == "xhalves_mid_a" else "b" if base(drain) == "xhalves_mid_b" else None
        if side:
            groups["half_" + side].append(voltage(source))
    if model.endswith("pfet_01v8") and base(source) == "vdd" and base(gate) in ("vbp_return", "trim"):
        side = "a" if base(drain) == "xreturns_sa" else "b" if base(drain) == "xreturns_sb" else None
        if side:
            groups["return_" + side].append(voltage(source))

for key, values in groups.items():
    if not values:
        sys.exit(f"core_ir: no devices found for {key}")
    print(f"core_ir: {key} has {len(values)} source pieces, {min(values):.6f} to {max(values):.6f} V")

# Report the mean source drop of side a against side b
def mean(values):
    return sum(values) / len(values)

print(f"halves_source_diff_uv = {1e6 * (mean(groups['half_a']) - mean(groups['half_b'])):.2f}")
print(f"returns_source_diff_uv = {1e6 * (mean(groups['return_a']) - mean(groups['return_b'])):.2f}")
