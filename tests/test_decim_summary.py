import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases", "decim_summary")
SCRIPT = os.path.join(ROOT, "tb", "decim_summary.py")
sys.path.insert(0, os.path.join(ROOT, "tb"))

import decim_summary  # noqa: E402


def logs(tmp_path, base="clean", replace=None, drop=None):
    """A log folder copied from a case, with one bench's log replaced or dropped."""
    for bench in decim_summary.BENCHES:
        if bench != drop:
            shutil.copy(os.path.join(CASES, base, bench + ".log"), tmp_path / (bench + ".log"))
    if replace:
        bench, case = replace
        shutil.copy(os.path.join(CASES, case), tmp_path / (bench + ".log"))
    return tmp_path


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)


def test_clean_logs_give_zero_failures():
    result = run(os.path.join(CASES, "clean"))
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "failures = 0",
        "readout_failures = 0",
        "x_outputs = 0",
        "frames_checked = 19",
    ]


def test_failures_add_up_per_bench(tmp_path):
    result = run(logs(tmp_path, base="failing"))
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "failures = 10",
        "readout_failures = 7",
        "x_outputs = 7",
        "frames_checked = 19",
    ]


def test_summary_parse_keeps_each_count():
    counts = decim_summary.read_summary(
        ["column_tb mismatch\n", "SUMMARY column_tb frames_checked=4 codes_checked=32 "
         "unselected_edges=2 failures=5\n"], "column_tb")
    assert counts == {"frames_checked": 4, "codes_checked": 32, "unselected_edges": 2, "failures": 5}


@pytest.mark.parametrize("bench, case", [
    ("decim_tb", "garbled_decim_tb.log"),
    ("decim_tb", "renamed_decim_tb.log"),
    ("decim_tb", "idle_decim_tb.log"),
    ("decim_reset_tb", "duplicate_decim_reset_tb.log"),
    ("column_tb", "unfinished_column_tb.log"),
    ("column_tb", "swapped_column_tb.log"),
])
def test_bad_summary_fails(tmp_path, bench, case):
    result = run(logs(tmp_path, replace=(bench, case)))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("bench", list(decim_summary.BENCHES))
def test_missing_log_fails(tmp_path, bench):
    result = run(logs(tmp_path, drop=bench))
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_folder_argument_fails():
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True)
    assert result.returncode != 0
