"""Output common-mode start-up of the modulator (startup bench)."""

import os
import sys

from waveform import phases, read_table, value_at

WINDOW = 10e-3         # samples must stay within 10 mV of the last
ALIVE = 50e-3          # the last sample must be this close to vocm
TAIL = 16              # cycles checked for toggling and ripple
MIN_TOGGLES = 2
END_GUARD = 10e-9      # end-of-phase samples taken before the switches open

OUT_P, OUT_N = "v(xmod.out_p)", "v(xmod.out_n)"
PHI1, PHI2, D, VOCM = "v(phi1)", "v(phi2)", "v(d)", "v(vocm)"


def settle_cycles(samples, window=WINDOW):
    """First cycle (counted from 1) from which every sample stays within window of the last."""
    last = samples[-1]
    cycle = len(samples)
    for index in range(len(samples) - 1, -1, -1):
        if abs(samples[index] - last) > window:
            break
        cycle = index + 1
    return cycle


def toggles(bits):
    return sum(1 for earlier, later in zip(bits, bits[1:]) if earlier != later)


def measure(columns):
    time = columns["time"]
    common = [0.5 * (p + n) for p, n in zip(columns[OUT_P], columns[OUT_N])]

    transfers = phases(time, columns[PHI2])
    samples_phases = phases(time, columns[PHI1])
    if len(transfers) < 2 * TAIL:
        raise ValueError(f"only {len(transfers)} transfer phases")

    at_phi2 = [value_at(time, common, end - END_GUARD) for _, end in transfers]

    # pair every transfer phase with the sampling phase just before it
    ripple = 0.0
    for start, end in transfers[-TAIL:]:
        before = [stop for _, stop in samples_phases if stop < start]
        if not before:
            raise ValueError("a transfer phase has no sampling phase before it")
        first = value_at(time, common, before[-1] - END_GUARD)
        ripple = max(ripple, abs(first - value_at(time, common, end - END_GUARD)))

    threshold = 0.5 * max(columns[D])
    bits = [value_at(time, columns[D], start) > threshold for start, _ in transfers[-TAIL:]]
    error = at_phi2[-1] - columns[VOCM][-1]

    cycles = settle_cycles(at_phi2)
    alive = abs(error) <= ALIVE and toggles(bits) >= MIN_TOGGLES
    if not alive:
        cycles = len(at_phi2)
    return {
        "settle_cycles": cycles,
        "cm_error_mv": error * 1e3,
        "d_toggles": toggles(bits),
        "ripple_mv": ripple * 1e3,
    }


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.txt")
    try:
        result = measure(read_table(path, [OUT_P, OUT_N, PHI1, PHI2, D, VOCM]))
    except (OSError, ValueError) as error:
        print(f"startup_cm: {error}", file=sys.stderr)
        return 1

    print(f"settle_cycles = {result['settle_cycles']}")
    print(f"cm_error_mv = {result['cm_error_mv']:.2f}")
    print(f"d_toggles = {result['d_toggles']}")
    print(f"ripple_mv = {result['ripple_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
