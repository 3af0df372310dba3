"""Reading ngspice wrdata tables and finding clock edges."""

import math


def read_table(path, required):
    """Return {name: list of floats} from a wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")

    names = lines[0]
    missing = [name for name in required if name not in names]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")

    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        for name, field in zip(names, row):
            value = float(field)
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is not finite")
            columns[name].append(value)

    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ValueError(f"{path}: time runs backwards")
    columns["time"] = time
    return columns


def value_at(time, values, when):
    """Linear interpolation of values at time when."""
    if when < time[0] or when > time[-1]:
        raise ValueError(f"t = {when:g} s is outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[high]
    share = (when - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def edges(time, values, threshold):
    """Times where values cross threshold, as (rising, falling) lists."""
    rising, falling = [], []
    for index in range(1, len(time)):
        before, after = values[index - 1] - threshold, values[index] - threshold
        if (before < 0) == (after < 0):
            continue
        share = before / (before - after)
        when = time[index - 1] + share * (time[index] - time[index - 1])
        (rising if after >= 0 else falling).append(when)
    return rising, falling


def phases(time, clock):
    """(start, end) of every complete high phase of a clock."""
    threshold = 0.5 * max(clock)
    if threshold <= 0:
        raise ValueError("the clock never rises")
    rising, falling = edges(time, clock, threshold)
    result = []
    for start in rising:
        later = [end for end in falling if end > start]
        if later:
            result.append((start, later[0]))
    return result
