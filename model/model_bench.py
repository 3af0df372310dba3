#!/usr/bin/env python3
"""The model's command bench: block simulations at the corner, then the model at both rates."""

import dataclasses
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import blocks  # noqa: E402
import figures  # noqa: E402
import modelrun  # noqa: E402

REFERENCE = blocks.ROOT / "benches" / "refs.inc"
RATES = (1024, 256)

# 21 photocurrents, 16 frames each after one discarded
FRAMES = 17

# dead-zone records of make sweep, noise off: u in small steps around each idle tone
# Runs of equal codes narrower than about dvr / (ZONE_FRAMES x ZONE_OSR), 85 uV, are set by the hold.
ZONE_STEP = 5e-6
ZONE_POINTS = 30
ZONE_FRAMES = 4
ZONE_OSR = 1024


def reference(name):
    """A value of the voltage plan from the references' include."""
    for line in REFERENCE.read_text().splitlines():
        if line.startswith(".param"):
            for item in line.split()[1:]:
                key, _, value = item.partition("=")
                if key == name:
                    return float(value)
    raise blocks.BlockError(f"{REFERENCE} has no {name}")


def block_parameters(folder, corner, temp, vdd, header, netlist, noise=True):
    """Run the block simulations and write params.txt; return the values and tables.

    Without noise the noise decks are not run and every noise figure is written as zero.
    """
    vmid, dvr = reference("vmid"), reference("dvr")
    table, slope, dark = blocks.transfer(folder / "transfer", header, netlist)
    if noise:
        noise_rows = blocks.photoreceptor_noise(folder / "pr_noise", header, netlist, temp + 273.15)
        ktc = blocks.ktc_noise(folder / "ktc", header, netlist)
        ota_rms, ota_flicker = blocks.ota_noise(folder / "ota_noise", header, netlist)
    else:
        noise_rows = [(current, 0.0, 1.0, 0.0, 0.0, 0.0) for current in blocks.NOISE_CURRENTS]
        ktc = ota_rms = ota_flicker = 0.0
    gain = blocks.ota_gain(folder / "ota_gain", header, netlist)
    offset = blocks.offset(folder / "offset", header, netlist, dvr, vdd)

    values = {
        "corner": corner, "temp_c": temp, "fmod_hz": f"{blocks.FMOD:.6g}",
        "vmid_v": vmid, "dvr_v": dvr, "cs_f": blocks.CS, "ci_f": blocks.CI, "cp_f": blocks.CP,
        "ota_gain_vv": f"{gain:.6g}", "offset_v": f"{offset:.6e}", "ktc_rms_v": f"{ktc:.6e}",
        "ota_rms_v": f"{ota_rms:.6e}", "ota_flicker_v2": f"{ota_flicker:.6e}",
    }
    blocks.write_params(folder / "params.txt", values, table, noise_rows)

    print(f"transfer_error_uv = {1e6 * blocks.interpolation_error(table):.2f}")
    print(f"ota_gain_db = {20 * math.log10(gain):.2f}")
    print(f"leak_1mp = {1 - blocks.leak(gain):.4e}")
    print(f"offset_mv = {1000 * offset:.3f}")
    if not noise:
        return values, table, noise_rows

    # photoreceptor noise at 10 pA against 4q(n UT)^2/I
    darkest = noise_rows[0]
    shot_ratio = blocks.shot_ratio(darkest[1], darkest[0], slope, dark)
    print(f"ktc_mv = {1000 * ktc:.4f}")
    print(f"ota_white_mv = {1000 * ota_rms:.4f}")
    print(f"ota_flicker_v2 = {ota_flicker:.4e}")
    print(f"pr_slope_10p_mv = {1000 * slope:.3f}")
    print(f"pr_dark_10p_pa = {1e12 * dark:.4f}")
    print(f"pr_shot_ratio = {shot_ratio:.4f}")
    print(f"pr_corner_10p_hz = {darkest[2]:.1f}")
    print(f"pr_total_10p_mv = {1000 * darkest[5]:.4f}")
    return values, table, noise_rows


def peak_snr(params_path, folder, osr, seed=1):
    """The model at one rate over the 21 photocurrents, every noise on."""
    segments = [modelrun.Segment("iph", current, FRAMES) for current in blocks.NOISE_CURRENTS]
    run = modelrun.run(params_path, segments, folder, osr=osr, noise=modelrun.SOURCES, seed=seed)
    return run, figures.psnr(run.frames, osr, modelrun.load_params(params_path))


def point_table(run, osr, params):
    """Per photocurrent: iph, vpix, spread of the code and of each noise, input-referred, volts."""
    gain = figures.input_gain(osr, params["dvr_v"])
    rows = []
    for segment, records in figures.segments(run.frames, "iph").items():
        kept = records[1:]
        current = records[0].input
        row = [current, modelrun.vpix(params, current), figures.spread([f.code for f in kept]) / gain]
        row += [figures.spread([f.noise[name] for f in kept]) for name in modelrun.COMPONENTS]
        rows.append(row)
    return rows


def write_table(path, header, rows):
    lines = ["# " + " ".join(header)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def sweep(params_path, folder, record):
    """Long records at the corner, written to record: transfer, dead zones, PSNR by photocurrent."""
    params = modelrun.load_params(params_path)
    record.mkdir(parents=True, exist_ok=True)

    # PSNR against photocurrent at both rates
    for osr in RATES:
        run, peak = peak_snr(params_path, folder / f"model_{osr}", osr)
        report(osr, peak, run.seconds)
        header = ["iph_a", "vpix_v", "sigma_v"] + [f"{name}_v" for name in modelrun.COMPONENTS]
        write_table(record / f"psnr_{osr}.txt", header, point_table(run, osr, params))

    # whole-pixel transfer, noise off, 20 photocurrents a decade
    currents = [10 ** (-11 + k / 20) for k in range(101)]
    segments = [modelrun.Segment("iph", current, 2) for current in currents]
    run = modelrun.run(params, segments, folder / "transfer", osr=256, noise=(), seed=1)
    gain = figures.input_gain(256, params["dvr_v"])
    codes = [records[-1].code for records in figures.segments(run.frames, "iph").values()]
    logs = [math.log(current) for current in currents]
    slope, intercept = np.polyfit(logs, [code / gain for code in codes], 1)
    residual = [code / gain - (slope * x + intercept) for code, x in zip(codes, logs)]
    write_table(record / "transfer.txt", ["iph_a", "vpix_v", "code", "residual_v"],
                [[current, modelrun.vpix(params, current), code, error]
                 for current, code, error in zip(currents, codes, residual)])
    print(f"transfer_slope_mv = {1e3 * slope * math.log(10):.3f}")
    print(f"transfer_residual_mv = {1e3 * max(abs(error) for error in residual):.3f}")

    # dead zones at the idle tones of densities 1/2, 1/3, 2/3, 1/4 and 3/4, offset off
    params.values["offset_v"] = 0.0
    dvr = params["dvr_v"]
    rows = []
    for density in (0.25, 1 / 3, 0.5, 2 / 3, 0.75):
        centre = dvr * (2 * density - 1)
        steps = range(-ZONE_POINTS, ZONE_POINTS + 1)
        segments = [modelrun.Segment("u", centre + step * ZONE_STEP, ZONE_FRAMES) for step in steps]
        run = modelrun.run(params, segments, folder / f"zone_{density:.3f}", osr=ZONE_OSR, noise=(), seed=1)
        for records in figures.segments(run.frames, "u").values():
            rows.append([density, records[0].input, records[-1].code])

        # the run of equal codes around the tone, with u counted in steps from its centre
        centred = [dataclasses.replace(frame, input=(frame.segment - ZONE_POINTS) * ZONE_STEP)
                   for frame in run.frames]
        zone = figures.dead_zone(centred, ZONE_OSR)
        print(f"zone_{round(1000 * density)}_uv = {zone.width_v * 1e6:.1f}")
    write_table(record / "dead_zones.txt", ["density", "u_v", "code"], rows)


def report(osr, peak, seconds):
    print(f"psnr{osr}_db = {peak.psnr_db:.3f}")
    print(f"psndr{osr}_db = {peak.psndr_db:.3f}")
    print(f"sigma{osr}_uv = {peak.sigma_v * 1e6:.3f}")
    print(f"distortion{osr}_uv = {peak.distortion_v * 1e6:.3f}")
    for name in modelrun.COMPONENTS:
        print(f"noise{osr}_{name}_uv = {peak.noise_rms_v[name] * 1e6:.3f}")
        print(f"share{osr}_{name} = {peak.noise_share[name]:.4f}")
    print(f"model{osr}_seconds = {seconds:.1f}")


def main():
    corner, temp, vdd, header, netlist, folder = blocks.corner_settings()
    block_parameters(folder, corner, temp, vdd, header, netlist)
    params_path = folder / "params.txt"

    # long records for make sweep, kept in build/sweep
    if os.environ.get("MODEL_RECORD") == "sweep":
        sweep(params_path, folder, blocks.ROOT / "build" / "sweep")
        return 0

    # one rate for make model OSR=..., both in the sign-off
    rates = RATES
    chosen = os.environ.get("MODEL_OSR")
    if chosen:
        if chosen not in ("1024", "256"):
            raise blocks.BlockError(f"MODEL_OSR={chosen}: the model runs OSR 1024 or 256")
        rates = (int(chosen),)

    params = modelrun.load_params(params_path)
    span = modelrun.vpix(params, figures.DARKEST) - modelrun.vpix(params, figures.BRIGHTEST)
    print(f"span_mv = {1e3 * span:.3f}")
    for osr in rates:
        run, peak = peak_snr(params_path, folder / f"model_{osr}", osr)
        report(osr, peak, run.seconds)

    # The mid-scale zone is tens of microvolts wide, and an ideal loop slips only once in dvr/u
    # cycles, so a sweep of bench length can't resolve it; its width comes from the run's pole.
    # make sweep records the zones at five idle tones with long holds.
    print(f"dead_zone_uv = {2e6 * figures.idle_tone_zone(run.pole, params['dvr_v']):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, modelrun.ModelError, figures.FiguresError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
