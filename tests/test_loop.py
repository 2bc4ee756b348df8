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


# Check the detectors' signs against e_k

DITHER_PS = 0.35


def test_signs_right_when_each_decision_follows_its_e_k():
    # late, early, within the dither (either call), late
    errors = [1.3, -0.9, 0.1, 0.6]
    ok, count = loop.judge_signs(errors, [0, 1, 1, 0], [1, 0, 1, 1], 0.0, DITHER_PS)
    assert (ok, count) == (1, 3)


def test_signs_in_both_orders_of_early_and_late():
    ok, count = loop.judge_signs([-1.3, 0.9], [1, 0], [0, 1], 0.0, DITHER_PS)
    assert (ok, count) == (1, 2)
    ok, count = loop.judge_signs([-1.3, 0.9], [0, 1], [1, 0], 0.0, DITHER_PS)
    assert (ok, count) == (0, 2)


@pytest.mark.parametrize("bb, apd", [([0, 0, 0], [1, 0, 1]), ([0, 1, 0], [1, 0, 0]),
                                     ([1, 1, 0], [1, 0, 1]), ([0, 1, 0], [0, 0, 1])])
def test_signs_wrong_on_any_flipped_decision(bb, apd):
    ok, count = loop.judge_signs([1.3, -0.9, 0.6], bb, apd, 0.0, DITHER_PS)
    assert (ok, count) == (0, 3)


def test_signs_judge_about_the_aperture_flip():
    # 0.5 ps lies within the dither of a 0.3 ps flip, 0.8 ps beyond it
    ok, count = loop.judge_signs([0.5, 0.8, -0.2], [1, 0, 1], [0, 1, 0], 0.3, DITHER_PS)
    assert (ok, count) == (1, 2)


def test_signs_fail_with_too_few_cycles_beyond_the_dither():
    ok, count = loop.judge_signs([0.2, -0.1, 1.0], [1, 0, 0], [0, 1, 1], 0.0, DITHER_PS)
    assert (ok, count) == (0, 1)


@pytest.mark.parametrize("errors, bb, apd, dither", [
    ([1.0, -1.0], [0], [1, 0], DITHER_PS),
    ([1.0, float("nan")], [0, 1], [1, 0], DITHER_PS),
    ([1.0, -1.0], [0, 2], [1, 0], DITHER_PS),
    ([1.0, -1.0], [0, 1], [1, 0], 0.0),
    ([], [], [], DITHER_PS),
])
def test_signs_refuse_garbled_input(errors, bb, apd, dither):
    with pytest.raises(spice.SimulationError):
        loop.judge_signs(errors, bb, apd, 0.0, dither)


def test_sign_dither_is_a_fine_lsb_over_n_periods_and_a_trim_lsb():
    assert loop.sign_dither_ps(0.015, 0.1) == pytest.approx(loop.N * 0.015 + 0.1, abs=1e-12)
    with pytest.raises(spice.SimulationError):
        loop.sign_dither_ps(0.0, 0.1)


def test_decisions_at_take_the_row_after_each_edge():
    log = {"time_ps": np.array([3000.0, 7000.0, 11000.0]), "bb_early": np.array([1.0, 0.0, 1.0])}
    decisions = loop.decisions_at(log, [1000.0, 5000.0, 9000.0], "bb_early")
    assert decisions.tolist() == [1, 0, 1]
    with pytest.raises(spice.SimulationError):
        loop.decisions_at(log, [1000.0, 13000.0], "bb_early")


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


# Place the reference's first edge on the free ring's edge

def test_reference_start_meets_the_edge_less_the_injection_delay():
    assert loop.reference_start(8284.18, 0.0, 79.6) == pytest.approx(8284.18 - 79.6)
    assert loop.reference_start(5290.75, -5.0, 79.6) == pytest.approx(5290.75 - 5.0 - 79.6)
    assert loop.reference_start(3786.51, 2.0, 60.0) == pytest.approx(3728.51)


@pytest.mark.parametrize("nth", [float("nan"), 50.0])
def test_reference_start_refuses_a_start_before_the_run(nth):
    with pytest.raises(spice.SimulationError):
        loop.reference_start(nth, 0.0, 79.6)


# Check the reference's rounded edges

def clock_wave(line, times_ps):
    expression = line.split(" v=", 1)[1]
    time = np.asarray(times_ps) * 1e-12
    return eval(expression, {"__builtins__": {}}, {"time": time, "tanh": np.tanh, "sin": np.sin})


def test_smooth_clock_crosses_mid_swing_on_time_with_25_ps_edges():
    line = spice.smooth_clock("ref", "a", "b", 1015.625, 4000.0, 25.0, 0.7)
    assert line.startswith("bref a b v=")
    t = np.arange(0.0, 9500.0, 0.01)
    wave = {"t": t * 1e-12, "ref": clock_wave(line, t)}
    rises = measure.crossings(wave["t"], wave["ref"], 0.35, "rise") * 1e12
    falls = measure.crossings(wave["t"], wave["ref"], 0.35, "fall") * 1e12
    assert rises == pytest.approx([1015.625, 5015.625, 9015.625], abs=0.01)
    assert falls == pytest.approx([3015.625, 7015.625], abs=0.01)
    low = measure.crossings(wave["t"], wave["ref"], 0.07, "rise") * 1e12
    high = measure.crossings(wave["t"], wave["ref"], 0.63, "rise") * 1e12
    assert high[1] - low[1] == pytest.approx(25.0, abs=0.05)
    assert np.max(np.abs(wave["ref"][t < 500.0])) < 1e-9
    assert np.max(wave["ref"]) == pytest.approx(0.7, abs=1e-6)


def test_smooth_clock_holds_zero_before_a_late_start():
    line = spice.smooth_clock("ref", "a", "b", 1e6, 4000.0, 25.0, 0.7)
    assert np.max(np.abs(clock_wave(line, np.arange(0.0, 40000.0, 1.0)))) == 0.0


@pytest.mark.parametrize("period, edge, first", [(4000.0, 0.0, 100.0), (100.0, 25.0, 100.0),
                                                 (4000.0, 25.0, float("nan"))])
def test_smooth_clock_refuses_unusable_timing(period, edge, first):
    with pytest.raises(spice.SimulationError):
        spice.smooth_clock("ref", "a", "b", first, period, edge, 0.7)


def test_reference_keeps_vref_at_zero_under_the_clock():
    lines = loop.reference(1000.0, 0.7).splitlines()
    assert lines[0] == "vref ref_src 0 0"
    assert lines[1].startswith("bref ref_edge ref_src v=")
    assert lines[2] == "rref ref_edge ref {200*rspread}"
    t = np.arange(900.0, 1100.0, 0.01)
    wave = {"t": t * 1e-12, "ref": clock_wave(lines[1], t)}
    rises = measure.crossings(wave["t"], wave["ref"], 0.35, "rise") * 1e12
    assert rises == pytest.approx([1000.0 + loop.REF_RAMP_PS / 2], abs=0.01)


def test_reference_with_first_fall_is_high_until_it_falls_then_clocks():
    lines = loop.reference(3700.0, 0.7, first_fall=True).splitlines()
    assert lines[0].startswith("bref_hold ref_src 0 v=")
    assert lines[1].startswith("bref ref_edge ref_src v=")
    t = np.arange(0.0, 9000.0, 0.01)
    wave = {"t": t * 1e-12, "ref": clock_wave(lines[0], t) + clock_wave(lines[1], t)}
    rises = measure.crossings(wave["t"], wave["ref"], 0.35, "rise") * 1e12
    falls = measure.crossings(wave["t"], wave["ref"], 0.35, "fall") * 1e12
    first = 3700.0 + loop.REF_RAMP_PS / 2
    assert falls == pytest.approx([loop.REF_FIRST_FALL_PS, first + 2000.0], abs=0.01)
    assert rises == pytest.approx([first, first + 4000.0], abs=0.01)
    assert wave["ref"][0] == pytest.approx(0.7, abs=1e-6)
    low = measure.crossings(wave["t"], wave["ref"], 0.07, "fall") * 1e12
    high = measure.crossings(wave["t"], wave["ref"], 0.63, "fall") * 1e12
    assert low[0] - high[0] == pytest.approx(loop.REF_EDGE_PS, abs=0.05)


def test_transistor_deck_keeps_vref_unless_asked_to_fall_first(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.spice, "header", lambda decoupled=False: "* header\n")
    env = {"vdd": 0.7}
    plain = loop.transistor_deck(env, "logic.vvp", 1e6, 9000.0)
    falling = loop.transistor_deck(env, "logic.vvp", 3700.0, 9000.0, first_fall=True)
    assert plain.count("vref ref_src 0 0\n") == 1 and "bref_hold" not in plain
    assert "vref ref_src" not in falling and falling.count("bref_hold ref_src 0 v=") == 1


def test_reference_with_first_fall_refuses_a_start_too_close_to_it():
    with pytest.raises(spice.SimulationError):
        loop.reference(1500.0, 0.7, first_fall=True)


def test_code_supply_has_a_source_resistance_and_decoupling():
    lines = spice.code_supply(0.7).splitlines()
    assert lines[0].split() == ["vcode_supply", "vdd_code_src", "0", "0.7"]
    assert lines[1].split() == ["rcode_supply", "vdd_code_src", "vdd_code", "1"]
    assert lines[2].split() == ["ccode_supply", "vdd_code", "0", "1e-11"]


# Check the copy of gc_div's output stage

DIV_LINES = """.subckt gc_div ck fb n0 apw fb_div vdd vss
Nfbp fb_n fb vdd vdd pmos_lvt l=20n nfin=2 $ input
Nfbn fb_n fb vss vss nmos_lvt l=20n nfin=2
Nfb2p fb_p fb_n vdd vdd pmos_lvt l=20n nfin=10
Nfb2n fb_p fb_n vss vss nmos_lvt l=20n nfin=10
Nfb3p fb_nn fb_p vdd vdd pmos_lvt l=20n nfin=2
Nfb3n fb_nn fb_p vss vss nmos_lvt l=20n nfin=2
Nfl fb_div_latch apw vdd vdd pmos_lvt l=20n nfin=1
Nfk fb_div_latch apw fb_div_latch_s vss nmos_lvt l=20n nfin=1
Nfc fb_div_latch_s fb_nn vss vss nmos_lvt l=20n nfin=1
Nfpn fb_div_pre fb_nn vss vss nmos_lvt l=20n nfin=1
Nfpc fb_div_pre_s fb_nn vdd vdd pmos_lvt l=20n nfin=1
Nfpx fb_div_pre fb_div_latch fb_div_pre_s vdd pmos_lvt l=20n nfin=1
Nfon fb_div_n fb_div_pre vss vss nmos_lvt l=20n nfin=1
Nfoc fb_div_n_s fb_nn vdd vdd pmos_lvt l=20n nfin=1
Nfop fb_div_n fb_div_pre fb_div_n_s vdd pmos_lvt l=20n nfin=1
Nfbo fb_div fb_div_n vdd vdd pmos_lvt l=20n nfin=3
Nfbh fb_div hold_n vdd vdd pmos_lvt l=20n nfin=1
Nfbm fb_div hold_n fb_div_s vss nmos_lvt l=20n nfin=1
Nfbk fb_div_s fb_div_n vss vss nmos_lvt l=20n nfin=1
Nsn4 open_s3 fb_p vss vss nmos_lvt l=20n nfin=16 $ window gate
Nhf hold_n fb_div hold_s vss nmos_lvt l=20n nfin=1
Nl0p latch0_s cnt0 vdd vdd pmos_lvt l=20n nfin=2
Cw_fb_n fb_n vss {cwire*cspread}
Cw_fb_div fb_div vss {cwire*cspread}
Cw_latch0 latch0 vss {cwire*cspread}
.ends gc_div""".splitlines()


def test_div_output_stage_copies_the_path_its_loads_and_wires():
    text = loop.div_output_stage(DIV_LINES)
    lines = text.splitlines()
    assert lines[0] == ".subckt gc_div_out fb fb_div apw hold_n vdd vss"
    names = [line.split()[0] for line in lines[1:-1]]
    assert names[:19] == [line.split()[0] for line in DIV_LINES[1:20]]
    assert "Nsn4_load" in names and "Nhf_load" in names
    assert "Cw_fb_n" in names and "Cw_fb_div" in names
    assert "Nl0p" not in names and "Cw_latch0" not in names and "Nsn4" not in names
    assert "Nsn4_load Nsn4_load fb_p 0 0 nmos_lvt l=20n nfin=16" in lines


def test_div_output_stage_refuses_a_missing_stage_or_an_outside_input():
    without = [line for line in DIV_LINES if not line.startswith("Nfon")
               and not line.startswith("Nfop")]
    with pytest.raises(spice.SimulationError):
        loop.div_output_stage(without)
    outside = [line.replace("Nfbh fb_div hold_n", "Nfbh fb_div cnt3") for line in DIV_LINES]
    with pytest.raises(spice.SimulationError):
        loop.div_output_stage(outside)
    with pytest.raises(spice.SimulationError):
        loop.div_output_stage(DIV_LINES[1:])


# Check the balance search on gc_div's own edge

@pytest.mark.parametrize("flip", [37.3, 61.9])
def test_bbpd_flip_gives_the_measured_fb_div_lead_at_the_flip(monkeypatch, flip):
    # fb_div crosses 45 ps after gc_div's fb input; ref_inj crosses at 580 ps
    def fake_run(name, deck):
        offset = float(deck.split("fb offset ")[1].split()[0])
        lead = offset + 45.0 - 80.0
        return {"early": 0.7 if lead < flip else 0.0, "t_inj": 580e-12,
                "t_fb_div": (500.0 + offset + 45.0) * 1e-12}

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(loop, "balance_deck",
                        lambda env, trim, offset: f"gc_bbpd balance fb offset {offset:.6f} ps")
    assert loop.bbpd_flip({"vdd": 0.7}) == pytest.approx(flip, abs=0.07)


def test_bbpd_flip_raises_when_the_detector_never_flips(monkeypatch):
    monkeypatch.setattr(spice, "run", lambda name, deck: {"early": 0.7, "t_inj": 580e-12,
                                                          "t_fb_div": 600e-12})
    monkeypatch.setattr(loop, "balance_deck", lambda env, trim, offset: "deck")
    with pytest.raises(spice.SimulationError):
        loop.bbpd_flip({"vdd": 0.7})


# Check which reference edges the mux passed

def test_passed_by_mux_needs_a_cmp_ref_fall_just_after_the_edge():
    ref = np.array([1000.0, 5000.0, 9000.0, 13000.0]) * 1e-12
    falls = np.array([950.0, 5006.7, 9150.0, 13010.0]) * 1e-12
    assert loop.passed_by_mux(ref, falls).tolist() == [False, True, False, True]
    assert loop.passed_by_mux(ref, []).tolist() == [False] * 4
    with pytest.raises(spice.SimulationError):
        loop.passed_by_mux([], falls)


# Check the step study's two runs

def test_step_study_prints_each_figure_at_both_steps(monkeypatch, capsys):
    calls = []

    def fake_run(env, name, presets, fit, codes, cycles, free, step):
        calls.append((name, codes, cycles, step))
        return {"step": step}, None, 60.0, 1000.0

    def fake_judge(env, log, wave, start):
        scale = log["step"]
        return {"period_error_ps": 2.0 * scale, "ref_spur_dbc": -40.0 - scale,
                "e_k_worst_ps": 0.5 * scale, "e_k_mean_ps": -0.1 * scale}

    monkeypatch.setattr(loop, "prepare", lambda env: ({"fine": 2300}, {"free_ring": {}}, 250))
    monkeypatch.setattr(loop, "aligned_run", fake_run)
    monkeypatch.setattr(loop, "judge_locked_run", fake_judge)
    loop.step_study({"vdd": 0.7})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    short = round(loop.STUDY_STEP_RATIO * loop.TRANSISTOR_STEP_PS, 3)
    assert sorted(call[3] for call in calls) == sorted([loop.TRANSISTOR_STEP_PS, short])
    assert all(call[1] == {"fine": 2300, "trim": 250} for call in calls)
    assert all(call[2] == loop.TRANSISTOR_CYCLES for call in calls)
    assert float(printed["period_error_ps"]) == pytest.approx(2.0 * loop.TRANSISTOR_STEP_PS)
    assert float(printed["period_error_ps_short"]) == pytest.approx(2.0 * short)
    assert float(printed["ref_spur_dbc_short"]) == pytest.approx(-40.0 - short)
    assert float(printed["step_short_ps"]) == pytest.approx(short)


# Check the settling run's pacing source

def test_pace_source_has_a_corner_every_pace_up_to_its_span():
    lines = loop.pace_source(20.0).splitlines()
    assert lines[0] == "vpace pace 0 pwl(0p 0m 5p 1m 10p 0m 15p 1m 20p 0m)"
    assert lines[1] == "rpace pace 0 1k"
    text = loop.pace_source(loop.replay_end_ps(79) + loop.PACE_AFTER_PS)
    points = text.split("pwl(")[1].split(")")[0].split()
    times = [float(point[:-1]) for point in points[::2]]
    assert times[-1] >= 100.0 + 2.0 * 79 + loop.PACE_AFTER_PS
    assert np.allclose(np.diff(times), loop.PACE_PS)


def test_replay_end_follows_two_ps_a_cycle_after_the_reset():
    assert loop.replay_end_ps(0) == pytest.approx(100.0)
    assert loop.replay_end_ps(279) == pytest.approx(658.0)


def test_code_pace_source_brackets_each_cycles_code_change():
    lines = loop.code_pace_source().splitlines()
    assert lines[0].startswith("vcode_pace code_pace 0 pwl(0p 0m ")
    assert lines[0].endswith(f" {loop.REF_PERIOD_PS:g}p 0m r=0)")
    points = lines[0].split("pwl(")[1].split(" r=")[0].split()
    times = [float(point[:-1]) for point in points[::2]]
    change = (loop.SETTLE_REF_START_PS + loop.REF_PERIOD_PS / 2 + loop.SETTLE_SAMPLE_LEAD_PS
              + loop.COSIM_DELAY_PS) % loop.REF_PERIOD_PS
    corners = times[1:-1]
    assert corners[0] < change <= corners[1]
    assert corners[-1] >= change + loop.CODE_PACE_PS
    assert np.allclose(np.diff(corners), loop.PACE_PS)
    assert lines[1] == "rcode_pace code_pace 0 1k"


# Check the co-simulation image build

WRAPPER_TOP = """`timescale 1ps/1ps
module wrapper_top #(parameter int N = 16) (input logic [3:0] a, output logic [4:0] y);
  inner core (.digital_in(a), .y(y));
endmodule
"""

INNER = """`timescale 1ps/1ps
module inner (input logic [WIDTH-1:0] digital_in, output logic [4:0] y);
  assign y = 5'(digital_in);
endmodule
"""


@pytest.mark.parametrize("width, fails", [(4, False), (5, True)])
def test_compile_logic_fails_on_a_padded_port(tmp_path, monkeypatch, width, fails):
    monkeypatch.setenv("GC_RUN_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    (tmp_path / "wrapper_top.sv").write_text(WRAPPER_TOP)
    (tmp_path / "inner.sv").write_text(INNER.replace("WIDTH", str(width)))
    sources = [str(tmp_path / "wrapper_top.sv"), str(tmp_path / "inner.sv")]
    if fails:
        with pytest.raises(spice.SimulationError, match="expects 5"):
            loop.compile_logic("image", "wrapper_top", sources, {"N": 16})
    else:
        assert loop.compile_logic("image", "wrapper_top", sources, {"N": 16}) == "image.vvp"
        assert (tmp_path / "run" / "image.vvp").is_file()


# Check the warm-start run's judge

T_REF = loop.REF_PERIOD_PS * 1e-12
T_RING = T_REF / loop.N


def warm_edges(cycles=4, nand_ps=7.0, out_ps=96.0, jitter=None):
    """ref_inj rises, cmp_ref falls nand_ps after each and N out rises a cycle, out_ps behind."""
    ref = 1e-9 + np.arange(cycles + 1) * T_REF
    falls = ref + nand_ps * 1e-12
    out = np.concatenate([edge + out_ps * 1e-12 + np.arange(loop.N) * T_RING for edge in ref])
    if jitter is not None:
        out = out + jitter(out)
    return ref, falls, out


def test_warm_cycles_count_n_edges_and_the_nand_delay():
    ref, falls, out = warm_edges()
    counts, delays = loop.warm_cycles(ref, falls, out)
    assert counts.tolist() == [loop.N] * 4
    assert delays == pytest.approx([7.0] * 4, abs=1e-6)


def test_warm_cycles_see_a_lost_and_an_extra_edge():
    ref, falls, out = warm_edges()
    # a stalled second cycle loses every edge after its first; an extra edge in the fourth
    second = (out >= ref[1]) & (out < ref[2])
    out = np.sort(np.concatenate([out[~second | (out < ref[1] + 100e-12)], [ref[3] + 185e-12]]))
    counts, _ = loop.warm_cycles(ref, falls, out)
    assert counts.tolist() == [loop.N, 1, loop.N, loop.N + 1]


def test_warm_cycles_give_nan_for_a_missing_or_doubled_injection():
    ref, falls, out = warm_edges()
    falls = np.sort(np.concatenate([np.delete(falls, 1), [ref[2] + 60e-12]]))
    _, delays = loop.warm_cycles(ref, falls, out)
    assert np.isnan(delays[1]) and np.isnan(delays[2])
    assert delays[0] == pytest.approx(7.0, abs=1e-6) and delays[3] == pytest.approx(7.0, abs=1e-6)


@pytest.mark.parametrize("ref, falls, out", [
    ([1e-9], [1.007e-9], [1.1e-9]),
    ([5e-9, 1e-9], [1.007e-9], [1.1e-9]),
    ([1e-9, np.nan, 9e-9], [1.007e-9], [1.1e-9]),
    ([1e-9, 5e-9], [np.nan], [1.1e-9]),
])
def test_warm_cycles_refuse_garbled_edges(ref, falls, out):
    with pytest.raises(spice.SimulationError):
        loop.warm_cycles(ref, falls, out)


def warm_wave(ref, falls, out, vdd=0.7):
    """Waves with 10 ps ramps whose mid-swing crossings fall on the given edges, 1 ps a sample."""
    t = np.arange(0.0, ref[-1] + 2e-9, 1e-12)

    def pulses(rises, width, high):
        times, levels = [0.0], [0.0]
        for rise in rises:
            times += [rise - 5e-12, rise + 5e-12, rise + width - 5e-12, rise + width + 5e-12]
            levels += [0.0, vdd, vdd, 0.0]
        level = np.interp(t, times, levels)
        return level if high else vdd - level

    return {"t": t, "ref_inj": pulses(ref, T_REF / 2, True),
            "cmp_ref": pulses(falls, T_REF / 2, False), "out": pulses(out, T_RING / 2, True)}


def test_judge_warm_of_a_clean_start(monkeypatch):
    monkeypatch.setattr(loop, "WARM_SKIPPED", 1)
    monkeypatch.setattr(loop, "WARM_JUDGED", 3)
    wave = warm_wave(*warm_edges(cycles=5))
    result = loop.judge_warm(wave, 0.7, 500.0)
    assert (result["judged_cycles"], result["edge_errors"], result["follow_errors"]) == (3, 0, 0)
    assert result["spur_dbc"] < -60


def test_judge_warm_counts_a_late_injection_and_gives_a_known_spur(monkeypatch):
    monkeypatch.setattr(loop, "WARM_SKIPPED", 1)
    monkeypatch.setattr(loop, "WARM_JUDGED", 3)
    # the window opened 60 ps after ref_inj in every cycle; the injected edge is 1 ps early
    ref, falls, out = warm_edges(cycles=5, nand_ps=60.0,
                                 jitter=lambda e: np.where(np.isclose((e - 1e-9 - 96e-12) % T_REF, 0,
                                                                      atol=1e-13), -1e-12, 0.0))
    result = loop.judge_warm(warm_wave(ref, falls, out), 0.7, 500.0)
    assert (result["edge_errors"], result["follow_errors"]) == (0, 3)
    # one edge in N moved by 1 ps: the sideband is 2 pi (1 ps / N) / T_ring
    expected = 20 * np.log10(2 * np.pi * (1e-12 / loop.N) / T_RING)
    assert result["spur_dbc"] == pytest.approx(expected, abs=0.5)


def test_judge_warm_has_no_spur_when_a_cycle_loses_edges(monkeypatch):
    monkeypatch.setattr(loop, "WARM_SKIPPED", 1)
    monkeypatch.setattr(loop, "WARM_JUDGED", 3)
    ref, falls, out = warm_edges(cycles=5)
    out = out[(out < ref[2] + 100e-12) | (out >= ref[3])]
    result = loop.judge_warm(warm_wave(ref, falls, out), 0.7, 500.0)
    assert result["edge_errors"] == 1 and "spur_dbc" not in result


def test_judge_warm_raises_with_too_few_reference_edges(monkeypatch):
    monkeypatch.setattr(loop, "WARM_SKIPPED", 1)
    monkeypatch.setattr(loop, "WARM_JUDGED", 10)
    with pytest.raises(spice.SimulationError):
        loop.judge_warm(warm_wave(*warm_edges(cycles=5)), 0.7, 500.0)


@pytest.mark.parametrize("nth", [7000.0, 9000.0, 30000.0])
def test_warm_reference_start_puts_ref_inj_a_phase_ahead_of_an_nth_edge(nth):
    start = loop.warm_reference_start(nth, 80.0)
    assert loop.WARM_FIRST_EDGE_PS <= start < loop.WARM_FIRST_EDGE_PS + loop.REF_PERIOD_PS
    ahead = (nth - (start + 80.0)) % loop.REF_PERIOD_PS
    assert ahead == pytest.approx(loop.WARM_PHASE_PS, abs=1e-6)


def test_warm_reference_start_refuses_an_unknown_edge():
    with pytest.raises(spice.SimulationError):
        loop.warm_reference_start(float("nan"), 80.0)
