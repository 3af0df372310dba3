import copy
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
sys.path.insert(0, os.path.join(ROOT, "model"))

import figures  # noqa: E402
import modelrun  # noqa: E402
from modelrun import Segment  # noqa: E402

TYPICAL = modelrun.load_params(os.path.join(CASES, "typical.txt"))
DVR = 0.35
FULL_SCALE = 172608
MID_SCALE = FULL_SCALE // 2


def params_with(**values):
    params = copy.deepcopy(TYPICAL)
    params.values.update(values)
    return params


def kept(result, segment):
    """Frames of one segment after its first."""
    return [frame for frame in result.frames if frame.segment == segment][1:]


def pole(gain, cs=20e-15, ci=60e-15, cp=0.0):
    return (ci * (1 + 1 / gain) + cp / gain) / (ci * (1 + 1 / gain) + (cs + cp) / gain)


def dead_zone_half_width(p):
    return figures.idle_tone_zone(p, DVR)


# polarity

def test_polarity_and_density(tmp_path):
    result = modelrun.run(TYPICAL, [Segment("u", 0.25, 3), Segment("u", -0.25, 3), Segment("u", 0.25, 3)],
                          tmp_path, osr=256, noise=())
    for segment, density in ((0, 0.857), (1, 0.143), (2, 0.857)):
        assert (1 + (0.25 if density > 0.5 else -0.25) / DVR) / 2 == pytest.approx(density, abs=5e-4)
        for frame in kept(result, segment):
            assert frame.ones / 256 == pytest.approx(density, abs=0.005)
            assert frame.code / FULL_SCALE == pytest.approx(density, abs=0.002)
    assert kept(result, 0)[0].code > kept(result, 1)[0].code < kept(result, 2)[0].code


def test_code_rises_with_light(tmp_path):
    currents = [1e-11, 1e-9, 1e-7, 1e-6]
    result = modelrun.run(TYPICAL, [Segment("iph", current, 2) for current in currents], tmp_path,
                          osr=256, noise=())
    codes = [kept(result, index)[0].code for index in range(len(currents))]
    assert all(high > low for low, high in zip(codes, codes[1:]))
    # u = 1.185 - 1.435 V at 10 pA
    assert codes[0] == pytest.approx(FULL_SCALE * (1 - 0.25 / DVR) / 2, rel=0.005)


def test_code_gain(tmp_path):
    inputs = [-0.2, -0.1, 0.0123, 0.1, 0.2]
    result = modelrun.run(TYPICAL, [Segment("u", u, 4) for u in inputs], tmp_path, osr=256, noise=())
    means = [np.mean([frame.code for frame in kept(result, index)]) for index in range(len(inputs))]
    slope, intercept = np.polyfit(inputs, means, 1)
    assert slope == pytest.approx(figures.input_gain(256, DVR), rel=0.005)
    assert intercept == pytest.approx(MID_SCALE, abs=100)


# leak

def test_leak_pole_at_60_db(tmp_path):
    result = modelrun.run(params_with(ota_gain_vv=1000.0, cp_f=0.0), [Segment("u", 0.0, 1)], tmp_path,
                          osr=256, noise=())
    assert 1 - result.pole == pytest.approx(1 - pole(1000.0), rel=1e-6)
    assert 1 - result.pole == pytest.approx(3.33e-4, rel=0.002)
    assert result.charge_gain == pytest.approx(1 / 3, rel=1e-8)


def test_idle_tone_zone():
    # dvr (1 - p) / 2 at A = 1000 (3.33e-4) and at the typical 3162 V/V with Cp = 40 fF
    assert figures.idle_tone_zone(1 - 3.33e-4, 0.35) == pytest.approx(0.35 * 3.33e-4 / 2, rel=0.001)
    assert figures.idle_tone_zone(pole(3162.0, cp=40e-15), 0.35) == pytest.approx(18.4e-6, rel=0.01)
    assert figures.idle_tone_zone(1.0, 0.35) == 0


def test_leak_pole_with_summing_node_load(tmp_path):
    result = modelrun.run(TYPICAL, [Segment("u", 0.0, 1)], tmp_path, osr=256, noise=())
    assert 1 - result.pole == pytest.approx(1 - pole(3162.0, cp=40e-15), rel=1e-6)


def locked(frames):
    """Every frame reads exactly mid-scale with half ones: the two-cycle tone never slipped."""
    return all(frame.code == MID_SCALE and frame.ones == 128 for frame in frames)


@pytest.mark.parametrize("gain, scale, expected", [
    (1000.0, 0.7, True),
    (1000.0, -0.7, True),
    (1000.0, 1.4, False),
    (1000.0, -1.4, False),
    (1e9, 0.7, False),
])
def test_leak_holds_the_idle_tone(gain, scale, expected, tmp_path):
    # At A = 1000 the zone is +-0.0583 mV. From the tone at u = 0, an input inside it must never
    # slip, while 1.4 times as far slips within a few thousand cycles. An ideal loop slips once
    # every dvr / u cycles (8580 at 0.7 times), so 47 frames are judged.
    u = scale * dead_zone_half_width(pole(1000.0))
    assert dead_zone_half_width(pole(1000.0)) == pytest.approx(0.0583e-3, rel=0.002)
    result = modelrun.run(params_with(ota_gain_vv=gain, cp_f=0.0),
                          [Segment("u", 0.0, 2), Segment("u", u, 48)], tmp_path, osr=256, noise=())
    assert locked(kept(result, 0))
    assert locked(kept(result, 1)) == expected


def alternating_sweep(step, points):
    """0, +step, -step, +2 step, -2 step, ... so that no point starts far outside the zone."""
    inputs = [0.0]
    for index in range(1, points + 1):
        inputs += [index * step, -index * step]
    return inputs


@pytest.mark.parametrize("gain, flat_mv", [(100.0, 0.5), (1000.0, 0.0)])
def test_leak_sweep_shows_the_zone(gain, flat_mv, tmp_path):
    # A sweep from 0 to +-1 mV in 0.1 mV steps. At A = 100 the zone is +-0.577 mV, so the points up
    # to +-0.5 mV are flat; at A = 1000 it is +-0.058 mV and only u = 0 is. Each point is held 16
    # frames, 14 times 1 / (1 - p) at A = 100, so that the points outside slip.
    half_width = dead_zone_half_width(pole(gain))
    segments = [Segment("u", u, 16) for u in alternating_sweep(0.1e-3, 10)]
    result = modelrun.run(params_with(ota_gain_vv=gain, cp_f=0.0), segments, tmp_path, osr=256, noise=())
    zone = figures.dead_zone(result.frames, 256)
    assert zone.code == MID_SCALE
    assert zone.low_v == pytest.approx(-flat_mv * 1e-3, abs=1e-9)
    assert zone.high_v == pytest.approx(flat_mv * 1e-3, abs=1e-9)
    assert zone.high_v < half_width < zone.high_v + zone.step_v


def test_ideal_loop_sweep_has_no_zone(tmp_path):
    segments = [Segment("u", u, 16) for u in alternating_sweep(0.1e-3, 2)]
    result = modelrun.run(params_with(ota_gain_vv=1e9, cp_f=0.0), segments, tmp_path, osr=256, noise=())
    zone = figures.dead_zone(result.frames, 256)
    assert zone.width_v == 0
