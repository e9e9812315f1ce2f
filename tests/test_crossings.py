import numpy as np
import pytest

from dootick import crossings, kit
from dootick.crossings import (CROSSINGS, Figure, RunError, front_figures, judged, line, parse_ring,
                               ring_deck, ring_figures, swap_header, transfer_figures, trim_figures)

RING_LOG = """Circuit: Dootick ring
Error: measure  edge  failed!
f_ih_mhz = 721.4
f_il_mhz = 8.1
start_ns = 9.2
"""


def by_name(figures):
    return {figure.name: figure for figure in figures}


# HEADER

def test_header_defaults_unchanged():
    assert kit.header("ss", rescap="high") == kit.header("ss")
    assert kit.header("tt", rescap="typical") == kit.header("tt")


def test_header_rescap_override():
    text = kit.header("ff", rescap="high")
    assert "res_high__cap_high.spice" in text and "parameters_fet_ff.spice" in text
    assert "res_low" not in text
    with pytest.raises(KeyError):
        kit.header("ss", rescap="nokit")


def test_crossing_headers():
    text = CROSSINGS["ff_cold_1v98"].header()
    assert ".temp -40" in text and ".param vdd=1.98" in text and "res_low__cap_low.spice" in text
    text = CROSSINGS["ss_rescap_low"].header()
    assert "parameters_fet_ss.spice" in text and "res_low__cap_low.spice" in text


def test_swap_header():
    body = ".include circuit.sp\n"
    crossing = CROSSINGS["ff_rescap_high"]
    assert swap_header(kit.header("ff") + body, crossing) == crossing.header() + body
    with pytest.raises(RunError):
        swap_header(kit.header("ss") + body, crossing)


def test_ring_deck_keeps_title_first(tmp_path):
    deck = tmp_path / "ring.sp"
    deck.write_text("Ring title\nxring a b ring\n.end\n")
    text = ring_deck(CROSSINGS["ss_cold"], deck)
    lines = text.splitlines()
    assert lines[0] == "Ring title"
    assert lines.index("xring a b ring") > lines.index(".temp -40")


# RING

def test_parse_ring_known_answer():
    assert parse_ring(RING_LOG) == {"f_ih_mhz": 721.4, "f_il_mhz": 8.1, "start_ns": 9.2}


@pytest.mark.parametrize("log", [
    RING_LOG.replace("f_il_mhz = 8.1\n", ""),
    RING_LOG.replace("9.2", "nine"),
    RING_LOG + "start_ns = 9.3\n",
    "",
])
def test_parse_ring_garbled(log):
    with pytest.raises(RunError):
        parse_ring(log)


def test_ring_limits():
    assert judged(ring_figures({"f_ih_mhz": 400.0, "f_il_mhz": 10.0, "start_ns": 20.0}))
    assert not judged(ring_figures({"f_ih_mhz": 399.0, "f_il_mhz": 5.0, "start_ns": 10.0}))
    assert not judged(ring_figures({"f_ih_mhz": 500.0, "f_il_mhz": 20.0, "start_ns": 10.0}))
    # stalled at IL, and not started
    assert not judged(ring_figures({"f_ih_mhz": 500.0, "f_il_mhz": 0.0, "start_ns": 10.0}))
    assert not judged(ring_figures({"f_ih_mhz": 500.0, "f_il_mhz": 5.0, "start_ns": 1000.0}))


# TRIM

def trim_values(tc_ps, found=1, missing=False):
    values = {"found": str(found), "vtrim": "1.1", "s0": "1e-9"}
    for k in range(1, 11):
        values[f"t{k}"] = "-1" if missing and k == 10 else f"{1e-9 + (k * tc_ps + 30) * 1e-12:.6e}"
    return values


def test_trim_known_answer():
    figures = by_name(trim_figures(trim_values(200.4), 1.62))
    assert figures["tc_ps"].value == pytest.approx(200.4, abs=1e-3)
    assert figures["tap_error_ps_rms"].value == pytest.approx(0.0, abs=1e-3)
    assert figures["vtrim_v"].value == 1.1
    assert judged(figures.values())


def test_trim_misses():
    assert not judged(trim_figures(trim_values(201.2), 1.62))
    assert not judged(trim_figures(trim_values(100.0), 1.62))
    assert not judged(trim_figures(trim_values(200.0, found=0), 1.62))
    assert not judged(trim_figures(trim_values(200.0, missing=True), 1.62))


def test_trim_tap_error():
    values = trim_values(200.0)
    values["t5"] = f"{float(values['t5']) + 3e-12:.6e}"
    error = by_name(trim_figures(values, 1.62))["tap_error_ps_rms"]
    assert 0.8 < error.value < 1.0
    assert not error.passed


def test_trim_garbled():
    values = trim_values(200.0)
    del values["t3"]
    with pytest.raises(RunError):
        trim_figures(values, 1.62)
    values = trim_values(200.0)
    values["vtrim"] = "$vt"
    with pytest.raises(RunError):
        trim_figures(values, 1.62)


# FRONT END

def frames(pulses, width=0.2):
    return [{"pulses": count, "width_ns": width if count else np.nan} for count in pulses]


def test_front_known_answer():
    figures = by_name(front_figures(frames([0, 2, 1, 1, 1, 1, 1, 1, 1])))
    assert figures["frames_not_one_pulse"].value == 0
    assert figures["width_mean_ns"].value == pytest.approx(0.2)
    assert judged(figures.values())


def test_front_misses():
    assert by_name(front_figures(frames([1, 1, 1, 1, 0, 1, 2, 1, 1])))["frames_not_one_pulse"].value == 2
    assert not judged(front_figures(frames([1, 1, 1, 1, 0, 1, 1, 1, 1])))
    with pytest.raises(RunError):
        front_figures(frames([1, 1, 1]))


# TRANSFER

def transfer_samples(slope=20.0, bow=0.0, top=3.1):
    intervals = np.array([0.2, 0.2, 0.24, 0.27, 0.3, 0.33, 0.36, 0.4, 0.5, 0.6, 0.6, top * 0.2])
    advances = 1.5 + slope * intervals + bow * np.sin(np.pi * (intervals - 0.2) / 0.2) * (intervals <= 0.4)
    return intervals, advances


def test_transfer_known_answer():
    figures = by_name(transfer_figures(*transfer_samples()))
    assert figures["chord_err_pct"].value == pytest.approx(0.0, abs=1e-6)
    assert figures["residual_ps"].value == pytest.approx(0.0, abs=1e-6)
    assert figures["advance_max"].value == pytest.approx(1.5 + 20.0 * 0.62)
    assert judged(figures.values())


def test_transfer_misses():
    # a bow of 0.1 transition over Tc to 2Tc at 20 transitions a ns is several ps rms
    figures = by_name(transfer_figures(*transfer_samples(bow=0.1)))
    assert not figures["residual_ps"].passed
    # the fastest ring passes the 26-transition budget
    figures = by_name(transfer_figures(*transfer_samples(slope=45.0)))
    assert figures["advance_max"].value > 26 and not figures["advance_max"].passed


def test_transfer_garbled():
    intervals, advances = transfer_samples()
    with pytest.raises(ValueError):
        transfer_figures(intervals, advances[:-1])
    advances[3] = np.nan
    with pytest.raises(ValueError):
        transfer_figures(intervals, advances)


# LINES

def test_line_verdicts():
    good = [Figure("f_ih_mhz", 450.0, low=400.0)]
    assert line("ring", "ss_cold", good).split()[2] == "pass"
    assert line("ring", "ss_cold", [Figure("f_ih_mhz", 390.0, low=400.0)]).split()[2] == "FAIL"
    assert line("ring", "ss_cold", [Figure("f_ih_mhz", np.nan, low=400.0)]).split()[2] == "FAIL"
    assert line("transfer", "ss_cold", [], "ring out of order").split()[2] == "FAIL"
    assert line("transfer", "ss_cold", []).split()[2] == "FAIL"
