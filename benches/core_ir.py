#!/usr/bin/env python3
"""Lane drops of the drawn core, from the core_ir bench's node voltages."""
import os
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from netlist_compare import NetlistError, joined_lines, parse  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))

# Read the node voltages
volts = {}
with open(run / "ir_nodes.txt") as f:
    for line in f:
        m = re.match(r"^\s*(\S+)\s*=\s*(\S+)", line)
        if m:
            try:
                volts[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                sys.exit(f"core_ir: unreadable value in line: {line.strip()}")
if not volts:
    sys.exit("core_ir: no node voltages in ir_nodes.txt")

# Read the extracted core and map its ports to the bench's nets
try:
    core = parse(run / "cells.spice").get("core")
    instance = next((text.lower().split() for _, text in joined_lines(run / "run.sp") if text.lower().startswith("xcore ")), None)
except NetlistError as error:
    sys.exit(f"core_ir: {error}")
if core is None:
    sys.exit("core_ir: no core subcircuit in cells.spice")
if not instance or len(instance) != len(core["ports"]) + 2:
    sys.exit("core_ir: the core's instance does not match its ports")
outside = dict(zip(core["ports"], instance[1:-1]))


def base(net):
    return net.split("__")[0]


def voltage(net):
    key = outside.get(net, "xcore." + net)
    if key not in volts:
        sys.exit(f"core_ir: no voltage for {key}")
    return volts[key]


# Group the halves and the returns by the drain they serve
groups = {"half_a": [], "half_b": [], "return_a": [], "return_b": []}
for device in core["devices"].values():
    model, nets = device["model"], device["nets"]
    if len(nets) != 4:
        continue
    drain, gate, source, _ = nets
    if model.endswith("nfet_01v8") and base(gate) == "vg" and base(source) == "ms":
        side = {"xhalves_mid_a": "a", "xhalves_mid_b": "b"}.get(base(drain))
        if side:
            groups["half_" + side].append(voltage(source))
    if model.endswith("pfet_01v8") and base(source) == "vdd" and base(gate) in ("vbp_return", "trim"):
        side = {"xreturns_sa": "a", "xreturns_sb": "b"}.get(base(drain))
        if side:
            groups["return_" + side].append(voltage(source))

for key, values in groups.items():
    if not values:
        sys.exit(f"core_ir: no devices found for {key}")
    print(f"core_ir: {key} has {len(values)} source pieces, {min(values):.6f} to {max(values):.6f} V")

# Report the mean source drop of side a against side b
halves = statistics.fmean(groups["half_a"]) - statistics.fmean(groups["half_b"])
returns = statistics.fmean(groups["return_a"]) - statistics.fmean(groups["return_b"])
print(f"halves_source_diff_uv = {1e6 * halves:.2f}")
print(f"returns_source_diff_uv = {1e6 * returns:.2f}")
