import numpy as np
import pytest

from dootick import logic, logic_bench
from dootick.logic_bench import Edge, Step

def nominal():
    return logic_bench.ideal_parameters(0.6, spread=0.05, stop_offset_ns=0.03, code_setup_ns=0.0325,
                                        cal_offset_ns=0.215)


def short_steps(parameters):
    rng = np.random.default_rng(3)
    steps = logic_bench.reset("reset")
    steps += [Step(0.5, "load", load=logic_bench.loaded_coefficients(parameters))]
    steps += logic_bench.held("intervals", [0.5] * 30 + [0.05, 1.45, 0.3, 1.2, 0.9, 0.1])
    steps += logic_bench.randomly("random", rng, 40)
    steps += logic_bench.held("flush", [0.5] * 16)
    return steps


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    parameters = nominal()
    steps = short_steps(parameters)
    edges = logic_bench.run_steps(parameters, steps, tmp_path_factory.mktemp("short"))
    return parameters, steps, edges


# REFERENCE

def test_recombination_known_answers():
    g, n2 = int(0.25 * logic.G_ONE), 6 * logic.N2_ONE
    # three cells and a count 2 over N2: 4 - 0.25 x 2
    assert logic_bench.expected_dout(3, 8, (g, n2)) == pytest.approx(3.5)
    assert logic_bench.expected_dout(3, 4, (g, n2)) == pytest.approx(4.5)
    assert logic_bench.expected_dout(0, 12, (g, n2)) == 0.0
    assert logic_bench.expected_dout(8, 0, (g, n2)) == pytest.approx(10.5)


def test_coefficients_from_the_sums():
    # S4 - S2 = 2048 over 256 samples is 4 counts per cell: G 0.25, N2 6
    assert logic_bench.expected_coefficients(1536, 3584) == (16384, 1536)
    assert logic_bench.expected_coefficients(1536, 3584, cal_samples=512) == (32768, 768)


@pytest.mark.parametrize("per_cell", [1.4, 6.1, -4.0])
def test_sums_outside_the_band_must_fail(per_cell):
    assert logic_bench.expected_coefficients(1000, 1000 + int(per_cell * 512)) is None


def edge(frame, transitions, force_en=False, force_sel=False):
    return Edge(frame, True, False, False, 0, False, 0, False, False, transitions, 0, 0, False, False, force_en,
                force_en, force_sel, False)


def test_calibration_window_drops_the_settling_samples():
    # frames 1 to 12 at tap 2 (transitions 100 + frame), 13 to 24 at tap 4; settle 2, four samples
    edges = [edge(0, 0, force_en=True)]
    edges += [edge(k, 100 + k, force_en=True, force_sel=k >= 12) for k in range(1, 25)]
    tap2, tap4, sum2, sum4 = logic_bench.calibration_sums(edges, 0, 24, cal_samples=4, settle=2)
    assert tap2 == list(range(1, 13)) and tap4 == list(range(13, 25))
    assert sum2 == 103 + 104 + 105 + 106
    assert sum4 == 115 + 116 + 117 + 118


def test_short_calibration_window_has_no_sum():
    edges = [edge(k, 5, force_en=True) for k in range(8)]
    assert logic_bench.calibration_sums(edges, 0, 7, cal_samples=8, settle=2)[2] is None


def test_response_follows_the_model_equations():
    found = logic_bench.response(nominal(), [0.0, 0.1999, 0.2101, 1.79, 1.81, 4.4])
    # decision at the Stop plus 30 ps less 32.5 ps
    assert found.boundary.tolist() == [0, 0, 1, 8, 8, 8]
    assert found.over.tolist() == [False, False, False, False, True, True]
    assert found.late.tolist() == [False] * 5 + [True]
    assert found.selected[:4].tolist() == [2, 2, 3, 10]
    assert found.interval_ns[0] == pytest.approx(0.4 - 0.03)


# CHECK BENCH LOG

def test_log_reads_back(short_run):
    _, steps, edges = short_run
    assert len(edges) == len(steps)
    assert not any(item.unknown for item in edges[4:])


def test_garbled_log_fails(tmp_path, short_run):
    path = tmp_path / "check.out"
    good = "7 1 0 0 512 1 00000011 0 1 6 19000 1500 0 0 0 0 0"
    path.write_text(good + "\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_edges(path, 2)
    path.write_text(good.replace("0 1 6", "0 1 six") + "\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_edges(path, 1)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_edges(tmp_path / "none.out", 1)


def test_unknown_output_is_flagged(tmp_path):
    path = tmp_path / "check.out"
    path.write_text("0 1 0 0 x 1 00000011 0 1 6 19000 1500 0 0 0 0 0 12.370000\n")
    (read,) = logic_bench.read_edges(path, 1)
    assert read.unknown and read.dout is None
    assert read.phase == 12.37


@pytest.mark.parametrize("phase", ["", "x", "12.3.4"])
def test_garbled_ring_phase_fails(tmp_path, phase):
    path = tmp_path / "check.out"
    path.write_text(f"0 1 0 0 100 1 00000011 0 1 6 19000 1500 0 0 0 0 0 {phase}\n")
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.read_edges(path, 1)


# REFERENCE AGAINST THE LOGIC

def test_short_run_meets_the_reference(short_run):
    outcome = logic_bench.check(*short_run)
    assert sum(outcome.checks.values()) > 200
    assert outcome.misses == []


def test_doubled_dout_is_caught(short_run):
    parameters, steps, edges = short_run
    changed = [item._replace(dout=2 * item.dout) if item.valid and item.dout > 0 else item for item in edges]
    assert len(logic_bench.check(parameters, steps, changed).misses) > 10


def test_dout_a_step_off_is_caught(short_run):
    parameters, steps, edges = short_run
    index = next(k for k, item in enumerate(edges) if item.valid and item.dout > 10)
    changed = list(edges)
    changed[index] = edges[index]._replace(dout=edges[index].dout + 2)
    assert len(logic_bench.check(parameters, steps, changed).misses) == 1


def test_valid_on_a_missing_stop_is_caught(short_run):
    parameters, steps, edges = short_run
    missing = [k for k, step in enumerate(steps) if step.case == "random" and step.stop_ns is None
               and k + logic.LATENCY < len(edges)]
    assert missing
    changed = list(edges)
    at = missing[0] + logic.LATENCY
    changed[at] = edges[at]._replace(valid=True)
    misses = logic_bench.check(parameters, steps, changed).misses
    assert [miss.edge for miss in misses] == [at]


def test_latency_off_by_one_is_caught(short_run):
    assert len(logic_bench.check(*short_run, latency=logic.LATENCY + 1).misses) > 10


def test_gain_sign_swapped_is_caught(short_run):
    # every valid output as n + 1 + G (count - N2) would give it
    parameters, steps, edges = short_run
    gain, offset = logic_bench.loaded_coefficients(parameters)
    changed = list(edges)
    for k in range(logic.LATENCY, len(edges)):
        sample = edges[k - logic.LATENCY]
        if edges[k].valid:
            count = sample.transitions - offset / logic.N2_ONE
            swapped = logic_bench.ones(sample.code) + 1 + gain / logic.G_ONE * count
            changed[k] = edges[k]._replace(dout=int(round(min(max(swapped, 0), 15.99) * logic.DOUT_ONE)))
    assert len(logic_bench.check(parameters, steps, changed).misses) > 10


# THE BENCH AROUND THE MODEL

def test_model_bench_has_no_miss(tmp_path):
    checks, misses, calibrations = logic_bench.run_model_bench(tmp_path)
    assert sum(checks.values()) > 20000
    assert misses == []


def test_model_bench_reaches_every_case(tmp_path):
    checks, misses, calibrations = logic_bench.run_model_bench(tmp_path)
    assert {"tap crossings both ways", "code jumps", "overrange", "late Stop", "missing Stop",
            "large ring advances", "calibration entry and exit", "calibration started while converting",
            "reset in a calibration", "S4 - S2 below the band", "S4 - S2 above the band"} <= set(checks)
    assert not [miss for miss in misses if miss.edge < 0]
    finished = [result for results in calibrations.values() for result in results]
    assert [result["cal_fail"] for result in finished] == [False, False, False, True, True]
    assert max(result["cycles"] for result in finished) <= 1024


# HELD FROM RESET

@pytest.mark.parametrize("advance", logic_bench.RESET_ADVANCES)
def test_held_interval_gives_its_advance(advance):
    parameters, stop = logic_bench.held_from_reset(advance)
    found = logic_bench.response(parameters, [stop])
    assert found.selected[0] == 2
    assert found.advance[0] == pytest.approx(advance, abs=1e-4)
    assert 0.2 < found.width_ns[0] < 0.4


def test_unreachable_advance_fails():
    with pytest.raises(logic_bench.BenchError, match="no ring"):
        logic_bench.held_from_reset(20.0)


def test_release_stage_reads_the_last_reset_edge():
    # phase 22.37 after the last reset edge: 23 transitions done, so stage 23 mod 15 = 8 flips next
    edges = [edge(k, 0)._replace(rst_n=k > 3, phase=22.37 if k == 3 else 40.0 + k) for k in range(6)]
    assert logic_bench.release_stage(edges) == 8
