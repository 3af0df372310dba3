"""Block simulations that give the model its parameters at one corner."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
PERIOD = 18.87e-6
FMOD = 1.0 / PERIOD

# noise photocurrents, four a decade, as listed in the pr_noise deck
NOISE_CURRENTS = [10 ** (-11 + k / 4) for k in range(21)]

# capacitors of the integrator
CS = 20e-15
CI = 60e-15
# summing node wiring of the drawn core, about 40 fF a side in its extraction; p hardly depends on it
CP = 40e-15

# the OTA's output common mode at an operating point that is the loop's own, as ota_ocm holds it
OCM_LIMIT = 0.02

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ngspice reports failures in its log but often exits 0
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix",
                     re.IGNORECASE | re.MULTILINE)


class BlockError(Exception):
    pass


def compose(body, header, netlist, params=""):
    """A deck from a body in model/decks or benches, with the corner's header and netlist."""
    text = Path(body).read_text().replace("$ROOT", str(ROOT))
    title, rest = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{params}{rest}"


def run_deck(name, text, folder):
    """Run one deck in folder, return its log. A failed run raises BlockError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    match = FAILURE.search(output)
    if match:
        raise BlockError(f"{name}: ngspice reported '{match.group(0).strip()}', see {log}")
    return output


def read_columns(path, count):
    """Numeric columns of a wrdata file; every row must hold count numbers."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"missing simulation output {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise BlockError(f"{path}:{number}: garbled line {line!r}") from None
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise BlockError(f"{path}:{number}: expected {count} finite numbers, got {line!r}")
        rows.append(values)
    if len(rows) < 2:
        raise BlockError(f"{path}: too few rows")
    return np.array(rows)


def printed(log, name):
    """A value that the deck printed as 'name = number'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise BlockError(f"the log holds no value of {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise BlockError(f"{name} = {found[-1]!r} is not a number") from None


def spectrum(path):
    """Frequencies and one-sided PSD in V^2/Hz from a wrdata file of onoise_spectrum."""
    columns = read_columns(path, 2)
    frequency, density = columns[:, 0], columns[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BlockError(f"{path}: frequencies are not rising")
    return frequency, density ** 2


def integrate(frequency, psd):
    return float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(frequency)))


# ---- fits --------------------------------------------------------------------------------

def fit_flicker(frequency, psd, low, high):
    """K and W of psd = K/f + W between low and high, least squares in relative error."""
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 4:
        raise BlockError("too few points for the flicker fit")
    f, s = frequency[band], psd[band]
    basis = np.column_stack([1.0 / f, np.ones_like(f)]) / s[:, None]
    solution, *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    flicker, white = solution
    if flicker < 0:
        flicker = 0.0
    return float(flicker), float(max(white, 0.0))


def fit_lowpass(frequency, psd, low, high, corners=None):
    """K, S0, fc and W of psd = K/f + S0/(1 + (f/fc)^2) + W between low and high.

    fc is searched on a grid, the three amplitudes are a non-negative least-squares fit in
    relative error at each fc.
    """
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 8:
        raise BlockError("too few points for the low-pass fit")
    f, s = frequency[band], psd[band]
    if corners is None:
        corners = np.logspace(0, 10, 401)

    best = None
    for corner in corners:
        columns = [1.0 / f, 1.0 / (1.0 + (f / corner) ** 2), np.ones_like(f)]
        active = [0, 1, 2]
        # drop any term that comes out negative and refit
        while True:
            basis = np.column_stack([columns[i] for i in active]) / s[:, None]
            solution, *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
            if np.all(solution >= 0) or len(active) == 1:
                break
            active = [i for i, value in zip(active, solution) if value >= 0]
        amplitudes = [0.0, 0.0, 0.0]
        for i, value in zip(active, solution):
            amplitudes[i] = max(float(value), 0.0)
        model = sum(a * c for a, c in zip(amplitudes, columns))
        error = float(np.sum((model / s - 1.0) ** 2))
        if best is None or error < best[0]:
            best = (error, amplitudes, float(corner))

    _, (flicker, level, white), corner = best
    return flicker, level, corner, white


# ---- blocks -------------------------------------------------------------------------------

def transfer(folder, header, netlist):
    """Photoreceptor transfer (iph, vpix), its slope dvpix/dln(iph) and the dark current at 10 pA."""
    log = run_deck("pr_transfer", compose(DECKS / "pr_transfer.sp", header, netlist), folder)
    columns = read_columns(Path(folder) / "transfer.txt", 4)
    table = np.column_stack([columns[:, 3], columns[:, 1]])
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BlockError("transfer: photocurrents are not rising")
    return table, abs(printed(log, "slope_10p")), abs(printed(log, "dark_10p"))


def shot_ratio(psd, photocurrent, slope, dark):
    """Low-frequency PSD at vpix against 4q(n UT)^2/I, with I the whole current in the log load.

    The dark current adds to the photocurrent, so the slope against ln(iph) is n UT (times the
    follower's gain) scaled by iph/I, and the expected PSD is 4q slope^2 I / iph^2.
    """
    if slope <= 0 or photocurrent <= 0 or dark < 0:
        raise BlockError("shot ratio: the slope and photocurrent must be positive, the dark current not negative")
    current = photocurrent + dark
    return psd * photocurrent ** 2 / (4 * CHARGE * slope ** 2 * current)


def interpolation_error(table):
    """Largest error of the transfer's interpolation, linear in ln(iph), against the sweep.

    Every other row is interpolated from its neighbours, so the table used at full density
    errs by about a quarter of this.
    """
    table = np.asarray(table, dtype=float)
    if len(table) < 3:
        raise BlockError("the transfer needs three rows or more")
    logs = np.log(table[:, 0])
    kept, left_out = table[::2], table[1::2]
    estimate = np.interp(logs[1::2], logs[::2], kept[:, 1])
    inside = logs[1::2] < logs[::2][-1]
    return float(np.max(np.abs(estimate[inside] - left_out[inside, 1])))


def photoreceptor_noise(folder, header, netlist, kelvin):
    """Per noise photocurrent: (iph, S0, fc, K, white rms per sample, total rms)."""
    params = f".param kelvin={kelvin}\n"
    run_deck("pr_noise", compose(DECKS / "pr_noise.sp", header, netlist, params), folder)
    rows = []
    for index, current in enumerate(NOISE_CURRENTS):
        frequency, psd = spectrum(Path(folder) / f"pr_noise_{index}.txt")
        flicker, level, corner, _ = fit_lowpass(frequency, psd, 0.1, FMOD / 2)

        # Whatever is left above the low-pass and the flicker is white per sample: the
        # follower and its load, sampled well above the modulator's rate.
        lowpass = level / (1.0 + (frequency / corner) ** 2)
        rest = np.clip(psd - flicker / frequency - lowpass, 0.0, None)
        white = math.sqrt(integrate(frequency, rest))
        total = math.sqrt(integrate(frequency[frequency >= 1.0], psd[frequency >= 1.0]))
        rows.append((current, level, corner, flicker, white, total))
    return rows


def ktc_noise(folder, header, netlist):
    """Input-referred rms of the switches' noise left on the two Cs, both phases together."""
    run_deck("ktc_noise", compose(DECKS / "ktc_noise.sp", header, netlist), folder)
    variance = 0.0
    for phase in ("phi1", "phi2"):
        frequency, psd = spectrum(Path(folder) / f"ktc_{phase}.txt")
        variance += integrate(frequency, psd)
    return math.sqrt(variance)


def ota_noise(folder, header, netlist):
    """White rms per sample and flicker K of the summing nodes in phi2."""
    log = run_deck("ota_noise", compose(DECKS / "ota_noise.sp", header, netlist), folder)
    error = printed(log, "ocm_error")
    if abs(error) > OCM_LIMIT:
        raise BlockError(f"ota_noise: the output common mode is {1000 * error:.1f} mV from vocm, "
                         "so the operating point is not the loop's")
    frequency, psd = spectrum(Path(folder) / "ota_noise.txt")
    flicker, _ = fit_flicker(frequency, psd, 1.0, 1000.0)
    rest = np.clip(psd - flicker / frequency, 0.0, None)
    return math.sqrt(integrate(frequency[frequency >= 1.0], rest[frequency >= 1.0])), flicker


def ota_gain(folder, header, netlist):
    """Lowest DC differential gain of the OTA over its four configurations, in V/V."""
    log = run_deck("ota_ac", compose(ROOT / "benches" / "ota_ac.sp", header, netlist), folder)
    gains = [float(value) for value in re.findall(r"^gain_db = (\S+)", log, re.MULTILINE)]
    if len(gains) != 4:
        raise BlockError(f"ota_ac: {len(gains)} gains printed, 4 expected")
    return 10 ** (min(gains) / 20)


def offset_from_cycles(out_end, decisions, dvr, gain=CS / CI):
    """Input offset from charge accounting over the integrator's steps at u = 0.

    out_end[k] is the differential output at the end of phi2 in cycle k, decisions[k] the bit
    that the DAC used in the transfer from out_end[k] to out_end[k + 1]. Each step is
    g (e - dvr (2 d - 1)), so over n cycles e = (v[n] - v[0]) / (g n) + dvr sum(2 d - 1) / n.
    The window ends where the output comes closest to its start, so the charge gain g, which the
    wiring moves from Cs/Ci, hardly enters.
    """
    out_end = np.asarray(out_end, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if len(out_end) != len(decisions) + 1:
        raise BlockError("offset: one more output sample than decisions is needed")
    if len(decisions) < 16:
        raise BlockError(f"offset: {len(decisions)} cycles, 16 or more are needed")
    if np.any((decisions != 0) & (decisions != 1)):
        raise BlockError("offset: a decision is neither 0 nor 1")

    shortest = len(decisions) // 2
    length = min(range(shortest, len(decisions) + 1), key=lambda n: abs(out_end[n] - out_end[0]))
    drift = (out_end[length] - out_end[0]) / (gain * length)
    return drift + dvr * float(np.sum(2 * decisions[:length] - 1)) / length


def offset(folder, header, netlist, dvr, vdd, settle_cycles=16, cycles=64):
    """Input-referred offset of the drawn core at mid-scale, from a short transient."""
    run_deck("offset", compose(DECKS / "offset.sp", header, netlist), folder)
    columns = read_columns(Path(folder) / "offset.txt", 6)
    time = columns[:, 0]
    differential = columns[:, 1] - columns[:, 3]
    bit = columns[:, 5]

    # end of phi2 in cycle k, and the bit held through cycle k + 1
    ends = [(k * PERIOD) + 18.8e-6 for k in range(settle_cycles, settle_cycles + cycles + 1)]
    held = [((k + 1) * PERIOD) + 5e-6 for k in range(settle_cycles, settle_cycles + cycles)]
    if held[-1] > time[-1] or ends[-1] > time[-1]:
        raise BlockError("offset: the transient is shorter than the cycles it is read over")
    out_end = np.interp(ends, time, differential)
    levels = np.interp(held, time, bit)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise BlockError("offset: d is between levels when it is read")
    decisions = (levels > vdd / 2).astype(int)
    return offset_from_cycles(out_end, decisions, dvr)


def leak(gain):
    """Integrator pole p for an OTA gain A, from charge at the floating summing node."""
    return (CI * (1 + 1 / gain) + CP / gain) / (CI * (1 + 1 / gain) + (CS + CP) / gain)


def write_params(path, values, table, noise_rows):
    keys = ["corner", "temp_c", "fmod_hz", "vmid_v", "dvr_v", "cs_f", "ci_f", "cp_f", "ota_gain_vv",
            "offset_v", "ktc_rms_v", "ota_rms_v", "ota_flicker_v2"]
    lines = ["# model parameters from the block simulations at one corner"]
    for key in keys:
        lines.append(f"{key} {values[key]}")
    lines.append(f"transfer {len(table)}")
    lines += [f"{current:.6e} {vpix:.7f}" for current, vpix in table]
    lines.append(f"prnoise {len(noise_rows)}")
    lines += [f"{row[0]:.6e} {row[1]:.6e} {row[2]:.6e} {row[3]:.6e} {row[4]:.6e}" for row in noise_rows]
    Path(path).write_text("\n".join(lines) + "\n")


def corner_settings():
    """Corner name, temperature and supply from signoff's environment."""
    try:
        return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]),
                float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as error:
        raise BlockError(f"{error.args[0]} is not set: run this through signoff") from None
    except ValueError as error:
        raise BlockError(f"a corner setting is not a number: {error}") from None
