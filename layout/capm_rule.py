"""SKY130 rule capm.10 on a built GDS: no edge of n-well, diffusion, tap, poly, li1 or metal1 inside a MIM.

Neither sign-off DRC deck checks this rule. Usage: capm_rule.py LAYOUT.gds [...]
"""

import os
import sys

import klayout.db as db

CAPM = (89, 44)
UNDER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li1": (67, 20),
         "met1": (68, 20)}


def violations(path):
    """(layer name, um of edge inside a capacitor) for every layer that has any, in the top cell."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    capacitors = region(CAPM)
    found = []
    for name, pair in UNDER.items():
        inside = region(pair).edges().inside_part(capacitors)
        length = sum(edge.length() for edge in inside.each()) * layout.dbu
        if length > 0:
            found.append((name, length))
    return found


def main(argv):
    if len(argv) < 2:
        print("usage: capm_rule.py LAYOUT.gds [...]", file=sys.stderr)
        return 2
    failed = 0
    for path in argv[1:]:
        if not os.path.isfile(path):
            print(f"capm.10: {path}: no such layout", file=sys.stderr)
            return 1
        found = violations(path)
        for name, length in found:
            print(f"capm.10: {path}: {length:.3f} um of {name} edge inside a MIM capacitor")
        failed += len(found)
        if not found:
            print(f"capm.10: {path}: clean")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
