import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "code_spread")
SCRIPT = os.path.join(ROOT, "benches", "code_spread.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import code_spread  # noqa: E402
from pixel_codes import CodesError  # noqa: E402


def run(*cases):
    folders = [os.path.join(CASES, case) for case in cases]
    return subprocess.run([sys.executable, SCRIPT, *folders], cwd=ROOT,
                          capture_output=True, text=True)


def table(output):
    """Rows of the Markdown table as {photocurrent: (mean, std, decades)}."""
    rows = {}
    for line in output.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 4 and cells[0].endswith("A") and cells[0] != "Photocurrent":
            rows[cells[0]] = tuple(float(cell) for cell in cells[1:])
    return rows


# known answer

def test_known_spread():
    # Each decade holds c - d, c and c + d, so the sample deviation is d exactly (n would give
    # 0.82 d). The mean codes rise by 14000, 16000, 15000, 16000 and 14000, 15000 on average.
    # Frame 0 differs by 60000 between runs and must not count.
    result = run("run_low", "run_mid", "run_high")
    assert result.returncode == 0, result.stdout
    assert "3 runs, mean code rise 15000.0 LSB a decade" in result.stdout

    assert table(result.stdout) == {
        "10 pA": (20000.0, 150.0, 0.0100),
        "100 pA": (34000.0, 300.0, 0.0200),
        "1 nA": (50000.0, 0.0, 0.0),
        "10 nA": (65000.0, 1500.0, 0.1000),
        "100 nA": (81000.0, 30.0, 0.0020),
        "1 uA": (95000.0, 3000.0, 0.2000),
    }


def test_order_of_runs():
    forward = run("run_low", "run_mid", "run_high")
    backward = run("run_high", "run_mid", "run_low")
    assert forward.returncode == backward.returncode == 0
    assert table(forward.stdout) == table(backward.stdout)


def test_two_runs():
    rows, rise = code_spread.spread([[100, 200, 300, 400, 500, 600],
                                     [110, 210, 310, 410, 510, 610]])
    assert rise == 100
    assert rows[0] == pytest.approx((105, 50 ** 0.5, 0.5 ** 0.5 / 10))


# inputs that must fail

@pytest.mark.parametrize("cases, message", [
    (("run_low", "absent"), "cannot read"),
    (("run_low", "garbled"), "garbled line"),
    (("run_low", "short"), "5 frames"),
    (("run_low",), "at least 2 runs, 1 given"),
    ((), "at least 2 runs, 0 given"),
])
def test_bad_input_fails(cases, message):
    result = run(*cases)
    assert result.returncode != 0
    assert message in result.stdout
    assert "|" not in result.stdout


def test_falling_codes_fail():
    with pytest.raises(CodesError, match="does not rise"):
        code_spread.spread([[600, 500, 400, 300, 200, 100],
                            [610, 510, 410, 310, 210, 110]])
