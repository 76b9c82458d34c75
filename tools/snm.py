#!/usr/bin/env python3
"""Static noise margin from the two halves of a butterfly."""

import argparse
import math
import sys
from pathlib import Path


def read_curve(path):
    """(forced, response) pairs from the last two columns of a wrdata file with a header line."""
    lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two samples")
    pairs = []
    for words in lines[1:]:
        if len(words) != len(lines[0]) or len(words) < 2:
            raise ValueError(f"{path}: a line has {len(words)} fields, not {len(lines[0])}")
        pair = tuple(float(word) for word in words[-2:])
        if not all(map(math.isfinite, pair)):
            raise ValueError(f"{path}: a sample is not finite")
        pairs.append(pair)
    return pairs


def rotated(points):
    """Points (x, y) turned by 45 degrees into (u, v), sorted by u."""
    root = math.sqrt(2)
    return sorted(((x - y) / root, (x + y) / root) for x, y in points)


def interpolate(curve, u):
    """v at u, with u clamped to the curve's own range."""
    u = min(max(u, curve[0][0]), curve[-1][0])
    for (u0, v0), (u1, v1) in zip(curve, curve[1:]):
        if u0 <= u <= u1:
            return v0 if u1 == u0 else v0 + (v1 - v0) * (u - u0) / (u1 - u0)
    raise ValueError(f"no segment holds u = {u}")


def noise_margin(first, second):
    """Side of the largest square in the smaller lobe.

    first holds (QB forced, Q) and second (Q forced, QB), so both are drawn in the plane x = QB, y = Q.
    """
    curve_a = rotated(first)
    curve_b = rotated([(response, forced) for forced, response in second])
    low = max(curve_a[0][0], curve_b[0][0])
    high = min(curve_a[-1][0], curve_b[-1][0])
    if not high > low:
        raise ValueError("the two curves do not overlap")
    steps = 2000
    upper = lower = 0.0
    for step in range(steps + 1):
        u = low + (high - low) * step / steps
        difference = interpolate(curve_a, u) - interpolate(curve_b, u)
        upper, lower = max(upper, difference), min(lower, difference)
    return min(upper, -lower) / math.sqrt(2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run folder with the wrdata files")
    args = parser.parse_args()
    folder = Path(args.folder)
    try:
        for name in ("read", "hold"):
            margin = noise_margin(read_curve(folder / f"snm_{name}_a.txt"), read_curve(folder / f"snm_{name}_b.txt"))
            print(f"{name}_snm_mv = {margin * 1e3:.2f}")
    except (OSError, ValueError) as error:
        sys.exit(f"snm: {error}")


if __name__ == "__main__":
    main()
