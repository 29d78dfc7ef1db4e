#!/usr/bin/env python3
"""Agreement script tests"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "inl.py"
CASES = ROOT / "tests" / "cases"

# Model and transistor lists, with the expected difference in counts and its field,
# or None where the inputs must be refused
EXPECTED = [
    ("agree_model.txt", "agree_model.txt", (0, None)),
    ("agree_model.txt", "agree_close.txt", (1, None)),
    ("agree_model.txt", "agree_worst_negative.txt", (3, -25)),
    ("agree_model.txt", "agree_worst_positive.txt", (3, 25)),
    ("agree_worst_negative.txt", "agree_model.txt", (3, -25)),
    ("agree_double.txt", "agree_close.txt", (65, -25)),
    ("agree_sign_swapped.txt", "agree_close.txt", (129, 25)),
    ("agree_model.txt", "agree_missing.txt", None),
    ("agree_model.txt", "agree_garbled.txt", None),
    ("agree_model.txt", "absent.txt", None),
]


def figures(output):
    found = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return found


def check(model, transistor, expected):
    command = [sys.executable, str(SCRIPT), "--agree", str(CASES / model), str(CASES / transistor)]
    result = subprocess.run(command, capture_output=True, text=True)
    if expected is None:
        if result.returncode == 0:
            return "accepted inputs that it must refuse"
        return None
    if result.returncode != 0:
        return f"exit {result.returncode}: {result.stderr.strip()}"
    found = figures(result.stdout)
    counts, where = expected
    if found.get("agree_counts") != counts:
        return f"agree_counts {found.get('agree_counts')} instead of {counts}"
    if where is not None and found.get("agree_field") != where:
        return f"worst difference at {found.get('agree_field')} instead of {where}"
    return None


def main():
    passed = failed = 0
    for model, transistor, expected in EXPECTED:
        problem = check(model, transistor, expected)
        name = f"{model} against {transistor}"
        if problem:
            failed += 1
            print(f"test_agreement: {name} FAILED: {problem}")
        else:
            passed += 1
            print(f"test_agreement: {name} ok")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
