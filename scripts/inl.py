#!/usr/bin/env python3
"""Integral nonlinearity of a code list"""

import math
import sys


def read_pairs(path):
    pairs = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            text = line.split("#")[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected a field and a code, got {text!r}")
            try:
                pair = (float(fields[0]), float(fields[1]))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {text!r}") from None
            if not all(math.isfinite(value) for value in pair):
                raise ValueError(f"{path}:{number}: not a finite number in {text!r}")
            pairs.append(pair)
    return pairs


def best_fit(pairs):
    if len(pairs) < 3:
        raise ValueError(f"a line and its residue need at least 3 points, not {len(pairs)}")
    count = len(pairs)
    mean_x = sum(x for x, _ in pairs) / count
    mean_y = sum(y for _, y in pairs) / count
    spread = sum((x - mean_x) ** 2 for x, _ in pairs)
    if spread == 0:
        raise ValueError("every point has the same field")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in pairs) / spread
    return slope, mean_y - slope * mean_x


def inl(pairs):
    slope, offset = best_fit(pairs)
    worst = max(pairs, key=lambda pair: abs(pair[1] - (offset + slope * pair[0])))
    return abs(worst[1] - (offset + slope * worst[0])), worst[0], slope, offset


def agreement(model_pairs, transistor_pairs):
    model = dict(model_pairs)
    transistor = dict(transistor_pairs)
    if len(model) != len(model_pairs) or len(transistor) != len(transistor_pairs):
        raise ValueError("a field is listed twice")
    if not model:
        raise ValueError("no codes to compare")
    if set(model) != set(transistor):
        missing = sorted(set(model) ^ set(transistor))
        raise ValueError(f"fields {missing} are not in both lists")
    worst = max(sorted(model), key=lambda field: abs(model[field] - transistor[field]))
    return abs(model[worst] - transistor[worst]), worst


def main():
    arguments = sys.argv[1:]
    if len(arguments) == 3 and arguments[0] == "--agree":
        try:
            counts, where = agreement(read_pairs(arguments[1]), read_pairs(arguments[2]))
        except (OSError, ValueError) as error:
            print(f"inl: {error}", file=sys.stderr)
            return 1
        print(f"agree_counts = {counts:.6g}")
        print(f"agree_field = {where:.6g}")
        return 0
    if len(arguments) != 1:
        print("usage: inl.py PAIRS, or inl.py --agree MODEL_PAIRS TRANSISTOR_PAIRS", file=sys.stderr)
        return 2
    try:
        pairs = read_pairs(arguments[0])
        counts, where, slope, offset = inl(pairs)
    except (OSError, ValueError) as error:
        print(f"inl: {error}", file=sys.stderr)
        return 1
    print(f"points = {len(pairs)}")
    print(f"slope = {slope:.6g}")
    print(f"offset = {offset:.6g}")
    print(f"inl_counts = {counts:.6f}")
    print(f"inl_field = {where:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
