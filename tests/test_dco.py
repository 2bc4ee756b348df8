"""Tests of the DCO bench measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dco  # noqa: E402
import spice  # noqa: E402

VDD = 0.7


def ramp_wave(time_ps, edges, high=False):
    """Logic wave from (mid-supply time, level, 20 to 80 % time) edges, all in ps."""
    value = np.full(time_ps.size, VDD if high else 0.0)
    for centre, level, rise in edges:
        full = rise / 0.6
        start = centre - full / 2
        shape = np.clip((time_ps - start) / full, 0.0, 1.0)
        before = value.copy()
        value = np.where(time_ps >= start, before + (level - before) * shape, before)
    return value


# Check the window edges and compare skew

def window_waves(fb_rise=12.0, ref_rise=16.0, ref_delay=9.0, fb_delay=7.0):
    time_ps = np.arange(0.0, 1500.0, 0.05)
    fb = ramp_wave(time_ps, [(300.0, VDD, 20.0), (425.0, 0.0, 20.0), (550.0, VDD, 20.0),
                             (675.0, 0.0, 20.0), (800.0, VDD, fb_rise), (925.0, 0.0, 20.0)])
    ref = ramp_wave(time_ps, [(802.0, VDD, ref_rise)])
    cmp_ref = ramp_wave(time_ps, [(802.0 + ref_delay, 0.0, 10.0)], high=True)
    cmp_fb = ramp_wave(time_ps, [(800.0 + fb_delay, 0.0, 10.0), (930.0, VDD, 10.0)], high=True)
    return time_ps * 1e-12, fb, ref, cmp_ref, cmp_fb


def test_compare_edges_of_known_window():
    time, fb, ref, cmp_ref, cmp_fb = window_waves()
    fb_rise, ref_rise, skew = dco.compare_edges(VDD, 790e-12, time, fb, ref, cmp_ref, cmp_fb)
    assert fb_rise == pytest.approx(12.0, abs=0.02)
    assert ref_rise == pytest.approx(16.0, abs=0.02)
    assert skew == pytest.approx(2.0, abs=0.01)


def test_compare_skew_changes_sign_with_the_slower_gate():
    time, fb, ref, cmp_ref, cmp_fb = window_waves(ref_delay=7.0, fb_delay=9.5)
    assert dco.compare_edges(VDD, 800e-12, time, fb, ref, cmp_ref, cmp_fb)[2] == pytest.approx(
        -2.5, abs=0.01)


def test_compare_edges_fail_without_the_compared_edge():
    time, fb, ref, cmp_ref, cmp_fb = window_waves()
    with pytest.raises(spice.SimulationError):
        dco.compare_edges(VDD, 800e-12, time, fb, ref, np.full(time.size, VDD), cmp_fb)
    with pytest.raises(spice.SimulationError):
        dco.compare_edges(VDD, 800e-12, time, fb, np.zeros(time.size), cmp_ref, cmp_fb)
    garbled = fb.copy()
    garbled[100] = math.nan
    with pytest.raises(ValueError):
        dco.compare_edges(VDD, 800e-12, time, garbled, ref, cmp_ref, cmp_fb)


# Check the settling figure

def creeping_edges(settle_ppm, tau_ns, stop_ns=60.0, period_ps=250.0, event_ns=0.0):
    """Rising edges of a ring whose period jumps settle_ppm at the event and relaxes with tau_ns."""
    edges, time = [], 0.0
    while time < stop_ns * 1e-9:
        edges.append(time)
        since = time - event_ns * 1e-9
        excess = settle_ppm * 1e-6 * math.exp(-since / (tau_ns * 1e-9)) if since >= 0 else 0.0
        time += period_ps * 1e-12 * (1 + excess)
    return np.array(edges)


def window_excess(ppm, tau_ns, start_ns, length_ns=2.0):
    """Mean excess period over a window of the creep that creeping_edges makes."""
    decay = math.exp(-start_ns / tau_ns) - math.exp(-(start_ns + length_ns) / tau_ns)
    return ppm * tau_ns / length_ns * decay


def test_settle_of_known_creep():
    edges = creeping_edges(1000.0, 10.0)
    expected = window_excess(1000.0, 10.0, 5.0) - window_excess(1000.0, 10.0, 48.0)
    assert dco.settle_ppm(edges, 0.0) == pytest.approx(expected, rel=0.02)


def test_settle_of_a_settled_ring_is_small():
    assert dco.settle_ppm(creeping_edges(1000.0, 0.2), 0.0) < 0.5


def test_settle_counts_a_faster_period_too():
    edges = creeping_edges(-400.0, 20.0)
    expected = window_excess(400.0, 20.0, 5.0) - window_excess(400.0, 20.0, 48.0)
    assert dco.settle_ppm(edges, 0.0) == pytest.approx(expected, rel=0.02)


def test_settle_is_taken_after_the_event():
    edges = creeping_edges(500.0, 10.0, stop_ns=80.0, event_ns=20.0)
    expected = window_excess(500.0, 10.0, 5.0) - window_excess(500.0, 10.0, 48.0)
    assert dco.settle_ppm(edges, 20e-9) == pytest.approx(expected, rel=0.02)
    assert dco.settle_ppm(edges, 0.0) < 0.5 * expected


def test_settle_fails_on_a_short_or_garbled_run():
    edges = creeping_edges(100.0, 10.0, stop_ns=30.0)
    with pytest.raises(ValueError):
        dco.settle_ppm(edges, 0.0)
    edges = creeping_edges(100.0, 10.0)
    edges[40] = math.nan
    with pytest.raises(ValueError):
        dco.settle_ppm(edges, 0.0)
    with pytest.raises(ValueError):
        dco.settle_ppm(edges[::-1], 0.0)


# Check the choice of fine steps

def test_window_steps_cover_every_kind_once():
    pairs = dco.window_steps(2100)
    starts = [a for a, _ in pairs]
    assert all(b == a + 1 for a, b in pairs)
    assert all(2036 <= a < 2164 for a in starts)
    assert sorted(dco._trailing_ones(a) for a in starts if dco._trailing_ones(a) < 7) == list(range(7))
    assert 2047 in starts
    assert 2099 in starts and 2101 in starts and 2103 in starts


def test_window_steps_take_the_nearest_of_a_kind():
    # below the code and above it by the same distance, the earlier one is kept
    assert (1999, 2000) in dco.window_steps(2001)
    assert (2001, 2002) in dco.window_steps(2002)


def test_window_steps_keep_every_large_carry_and_clip_at_the_ends():
    starts = [a for a, _ in dco.window_steps(1024)]
    assert 1023 in starts and 959 not in starts
    starts = [a for a, _ in dco.window_steps(20)]
    assert min(starts) >= 0 and 127 not in starts and 63 in starts
    assert max(b for _, b in dco.window_steps(4090)) <= 4095
    with pytest.raises(ValueError):
        dco.window_steps(5000)


# Check the phase kick

def kicked_edges(kick_ps, change_ns=3.0, period_ps=250.0, new_period_ps=250.02, stop_ns=6.0):
    edges, time = [], 40e-12
    while time < stop_ns * 1e-9:
        edges.append(time)
        change = change_ns * 1e-9
        following = time + (period_ps if time < change else new_period_ps) * 1e-12
        if time < change <= following:
            left = 1 - (change - time) / (period_ps * 1e-12)
            following = change + left * new_period_ps * 1e-12 + kick_ps * 1e-12
        time = following
    return np.array(edges)


@pytest.mark.parametrize("kick", [0.5, -0.3, 0.0])
def test_phase_kick_of_known_step(kick):
    edges = kicked_edges(kick)
    value = dco.phase_kick(edges, 3e-9, (0.5e-9, 3e-9), (3.5e-9, 5.5e-9))
    assert value == pytest.approx(kick, abs=0.005)


def test_phase_kick_ignores_a_change_of_frequency_alone():
    edges = kicked_edges(0.0, new_period_ps=251.0)
    assert dco.phase_kick(edges, 3e-9, (0.5e-9, 3e-9), (3.5e-9, 5.5e-9)) == pytest.approx(0.0,
                                                                                           abs=0.01)


def test_phase_kick_fails_on_missing_edges():
    edges = kicked_edges(0.2, stop_ns=4.0)
    with pytest.raises(ValueError):
        dco.phase_kick(edges, 3e-9, (0.5e-9, 3e-9), (4.5e-9, 5.5e-9))
    edges = kicked_edges(0.2)
    edges[5] = math.nan
    with pytest.raises(ValueError):
        dco.phase_kick(edges, 3e-9, (0.5e-9, 3e-9), (3.5e-9, 5.5e-9))


# Check the bench clock

def ticking(*values):
    readings = iter(values)
    return lambda: next(readings)


def test_clock_times_groups_and_the_whole(capsys):
    clock = dco.Clock(wall=ticking(100.0, 130.0, 175.0, 400.0), cpu=ticking(2.0, 602.0))
    with clock.group("band sweep"):
        pass
    assert clock.groups == {"band sweep": pytest.approx(45.0)}
    assert "band sweep took 45 s" in capsys.readouterr().out
    assert clock.minutes() == pytest.approx(5.0)
    assert clock.cpu_minutes() == pytest.approx(10.0)


def test_clock_keeps_each_group_apart():
    clock = dco.Clock(wall=ticking(0.0, 10.0, 70.0, 80.0, 200.0), cpu=ticking(0.0))
    with clock.group("kick runs"):
        pass
    with clock.group("settling runs"):
        pass
    assert clock.groups == {"kick runs": pytest.approx(60.0),
                            "settling runs": pytest.approx(120.0)}


@pytest.mark.parametrize("readings", [(50.0, 20.0), (0.0, math.nan), (0.0, "soon")])
def test_clock_fails_on_a_bad_reading(readings):
    clock = dco.Clock(wall=ticking(*readings), cpu=ticking(0.0))
    with pytest.raises(ValueError):
        clock.minutes()


def test_clock_fails_on_a_negative_start():
    with pytest.raises(ValueError):
        dco.Clock(wall=ticking(-1.0), cpu=ticking(0.0))


# Check the worst kick

@pytest.mark.parametrize("kicks", [[-7.2, 1.3, 0.4, -3.1], [-3.1, 0.4, 1.3, -7.2]])
def test_worst_kick_takes_the_largest_size_in_either_order(kicks):
    assert dco.worst_kick(kicks) == pytest.approx(7.2, abs=1e-12)


@pytest.mark.parametrize("kicks", [[], [0.1, math.nan], [0.1, None]])
def test_worst_kick_fails_on_garbled_kicks(kicks):
    with pytest.raises(ValueError):
        dco.worst_kick(kicks)


# Check where the settling runs

def test_settling_runs_at_the_hot_end_or_when_asked():
    print("settling at 100 C, or with --both-ends or --long")
    assert dco.settle_here([], 100.0)
    assert not dco.settle_here([], 0.0)
    assert dco.settle_here(["--both-ends"], 0.0)
    assert dco.settle_here(["--long"], 0.0)


def test_settling_choice_fails_on_an_unknown_option():
    with pytest.raises(spice.SimulationError):
        dco.settle_here(["--bothends"], 100.0)


# Check the window's fb edge beyond the point run

def test_edge_at_takes_a_run_edge_or_carries_the_last_periods_on():
    edges = 40e-12 + 250e-12 * np.arange(12)
    assert dco.edge_at(edges, 1.0e-9) == pytest.approx(1040e-12, abs=1e-18)
    assert dco.edge_at(edges, 3.7e-9) == pytest.approx(3790e-12, abs=1e-18)


def test_edge_at_uses_the_last_periods_only():
    edges = np.concatenate([40e-12 + 260e-12 * np.arange(6), 1340e-12 + 250e-12 * np.arange(1, 7)])
    assert dco.edge_at(edges, 3.1e-9) == pytest.approx(3090e-12 + 250e-12, abs=1e-18)


def test_edge_at_follows_a_period_that_closes_geometrically():
    print("period 250 ps + 2 ps * 0.5^k: the carry must close on 250 ps, not stay at the last")
    periods = 250e-12 + 2e-12 * 0.5 ** np.arange(12)
    edges = 40e-12 + np.concatenate([[0.0], np.cumsum(periods)])
    run = edges[:9]
    target = edges[11] - 1e-12
    assert dco.edge_at(run, target) == pytest.approx(edges[11], abs=1e-16)
    flat = run[-1] + 3 * (run[-1] - run[-5]) / 4
    assert abs(flat - edges[11]) > 1e-14


def test_edge_at_carries_the_last_period_when_the_trend_turns():
    edges = 40e-12 + np.concatenate([[0.0], np.cumsum([250e-12, 251e-12, 250e-12, 251e-12,
                                                       250e-12])])
    assert dco.edge_at(edges, edges[-1] + 1e-12) == pytest.approx(edges[-1] + 250e-12, abs=1e-18)


def test_edge_at_fails_on_few_or_garbled_edges():
    with pytest.raises(ValueError):
        dco.edge_at([40e-12, 290e-12, 540e-12], 3.7e-9)
    edges = 40e-12 + 250e-12 * np.arange(12)
    edges[4] = edges[3]
    with pytest.raises(ValueError):
        dco.edge_at(edges, 3.7e-9)


# Check the reference edge through gc_refbuf

def test_reference_edge_of_known_ramp():
    time_ps = np.arange(0.0, 400.0, 0.05)
    ref = ramp_wave(time_ps, [(190.0, VDD, 14.0)])
    rise, delay = dco.reference_edge(time_ps * 1e-12, ref, VDD, 100.0, input_edge_ps=30.0)
    assert rise == pytest.approx(14.0, abs=0.02)
    assert delay == pytest.approx(75.0, abs=0.02)


def test_reference_edge_fails_without_one_edge():
    time_ps = np.arange(0.0, 400.0, 0.05)
    with pytest.raises(spice.SimulationError):
        dco.reference_edge(time_ps * 1e-12, np.zeros(time_ps.size), VDD, 100.0)
    twice = ramp_wave(time_ps, [(150.0, VDD, 14.0), (250.0, 0.0, 14.0), (350.0, VDD, 14.0)])
    with pytest.raises(spice.SimulationError):
        dco.reference_edge(time_ps * 1e-12, twice, VDD, 100.0)


@pytest.mark.parametrize("ref, fb, gap", [(12.6, 12.0, 5.0), (12.0, 12.6, -4.7619)])
def test_rise_mismatch_in_both_orders(ref, fb, gap):
    assert dco.rise_mismatch_pct(ref, fb) == pytest.approx(gap, abs=1e-3)


@pytest.mark.parametrize("ref, fb", [(12.0, 0.0), (math.nan, 12.0), (12.0, -1.0)])
def test_rise_mismatch_fails_on_unusable_rises(ref, fb):
    with pytest.raises(ValueError):
        dco.rise_mismatch_pct(ref, fb)


# Check that the free delays come from the cycles before the window

def relaxing_window(early_delay=25.0, late_delay=20.0, injected=21.5, nth=3750.0, period=250.0):
    time_ps = np.arange(0.0, nth + 2 * period, 0.25)
    fb_rises = np.arange(nth - 14 * period, nth + 1.5 * period, period)
    late = fb_rises > nth - (dco.FREE_CYCLES + 0.5) * period
    delays = np.where(late, late_delay, early_delay)
    mx_rises = [nth + 2.0 + injected if edge == nth else edge + delay
                for edge, delay in zip(fb_rises, delays)]
    fb = ramp_wave(time_ps, [(t, level, 10.0) for edge in fb_rises
                             for t, level in ((edge, VDD), (edge + period / 2, 0.0))])
    mx = ramp_wave(time_ps, [(t, level, 10.0) for edge in mx_rises
                             for t, level in ((edge, VDD), (edge + period / 2, 0.0))])
    ref = ramp_wave(time_ps, [(nth + 2.0, VDD, 10.0)])
    return time_ps * 1e-12, fb, ref, mx


def test_mux_delays_take_the_free_cycles_just_before_the_window():
    print("free delays 25 ps early and 20 ps in the last cycles, injected 21.5 ps")
    time, fb, ref, mx = relaxing_window()
    residue, offset = dco.mux_delays({"vdd": VDD}, 250e-12, 3750e-12, time, fb, ref, mx)
    assert residue == pytest.approx(1.5, abs=0.01)
    assert offset == pytest.approx(2.0, abs=0.01)
    time, fb, ref, mx = relaxing_window(early_delay=18.0, late_delay=23.0)
    assert dco.mux_delays({"vdd": VDD}, 250e-12, 3750e-12, time, fb, ref, mx)[0] == pytest.approx(
        -1.5, abs=0.01)


# Check the window's realignment

class FakeRunner:
    env = {"vdd": VDD}


def fake_windows(monkeypatch, offsets):
    shifts = []

    def window_run(runner, band, fine, temp, fb_edges, period, edge, delay, shift_ps, name):
        shifts.append(shift_ps)
        return np.zeros(3), 3.8e-9, [len(shifts)] * 7

    def window_checks(env, period, nth, time, fb, ref, mxd, mx, ck):
        return 0, 1, -0.1 * fb, offsets[fb - 1]

    monkeypatch.setattr(dco, "window_run", window_run)
    monkeypatch.setattr(dco, "window_checks", window_checks)
    return shifts


def align(monkeypatch, offsets):
    shifts = fake_windows(monkeypatch, offsets)
    best = dco.aligned_window(FakeRunner(), 8, 1879, 100.0, None, 250e-12, 31.25, 63.0)
    return best[3], shifts


def test_window_runs_once_when_aligned(monkeypatch):
    checks, shifts = align(monkeypatch, [0.1, 0.0])
    assert shifts == [0.0]
    assert checks == (0, 1, -0.1, 0.1)


@pytest.mark.parametrize("first, second, kept", [(0.4, -0.05, 2), (-0.4, 0.6, 1), (0.6, -0.4, 2)])
def test_window_moves_once_and_keeps_the_nearer_run(monkeypatch, first, second, kept):
    print(f"offsets {first} and {second} ps, keep run {kept}")
    checks, shifts = align(monkeypatch, [first, second, 0.0])
    assert shifts == [0.0, -first]
    assert checks[2] == pytest.approx(-0.1 * kept)


# Check the 4 GHz code search and the fine steps from the same runs

class LineRunner:
    """Point runs of a fine DAC whose period rises by slope_ps a code from a fixed offset."""

    def __init__(self, crossing, slope_ps=0.017):
        self.crossing = crossing
        self.slope = slope_ps
        self.runs = []

    def frequency(self, fine):
        return 1e3 / (250.0 + self.slope * (fine - self.crossing))

    def points(self, codes, temp):
        self.runs += [fine for _, fine in codes]
        return [self.frequency(fine) for _, fine in codes]


def ends_of(runner, bow=1.0):
    """Fine 0, mid and top frequencies, the mid bowed by a factor to put the guess off."""
    return runner.frequency(0), runner.frequency(dco.FINE_MID) * bow, runner.frequency(dco.FINE_TOP)


@pytest.mark.parametrize("crossing, bow", [(1879.3, 1.0), (1879.3, 1.002), (2047.6, 0.998),
                                           (300.2, 1.0)])
def test_code_search_finds_4ghz_and_every_window_code(crossing, bow):
    runner = LineRunner(crossing)
    code, known = dco.code_and_steps(runner, 8, 100.0, ends_of(runner, bow))
    assert code == round(crossing)
    assert set(dco.window_codes(code)) <= set(known)
    assert known[code] == pytest.approx(runner.frequency(code))
    assert len(set(runner.runs)) <= len(dco.window_codes(code)) + 4


# Check the early stop of the point runs

def test_point_stop_lands_just_after_the_last_edge_before_the_whole_run():
    print("edges every 250 ps from 80 ps: the last before 3 ns is at 2830 ps")
    edges = 80e-12 + 250e-12 * np.arange(13)
    stop, count, reference = dco.point_stop(edges, 4.0)
    assert stop == pytest.approx(2830e-12 * (1 + dco.POINT_SLACK), abs=1e-16)
    assert count == 12 and reference == 4.0


@pytest.mark.parametrize("first_ps", [200.0, 30.0])
def test_point_stop_keeps_the_whole_run_when_an_edge_sits_near_its_end(first_ps):
    edges = first_ps * 1e-12 + 250e-12 * np.arange(13)
    assert dco.point_stop(edges, 4.0)[0] == dco.FINE_STOP


def test_point_stop_fails_on_garbled_edges():
    with pytest.raises(ValueError):
        dco.point_stop([2.9e-9], 4.0)
    with pytest.raises(ValueError):
        dco.point_stop([1e-9, 0.5e-9, 2e-9], 4.0)


def test_short_run_holds_only_the_same_edges_at_a_near_frequency():
    stop, count, reference = dco.point_stop(80e-12 + 250e-12 * np.arange(13), 4.0)
    edges = 82e-12 + 250.5e-12 * np.arange(12)
    assert dco.short_run_holds(edges, 3.996, stop, count, reference)
    assert not dco.short_run_holds(edges[:-1], 3.996, stop, count, reference)
    assert not dco.short_run_holds(edges, 4.08, stop, count, reference)
    assert dco.short_run_holds(edges, 3.95, stop, count, reference)
    late = 80e-12 + 255.8e-12 * np.arange(12)
    assert not dco.short_run_holds(late, 3.91, stop, count, reference)
    assert dco.short_run_holds(edges[:5], 3.9, dco.FINE_STOP, count, reference)


def test_point_runs_stop_early_after_the_first_and_rerun_a_short_run_that_misses(monkeypatch,
                                                                                tmp_path):
    print("the first run goes to 3 ns, the next stops early, a slow code runs again to 3 ns")
    periods = {1900: 250.0, 1901: 250.2, 1990: 262.0}
    stops = []

    def simulate(name, text):
        stop = float(text.split(".tran")[1].split()[1])
        stops.append(stop)
        fine = int(name.split("_f")[1].split("_")[0])
        rows, time = [], 0.0
        while time <= stop * 1e12:
            phase = ((time - 80.0) % periods[fine]) / periods[fine]
            rows.append(f"{time * 1e-12:.6e} {VDD if phase < 0.5 else 0.0:.3f} 0")
            time += 1.0
        (tmp_path / f"{name}.txt").write_text("\n".join(rows) + "\n")

    monkeypatch.setattr(dco, "simulate", simulate)
    monkeypatch.setattr(dco, "deck", lambda env, title, band, fine, temp, stimulus, control,
                        **options: control)
    runner = StepRunner([], tmp_path)
    runner.known, runner.point_stops = {}, {}
    runner.lock = __import__("threading").Lock()
    runner.point(8, 1900, 0.0)
    runner.point(8, 1901, 0.0)
    runner.point(8, 1990, 0.0)
    assert stops[0] == pytest.approx(dco.FINE_STOP)
    assert stops[1] < 2.95e-9
    assert stops[2] < 2.95e-9 and stops[3] == pytest.approx(dco.FINE_STOP)
    assert runner.known[(8, 1901, 0.0)] == pytest.approx(1e3 / 250.2, rel=1e-4)


class CurvedRunner(LineRunner):
    """Point runs whose period bows away from the secant's line."""

    def frequency(self, fine):
        offset = fine - self.crossing
        return 1e3 / (250.0 + self.slope * offset + 2e-5 * offset * offset)


@pytest.mark.parametrize("crossing", [1982.4, 1981.8])
def test_code_search_runs_single_codes_when_the_window_misses_4ghz(crossing):
    print("a window whose codes all lie above 4 GHz is followed by single codes")
    runner = CurvedRunner(crossing)
    ends = runner.frequency(0), 1.003 * runner.frequency(dco.FINE_MID), runner.frequency(dco.FINE_TOP)
    code, known = dco.code_and_steps(runner, 8, 0.0, ends)
    assert code == round(crossing)
    assert set(dco.window_codes(code, known)) <= set(known)
    assert len(set(runner.runs)) <= len(dco.window_codes(code)) + 5


def test_code_search_runs_no_code_twice_and_takes_the_guess_first():
    runner = LineRunner(1879.3)
    ends = ends_of(runner, 1.002)
    guess, _ = dco.first_guess(8, ends)
    dco.code_and_steps(runner, 8, 100.0, ends)
    assert runner.runs[0] == guess
    assert abs(guess - 1879) > 20


def test_code_search_stops_at_the_end_of_the_fine_range():
    runner = LineRunner(dco.FINE_TOP + 100.0)
    code, known = dco.code_and_steps(runner, 8, 100.0, (runner.frequency(0), runner.frequency(2048),
                                                        runner.frequency(dco.FINE_TOP)))
    assert code == dco.FINE_TOP
    assert set(dco.window_codes(code)) <= set(known)


def test_code_search_fails_when_4ghz_is_never_bracketed():
    class Flat(LineRunner):
        def points(self, codes, temp):
            self.runs += [fine for _, fine in codes]
            return [1e3 / (250.0 + 1e-6 * fine + 0.4) for _, fine in codes]

    runner = Flat(2000.0)
    with pytest.raises(spice.SimulationError):
        dco.code_and_steps(runner, 8, 100.0, (4.1, 4.0, 3.9))


@pytest.mark.parametrize("known, code", [({10: 4.001, 11: 3.9995, 12: 3.998}, 11),
                                         ({12: 3.998, 11: 3.9995, 10: 4.001}, 11),
                                         ({10: 4.0004, 11: 3.9999}, 11)])
def test_nearest_code_in_either_order(known, code):
    assert dco.nearest_code(known) == code


def test_crossing_code_interpolates_between_neighbours():
    known = {100: 1e3 / 249.0, 110: 1e3 / 251.0, 50: 1e3 / 240.0}
    assert dco.crossing_code(known) == 105
    assert dco.crossing_code({100: 1e3 / 251.0, 110: 1e3 / 252.0}) is None


@pytest.mark.parametrize("known", [{}, {10: 0.0}, {10: math.nan, 11: 4.0}])
def test_code_helpers_fail_on_garbled_runs(known):
    with pytest.raises(ValueError):
        dco.nearest_code(known)
    if known:
        with pytest.raises(ValueError):
            dco.crossing_code(known)


# Check the stepped runs and their time-step failures

class StepRunner(dco.Runner):
    """A runner whose decks fail with the listed messages, one a run, and then write a table."""

    def __init__(self, failures, folder, message="'{}' in log", rows=()):
        self.env = {"vdd": VDD}
        self.folder = Path(folder)
        self.count = 0
        self.failures = list(failures)
        self.message = message
        self.rows = rows
        self.calls = []

    def _count(self):
        self.count += 1

    def simulate(self, name, text):
        """Record the deck, write the table, and fail with the next listed failure if any."""
        self.calls.append(text)
        if self.rows:
            table = "\n".join(f"{time:.6e} {value:.6e}" for time, value in self.rows)
            (self.folder / f"{name}.txt").write_text(table + "\n")
        if self.failures:
            raise spice.SimulationError(f"{name}: " + self.message.format(self.failures.pop(0)))


@pytest.fixture
def bare_deck(monkeypatch):
    monkeypatch.setattr(dco, "deck", lambda env, title, band, fine, temp, stimulus, control,
                        **options: control)


def square_rows(stop_ns, period_ps=250.0):
    rows, time = [], 0.0
    while time < stop_ns * 1e-9:
        rows.append((time, 0.0))
        rows.append((time + period_ps * 0.5e-12, VDD))
        time += period_ps * 1e-12
    return rows


def test_stepped_run_reaches_its_stop(monkeypatch, tmp_path, bare_deck):
    runner = StepRunner([], tmp_path, rows=square_rows(3.0))
    monkeypatch.setattr(dco, "simulate", runner.simulate)
    edges, reached = runner.stepped("run", [(0.0, 8, 2048)], 0.0, 3000.0)
    assert reached == pytest.approx(3e-9)
    assert edges.size == 12 and runner.count == 1
    assert f".tran {dco.LONG_STEP} 3e-09 0 {dco.LONG_STEP}" in runner.calls[0]


def test_stepped_run_cut_short_reaches_its_last_row(monkeypatch, tmp_path, bare_deck):
    runner = StepRunner(["Timestep too small"], tmp_path, rows=square_rows(1.7))
    monkeypatch.setattr(dco, "simulate", runner.simulate)
    edges, reached = runner.stepped("run", [(0.0, 8, 2048)], 0.0, 3000.0)
    assert reached == pytest.approx(1.625e-9)
    assert edges.size == 7


def test_stepped_run_reads_a_time_step_failure_from_the_log(monkeypatch, tmp_path, bare_deck):
    runner = StepRunner(["ngspice exited 1"], tmp_path, "{}, see run.log", rows=square_rows(1.0))
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n")
    monkeypatch.setattr(dco, "simulate", runner.simulate)
    _, reached = runner.stepped("run", [(0.0, 8, 2048)], 0.0, 3000.0)
    assert reached < 1e-9


def test_stepped_run_without_a_table_reaches_nothing(monkeypatch, tmp_path, bare_deck):
    (tmp_path / "run.txt").write_text("0 0\n1e-9 0.7\n")
    runner = StepRunner(["Timestep too small"], tmp_path)
    monkeypatch.setattr(dco, "simulate", runner.simulate)
    edges, reached = runner.stepped("run", [(0.0, 8, 2048)], 0.0, 3000.0)
    assert reached == 0.0 and edges.size == 0


@pytest.mark.parametrize("message", ["'Error: no convergence' in log", "{}, see run.log"])
def test_stepped_run_fails_on_any_other_error(monkeypatch, tmp_path, bare_deck, message):
    (tmp_path / "run.log").write_text("Error: unknown subckt\n")
    runner = StepRunner(["ngspice exited 1"], tmp_path, message, rows=square_rows(1.0))
    monkeypatch.setattr(dco, "simulate", runner.simulate)
    with pytest.raises(spice.SimulationError):
        runner.stepped("run", [(0.0, 8, 2048)], 0.0, 3000.0)


def test_window_steps_reuse_a_measured_step_of_a_kind():
    plain = dict((dco._trailing_ones(a), a) for a, _ in dco.window_steps(1879))
    assert plain[1] == 1877
    measured = {1881, 1882, 1880, 1879}
    reused = dict((dco._trailing_ones(a), a) for a, _ in dco.window_steps(1879, measured=measured))
    assert reused[1] == 1881 and reused[0] == 1880 and reused[3] == 1879
    assert [a for a, _ in dco.window_steps(1879) if a % 128 == 127] == \
        [a for a, _ in dco.window_steps(1879, measured=measured) if a % 128 == 127]


def test_code_search_runs_no_more_codes_than_the_guess_and_one_window():
    runner = LineRunner(1879.3)
    code, known = dco.code_and_steps(runner, 8, 100.0, ends_of(runner, 1.002))
    assert code == 1879
    assert len(set(runner.runs)) <= len(dco.window_codes(1879)) + 2


# Check the settling run's figures

def settling_edges(creep_ppm=20.0, stop_ps=None, shift_ppm=-100.0):
    """Rising fb edges of a ring whose period creeps down after the start and steps by
    shift_ppm when the thermometer line turns off."""
    off, stop = dco.settle_changes()
    stop = stop if stop_ps is None else stop_ps
    edges, time = [], 40.0
    while time < stop:
        period = 250.0 * (1 + creep_ppm * 1e-6 * math.exp(-time / 1e4))
        if time >= off + dco.CODE_EDGE_PS / 2:
            period *= 1 + shift_ppm * 1e-6
        time += period
        edges.append(time * 1e-12)
    return np.array(edges)


def test_settle_figures_of_a_known_run():
    print("a 20 ppm creep with a 10 us time constant, read from 5 to 50 ns after each event")
    off, _ = dco.settle_changes()
    after_start, after_off = dco.settle_figures(settling_edges(), off)
    # the 8-period means centre near 6 and 49 ns after each event
    assert after_start == pytest.approx(20.0 * (math.exp(-0.6) - math.exp(-4.9)), abs=0.3)
    assert after_off == pytest.approx(20.0 * (math.exp(-0.65) - math.exp(-4.95)), abs=0.3)


def test_settle_figures_of_a_settled_ring_are_small():
    off, _ = dco.settle_changes()
    assert max(dco.settle_figures(settling_edges(creep_ppm=0.0), off)) < 0.01


def test_settle_changes_leave_both_events_their_whole_follow():
    off, stop = dco.settle_changes()
    assert dco.RELEASE_PS < off < dco.RELEASE_PS + 1e3 * dco.SETTLE_EARLY_NS
    assert stop >= off + dco.CODE_EDGE_PS + 1e3 * dco.SETTLE_LATE_NS + 300.0
    assert stop < off + 1e3 * (dco.SETTLE_LATE_NS + 1.0)


def test_settle_turns_fine11_and_one_thermometer_line_off_only():
    start, end = dco.FINE_MID, dco.KICK_START
    assert start >> 11 & 1 and not end >> 11 & 1
    assert end & (1 << 11) - 1 == 1 << 10
    assert start & (1 << 10) - 1 == 0 and end & (1 << 10) - 1 == 0


def test_settle_figures_fail_on_a_run_cut_short():
    off, stop = dco.settle_changes()
    with pytest.raises(ValueError):
        dco.settle_figures(settling_edges(stop_ps=stop - 800.0), off)
    with pytest.raises(ValueError):
        dco.settle_figures(settling_edges(stop_ps=4000.0), off)


# Check the kick chain

def chain_edges(kicks, stop_ps=None):
    """Rising fb edges of a 250 ps ring kicked in phase at each change of the kick chain."""
    changes, stop = dco.kick_changes(1e3 * dco.KICK_LEAD_NS)
    stop = stop if stop_ps is None else stop_ps
    middles = {time + dco.CODE_EDGE_PS / 2: kick for (time, _), kick in zip(changes, kicks)}
    edges, time = [], 40.0
    while time < stop:
        following = time + 250.0
        for middle, kick in list(middles.items()):
            if time < middle <= following:
                following += kick
                del middles[middle]
        time = following
        edges.append(time * 1e-12)
    return changes, np.array(edges)


def test_kick_figures_keep_each_kick_with_its_change():
    print("kicks of 0.5, -1.0, (bridge 0.0), -2.0 and 0.3 ps at the five changes")
    changes, edges = chain_edges((0.5, -1.0, 0.0, -2.0, 0.3))
    kicks = dco.kick_figures(edges, changes)
    assert [(low, high) for low, high, _ in kicks] == [(1024, 1023), (1023, 1024), (2047, 2048),
                                                       (2048, 2047)]
    assert [kick for _, _, kick in kicks] == pytest.approx([0.5, -1.0, -2.0, 0.3], abs=0.05)
    changes, edges = chain_edges((-0.2, 3.0, 0.0, 0.1, -0.4))
    values = [kick for _, _, kick in dco.kick_figures(edges, changes)]
    assert dco.worst_kick(values) == pytest.approx(3.0, abs=0.05)


def test_kick_figures_skip_only_the_bridge():
    changes, edges = chain_edges((0.0, 0.0, 1.5, 0.0, 0.0))
    assert dco.worst_kick([kick for _, _, kick in dco.kick_figures(edges, changes)]) < 0.05


def test_kick_chain_bridge_turns_cells_on_only():
    codes = [dco.KICK_START, *dco.KICK_CHAIN]
    before, after = codes[dco.KICK_BRIDGE], codes[dco.KICK_BRIDGE + 1]
    assert before & ~after == 0 and after & ~before
    pairs = set(zip(codes, codes[1:]))
    assert {(1023, 1024), (1024, 1023), (2047, 2048), (2048, 2047)} <= pairs


def test_kick_figures_fail_on_a_run_cut_short():
    changes, edges = chain_edges((0.5, -1.0, 0.0, -2.0, 0.3), stop_ps=15500.0)
    with pytest.raises(ValueError):
        dco.kick_figures(edges, changes)


def test_kick_chain_starts_after_its_lead():
    changes, stop = dco.kick_changes(1e3 * dco.KICK_LEAD_NS)
    assert changes[0] == (1e3 * dco.KICK_LEAD_NS, 1023)
    assert [code for _, code in changes] == list(dco.KICK_CHAIN)
    assert stop == pytest.approx(changes[-1][0] + 3100.0)


def test_kick_chain_gives_every_kick_its_guard_and_fits_and_the_bridge_less():
    changes, _ = dco.kick_changes(5000.0)
    gaps = [b[0] - a[0] for a, b in zip(changes, changes[1:])]
    hold = 1e3 * (dco.KICK_GUARD_NS + dco.KICK_FIT_NS)
    assert gaps[dco.KICK_BRIDGE] == pytest.approx(1e3 * (dco.KICK_BRIDGE_NS + dco.KICK_FIT_NS))
    assert gaps[dco.KICK_BRIDGE] < hold
    assert all(gap == pytest.approx(hold) for k, gap in enumerate(gaps) if k != dco.KICK_BRIDGE)
