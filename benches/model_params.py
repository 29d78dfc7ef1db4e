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

    # Keep the ramp up to where it first stops rising, past the end of the range
    start = next((index for index, level in enumerate(levels) if level >= REST_V[0] / 2), None)
    if start is None or levels[start] > REST_V[0]:
        raise ValueError("the overdriven output never reaches the rest range")
    end = start
    while end + 1 < len(levels) and levels[end + 1] > levels[end]:
        end += 1
    rising_times = times[start: end + 1]
    rising = levels[start: end + 1]
    peak = rising[-1]

    # Time and input at each output level
    grid = []
    level = REST_V[0]
    while level <= peak:
        moment = interpolate(rising, rising_times, level)
        grid.append((level, moment, sign * interpolate(times, vin, moment)))
        level = round(level + SWING_STEP_V, 9)
    steps = [((low + high) / 2, SWING_STEP_V / (time_high - time_low), SWING_STEP_V / (vin_high - vin_low))
             for (low, time_low, vin_low), (high, time_high, vin_high) in zip(grid, grid[1:])
             if time_high > time_low and vin_high != vin_low]
    rest = [(slope, gain) for level, slope, gain in steps if level <= REST_V[1]]
    if not rest:
        raise ValueError("the output never reaches the rest range")
    rest_slope = sorted(slope for slope, _ in rest)[len(rest) // 2]
    rest_gain = sorted(gain for _, gain in rest)[len(rest) // 2]

    # First level where the ramp slows to half its rest slope
    for (level_low, slope_low, _), (level_high, slope_high, _) in zip(steps, steps[1:]):
        if level_high > REST_V[1] and slope_high < rest_slope / 2:
            share = (slope_low - rest_slope / 2) / (slope_low - slope_high)
            return level_low + share * (level_high - level_low), rest_gain, True

    # A ramp that stops rising before the run ends has reached its end too
    return peak, rest_gain, end < len(levels) - 1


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
