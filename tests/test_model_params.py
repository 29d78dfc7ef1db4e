#!/usr/bin/env python3
"""Model parameter script tests"""

import math
import sys
from pathlib import Path

from harness import figures, refused_or_failed, report, run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "model_params.py"
CASES = ROOT / "tests" / "cases"

# Known integrator: 0.35% fixed loss, 0.25 nS leak, 25 pF, and overdriven
# ramps that slow to half their slope at the given swing
KNOWN = {"loss_pct": 0.35, "leak_ns": 0.25, "cap_pf": 25.0}
RAMPS = {
    "integrator_known.txt": {"gain_up": 3600, "swing_up": 1.1, "gain_down": 3000, "swing_down": 1.0},
    "integrator_known_swapped.txt": {"gain_up": 3000, "swing_up": 1.0, "gain_down": 3600, "swing_down": 1.1},
}

# Expected figures and their tolerances, or None where the input must be refused
EXPECTED = {
    "integrator_known.txt": {"loss_pct": (0.35, 0.002), "leak_ns": (0.25, 0.002), "cap_pf": (25.0, 0.01),
                             "swing_pos_v": (1.1, 0.01), "swing_neg_v": (1.0, 0.01),
                             "ota_gain_rest": (3000, 30)},
    "integrator_known_swapped.txt": {"swing_pos_v": (1.0, 0.01), "swing_neg_v": (1.1, 0.01),
                                     "ota_gain_rest": (3000, 30)},
    "integrator_garbled.txt": None,
    "integrator_columns.txt": None,
    "absent.txt": None,
}


def known_table(ramp):
    current = 0.324e-6
    cap = KNOWN["cap_pf"] * 1e-12
    fixed = KNOWN["loss_pct"] / 100
    leak = KNOWN["leak_ns"] * 1e-9
    release = 10e-6
    rows = [" ".join(["time", "vod_h", "vod_d", "vout_up", "vin_up", "vout_down", "vin_down"]),
            "# Written by tests/test_model_params.py --write from its known integrator"]
    # Ramps that slow to half their slope at the given swing
    levels = {"up": [], "down": []}
    for side in levels:
        level = 0.0
        swing = ramp[f"swing_{side}"]
        for step in range(131 * 100):
            if step % 100 == 0:
                levels[side].append(level)
            level += 2.5e-9 * 0.05e6 / (1 + (level / swing) ** 8)
    for step in range(131):
        time = release + step * 0.25e-6
        elapsed = time - release
        direct = current * elapsed / cap
        halves = current * (1 - fixed) / leak * (1 - math.exp(-leak * elapsed / cap))
        level_up = levels["up"][step]
        level_down = levels["down"][step]
        values = [time, -halves, -direct, level_up, 2e-3 + level_up / ramp["gain_up"],
                  -level_down, -2e-3 - level_down / ramp["gain_down"]]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    return "\n".join(rows) + "\n"



def check(name, expected):
    result = run_script(SCRIPT, CASES / name)
    problem = refused_or_failed(result, expected)
    if problem or expected is None:
        return problem
    found = figures(result.stdout)
    for figure, (value, tolerance) in expected.items():
        if abs(found.get(figure, float("nan")) - value) > tolerance:
            return f"{figure} {found.get(figure)} instead of {value}"
    return None


def main():
    if sys.argv[1:] == ["--write"]:
        for name, ramp in RAMPS.items():
            (CASES / name).write_text(known_table(ramp))
            print(f"test_model_params: wrote {name}")
        return 0
    return report("test_model_params", ((name, check(name, expected)) for name, expected in EXPECTED.items()))


if __name__ == "__main__":
    sys.exit(main())
