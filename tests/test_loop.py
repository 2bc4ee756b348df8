"""Tests of the loop bench's own arithmetic: code averages and the injection fit"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

SLOPE_PS = 0.0125


def log_of(times, codes):
    return {"time_ps": np.array(times, dtype=float), "fine": np.array(codes, dtype=float)}


# Check the time average of a code

def test_mean_code_weights_each_code_by_its_time():
    # preset 3 for 100 ps, 5 for 100 ps, 9 for 200 ps
    log = log_of([100.0, 200.0], [5, 9])
    assert loop.mean_code(log, "fine", 3, 0.0, 400.0) == pytest.approx(6.5, abs=1e-9)


def test_mean_code_starts_from_the_row_in_force():
    log = log_of([100.0, 200.0], [5, 9])
    assert loop.mean_code(log, "fine", 3, 150.0, 250.0) == pytest.approx(7.0, abs=1e-9)


# Check the injection fit

def errors_for(period_ps, count=5):
    return np.full(count, loop.N * period_ps - loop.REF_PERIOD_PS)


def test_injection_period_of_a_slow_ring():
    # 250.8 ps at code 2000 is 12.8 ps of e_k: 64 codes faster gives 250 ps
    code, period = loop.injection_period(errors_for(250.8), 2000.0, SLOPE_PS)
    assert code == 1936
    assert period == pytest.approx(250.0, abs=1e-9)


def test_injection_period_of_a_fast_ring():
    code, period = loop.injection_period(errors_for(249.6), 2000.0, SLOPE_PS)
    assert code == 2032
    assert period == pytest.approx(250.0, abs=1e-9)


def test_injection_period_takes_the_mean_of_a_drifting_ring():
    errors = [-9.7, -11.0, -11.8, -12.1]
    code, period = loop.injection_period(errors, 1500.0, 0.025)
    assert code == 1500 + 28
    assert period == pytest.approx((4000.0 - 11.15) / 16 + 28 * 0.025, abs=1e-9)


def test_injection_period_rounds_and_keeps_the_period_of_its_code():
    code, period = loop.injection_period(errors_for(250.0 + 10.3 * SLOPE_PS), 1000.0, SLOPE_PS)
    assert code == 990
    assert period == pytest.approx(250.0 + 0.3 * SLOPE_PS, abs=1e-9)


@pytest.mark.parametrize("errors, fine, slope", [
    ([1.0], 2000.0, SLOPE_PS),
    ([1.0, float("nan")], 2000.0, SLOPE_PS),
    ([], 2000.0, SLOPE_PS),
    ([1.0, 1.0], float("nan"), SLOPE_PS),
    ([1.0, 1.0], 2000.0, 0.0),
    ([1.0, 1.0], 2000.0, -SLOPE_PS),
    ([0.0, 10.5], 2000.0, SLOPE_PS),
    ([-10.5, 0.0], 2000.0, SLOPE_PS),
    ([100.0, 100.0], 10.0, SLOPE_PS),
])
def test_injection_period_rejects_unusable_input(errors, fine, slope):
    with pytest.raises(spice.SimulationError):
        loop.injection_period(errors, fine, slope)


# Check the trim code and the window delays

def test_trim_code_moves_the_flip_by_the_divider_delay():
    fit = {"div_delay_ps": 31.0, "dly_slope_ps": 0.1}
    assert loop.trim_code(fit, 36.0) == 206
    assert loop.trim_code(fit, 26.0) == 306
    assert loop.trim_code(fit, 36.0, trim=100) == 50


def ramp_wave(t_ps, edges, vdd=0.7, ramp_ps=10.0):
    """Levels of a signal with rising and falling mid-swing crossings at the given times."""
    level = np.zeros_like(t_ps)
    for rise, fall in edges:
        up = np.clip((t_ps - rise) / ramp_ps + 0.5, 0.0, 1.0)
        down = np.clip((t_ps - fall) / ramp_ps + 0.5, 0.0, 1.0)
        level += up - down
    return vdd * level


def window_wave(div=True):
    t = np.arange(0.0, 2000.0, 0.5)
    wave = {"t": t * 1e-12,
            "fb": ramp_wave(t, [(500.0, 625.0), (1500.0, 1625.0)]),
            "apw": ramp_wave(t, [(350.0, 575.0), (1330.0, 1580.0)])}
    wave["fb_div"] = ramp_wave(t, [(530.0, 780.0), (1531.0, 1781.0)] if div else [])
    return wave


def test_window_delays_of_known_edges():
    delays = loop.window_delays(window_wave(), 0.7, np.array([500.0, 1500.0]) * 1e-12)
    assert delays["div_delay_ps"] == pytest.approx(30.5, abs=1e-6)
    assert delays["apw_lead_ps"] == pytest.approx(160.0, abs=1e-6)
    assert delays["apw_lag_ps"] == pytest.approx(77.5, abs=1e-6)
    assert delays["fb_ramp_ps"] == pytest.approx(10.0, abs=1e-6)


def test_window_delays_raise_without_a_divider_edge():
    with pytest.raises(spice.SimulationError):
        loop.window_delays(window_wave(div=False), 0.7, np.array([500.0]) * 1e-12)


# Check that trim moved toward its settled value

def test_moved_toward_when_the_first_step_points_to_the_settled_value():
    assert loop.moved_toward([211, 211, 210, 209, 210, 208], 211, 203.0) == 1
    assert loop.moved_toward([203, 204, 205, 206], 203, 211.0) == 1


def test_not_moved_toward_when_trim_steps_away_first_or_stays():
    assert loop.moved_toward([211, 212, 210, 205], 211, 203.0) == 0
    assert loop.moved_toward([203, 202, 206, 210], 203, 211.0) == 0
    assert loop.moved_toward([211, 211, 211], 211, 211.0) == 0
    assert loop.moved_toward([211, 210, 211], 211, 210.6) == 0


@pytest.mark.parametrize("trims, settled", [([], 200.0), ([211, float("nan")], 200.0),
                                            ([211, 210], float("nan"))])
def test_moved_toward_rejects_missing_input(trims, settled):
    with pytest.raises(spice.SimulationError):
        loop.moved_toward(trims, 211, settled)


# Check the detectors' signs in the offset run

def signs_log(bb, apd, integrator, trim, start_ps=1000.0):
    rows = len(bb)
    times = start_ps + (loop.SIGNS_SKIPPED_CYCLES + 1 + np.arange(rows)) * loop.REF_PERIOD_PS
    return {"time_ps": times, "bb_early": np.array(bb, dtype=float),
            "apd_early": np.array(apd, dtype=float),
            "integrator": np.linspace(2020.0, integrator, rows),
            "trim": np.linspace(264.0, trim, rows).round()}


SIGNS_CODES = {"fine": 2020, "trim": 264}


def test_signs_right_when_both_detectors_call_the_offsets():
    log = signs_log([0] * 8, [1] * 8, 2017.25, 262)
    assert loop.judge_signs(log, SIGNS_CODES, 1000.0) == 1


@pytest.mark.parametrize("bb, apd, integrator, trim", [
    ([0, 0, 0, 1, 0, 0, 0, 0], [1] * 8, 2017.25, 262),
    ([0] * 8, [1, 1, 1, 1, 1, 1, 0, 1], 2017.25, 262),
    ([1] * 8, [0] * 8, 2017.25, 262),
    ([0] * 8, [1] * 8, 2021.0, 262),
    ([0] * 8, [1] * 8, 2017.25, 264),
    ([0] * 8, [1] * 8, 2017.25, 266),
])
def test_signs_wrong_on_a_flipped_decision_or_a_code_that_does_not_move_back(bb, apd, integrator,
                                                                            trim):
    log = signs_log(bb, apd, integrator, trim)
    assert loop.judge_signs(log, SIGNS_CODES, 1000.0) == 0


def test_signs_take_fine_back_from_the_integrators_own_start():
    log = signs_log([0] * 8, [1] * 8, 2020.25, 262)
    log["integrator"] = np.linspace(2020.5, 2020.25, 8)
    assert loop.judge_signs(log, SIGNS_CODES, 1000.0) == 1
    log["integrator"] = np.linspace(2020.25, 2020.5, 8)
    assert loop.judge_signs(log, SIGNS_CODES, 1000.0) == 0


def test_signs_raise_with_too_few_decisions():
    log = signs_log([0] * 3, [1] * 3, 2017.25, 262)
    with pytest.raises(spice.SimulationError):
        loop.judge_signs(log, SIGNS_CODES, 1000.0)


# Check the figures of the run started in lock

def locked_wave(short_ps=2.0, e_k_ps=1.5, current_a=-1e-3, duty=0.5, missing=None):
    """An MDLL's edges: N a cycle, the injected period short_ps short, fb e_k_ps after ref_inj."""
    n = loop.N
    period = (loop.REF_PERIOD_PS + short_ps) / n
    refs = 1030.0 + loop.REF_PERIOD_PS * np.arange(loop.SKIPPED_CYCLES + 5)
    rises = [ref + 20.0 + j * period for ref in refs for j in range(n)]
    rises += [refs[-1] + loop.REF_PERIOD_PS + 20.0]
    if missing is not None:
        del rises[missing]
    out = [(rise, rise + duty * period) for rise in rises]
    fb = [(ref + e_k_ps + j * period, ref + e_k_ps + (j + 0.5) * period)
          for ref in refs for j in range(n)]
    t = np.arange(0.0, refs[-1] + loop.REF_PERIOD_PS + 200.0, 0.5)
    wave = {"t": t * 1e-12,
            "ref_inj": ramp_wave(t, [(ref, ref + 2000.0) for ref in refs]),
            "out": ramp_wave(t, out),
            "fb": ramp_wave(t, fb),
            "isupply": np.full(t.size, current_a)}
    log = {"time_ps": refs + 2000.0, "fine": np.full(refs.size, 2000.0)}
    return log, wave


def test_locked_run_figures_of_known_edges():
    log, wave = locked_wave()
    result = loop.judge_locked_run({"vdd": 0.7}, log, wave, 1000.0)
    assert result["counts_ok"] == 1
    assert result["locked"] == 1
    assert result["period_error_ps"] == pytest.approx(2.0, abs=1e-3)
    assert result["e_k_worst_ps"] == pytest.approx(1.5, abs=1e-3)
    assert result["power_mw"] == pytest.approx(0.7, rel=1e-3)
    assert result["out_duty_pct"] == pytest.approx(50.0, abs=0.05)


def test_locked_run_figures_scale_with_their_inputs():
    log, wave = locked_wave(short_ps=-4.0, e_k_ps=-3.0, current_a=-2e-3, duty=0.4)
    result = loop.judge_locked_run({"vdd": 0.7}, log, wave, 1000.0)
    assert result["period_error_ps"] == pytest.approx(4.0, abs=1e-3)
    assert result["e_k_worst_ps"] == pytest.approx(3.0, abs=1e-3)
    assert result["power_mw"] == pytest.approx(1.4, rel=1e-3)
    assert result["out_duty_pct"] == pytest.approx(40.0, abs=0.05)


def test_locked_run_with_a_missing_edge_is_not_locked():
    log, wave = locked_wave(missing=loop.N * (loop.SKIPPED_CYCLES + 1) + 5)
    result = loop.judge_locked_run({"vdd": 0.7}, log, wave, 1000.0)
    assert result["counts_ok"] == 0
    assert result["locked"] == 0
    assert "period_error_ps" not in result


def test_locked_run_raises_with_too_few_reference_edges():
    log, wave = locked_wave()
    with pytest.raises(spice.SimulationError):
        loop.judge_locked_run({"vdd": 0.7}, log, wave, 20000.0)


# Check the replay bisection's direction

@pytest.mark.parametrize("detector, flip", [("apd", 1.3), ("apd", -2.7), ("bbpd", 1.3),
                                            ("bbpd", -2.7)])
def test_replay_flip_finds_a_known_flip(monkeypatch, detector, flip):
    # apd: high once the later input (cmp_fb) comes later than the flip; bbpd: high while the
    # divided edge comes earlier than the flip
    def fake_run(name, deck):
        shift = float(deck)
        high = shift > flip if detector == "apd" else shift < flip
        return {"decision": 0.7 if high else 0.0}

    monkeypatch.setattr(loop, "replay_deck", lambda env, det, sources: repr(sources["shift"]))
    monkeypatch.setattr(loop.spice, "run", fake_run)
    found = loop.replay_flip({"vdd": 0.7}, "test", detector, lambda shift: {"shift": shift})
    assert found == pytest.approx(flip, abs=0.02)


def test_replay_flip_raises_when_the_detector_never_flips(monkeypatch):
    monkeypatch.setattr(loop, "replay_deck", lambda env, det, sources: "0")
    monkeypatch.setattr(loop.spice, "run", lambda name, deck: {"decision": 0.7})
    with pytest.raises(spice.SimulationError):
        loop.replay_flip({"vdd": 0.7}, "test", "apd", lambda shift: {})


# Check the replayed edges' shift into e_k

def pwl_crossing(text, level, direction):
    pairs = np.array(text[4:-1].split(), dtype=float).reshape(-1, 2)
    return measure.crossings(pairs[:, 0], pairs[:, 1], level, direction)[0] * 1e12


def replay_wave(e_k_ps):
    """One injection: cmp_ref falls 20 ps after ref_inj, cmp_fb 20 ps after the Nth fb edge."""
    t = np.arange(0.0, 3000.0, 0.5)
    ref = 1000.0
    return {"t": t * 1e-12,
            "cmp_ref": 0.7 - ramp_wave(t, [(ref + 20.0, ref + 2000.0)]),
            "cmp_fb": 0.7 - ramp_wave(t, [(ref + e_k_ps + 20.0, ref + e_k_ps + 145.0)]),
            "apw": ramp_wave(t, [(ref - 150.0, ref + 100.0)]),
            "ref_dly": ramp_wave(t, [(ref + 60.0, ref + 2000.0)]),
            "fb_div": ramp_wave(t, [(ref + e_k_ps + 40.0, ref + e_k_ps + 290.0)])}


@pytest.mark.parametrize("e_k_ps, lead_ps", [(3.0, 0.4), (-2.0, -0.6)])
def test_detector_flips_give_the_aperture_flip_as_e_k(monkeypatch, e_k_ps, lead_ps):
    # The aperture detector here calls the reference early once cmp_fb falls lead_ps after
    # cmp_ref, so realignment rests at e_k = lead_ps whatever e_k the replayed cycle had
    def fake_flip(env, name, detector, make_sources):
        if detector == "bbpd":
            return {"replay/bbpd_transistor": 1.0, "replay/bbpd_bridges": 1.75}[name]
        low, high = -8.0, 8.0
        for _ in range(16):
            middle = (low + high) / 2
            sources = make_sources(middle)
            gap = (pwl_crossing(sources["fb"], 0.35, "fall")
                   - pwl_crossing(sources["ref"], 0.35, "fall"))
            low, high = (low, middle) if gap > lead_ps else (middle, high)
        return (low + high) / 2

    monkeypatch.setattr(loop, "replay_flip", fake_flip)
    flips = loop.detector_flips({"vdd": 0.7}, replay_wave(e_k_ps), 1000e-12, e_k_ps, {})
    assert flips["apd_flip_ps"] == pytest.approx(lead_ps, abs=0.02)
    assert flips["bbpd_shift_ps"] == pytest.approx(-0.75, abs=1e-9)


# Check the settling run's ring edges against its log

def ring_rows(times_ps):
    return np.column_stack([np.zeros(len(times_ps)), np.array(times_ps, dtype=float)])


def fb_wave(edges_ps, stop_ps=4000.0):
    t = np.arange(0.0, stop_ps, 0.5)
    return {"t": t * 1e-12, "fb": ramp_wave(t, [(edge, edge + 125.0) for edge in edges_ps])}


FIT = {"fb_ramp_ps": 10.0}


def test_ring_edges_that_match_the_log_pass():
    logged = [500.0, 1500.0, 2500.0]
    wave = fb_wave([edge + loop.COSIM_DELAY_PS for edge in logged])
    loop.check_ring_edges({"vdd": 0.7}, ring_rows(logged), wave, FIT)


def test_ring_edges_of_a_stalled_run_leave_out_an_edge_at_its_end():
    logged = [500.0, 1500.0, 3995.0]
    wave = fb_wave([edge + loop.COSIM_DELAY_PS for edge in logged[:2]])
    loop.check_ring_edges({"vdd": 0.7}, ring_rows(logged), wave, FIT)


def test_ring_edges_of_a_stalled_run_leave_out_an_edge_crossed_in_its_last_ramp():
    logged = [500.0, 1500.0]
    wave = fb_wave([edge + loop.COSIM_DELAY_PS for edge in logged] + [3992.0])
    loop.check_ring_edges({"vdd": 0.7}, ring_rows(logged), wave, FIT)


@pytest.mark.parametrize("seen", [[501.0, 1501.0], [501.0, 1501.0, 2501.2],
                                  [501.0, 1501.0, 2501.0, 3001.0]])
def test_ring_edges_missing_moved_or_extra_fail(seen):
    logged = [500.0, 1500.0, 2500.0]
    with pytest.raises(spice.SimulationError):
        loop.check_ring_edges({"vdd": 0.7}, ring_rows(logged), fb_wave(seen), FIT)


# Check the gate loads copied from a block

def test_gate_loads_copy_only_the_devices_on_that_gate():
    lines = [".subckt cell a b y vdd vss",
             "Np1 y a vdd vdd pmos_lvt l=20n nfin=6 $ pull-up",
             "Nn1 y a vss vss nmos_lvt l=20n nfin=3",
             "Np2 y b vdd vdd pmos_lvt l=20n nfin=4",
             ".ends cell"]
    loads = loop.gate_loads(lines, "a").splitlines()
    assert loads == ["Np1_load Np1_load a vdd vdd pmos_lvt l=20n nfin=6",
                     "Nn1_load Nn1_load a 0 0 nmos_lvt l=20n nfin=3"]


def test_gate_loads_raise_for_a_node_with_no_gate():
    with pytest.raises(spice.SimulationError):
        loop.gate_loads([".subckt cell a y", "Nn1 y a 0 0 nmos_lvt nfin=1", ".ends"], "b")


# Check the band picked from measured periods

def test_pick_band_takes_the_slowest_band_no_slower_than_the_target():
    target = loop.TARGET_PERIOD_PS
    periods = {0: target - 40.0, 11: target - 3.0, 12: target - 1.0, 13: target + 1.0,
               31: target + 60.0}
    assert loop.pick_band(periods) == 12


def test_pick_band_waits_for_the_next_band():
    target = loop.TARGET_PERIOD_PS
    assert loop.pick_band({0: target - 40.0, 12: target - 1.0, 31: target + 60.0}) is None


def test_pick_band_at_the_ends():
    target = loop.TARGET_PERIOD_PS
    assert loop.pick_band({0: target + 1.0, 31: target + 60.0}) == 0
    assert loop.pick_band({30: target - 1.0, 31: target - 0.5}) == 31
    assert loop.pick_band({5: target + 1.0, 31: target + 60.0}) is None


# Check the logic log reader

def test_read_log_refuses_an_empty_log_unless_the_run_stalled(tmp_path):
    path = tmp_path / "loop_logic.log"
    path.write_text("# " + " ".join(loop.LOG_COLUMNS) + "\n")
    with pytest.raises(spice.SimulationError):
        loop.read_log(path)
    log = loop.read_log(path, allow_empty=True)
    assert set(log) == set(loop.LOG_COLUMNS)
    assert all(column.size == 0 for column in log.values())


def test_read_log_reads_rows_and_refuses_a_short_row(tmp_path):
    path = tmp_path / "loop_logic.log"
    path.write_text("# header\n1000 0 1 2048 2048.125 256 -1 0 0 0\n")
    log = loop.read_log(path)
    assert log["fine"][0] == 2048 and log["trim"][0] == 256 and log["apd_early"][0] == 1
    path.write_text("1000 0 1 2048\n")
    with pytest.raises(spice.SimulationError):
        loop.read_log(path, allow_empty=True)


# Check that a settling run that stalls at its start is continued

def test_settle_run_continues_a_run_that_stalled_before_its_first_edge(monkeypatch):
    empty_log = {name: np.zeros(0) for name in loop.LOG_COLUMNS}
    full_log = {name: np.zeros(3) for name in loop.LOG_COLUMNS}
    full_log["time_ps"] = np.array([9000.0, 13000.0, 17000.0])
    full_log["fine"] = np.array([2048.0, 2049.0, 2049.0])
    fit = {"refinj_delay_ps": 30.0, "fb_ramp_ps": 10.0}
    logged = loop.SETTLE_REF_START_PS + 30.0 + loop.REF_PERIOD_PS * np.arange(3) + 0.5
    ring = np.column_stack([np.zeros(3), logged, np.full(3, 2048.0)])
    wave = fb_wave([], stop_ps=100.0)
    calls = []

    def fake_segment(env, name, presets, fit, start, cycles, replay, start_error, step):
        calls.append((step, list(replay), start_error))
        if len(calls) == 1:
            return True, empty_log, np.zeros((0, 3)), wave
        return False, full_log, ring, fb_wave(logged + loop.COSIM_DELAY_PS, stop_ps=20000.0)

    monkeypatch.setattr(loop, "settle_segment", fake_segment)
    log, errors = loop.settle_run({"vdd": 0.7}, "settle", {}, fit, {}, 640)
    assert [call[0] for call in calls] == list(loop.SETTLE_STEPS_PS[:2])
    assert calls[1][1] == []
    assert calls[1][2] == pytest.approx(loop.START_ERROR_PS + loop.SETTLE_NUDGE_PS)
    assert log["fine"].tolist() == [2048.0, 2049.0, 2049.0]
    assert errors == pytest.approx([0.5, 0.5, 0.5], abs=1e-9)


# Move the free ring's Nth edge to other fine codes

FREE = {"nth_ps": 5285.0, "rises": 21, "fine": 2369}


def test_predicted_nth_moves_by_the_slope_in_every_period():
    assert loop.predicted_nth(FREE, 2389, 0.0156) == pytest.approx(5285.0 + 21 * 20 * 0.0156)
    assert loop.predicted_nth(FREE, 2359, 0.0156) == pytest.approx(5285.0 - 21 * 10 * 0.0156)
    assert loop.predicted_nth(FREE, 2369, 0.0156) == pytest.approx(5285.0)


@pytest.mark.parametrize("free, slope", [
    (FREE, 0.0),
    (FREE, -0.0156),
    (FREE, float("nan")),
    (dict(FREE, rises=0), 0.0156),
])
def test_predicted_nth_refuses_an_unusable_free_run(free, slope):
    with pytest.raises(spice.SimulationError):
        loop.predicted_nth(free, 2389, slope)


# Read the code that the logic drove at a time

def test_code_at_holds_each_row_from_its_time_on():
    log = {"time_ps": np.array([5.0, 3240.0, 7240.0]), "trim": np.array([338.0, 337.0, 336.0])}
    assert loop.code_at(log, "trim", 400, 3239.0) == 338.0
    assert loop.code_at(log, "trim", 400, 3240.0) == 337.0
    assert loop.code_at(log, "trim", 400, 9000.0) == 336.0
    assert loop.code_at(log, "trim", 400, 1.0) == 400.0


# Place the reference one period before the free ring's edge

def test_reference_start_lies_one_period_before_the_edge():
    assert loop.reference_start(8284.18, 0.0, 79.6) == pytest.approx(8284.18 - 79.6 - 8000.0 + 4000.0)
    assert loop.reference_start(5290.75, -5.0, 79.6) == pytest.approx(5290.75 - 5.0 - 79.6 - 4000.0)
    assert loop.reference_start(4536.51, 0.0, 60.0) == pytest.approx(476.51)


@pytest.mark.parametrize("nth", [float("nan"), 3000.0])
def test_reference_start_refuses_a_start_before_the_run(nth):
    with pytest.raises(spice.SimulationError):
        loop.reference_start(nth, 0.0, 79.6)
