import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import windows

CODE_BITS = 8
RING_BITS = 15
SIGNAL_HALF_WIDTH = 5  # bins each side, Blackman-Harris main lobe plus leakage
DC_BINS = 4


class CaptureError(ValueError):
    pass


def _finite(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("values are not all finite")
    return values


# LINEARITY

def best_fit(x, y):
    """Least-squares line through (x, y): slope, intercept and residuals in y's units."""
    x = _finite(x)
    y = _finite(y)
    if x.size != y.size:
        raise ValueError(f"{x.size} x values against {y.size} y values")
    if x.size < 3 or np.ptp(x) == 0:
        raise ValueError("a best-fit line needs three or more distinct x values")
    design = np.column_stack([x, np.ones_like(x)])
    (slope, intercept), *_ = np.linalg.lstsq(design, y, rcond=None)
    return slope, intercept, y - (slope * x + intercept)


def inl(x, y):
    """Worst distance from the best-fit line, in y's units."""
    return abs(worst(best_fit(x, y)[2]))


def gain_error_pct(x_ps, codes, lsb_ps=200.0):
    """Best-fit slope against one code per lsb_ps, in percent."""
    slope = best_fit(x_ps, codes)[0]
    return (slope * lsb_ps - 1.0) * 100.0


# WORST PICKS

def worst(values):
    """The value farthest from zero, with its sign."""
    values = _finite(values)
    return float(values[np.argmax(np.abs(values))])


def lowest(values):
    """The smallest value, for figures with a lower limit."""
    return float(np.min(_finite(values)))


def highest(values):
    """The largest value, for figures with an upper limit."""
    return float(np.max(_finite(values)))


# SPECTRUM

def sndr(samples, fs, band, fin=None):
    """Signal to noise and distortion in dB, over 0 to band, DC left out.

    Blackman-Harris window. The signal takes the bins around the fundamental
    (at fin, or the largest in-band bin), and every other in-band bin counts as
    noise and distortion.
    """
    samples = _finite(samples)
    count = samples.size
    if count < 64:
        raise ValueError("too few samples for a spectrum")
    if not 0 < band <= fs / 2:
        raise ValueError("band must lie between 0 and fs/2")
    window = windows.blackmanharris(count, sym=False)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    last = int(math.floor(band * count / fs))
    if last < DC_BINS + 2 * SIGNAL_HALF_WIDTH + 4:
        raise ValueError("band too narrow for this record length")

    if fin is None:
        peak = DC_BINS + int(np.argmax(spectrum[DC_BINS:last + 1]))
    else:
        peak = int(round(fin * count / fs))
        if not DC_BINS + SIGNAL_HALF_WIDTH <= peak <= last:
            raise ValueError("fin lies outside the band")
        low = max(DC_BINS, peak - 2)
        peak = low + int(np.argmax(spectrum[low:peak + 3]))

    signal_bins = np.arange(max(DC_BINS, peak - SIGNAL_HALF_WIDTH),
                            min(last, peak + SIGNAL_HALF_WIDTH) + 1)
    noise_mask = np.zeros(spectrum.size, dtype=bool)
    noise_mask[DC_BINS:last + 1] = True
    noise_mask[signal_bins] = False
    signal = spectrum[signal_bins].sum()
    noise = spectrum[noise_mask].sum()
    if signal <= 0 or noise <= 0:
        raise ValueError("no signal above the noise")
    return 10.0 * math.log10(signal / noise)


# CAPTURES

@dataclass
class Capture:
    """Code, over and ph_x at each rising clk edge, before any flop switches."""
    path: Path
    time_ns: np.ndarray
    code: np.ndarray    # code8..code1 as an integer, code1 in bit 0
    over: np.ndarray
    ph_x: np.ndarray    # ph_x14..ph_x0 as an integer
    ones: np.ndarray    # ones in code
    counts: np.ndarray  # popcount of ph_x

    def __len__(self):
        return self.time_ns.size

    def vector_lines(self):
        """The records as 'code over ph_x' binary lines."""
        return [f"{code:08b} {int(over)} {ph:015b}"
                for code, over, ph in zip(self.code, self.over, self.ph_x)]


def _bits(text, width, name, where):
    if len(text) != width:
        raise CaptureError(f"{where}: {name} has {len(text)} bits, not {width}")
    if set(text) - {"0", "1"}:
        raise CaptureError(f"{where}: {name} holds a character other than 0 and 1")
    return int(text, 2)


def parse_capture(path, count_min, count_max, records=None, skip=0):
    """Read a capture: one 'time_ns code over ph_x' line per rising clk edge.

    Fails on a missing file, a garbled line, times out of order, a record count
    other than records (after the skip leading lines), and a popcount of ph_x
    outside [count_min, count_max] in any kept record.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no capture at {path}")
    times, codes, overs, phases = [], [], [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        where = f"{path.name} line {number}"
        fields = line.split()
        if len(fields) != 4:
            raise CaptureError(f"{where}: {len(fields)} fields, not 4")
        try:
            time = float(fields[0])
        except ValueError:
            raise CaptureError(f"{where}: time {fields[0]!r} is not a number") from None
        if not math.isfinite(time):
            raise CaptureError(f"{where}: time is not finite")
        if times and time <= times[-1]:
            raise CaptureError(f"{where}: time does not increase")
        times.append(time)
        codes.append(_bits(fields[1], CODE_BITS, "code", where))
        overs.append(_bits(fields[2], 1, "over", where))
        phases.append(_bits(fields[3], RING_BITS, "ph_x", where))

    if skip < 0 or skip > len(times):
        raise CaptureError(f"{path.name}: cannot skip {skip} of {len(times)} records")
    kept = slice(skip, None)
    capture = Capture(
        path=path,
        time_ns=np.array(times[kept], dtype=float),
        code=np.array(codes[kept], dtype=np.int64),
        over=np.array(overs[kept], dtype=bool),
        ph_x=np.array(phases[kept], dtype=np.int64),
        ones=np.array([bin(code).count("1") for code in codes[kept]], dtype=np.int64),
        counts=np.array([bin(ph).count("1") for ph in phases[kept]], dtype=np.int64),
    )
    if len(capture) == 0:
        raise CaptureError(f"{path.name}: no records")
    if records is not None and len(capture) != records:
        raise CaptureError(f"{path.name}: {len(capture)} records, expected {records}")
    outside = np.flatnonzero((capture.counts < count_min) | (capture.counts > count_max))
    if outside.size:
        first = outside[0]
        raise CaptureError(
            f"{path.name}: ring count {capture.counts[first]} at {capture.time_ns[first]} ns "
            f"lies outside {count_min} to {count_max} ({outside.size} records)")
    return capture
