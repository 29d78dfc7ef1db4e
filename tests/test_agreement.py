#!/usr/bin/env python3
"""Agreement script tests"""

import sys
from pathlib import Path

from harness import figures, refused_or_failed, report, run_script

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
    ("agree_model.txt", "agree_nan.txt", None),
    ("agree_model.txt", "absent.txt", None),
]



def check(model, transistor, expected):
    result = run_script(SCRIPT, "--agree", CASES / model, CASES / transistor)
    problem = refused_or_failed(result, expected)
    if problem or expected is None:
        return problem
    found = figures(result.stdout)
    counts, where = expected
    if found.get("agree_counts") != counts:
        return f"agree_counts {found.get('agree_counts')} instead of {counts}"
    if where is not None and found.get("agree_field") != where:
        return f"worst difference at {found.get('agree_field')} instead of {where}"
    return None


def main():
    return report("test_agreement", ((f"{model} against {transistor}", check(model, transistor, expected))
                                     for model, transistor, expected in EXPECTED))


if __name__ == "__main__":
    sys.exit(main())
