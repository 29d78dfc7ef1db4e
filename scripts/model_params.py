#!/usr/bin/env python3
"""Integrator parameters of the real-number model"""

import sys

COLUMNS = ["time", "vod_h", "vod_d", "vout_up", "vin_up", "vout_down", "vin_down"]

# Integrator run: reset released at 10 us, 50 mT through the halves
RELEASE_US = 10.0
CURRENT_UA = 0.324
SEGMENT_US = [2, 6, 10, 14, 18, 22, 26, 30]
SWING_STEP_V = 0.02
REST_V = (0.1, 0.4)


def read_table(path):
    with open(path) as stream:
        header = stream.readline().split()
        if header != COLUMNS:
            raise ValueError(f"{path}: columns {header}, expected {COLUMNS}")
        rows = []
        for number, line in enumerate(stream, 2):
            text = line.split("#")[0].strip()
            if not text:
                continue
            try:
                row = [float(field) for field in text.split()]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {text!r}") from None
            if len(row) != len(COLUMNS):
                raise ValueError(f"{path}:{number}: {len(row)} columns, expected {len(COLUMNS)}")
            rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: too few rows")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path}: time does not increase")
    return columns


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    share = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + share * (ys[high] - ys[low])


def line_fit(xs, ys):
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("no spread to fit a line")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def integrator_loss(columns):
    times = columns["time"]
    marks = [1e-6 * (RELEASE_US + offset) for offset in SEGMENT_US]
    halves = [interpolate(times, columns["vod_h"], mark) for mark in marks]
    direct = [interpolate(times, columns["vod_d"], mark) for mark in marks]

    # Loss of each segment against the halves' swing at its middle
    swings = []
    losses = []
    for index in range(len(marks) - 1):
        step_direct = direct[index + 1] - direct[index]
        if step_direct == 0:
            raise ValueError("the direct integrator did not move")
        losses.append(1 - (halves[index + 1] - halves[index]) / step_direct)
        swings.append(abs(halves[index + 1] + halves[index]) / 2)

    # Fixed share and the share that grows with the swing
    fixed, per_volt = line_fit(swings, losses)
    cap_pf = 1e6 * CURRENT_UA * (marks[-1] - marks[0]) / abs(direct[-1] - direct[0])
    return {"loss_pct": 100 * fixed, "leak_ns": 1e3 * per_volt * CURRENT_UA, "cap_pf": cap_pf}


def linear_range(times, vout, vin, sign):
    levels = [sign * value for value in vout]
    peak = max(levels)
    end = levels.index(peak)
    start = next((index for index, level in enumerate(levels) if level >= REST_V[0] / 2), end)
    rising_times = times[start: end + 1]
    rising = levels[start: end + 1]
    if len(rising) < 2 or rising[0] > REST_V[0]:
        raise ValueError("the overdriven output never reaches the rest range")
    if any(later < earlier for earlier, later in zip(rising, rising[1:])):
        raise ValueError("the overdriven output does not rise steadily")

    # Input needed at each output level
    grid = []
    level = REST_V[0]
    while level <= peak:
        moment = interpolate(rising, rising_times, level)
        grid.append((level, sign * interpolate(times, vin, moment)))
        level = round(level + SWING_STEP_V, 9)
    gains = [((low + high) / 2, SWING_STEP_V / (vin_high - vin_low))
             for (low, vin_low), (high, vin_high) in zip(grid, grid[1:]) if vin_high != vin_low]
    rest = [gain for level, gain in gains if level <= REST_V[1]]
    if not rest:
        raise ValueError("the output never reaches the rest range")
    rest_gain = sorted(rest)[len(rest) // 2]

    # First level where the gain falls to half its rest value
    for (level_low, gain_low), (level_high, gain_high) in zip(gains, gains[1:]):
        if level_high > REST_V[1] and (gain_high < rest_gain / 2 or gain_high <= 0):
            if gain_low == gain_high or gain_high <= 0:
                return level_high, rest_gain, True
            share = (gain_low - rest_gain / 2) / (gain_low - gain_high)
            return level_low + share * (level_high - level_low), rest_gain, True
    return peak, rest_gain, False


def integrator_parameters(path):
    columns = read_table(path)
    parameters = integrator_loss(columns)
    times = columns["time"]
    swing_pos, gain_pos, found_pos = linear_range(times, columns["vout_up"], columns["vin_up"], 1)
    swing_neg, gain_neg, found_neg = linear_range(times, columns["vout_down"], columns["vin_down"], -1)
    parameters.update({
        "swing_pos_v": swing_pos,
        "swing_neg_v": swing_neg,
        "ota_gain_rest": min(gain_pos, gain_neg),
        "swing_ends_found": int(found_pos and found_neg),
    })
    return parameters


def main():
    if len(sys.argv) != 2:
        print("usage: model_params.py INTEGRATOR_TABLE", file=sys.stderr)
        return 2
    try:
        parameters = integrator_parameters(sys.argv[1])
    except (OSError, ValueError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
