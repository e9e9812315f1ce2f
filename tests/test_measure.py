import math
from pathlib import Path

import numpy as np
import pytest

from dootick.measure import (ArcState, CaptureError, best_fit, coherent_input, decode_arc, dnl, gain_error_pct,
                             highest, sine_spectrum,
                             inl, lowest, parse_capture, ring_advances, sndr, worst)

CASES = Path(__file__).resolve().parent / "cases"
FS = 200e6
BAND = 5e6
RECORD = 1 << 15


# LINEARITY

def test_best_fit_of_a_line():
    x = np.linspace(0, 1600, 9)
    slope, intercept, residuals = best_fit(x, 0.005 * x - 0.3)
    assert slope == pytest.approx(0.005, rel=1e-12)
    assert intercept == pytest.approx(-0.3, abs=1e-12)
    assert np.max(np.abs(residuals)) < 1e-12


def test_inl_of_a_known_bump():
    # a bump of +0.2 on the middle of nine points moves the fit up by 0.2/9
    x = np.linspace(100, 1700, 9)
    y = x / 200 + 0.1
    y[4] += 0.2
    assert inl(x, y) == pytest.approx(0.2 * 8 / 9, abs=1e-12)
    y[4] -= 0.4
    assert inl(x, y) == pytest.approx(0.2 * 8 / 9, abs=1e-12)
    assert worst(best_fit(x, y)[2]) == pytest.approx(-0.2 * 8 / 9, abs=1e-12)


def test_inl_of_an_end_bump():
    # a bump on an end point keeps 1 - 1/9 - 16/60 of itself
    x = np.arange(9.0)
    y = 2 * x
    y[8] += 0.3
    lever = (8 - 4) ** 2 / np.sum((x - 4) ** 2)
    assert inl(x, y) == pytest.approx(0.3 * (1 - 1 / 9 - lever), abs=1e-12)


def test_gain_error():
    x = np.linspace(0, 1600, 9)
    assert gain_error_pct(x, x / 198) == pytest.approx((200 / 198 - 1) * 100, rel=1e-9)
    assert gain_error_pct(x, x / 202 + 3) == pytest.approx((200 / 202 - 1) * 100, rel=1e-9)
    assert gain_error_pct(x, x / 100, lsb_ps=100) == pytest.approx(0, abs=1e-9)


def test_line_needs_points():
    with pytest.raises(ValueError):
        best_fit([1, 2], [1, 2])
    with pytest.raises(ValueError):
        best_fit([1, 2, 3], [1, 2])
    with pytest.raises(ValueError):
        inl([1, 2, 3], [1, math.nan, 3])


# WORST PICKS

def test_worst_keeps_sign_in_both_orders():
    assert worst([0.1, -0.3, 0.2]) == -0.3
    assert worst([0.2, -0.3, 0.1][::-1]) == -0.3
    assert worst([0.4, -0.3]) == 0.4
    assert worst([-0.3, 0.4]) == 0.4


def test_lowest_and_highest_in_both_orders():
    assert lowest([49.5, 48.1]) == 48.1
    assert lowest([48.1, 49.5]) == 48.1
    assert highest([0.7, 0.9]) == 0.9
    assert highest([0.9, 0.7]) == 0.9


def test_worst_of_nothing_fails():
    for pick in (worst, lowest, highest):
        with pytest.raises(ValueError):
            pick([])
        with pytest.raises(ValueError):
            pick([1.0, math.nan])


# SPECTRUM

def sine(amplitude, cycles, harmonic=None):
    n = np.arange(RECORD)
    wave = amplitude * np.sin(2 * np.pi * cycles * n / RECORD)
    if harmonic:
        order, level = harmonic
        wave += amplitude * level * np.sin(2 * np.pi * order * cycles * n / RECORD + 0.3)
    return wave


def test_sndr_of_white_noise():
    amplitude, sigma = 1.0, 1e-3
    rng = np.random.default_rng(7)
    samples = sine(amplitude, 163) + rng.normal(0, sigma, RECORD)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * BAND / (FS / 2)))
    assert sndr(samples, FS, BAND) == pytest.approx(expected, abs=0.3)
    assert sndr(samples, FS, BAND, fin=163 * FS / RECORD) == pytest.approx(expected, abs=0.3)


def test_sndr_of_a_known_harmonic():
    # third harmonic 60 dB down in band, seventh out of band
    assert sndr(sine(1.0, 163, (3, 1e-3)), FS, BAND) == pytest.approx(60.0, abs=0.05)
    assert sndr(sine(1.0, 163, (3, 2e-3)), FS, BAND) == pytest.approx(53.98, abs=0.05)
    assert sndr(sine(0.5, 163, (7, 1e-3)), FS, BAND) > 120


def test_sndr_bad_input_fails():
    with pytest.raises(ValueError):
        sndr(np.zeros(32), FS, BAND)
    with pytest.raises(ValueError):
        sndr(sine(1.0, 163), FS, FS)
    with pytest.raises(ValueError):
        sndr(sine(1.0, 163), FS, BAND, fin=20e6)
    with pytest.raises(ValueError):
        sndr(np.full(RECORD, math.nan), FS, BAND)


# RING ADVANCE

def stages(*positions):
    return sum(1 << (position % 15) for position in positions)


def test_arc_advances_both_sides_of_half_a_cycle():
    # 14 stages starting at the wavefront, and 14 ending just before it, read as 14 and 16
    state = ArcState(wavefront=5)
    assert decode_arc(stages(*range(5, 19)), state) == (14, True)
    assert state.wavefront == 4
    assert decode_arc(stages(*range(15)), state) == (15, True)
    assert state.wavefront == 4
    assert decode_arc(stages(*range(5, 19)), state) == (16, True)
    assert state.wavefront == 5
    assert decode_arc(stages(3, 4), state) == (28, True)
    assert state.wavefront == 3


def test_bubble_at_far_end_is_undone_on_next_arc():
    # stage 8 resolved late and stage 9 early: the arc reads 6, and the next one 4
    state = ArcState(wavefront=3)
    assert decode_arc(stages(3, 4, 5, 6, 7, 9), state) == (6, True)
    assert (state.wavefront, state.bubble) == (9, True)
    assert decode_arc(stages(8, 10, 11, 12), state) == (4, True)
    assert (state.wavefront, state.bubble) == (13, False)


def test_long_arc_with_bubble():
    # advance 20 from wavefront 0: the arc is stages 5 to 14, with 5 read late and 4 early
    state = ArcState(wavefront=0)
    assert decode_arc(stages(4, *range(6, 15)), state) == (20, True)
    assert (state.wavefront, state.bubble) == (5, True)
    assert decode_arc(stages(4, 6, 7, 8), state) == (4, True)
    assert state.wavefront == 9


def test_arc_one_stage_off_the_wavefront_fits():
    state = ArcState(wavefront=6)
    assert decode_arc(stages(7, 8, 9), state) == (3, True)
    assert state.wavefront == 10
    assert decode_arc(stages(9, 10, 11, 12), state) == (4, True)
    assert state.wavefront == 13


def ring_arcs(wavefront, advances):
    """ph_x of an ideal ring that stands at wavefront and then advances as given, in whole transitions."""
    done = wavefront
    arcs = []
    for advance in advances:
        arc = 0
        for transition in range(done, done + advance):
            arc ^= 1 << (transition % 15)
        arcs.append(arc)
        done += advance
    return arcs


@pytest.mark.parametrize("wavefront", range(15))
@pytest.mark.parametrize("advances", [[7] * 40, [8] * 40, [7, 8] * 20, [8, 8, 7] * 13])
@pytest.mark.parametrize("long_allowed", [False, True])
def test_held_advance_reads_true_from_any_wavefront_at_reset(wavefront, advances, long_allowed):
    counts, locked = ring_advances(ring_arcs(wavefront, advances), long_allowed)
    assert list(counts) == advances
    assert not locked[0] and locked[1:].all()


@pytest.mark.parametrize("first", range(16, 30))
@pytest.mark.parametrize("advances", [[7, 8] * 20, [8, 8, 7] * 13, [6] * 40])
def test_held_advance_after_a_long_reset_arc_reads_true_where_no_long_reading_is_allowed(first, advances):
    # the ring runs at IH into the first sample after reset, so its first arc can mean anything
    counts, _ = ring_advances(ring_arcs(3, [first] + advances), long_allowed=False)
    assert list(counts[1:]) == advances


def test_long_arc_one_stage_off_the_wavefront_is_no_fit():
    # 7 stages ending two stages before the wavefront would read 23 from one stage behind it
    state = ArcState(wavefront=9)
    assert decode_arc(stages(*range(1, 8)), state) == (7, False)
    assert state.wavefront == 8
    assert decode_arc(stages(*range(8, 16)), state) == (8, True)


def test_long_reading_only_where_allowed():
    state = ArcState(wavefront=5)
    assert decode_arc(stages(3, 4), state, long_allowed=False) == (2, False)
    assert (state.wavefront, state.guess_long) == (5, False)
    state = ArcState(wavefront=5)
    assert decode_arc(stages(3, 4), state, long_allowed=True) == (28, True)
    assert state.wavefront == 3


def test_stray_arc_relocks_short_then_long():
    state = ArcState(wavefront=0)
    assert decode_arc(stages(4, 5, 6), state) == (3, False)
    assert state.wavefront == 7
    assert decode_arc(stages(11, 12), state) == (28, False)
    assert state.wavefront == 11
    assert decode_arc(stages(9, 10), state) == (28, True)
    assert decode_arc(stages(9, 10, 11), state) == (3, True)
    assert decode_arc(0, state) == (0, True)
    assert state.wavefront == 12


def sampled_ring(advances, width, spread, seed):
    """Sampled stage states of a ring that advances by the given transitions each sample.

    Transition j flips stage j mod 15 and each sampler flop reads it once its progress
    passes a random threshold, so neighbouring flops can resolve out of order. Returns
    ph_x of each sample and the transitions each sampled state holds.
    """
    rng = np.random.default_rng(seed)
    phase = 40.3
    states, held = [], []
    for advance in [0.0] + list(advances):
        phase += advance
        last = int(np.floor(phase)) + 4
        state = 0
        flips = 0
        for j in range(last):
            if j < last - 8 or (phase - j) / width > 0.5 + rng.normal(0, spread):
                state ^= 1 << (j % 15)
                flips += 1
        states.append(state)
        held.append(flips)
    ph_x = [a ^ b for a, b in zip(states[1:], states[:-1])]
    return ph_x, np.diff(held)


@pytest.mark.parametrize("low, high", [(3, 14), (16, 26), (1, 26), (14, 16)])
def test_decoded_advances_follow_the_sampled_ring(low, high):
    rng = np.random.default_rng(11)
    advances = rng.uniform(low, high, 400)
    ph_x, truth = sampled_ring(advances, width=1.6, spread=0.15, seed=5)
    decoded, locked = ring_advances(ph_x)
    # the first arc only locks the wavefront, and a short-then-long guess may take a second
    assert np.array_equal(decoded[2:], truth[2:])
    assert locked[2:].all()
    assert np.abs(np.cumsum(decoded[2:] - truth[2:])).max() == 0


# CAPTURES

def test_capture_reads_known_case():
    capture = parse_capture(CASES / "capture_x700.txt", 0, 4, records=6)
    assert len(capture) == 6
    assert capture.time_ns[1] == 9.0
    assert list(capture.ones) == [3] * 6
    assert list(capture.counts) == [0, 4, 2, 3, 3, 3]
    assert list(capture.hit) == [False, True] * 3
    assert not capture.over.any()
    assert capture.vector_lines()[1] == "00000111 0 1 000000001111000"


def test_capture_counts_and_skip():
    capture = parse_capture(CASES / "capture_x700.txt", 2, 4, skip=1)
    assert list(capture.counts) == [4, 2, 3, 3, 3]
    assert capture.code[0] == 0b111


def test_capture_count_outside_band_fails():
    # the first record only locks the wavefront, so its advance of 0 is not judged
    parse_capture(CASES / "capture_x700.txt", 2, 4)
    with pytest.raises(CaptureError, match="outside"):
        parse_capture(CASES / "capture_x700.txt", 2, 3)
    with pytest.raises(CaptureError, match="outside"):
        parse_capture(CASES / "capture_x700.txt", 3, 4, skip=1)


def test_capture_long_arcs():
    capture = parse_capture(CASES / "capture_arcs.txt", 4, 28, records=10)
    assert list(capture.counts) == [0, 5, 14, 15, 16, 28, 6, 4, 4, 7]
    # the first arc after reset fits nothing and only locks the wavefront
    assert list(capture.locked) == [True, False] + [True] * 8
    with pytest.raises(CaptureError, match="advance 28"):
        parse_capture(CASES / "capture_arcs.txt", 4, 27)


def test_capture_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        parse_capture(tmp_path / "none.txt", 0, 15)


def test_capture_garbled_fails():
    with pytest.raises(CaptureError, match="other than 0 and 1"):
        parse_capture(CASES / "capture_garbled.txt", 0, 15)


def test_capture_missing_record_fails():
    with pytest.raises(CaptureError, match="expected 7"):
        parse_capture(CASES / "capture_x700.txt", 0, 15, records=7)


@pytest.mark.parametrize("line, message", [
    ("4.000 00000111 0 000000000000000", "fields"),
    ("four 00000111 0 1 000000000000000", "not a number"),
    ("4.000 0000111 0 1 000000000000000", "code has 7 bits"),
    ("4.000 00000111 01 1 000000000000000", "over has 2 bits"),
    ("4.000 00000111 0 10 000000000000000", "hit has 2 bits"),
    ("4.000 00000111 0 1 0000000000000000", "ph_x has 16 bits"),
    ("4.000 00000111 2 1 000000000000000", "other than 0 and 1"),
    ("4.000 00000111 0 x 000000000000000", "other than 0 and 1"),
    ("4.000 00000111 0 1 00000000000000x", "other than 0 and 1"),
    ("1.000 00000111 0 1 000000000000000", "does not increase"),
])
def test_capture_bad_line_fails(tmp_path, line, message):
    path = tmp_path / "capture.txt"
    path.write_text("2.000 00000111 0 0 000000000000000\n" + line + "\n")
    with pytest.raises(CaptureError, match=message):
        parse_capture(path, 0, 15)


def test_capture_empty_fails(tmp_path):
    path = tmp_path / "capture.txt"
    path.write_text("\n")
    with pytest.raises(CaptureError):
        parse_capture(path, 0, 15)


# COHERENT SINE SPECTRUM

def test_coherent_input_is_odd_and_prime_to_the_record():
    fin, cycles = coherent_input(FS, 4096, 1.1e6)
    assert cycles % 2 == 1 and math.gcd(cycles, 4096) == 1
    assert fin == pytest.approx(cycles * FS / 4096)
    assert abs(fin - 1.1e6) < 2 * FS / 4096
    fin, cycles = coherent_input(FS, 6000, 1.0e6)
    assert math.gcd(cycles, 6000) == 1
    with pytest.raises(ValueError):
        coherent_input(FS, 4096, 0.0)


def test_sine_spectrum_of_white_noise():
    amplitude, sigma = 1.0, 1e-3
    samples = sine(amplitude, 163) + np.random.default_rng(11).normal(0, sigma, RECORD)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * BAND / (FS / 2)))
    result = sine_spectrum(samples, FS, BAND, 163 * FS / RECORD)
    assert result.sndr_db == pytest.approx(expected, abs=0.2)
    assert result.snr_db == pytest.approx(expected, abs=0.2)
    # twice the noise amplitude is 6.02 dB less
    doubled = sine(amplitude, 163) + np.random.default_rng(11).normal(0, 2 * sigma, RECORD)
    assert sine_spectrum(doubled, FS, BAND, 163 * FS / RECORD).sndr_db == pytest.approx(expected - 6.02,
                                                                                         abs=0.2)


def test_sine_spectrum_counts_every_harmonic_in_band():
    fin = 163 * FS / RECORD
    # third harmonic 60 dB down lies in band, the 41st folds back out of band
    result = sine_spectrum(sine(1.0, 163, (3, 1e-3)) + 1e-9 * np.cos(np.arange(RECORD)), FS, BAND, fin)
    assert result.sndr_db == pytest.approx(60.0, abs=0.01)
    assert result.thd_db == pytest.approx(-60.0, abs=0.01)
    assert 3 * 163 in result.harmonic_bins
    result = sine_spectrum(sine(1.0, 163, (41, 1e-3)) + 1e-9 * np.cos(np.arange(RECORD)), FS, BAND, fin)
    assert result.sndr_db > 120
    # a high harmonic that folds back into the band counts too
    folded = 401
    order = 81
    bin_folded = (order * folded) % RECORD
    bin_folded = min(bin_folded, RECORD - bin_folded)
    assert bin_folded <= BAND * RECORD / FS
    n = np.arange(RECORD)
    wave = np.sin(2 * np.pi * folded * n / RECORD) + 1e-3 * np.sin(2 * np.pi * bin_folded * n / RECORD)
    assert sine_spectrum(wave + 1e-9 * np.cos(n), FS, BAND, folded * FS / RECORD).sndr_db == pytest.approx(
        60.0, abs=0.01)


def test_sine_spectrum_leaves_dc_out():
    fin = 163 * FS / RECORD
    samples = sine(1.0, 163) + 5.0 + np.random.default_rng(3).normal(0, 1e-3, RECORD)
    reference = sine(1.0, 163) + np.random.default_rng(3).normal(0, 1e-3, RECORD)
    assert sine_spectrum(samples, FS, BAND, fin).sndr_db == pytest.approx(
        sine_spectrum(reference, FS, BAND, fin).sndr_db, abs=1e-6)


def test_sine_spectrum_refuses_a_ramp_or_garbled_record():
    fin = 163 * FS / RECORD
    with pytest.raises(ValueError):
        sine_spectrum(np.linspace(0.0, 8.0, RECORD), FS, BAND, fin)
    with pytest.raises(ValueError):
        sine_spectrum(np.random.default_rng(5).integers(0, 9, RECORD).astype(float), FS, BAND, fin)
    with pytest.raises(ValueError):
        sine_spectrum(np.full(RECORD, math.nan), FS, BAND, fin)
    with pytest.raises(ValueError):
        sine_spectrum(sine(1.0, 163)[:100], FS, BAND, fin)
    # not a whole number of cycles, and a fin outside the band
    with pytest.raises(ValueError):
        sine_spectrum(sine(1.0, 163), FS, BAND, 163.5 * FS / RECORD)
    with pytest.raises(ValueError):
        sine_spectrum(sine(1.0, 1001), FS, BAND, 1001 * FS / RECORD)


# DNL

def test_dnl_of_a_known_step_both_ways():
    # 5 ps steps of 0.025 LSB; one step in the middle is 1.5 or 0.5 times as long, which tilts the
    # best fit by 0.375 %
    x = np.arange(201) * 5.0
    long_step = x / 200.0
    long_step[101:] += 0.0125
    assert dnl(x, long_step) == pytest.approx(1.5 / 1.00375 - 1, abs=1e-3)
    assert dnl(x, -long_step[::-1]) == pytest.approx(1.5 / 1.00375 - 1, abs=1e-3)
    short_step = x / 200.0
    short_step[101:] -= 0.0125
    assert dnl(x, short_step) == pytest.approx(0.5 / 0.99625 - 1, abs=1e-3)
    both = x / 200.0
    both[51:] -= 0.0125
    both[151:] += 0.025
    assert dnl(x, both) == pytest.approx(1.0, abs=0.02)
    assert dnl(x, -both[::-1]) == pytest.approx(1.0, abs=0.02)


def test_dnl_flat_or_garbled_fails():
    x = np.arange(11) * 5.0
    with pytest.raises(ValueError):
        dnl(x, np.zeros(11))
    with pytest.raises(ValueError):
        dnl(x, np.full(11, math.nan))
    with pytest.raises(ValueError):
        dnl(x, np.arange(5.0))
