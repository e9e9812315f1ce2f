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


def coherent_input(fs, count, target):
    """Input frequency near target with an odd whole number of cycles in count samples, sharing no
    factor with count, so that every sample falls on its own phase. Returns (frequency, cycles)."""
    if count < 16 or not 0 < target < fs / 2:
        raise ValueError("need 16 or more samples and a target between 0 and fs/2")
    cycles = max(1, int(round(target * count / fs)))
    for offset in range(count):
        for candidate in (cycles - offset, cycles + offset):
            if 1 <= candidate < count / 2 and candidate % 2 and math.gcd(candidate, count) == 1:
                return candidate * fs / count, candidate
    raise ValueError(f"no coherent input frequency for {count} samples")


@dataclass
class Spectrum:
    sndr_db: float
    snr_db: float          # harmonics left out
    thd_db: float          # in-band harmonics against the signal
    sfdr_db: float         # signal against the largest other in-band bin
    signal_bin: int
    band_bins: int
    harmonic_bins: list
    power: np.ndarray      # one-sided, Hann window


SINE_HALF_WIDTH = 1    # a coherent sine under a Hann window fills its bin and one each side
SINE_DC_BINS = 2
# harmonics named in THD and SNR, folded; every in-band bin counts in SNDR whatever its order
HARMONIC_ORDERS = 20
# a converter output at -1 dBFS carries most of its power in the fundamental; a ramp or a garbled record
# does not
SINE_SHARE = 0.5


def sine_spectrum(samples, fs, band, fin):
    """SNDR in 0 to band of a coherently sampled sine at fin, Hann window.

    fin must put a whole number of cycles in the record. The bins of DC and its window lobe are left
    out, the signal takes its bin and one each side, and every other bin in band counts as noise and
    distortion, the harmonics of fin (folded) included. A record whose fundamental does not carry most of
    its power, such as a ramp or a garbled capture, raises ValueError.
    """
    samples = _finite(samples)
    count = samples.size
    if count < 256:
        raise ValueError(f"{count} samples, a spectrum needs 256 or more")
    if not 0 < band <= fs / 2:
        raise ValueError("band must lie between 0 and fs/2")
    cycles = fin * count / fs
    signal_bin = int(round(cycles))
    if abs(cycles - signal_bin) > 1e-6:
        raise ValueError(f"fin {fin:g} Hz puts {cycles:.6f} cycles in the record, not a whole number")
    last = int(math.floor(band * count / fs))
    if not SINE_DC_BINS + SINE_HALF_WIDTH < signal_bin <= last - SINE_HALF_WIDTH:
        raise ValueError("fin lies outside the band or on DC")

    window = windows.hann(count, sym=False)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    signal_bins = np.arange(signal_bin - SINE_HALF_WIDTH, signal_bin + SINE_HALF_WIDTH + 1)
    signal = power[signal_bins].sum()
    total = power[SINE_DC_BINS + 1:].sum()
    if not signal > SINE_SHARE * total:
        raise ValueError(f"the sine at bin {signal_bin} carries {100 * signal / total:.1f} % of the power, "
                         "not a converted sine")

    in_band = np.zeros(power.size, dtype=bool)
    in_band[SINE_DC_BINS + 1:last + 1] = True
    in_band[signal_bins] = False
    harmonics = np.zeros(power.size, dtype=bool)
    harmonic_bins = []
    for order in range(2, HARMONIC_ORDERS + 1):
        folded = (order * signal_bin) % count
        folded = min(folded, count - folded)
        if folded <= last:
            harmonic_bins.append(folded)
            harmonics[max(0, folded - SINE_HALF_WIDTH):folded + SINE_HALF_WIDTH + 1] = True
    harmonics &= in_band
    noise = power[in_band].sum()
    distortion = power[harmonics].sum()
    if noise <= 0:
        raise ValueError("no noise in band; the record cannot be a converter output")
    rest = power[in_band & ~harmonics].sum()
    spur = power[in_band].max()
    return Spectrum(
        sndr_db=10.0 * math.log10(signal / noise),
        snr_db=10.0 * math.log10(signal / rest) if rest > 0 else math.inf,
        thd_db=10.0 * math.log10(distortion / signal) if distortion > 0 else -math.inf,
        sfdr_db=10.0 * math.log10(power[signal_bin] / spur),
        signal_bin=signal_bin,
        band_bins=last,
        harmonic_bins=sorted(set(harmonic_bins)),
        power=power,
    )


def dnl(x, y):
    """Worst step of y between neighbouring x against the best-fit line's step, less one, with its sign."""
    x = _finite(x)
    slope = best_fit(x, y)[0]
    if slope == 0:
        raise ValueError("a flat record has no steps to compare")
    steps = np.diff(_finite(y)) / (slope * np.diff(x))
    return worst(steps - 1.0)


# RING ADVANCE

RING_CYCLE = 2 * RING_BITS
BUBBLE_ENDS = 1 | 1 << (RING_BITS - 1)


def _rotate(bits, shift):
    """Bit r of the result is stage (shift + r) mod 15."""
    shift %= RING_BITS
    return ((bits >> shift) | (bits << (RING_BITS - shift))) & ((1 << RING_BITS) - 1)


def _span(low, high):
    return sum(1 << r for r in range(low, high))


def _fit(y):
    """The advance and bubble flag of an arc seen from the previous wavefront, or None."""
    ones = bin(y).count("1")
    if ones == RING_BITS:
        return RING_BITS, False
    if ones == 0:
        return 0, False
    short = ones
    long = RING_CYCLE - ones
    shapes = [
        (_span(0, short), short, False),
        (_span(0, short - 1) | 1 << short, short, True),
        (_span(RING_BITS - ones, RING_BITS), long, False),
        (1 << (RING_BITS - 1 - ones) | _span(RING_BITS + 1 - ones, RING_BITS), long, True),
    ]
    if ones == RING_BITS - 2:
        # a bubble on the stage the arc started from: every stage flipped, two read late and early
        shapes.append((_span(1, RING_BITS - 1), RING_BITS, True))
    for shape, advance, bubble in shapes:
        if y == shape:
            return advance, bubble
    return None


@dataclass
class ArcState:
    """What the logic keeps between samples: wavefront, bubble flag and the relock guess."""
    wavefront: int = 0
    bubble: bool = False
    guess_long: bool = False
    after_reset: bool = False   # no arc since reset, so the wavefront is not known


def decode_arc(ph_x, state, long_allowed=True):
    """Ring advance of one sample from ph_x, as dootick_logic decodes it.

    Returns (advance, locked) and updates state. The arc of changed stages is read
    against the previous wavefront, and for a short advance also one stage either side
    of it. A long advance fits only at the wavefront itself, and only where
    long_allowed. An arc that fits none of these, and the first arc after reset, is
    counted as a short advance, then as a long one on the next miss where
    long_allowed, and the wavefront is put at the arc's end, so the decode locks again.
    """
    if ph_x == 0:
        return 0, True
    for offset in () if state.after_reset else (0, -1, 1):
        y = _rotate(ph_x, state.wavefront + offset)
        if offset == 0 and state.bubble:
            y ^= BUBBLE_ENDS
        fit = _fit(y)
        if fit is not None and (fit[0] <= RING_BITS or offset == 0 and long_allowed):
            advance, bubble = fit
            state.wavefront = (state.wavefront + offset + advance) % RING_BITS
            state.bubble = bubble
            state.guess_long = False
            return advance, True

    state.after_reset = False
    y = _rotate(ph_x, state.wavefront)
    ones = bin(y).count("1")
    stage = [(y >> r) & 1 for r in range(RING_BITS)]
    ends = [r for r in range(RING_BITS) if stage[r] and not stage[(r + 1) % RING_BITS]]
    starts = [r for r in range(RING_BITS) if stage[r] and not stage[r - 1]]
    long_guess = state.guess_long and long_allowed
    if not ends:
        # every stage changed, which only the first arc after reset can leave here
        advance = RING_BITS
        state.wavefront = 0
    elif long_guess:
        advance = RING_CYCLE - ones
        state.wavefront = (state.wavefront + min(starts)) % RING_BITS
    else:
        advance = ones
        state.wavefront = (state.wavefront + max(ends) + 1) % RING_BITS
    state.bubble = False
    state.guess_long = long_allowed and not long_guess
    return advance, False


def ring_advances(phases, long_allowed=True):
    """Decode a sequence of ph_x from reset: advances and whether each arc fitted.

    long_allowed is one flag for every arc or a sequence with one flag an arc.
    """
    flags = np.broadcast_to(np.asarray(long_allowed, dtype=bool), (len(phases),))
    state = ArcState(after_reset=True)
    decoded = [decode_arc(int(ph), state, bool(flag)) for ph, flag in zip(phases, flags)]
    return (np.array([advance for advance, _ in decoded], dtype=np.int64),
            np.array([locked for _, locked in decoded], dtype=bool))


# CAPTURES

CAPTURE_FIELDS = 5


@dataclass
class Capture:
    """Code, over, hit and ph_x at each rising clk edge, before any flop switches."""
    path: Path
    time_ns: np.ndarray
    code: np.ndarray    # code8..code1 as an integer, code1 in bit 0
    over: np.ndarray
    hit: np.ndarray
    ph_x: np.ndarray    # ph_x14..ph_x0 as an integer
    ones: np.ndarray    # ones in code
    counts: np.ndarray  # ring advance decoded from the arc in ph_x
    locked: np.ndarray  # the arc fitted the wavefront kept from the record before

    def __len__(self):
        return self.time_ns.size

    def part(self, start, stop):
        """Records start to stop - 1, with the advances decoded over the whole capture."""
        if not 0 <= start < stop <= len(self):
            raise CaptureError(f"{self.path.name}: no records {start} to {stop - 1} in {len(self)}")
        fields = {name: getattr(self, name)[start:stop] for name in
                  ("time_ns", "code", "over", "hit", "ph_x", "ones", "counts", "locked")}
        return Capture(path=self.path, **fields)

    def vector_lines(self):
        """The records as 'code over hit ph_x' binary lines."""
        return [f"{code:08b} {int(over)} {int(hit)} {ph:015b}"
                for code, over, hit, ph in zip(self.code, self.over, self.hit, self.ph_x)]


def _bits(text, width, name, where):
    if len(text) != width:
        raise CaptureError(f"{where}: {name} has {len(text)} bits, not {width}")
    if set(text) - {"0", "1"}:
        raise CaptureError(f"{where}: {name} holds a character other than 0 and 1")
    return int(text, 2)


def parse_capture(path, count_min, count_max, records=None, skip=0, long_allowed=True):
    """Read a capture: one 'time_ns code over hit ph_x' line per rising clk edge.

    The ring advances are decoded from the first line on, as the logic does from
    reset, with long readings where long_allowed (one flag, or one a line). The first
    line only locks the wavefront, its count belonging to the
    sample before the first kept one. Fails on a missing file, a garbled line,
    times out of order, a record count other than records (after the skip leading
    lines), and an advance outside [count_min, count_max] in any later kept record.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no capture at {path}")
    times, codes, overs, hits, phases = [], [], [], [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        where = f"{path.name} line {number}"
        fields = line.split()
        if len(fields) != CAPTURE_FIELDS:
            raise CaptureError(f"{where}: {len(fields)} fields, not {CAPTURE_FIELDS}")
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
        hits.append(_bits(fields[3], 1, "hit", where))
        phases.append(_bits(fields[4], RING_BITS, "ph_x", where))

    if skip < 0 or skip > len(times):
        raise CaptureError(f"{path.name}: cannot skip {skip} of {len(times)} records")
    counts, locked = ring_advances(phases, long_allowed)
    kept = slice(skip, None)
    capture = Capture(
        path=path,
        time_ns=np.array(times[kept], dtype=float),
        code=np.array(codes[kept], dtype=np.int64),
        over=np.array(overs[kept], dtype=bool),
        hit=np.array(hits[kept], dtype=bool),
        ph_x=np.array(phases[kept], dtype=np.int64),
        ones=np.array([bin(code).count("1") for code in codes[kept]], dtype=np.int64),
        counts=counts[kept],
        locked=locked[kept],
    )
    if len(capture) == 0:
        raise CaptureError(f"{path.name}: no records")
    if records is not None and len(capture) != records:
        raise CaptureError(f"{path.name}: {len(capture)} records, expected {records}")
    judged = np.arange(len(capture)) + skip >= 1
    outside = np.flatnonzero(judged & ((capture.counts < count_min) | (capture.counts > count_max)))
    if outside.size:
        first = outside[0]
        raise CaptureError(
            f"{path.name}: ring advance {capture.counts[first]} at {capture.time_ns[first]} ns "
            f"lies outside {count_min} to {count_max} ({outside.size} records)")
    return capture
