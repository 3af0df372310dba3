"""Draws the datasheet's plots from a finished signoff run (build/signoff/pixel by default).

doc/vpix_sweep.png: the photoreceptor's output against photocurrent at every corner, with the window.
doc/pixel_codes.png: the whole pixel's OSR 256 code against photocurrent at every corner and mismatch sample.
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CURRENTS = [1e-11, 1e-10, 1e-9, 1e-8, 1e-7, 1e-6]
DECADES = ["10p", "100p", "1n", "10n", "100n", "1u"]
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold"]
FULL_SCALE = 172608


def read_refs(path="benches/refs.inc"):
    text = open(path).read()
    values = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", text))
    return float(values["vmid"]), float(values["dvr"])


def sweep(run):
    text = open(os.path.join(run, "run.log")).read()
    points = []
    for decade in DECADES:
        match = re.search(rf"^vpix_{decade}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise ValueError(f"{run}: no vpix_{decade}")
        points.append(float(match.group(1)))
    return points


def codes(run):
    rows = [line.split() for line in open(os.path.join(run, "codes.txt")) if not line.startswith("#")]
    return [int(row[1]) for row in rows[1:7]]


def save(figure, axis, ylabel, title, path):
    axis.set_xlabel("photocurrent (A)")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pixel"
    vmid, dvr = read_refs()

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner in CORNERS:
        axis.semilogx(CURRENTS, sweep(os.path.join(out, "spec/pr_dc", corner)), marker="o", label=corner)
    for edge in (vmid - dvr, vmid + dvr):
        axis.axhline(edge, color="grey", linestyle="--", linewidth=0.8)
    save(figure, axis, "vpix (V)", "Photoreceptor output and modulator window (schematic)", "doc/vpix_sweep.png")

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    pixel = os.path.join(out, "spec/pixel")
    for run in sorted(os.listdir(pixel)):
        sample = "sample" in run
        axis.semilogx(CURRENTS, codes(os.path.join(pixel, run)), marker="" if sample else "o",
                      color="grey" if sample else None, linewidth=0.6 if sample else 1.2,
                      label=None if sample else run)
    axis.set_ylim(0, FULL_SCALE)
    save(figure, axis, "OSR 256 code (LSB)", "Whole pixel, schematic: corners, and tt mismatch (grey)",
         "doc/pixel_codes.png")


if __name__ == "__main__":
    main()
