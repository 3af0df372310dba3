import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import blocks  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model_blocks"


# offset from the integrator's steps

def idle_cycles(offset, gain=0.37, dvr=0.35, cycles=64):
    """A first-order loop at u = 0 with a known offset, as the transistor run would give it."""
    state, outputs, decisions = 0.01, [0.01], []
    for _ in range(cycles):
        bit = 1 if state > 0 else 0
        state = state + gain * (offset - dvr * (2 * bit - 1))
        decisions.append(bit)
        outputs.append(state)
    return outputs, decisions


@pytest.mark.parametrize("offset", [7.8e-3, -3.1e-3, 0.0])
def test_offset_known_answer(offset):
    outputs, decisions = idle_cycles(offset, gain=1 / 3)
    assert blocks.offset_from_cycles(outputs, decisions, 0.35) == pytest.approx(offset, abs=2e-5)


def test_offset_charge_gain_hardly_enters():
    # the drawn core's charge gain is about 0.37, the accounting assumes 1/3
    outputs, decisions = idle_cycles(5e-3, gain=0.37)
    assert blocks.offset_from_cycles(outputs, decisions, 0.35) == pytest.approx(5e-3, abs=1e-4)


def test_offset_sign_follows_the_bits():
    high = blocks.offset_from_cycles(*idle_cycles(4e-3), 0.35)
    low = blocks.offset_from_cycles(*idle_cycles(-4e-3), 0.35)
    assert high > 3e-3 and low < -3e-3


def test_offset_of_a_loop_that_runs_away_is_large_not_an_error():
    # a DAC that gives nothing for d = 0 leaves the bit at 0 and the output drifting down
    outputs = list(np.linspace(0, -0.64, 65))
    value = blocks.offset_from_cycles(outputs, [0] * 64, 0.35)
    assert value == pytest.approx(-0.01 * 3 - 0.35, rel=1e-6)


def test_offset_too_short_fails():
    outputs, decisions = idle_cycles(1e-3, cycles=8)
    with pytest.raises(blocks.BlockError):
        blocks.offset_from_cycles(outputs, decisions, 0.35)


def test_offset_length_mismatch_fails():
    outputs, decisions = idle_cycles(1e-3)
    with pytest.raises(blocks.BlockError):
        blocks.offset_from_cycles(outputs[:-1], decisions, 0.35)


# spectra and fits

def test_integrate_white_band():
    frequency = np.linspace(0, 1000, 1001)
    assert blocks.integrate(frequency, np.full_like(frequency, 2e-12)) == pytest.approx(2e-9)


def test_flicker_fit_known_answer():
    frequency = np.logspace(0, 4, 41)
    psd = 2.4e-10 / frequency + 3e-15
    flicker, white = blocks.fit_flicker(frequency, psd, 1, 1e4)
    assert flicker == pytest.approx(2.4e-10, rel=1e-3)
    assert white == pytest.approx(3e-15, rel=1e-2)


def test_lowpass_fit_known_answer():
    frequency = np.logspace(-1, 7, 81)
    psd = 1e-12 / frequency + 4e-11 / (1 + (frequency / 1500) ** 2) + 1e-15
    flicker, level, corner, white = blocks.fit_lowpass(frequency, psd, 0.1, 1e7)
    assert flicker == pytest.approx(1e-12, rel=0.05)
    assert level == pytest.approx(4e-11, rel=0.05)
    assert corner == pytest.approx(1500, rel=0.05)
    assert white == pytest.approx(1e-15, rel=0.1)


def test_spectrum_squares_the_density():
    frequency, psd = blocks.spectrum(CASES / "spectrum.txt")
    assert frequency[0] == 1.0
    assert psd[0] == pytest.approx(4e-18)


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "falling.txt", "absent.txt"])
def test_bad_spectrum_fails(name):
    with pytest.raises(blocks.BlockError):
        blocks.spectrum(CASES / name)


def test_printed_value():
    log = "noise\nslope_10p = 2.5e-02\nother = 1\n"
    assert blocks.printed(log, "slope_10p") == pytest.approx(0.025)
    with pytest.raises(blocks.BlockError):
        blocks.printed(log, "slope_1u")
    with pytest.raises(blocks.BlockError):
        blocks.printed("slope_10p = nan?\n", "slope_10p")


def test_leak_at_a_thousand():
    saved = blocks.CP
    try:
        blocks.CP = 0.0
        assert 1 - blocks.leak(1000) == pytest.approx((1 / 3) / 1000, rel=2e-3)
    finally:
        blocks.CP = saved
    assert 1 - blocks.leak(1000) == pytest.approx((1 / 3) / 1000, rel=0.02)


def test_params_file_round_trip(tmp_path):
    values = {key: 1 for key in ["corner", "temp_c", "fmod_hz", "vmid_v", "dvr_v", "cs_f", "ci_f", "cp_f",
                                 "ota_gain_vv", "offset_v", "ktc_rms_v", "ota_rms_v", "ota_flicker_v2"]}
    table = [(1e-11, 1.4), (1e-6, 1.1)]
    noise = [(1e-11, 4e-11, 1500.0, 1e-12, 1e-4, 5e-4)]
    blocks.write_params(tmp_path / "params.txt", values, table, noise)
    lines = (tmp_path / "params.txt").read_text().splitlines()
    assert "transfer 2" in lines
    assert "prnoise 1" in lines
    assert lines[-1].split()[2] == "1.500000e+03"


def test_missing_corner_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(blocks.BlockError):
        blocks.corner_settings()


def test_interpolation_error_of_a_log_law_is_zero():
    currents = np.logspace(-11, -6, 21)
    table = np.column_stack([currents, 1.4 - 0.025 * np.log(currents / 1e-11)])
    assert blocks.interpolation_error(table) == pytest.approx(0.0, abs=1e-12)


def test_interpolation_error_sees_curvature():
    currents = np.logspace(-11, -6, 21)
    logs = np.log(currents / 1e-11)
    table = np.column_stack([currents, 1e-3 * logs ** 2])
    step = logs[1] - logs[0]
    assert blocks.interpolation_error(table) == pytest.approx(1e-3 * step ** 2, rel=1e-6)


def test_shot_ratio_known_answer():
    # 10 pA with 5 pA of dark current: the slope at 10 pA is two thirds of n UT
    thermal = 0.025
    psd = 4 * blocks.CHARGE * thermal ** 2 / 15e-12
    assert blocks.shot_ratio(psd, 10e-12, thermal * 10 / 15, 5e-12) == pytest.approx(1.0, rel=1e-9)
    assert blocks.shot_ratio(psd / 2, 10e-12, thermal * 10 / 15, 5e-12) == pytest.approx(0.5, rel=1e-9)


def test_shot_ratio_without_dark_current():
    psd = 4 * blocks.CHARGE * 0.025 ** 2 / 10e-12
    assert blocks.shot_ratio(psd, 10e-12, 0.025, 0.0) == pytest.approx(1.0, rel=1e-9)
    # the slope enters squared
    assert blocks.shot_ratio(psd, 10e-12, 0.05, 0.0) == pytest.approx(0.25, rel=1e-9)


def test_shot_ratio_bad_inputs_fail():
    with pytest.raises(blocks.BlockError):
        blocks.shot_ratio(4e-11, 10e-12, 0.0, 0.0)
    with pytest.raises(blocks.BlockError):
        blocks.shot_ratio(4e-11, 10e-12, 0.025, -1e-12)
