import dataclasses

import numpy as np
import pytest

from dootick import logic, model, sndr

F_HIGH = 0.476
F_LOW = 0.007
TC = 0.2


def ideal(**jitter):
    intervals, advances = model.linear_transfer(F_HIGH, F_LOW)
    return model.Parameters([TC * k for k in range(1, 11)], 0.0, TC, F_LOW, [1 / (30 * F_HIGH)] * 15,
                            intervals, advances, **jitter)


# STIMULUS AND TABLES

def test_sine_spans_the_range_at_minus_one_dbfs():
    frames = np.array(sndr.sine_frames(4096, 21))
    assert frames.size == sndr.LEAD_FRAMES + 4096 + logic.LATENCY + sndr.TAIL_FRAMES
    assert np.ptp(frames) == pytest.approx(1.6 * 10 ** (-1 / 20), abs=1e-4)
    assert frames[sndr.LEAD_FRAMES:sndr.LEAD_FRAMES + 4096].mean() == pytest.approx(0.8, abs=1e-6)
    assert frames.min() > 0.08 and frames.max() < 1.52
    # the record starts at phase zero after the lead frames
    assert frames[sndr.LEAD_FRAMES] == pytest.approx(0.8)


def test_stretch_rate_cuts_the_il_part():
    parameters = ideal()
    faster = sndr.at_rate(parameters, 10 / 3)
    cut = 30 * F_LOW * (5 - 10 / 3)
    assert np.allclose(np.array(parameters.transfer_advance) - faster.transfer_advance, cut)
    assert faster.transfer_ns == parameters.transfer_ns


def test_sample_table_takes_each_interval_mean():
    parameters = ideal()
    intervals = [0.2, 0.3, 0.2, 0.3, 0.4, 0.25]
    advances = [5.0, 7.0, 6.0, 8.0, 9.0, 6.5]
    width_map = ([0.1, 0.3, 0.5], [0.05, 0.26, 0.47])
    # every path 10 ps longer than the map at 0.3 ns, the calibration paths 5 ps shorter at 0.2 and 0.4 ns
    line = {"paths": {tap: (0.3, 0.27) for tap in model.PATH_TAPS},
            "cal_paths": {2: (0.2, 0.15), 4: (0.4, 0.36)}}
    table = sndr.sample_table(parameters, intervals, advances, line, width_map)
    assert table.transfer_ns == pytest.approx([0.2, 0.25, 0.3, 0.4])
    assert table.transfer_advance == pytest.approx([5.5, 6.5, 7.5, 9.0])
    assert table.transfer_width_ns == pytest.approx([0.155, 0.2075, 0.26, 0.365])
    assert all(shift == pytest.approx(0.01) for shift in table.path_shift_ns.values())
    assert table.cal_shift_ns == pytest.approx({2: -0.005, 4: -0.005})
    table.check()
    with pytest.raises(sndr.SndrError):
        sndr.sample_table(parameters, intervals + [0.9], advances + [20.0], line, width_map)
    with pytest.raises(sndr.SndrError):
        sndr.sample_table(parameters, intervals, advances[:-1], line, width_map)


def test_outputs_pair_each_line_with_its_latency():
    records = [model.Record(line, 10.0 * line, True, 0, False, False, 0) for line in range(-2, 12)]
    lines = range(0, 12 - logic.LATENCY)
    assert sndr.outputs(records, lines) == pytest.approx([10.0 * (line + logic.LATENCY) for line in lines])
    with pytest.raises(sndr.SndrError):
        sndr.outputs(records, [11])
    invalid = [record._replace(valid=False) for record in records]
    with pytest.raises(sndr.SndrError):
        sndr.outputs(invalid, [0])


# MODEL

def test_ideal_model_sndr_and_its_jitter(tmp_path):
    # K = 30 (fH - fL) Tc = 2.8 counts a cell: first-order shaping at OSR 20 leaves about 58 dB
    clean, _, calibration = sndr.measure_sine(ideal(), ideal(), sndr.FS_HZ, sndr.BAND_HZ, 2048, tmp_path,
                                              "clean")
    assert calibration.g == pytest.approx(1 / (30 * (F_HIGH - F_LOW) * TC), rel=0.01)
    assert 52 < clean.sndr_db < 66
    # 7 ps rms on every sd is white, and a twentieth of it lands in band: 50.2 dB alone
    noisy = ideal(jitter_path_ns=0.005)
    jittered, _, _ = sndr.measure_sine(noisy, noisy, sndr.FS_HZ, sndr.BAND_HZ, 2048, tmp_path, "noisy")
    alone = 10 * np.log10((0.8 * 10 ** (-1 / 20)) ** 2 / 2 / (2 * 0.005 ** 2 / 20))
    expected = -10 * np.log10(10 ** (-alone / 10) + 10 ** (-clean.sndr_db / 10))
    assert jittered.sndr_db == pytest.approx(expected, abs=1.0)
