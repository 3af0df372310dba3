"""Expected frame-to-frame spread of noise seen through the parabolic decimation window."""

import math

import numpy as np


def weights(osr):
    shift = 8 if osr == 1024 else 4
    k = np.arange(osr)
    c = (k * (osr - 1 - k)) >> shift
    return c / c.sum()


def noise_gain(osr):
    """sum c^2 / (sum c)^2, the window's gain for white noise."""
    return float(np.sum(weights(osr) ** 2))


def white_spread(rms, osr):
    return rms * math.sqrt(noise_gain(osr))


def ar_spread(variance, pole, osr, frames):
    """Expected sample deviation over `frames` consecutive frames of an AR(1) process.

    Frame j sees y_j = sum w_k x[jN + k]. The covariance of y_j and y_j+h is exact: for h = 0 a
    quadratic form in pole^|k - m|, and for h >= 1 the product of two sums times pole^((h-1)N).
    """
    w = weights(osr)
    k = np.arange(osr)
    lag0 = variance * float(w @ (pole ** np.abs(k[:, None] - k[None, :])) @ w)
    if frames < 2:
        raise ValueError("a sample deviation needs two frames")
    later = float(np.sum(w * pole ** k))
    earlier = float(np.sum(w * pole ** (osr - k)))
    covariance = [variance * earlier * later * pole ** ((h - 1) * osr) for h in range(1, frames)]
    mean_square = lag0 - 2.0 / (frames * (frames - 1)) * sum(
        (frames - h) * value for h, value in zip(range(1, frames), covariance))
    return math.sqrt(mean_square)


def lowpass_spread(psd, corner, fmod, osr, frames):
    """For the one-sided PSD psd / (1 + (f/corner)^2) sampled at fmod."""
    return ar_spread(psd * math.pi * corner / 2, math.exp(-2 * math.pi * corner / fmod), osr, frames)


def flicker_spread(level, fmod, osr, frames, points=2 ** 21):
    """For the one-sided PSD level / f, by integrating it against the window and the spread.

    The spread of M frame values passes (M / (M - 1)) (1 - |D(f)|^2) of the window's output,
    with D the mean of the M frame phasors, which removes the 1/f PSD's divergence at DC.
    """
    w = weights(osr)
    spectrum = np.fft.rfft(w, n=points)
    frequency = np.fft.rfftfreq(points, 1 / fmod)[1:]
    window = np.abs(spectrum[1:]) ** 2
    frame_time = osr / fmod
    phase = np.pi * frequency * frame_time
    dirichlet = np.where(np.abs(np.sin(phase)) < 1e-12, 1.0,
                         np.sin(frames * phase) / (frames * np.sin(phase)))
    keep = frames / (frames - 1) * (1 - dirichlet ** 2)
    step = fmod / points
    return math.sqrt(float(np.sum(level / frequency * window * keep)) * step)
