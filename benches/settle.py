"""Settling time of the modulator's largest integrator steps (integ_step bench)."""

import os
import sys

from waveform import phases, read_table, value_at

BAND = 1e-3            # settled within 0.1 % of the step
END_GUARD = 10e-9      # end-of-phase value taken before the switches open
LEAD_IN = 16           # start-up cycles at mid-window, never measured
LARGE = 0.5            # a step counts as largest if it is at least half the biggest seen

OUT_P, OUT_N = "v(xmod.out_p)", "v(xmod.out_n)"
SUM_P, SUM_N = "v(xmod.sum_p)", "v(xmod.sum_n)"
PHI2, VPIX, VPOS = "v(phi2)", "v(vpix)", "v(vpos)"
TAIL, VDD = "ota_tail", "v(vdd)"


def settle_time(time, diff, start, end):
    """Time after start until diff stays within BAND of its step around the value at end."""
    final = value_at(time, diff, end)
    step = final - value_at(time, diff, start)
    band = BAND * abs(step)
    if band == 0:
        raise ValueError(f"no step in the phase starting at {start:g} s")

    last_out = start
    previous_time, previous_error = start, abs(value_at(time, diff, start) - final)
    for index in range(len(time)):
        if time[index] <= start:
            continue
        if time[index] > end:
            break
        error = abs(diff[index] - final)
        if error > band:
            last_out = time[index]
        elif previous_error > band:
            share = (previous_error - band) / (previous_error - error)
            last_out = previous_time + share * (time[index] - previous_time)
        previous_time, previous_error = time[index], error
    return last_out - start, step


def measure(columns):
    """Per window end: worst settling time, its step, summing-node common mode and tail headroom."""
    time = columns["time"]
    diff = [p - n for p, n in zip(columns[OUT_P], columns[OUT_N])]
    transfers = phases(time, columns[PHI2])[LEAD_IN:]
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
        sampled = value_at(time, columns[VPIX], start) - value_at(time, columns[VPOS], start)
        window_end = "low" if sampled < 0 else "high"
        common = 0.5 * (value_at(time, columns[SUM_P], end) + value_at(time, columns[SUM_N], end))
        headroom = value_at(time, columns[VDD], end) - value_at(time, columns[TAIL], end)
        entry = results.setdefault(window_end, {"settle": 0.0, "step": 0.0, "common": [], "headroom": []})
        if settle >= entry["settle"]:
            entry["settle"], entry["step"] = settle, step
        entry["common"].append(common)
        entry["headroom"].append(headroom)

    for window_end in ("low", "high"):
        if window_end not in results:
            raise ValueError(f"no largest step at the {window_end} window end")
    return results


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "integ_step.txt")
    try:
        columns = read_table(path, [OUT_P, OUT_N, SUM_P, SUM_N, PHI2, VPIX, VPOS, TAIL, VDD])
        results = measure(columns)
    except (OSError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    # low: vpix = vmid - dvr, high: vpix = vmid + dvr
    for window_end in ("low", "high"):
        entry = results[window_end]
        print(f"settle_us = {entry['settle'] * 1e6:.4f}")
        print(f"step_{window_end}_v = {entry['step']:.4f}")
        print(f"sum_cm_{window_end}_v = {max(entry['common']):.4f}")
        print(f"tail_headroom_{window_end}_v = {min(entry['headroom']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
