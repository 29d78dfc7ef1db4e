#!/usr/bin/env python3
"""Netlist comparison of redrawn schematics"""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class NetlistError(Exception):
    pass


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def same_value(first, second):
    a, b = number(first), number(second)
    if a is not None and b is not None:
        return a == b
    return first == second


def joined_lines(path):
    """Lines of a SPICE netlist with continuations joined, as (line number, text)"""
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    for number_, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if text.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"{path}:{number_}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        elif text:
            lines.append((number_, text))
    return lines


def parse(path):
    """Subcircuits of a netlist: name -> ports, pin directions, devices and other statements"""
    circuits = {}
    current = None

    def open_circuit(line_number, words):
        if len(words) < 2:
            raise NetlistError(f"{path}:{line_number}: subcircuit without a name")
        name = words[1].lower()
        if name in circuits:
            raise NetlistError(f"{path}:{line_number}: subcircuit {name} defined twice")
        circuits[name] = {"ports": [w.lower() for w in words[2:]], "pins": [], "devices": {}, "other": []}
        return circuits[name]

    for line_number, text in joined_lines(path):
        words = text.split()
        keyword = words[0].lower()

        # Read subcircuit bounds, the top cell's in comments
        if keyword in (".subckt", "**.subckt"):
            if current is not None:
                raise NetlistError(f"{path}:{line_number}: subcircuit opened inside {current}")
            current = open_circuit(line_number, words)
            continue
        if keyword in (".ends", "**.ends"):
            if current is None:
                raise NetlistError(f"{path}:{line_number}: .ends without a subcircuit")
            current = None
            continue

        # Keep pin directions, skip other comments
        if keyword.startswith("*."):
            if current is None:
                raise NetlistError(f"{path}:{line_number}: pin outside a subcircuit")
            current["pins"].append(text.lower())
            continue
        if keyword.startswith("*"):
            continue

        if keyword in (".end",):
            continue
        if keyword.startswith("."):
            circuits.setdefault("", {"ports": [], "pins": [], "devices": {}, "other": []})
            (current or circuits[""])["other"].append(" ".join(words).lower())
            continue
        if not keyword[0].isalpha():
            raise NetlistError(f"{path}:{line_number}: cannot read '{text}'")

        # Split a device into nets, model and parameters
        positional = [w.lower() for w in words[1:] if "=" not in w]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise NetlistError(f"{path}:{line_number}: cannot read parameter '{word}'")
                params[key.lower()] = value.lower()
        if len(positional) < 2:
            raise NetlistError(f"{path}:{line_number}: device '{words[0]}' without nets")
        target = current
        if target is None:
            target = circuits.setdefault("", {"ports": [], "pins": [], "devices": {}, "other": []})
        if keyword in target["devices"]:
            raise NetlistError(f"{path}:{line_number}: device {words[0]} appears twice")
        target["devices"][keyword] = {"nets": positional[:-1], "model": positional[-1], "params": params}

    if current is not None:
        raise NetlistError(f"{path}: subcircuit without .ends")
    if not any(c["devices"] for c in circuits.values()):
        raise NetlistError(f"{path}: no devices")
    return circuits


def differences(before, after):
    found = []
    for name in sorted(set(before) | set(after)):
        label = name or "top level"
        if name not in after:
            found.append(f"{label}: subcircuit missing after")
            continue
        if name not in before:
            found.append(f"{label}: subcircuit only after")
            continue
        old, new = before[name], after[name]
        if old["ports"] != new["ports"]:
            found.append(f"{label}: ports {' '.join(old['ports'])} became {' '.join(new['ports'])}")
        if old["pins"] != new["pins"]:
            found.append(f"{label}: pin directions changed")
        if sorted(old["other"]) != sorted(new["other"]):
            found.append(f"{label}: statements changed")
        for device in sorted(set(old["devices"]) | set(new["devices"])):
            if device not in new["devices"]:
                found.append(f"{label}: {device} missing after")
                continue
            if device not in old["devices"]:
                found.append(f"{label}: {device} only after")
                continue
            a, b = old["devices"][device], new["devices"][device]
            if a["nets"] != b["nets"]:
                found.append(f"{label}: {device} nets {' '.join(a['nets'])} became {' '.join(b['nets'])}")
            if a["model"] != b["model"]:
                found.append(f"{label}: {device} model {a['model']} became {b['model']}")
            for key in sorted(set(a["params"]) | set(b["params"])):
                first, second = a["params"].get(key), b["params"].get(key)
                if first is None or second is None or not same_value(first, second):
                    found.append(f"{label}: {device} {key}={first} became {key}={second}")
    return found


def compare_files(before_path, after_path, label):
    before, after = parse(before_path), parse(after_path)
    found = differences(before, after)
    for line in found:
        print(f"netlist_compare: {label}: {line}")
    devices = sum(len(c["devices"]) for c in after.values())
    if found:
        print(f"netlist_compare: {label} DIFFERS in {len(found)} places")
        return False
    circuits = f"{len(after)} subcircuit" + ("s" if len(after) != 1 else "")
    print(f"netlist_compare: {label} equal, {devices} devices in {circuits}")
    return True


def checkout(ref, folder):
    """Copy the xschem folder of a commit into a scratch folder"""
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", ref, "xschem"], capture_output=True)
    if archive.returncode != 0:
        raise NetlistError(f"git archive {ref}: {archive.stderr.decode().strip()}")
    folder.mkdir(parents=True)
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, check=True)
    return folder / "xschem"


def netlist(schematics, cell, out):
    source = schematics / f"{cell}.sch"
    if not source.is_file():
        raise NetlistError(f"{source}: no such schematic")
    out.mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(schematics / "xschemrc"),
               "--tcl", "set undo_type memory", "-o", str(out), "-N", f"{cell}.spice", str(source)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise NetlistError("xschem is not installed")
    spice = out / f"{cell}.spice"
    if result.returncode != 0 or not spice.is_file() or spice.stat().st_size == 0:
        raise NetlistError(f"xschem could not netlist {source}: {result.stderr.strip()}")
    return spice


def main():
    parser = argparse.ArgumentParser(description="Compare netlists device for device")
    parser.add_argument("--ref", help="commit to netlist the cells from as the reference")
    parser.add_argument("--against", help="commit to compare with, instead of the worktree")
    parser.add_argument("items", nargs="+", help="cells with --ref, or two netlist files")
    args = parser.parse_args()

    try:
        if args.ref is None:
            if len(args.items) != 2 or args.against:
                parser.error("give two netlists, or --ref and cells")
            first, second = map(Path, args.items)
            return 0 if compare_files(first, second, f"{first.name} against {second.name}") else 1

        all_equal = True
        os.makedirs(Path.home() / ".xschem", exist_ok=True)
        with tempfile.TemporaryDirectory() as scratch:
            scratch = Path(scratch)
            reference = checkout(args.ref, scratch / "ref")
            current = checkout(args.against, scratch / "against") if args.against else ROOT / "xschem"
            for cell in args.items:
                where = args.against or "the worktree"
                print(f"netlist_compare: {cell} at {args.ref} against {where}")
                before = netlist(reference, cell, scratch / "out_ref")
                after = netlist(current, cell, scratch / "out_new")
                all_equal &= compare_files(before, after, cell)
        return 0 if all_equal else 1
    except NetlistError as error:
        print(f"netlist_compare: ERROR {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
