"""Agree bench response measures"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import agree  # noqa: E402
import spice  # noqa: E402

STEP = 2.4
LSB = 0.3


def bang_bang(step=STEP, lsb=LSB, rest_edges=agree.REST_EDGES, length=agree.RESPONSE_EDGES,
              carry=0.0, rest=0.5):
    """e_k and decisions of a one-LSB bang-bang loop whose reference period grows by step.

    carry is the share of the last e_k that the ring keeps across an injection.
    """
    errors, decisions = [], []
    correction, last = 0.0, 0.0
    for edge in range(rest_edges + length):
        applied = step if edge >= rest_edges else 0.0
        error = rest - applied + correction + carry * (last - rest)
        early = int(error < rest)
        correction += lsb if early else -lsb
        errors.append(error)
        decisions.append(early)
        last = error
    return np.array(errors), np.array(decisions)


def test_split_response_reads_deviations_from_the_rest():
    print("e_k less the mean of the last rest edges, before and from the step")
    errors = np.array([5.0, 1.0, 0.2, 0.4, -2.0, -1.7, -1.4])
    before, response = agree.split_response(errors, 4, rest=2, before=3, length=3)
    assert before == pytest.approx([0.7, -0.1, 0.1])
    assert response == pytest.approx([-2.3, -2.0, -1.7])
    doubled = agree.split_response(2 * errors, 4, rest=2, before=3, length=3)[1]
    assert doubled == pytest.approx(2 * response)


def test_split_response_refuses_short_or_garbled_input():
    print("too few edges either side of the step, or a value that is not finite")
    errors = np.linspace(0.0, 1.0, 8)
    with pytest.raises(ValueError):
        agree.split_response(errors, 1, rest=2, before=1, length=3)
    with pytest.raises(ValueError):
        agree.split_response(errors, 6, rest=2, before=2, length=3)
    with pytest.raises(ValueError):
        agree.split_response(np.array([0.0, np.nan, 0.0, 0.0, 0.0]), 2, rest=2, before=2,
                             length=2)


def test_error_is_the_worst_gap_as_a_share_of_the_step():
    print("a model response that matches, one twice as large and one of the wrong sign")
    _, response = agree.split_response(bang_bang()[0], agree.REST_EDGES)
    assert agree.error_pct(response, response, STEP) == pytest.approx(0.0)
    assert agree.error_pct(response, 2 * response, STEP) >= 50.0
    assert agree.error_pct(response, -response, STEP) >= 100.0
    gap = response.copy()
    gap[3] += 0.24
    assert agree.error_pct(response, gap, STEP) == pytest.approx(10.0)
    assert agree.error_pct(gap, response, -STEP) == pytest.approx(10.0)


def test_error_refuses_unequal_or_garbled_responses():
    print("responses of different lengths, empty ones, a NaN and a zero step")
    with pytest.raises(ValueError):
        agree.error_pct([1.0, 2.0], [1.0], STEP)
    with pytest.raises(ValueError):
        agree.error_pct([], [], STEP)
    with pytest.raises(ValueError):
        agree.error_pct([1.0, np.nan], [1.0, 2.0], STEP)
    with pytest.raises(ValueError):
        agree.error_pct([1.0], [1.0], 0.0)


def test_a_ring_that_keeps_part_of_its_state_misses_the_model():
    print("a ring that keeps 40 % of e_k across an injection against one that keeps none")
    kept, _ = bang_bang(carry=-0.4)
    clean, _ = bang_bang()
    error = agree.error_pct(agree.split_response(kept, agree.REST_EDGES)[1],
                            agree.split_response(clean, agree.REST_EDGES)[1], STEP)
    assert 30.0 < error < 50.0


def test_response_end_is_the_first_reversed_decision():
    print("decisions that hold after the step and then reverse, in both senses")
    errors, decisions = bang_bang()
    _, response = agree.split_response(errors, agree.REST_EDGES)
    after = decisions[agree.REST_EDGES:]
    end = agree.response_end(response, after)
    crossed = errors[agree.REST_EDGES:] >= 0.5
    assert crossed[end] and not np.any(crossed[:end])
    assert round(STEP / LSB) - 1 <= end <= round(STEP / LSB) + 1
    assert agree.response_end(response, 1 - after) == end
    assert agree.response_end([0.0] * 4, [1, 1, 1, 1]) is None
    with pytest.raises(ValueError):
        agree.response_end([0.0] * 3, [1, 2, 0])
    with pytest.raises(ValueError):
        agree.response_end([0.0] * 3, [1, 0])


def test_pick_phase_matches_decisions_then_deviations():
    print("the candidate with like decisions wins, in either order; ties go by deviations")
    wanted, before = [1, 0, 0], [0.2, -0.1, -0.1]
    like = ([1, 0, 0], [0.3, 0.0, 0.0])
    unlike = ([0, 1, 1], [0.2, -0.1, -0.1])
    assert agree.pick_phase(wanted, before, [like, unlike]) == 0
    assert agree.pick_phase(wanted, before, [unlike, like]) == 1
    closer = ([1, 0, 0], [0.2, -0.1, -0.05])
    assert agree.pick_phase(wanted, before, [like, closer]) == 1
    assert agree.pick_phase(wanted, before, [closer, like]) == 0
    with pytest.raises(ValueError):
        agree.pick_phase(wanted, before, [])
    with pytest.raises(ValueError):
        agree.pick_phase(wanted, before, [([1, 0], [0.0, 0.0])])


def test_edge_starts_step_the_period_from_the_step_edge():
    print("edges a reference period apart, then longer by the step")
    starts = agree.edge_starts(5000.0, 6, 3, 2.0)
    assert np.diff(starts) == pytest.approx([4000.0, 4000.0, 4002.0, 4002.0, 4002.0])
    assert np.diff(agree.edge_starts(0.0, 4, 1, -1.0)) == pytest.approx([3999.0] * 3)
    with pytest.raises(ValueError):
        agree.edge_starts(0.0, 4, 0, 1.0)
    with pytest.raises(ValueError):
        agree.edge_starts(0.0, 4, 4, 1.0)


def test_step_size_is_n_periods_of_eight_codes():
    print("8 codes of fine slope over N ring periods")
    assert agree.step_size_ps(0.02) == pytest.approx(agree.N * 8 * 0.02)
    with pytest.raises(ValueError):
        agree.step_size_ps(-0.02)


def test_reference_source_places_each_edge():
    print("a pwl that falls first, then rises at each start")
    text = agree.reference_source(0.7, 1000.0, [5000.0, 9002.0])
    values = text.split("pwl(")[1].rstrip(")").split()
    times = [float(v.rstrip("p")) for v in values[0::2]]
    levels = [float(v) for v in values[1::2]]
    assert times[:3] == pytest.approx([0.0, 1000.0, 1000.0 + agree.REF_RAMP_PS])
    assert levels[:3] == [0.7, 0.7, 0.0]
    assert times[3:5] == pytest.approx([5000.0, 5000.0 + agree.REF_RAMP_PS])
    assert times[7:9] == pytest.approx([9002.0, 9002.0 + agree.REF_RAMP_PS])
    with pytest.raises(spice.SimulationError):
        agree.reference_source(0.7, 1000.0, [5000.0, 6000.0])


def test_injected_edges_have_a_cmp_ref_fall_beside_them():
    print("the mux passes an edge when cmp_ref falls within the window of it")
    ref = np.array([1.0, 5.0, 9.0]) * 1e-9
    falls = np.array([5.006, 9.004]) * 1e-9
    assert list(agree.injected(ref, falls, 125e-12)) == [False, True, True]
    assert list(agree.injected(ref, falls + 0.2e-9, 125e-12)) == [False, False, False]
    with pytest.raises(ValueError):
        agree.injected([], falls, 125e-12)


def test_decisions_are_read_from_the_row_after_each_edge():
    print("one logged row after each edge; a missing row fails")
    log = {"time_ps": np.array([1030.0, 7080.0, 11080.0]), "bb_early": np.array([0, 1, 0]),
           "fine": np.array([100, 101, 100])}
    assert list(agree.decisions_at(log, [5080.0, 9080.0])) == [1, 0]
    assert list(agree.decisions_at(log, [5080.0, 9080.0], "fine")) == [101, 100]
    with pytest.raises(spice.SimulationError):
        agree.decisions_at(log, [13080.0])


def test_model_cycles_find_the_first_stepped_cycle(tmp_path):
    print("the model's cycle log: e_k, decisions and the first cycle with the step")
    rows = []
    for cycle, (error, offset, early) in enumerate([(0.1, 0.0, 0), (-0.1, 0.0, 1),
                                                    (-2.3, 2.4, 1), (-2.0, 4.8, 1)]):
        rows.append(f"{cycle} 4 9 1700 358 16 1 0 {error} {offset} 25.0 {early} 0")
    path = tmp_path / "cycles.txt"
    path.write_text("\n".join(rows) + "\n")
    cycles = agree.model_cycles(path)
    assert cycles["step_row"] == 2
    assert cycles["e_ps"] == pytest.approx([0.1, -0.1, -2.3, -2.0])
    assert list(cycles["bb_early"]) == [0, 1, 1, 1]

    # missing, garbled or unstepped logs fail
    with pytest.raises(spice.SimulationError):
        agree.model_cycles(tmp_path / "missing.txt")
    path.write_text("0 4 9 1700\n")
    with pytest.raises(spice.SimulationError):
        agree.model_cycles(path)
    path.write_text("0 4 9 1700 358 16 1 0 0.1 0.0 25.0 0 0\n")
    with pytest.raises(spice.SimulationError):
        agree.model_cycles(path)


def test_first_injection_moves_the_free_edge_by_the_slope():
    print("the free ring's edge at another fine code, and the first edge after the earliest")
    nth = [{"nth_ps": 2000.0, "rises": 8}, {"nth_ps": 6000.0, "rises": 24}]
    edge = agree.first_injection(nth, 110, 250.0, 0.02, 100, 5000.0)
    assert edge == pytest.approx(6000.0 + 24 * 0.02 * 10)
    later = agree.first_injection(nth, 100, 250.0, 0.02, 100, 6500.0)
    assert later == pytest.approx(6000.0 + agree.N * 250.0)


def test_trims_balance_each_loop_at_its_own_flip():
    print("the model's trim from its offsets, the transistor trim from the flip and the divider")
    values = {"dly_ps": {0: 10.0, 511: 61.1}, "div_delay_ps": 40.0, "bbpd_offset_ps": -3.0,
              "ref_path_ps": -0.5, "apd_offset_ps": 0.0}
    assert agree.balanced_trim(values) == 375
    assert agree.balanced_trim(dict(values, apd_offset_ps=1.0)) == 365
    assert agree.transistor_trim(values, 33.6, 40.5) == 325
    assert agree.transistor_trim(values, 40.5, 33.6) == 187
    with pytest.raises(spice.SimulationError):
        agree.transistor_trim(values, 0.0, 60.0)
