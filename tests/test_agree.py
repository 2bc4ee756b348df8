"""Agree bench response measures"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import agree  # noqa: E402
import loop  # noqa: E402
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


def test_pick_start_matches_decisions_then_state():
    print("like decisions win in either order; then e_k and fine, with fine weighted in ps")
    wanted = ([1, 0, 0], [0.2, -0.1, -0.1], [1.5, 0.5, -0.5])
    like = ([1, 0, 0], [0.3, 0.0, 0.0], [1.5, 0.5, -0.5])
    unlike = ([0, 1, 1], [0.2, -0.1, -0.1], [1.5, 0.5, -0.5])
    assert agree.pick_start(wanted, [like, unlike], 0.3) == 0
    assert agree.pick_start(wanted, [unlike, like], 0.3) == 1
    closer = ([1, 0, 0], [0.2, -0.1, -0.05], [1.5, 0.5, -0.5])
    assert agree.pick_start(wanted, [like, closer], 0.3) == 1
    assert agree.pick_start(wanted, [closer, like], 0.3) == 0

    # a code of fine off outweighs 0.2 ps of e_k at 0.3 ps a code, but not at 0.1
    shifted = ([1, 0, 0], [0.2, -0.1, -0.1], [0.5, -0.5, -1.5])
    assert agree.pick_start(wanted, [shifted, like], 0.3) == 1
    assert agree.pick_start(wanted, [like, shifted], 0.3) == 0
    assert agree.pick_start(wanted, [like, shifted], 0.05) == 1
    with pytest.raises(ValueError):
        agree.pick_start(wanted, [], 0.3)
    with pytest.raises(ValueError):
        agree.pick_start(wanted, [([1, 0], [0.0, 0.0], [0.0, 0.0])], 0.3)
    with pytest.raises(ValueError):
        agree.pick_start(wanted, [like], 0.0)


def test_edge_starts_step_the_phase_then_the_period():
    print("edges a reference period apart, one moved by the phase step, then longer periods")
    starts = agree.edge_starts(5000.0, 7, 2, 3.0, 4, 2.0)
    assert np.diff(starts) == pytest.approx([4000.0, 4003.0, 4000.0, 4002.0, 4002.0, 4002.0])
    assert starts[0] == pytest.approx(5000.0)
    assert starts[4] == pytest.approx(5000.0 + 4 * 4000.0 + 3.0 + 2.0)
    early = agree.edge_starts(0.0, 5, 1, -1.5, 3, -1.0)
    assert np.diff(early) == pytest.approx([3998.5, 4000.0, 3999.0, 3999.0])

    # the frequency step may come first
    later = agree.edge_starts(5000.0, 7, 4, 3.0, 2, 2.0)
    assert np.diff(later) == pytest.approx([4000.0, 4002.0, 4002.0, 4005.0, 4002.0, 4002.0])

    # steps on one edge or off the run fail
    for phase, freq in ((0, 2), (2, 2), (2, 0), (1, 7), (7, 1)):
        with pytest.raises(ValueError):
            agree.edge_starts(0.0, 7, phase, 1.0, freq, 1.0)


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
    assert list(loop.decisions_at(log, [5080.0, 9080.0], "bb_early")) == [1, 0]
    assert list(loop.decisions_at(log, [5080.0, 9080.0], "fine")) == [101, 100]
    with pytest.raises(spice.SimulationError):
        loop.decisions_at(log, [13080.0], "bb_early")


def test_model_cycles_find_the_first_stepped_cycle(tmp_path):
    print("the model's cycle log: e_k, decisions and the first cycle with the step")
    rows = []
    for cycle, (error, offset, early) in enumerate([(0.1, 0.0, 0), (-0.1, 0.0, 1),
                                                    (-2.3, 2.4, 1), (-2.0, 4.8, 1)]):
        rows.append(f"{cycle} 4 9 {1700 + cycle} 358 16 1 0 {error} {offset} 25.0 {early} 0")
    path = tmp_path / "cycles.txt"
    path.write_text("\n".join(rows) + "\n")
    cycles = agree.model_cycles(path)
    assert cycles["step_row"] == 2
    assert cycles["fine_after"][:3] == pytest.approx([1701, 1702, 1703])
    assert np.isnan(cycles["fine_after"][3])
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


def test_split_response_can_read_against_an_earlier_rest():
    print("the frequency response read against the rest before the phase step")
    errors = np.array([0.3, 0.1, -0.1, -2.5, 0.8, -0.2, 0.1, -2.3, -1.9])
    before, response = agree.split_response(errors, 7, rest=2, before=3, length=2, level_index=3)
    assert before == pytest.approx([0.8, -0.2, 0.1])
    assert response == pytest.approx([-2.3, -1.9])
    own = agree.split_response(errors, 7, rest=2, before=3, length=2)[1]
    assert own == pytest.approx([-2.25, -1.85])
    with pytest.raises(ValueError):
        agree.split_response(errors, 4, rest=2, before=3, length=2, level_index=5)
    with pytest.raises(ValueError):
        agree.rest_level(errors, 1, rest=2)


def test_rest_needs_decisions_both_ways():
    print("a loop that dithers is at rest, one that walks is not; garbled decisions fail")
    assert agree.at_rest([1, 1, 0])
    assert agree.at_rest([0, 1, 1])
    assert not agree.at_rest([0, 0, 0])
    assert not agree.at_rest([1, 1, 1])
    with pytest.raises(ValueError):
        agree.at_rest([1])
    with pytest.raises(ValueError):
        agree.at_rest([1, 2, 0])


def test_rest_fine_shift_meets_the_model_equation():
    print("the code at which e_k+1 = carry * e_k + N * T + residue - T_ref rests at the target")
    values = {"injection_carry": -0.36, "mux_residue_ps": -1.3}
    slope = 0.019
    shift = agree.rest_fine_shift(values, 0.4, slope)
    assert shift == pytest.approx((1.36 * 0.4 + 1.3) / (agree.N * slope))
    error = 0.0
    for _ in range(40):
        error = -0.36 * error + agree.N * slope * shift - 1.3
    assert error == pytest.approx(0.4, abs=1e-9)
    assert agree.rest_fine_shift(dict(values, mux_residue_ps=1.3), 0.0, slope) < 0
    with pytest.raises(ValueError):
        agree.rest_fine_shift(values, 0.0, 0.0)


def test_transistor_trim_moves_with_the_target():
    print("a later balance needs a longer delay line, by the table's slope")
    values = {"dly_ps": {0: 10.0, 511: 61.1}}
    base = agree.transistor_trim(values, 33.6, 40.5)
    assert agree.transistor_trim(values, 33.6, 40.5, 1.0) == base + 10
    assert agree.transistor_trim(values, 33.6, 40.5, -1.0) == base - 10


def model_run(errors, decisions, fines, step_row, start=(0, 0)):
    fines = np.asarray(fines, dtype=float)
    return {"e_ps": np.asarray(errors, dtype=float), "bb_early": np.asarray(decisions),
            "fine": fines, "fine_after": np.r_[fines[1:], np.nan], "step_row": step_row,
            "start": start}


def dither(count, level=0.2):
    """A two-cycle limit cycle about level: e_k, decisions and fine after each decision."""
    errors = np.array([level + (0.1 if edge % 2 else -0.1) for edge in range(count)])
    decisions = np.array([edge % 2 for edge in range(count)])
    fines = np.array([100 + (edge + 1) % 2 for edge in range(count)], dtype=float)
    return errors, decisions, fines


def test_compare_picks_the_matching_model_run_and_reads_the_worst_gap():
    print("a phase step on a ring that carries part of its error, against model runs")
    rest = agree.MODEL_REST_CYCLES + 6
    level = 0.2
    errors, decisions, fines = dither(rest + 4, level)
    errors[rest:] = level + np.array([-2.4, 0.86, -0.31, 0.11])
    decisions[rest:] = [1, 0, 1, 0]

    # the matching run has the same decisions before its step and a gap of 0.24 ps at edge 1
    matching = model_run(np.r_[errors[:rest], level + np.array([-2.4, 0.62, -0.31, 0.11, 0.0])],
                         np.r_[decisions, 0], np.r_[fines, 100], rest, (0, 7))
    other = model_run(np.r_[errors[:rest], level + np.array([-2.4, 0.86, -0.31, 0.11, 0.0])],
                      np.r_[1 - decisions, 0], np.r_[fines, 100], rest, (2, 30))
    for runs in ([matching, other], [other, matching]):
        result = agree.compare(errors, decisions, fines, rest, runs, 4, 2.4, 0.3)
        assert result["start"] == (0, 7)
        assert result["error_pct"] == pytest.approx(10.0)
        assert result["transistor"] == pytest.approx([-2.4, 0.86, -0.31, 0.11])
        assert result["rest_model"] == pytest.approx(level)
        assert result["end_transistor"] == 1


def test_compare_leaves_out_runs_far_from_rest():
    print("a run that matches every decision but lies far from the model's rest is left out")
    rest = agree.MODEL_REST_CYCLES + 6
    errors, decisions, fines = dither(rest + 3)
    errors[rest:] += np.array([-2.4, 0.8, -0.3])
    decisions[rest:] = [1, 0, 1]
    settled = model_run(np.r_[dither(rest)[0], errors[rest:] + 0.1, 0.0],
                        np.r_[1 - dither(rest)[1], 1, 0, 1, 0], np.r_[fines, 100], rest)
    far = dict(settled, e_ps=settled["e_ps"] + np.r_[np.zeros(rest - 3), [40.0] * 7],
               bb_early=np.r_[dither(rest)[1], 1, 0, 1, 0], start=(3, 40))
    result = agree.compare(errors, decisions, fines, rest, [settled, far], 3, 2.4, 0.3)
    assert result["start"] == (0, 0)
    with pytest.raises(spice.SimulationError):
        agree.compare(errors, decisions, fines, rest, [far, dict(far)], 3, 2.4, 0.3)


def test_model_rest_is_the_mean_of_its_last_cycles():
    print("the model's rest e_k and fine over MODEL_REST_CYCLES before its step")
    count = agree.MODEL_REST_CYCLES + 2
    errors, decisions, fines = dither(count, 0.3)
    errors[0] = 50.0
    run = model_run(errors, decisions, fines, count)
    assert agree.model_rest(run)[0] == pytest.approx(0.3)
    assert agree.model_rest(run)[1] == pytest.approx(100.5)
    with pytest.raises(spice.SimulationError):
        agree.model_rest(dict(run, step_row=agree.MODEL_REST_CYCLES - 1))


def test_gain_writes_land_one_rise_ahead_of_their_edge():
    print("each later gain is written at the lck rise after the edge before its first edge")
    lines = agree.gain_writes(((0, 0x200F), (3, 0x100F), (5, 0x080F))).splitlines()
    assert lines.count("    repeat (1) @(posedge core.lck);") == 2
    assert "    force core.ctrl.reg_wdata = 16'h100f;" in lines
    assert lines.index("    force core.ctrl.reg_wdata = 16'h100f;") < lines.index(
        "    force core.ctrl.reg_wdata = 16'h080f;")
    assert sum("reg_addr = 4'd3;" in line for line in lines) == 2
    later = agree.gain_writes(((0, 1), (6, 2))).splitlines()
    assert later[0] == "    repeat (4) @(posedge core.lck);"
    assert "repeat" not in agree.gain_writes(((0, 1), (2, 2)))
    assert agree.gain_writes(((0, 1),)) == ""

    # schedules that start late, fall back or land before the control word fail
    for schedule in (((1, 1),), ((0, 1), (4, 2), (3, 3)), ((0, 1), (1, 2)), ()):
        with pytest.raises(ValueError):
            agree.gain_writes(schedule)


def test_model_step_runs_drop_failed_offset_starts_only(tmp_path, monkeypatch):
    print("an offset start that slips is left out; a run from the model's rest that slips fails")

    def fake_run(binary, table, scenario, folder, name, **options):
        rows = [f"{cycle} 4 9 {options['fine']} 358 16 1 0 0.1 "
                f"{2.4 if cycle >= 10 else 0.0} 25.0 {cycle % 2} 0" for cycle in range(20)]
        Path(options["cycles"]).write_text("\n".join(rows) + "\n")
        slips = 1 if options["fine"] in bad else 0
        return {"cycles": 20, "failures": 0, "warm_slips": slips, "warm_lock_lost": 0}, ""

    monkeypatch.setattr(agree.simulate, "run", fake_run)
    monkeypatch.setattr(agree.spice, "progress", lambda text: None)
    bad = {1700 + agree.START_OFFSETS[0]}
    runs = agree.model_step_runs("model", "table", tmp_path, 9, 1700, 300, "phase", 2.4)
    assert len(runs) == agree.MODEL_PHASES + (len(agree.START_OFFSETS) - 1) * len(
        agree.START_SETTLES)
    assert runs[0]["start"] == (0, agree.MODEL_SETTLE)
    assert all(run["step_row"] == 10 for run in runs)
    assert not any(run["start"][0] == agree.START_OFFSETS[0] for run in runs)
    bad = {1700}
    with pytest.raises(spice.SimulationError):
        agree.model_step_runs("model", "table", tmp_path, 9, 1700, 300, "freq", 2.4)
    with pytest.raises(ValueError):
        agree.model_step_runs("model", "table", tmp_path, 9, 1700, 300, "ring", 2.4)


def test_compare_reads_up_to_the_later_reversal():
    print("a gap after both loops reversed is left out; a later reversal on either side widens "
          "the comparison; a response that never reverses gives no figure")
    rest = agree.MODEL_REST_CYCLES + 6
    level = 0.2
    errors, decisions, fines = dither(rest + 4, level)
    errors[rest:] = level + np.array([-2.4, -1.2, 0.3, 0.11])
    decisions[rest:] = [1, 1, 0, 1]
    model_errors = np.r_[errors[:rest], level + np.array([-2.4, -1.2, 0.3, 0.71, 0.0])]
    early = model_run(model_errors, np.r_[decisions, 0], np.r_[fines, 100], rest)
    result = agree.compare(errors, decisions, fines, rest, [early], 4, 2.4, 0.3)
    assert (result["end_transistor"], result["end_model"], result["compared"]) == (2, 2, 3)
    assert result["error_pct"] == pytest.approx(0.0)
    assert result["window_pct"] == pytest.approx(25.0)

    # the model reverses one edge later, so the gap at edge 3 counts, in either role
    late = dict(early, bb_early=np.r_[decisions[:rest], 1, 1, 1, 0, 0])
    result = agree.compare(errors, decisions, fines, rest, [late], 4, 2.4, 0.3)
    assert (result["end_model"], result["compared"]) == (3, 4)
    assert result["error_pct"] == pytest.approx(25.0)
    swapped = np.r_[decisions[:rest], 1, 1, 1, 0]
    result = agree.compare(errors, swapped, fines, rest, [early], 4, 2.4, 0.3)
    assert (result["end_transistor"], result["compared"]) == (3, 4)
    assert result["error_pct"] == pytest.approx(25.0)

    never = np.r_[decisions[:rest], 1, 1, 1, 1]
    result = agree.compare(errors, never, fines, rest, [early], 4, 2.4, 0.3)
    assert result["end_transistor"] is None and result["error_pct"] is None
