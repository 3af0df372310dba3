"""Draws the datasheet's plots from a finished signoff run and the model's long records.

Usage: plots.py [SIGNOFF_RUN [SWEEP_RECORD]], by default build/signoff/pixel and build/sweep.
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import figures  # noqa: E402
import modelrun  # noqa: E402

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


def table(path):
    rows = [line.split() for line in open(path) if line.strip() and not line.startswith("#")]
    return np.array([[float(value) for value in row] for row in rows])


def point_snr(folder, osr):
    """Photocurrents and per-point SNR in dB of one model run of the sign-off."""
    params = modelrun.load_params(os.path.join(folder, "params.txt"))
    _, frames = modelrun.read_frames(os.path.join(folder, f"model_{osr}", "frames.txt"))
    gain = figures.input_gain(osr, params["dvr_v"])
    span = modelrun.vpix(params, figures.DARKEST) - modelrun.vpix(params, figures.BRIGHTEST)
    currents, snr = [], []
    for records in figures.segments(frames, "iph").values():
        currents.append(records[0].input)
        snr.append(20 * np.log10(span / (figures.spread([f.code for f in records[1:]]) / gain)))
    return currents, snr


def model_plots(out, record):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=110, sharey=True)
    for axis, osr in zip(axes, (1024, 256)):
        for corner in CORNERS:
            currents, snr = point_snr(os.path.join(out, "spec/model", corner), osr)
            axis.semilogx(currents, snr, marker=".", label=corner)
        axis.set_title(f"OSR {osr}", fontsize=9)
        axis.set_xlabel("photocurrent (A)")
        axis.legend(fontsize=7)
    axes[0].set_ylabel("span / code spread (dB)")
    figure.suptitle("Model, all noises and the leak: SNR of each photocurrent (noise from .noise, estimates)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/model_snr.png")

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    data = table(os.path.join(record, "psnr_1024.txt"))
    axis.loglog(data[:, 0], data[:, 2] * 1e6, color="black", linewidth=1.6, label="code spread")
    for index, name in enumerate(modelrun.COMPONENTS):
        axis.loglog(data[:, 0], data[:, 3 + index] * 1e6, linewidth=0.9, label=name)
    save(figure, axis, "input-referred rms (uV)", "Model at tt, OSR 1024: each noise through the window",
         "doc/model_noise.png")

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    zones = table(os.path.join(record, "dead_zones.txt"))
    for density in sorted(set(zones[:, 0])):
        rows = zones[zones[:, 0] == density]
        centre = rows[len(rows) // 2]
        axis.plot((rows[:, 1] - centre[1]) * 1e6, rows[:, 2] - centre[2], marker=".", label=f"density {density:.3f}")
    axis.set_xlabel("u from the idle tone's centre (uV)")
    axis.set_ylabel("OSR 1024 code from the centre's (LSB)")
    axis.set_title("Model at tt, noise off: dead zones at the idle tones", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig("doc/dead_zones.png")


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pixel"
    record = sys.argv[2] if len(sys.argv) > 2 else "build/sweep"
    vmid, dvr = read_refs()

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner in CORNERS:
        axis.semilogx(CURRENTS, sweep(os.path.join(out, "spec/pr_dc", corner)), marker="o", label=corner)
    for edge in (vmid - dvr, vmid + dvr):
        axis.axhline(edge, color="grey", linestyle="--", linewidth=0.8)
    save(figure, axis, "vpix (V)", "Photoreceptor output and modulator window (schematic, OTA's bias extracted)",
         "doc/vpix_sweep.png")

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    pixel = os.path.join(out, "spec/pixel")
    for run in sorted(os.listdir(pixel)):
        sample = "sample" in run
        axis.semilogx(CURRENTS, codes(os.path.join(pixel, run)), marker="" if sample else "o",
                      color="grey" if sample else None, linewidth=0.6 if sample else 1.2,
                      label=None if sample else run)
    axis.set_ylim(0, FULL_SCALE)
    save(figure, axis, "OSR 256 code (LSB)",
         "Whole pixel, extracted core: corners, and tt mismatch (grey)", "doc/pixel_codes.png")

    model_plots(out, record)


if __name__ == "__main__":
    main()
