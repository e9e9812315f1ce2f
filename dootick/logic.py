import os
import shutil
import subprocess
import tempfile
from contextlib import contextmanager
from pathlib import Path
from typing import NamedTuple

import numpy as np

from dootick.measure import RING_CYCLE, Capture, parse_capture

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "dootick_logic.sv"
CAPTURE_BENCH = ROOT / "rtl" / "tb" / "capture_tb.sv"

# dout of the sample whose code is registered at edge k appears after edge k + LATENCY, and the
# count decoded from the ph_x registered at edge k after edge k + DECODE_LATENCY
LATENCY = 15
DECODE_LATENCY = 8
TAIL_EDGES = 16   # edges the capture bench runs past the last record
G_ONE = 1 << 16   # Q0.16
N2_ONE = 1 << 8   # 4.8
DOUT_ONE = 1 << 8
OUTPUT_FIELDS = 11
BINARY_FIELDS = {1, 4, 5, 6, 7, 8, 10}
RUN_LIMIT = 120   # seconds for one Icarus step
# the logic reads a ring advance as long in normal operation only where N2 + 1/G reaches this
TOP_COUNTS = 14


class LogicError(RuntimeError):
    pass


class Conversion(NamedTuple):
    dout: np.ndarray   # cells, one per capture record
    valid: np.ndarray
    counts: np.ndarray  # ring advance the logic decoded from each record's ph_x
    locked: np.ndarray


class Calibration(NamedTuple):
    g: float           # cells per count
    n2: float          # counts
    g_raw: int
    n2_raw: int
    cal_fail: bool


def g_raw(g):
    raw = int(round(g * G_ONE))
    if not 0 <= raw < G_ONE:
        raise ValueError(f"G = {g} does not fit Q0.16")
    return raw


def n2_raw(n2):
    raw = int(round(n2 * N2_ONE))
    if not 0 <= raw < 1 << 12:
        raise ValueError(f"N2 = {n2} does not fit 4.8")
    return raw


def long_advances(g, n2):
    """Whether the logic allows long readings in normal operation with G and N2 loaded, as it rounds them."""
    gain, offset = g_raw(g), n2_raw(n2)
    return gain * (TOP_COUNTS * N2_ONE - offset) <= G_ONE * N2_ONE


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def _run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(command[0]).name} did not finish in {RUN_LIMIT} s") from None
    log = result.stdout + result.stderr
    if result.returncode != 0 or "ERROR" in log:
        raise LogicError(f"{' '.join(map(str, command))} failed:\n{log[-2000:]}")
    return log


@contextmanager
def _folder(work):
    if work is None:
        with tempfile.TemporaryDirectory(prefix="dootick-logic-") as folder:
            yield Path(folder)
    else:
        folder = Path(work).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        yield folder


def _simulate(folder, name, parameters, plusargs):
    binary = folder / f"{name}.vvp"
    command = [_tool("iverilog"), "-g2012", "-s", "capture_tb", "-o", str(binary)]
    command += [f"-Pcapture_tb.{key}={value}" for key, value in parameters.items()]
    _run(command + [str(LOGIC), str(CAPTURE_BENCH)], folder)
    output = folder / f"{name}.out"
    if output.exists():
        output.unlink()
    _run([_tool("vvp"), "-n", str(binary)] + [f"+{key}={value}" for key, value in
                                               plusargs.items()] + [f"+out={output}"], folder)
    return _read_outputs(output)


def _read_outputs(path):
    if not path.is_file():
        raise LogicError(f"the bench wrote no {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != OUTPUT_FIELDS:
            raise LogicError(f"{path.name} line {number}: {len(fields)} fields")
        try:
            rows.append([int(field, 2) if index in BINARY_FIELDS else int(field)
                         for index, field in enumerate(fields)])
        except ValueError:
            raise LogicError(f"{path.name} line {number}: unknown or garbled {line!r}") from None
    if not rows:
        raise LogicError(f"{path.name} is empty")
    return np.array(rows, dtype=np.int64)


def _capture(item, long_allowed=True):
    if isinstance(item, Capture):
        return item
    return parse_capture(item, 0, RING_CYCLE - 1, long_allowed=long_allowed)


def _write_vectors(capture, path):
    path.write_text("\n".join(capture.vector_lines()) + "\n")


def run_converter(captures, g, n2, work=None):
    """Pass captures through the RTL with G and N2 loaded by cal_load.

    captures is one capture (a path or a parsed Capture) or a list of them; a path is
    decoded with long readings where these G and N2 allow them. Each
    result holds dout in cells and valid for every record, aligned to the record
    that carries the sample's code. The last record has no ring count after it,
    so it is never valid.
    """
    single = isinstance(captures, (str, os.PathLike, Capture))
    items = [captures] if single else list(captures)
    raw = {"g": g_raw(g), "n2": n2_raw(n2)}
    long_allowed = long_advances(g, n2)
    results = []
    with _folder(work) as folder:
        for index, item in enumerate(items):
            capture = _capture(item, long_allowed)
            vectors = folder / f"convert_{index}.vec"
            _write_vectors(capture, vectors)
            rows = _simulate(folder, f"convert_{index}",
                             {"VECTORS": max(len(capture), 16), "TAIL": TAIL_EDGES},
                             {"mode": "convert", "vectors": vectors, **raw})
            if rows.shape[0] != len(capture) + TAIL_EDGES:
                raise LogicError(f"{rows.shape[0]} output lines for {len(capture)} records")
            aligned = rows[LATENCY:LATENCY + len(capture)]
            valid = aligned[:, 1].astype(bool)
            valid[-1] = False
            decoded = rows[DECODE_LATENCY:DECODE_LATENCY + len(capture)]
            results.append(Conversion(aligned[:, 0] / DOUT_ONE, valid, decoded[:, 9],
                                      decoded[:, 10].astype(bool)))
    return results[0] if single else results


def run_calibration(capture_tap2, capture_tap4, samples=16, settle=0, work=None):
    """Run the calibration FSM on forced-tap captures.

    The FSM drops the counts of the first settle records after each switch and sums
    the next samples, and switches taps one edge after its last sum, so each capture
    needs settle + samples + 2 records.
    """
    if samples < 1 or samples & (samples - 1):
        raise ValueError("samples must be a power of two")
    taps = [_capture(capture_tap2, False), _capture(capture_tap4, True)]
    for tap, capture in zip((2, 4), taps):
        if len(capture) < settle + samples + 2:
            raise ValueError(f"tap-{tap} capture has {len(capture)} records, "
                             f"needs {settle + samples + 2}")
    with _folder(work) as folder:
        paths = []
        for tap, capture in zip((2, 4), taps):
            paths.append(folder / f"tap{tap}.vec")
            _write_vectors(capture, paths[-1])
        parameters = {"CAL_SAMPLES": samples, "SETTLE": settle,
                      "VECTORS": max(len(taps[0]), len(taps[1]), 16)}
        rows = _simulate(folder, "calibrate", parameters,
                         {"mode": "calibrate", "tap2": paths[0], "tap4": paths[1]})
    if rows.shape[0] != 1:
        raise LogicError(f"calibration wrote {rows.shape[0]} lines, expected 1")
    _, _, gain, offset, _, _, _, done, fail, _, _ = rows[0]
    if not done:
        raise LogicError("calibration did not finish")
    return Calibration(gain / G_ONE, offset / N2_ONE, int(gain), int(offset), bool(fail))
