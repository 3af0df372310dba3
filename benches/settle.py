"""Settling time of the modulator's largest integrator steps (integ_step bench)."""

import os
import sys

from waveform import edges, phases, read_table, value_at

BAND = 1e-3            # settled within 0.1 % of the step
END_GUARD = 10e-9      # end-of-phase value taken before the switches open
LEAD_IN = 16           # start-up cycles at mid-window, never measured
LARGE = 0.5            # a step counts as largest if it is at least half the biggest seen
KICK_WINDOW = 100e-9   # the comparator's kick is looked for this long after phi1 rises

OUT_P, OUT_N = "v(xmod.out_p)", "v(xmod.out_n)"
SUM_P, SUM_N = "v(xmod.sum_p)", "v(xmod.sum_n)"
PHI1, PHI2, VPIX, VPOS = "v(phi1)", "v(phi2)", "v(vpix)", "v(vpos)"
TAIL, VDD, VOCM = "ota_tail", "v(vdd)", "v(vocm)"
COLUMNS = [OUT_P, OUT_N, SUM_P, SUM_N, PHI1, PHI2, VPIX, VPOS, TAIL, VDD, VOCM]


def settle_time(time, diff, start, end, reference=None):
    """Time after start until diff stays within BAND of its step around a reference.

    The reference is the value at end, or a function of time (a line through a drifting phase).
    """
    final = value_at(time, diff, end)
    step = final - value_at(time, diff, start)
    band = BAND * abs(step)
    if band == 0:
        raise ValueError(f"no step in the phase starting at {start:g} s")
    target = reference if reference is not None else (lambda when: final)

    last_out = start
    previous_time = start
    previous_error = abs(value_at(time, diff, start) - target(start))
    for index in range(len(time)):
        if time[index] <= start:
            continue
        if time[index] > end:
            break
        error = abs(diff[index] - target(time[index]))
        if error > band:
            last_out = time[index]
        elif previous_error > band:
            share = (previous_error - band) / (previous_error - error)
            last_out = previous_time + share * (time[index] - previous_time)
        previous_time, previous_error = time[index], error
    return last_out - start, step


def late_line(time, diff, start, end):
    """Least-squares line through the second half of a phase, as (function, change over that half)."""
    middle = 0.5 * (start + end)
    points = [(when, value) for when, value in zip(time, diff) if middle <= when <= end]
    if len(points) < 3:
        raise ValueError(f"too few points in the phase ending at {end:g} s")
    count = len(points)
    mean_t = sum(when for when, _ in points) / count
    mean_v = sum(value for _, value in points) / count
    spread = sum((when - mean_t) ** 2 for when, _ in points)
    slope = sum((when - mean_t) * (value - mean_v) for when, value in points) / spread
    return (lambda when: mean_v + slope * (when - mean_t)), slope * (end - middle)


def kicks(time, out_p, out_n, phi1, starts):
    """Largest move of each output and of their difference within KICK_WINDOW of phi1's rise."""
    threshold = 0.5 * max(phi1)
    rising, _ = edges(time, phi1, threshold)
    rising = [when for when in rising if when >= starts]
    if not rising:
        raise ValueError("no rising edge of phi1 after the start-up cycles")
    side, differential = 0.0, 0.0
    for edge in rising:
        before = edge - END_GUARD
        if before < time[0] or edge + KICK_WINDOW > time[-1]:
            continue
        p0, n0 = value_at(time, out_p, before), value_at(time, out_n, before)
        for index in range(len(time)):
            if time[index] < edge:
                continue
            if time[index] > edge + KICK_WINDOW:
                break
            dp, dn = out_p[index] - p0, out_n[index] - n0
            side = max(side, abs(dp), abs(dn))
            differential = max(differential, abs(dp - dn))
    return side, differential


def measure(columns):
    """Per window end: settling (as locked and against the drift line), drift, common mode, headroom."""
    time = columns["time"]
    diff = [p - n for p, n in zip(columns[OUT_P], columns[OUT_N])]
    common_out = [0.5 * (p + n) - m for p, n, m in zip(columns[OUT_P], columns[OUT_N], columns[VOCM])]
    transfers = phases(time, columns[PHI2])[LEAD_IN:]
    samples = phases(time, columns[PHI1])
    if not transfers:
        raise ValueError("no transfer phase after its first cycles")

    steps = []
    for start, end in transfers:
        end -= END_GUARD
        step = value_at(time, diff, end) - value_at(time, diff, start)
        steps.append((start, end, step))

    largest = max(abs(step) for _, _, step in steps)
    results = {}
    for start, end, step in steps:
        if largest == 0 or abs(step) < LARGE * largest:
            continue
        settle, _ = settle_time(time, diff, start, end)
        line, drift = late_line(time, diff, start, end)
        linear, _ = settle_time(time, diff, start, end, line)
        sampled = value_at(time, columns[VPIX], start) - value_at(time, columns[VPOS], start)
        window_end = "low" if sampled < 0 else "high"
        common = 0.5 * (value_at(time, columns[SUM_P], end) + value_at(time, columns[SUM_N], end))
        headroom = value_at(time, columns[VDD], end) - value_at(time, columns[TAIL], end)
        before = [phase_end for phase_start, phase_end in samples if phase_end < start]
        if not before:
            raise ValueError(f"no sampling phase before the transfer at {start:g} s")
        cm_phi1 = value_at(time, common_out, before[-1] - END_GUARD)
        cm_phi2 = value_at(time, common_out, end)

        entry = results.setdefault(window_end, {
            "settle": 0.0, "step": 0.0, "linear": 0.0, "drift": 0.0,
            "common": [], "headroom": [], "cm_phi1": [], "cm_phi2": []})
        if settle >= entry["settle"]:
            entry["settle"], entry["step"] = settle, step
        entry["linear"] = max(entry["linear"], linear)
        if abs(drift) >= abs(entry["drift"]):
            entry["drift"] = drift
        entry["common"].append(common)
        entry["headroom"].append(headroom)
        entry["cm_phi1"].append(cm_phi1)
        entry["cm_phi2"].append(cm_phi2)

    for window_end in ("low", "high"):
        if window_end not in results:
            raise ValueError(f"no largest step at the {window_end} window end")
    lead_end = transfers[0][0]
    side, differential = kicks(time, columns[OUT_P], columns[OUT_N], columns[PHI1], lead_end)
    return results, side, differential


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "integ_step.txt")
    try:
        columns = read_table(path, COLUMNS)
        results, side, differential = measure(columns)
    except (OSError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    # low: vpix = vmid - dvr, high: vpix = vmid + dvr
    cm_errors = []
    for window_end in ("low", "high"):
        entry = results[window_end]
        print(f"settle_us = {entry['settle'] * 1e6:.4f}")
        print(f"linear_settle_{window_end}_us = {entry['linear'] * 1e6:.4f}")
        print(f"drift_{window_end}_mv = {entry['drift'] * 1e3:.4f}")
        print(f"step_{window_end}_v = {entry['step']:.4f}")
        print(f"sum_cm_{window_end}_v = {max(entry['common']):.4f}")
        print(f"tail_headroom_{window_end}_v = {min(entry['headroom']):.4f}")
        print(f"cm_phi1_{window_end}_mv = {worst(entry['cm_phi1']) * 1e3:.3f}")
        print(f"cm_phi2_{window_end}_mv = {worst(entry['cm_phi2']) * 1e3:.3f}")
        cm_errors += entry["cm_phi1"] + entry["cm_phi2"]
    print(f"linear_settle_us = {max(results[end]['linear'] for end in results) * 1e6:.4f}")
    print(f"cm_error_mv = {max(abs(value) for value in cm_errors) * 1e3:.3f}")
    print(f"kick_mv = {side * 1e3:.3f}")
    print(f"kick_diff_mv = {differential * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
