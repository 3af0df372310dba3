#!/usr/bin/env python3
"""Spread of the pixel testbench's decade codes over several runs, such as mismatch samples."""

import math
import os
import sys

from pixel_codes import CODES_FILE, CURRENTS, CodesError, read_codes


def decade_codes(folder):
    """Codes of frames 1 to 6 of one run; frame 0 only lets the loop settle and is not read."""
    records = read_codes(os.path.join(folder, CODES_FILE))
    needed = len(CURRENTS) + 1
    if len(records) < needed:
        raise CodesError(f"{folder}: {len(records)} frames, the testbench needs {needed} (lead-in and six decades)")
    return [code for _, code, _, _ in records[1:needed]]


def spread(runs):
    """Per decade (mean, sample standard deviation in LSB, the same in decades), and the mean rise."""
    if len(runs) < 2:
        raise CodesError(f"a spread needs at least 2 runs, {len(runs)} given")

    count = len(runs)
    means = [sum(codes) / count for codes in zip(*runs)]
    deviations = [math.sqrt(sum((code - mean) ** 2 for code in codes) / (count - 1))
                  for codes, mean in zip(zip(*runs), means)]

    # mean of the five decade-to-decade rises of the mean codes
    rise = (means[-1] - means[0]) / (len(means) - 1)
    if rise <= 0:
        raise CodesError(f"the mean code does not rise from {CURRENTS[0]} to {CURRENTS[-1]}")

    rows = [(mean, deviation, deviation / rise) for mean, deviation in zip(means, deviations)]
    return rows, rise


def main(argv):
    folders = argv[1:]
    try:
        runs = [decade_codes(folder) for folder in folders]
        rows, rise = spread(runs)
    except CodesError as error:
        print(f"code_spread: {error}")
        return 1

    print(f"{len(runs)} runs, mean code rise {rise:.1f} LSB a decade")
    print()
    print("| Photocurrent | Mean code | Std (LSB) | Std (decades) |")
    print("|---|---|---|---|")
    for current, (mean, deviation, share) in zip(CURRENTS, rows):
        print(f"| {current} | {mean:.1f} | {deviation:.1f} | {share:.4f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
