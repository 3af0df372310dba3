#!/usr/bin/env python3
"""Runs the pixel's real-number model in Icarus and returns its frame records."""

import argparse
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "pixel_model.sv"
RTL = (ROOT / "rtl" / "coefgen.sv", ROOT / "rtl" / "decim_pixel.sv")

SETTINGS = ("corner", "temp_c", "fmod_hz", "vmid_v", "dvr_v", "cs_f", "ci_f", "cp_f", "ota_gain_vv",
            "offset_v", "ktc_rms_v", "ota_rms_v", "ota_flicker_v2")
TABLES = {"transfer": ("iph_a", "vpix_v"),
          "prnoise": ("iph_a", "lp_psd_v2hz", "lp_corner_hz", "flicker_v2", "white_rms_v")}

SOURCES = ("ktc", "ota", "pr")
COMPONENTS = ("ktc", "ota_white", "ota_flicker", "pr_lowpass", "pr_flicker", "pr_white")
FRAME_COLUMNS = ("segment", "kind", "input", "frame", "code", "ones", "signal") + COMPONENTS
TRACE_COLUMNS = ("cycle", "u", "d", "v") + COMPONENTS
KINDS = ("iph", "u")
RATES = (256, 1024)

# the SV's own array sizes
MAX_ROWS = 1024
MAX_SEGMENTS = 4096

# table ends written with fewer digits than the stimulus still count as inside
EDGE_TOLERANCE = 1e-6


class ModelError(Exception):
    pass


# ---- parameters --------------------------------------------------------------------------

@dataclass
class Params:
    values: dict
    transfer: list
    prnoise: list

    def __getitem__(self, key):
        return self.values[key]


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: '{text}' is not finite")
    return value


def load_params(path):
    """Block parameters and the two tables from a parameter file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None

    lines = []
    for index, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if fields:
            lines.append((index, fields))

    values, tables = {}, {}
    position = 0
    while position < len(lines):
        index, fields = lines[position]
        where = f"{path}:{index}"
        key = fields[0]
        if len(fields) != 2:
            raise ModelError(f"{where}: expected 'key value', got {' '.join(fields)!r}")
        if key in values or key in tables:
            raise ModelError(f"{where}: {key} is given twice")

        if key in TABLES:
            columns = TABLES[key]
            count = number(fields[1], where)
            if count != int(count) or count < 2:
                raise ModelError(f"{where}: {key} needs a row count of 2 or more, got {fields[1]}")
            count = int(count)
            if count > MAX_ROWS:
                raise ModelError(f"{where}: {key} has {count} rows, the model holds {MAX_ROWS}")
            rows = []
            for row_index, row_fields in lines[position + 1:position + 1 + count]:
                row_where = f"{path}:{row_index}"
                if row_fields[0] in SETTINGS or row_fields[0] in TABLES:
                    break
                if len(row_fields) != len(columns):
                    raise ModelError(f"{row_where}: {key} row needs {len(columns)} numbers "
                                     f"({' '.join(columns)}), got {' '.join(row_fields)!r}")
                rows.append(tuple(number(field, row_where) for field in row_fields))
            if len(rows) < count:
                raise ModelError(f"{where}: {key} is short, {len(rows)} of {count} rows")
            tables[key] = rows
            position += 1 + count
            continue

        if key not in SETTINGS:
            raise ModelError(f"{where}: unknown key {key}")
        values[key] = fields[1] if key == "corner" else number(fields[1], where)
        position += 1

    missing = [key for key in SETTINGS if key not in values] + [key for key in TABLES if key not in tables]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")

    params = Params(values, tables["transfer"], tables["prnoise"])
    check_params(params, path)
    return params


def check_params(params, path):
    positive = ("fmod_hz", "dvr_v", "cs_f", "ci_f", "ota_gain_vv")
    non_negative = ("cp_f", "ktc_rms_v", "ota_rms_v", "ota_flicker_v2")
    for key in positive:
        if not params[key] > 0:
            raise ModelError(f"{path}: {key} must be positive, got {params[key]}")
    for key in non_negative:
        if params[key] < 0:
            raise ModelError(f"{path}: {key} must not be negative, got {params[key]}")

    for name, rows in (("transfer", params.transfer), ("prnoise", params.prnoise)):
        currents = [row[0] for row in rows]
        if currents[0] <= 0 or any(b <= a for a, b in zip(currents, currents[1:])):
            raise ModelError(f"{path}: {name} photocurrents must be positive and rising")
    for row in params.prnoise:
        if row[1] < 0 or row[2] <= 0 or row[3] < 0 or row[4] < 0:
            raise ModelError(f"{path}: prnoise row at {row[0]:g} A has a negative level or corner")


def log_position(rows, iph, name):
    """Row index i and the fraction of the way from row i to row i + 1 in ln(iph)."""
    low, high = rows[0][0], rows[-1][0]
    if iph < low * (1 - EDGE_TOLERANCE) or iph > high * (1 + EDGE_TOLERANCE):
        raise ModelError(f"{iph:g} A is outside the {name} table ({low:g} A to {high:g} A)")
    iph = min(max(iph, low), high)
    for i in range(len(rows) - 1):
        if rows[i][0] <= iph <= rows[i + 1][0]:
            fraction = math.log(iph / rows[i][0]) / math.log(rows[i + 1][0] / rows[i][0])
            return i, fraction
    raise ModelError(f"{iph:g} A is not inside the {name} table")


def vpix(params, iph):
    """Photoreceptor output at iph, linear in ln(iph) between the transfer's rows."""
    i, fraction = log_position(params.transfer, iph, "transfer")
    low, high = params.transfer[i][1], params.transfer[i + 1][1]
    return low + fraction * (high - low)


def full_scale(osr):
    return sum(coefficients(osr))


def coefficients(osr):
    if osr not in RATES:
        raise ModelError(f"OSR {osr}: only 256 and 1024 exist")
    shift = 8 if osr == 1024 else 4
    return [(k * (osr - 1 - k)) >> shift for k in range(osr)]


# ---- stimulus ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Segment:
    kind: str
    value: float
    frames: int


def parse_segments(text):
    """Segments from 'kind:value:frames' items joined by commas, such as iph:1e-11:17,u:0:2."""
    segments = []
    for item in text.split(","):
        fields = item.strip().split(":")
        if len(fields) != 3:
            raise ModelError(f"segment '{item}' is not kind:value:frames")
        kind, value, frames = fields
        try:
            segments.append(Segment(kind, float(value), int(frames)))
        except ValueError:
            raise ModelError(f"segment '{item}' has a garbled value or frame count") from None
    check_segments(segments)
    return segments


def check_segments(segments):
    if not segments:
        raise ModelError("no segments")
    if len(segments) > MAX_SEGMENTS:
        raise ModelError(f"{len(segments)} segments, the model holds {MAX_SEGMENTS}")
    for segment in segments:
        if segment.kind not in KINDS:
            raise ModelError(f"segment kind '{segment.kind}' is neither iph nor u")
        if not math.isfinite(segment.value):
            raise ModelError(f"segment value {segment.value} is not finite")
        if segment.kind == "iph" and segment.value <= 0:
            raise ModelError(f"photocurrent {segment.value:g} A is not positive")
        if segment.frames < 1:
            raise ModelError(f"segment of {segment.frames} frames")


def parse_noise(text):
    """A set of sources from 'all', 'none' or names joined by commas."""
    if text == "all":
        return set(SOURCES)
    if text == "none":
        return set()
    names = {name.strip() for name in text.split(",")}
    unknown = names - set(SOURCES)
    if unknown:
        raise ModelError(f"unknown noise source {', '.join(sorted(unknown))}; "
                         f"use all, none or some of {', '.join(SOURCES)}")
    return names


def model_input(params, segments, osr, noise, seed):
    """The text that pixel_model.sv reads, one 'key value' or table row a line."""
    lines = [f"osr {osr}", f"seed {seed}"]
    lines += [f"noise_{source} {int(source in noise)}" for source in SOURCES]
    lines += [f"{key} {params[key]!r}" for key in SETTINGS if key not in ("corner", "temp_c")]
    lines.append(f"transfer {len(params.transfer)}")
    lines += [" ".join(repr(value) for value in row) for row in params.transfer]
    lines.append(f"prnoise {len(params.prnoise)}")
    lines += [" ".join(repr(value) for value in row) for row in params.prnoise]
    lines.append(f"segments {len(segments)}")
    lines += [f"{KINDS.index(s.kind)} {s.value!r} {s.frames}" for s in segments]
    lines.append("end 0")
    return "\n".join(lines) + "\n"


# ---- frame records -----------------------------------------------------------------------

@dataclass(frozen=True)
class Frame:
    segment: int
    kind: str
    input: float
    frame: int
    code: int
    ones: int
    signal: float
    noise: dict


def read_frames(path):
    """OSR and frame records of a frames file; anything out of place raises ModelError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None

    lines = [(index, line.split()) for index, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if len(lines) < 3:
        raise ModelError(f"{path}: no frame records")

    index, fields = lines[0]
    if len(fields) != 2 or fields[0] != "osr" or fields[1] not in ("256", "1024"):
        raise ModelError(f"{path}:{index}: expected 'osr 256' or 'osr 1024'")
    osr = int(fields[1])
    scale = full_scale(osr)

    index, fields = lines[1]
    if tuple(fields) != FRAME_COLUMNS:
        raise ModelError(f"{path}:{index}: the column header is not {' '.join(FRAME_COLUMNS)}")

    frames = []
    for index, fields in lines[2:]:
        where = f"{path}:{index}"
        if len(fields) != len(FRAME_COLUMNS):
            raise ModelError(f"{where}: {len(fields)} fields, {len(FRAME_COLUMNS)} expected")
        try:
            segment, frame, code, ones = (int(fields[i]) for i in (0, 3, 4, 5))
        except ValueError:
            raise ModelError(f"{where}: garbled segment, frame, code or ones") from None
        kind = fields[1]
        if kind not in KINDS:
            raise ModelError(f"{where}: kind '{kind}' is neither iph nor u")
        value = number(fields[2], where)
        signal = number(fields[6], where)
        noise = {name: number(field, where) for name, field in zip(COMPONENTS, fields[7:])}
        if not 0 <= code <= scale:
            raise ModelError(f"{where}: code {code} is outside 0 to {scale}")
        if not 0 <= ones <= osr:
            raise ModelError(f"{where}: {ones} ones in a frame of {osr}")

        # segments and frames in order, each segment keeping its input
        if frames:
            last = frames[-1]
            if segment == last.segment:
                if frame != last.frame + 1 or kind != last.kind or value != last.input:
                    raise ModelError(f"{where}: frame {frame} of segment {segment} is out of order")
            elif segment != last.segment + 1 or frame != 0:
                raise ModelError(f"{where}: segment {segment} frame {frame} is out of order")
        elif segment != 0 or frame != 0:
            raise ModelError(f"{where}: the records must start at segment 0, frame 0")

        frames.append(Frame(segment, kind, value, frame, code, ones, signal, noise))
    return osr, frames


def read_trace(path):
    """Columns of a per-cycle trace as float lists, keyed by TRACE_COLUMNS."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    if not lines or tuple(lines[0].split()) != TRACE_COLUMNS:
        raise ModelError(f"{path}: the trace header is not {' '.join(TRACE_COLUMNS)}")
    columns = {name: [] for name in TRACE_COLUMNS}
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(TRACE_COLUMNS):
            raise ModelError(f"{path}:{index}: {len(fields)} fields, {len(TRACE_COLUMNS)} expected")
        for name, field in zip(TRACE_COLUMNS, fields):
            columns[name].append(number(field, f"{path}:{index}"))
    return columns


# ---- run ---------------------------------------------------------------------------------

@dataclass
class Run:
    osr: int
    frames: list
    pole: float
    charge_gain: float
    cycles: int
    seconds: float
    folder: Path

    @property
    def frames_path(self):
        return self.folder / "frames.txt"

    @property
    def trace_path(self):
        return self.folder / "trace.txt"


def printed(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"the model printed {name} {len(found)} times, once expected")
    return number(found[0], f"model log, {name}")


def tool(command, folder, log_name):
    """Run one tool in folder with its output in log_name; a failure raises ModelError."""
    log = folder / log_name
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    output = log.read_text()
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-10:])
        raise ModelError(f"{command[0]} exited with {result.returncode}, see {log}:\n{tail}")
    return output


def run(params, segments, folder, osr=1024, noise=SOURCES, seed=1, trace=False):
    """Compile and run the model in folder; return its frame records and printed constants."""
    if not isinstance(params, Params):
        params = load_params(params)
    segments = list(segments)
    check_segments(segments)
    noise = set(noise)
    if noise - set(SOURCES):
        raise ModelError(f"unknown noise source {', '.join(sorted(noise - set(SOURCES)))}")
    if osr not in RATES:
        raise ModelError(f"OSR {osr}: only 256 and 1024 exist")
    if not 0 <= seed < 2 ** 31 or seed != int(seed):
        raise ModelError(f"seed {seed} is not an integer from 0 to 2^31 - 1")

    # photocurrents inside the tables the run uses
    for segment in segments:
        if segment.kind == "iph":
            log_position(params.transfer, segment.value, "transfer")
            if "pr" in noise:
                log_position(params.prnoise, segment.value, "prnoise")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("frames.txt", "trace.txt", "model.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / "model.in").write_text(model_input(params, segments, osr, noise, seed))

    start = time.perf_counter()
    tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "pixel_model", "-o", "pixel_model.vvp",
          str(MODEL), *map(str, RTL)], folder, "compile.log")
    command = ["vvp", "-n", "pixel_model.vvp", "+input=model.in", "+frames=frames.txt"]
    if trace:
        command.append("+trace=trace.txt")
    log = tool(command, folder, "model.log")
    seconds = time.perf_counter() - start

    # Icarus exits 0 after some runtime errors, so the closing line and the counts decide.
    expected_frames = sum(segment.frames for segment in segments)
    expected_cycles = expected_frames * osr
    done = re.findall(r"^pixel_model done: (\d+) frames, (\d+) cycles$", log, re.MULTILINE)
    if done != [(str(expected_frames), str(expected_cycles))]:
        raise ModelError(f"the model did not finish its {expected_frames} frames, see {folder / 'model.log'}")
    if re.search(r"\b(error|fatal)\b", log, re.IGNORECASE):
        raise ModelError(f"the model reported an error, see {folder / 'model.log'}")

    frames_osr, frames = read_frames(folder / "frames.txt")
    if frames_osr != osr or len(frames) != expected_frames:
        raise ModelError(f"{folder / 'frames.txt'} does not hold the run's {expected_frames} frames")
    counts = [sum(1 for frame in frames if frame.segment == index) for index in range(len(segments))]
    if counts != [segment.frames for segment in segments]:
        raise ModelError(f"{folder / 'frames.txt'}: frames per segment {counts} do not match the stimulus")
    for frame in frames:
        segment = segments[frame.segment]
        same = math.isclose(frame.input, segment.value, rel_tol=1e-8, abs_tol=1e-15)
        if frame.kind != segment.kind or not same:
            raise ModelError(f"{folder / 'frames.txt'}: segment {frame.segment} is not the stimulus's")

    return Run(osr, frames, printed(log, "pole"), printed(log, "charge_gain"),
               int(printed(log, "cycles")), seconds, folder)


# ---- command line ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the pixel model.")
    parser.add_argument("params", help="parameter file from the block simulations")
    parser.add_argument("--osr", type=int, choices=RATES, default=1024)
    parser.add_argument("--noise", default="all", help="all, none or names from ktc, ota, pr")
    parser.add_argument("--segments", required=True, help="kind:value:frames,... with kind iph or u")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--trace", action="store_true", help="also write each cycle to trace.txt")
    parser.add_argument("--out", required=True, help="work folder for the build and the records")
    options = parser.parse_args(argv)

    try:
        result = run(options.params, parse_segments(options.segments), options.out, osr=options.osr,
                     noise=parse_noise(options.noise), seed=options.seed, trace=options.trace)
    except ModelError as error:
        print(f"modelrun: {error}", file=sys.stderr)
        return 1

    print(f"pole = {result.pole:.12f}")
    print(f"frames = {len(result.frames)}")
    print(f"cycles = {result.cycles}")
    print(f"model_seconds = {result.seconds:.1f}")
    print(f"records in {result.frames_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
