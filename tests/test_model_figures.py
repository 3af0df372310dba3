import math
import os
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
SCRIPT = os.path.join(ROOT, "model", "figures.py")
sys.path.insert(0, os.path.join(ROOT, "model"))

import figures  # noqa: E402
import modelrun  # noqa: E402

TYPICAL = os.path.join(CASES, "typical.txt")
FULL_SCALE_256 = 172608
GAIN_256 = FULL_SCALE_256 / 0.7


def case(name):
    return os.path.join(CASES, name)


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], cwd=ROOT, capture_output=True, text=True)


def printed(output):
    found = {}
    for line in output.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            found[name.strip()] = float(value)
    return found


# peak SNR, known answer

def test_psnr_known_records():
    osr, frames = modelrun.read_frames(case("frames_psnr.txt"))
    result = figures.psnr(frames, osr, modelrun.load_params(TYPICAL))

    # spreads of 100, 200 and 300 LSB pooled in rms, span 0.3 V
    sigma = math.sqrt((100 ** 2 + 200 ** 2 + 300 ** 2) / 3) / GAIN_256
    assert result.points == 3
    assert result.span_v == pytest.approx(0.3, rel=1e-9)
    assert result.sigma_v == pytest.approx(sigma, rel=1e-9)
    assert result.psnr_db == pytest.approx(20 * math.log10(0.3 / sigma), abs=1e-6)
    assert result.psnr_db == pytest.approx(50.69, abs=0.01)

    # +50, -100, +50 LSB off the line at equally spaced u is orthogonal to any line; the codes
    # were rounded to whole LSB, which moves the residual by less than 1 %
    distortion = 50 * math.sqrt(2) / GAIN_256
    assert result.distortion_v == pytest.approx(distortion, rel=0.01)
    assert result.psndr_db == pytest.approx(20 * math.log10(0.3 / math.hypot(sigma, distortion)), abs=0.01)

    # the junk first frames would add volts, not microvolts
    assert result.noise_rms_v["ktc"] == pytest.approx(30e-6, rel=1e-6)
    assert result.noise_rms_v["ota_white"] == pytest.approx(40e-6, rel=1e-6)
    assert result.noise_share["ktc"] == pytest.approx(0.36, abs=1e-6)
    assert result.noise_share["ota_white"] == pytest.approx(0.64, abs=1e-6)
    assert result.noise_share["pr_lowpass"] == 0


def test_psnr_order_of_points():
    osr, frames = modelrun.read_frames(case("frames_psnr.txt"))
    params = modelrun.load_params(TYPICAL)
    count = max(frame.segment for frame in frames)
    reversed_frames = [replace(frame, segment=count - frame.segment) for frame in frames]
    reversed_frames.sort(key=lambda frame: (frame.segment, frame.frame))
    forward = figures.psnr(frames, osr, params)
    backward = figures.psnr(reversed_frames, osr, params)
    assert backward.psnr_db == pytest.approx(forward.psnr_db, abs=1e-9)
    assert backward.distortion_v == pytest.approx(forward.distortion_v, rel=1e-9)


def test_psnr_command_line():
    result = run("psnr", TYPICAL, case("frames_psnr.txt"))
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert found["psnr_db"] == pytest.approx(50.69, abs=0.01)
    assert found["points"] == 3
    assert found["share_ota_white"] == pytest.approx(0.64, abs=1e-4)


def test_input_gain_per_rate():
    assert figures.input_gain(256, 0.35) == pytest.approx(172608 / 0.7)
    assert figures.input_gain(1024, 0.35) == pytest.approx(696496 / 0.7)


# peak SNR, inputs that must fail

def test_psnr_needs_three_frames_a_point():
    osr, frames = modelrun.read_frames(case("frames_psnr.txt"))
    short = [frame for frame in frames if not (frame.segment == 1 and frame.frame > 1)]
    with pytest.raises(figures.FiguresError, match="segment 1 has 2 frames"):
        figures.psnr(short, osr, modelrun.load_params(TYPICAL))


def test_psnr_needs_three_points():
    osr, frames = modelrun.read_frames(case("frames_psnr.txt"))
    with pytest.raises(figures.FiguresError, match="2 photocurrent segments"):
        figures.psnr([frame for frame in frames if frame.segment < 2], osr, modelrun.load_params(TYPICAL))


def test_psnr_needs_the_span_in_the_transfer():
    osr, frames = modelrun.read_frames(case("frames_psnr.txt"))
    params = modelrun.load_params(TYPICAL)
    narrow = modelrun.Params(params.values, [row for row in params.transfer if row[0] <= 1.01e-7],
                             params.prnoise)
    with pytest.raises(figures.FiguresError, match="span"):
        figures.psnr(frames, osr, narrow)


def test_psnr_without_spread_fails():
    osr, frames = modelrun.read_frames(case("frames_psnr.txt"))
    still = [replace(frame, code=50000) for frame in frames]
    with pytest.raises(figures.FiguresError, match="unbounded"):
        figures.psnr(still, osr, modelrun.load_params(TYPICAL))


@pytest.mark.parametrize("name, message", [
    ("frames_garbled.txt", "garbled"),
    ("frames_short_row.txt", "12 fields"),
    ("frames_bad_header.txt", "column header"),
    ("frames_out_of_order.txt", "out of order"),
    ("frames_code_range.txt", "outside 0 to 172608"),
    ("absent.txt", "cannot read"),
])
def test_bad_records_fail(name, message):
    with pytest.raises(modelrun.ModelError, match=message):
        modelrun.read_frames(case(name))
    result = run("psnr", TYPICAL, case(name))
    assert result.returncode != 0
    assert message in result.stderr
    assert "psnr_db" not in result.stdout


# dead zone

@pytest.mark.parametrize("name", ["frames_zone.txt", "frames_zone_reversed.txt"])
def test_dead_zone_known_records(name):
    osr, frames = modelrun.read_frames(case(name))
    zone = figures.dead_zone(frames, osr)
    assert zone.low_v == pytest.approx(-0.02e-3, abs=1e-12)
    assert zone.high_v == pytest.approx(0.03e-3, abs=1e-12)
    assert zone.width_v == pytest.approx(0.05e-3, abs=1e-12)
    assert zone.step_v == pytest.approx(0.01e-3, abs=1e-12)
    assert zone.code == 86304


def test_dead_zone_command_line():
    result = run("deadzone", case("frames_zone_reversed.txt"))
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert found["dead_zone_mv"] == pytest.approx(0.05, abs=1e-9)
    assert found["dead_zone_low_mv"] == pytest.approx(-0.02, abs=1e-9)
    assert found["dead_zone_high_mv"] == pytest.approx(0.03, abs=1e-9)


def test_dead_zone_with_a_moving_centre_is_empty():
    osr, frames = modelrun.read_frames(case("frames_zone.txt"))
    centre = next(frame.segment for frame in frames if frame.kind == "u" and frame.input == 0)
    third = replace(frames[-1], segment=centre, frame=2, input=0.0, code=86305)
    moved = [frame for frame in frames if frame.segment <= centre] + [third]
    moved += [frame for frame in frames if frame.segment > centre]
    zone = figures.dead_zone(moved, osr)
    assert zone.width_v == 0


@pytest.mark.parametrize("name, message", [
    ("frames_zone_open.txt", "reaches the end of the sweep at 0.0500 mV"),
    ("frames_zone_no_zero.txt", "no point at u = 0"),
    ("frames_psnr.txt", "0 u segments"),
])
def test_dead_zone_bad_sweeps_fail(name, message):
    osr, frames = modelrun.read_frames(case(name))
    with pytest.raises(figures.FiguresError, match=message):
        figures.dead_zone(frames, osr)
    result = run("deadzone", case(name))
    assert result.returncode != 0
    assert "dead_zone_mv" not in result.stdout


# spectrum

def test_spectrum_of_a_sine():
    rate, length = 1000.0, 1024
    time = np.arange(16 * length) / rate
    amplitude = 0.3
    frequency, psd = figures.spectrum(amplitude * np.sin(2 * np.pi * 125.0 * time), rate, length)
    peak = np.argmax(psd)
    assert frequency[peak] == pytest.approx(125.0)
    # the Hann window spreads the line over three bins, which together hold its power
    power = np.sum(psd[peak - 2:peak + 3]) * (frequency[1] - frequency[0])
    assert power == pytest.approx(amplitude ** 2 / 2, rel=0.01)


def test_spectrum_of_white_noise():
    rate = 2000.0
    values = np.random.default_rng(7).normal(0.0, 0.5, 2 ** 16)
    frequency, psd = figures.spectrum(values, rate, 512)
    # one-sided: 2 sigma^2 / rate
    assert np.mean(psd[5:-5]) == pytest.approx(2 * 0.25 / rate, rel=0.03)


@pytest.mark.parametrize("length", [7, 4, 2 ** 17])
def test_spectrum_bad_length_fails(length):
    with pytest.raises(figures.FiguresError):
        figures.spectrum(np.zeros(2 ** 16), 1000.0, length)
