import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "pixel_codes")
SCRIPT = os.path.join(ROOT, "benches", "pixel_codes.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import pixel_codes  # noqa: E402


def run_case(tmp_path, case):
    """Run the post script the way signoff does, on a copy of one case."""
    if case is not None:
        shutil.copy(os.path.join(CASES, case), tmp_path / pixel_codes.CODES_FILE)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(output):
    """Lines of the form name = number, which signoff judges."""
    found = {}
    for line in output.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            found[name.strip()] = float(value)
    return found


def frame_lines(output):
    return {int(line.split()[1]): line for line in output.splitlines() if line.startswith("frame ")}


# full scale

def test_full_scale_matches_both_rates():
    assert pixel_codes.full_scale(256) == 172608
    assert pixel_codes.full_scale(1024) == 696496


# known answer

def test_known_codes(tmp_path):
    result = run_case(tmp_path, "known.txt")
    assert result.returncode == 0, result.stdout

    # rises 15000, 14000, 15000, 14000, 15000; a lead-in frame would add -10000
    assert figures(result.stdout) == {"min_rise_lsb": 14000}

    lines = frame_lines(result.stdout)
    assert sorted(lines) == [1, 2, 3, 4, 5, 6]
    assert "(10 pA) code 20000 density 0.1172" in lines[1]
    assert "(1 uA) code 93000 density 0.5391" in lines[6]
    assert "overload" not in result.stdout


def test_wrapper_output(tmp_path):
    # codes written by the d_cosim wrapper for all ones, all zeros, odd k, k mod 3 = 0,
    # k < 64 and k mod 7 in (1, 2, 4)
    result = run_case(tmp_path, "wrapper_patterns.txt")
    assert result.returncode == 0, result.stdout
    assert figures(result.stdout) == {"min_rise_lsb": -172608}

    lines = frame_lines(result.stdout)
    assert lines[1].endswith("code 172608 density 1.0000 overload")
    assert lines[2].endswith("code 0 density 0.0000 overload")
    assert lines[3].endswith("code 86304 density 0.5000")
    assert lines[6].endswith("code 73976 density 0.4297")


# the smallest rise wherever it lies

@pytest.mark.parametrize("case, expected", [
    ("small_rise_first.txt", 1000),
    ("small_rise_last.txt", 1000),
    ("falling.txt", -15000),
])
def test_smallest_rise(tmp_path, case, expected):
    result = run_case(tmp_path, case)
    assert result.returncode == 0, result.stdout
    assert figures(result.stdout) == {"min_rise_lsb": expected}


def test_overload_flags(tmp_path):
    result = run_case(tmp_path, "overload.txt")
    assert result.returncode == 0, result.stdout
    assert figures(result.stdout) == {"min_rise_lsb": 15000}

    lines = frame_lines(result.stdout)
    flagged = sorted(frame for frame, line in lines.items() if line.endswith("overload"))
    assert flagged == [1, 6]


def test_extra_frames_ignored():
    records = [(frame, 1000 * frame, frame, 256) for frame in range(9)]
    records[7] = (7, 0, 0, 256)
    report, min_rise = pixel_codes.summarize(records)
    assert min_rise == 1000
    assert report[-1] == "2 frames after frame 6 ignored"


# inputs that must fail

@pytest.mark.parametrize("case, message", [
    (None, "cannot read"),
    ("empty.txt", "0 frames"),
    ("short.txt", "6 frames"),
    ("garbled.txt", "garbled line"),
    ("missing_field.txt", "garbled line"),
    ("unknown_code.txt", "garbled line"),
    ("wrong_n.txt", "N = 1024"),
    ("skipped_frame.txt", "frame 4 where 3 was due"),
])
def test_bad_input_fails(tmp_path, case, message):
    result = run_case(tmp_path, case)
    assert result.returncode != 0
    assert message in result.stdout
    assert "min_rise_lsb" not in result.stdout


def test_no_run_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stdout
