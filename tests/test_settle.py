import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import settle  # noqa: E402
from waveform import read_table  # noqa: E402

PERIOD = 18.87e-6
PHI1 = (0.2e-6, 9.405e-6)
PHI2 = (9.635e-6, 18.84e-6)
VDD = 1.8
LN1000 = math.log(1000)


def record(cycles, step=10e-9, ramp=0.0, cm_phi1=0.0, cm_phi2=0.0, kick=0.0):
    """Integ_step columns. cycles holds (window end, step, tau) for each cycle.

    ramp adds a drift in V/s through every transfer phase, cm_phi1 and cm_phi2 put the output common
    mode that far from vocm in each phase, and kick moves out_p for 50 ns after each rise of phi1.
    """
    time = [index * step for index in range(int(round(len(cycles) * PERIOD / step)) + 1)]
    diff, vpix, phi1, phi2, common, bump = [], [], [], [], [], []
    level, start_level, active = 0.0, 0.0, None
    for when in time:
        index = min(int(when // PERIOD), len(cycles) - 1)
        window_end, size, tau = cycles[index]
        local = when - index * PERIOD
        if local >= PHI2[0]:
            if active != index:
                start_level, active = level, index
            level = start_level + size * (1 - math.exp(-(local - PHI2[0]) / tau)) + ramp * (local - PHI2[0])
        diff.append(level)
        vpix.append(0.85 if window_end == "low" else 1.55)
        in_phi1 = PHI1[0] <= local < PHI1[1]
        in_phi2 = PHI2[0] <= local < PHI2[1]
        phi1.append(VDD if in_phi1 else 0.0)
        phi2.append(VDD if in_phi2 else 0.0)
        common.append(cm_phi2 if local >= PHI2[0] or local < PHI1[0] else cm_phi1)
        bump.append(kick if PHI1[0] <= local < PHI1[0] + 50e-9 else 0.0)

    count = len(time)
    return {
        "time": time,
        settle.OUT_P: [0.9 + c + 0.5 * value + b for value, c, b in zip(diff, common, bump)],
        settle.OUT_N: [0.9 + c - 0.5 * value for value, c in zip(diff, common)],
        settle.SUM_P: [0.45] * count,
        settle.SUM_N: [0.47] * count,
        settle.PHI1: phi1,
        settle.PHI2: phi2,
        settle.VPIX: vpix,
        settle.VPOS: [1.2] * count,
        settle.TAIL: [1.1] * count,
        settle.VDD: [VDD] * count,
        settle.VOCM: [0.9] * count,
    }


def lead_in():
    return [("low", 0.01, 0.1e-6)] * settle.LEAD_IN


def test_exponential_step_settles_in_tau_ln1000():
    tau = 0.3e-6
    cycles = lead_in() + [("high", -0.2333, tau), ("low", 0.2333, tau)]
    results, _, _ = settle.measure(record(cycles))

    assert results["low"]["settle"] == pytest.approx(tau * LN1000, rel=0.01)
    assert results["high"]["settle"] == pytest.approx(tau * LN1000, rel=0.01)
    assert results["low"]["step"] == pytest.approx(0.2333, rel=0.01)
    assert results["high"]["step"] == pytest.approx(-0.2333, rel=0.01)
    assert results["low"]["common"] == [pytest.approx(0.46)]
    assert results["high"]["headroom"] == [pytest.approx(0.7)]


@pytest.mark.parametrize("first, second", [(0.2e-6, 0.5e-6), (0.5e-6, 0.2e-6)])
def test_worst_step_wins_in_either_order(first, second):
    cycles = lead_in() + [
        ("high", -0.2333, 0.2e-6),
        ("low", 0.2333, first),
        ("low", 0.0, 0.1e-6),
        ("high", -0.2333, 0.2e-6),
        ("low", 0.2333, second),
    ]
    results, _, _ = settle.measure(record(cycles))
    assert results["low"]["settle"] == pytest.approx(0.5e-6 * LN1000, rel=0.01)
    assert results["high"]["settle"] == pytest.approx(0.2e-6 * LN1000, rel=0.01)


def test_window_ends_are_told_apart():
    cycles = lead_in() + [("high", -0.2333, 0.6e-6), ("low", 0.2333, 0.2e-6)]
    results, _, _ = settle.measure(record(cycles))
    assert results["high"]["settle"] > 2 * results["low"]["settle"]


def test_small_steps_are_not_measured():
    cycles = lead_in() + [("high", -0.2333, 0.2e-6), ("high", 0.02, 1e-6), ("low", 0.2333, 0.2e-6)]
    results, _, _ = settle.measure(record(cycles))
    assert results["high"]["settle"] == pytest.approx(0.2e-6 * LN1000, rel=0.01)


def test_lead_in_is_skipped():
    cycles = [("low", 0.2333, 1e-6)] + lead_in()[1:] + [("high", -0.2333, 0.2e-6), ("low", 0.2333, 0.2e-6)]
    results, _, _ = settle.measure(record(cycles))
    assert results["low"]["settle"] == pytest.approx(0.2e-6 * LN1000, rel=0.01)


def test_one_window_end_missing_fails():
    cycles = lead_in() + [("high", -0.2333, 0.2e-6), ("high", 0.0, 0.2e-6)]
    with pytest.raises(ValueError, match="low window end"):
        settle.measure(record(cycles))


@pytest.mark.parametrize("name", ["garbled_row.txt", "not_a_number.txt", "backwards.txt"])
def test_garbled_tables_fail(name):
    with pytest.raises(ValueError):
        read_table(os.path.join(ROOT, "tests", "cases", name), [])


def test_missing_column_fails():
    path = os.path.join(ROOT, "tests", "cases", "garbled_row.txt")
    with pytest.raises(ValueError, match="missing"):
        read_table(path, [settle.PHI2])


def test_missing_file_fails(tmp_path):
    script = os.path.join(ROOT, "benches", "settle.py")
    result = subprocess.run(
        [sys.executable, script], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_drift_is_taken_out_of_the_linear_settling():
    tau = 0.3e-6
    ramp = 40.0
    cycles = lead_in() + [("high", -0.2333, tau), ("low", 0.2333, tau)]
    results, _, _ = settle.measure(record(cycles, ramp=ramp))
    half = 0.5 * (PHI2[1] - PHI2[0] - settle.END_GUARD)
    for end in ("low", "high"):
        assert results[end]["drift"] == pytest.approx(ramp * half, rel=0.02)
        assert results[end]["linear"] == pytest.approx(tau * LN1000, rel=0.05)
        assert results[end]["settle"] > 1.5 * results[end]["linear"]


@pytest.mark.parametrize("first, second", [(20.0, -60.0), (-60.0, 20.0)])
def test_largest_drift_wins_with_its_sign(first, second):
    tau = 0.2e-6
    one = settle.measure(record(lead_in() + [("high", -0.2333, tau), ("low", 0.2333, tau)], ramp=first))[0]
    two = settle.measure(record(lead_in() + [("high", -0.2333, tau), ("low", 0.2333, tau)], ramp=second))[0]
    assert one["low"]["drift"] * two["low"]["drift"] < 0
    assert abs(settle.worst([one["low"]["drift"], two["low"]["drift"]])) == pytest.approx(
        60.0 * 0.5 * (PHI2[1] - PHI2[0] - settle.END_GUARD), rel=0.02)


def test_common_mode_at_each_phase_end():
    cycles = lead_in() + [("high", -0.2333, 0.2e-6), ("low", 0.2333, 0.2e-6)]
    results, _, _ = settle.measure(record(cycles, cm_phi1=-0.012, cm_phi2=0.018))
    for end in ("low", "high"):
        assert results[end]["cm_phi1"] == [pytest.approx(-0.012, abs=1e-4)]
        assert results[end]["cm_phi2"] == [pytest.approx(0.018, abs=1e-4)]


def test_kick_at_phi1_rise():
    cycles = lead_in() + [("high", -0.2333, 0.2e-6), ("low", 0.2333, 0.2e-6)]
    _, side, differential = settle.measure(record(cycles, kick=0.025))
    assert side == pytest.approx(0.025, rel=0.01)
    assert differential == pytest.approx(0.025, rel=0.01)
    _, side, differential = settle.measure(record(cycles))
    assert side < 1e-3
