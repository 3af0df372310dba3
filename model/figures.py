#!/usr/bin/env python3
"""Peak SNR, PSNDR, noise shares and the mid-scale dead zone from the model's frame records."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from modelrun import COMPONENTS, ModelError, full_scale, load_params, read_frames, vpix  # noqa: E402

DARKEST = 10e-12
BRIGHTEST = 1e-6

# a u segment this close to zero is the sweep's centre
ZERO_TOLERANCE = 1e-12


class FiguresError(Exception):
    pass


def input_gain(osr, dvr):
    """Ideal code per volt of input, full scale over the 2 dvr window."""
    return full_scale(osr) / (2 * dvr)


def segments(frames, kind):
    """Frames of each segment of one kind, in record order, as {segment: [frames]}."""
    grouped = {}
    for frame in frames:
        if frame.kind == kind:
            grouped.setdefault(frame.segment, []).append(frame)
    return grouped


def spread(values):
    """Sample standard deviation (n - 1 degrees of freedom)."""
    return float(np.std(np.asarray(values, dtype=float), ddof=1))


def pooled(spreads):
    return math.sqrt(sum(value ** 2 for value in spreads) / len(spreads))


@dataclass
class Peak:
    points: int
    span_v: float
    sigma_v: float
    distortion_v: float
    psnr_db: float
    psndr_db: float
    noise_rms_v: dict
    noise_share: dict


def psnr(frames, osr, params):
    """Peak SNR and PSNDR over the photocurrent segments, first frame of each discarded."""
    gain = input_gain(osr, params["dvr_v"])
    try:
        span = vpix(params, DARKEST) - vpix(params, BRIGHTEST)
    except ModelError as error:
        raise FiguresError(f"the span needs vpix at 10 pA and 1 uA: {error}") from None
    if span <= 0:
        raise FiguresError(f"vpix does not fall from 10 pA to 1 uA (span {span * 1e3:.3f} mV)")

    points = segments(frames, "iph")
    if len(points) < 3:
        raise FiguresError(f"{len(points)} photocurrent segments, at least 3 are needed")

    sigmas, means, inputs = [], [], []
    noise_spreads = {name: [] for name in COMPONENTS}
    for segment, records in points.items():
        kept = records[1:]
        if len(kept) < 2:
            raise FiguresError(f"segment {segment} has {len(records)} frames, at least 3 are needed")
        codes = [frame.code for frame in kept]
        sigmas.append(spread(codes) / gain)
        means.append(float(np.mean(codes)) / gain)
        try:
            inputs.append(params["vmid_v"] - vpix(params, records[0].input))
        except ModelError as error:
            raise FiguresError(f"segment {segment}: {error}") from None
        for name in COMPONENTS:
            noise_spreads[name].append(spread([frame.noise[name] for frame in kept]))

    sigma = pooled(sigmas)
    if sigma == 0:
        raise FiguresError("the codes do not spread at any point, so peak SNR is unbounded")

    # distortion: the mean codes about a straight line against u = vmid - vpix
    slope, intercept = np.polyfit(inputs, means, 1)
    residuals = np.asarray(means) - (slope * np.asarray(inputs) + intercept)
    distortion = math.sqrt(float(np.mean(residuals ** 2)))

    noise_rms = {name: pooled(values) for name, values in noise_spreads.items()}
    total = sum(value ** 2 for value in noise_rms.values())
    share = {name: (value ** 2 / total if total > 0 else 0.0) for name, value in noise_rms.items()}

    return Peak(len(points), span, sigma, distortion, 20 * math.log10(span / sigma),
                20 * math.log10(span / math.hypot(sigma, distortion)), noise_rms, share)


def idle_tone_zone(pole, dvr):
    """Half-width of the leaky loop's mid-scale dead zone, from its two-cycle idle tone.

    With d alternating, v takes two values, va after a 0 and vb after a 1:
        vb = p va + g (u - dvr),  va = p vb + g (u + dvr)
    so va = g (u / (1 - p) + dvr / (1 + p)) and vb = g (u / (1 - p) - dvr / (1 + p)). The tone
    holds while va > 0 >= vb, that is for |u| < dvr (1 - p) / (1 + p), about dvr (1 - p) / 2.
    """
    return dvr * (1 - pole) / (1 + pole)


@dataclass
class DeadZone:
    width_v: float
    low_v: float
    high_v: float
    code: int
    step_v: float


def dead_zone(frames, osr):
    """The run of equal codes around u = 0 in a sweep of u segments.

    A segment's first frame is discarded when it has more than one. A point is flat when every
    frame left has the code of the point at u = 0, and the width runs from the lowest to the
    highest flat point of the run that holds u = 0. Note that a frame in which the bit stream
    never slips reads exactly mid-scale whatever the leak, and an ideal loop slips only once
    every dvr / |u| cycles. A point must therefore be held that long, and for several times
    1 / (1 - p), before the run shows the leak's own zone rather than the frame length's.
    """
    points = []
    for segment, records in segments(frames, "u").items():
        kept = records[1:] if len(records) > 1 else records
        points.append((records[0].input, [frame.code for frame in kept]))
    if len(points) < 3:
        raise FiguresError(f"{len(points)} u segments, a sweep needs at least 3")

    points.sort(key=lambda point: point[0])
    inputs = [u for u, _ in points]
    if any(b == a for a, b in zip(inputs, inputs[1:])):
        raise FiguresError("the sweep holds the same u twice")
    centres = [i for i, u in enumerate(inputs) if abs(u) <= ZERO_TOLERANCE]
    if not centres:
        raise FiguresError("the sweep has no point at u = 0")
    centre = centres[0]

    code = points[centre][1][-1]

    def flat(index):
        return all(value == code for value in points[index][1])

    step = min(b - a for a, b in zip(inputs, inputs[1:]))
    if not flat(centre):
        return DeadZone(0.0, 0.0, 0.0, code, step)

    low = high = centre
    while low > 0 and flat(low - 1):
        low -= 1
    while high < len(points) - 1 and flat(high + 1):
        high += 1
    if low == 0 or high == len(points) - 1:
        edge = inputs[low] if low == 0 else inputs[high]
        raise FiguresError(f"the flat run reaches the end of the sweep at {edge * 1e3:.4f} mV")

    return DeadZone(inputs[high] - inputs[low], inputs[low], inputs[high], code, step)


def spectrum(values, rate, length):
    """One-sided PSD (unit^2/Hz) by Welch's method: Hann window, half overlap, mean removed."""
    values = np.asarray(values, dtype=float)
    if length < 8 or length % 2 or length > len(values):
        raise FiguresError(f"a segment of {length} samples (even, 8 or more) does not fit a record "
                           f"of {len(values)}")
    window = np.hanning(length)
    hop = length // 2
    starts = range(0, len(values) - length + 1, hop)
    total = np.zeros(length // 2 + 1)
    for start in starts:
        piece = values[start:start + length]
        total += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    psd = total / len(starts) / (rate * np.sum(window ** 2))
    psd[1:-1] *= 2
    return np.fft.rfftfreq(length, 1 / rate), psd


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the pixel model's frame records.")
    commands = parser.add_subparsers(dest="command", required=True)
    peak = commands.add_parser("psnr", help="peak SNR, PSNDR and noise shares")
    peak.add_argument("params")
    peak.add_argument("frames")
    zone = commands.add_parser("deadzone", help="width of the mid-scale dead zone")
    zone.add_argument("frames")
    options = parser.parse_args(argv)

    try:
        osr, frames = read_frames(options.frames)
        if options.command == "psnr":
            result = psnr(frames, osr, load_params(options.params))
            print(f"psnr_db = {result.psnr_db:.3f}")
            print(f"psndr_db = {result.psndr_db:.3f}")
            print(f"sigma_uv = {result.sigma_v * 1e6:.3f}")
            print(f"distortion_uv = {result.distortion_v * 1e6:.3f}")
            print(f"span_mv = {result.span_v * 1e3:.3f}")
            print(f"points = {result.points}")
            for name in COMPONENTS:
                print(f"noise_{name}_uv = {result.noise_rms_v[name] * 1e6:.3f}")
            for name in COMPONENTS:
                print(f"share_{name} = {result.noise_share[name]:.4f}")
        else:
            result = dead_zone(frames, osr)
            print(f"dead_zone_mv = {result.width_v * 1e3:.4f}")
            print(f"dead_zone_low_mv = {result.low_v * 1e3:.4f}")
            print(f"dead_zone_high_mv = {result.high_v * 1e3:.4f}")
            print(f"dead_zone_step_mv = {result.step_v * 1e3:.4f}")
            print(f"dead_zone_code = {result.code}")
    except (ModelError, FiguresError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
