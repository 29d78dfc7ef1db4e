#!/usr/bin/env python3
"""INL script tests"""

import sys
from pathlib import Path

from harness import figures, refused_or_failed, report, run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "inl.py"
CASES = ROOT / "tests" / "cases"

# Expected INL in counts, the field of the worst code and the slope in counts/mT,
# or None where the input must be refused
EXPECTED = {
    "straight.txt": (0.0, None, 10.24),
    "one_count.txt": (8 / 9, 0.0, 10.24),
    "slope_double.txt": (0.0, None, 20.48),
    "sign_swapped.txt": (0.0, None, -10.24),
    "one_count_41.txt": (1 - 1 / 41 - 47.5 ** 2 / 35875, -47.5, 10 - 47.5 / 35875),
    "worst_negative.txt": (6.0, -12.5, None),
    "worst_positive.txt": (6.0, -12.5, None),
    "asymmetric.txt": (1.0, 0.0, 10.21),
    "nan_code.txt": None,
    "garbled.txt": None,
    "too_few.txt": None,
    "absent.txt": None,
}



def check(name, expected):
    result = run_script(SCRIPT, CASES / name)
    problem = refused_or_failed(result, expected)
    if problem or expected is None:
        return problem
    found = figures(result.stdout)
    counts, where, slope = expected
    if abs(found.get("inl_counts", float("nan")) - counts) > 1e-5:
        return f"inl_counts {found.get('inl_counts')} instead of {counts:.6f}"
    if where is not None and found.get("inl_field") != where:
        return f"worst code at {found.get('inl_field')} instead of {where}"
    if slope is not None and abs(found.get("slope", float("nan")) - slope) > 1e-4:
        return f"slope {found.get('slope')} instead of {slope}"
    return None


def main():
    return report("test_inl", ((name, check(name, expected)) for name, expected in EXPECTED.items()))


if __name__ == "__main__":
    sys.exit(main())
