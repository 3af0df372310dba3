import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import startup_cm  # noqa: E402

PERIOD = 18.87e-6
PHI1 = (0.2e-6, 9.405e-6)
PHI2 = (9.635e-6, 18.84e-6)
VDD = 1.8


def record(phi2_levels, phi1_levels, bits, vocm=0.9, step=50e-9):
    """Startup columns: the output common mode holds one level through each phase."""
    cycles = len(phi2_levels)
    time = [index * step for index in range(int(round(cycles * PERIOD / step)) + 1)]
    common, d, phi1, phi2 = [], [], [], []
    for when in time:
        index = min(int(when // PERIOD), cycles - 1)
        local = when - index * PERIOD
        common.append(phi1_levels[index] if local < PHI2[0] else phi2_levels[index])
        d.append(VDD if bits[index] else 0.0)
        phi1.append(VDD if PHI1[0] <= local < PHI1[1] else 0.0)
        phi2.append(VDD if PHI2[0] <= local < PHI2[1] else 0.0)

    return {
        "time": time,
        startup_cm.OUT_P: [level + 0.1 for level in common],
        startup_cm.OUT_N: [level - 0.1 for level in common],
        startup_cm.PHI1: phi1,
        startup_cm.PHI2: phi2,
        startup_cm.D: d,
        startup_cm.VOCM: [vocm] * len(time),
    }


def approach(cycles, settled_from, final=0.905):
    """Common mode 0.2 V off until cycle settled_from (counted from 1), then at final."""
    return [final - 0.2 if cycle < settled_from else final for cycle in range(1, cycles + 1)]


def alternating(cycles):
    return [cycle % 2 == 1 for cycle in range(cycles)]


def test_settle_cycles_counts_from_one():
    assert startup_cm.settle_cycles([0.5, 0.7, 0.85, 0.897, 0.9, 0.905]) == 4
    assert startup_cm.settle_cycles([0.9, 0.9, 0.9]) == 1


def test_late_excursion_restarts_the_count():
    samples = [0.5, 0.9, 0.9, 0.93, 0.9, 0.9]
    assert startup_cm.settle_cycles(samples) == 5


def test_known_settling_and_ripple():
    phi2_levels = approach(64, 21)
    phi1_levels = [level + 0.012 for level in phi2_levels]
    result = startup_cm.measure(record(phi2_levels, phi1_levels, alternating(64)))
    assert result["settle_cycles"] == 21
    assert result["cm_error_mv"] == pytest.approx(5.0, abs=0.01)
    assert result["ripple_mv"] == pytest.approx(12.0, abs=0.01)
    assert result["d_toggles"] == 15


def test_ripple_sign_does_not_matter():
    phi2_levels = approach(64, 5)
    phi1_levels = [level - 0.02 for level in phi2_levels]
    result = startup_cm.measure(record(phi2_levels, phi1_levels, alternating(64)))
    assert result["ripple_mv"] == pytest.approx(20.0, abs=0.01)


def test_common_mode_at_a_rail_reads_every_cycle():
    levels = [1.79] * 64
    result = startup_cm.measure(record(levels, levels, alternating(64)))
    assert result["settle_cycles"] == 64
    assert result["cm_error_mv"] == pytest.approx(890.0, abs=0.1)


def test_stuck_bit_reads_every_cycle():
    levels = approach(64, 3)
    result = startup_cm.measure(record(levels, levels, [True] * 64))
    assert result["d_toggles"] == 0
    assert result["settle_cycles"] == 64


def test_too_short_a_record_fails():
    levels = approach(8, 2)
    with pytest.raises(ValueError, match="transfer phases"):
        startup_cm.measure(record(levels, levels, alternating(8)))


def test_missing_file_fails(tmp_path):
    script = os.path.join(ROOT, "benches", "startup_cm.py")
    result = subprocess.run(
        [sys.executable, script], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "settle_cycles" not in result.stdout


def test_garbled_file_fails(tmp_path):
    source = os.path.join(ROOT, "tests", "cases", "garbled_row.txt")
    with open(source) as handle:
        (tmp_path / "startup.txt").write_text(handle.read())
    script = os.path.join(ROOT, "benches", "startup_cm.py")
    result = subprocess.run(
        [sys.executable, script], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True, text=True,
    )
    assert result.returncode != 0
