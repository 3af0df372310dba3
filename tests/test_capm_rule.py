import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "layout", "capm_rule.py")
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# a 2 x 2 um MIM with one more shape, written by KLayout's own module
WRITER = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cell")
top.shapes(layout.layer(89, 44)).insert(db.Box(0, 0, 2000, 2000))
layer, x1, y1, x2, y2 = (int(value) for value in sys.argv[2:7])
if layer:
    top.shapes(layout.layer(layer, 20)).insert(db.Box(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""


def check(tmp_path, layer, box):
    gds = tmp_path / "cell.gds"
    subprocess.run([PYTHON, "-c", WRITER, str(gds), str(layer), *map(str, box)], check=True)
    return subprocess.run([PYTHON, SCRIPT, str(gds)], capture_output=True, text=True)


def test_li1_inside_a_capacitor_fails(tmp_path):
    result = check(tmp_path, 67, (500, 500, 1500, 1000))
    assert result.returncode == 1
    # the four edges of a 1 x 0.5 um box, all inside
    assert "3.000 um of li1" in result.stdout


def test_metal1_crossing_the_outline_counts_its_inner_part(tmp_path):
    result = check(tmp_path, 68, (1500, 900, 3000, 1100))
    assert result.returncode == 1
    assert "met1" in result.stdout


@pytest.mark.parametrize("layer, box", [(69, (500, 500, 1500, 1500)), (67, (2500, 0, 3000, 500)), (0, (0, 0, 0, 0))])
def test_metal2_under_or_li1_beside_passes(tmp_path, layer, box):
    result = check(tmp_path, layer, box)
    assert result.returncode == 0, result.stdout
    assert "clean" in result.stdout


def test_missing_layout_fails(tmp_path):
    result = subprocess.run([PYTHON, SCRIPT, str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert result.returncode != 0
