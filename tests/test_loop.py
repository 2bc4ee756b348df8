"""Tests of the loop bench's own arithmetic: code averages and the injection fit"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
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
