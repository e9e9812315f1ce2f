import dataclasses
import math

import numpy as np
import pytest

from dootick import model, noise
from dootick.noise import NoiseError, edge_jitter, own_density, slew_at, window_noise

FREQUENCY = np.logspace(6, 12, 61)
CAPACITANCE = 10e-15
CURRENT_DENSITY = 1e-22   # A^2/Hz, one-sided


def integrator(frequency, corner_hz=0.0):
    """Noise current on a capacitor, with an optional resistor giving a corner."""
    if corner_hz:
        resistance = 1 / (2 * math.pi * corner_hz * CAPACITANCE)
        return np.sqrt(CURRENT_DENSITY) * resistance / np.sqrt(1 + (frequency / corner_hz) ** 2)
    return np.sqrt(CURRENT_DENSITY) / (2 * math.pi * frequency * CAPACITANCE)


# INTEGRATION

def test_window_noise_of_a_charged_capacitor():
    # current noise on C gathers S T / (2 C^2) over a window T, whatever slow corner the node has
    for window in (50e-12, 100e-12, 400e-12):
        expected = math.sqrt(CURRENT_DENSITY * window / (2 * CAPACITANCE ** 2))
        assert window_noise(FREQUENCY, integrator(FREQUENCY), window) == pytest.approx(expected, rel=0.05)
        assert window_noise(FREQUENCY, integrator(FREQUENCY, 30e6), window) == pytest.approx(expected, rel=0.05)


def test_edge_jitter_is_noise_over_slew():
    supply = 1.8
    slew = 18e9   # V/s: a 100 ps transition
    expected = math.sqrt(CURRENT_DENSITY * 100e-12 / (2 * CAPACITANCE ** 2)) / slew
    assert edge_jitter(FREQUENCY, integrator(FREQUENCY), slew, supply) == pytest.approx(expected, rel=0.05)
    # twice the slew halves the window and the time per volt: 2^1.5 less jitter
    faster = edge_jitter(FREQUENCY, integrator(FREQUENCY), 2 * slew, supply)
    assert faster == pytest.approx(expected / 2 ** 1.5, rel=0.05)
    with pytest.raises(NoiseError):
        edge_jitter(FREQUENCY, integrator(FREQUENCY), 0.0, supply)


def test_own_density_takes_the_carried_part_out():
    previous = np.full(FREQUENCY.size, 3e-9)
    own = np.full(FREQUENCY.size, 4e-9)
    gain = np.linspace(0.5, 5.0, FREQUENCY.size)
    node = np.sqrt((gain * previous) ** 2 + own ** 2)
    assert np.allclose(own_density(node, previous, gain), own, rtol=1e-9)
    # a carried part larger than the whole leaves nothing, never a negative density
    assert np.all(own_density(node, 10 * previous, gain) == 0.0)
    with pytest.raises(NoiseError):
        own_density(node, previous[:-1], gain)
    with pytest.raises(NoiseError):
        own_density(node, previous * np.nan, gain)


def test_garbled_spectrum_fails():
    density = integrator(FREQUENCY)
    with pytest.raises(NoiseError):
        window_noise(FREQUENCY[::-1], density, 1e-10)
    with pytest.raises(NoiseError):
        window_noise(FREQUENCY, -density, 1e-10)
    with pytest.raises(NoiseError):
        window_noise(FREQUENCY, density[:-3], 1e-10)
    with pytest.raises(NoiseError):
        window_noise(FREQUENCY[:5], density[:5], 1e-10)
    with pytest.raises(NoiseError):
        window_noise(FREQUENCY, np.where(FREQUENCY > 1e9, np.nan, density), 1e-10)


# SLEW

def test_slew_of_known_edges():
    time_s = np.arange(0, 4e-9, 1e-12)
    rising = 0.9 + 0.9 * np.tanh((time_s - 1e-9) / 50e-12)
    falling = 0.9 - 0.9 * np.tanh((time_s - 3e-9) / 80e-12)
    wave = np.where(time_s < 2e-9, rising, falling)
    # tanh crosses its middle at 0.9 / tau volts a second
    assert slew_at(time_s, wave, 0.9, 0.5e-9, True) == pytest.approx(0.9 / 50e-12, rel=0.01)
    assert slew_at(time_s, wave, 0.9, 2e-9, False) == pytest.approx(0.9 / 80e-12, rel=0.01)
    with pytest.raises(NoiseError):
        slew_at(time_s, wave, 0.9, 3.5e-9, True)
    with pytest.raises(NoiseError):
        slew_at(time_s, np.zeros_like(time_s), 0.9, 0.0, True)


# DECKS

@pytest.mark.parametrize("block", [noise.ring_block({"vbnl": 0.5, "vbpl": 1.2, "vcn": 0.8, "vcp": 0.9,
                                                     "resn": 1.8, "resp": 0.0}),
                                   noise.line_block(1.0), noise.delay_block(1.0), noise.path_block()],
                         ids=lambda block: block.name)
def test_decks_keep_klu_out_and_hold_every_node(block):
    deck, probes = noise.block_deck(block, "* models", 1.8)
    edges = noise.edge_deck(block, "* models", 1.8)
    for text in (deck, edges):
        assert "klu" not in text.lower()
        assert "set num_threads=1" in text
    assert len(probes) == len(block.nodes)
    for k, node in enumerate(block.nodes):
        name = node.name.format(tag=f"k{k}")
        sensed = f"{name} ref" if node.inverting else f"ref {name}"
        assert f"eservo_k{k} servo_k{k} ref {sensed} {noise.SERVO_GAIN}" in deck
        assert f"noise v({name}) vin_k{k}" in deck


def test_levels_must_all_be_printed():
    assert noise._levels("level 0 0.81\nlevel 1 0.80\n", 2) == [0.81, 0.80]
    with pytest.raises(NoiseError):
        noise._levels("level 0 0.81\n", 2)


# JITTER IN THE MODEL

F_HIGH = 0.476
F_LOW = 0.007
TC = 0.2


def ideal():
    intervals, advances = model.linear_transfer(F_HIGH, F_LOW)
    return model.Parameters([TC * k for k in range(1, 11)], 0.0, TC, F_LOW, [1 / (30 * F_HIGH)] * 15,
                            intervals, advances)


def test_parameter_file_without_jitter_reads_as_zero(tmp_path):
    path = ideal().write(tmp_path / "model.par")
    old = "".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("jitter"))
    path.write_text(old)
    parameters = model.Parameters.read(path)
    assert (parameters.jitter_ring_ns, parameters.jitter_cell_ns, parameters.jitter_delay_ns,
            parameters.jitter_path_ns) == (0.0, 0.0, 0.0, 0.0)
    noisy = dataclasses.replace(ideal(), jitter_ring_ns=2e-5, jitter_path_ns=3e-4)
    again = model.Parameters.read(noisy.write(tmp_path / "noisy.par"))
    assert again.jitter_ring_ns == pytest.approx(2e-5) and again.jitter_path_ns == pytest.approx(3e-4)


def test_repeated_or_negative_jitter_fails(tmp_path):
    path = ideal().write(tmp_path / "model.par")
    path.write_text(path.read_text() + "jitter_cell 0.0001\n")
    with pytest.raises(model.ModelError):
        model.Parameters.read(path)
    with pytest.raises(model.ModelError):
        dataclasses.replace(ideal(), jitter_delay_ns=-1e-4).check()


def test_model_draws_jitter_from_its_seed(tmp_path):
    frames = [0.7] * 40
    noisy = dataclasses.replace(ideal(), jitter_path_ns=0.005, jitter_ring_ns=0.002)
    quiet, _ = model.simulate(ideal(), frames, mode="load", g=0.25, n2=3.0, work=tmp_path, name="quiet")
    first, _ = model.simulate(noisy, frames, mode="load", g=0.25, n2=3.0, work=tmp_path, name="first", seed=3)
    again, _ = model.simulate(noisy, frames, mode="load", g=0.25, n2=3.0, work=tmp_path, name="again", seed=3)
    other, _ = model.simulate(noisy, frames, mode="load", g=0.25, n2=3.0, work=tmp_path, name="other", seed=4)
    counts = [[record.transitions for record in records] for records in (quiet, first, again, other)]
    assert counts[1] == counts[2]
    assert counts[1] != counts[3]
    assert counts[0] != counts[1]
