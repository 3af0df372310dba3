#!/usr/bin/env python3
"""Wiring capacitance of the extracted modulator: node totals, pair balance and clock coupling."""

import os
import re
import sys
from collections import defaultdict

CELL = "modulator"

# each side of a pair, then the pair's name in the printed figures
PAIRS = [
    ("sum_p", "sum_n", "sum"),
    ("xint_top_pos", "xint_top_neg", "top"),
    ("xota_fold_p", "xota_fold_n", "fold"),
    ("out_p", "out_n", "out"),
]
SUMMING = ("sum_p", "sum_n")

# nets drawn as mirror images of each other; any other net is one aggressor into both sides
MIRRORS = [
    ("sum_p", "sum_n"), ("out_p", "out_n"), ("vpos", "vneg"), ("bp_p", "bp_n"),
    ("xint_top_pos", "xint_top_neg"), ("xint_bottom_pos", "xint_bottom_neg"),
    ("xota_fold_p", "xota_fold_n"), ("xota_top_p", "xota_top_n"),
    ("xota_rp_out", "xota_rn_out"), ("xota_rp_gate", "xota_rn_gate"),
    ("xcmp_drain_p", "xcmp_drain_n"), ("xcmp_outp", "xcmp_outn"), ("xcmp_set", "xcmp_reset"),
]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class WiringError(Exception):
    pass


def value_of(field):
    """A SPICE number such as 1.2e-15, 1.2f or 12aF, in farads."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", field)
    if not match:
        raise WiringError(f"'{field}' is not a number")
    number, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return number * 1e6
    if suffix and suffix[0] in SUFFIXES:
        return number * SUFFIXES[suffix[0]]
    if suffix:
        raise WiringError(f"'{field}' has an unknown scale")
    return number


def couplings(text, cell=CELL):
    """{frozenset(a, b): farads} of every capacitor in the cell's subcircuit, a node to itself dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    inside, found, ended = False, False, False
    result = defaultdict(float)
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            ended = ended or inside
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise WiringError(f"capacitor line '{line.strip()}' is cut short")
        first, second = words[1].lower(), words[2].lower()
        farads = value_of(words[3])
        if first != second:
            result[frozenset((first, second))] += farads
    if not found:
        raise WiringError(f"no subcircuit {cell} in the netlist")
    if not ended:
        raise WiringError(f"the subcircuit {cell} has no .ends")
    if not result:
        raise WiringError(f"the subcircuit {cell} has no capacitors: is it extracted?")
    return dict(result)


def nets(table):
    return sorted({net for pair in table for net in pair})


def between(table, first, second):
    return table.get(frozenset((first, second)), 0.0)


def total(table, net, partner=None):
    """Everything that loads a net, a coupling to its partner counted twice."""
    load = sum(value for pair, value in table.items() if net in pair)
    if partner is not None:
        load += between(table, net, partner)
    return load


def mirror(net):
    for first, second in MIRRORS:
        if net == first:
            return second
        if net == second:
            return first
    return net


def imbalance(table, positive, negative):
    """Largest coupling difference between the two sides of a pair, and the aggressor behind it.

    A net with a mirror image is compared with its image: its coupling into one side against the
    image's coupling into the other.
    """
    worst, culprit = -1.0, None
    for net in nets(table):
        if net in (positive, negative):
            continue
        difference = abs(between(table, net, positive) - between(table, mirror(net), negative))
        if difference > worst:
            worst, culprit = difference, net
    return max(worst, 0.0), culprit


def is_clock(net):
    return re.search(r"(^|_)phi[12]", net) is not None


def clock_into(table, victims):
    """Largest coupling from any clock net into any of the victims, and that clock."""
    worst, culprit = 0.0, None
    for net in nets(table):
        if not is_clock(net):
            continue
        for victim in victims:
            value = between(table, net, victim)
            if value > worst:
                worst, culprit = value, net
    return worst, culprit


def figures(table):
    """Printed name, value in fF and a note, in order."""
    for positive, negative, _ in PAIRS:
        if not any(positive in pair for pair in table) or not any(negative in pair for pair in table):
            raise WiringError(f"the netlist has no net {positive} or {negative}")
    rows = []
    for positive, negative, name in PAIRS:
        rows.append((f"{positive}_ff", total(table, positive, negative), ""))
        rows.append((f"{negative}_ff", total(table, negative, positive), ""))
    rows.append(("sum_node_ff", max(total(table, net, other) for net, other in
                                    (("sum_p", "sum_n"), ("sum_n", "sum_p"))), ""))
    rows.append(("out_node_ff", max(total(table, net, other) for net, other in
                                    (("out_p", "out_n"), ("out_n", "out_p"))), ""))
    worst = 0.0
    for positive, negative, name in PAIRS:
        value, culprit = imbalance(table, positive, negative)
        rows.append((f"{name}_imbalance_ff", value, f"from {culprit}"))
        worst = max(worst, value)
    rows.append(("pair_imbalance_ff", worst, ""))
    value, culprit = clock_into(table, SUMMING)
    rows.append(("clock_sum_ff", value, f"from {culprit}" if culprit else "no clock touches them"))
    return rows


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("wiring: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        with open(path) as handle:
            table = couplings(handle.read())
        rows = figures(table)
    except (OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for name, value, note in rows:
        print(f"{name} = {value * 1e15:.4f}")
        if note:
            print(f"  ({name}: {note})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
