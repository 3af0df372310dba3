import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
SCRIPT = os.path.join(ROOT, "model", "modelrun.py")
sys.path.insert(0, os.path.join(ROOT, "model"))

import modelrun  # noqa: E402
from modelrun import Segment  # noqa: E402

TYPICAL = os.path.join(CASES, "typical.txt")


def case(name):
    return os.path.join(CASES, name)


def cli(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], cwd=ROOT, capture_output=True, text=True)


# parameter file

def test_typical_parameters():
    params = modelrun.load_params(TYPICAL)
    assert params["corner"] == "tt"
    assert params["cs_f"] == 20e-15
    assert params["ota_gain_vv"] == 3162
    assert len(params.transfer) == 121
    assert params.prnoise[0] == (1e-11, 4.28e-11, 1500.0, 1.25e-10, 1e-4)


def test_small_parameters():
    params = modelrun.load_params(case("small.txt"))
    assert params.transfer == [(1e-12, 1.5), (1e-9, 1.3), (1e-6, 1.0)]
    assert len(params.prnoise) == 2


@pytest.mark.parametrize("name, message", [
    ("missing_key.txt", "missing ota_gain_vv"),
    ("short_table.txt", "transfer is short, 3 of 4 rows"),
    ("garbled_number.txt", "'20e-1S' is not a number"),
    ("garbled_row.txt", "'1.5e8x' is not a number"),
    ("falling_transfer.txt", "transfer photocurrents must be positive and rising"),
    ("unknown_key.txt", "unknown key ofset_v"),
    ("absent.txt", "cannot read"),
])
def test_bad_parameters_fail(name, message, tmp_path):
    with pytest.raises(modelrun.ModelError, match=message):
        modelrun.load_params(case(name))
    result = cli(case(name), "--osr", "256", "--segments", "u:0:1", "--out", str(tmp_path))
    assert result.returncode != 0
    assert message in result.stderr


# transfer look-up

def test_vpix_is_linear_in_log_current():
    params = modelrun.load_params(case("small.txt"))
    assert modelrun.vpix(params, 1e-9) == pytest.approx(1.3)
    # a third of the way from 1 pA to 1 nA in ln(iph)
    assert modelrun.vpix(params, 1e-11) == pytest.approx(1.5 - 0.2 / 3)
    assert modelrun.vpix(params, math.sqrt(1e-9 * 1e-6)) == pytest.approx(1.15)
    with pytest.raises(modelrun.ModelError, match="outside the transfer table"):
        modelrun.vpix(params, 2e-6)


def test_full_scale_both_rates():
    assert modelrun.full_scale(256) == 172608
    assert modelrun.full_scale(1024) == 696496
    assert max(modelrun.coefficients(256)) == 1016
    assert max(modelrun.coefficients(1024)) == 1022


# stimulus

def test_segments_parse():
    assert modelrun.parse_segments("iph:1e-11:17, u:-2.5e-4:2") == [
        Segment("iph", 1e-11, 17), Segment("u", -2.5e-4, 2)]


@pytest.mark.parametrize("text, message", [
    ("iph:1e-11", "not kind:value:frames"),
    ("lux:1e-11:3", "neither iph nor u"),
    ("iph:1e-11:x", "garbled"),
    ("iph:0:3", "not positive"),
    ("u:0:0", "0 frames"),
    ("u:nan:2", "not finite"),
])
def test_bad_segments_fail(text, message):
    with pytest.raises(modelrun.ModelError, match=message):
        modelrun.parse_segments(text)


def test_noise_names():
    assert modelrun.parse_noise("all") == {"ktc", "ota", "pr"}
    assert modelrun.parse_noise("none") == set()
    assert modelrun.parse_noise("ktc,pr") == {"ktc", "pr"}
    with pytest.raises(modelrun.ModelError, match="unknown noise source shot"):
        modelrun.parse_noise("ktc,shot")


# runs

def test_signal_follows_the_transfer_and_offset(tmp_path):
    # An offset of +2 mV must raise u; vpix at 10 pA and 1 uA is 1.435 V and 1.135 V.
    params = modelrun.load_params(TYPICAL)
    params.values["offset_v"] = 2e-3
    result = modelrun.run(params, [Segment("iph", 1e-11, 1), Segment("iph", 1e-6, 1), Segment("u", 0.1, 1)],
                          tmp_path, osr=256, noise=())
    signals = [frame.signal for frame in result.frames]
    assert signals == pytest.approx([1.185 - 1.435 + 2e-3, 1.185 - 1.135 + 2e-3, 0.1], abs=1e-9)
    assert [frame.kind for frame in result.frames] == ["iph", "iph", "u"]
    assert result.cycles == 3 * 256
    assert all(value == 0 for frame in result.frames for value in frame.noise.values())


def test_state_carries_across_segments(tmp_path):
    # Splitting one photocurrent into two segments must not restart the loop or the noise.
    whole = modelrun.run(TYPICAL, [Segment("iph", 1e-10, 4)], tmp_path / "whole", osr=256, seed=3)
    split = modelrun.run(TYPICAL, [Segment("iph", 1e-10, 2), Segment("iph", 1e-10, 2)], tmp_path / "split",
                         osr=256, seed=3)
    assert [frame.code for frame in whole.frames] == [frame.code for frame in split.frames]
    assert [frame.noise for frame in whole.frames] == [frame.noise for frame in split.frames]


def test_seed_sets_the_noise(tmp_path):
    stimulus = [Segment("iph", 1e-10, 2)]
    first = modelrun.run(TYPICAL, stimulus, tmp_path / "first", osr=256, seed=5)
    again = modelrun.run(TYPICAL, stimulus, tmp_path / "again", osr=256, seed=5)
    other = modelrun.run(TYPICAL, stimulus, tmp_path / "other", osr=256, seed=6)
    assert [frame.noise for frame in first.frames] == [frame.noise for frame in again.frames]
    assert first.frames[0].noise["ktc"] != other.frames[0].noise["ktc"]


def test_command_line_run(tmp_path):
    result = cli(TYPICAL, "--osr", "256", "--noise", "ktc", "--segments", "iph:1e-11:2,u:0.1:1",
                 "--seed", "2", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "frames = 3" in result.stdout
    osr, frames = modelrun.read_frames(tmp_path / "frames.txt")
    assert osr == 256
    assert [(frame.segment, frame.kind, frame.frame) for frame in frames] == [
        (0, "iph", 0), (0, "iph", 1), (1, "u", 0)]
    assert frames[1].noise["ktc"] != 0
    assert frames[1].noise["ota_white"] == 0


@pytest.mark.parametrize("args, message", [
    (["--segments", "iph:1e-5:2"], "outside the transfer table"),
    (["--segments", "iph:1e-11:2", "--noise", "tkc"], "unknown noise source tkc"),
    (["--segments", "iph:1e-11:2", "--osr", "512"], "invalid choice"),
])
def test_command_line_rejects(args, message, tmp_path):
    result = cli(TYPICAL, "--out", str(tmp_path), *args)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "frames.txt").exists()


def test_photocurrent_outside_the_noise_table(tmp_path):
    # the typical noise table starts at 10 pA, the transfer at 1 pA
    with pytest.raises(modelrun.ModelError, match="outside the prnoise table"):
        modelrun.run(TYPICAL, [Segment("iph", 2e-12, 1)], tmp_path, osr=256)
    result = modelrun.run(TYPICAL, [Segment("iph", 2e-12, 1)], tmp_path, osr=256, noise={"ktc"})
    assert len(result.frames) == 1


def test_model_failure_is_reported(tmp_path, monkeypatch):
    # the model's own check of its input file must stop the run with an error
    original = modelrun.model_input
    monkeypatch.setattr(modelrun, "model_input",
                        lambda *args: original(*args).replace("dvr_v", "dvr"))
    with pytest.raises(modelrun.ModelError, match="vvp exited with 1"):
        modelrun.run(TYPICAL, [Segment("u", 0.0, 1)], tmp_path, osr=256, noise=())
    assert "expected 'dvr_v'" in (tmp_path / "model.log").read_text()


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(modelrun.ModelError, match="iverilog is not installed"):
        modelrun.run(TYPICAL, [Segment("u", 0.0, 1)], tmp_path, osr=256, noise=())
