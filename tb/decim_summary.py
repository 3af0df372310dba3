"""Figures of the decimator benches, from their own summary lines."""

import os
import re
import sys

BENCHES = {
    "decim_tb": ("frames_checked", "failures"),
    "decim_reset_tb": ("checks", "x_outputs"),
    "column_tb": ("frames_checked", "codes_checked", "unselected_edges", "failures"),
}

SUMMARY = re.compile(r"SUMMARY (\w+)((?: \w+=\d+)+)")


def read_summary(lines, bench):
    """The one summary line of a bench's log, as a dict of its counts."""
    found = []
    for line in lines:
        if not line.startswith("SUMMARY"):
            continue
        match = SUMMARY.fullmatch(line.rstrip("\n"))
        if not match or match.group(1) != bench:
            raise ValueError(f"{bench}: unparsed summary line {line.strip()!r}")
        pairs = [pair.split("=") for pair in match.group(2).split()]
        names = tuple(name for name, _ in pairs)
        if names != BENCHES[bench]:
            raise ValueError(f"{bench}: summary has {', '.join(names)}")
        found.append({name: int(value) for name, value in pairs})

    if len(found) != 1:
        raise ValueError(f"{bench}: {len(found)} summary lines")
    return found[0]


def figures(summaries):
    decim = summaries["decim_tb"]
    reset = summaries["decim_reset_tb"]
    column = summaries["column_tb"]

    # a bench that checked nothing did not run
    if decim["frames_checked"] == 0 or column["frames_checked"] == 0 or column["codes_checked"] == 0:
        raise ValueError("a bench checked no frame")
    if reset["checks"] == 0:
        raise ValueError("the reset test checked no output")

    readout_failures = column["failures"] + column["unselected_edges"]
    return {
        "failures": decim["failures"] + readout_failures,
        "readout_failures": readout_failures,
        "x_outputs": reset["x_outputs"],
        "frames_checked": decim["frames_checked"] + column["frames_checked"],
    }


def main(argv):
    if len(argv) != 2:
        print("usage: decim_summary.py LOG_FOLDER", file=sys.stderr)
        return 2

    try:
        summaries = {}
        for bench in BENCHES:
            with open(os.path.join(argv[1], bench + ".log")) as log:
                summaries[bench] = read_summary(log, bench)
        result = figures(summaries)
    except (OSError, ValueError) as error:
        print(f"decim_summary: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
