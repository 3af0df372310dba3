import copy
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.dirname(__file__))

import figures  # noqa: E402
import modelrun  # noqa: E402
import window_noise  # noqa: E402
from modelrun import COMPONENTS, Segment  # noqa: E402

TYPICAL = modelrun.load_params(os.path.join(CASES, "typical.txt"))
FMOD = 52994.2
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23


def quiet(**values):
    """Typical parameters with every source at zero, then the given values."""
    params = copy.deepcopy(TYPICAL)
    params.values.update(ktc_rms_v=0.0, ota_rms_v=0.0, ota_flicker_v2=0.0)
    params.values.update(values)
    params.prnoise = [(iph, 0.0, 1.0, 0.0, 0.0) for iph, *_ in params.prnoise]
    return params


def photoreceptor(psd=0.0, corner=1.0, flicker=0.0, white=0.0, **values):
    """Quiet parameters with a flat photoreceptor noise table."""
    params = quiet(**values)
    params.prnoise = [(iph, psd, corner, flicker, white) for iph, *_ in params.prnoise]
    return params


def currents(count):
    return [10 ** (-11 + 5 * index / (count - 1)) for index in range(count)]


def spreads(result, component):
    """Pooled frame-to-frame spread of the codes (in volts) and of one source's linear path."""
    peak = figures.psnr(result.frames, result.osr, TYPICAL)
    return peak.sigma_v, peak.noise_rms_v[component], peak.noise_rms_v


# each source alone, large enough that the codes show it over quantization

SINGLE = {
    "ktc": (lambda: quiet(ktc_rms_v=0.02), {"ktc"}),
    "ota_white": (lambda: quiet(ota_rms_v=0.02), {"ota"}),
    "pr_white": (lambda: photoreceptor(white=0.02), {"pr"}),
    "pr_lowpass": (lambda: photoreceptor(psd=4.28e-9, corner=1500.0), {"pr"}),
    "ota_flicker": (lambda: quiet(ota_flicker_v2=4e-7), {"ota"}),
    "pr_flicker": (lambda: photoreceptor(flicker=4e-7), {"pr"}),
}


def expected_spread(component, frames):
    if component in ("ktc", "ota_white", "pr_white"):
        return window_noise.white_spread(0.02, 256)
    if component == "pr_lowpass":
        return window_noise.lowpass_spread(4.28e-9, 1500.0, FMOD, 256, frames)
    return window_noise.flicker_spread(4e-7, FMOD, 256, frames)


@pytest.mark.parametrize("component", list(SINGLE))
def test_single_source_spread(component, tmp_path):
    # White and low-pass sources: 10 photocurrents of 40 frames after the discarded one, so the
    # pooled spread scatters by about 3.5 %. Flicker: 48 groups of 16 frames, as the peak SNR
    # bench measures it; a single group's spread scatters by about 20 %.
    make_params, sources = SINGLE[component]
    flicker = component.endswith("flicker")
    count, frames = (48, 16) if flicker else (10, 40)
    result = modelrun.run(make_params(), [Segment("iph", iph, frames + 1) for iph in currents(count)],
                          tmp_path, osr=256, noise=sources, seed=11)

    code_spread, linear_spread, every = spreads(result, component)
    expected = expected_spread(component, frames)
    assert linear_spread == pytest.approx(expected, rel=0.10)
    assert code_spread == pytest.approx(expected, rel=0.10)

    # the same noise seen by the codes and by the linear path, quantization aside
    assert code_spread == pytest.approx(linear_spread, rel=0.03)
    assert all(every[name] == 0 for name in COMPONENTS if name != component)


def test_white_window_gain():
    # sum c^2 / (sum c)^2 against the usual 1.2 / N
    assert window_noise.noise_gain(256) * 256 == pytest.approx(1.205, abs=0.001)
    assert window_noise.noise_gain(1024) * 1024 == pytest.approx(1.2015, abs=0.001)


# numbers from the design review of the plan

def test_photoreceptor_noise_at_10_pa(tmp_path):
    # 4 q UT^2 / I at 10 pA and 27 C with its 1.5 kHz corner: about 73 uV at OSR 256. At 1 nA the
    # table's log-log interpolation gives S0 / 100 and 100 times the corner, which is white at
    # this rate and the same 0.32 mV a sample.
    thermal = BOLTZMANN * 300.15 / CHARGE
    psd = 4 * CHARGE * thermal ** 2 / 10e-12
    assert psd == pytest.approx(4.28e-11, rel=0.003)
    params = photoreceptor()
    params.prnoise = [(1e-11, psd, 1500.0, 0.0, 0.0), (1e-6, psd * 1e-5, 1.5e8, 0.0, 0.0)]

    segments = [Segment("iph", iph, 17) for iph in [1e-11] * 12 + [1e-9] * 4]
    result = modelrun.run(params, segments, tmp_path, osr=256, noise={"pr"}, seed=12)
    dark = [figures.spread([f.noise["pr_lowpass"] for f in result.frames if f.segment == s][1:])
            for s in range(12)]
    bright = [figures.spread([f.noise["pr_lowpass"] for f in result.frames if f.segment == s][1:])
              for s in range(12, 16)]

    assert figures.pooled(dark) == pytest.approx(73e-6, rel=0.15)
    expected = window_noise.lowpass_spread(psd, 1500.0, FMOD, 256, 16)
    assert figures.pooled(dark) == pytest.approx(expected, rel=0.10)
    assert figures.pooled(bright) == pytest.approx(
        window_noise.lowpass_spread(psd / 100, 1.5e5, FMOD, 256, 16), rel=0.15)
    assert window_noise.lowpass_spread(psd / 100, 1.5e5, FMOD, 256, 16) == pytest.approx(21.8e-6, rel=0.01)


@pytest.mark.parametrize("osr, groups", [(256, 16), (1024, 12)])
def test_flicker_at_both_rates(osr, groups, tmp_path):
    # S(1 Hz) = 1.25e-10 V^2/Hz gives about 20 uV over 16 frames at either rate, for the OTA's and
    # for the follower's flicker alike. The pooled spread of this few groups scatters by about 6 %.
    params = photoreceptor(flicker=1.25e-10, ota_flicker_v2=1.25e-10)
    result = modelrun.run(params, [Segment("iph", iph, 17) for iph in currents(groups)], tmp_path,
                          osr=osr, noise={"ota", "pr"}, seed=13)
    peak = figures.psnr(result.frames, osr, TYPICAL)
    expected = window_noise.flicker_spread(1.25e-10, FMOD, osr, 16)
    assert expected == pytest.approx(20e-6, rel=0.02)
    for component in ("ota_flicker", "pr_flicker"):
        assert peak.noise_rms_v[component] == pytest.approx(20e-6, rel=0.20)


# generator spectra

def band_ratios(values, reference, low, high, bands):
    """Mean of the estimated PSD over the reference PSD in log-spaced bands."""
    frequency, psd = figures.spectrum(values, FMOD, 8192)
    edges = np.logspace(math.log10(low), math.log10(high), bands + 1)
    ratios = []
    for start, stop in zip(edges[:-1], edges[1:]):
        band = (frequency >= start) & (frequency < stop)
        ratios.append(float(np.mean(psd[band] / reference(frequency[band]))))
    return ratios


def test_generator_spectra(tmp_path):
    # 2^17 cycles of the OTA's flicker and the photoreceptor's low-pass and flicker at 10 pA
    params = photoreceptor(psd=4.28e-11, corner=1500.0, flicker=1.25e-10, ktc_rms_v=1e-3,
                           ota_flicker_v2=2.5e-10)
    result = modelrun.run(params, [Segment("iph", 1e-11, 512)], tmp_path, osr=256, noise={"ktc", "ota", "pr"},
                          seed=14, trace=True)
    trace = modelrun.read_trace(result.trace_path)
    assert len(trace["cycle"]) == 2 ** 17

    # the low-pass against its exact sampled form, 100 Hz to 10 kHz
    pole = math.exp(-2 * math.pi * 1500.0 / FMOD)
    variance = 4.28e-11 * math.pi * 1500.0 / 2

    def lowpass(frequency):
        phasor = np.exp(-2j * np.pi * frequency / FMOD)
        return 2 / FMOD * variance * (1 - pole ** 2) / np.abs(1 - pole * phasor) ** 2

    for ratio in band_ratios(trace["pr_lowpass"], lowpass, 100.0, 10e3, 4):
        assert ratio == pytest.approx(1.0, abs=0.10)

    # both flicker sources against K / f, 50 Hz to 5 kHz; the top band reads about 7 % high
    # because the sections near fmod / 2 alias
    for name, level in (("ota_flicker", 2.5e-10), ("pr_flicker", 1.25e-10)):
        for ratio in band_ratios(trace[name], lambda frequency: level / frequency, 50.0, 5e3, 4):
            assert ratio == pytest.approx(1.0, abs=0.15)

    # white kT/C at its own rms, and uncorrelated from one cycle to the next
    ktc = np.asarray(trace["ktc"])
    assert np.std(ktc) == pytest.approx(1e-3, rel=0.01)
    assert abs(np.corrcoef(ktc[:-1], ktc[1:])[0, 1]) < 0.01
