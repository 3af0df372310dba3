#!/usr/bin/env python3
"""Decimated codes of the pixel testbench, one frame per photocurrent decade."""

import os
import sys

CODES_FILE = "codes.txt"
OSR = 256
CODE_LIMIT = 1 << 20
CURRENTS = ("10 pA", "100 pA", "1 nA", "10 nA", "100 nA", "1 uA")


class CodesError(Exception):
    pass


def full_scale(n):
    shift = 8 if n == 1024 else 4
    return sum((k * (n - 1 - k)) >> shift for k in range(n))


def read_codes(path):
    """Return (frame, code, ones, n) tuples from the wrapper's codes file."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise CodesError(f"cannot read {path}: {error.strerror}") from error

    records = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue

        fields = text.split()
        try:
            values = [int(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 4:
            raise CodesError(f"{path}:{number}: garbled line {text!r}")

        frame, code, ones, n = values
        if frame != len(records):
            raise CodesError(f"{path}:{number}: frame {frame} where {len(records)} was due")
        if n != OSR:
            raise CodesError(f"{path}:{number}: frame {frame} has N = {n}, the testbench runs N = {OSR}")
        if not 0 <= code < CODE_LIMIT or not 0 <= ones <= n:
            raise CodesError(f"{path}:{number}: code or count out of range in {text!r}")
        records.append((frame, code, ones, n))
    return records


def summarize(records):
    """Report lines for frames 1 to 6 and the smallest rise between neighbours."""
    needed = len(CURRENTS) + 1
    if len(records) < needed:
        raise CodesError(f"{len(records)} frames, the testbench needs {needed} (lead-in and six decades)")

    # frame 0 is a lead-in frame
    measured = records[1:needed]
    report = []
    for (frame, code, ones, n), current in zip(measured, CURRENTS):
        line = f"frame {frame} ({current}) code {code} density {ones / n:.4f}"
        if code == 0 or code >= full_scale(n):
            line += " overload"
        report.append(line)
    if len(records) > needed:
        report.append(f"{len(records) - needed} frames after frame {needed - 1} ignored")

    codes = [code for _, code, _, _ in measured]
    rises = [after - before for before, after in zip(codes, codes[1:])]
    return report, min(rises)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pixel_codes: SIGNOFF_DIR is not set")
        return 2

    try:
        report, min_rise = summarize(read_codes(os.path.join(folder, CODES_FILE)))
    except CodesError as error:
        print(f"pixel_codes: {error}")
        return 1

    for line in report:
        print(line)
    print(f"min_rise_lsb = {min_rise}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
