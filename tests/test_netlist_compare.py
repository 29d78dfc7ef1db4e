#!/usr/bin/env python3
"""Netlist comparison tests"""

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "netlist_compare.py"

REFERENCE = """** sch_path: /a/pair.sch
**.subckt pair d1 d2 g s vss
*.iopin d1
*.iopin d2
XM1 d1 g s vss sky130_fd_pr__nfet_01v8 L=18 W=50 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
+ mult=1 m=1
XM2 d2 g s vss sky130_fd_pr__nfet_01v8 L=18 W=50 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 mult=1 m=1
xload d1 d2 vss load
**.ends

.subckt load a b vss
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=1 m=1
XC2 b vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=1 m=1
.ends
.end
"""

# Same devices in another order, with other line breaks and number spellings
REORDERED = """** sch_path: /b/pair.sch
**.subckt pair d1 d2 g s vss
*.iopin d1
*.iopin d2
xload d1 d2 vss load
XM2 d2 g s vss sky130_fd_pr__nfet_01v8 L=18.0 W=50 nf=1 ad=14.5 as=14.5 pd=100.6
+ ps=100.6 mult=1 m=1
XM1 d1 g s vss sky130_fd_pr__nfet_01v8 L=18 W=50 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 mult=1 m=1
**.ends

.subckt load a b vss
XC2 b vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=1 m=1
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=1 m=1
.ends
.end
"""

# Expected exit status: 0 equal, 1 different, 2 refused
CASES = {
    "reordered": (REORDERED, 0),
    "swapped net": (REFERENCE.replace("XM1 d1 g s", "XM1 s g d1"), 1),
    "changed W": (REFERENCE.replace("XM2 d2 g s vss sky130_fd_pr__nfet_01v8 L=18 W=50", "XM2 d2 g s vss sky130_fd_pr__nfet_01v8 L=18 W=51"), 1),
    "changed model": (REFERENCE.replace("XC2 b vss sky130_fd_pr__cap_mim_m3_1", "XC2 b vss sky130_fd_pr__cap_mim_m3_2"), 1),
    "renamed device": (REFERENCE.replace("XC2 ", "XC3 "), 1),
    "dropped parameter": (REFERENCE.replace("ps=100.6 mult=1 m=1\nxload", "ps=100.6 m=1\nxload"), 1),
    "changed port order": (REFERENCE.replace(".subckt load a b vss", ".subckt load b a vss"), 1),
    "unreadable line": (REFERENCE.replace(".ends\n.end", "?? stray\n.ends\n.end"), 2),
    "no devices": ("**.subckt pair a\n**.ends\n.end\n", 2),
    "missing file": (None, 2),
}


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def main():
    passed = failed = 0
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        reference = scratch / "reference.spice"
        reference.write_text(REFERENCE)

        # Compare each edited copy with the reference
        for name, (text, expected) in CASES.items():
            other = scratch / (name.replace(" ", "_") + ".spice")
            if text is not None:
                other.write_text(text)
            status = run(str(reference), str(other)).returncode
            if status == expected:
                passed += 1
                print(f"test_netlist_compare: {name} ok")
            else:
                failed += 1
                print(f"test_netlist_compare: {name} FAILED: exit {status} instead of {expected}")

    # Netlist one cell through xschem from the same commit twice
    result = run("--ref", "HEAD", "--against", "HEAD", "magfet")
    if result.returncode == 0 and "magfet equal" in result.stdout:
        passed += 1
        print("test_netlist_compare: magfet through xschem ok")
    else:
        failed += 1
        print(f"test_netlist_compare: magfet through xschem FAILED: exit {result.returncode}: {result.stdout.strip()}")

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
