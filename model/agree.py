#!/usr/bin/env python3
"""The agreement bench: the transistor pixel and the model, six OSR 256 frames at typical."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks  # noqa: E402
import model_bench  # noqa: E402
import modelrun  # noqa: E402
import pixel_codes  # noqa: E402

PIXEL_DECK = blocks.ROOT / "benches" / "pixel.sp"
FULL_SCALE = 172608
CURRENTS = [1e-11, 1e-10, 1e-9, 1e-8, 1e-7, 1e-6]

# the pixel deck's speed-up (its effect on the codes is in the deck's comment)
FAST_OPTIONS = ".options klu bypass=1 reltol=3e-3"


def transistor_deck(header, netlist):
    """The pixel bench's own deck at the default tolerance, on the corner's netlist."""
    text = PIXEL_DECK.read_text()
    if text.count(FAST_OPTIONS) != 1:
        raise blocks.BlockError(f"{PIXEL_DECK} no longer holds the line '{FAST_OPTIONS}'")
    text = text.replace(FAST_OPTIONS, ".options klu")

    # the modulator comes from the corner's netlist, drawn and extracted
    modulator = ".include $ROOT/cells/modulator.spice\n"
    if text.count(modulator) != 1:
        raise blocks.BlockError(f"{PIXEL_DECK} no longer includes the modulator's schematic once")
    text = text.replace(modulator, "")

    # ngspice lowercases the model line, so the co-simulation's file is reached through a link in
    # the run folder, as signoff does for its own decks.
    cosim = '"$ROOT/build/decim_cosim.vvp"'
    if text.count(cosim) != 1:
        raise blocks.BlockError(f"{PIXEL_DECK} no longer names the co-simulation as {cosim}")
    text = text.replace(cosim, '"./decim_cosim.vvp"')

    text = text.replace("$ROOT", str(blocks.ROOT))
    title, rest = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def transistor_codes(folder, header, netlist):
    """Codes of frames 1 to 6 from the transistor pixel."""
    model = blocks.ROOT / "build" / "decim_cosim.vvp"
    if not model.is_file():
        raise blocks.BlockError(f"{model} is missing: run make cosim")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "decim_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(model)
    blocks.run_deck("pixel", transistor_deck(header, netlist), folder)
    records = pixel_codes.read_codes(Path(folder) / pixel_codes.CODES_FILE)
    if len(records) < len(CURRENTS) + 1:
        raise blocks.BlockError(f"the transistor run gave {len(records)} frames, 7 are needed")
    return [code for _, code, _, _ in records[1:len(CURRENTS) + 1]]


def model_codes(params, folder):
    """Codes of frames 1 to 6 from the model, noise off, with the bench's stimulus."""
    segments = [modelrun.Segment("iph", CURRENTS[0], 2)]
    segments += [modelrun.Segment("iph", current, 1) for current in CURRENTS[1:]]
    run = modelrun.run(params, segments, folder, osr=256, noise=(), seed=1)
    if len(run.frames) != len(CURRENTS) + 1:
        raise blocks.BlockError(f"the model gave {len(run.frames)} frames, 7 were asked for")
    return [frame.code for frame in run.frames[1:]]


def compare(transistor, model):
    """Largest code difference in percent of full scale, and the frame it is in."""
    if len(transistor) != len(model) or not transistor:
        raise blocks.BlockError("the two runs have different numbers of frames")
    errors = [abs(a - b) for a, b in zip(transistor, model)]
    worst = max(range(len(errors)), key=lambda index: errors[index])
    return 100.0 * errors[worst] / FULL_SCALE, worst


def main():
    corner, temp, vdd, header, netlist, folder = blocks.corner_settings()
    model_bench.block_parameters(folder, corner, temp, vdd, header, netlist, noise=False)
    transistor = transistor_codes(folder / "transistor", header, netlist)
    model = model_codes(folder / "params.txt", folder / "model")

    labels = ["10p", "100p", "1n", "10n", "100n", "1u"]
    for label, a, b in zip(labels, transistor, model):
        print(f"code_{label}_transistor = {a}")
        print(f"code_{label}_model = {b}")
    percent, worst = compare(transistor, model)
    print(f"worst_frame = {worst + 1}")
    print(f"max_err_pct = {percent:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, pixel_codes.CodesError, modelrun.ModelError) as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)
