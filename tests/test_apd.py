"""Tests of the apd bench measurements"""

import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import apd  # noqa: E402
import spice  # noqa: E402

VDD = 0.7
PS = 1e-12


def wave(time_s, edges, high=False, ramp_ps=10.0):
    """Logic wave whose mid-supply crossings fall on the given (time in s, rising) edges."""
    points = [(time_s[0], VDD if high else 0.0)]
    ramp = ramp_ps * PS
    for edge, rising in sorted(edges):
        start, end = (0.0, VDD) if rising else (VDD, 0.0)
        points += [(edge - ramp / 2, start), (edge + ramp / 2, end)]
    corners, levels = zip(*points)
    return np.interp(time_s, corners, levels)


# Check the stimulus and ring timing

def test_step_points_centre_each_edge():
    points = apd.step_points(VDD, [100 * PS, 300 * PS], start_high=True)
    ramp = apd.SOURCE_RAMP_PS * PS
    assert points[0] == (0.0, VDD)
    assert points[1] == pytest.approx((100 * PS - ramp / 2, VDD))
    assert points[2] == pytest.approx((100 * PS + ramp / 2, 0.0))
    assert points[4] == pytest.approx((300 * PS + ramp / 2, VDD))


def test_step_points_raise_on_crowded_edges():
    with pytest.raises(spice.SimulationError):
        apd.step_points(VDD, [100 * PS, 110 * PS])


def test_step_points_start_after_edges_already_made():
    points = apd.step_points(VDD, [200 * PS, -100 * PS])
    ramp = apd.SOURCE_RAMP_PS * PS
    assert points[0] == (0.0, VDD)
    assert points[1] == pytest.approx((200 * PS - ramp / 2, VDD))
    assert points[2] == pytest.approx((200 * PS + ramp / 2, 0.0))
    assert len(points) == 3


def test_step_points_raise_on_edge_across_the_start():
    with pytest.raises(spice.SimulationError):
        apd.step_points(VDD, [5 * PS, 200 * PS])


def test_period_from_every_edge_after_the_first():
    rises = [90 * PS] + [200 * PS + 250 * PS * k for k in range(4)]
    falls = [260 * PS + 250 * PS * k for k in range(4)]
    assert apd.period_of(rises, falls, skip=1, least=1) == pytest.approx(250 * PS)
    assert apd.period_of(falls, rises, skip=1, least=1) == pytest.approx(250 * PS)


def test_period_raises_on_too_few_edges():
    with pytest.raises(spice.SimulationError):
        apd.period_of([0.0, 250 * PS], [125 * PS], skip=1, least=1)
    with pytest.raises(spice.SimulationError):
        apd.period_of([0.0, 250 * PS, math.nan], [125 * PS, 375 * PS], skip=0, least=1)


def test_snapshot_point_restarts_lead_periods_before_the_last_usable_rise():
    times = np.arange(0.0, 2001.0, 1.0) * PS
    rises = [1000 * PS, 1250 * PS, 1500 * PS, 1750 * PS, 2100 * PS]
    index, nth = apd.snapshot_point(times, rises, 250 * PS, 900 * PS, lead=0.8)
    assert times[index] == pytest.approx(1550 * PS)
    assert nth == pytest.approx(200 * PS)


def test_snapshot_point_raises_without_a_late_rise():
    times = np.arange(0.0, 1001.0, 1.0) * PS
    with pytest.raises(spice.SimulationError):
        apd.snapshot_point(times, [500 * PS, 750 * PS], 250 * PS, 900 * PS)


def test_band_code_on_the_line_through_two_bands():
    periods = [200 * PS, 290 * PS]
    assert apd.band_code(periods, 252.5 * PS, probes=(0, 12)) == 7
    assert apd.band_code(periods, 320 * PS, probes=(0, 12)) == 16
    assert apd.band_code(periods, 100 * PS, probes=(0, 12)) == 0
    assert apd.band_code(periods, 600 * PS, probes=(0, 12)) == apd.BANDS - 1


@pytest.mark.parametrize("periods", [[290 * PS, 200 * PS], [200 * PS, math.nan]])
def test_band_code_raises_on_garbled_periods(periods):
    with pytest.raises(spice.SimulationError):
        apd.band_code(periods, 250 * PS, probes=(0, 12))


def test_fine_line_in_either_order():
    points = [(2048, 240.0), (3072, 260.0)]
    assert apd.fine_line(points, 250.0) == 2560
    assert apd.fine_line(points[::-1], 250.0) == 2560
    assert apd.fine_line([(1024, 230.0), (2048, 240.0)], 250.0) == 3072


@pytest.mark.parametrize("points", [[(2048, 260.0), (3072, 240.0)], [(2048, 240.0), (2048, 260.0)],
                                    [(2048, math.nan), (3072, 260.0)]])
def test_fine_line_raises_on_garbled_points(points):
    with pytest.raises(spice.SimulationError):
        apd.fine_line(points, 250.0)


# Check the snapshot

def raw_file(path, names, rows, points=None, flags="real"):
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data)
    return path


def test_read_raw_gives_last_point(tmp_path):
    names = ["time", "v(fb)", "v(xapd.hold)"]
    path = raw_file(tmp_path / "a.raw", names, [(0.0, 0.1, 0.2), (1e-9, 0.6, 0.0)])
    read_names, table = apd.read_raw(path)
    assert read_names == names
    assert table.shape == (2, 3)
    assert list(table[-1]) == [1e-9, 0.6, 0.0]


@pytest.mark.parametrize("kind", ["points", "flags", "text", "names"])
def test_read_raw_raises_on_garbled_file(tmp_path, kind):
    names = ["time", "v(fb)"]
    rows = [(0.0, 0.1), (1e-9, 0.6)]
    path = tmp_path / "a.raw"
    if kind == "points":
        raw_file(path, names, rows, points=3)
    elif kind == "flags":
        raw_file(path, names, rows, flags="complex")
    elif kind == "text":
        path.write_text("Title: test\nValues:\n0 0.0\n")
    else:
        raw_file(path, names, rows)
        path.write_bytes(path.read_bytes().replace(b"\t1\tv(fb)\tvoltage\n", b""))
    with pytest.raises(spice.SimulationError):
        apd.read_raw(path)


def test_snapshot_keeps_nodes_and_applies_override():
    names = ["time", "v(fb)", "xapd.hold", "i(vsup)", "vsup#branch", "v(early)"]
    lines = apd.snapshot_lines(names, [1e-9, 0.6, 0.0, -1e-3, 1e-3, 0.0],
                               override={"xapd.hold": VDD})
    assert lines.splitlines() == [".ic v(fb)=0.6", ".ic v(xapd.hold)=0.7", ".ic v(early)=0"]


def test_snapshot_raises_without_nodes():
    with pytest.raises(spice.SimulationError):
        apd.snapshot_lines(["time", "i(vsup)"], [0.0, 1e-3])


# Check the figures of one short run

NTH = 500 * PS
PERIOD = 250 * PS


def short_columns(e_ps=1.5, winner="ref", early_from=0.0, cmp_lag_ps=(8.0, 8.5), drop=None,
                  end_ps=700.0):
    """Waves of one run with fb at NTH and ref_inj e_ps earlier; the set line of winner rises.

    The winner's latch node falls by 10 mV a picosecond from the mean of the two cmp edges.
    """
    time_s = np.linspace(0.0, end_ps * PS, int(end_ps * 10) + 1)
    ref_inj = NTH - e_ps * PS
    cmp_ref = ref_inj + cmp_lag_ps[0] * PS
    cmp_fb = NTH + cmp_lag_ps[1] * PS
    later = max(cmp_ref, cmp_fb)
    waves = {
        "fb": wave(time_s, [(NTH - 125 * PS, False), (NTH, True)], high=True),
        "ref_inj": wave(time_s, [(ref_inj, True)]),
        "cmp_ref": wave(time_s, [(cmp_ref, False)], high=True, ramp_ps=10.0),
        "cmp_fb": wave(time_s, [(cmp_fb, False)], high=True, ramp_ps=20.0),
        "xapd.setr": wave(time_s, [(later + 30 * PS, True)] if winner == "ref" else []),
        "xapd.setf": wave(time_s, [(later + 30 * PS, True)] if winner == "fb" else []),
        "apw": wave(time_s, [(NTH - 160 * PS, True), (NTH + 90 * PS, False)]),
        "selb": wave(time_s, [(NTH - 75 * PS, False), (NTH + 94 * PS, True)], high=True),
    }
    falling = np.clip(VDD - 0.01 * (time_s - (cmp_ref + cmp_fb) / 2) / PS, 0.0, VDD)
    waves["xapd.outr"] = falling if winner == "ref" else np.full(time_s.size, VDD)
    waves["xapd.outf"] = falling if winner == "fb" else np.full(time_s.size, VDD)
    final = {"ref": VDD, "fb": 0.0, None: VDD / 2}[winner]
    if final != early_from:
        waves["early"] = wave(time_s, [(later + 50 * PS, final > early_from)], high=early_from > 0)
    else:
        waves["early"] = np.full(time_s.size, final)
    columns = []
    for name in apd.WAVES:
        if name != drop:
            columns += [time_s, waves[name]]
    return columns


def test_short_figures_known_run():
    out = apd.short_figures(short_columns(), VDD, NTH, PERIOD)
    assert out["e_ps"] == pytest.approx(1.5, abs=1e-3)
    assert out["decision"] == 1
    assert out["cmp_ref_fall_ps"] == pytest.approx(6.0, abs=0.01)
    assert out["cmp_fb_fall_ps"] == pytest.approx(12.0, abs=0.01)
    assert out["set_ps"] == pytest.approx(30.0, abs=0.01)
    assert out["early_ps"] == pytest.approx(50.0, abs=0.01)
    assert out["apw_rise_ps"] == pytest.approx(-160.0, abs=0.01)
    assert out["apw_fall_ps"] == pytest.approx(90.0, abs=0.01)
    assert out["open_ps"] == pytest.approx(-75.0, abs=0.01)
    assert out["close_ps"] == pytest.approx(94.0, abs=0.01)
    assert out["levels"] == pytest.approx(0.01 * np.asarray(apd.DELAYS_PS), abs=1e-4)


def test_short_figures_read_the_injected_rise():
    # the test waves ramp over 10 ps, so 20 to 80 % takes 6 ps
    out = apd.short_figures(short_columns(), VDD, NTH, PERIOD)
    assert out["ref_inj_rise_ps"] == pytest.approx(6.0, abs=0.01)


def test_short_figures_fb_first_reads_zero():
    out = apd.short_figures(short_columns(e_ps=-2.0, winner="fb", early_from=VDD), VDD, NTH, PERIOD)
    assert out["e_ps"] == pytest.approx(-2.0, abs=1e-3)
    assert out["decision"] == 0
    assert out["early_ps"] == pytest.approx(50.0, abs=0.01)
    assert out["levels"] == pytest.approx(-0.01 * np.asarray(apd.DELAYS_PS), abs=1e-4)
    same = apd.short_figures(short_columns(e_ps=-2.0, winner="fb"), VDD, NTH, PERIOD)
    assert same["decision"] == 0 and same["early_ps"] is None


def test_short_figures_unsettled_decision_is_none():
    assert apd.short_figures(short_columns(winner=None), VDD, NTH, PERIOD)["decision"] is None


def test_short_figures_raise_on_missing_wave_or_edge():
    with pytest.raises(spice.SimulationError):
        apd.short_figures(short_columns(drop="cmp_fb"), VDD, NTH, PERIOD)
    columns = short_columns()
    columns[apd.WAVES.index("cmp_fb") * 2 + 1] = np.full(columns[0].size, VDD)
    with pytest.raises(spice.SimulationError):
        apd.short_figures(columns, VDD, NTH, PERIOD)


def test_short_figures_raise_when_the_run_ends_before_the_last_delay():
    with pytest.raises(spice.SimulationError):
        apd.short_figures(short_columns(end_ps=540.0), VDD, NTH, PERIOD)


# Check the offset search

def run_search(decide, span=3.0, resolution=0.05, rounds=14):
    finder = apd.Search(span, resolution, rounds)
    target = finder.take()
    while target is not None:
        finder.record(target, decide(target))
        target = finder.take()
    return finder, finder.result()


@pytest.mark.parametrize("flip", [0.37, -1.234, 2.9, -0.01])
def test_search_finds_a_clean_flip_and_its_sign(flip):
    finder, (found, band, disorder) = run_search(lambda e: int(e > flip))
    assert found == pytest.approx(flip, abs=0.025)
    assert band == 0.0 and disorder == 0
    assert len(finder.points) <= 8


@pytest.mark.parametrize("flip", [2.99, -2.98])
def test_search_runs_the_span_end_it_closes_on(flip):
    finder, (found, _, _) = run_search(lambda e: int(e > flip))
    assert found == pytest.approx(flip, abs=0.025)
    assert math.copysign(3.0, flip) in [e for e, _ in finder.points]


def test_search_measures_a_dead_band_about_its_centre():
    def decide(e):
        return None if 0.2 < e < 0.6 else int(e >= 0.6)
    _, (found, band, disorder) = run_search(decide)
    assert found == pytest.approx(0.4, abs=0.03)
    assert band == pytest.approx(0.4, abs=0.05)
    assert disorder == 0


def test_search_counts_decisions_out_of_order():
    finder = apd.Search(3.0, 0.05, 14)
    for e, decision in [(-3.0, 0), (3.0, 1), (0.0, 0), (-0.02, 1), (-0.06, 0), (0.03, 1)]:
        finder.record(e, decision)
    assert finder.band() == (-0.02, 0.0)
    assert finder.next_point() is None
    flip, band, disorder = finder.result()
    assert flip == pytest.approx(-0.0125)
    assert band == pytest.approx(0.055)
    assert disorder == 1


@pytest.mark.parametrize("decide", [lambda e: 1, lambda e: 0, lambda e: None])
def test_search_raises_when_span_does_not_hold_the_flip(decide):
    with pytest.raises(spice.SimulationError):
        run_search(decide)


@pytest.mark.parametrize("ends", [(1, 1), (0, 0), (1, 0), (None, 1)])
def test_search_raises_on_ends_that_do_not_flip(ends):
    finder = apd.Search(3.0, 0.05, 14)
    finder.record(-3.0, ends[0])
    finder.record(3.0, ends[1])
    with pytest.raises(spice.SimulationError):
        finder.next_point()


def test_search_raises_when_rounds_run_out():
    with pytest.raises(spice.SimulationError):
        run_search(lambda e: int(e > 0.3), rounds=4)


def test_search_refuses_garbled_decision():
    finder = apd.Search()
    with pytest.raises(spice.SimulationError):
        finder.record(0.0, 2)
    with pytest.raises(spice.SimulationError):
        finder.record(math.nan, 1)


# Check the kickback figure

def kick_runs(shift_ps):
    base = {"cmp_ref": 500 * PS, "cmp_fb": 510 * PS}
    runs = {f"{state}_{sign}": dict(base) for state in ("armed", "idle") for sign in ("plus", "minus")}
    for key, name, value in shift_ps:
        runs[key][name] += value * PS
    return runs


@pytest.mark.parametrize("shift", [
    [("armed_plus", "cmp_ref", 0.04), ("idle_minus", "cmp_fb", -0.07)],
    [("armed_minus", "cmp_fb", 0.07), ("idle_plus", "cmp_ref", 0.04)],
])
def test_kickback_picks_the_largest_shift_in_either_order(shift):
    assert apd.kick_figures(kick_runs(shift)) == pytest.approx(0.07, abs=1e-6)


def test_kickback_raises_on_missing_run():
    runs = kick_runs([])
    del runs["idle_plus"]
    with pytest.raises(spice.SimulationError):
        apd.kick_figures(runs)


# Check the aimed search

def latch(flip, drift=0.0, band=None):
    """Decision and latch difference of a detector that flips at flip.

    The difference grows by e every 3 ps from a zero that starts drift ps from the flip and
    closes on it, and it saturates at 0.35 V. Inside band the decision is not clean.
    """
    def run(e):
        levels = []
        for delay in apd.DELAYS_PS:
            zero = flip + drift * math.exp(-delay / 6.0)
            levels.append(0.35 * math.tanh(0.01 * math.exp(delay / 3.0) * (e - zero) / 0.35))
        if band and band[0] < e < band[1]:
            return None, levels
        return int(e > flip), levels
    return run


def run_aimed(detector, guess=0.0, gains=None, rounds=apd.ROUNDS):
    finder = apd.FlipSearch(guess=guess, gains=gains, rounds=rounds)
    target = finder.take()
    while target is not None:
        finder.record(target, *detector(target))
        target = finder.take()
    return finder, finder.result()


@pytest.mark.parametrize("flip, runs", [(-0.141, 4), (0.37, 4), (0.02, 4), (-1.234, 6), (2.9, 8)])
def test_aimed_search_finds_the_flip_without_a_gain(flip, runs):
    finder, (found, band, disorder) = run_aimed(latch(flip))
    assert found == pytest.approx(flip, abs=0.025)
    assert band == 0.0 and disorder == 0
    assert len(finder.points) <= runs


@pytest.mark.parametrize("flip, drift",
                         [(-0.93, 0.03), (0.41, -0.03), (-0.25, 0.02), (0.13, -0.02)])
def test_aimed_search_from_the_nominal_flip_and_gain(flip, drift):
    nominal, (nominal_flip, _, _) = run_aimed(latch(-0.14))
    finder, (found, band, disorder) = run_aimed(latch(flip, drift), nominal_flip, nominal.slopes())
    assert found == pytest.approx(flip, abs=0.025)
    assert band == 0.0 and disorder == 0
    assert len(finder.points) <= 4


def test_aimed_search_closes_a_bracket_on_each_side():
    finder, (found, _, _) = run_aimed(latch(0.3))
    zeros = [e for e, d in finder.points if d == 0]
    ones = [e for e, d in finder.points if d == 1]
    assert max(zeros) < 0.3 < min(ones)
    assert min(ones) - max(zeros) <= apd.RESOLUTION_PS


def test_aimed_search_falls_back_when_the_difference_misleads():
    # The difference crosses zero 0.2 ps from the decision at every delay
    def detector(e):
        decision, _ = latch(0.5)(e)
        return decision, latch(0.3)(e)[1]
    finder, (found, _, _) = run_aimed(detector)
    assert found == pytest.approx(0.5, abs=0.025)
    assert len(finder.points) <= apd.ROUNDS


def test_aimed_search_measures_a_dead_band():
    _, (found, band, disorder) = run_aimed(latch(0.4, band=(0.2, 0.6)))
    assert found == pytest.approx(0.4, abs=0.03)
    assert band == pytest.approx(0.4, abs=0.05)
    assert disorder == 0


@pytest.mark.parametrize("flip", [2.99, -2.98])
def test_aimed_search_runs_the_span_end_it_closes_on(flip):
    finder, (found, _, _) = run_aimed(latch(flip))
    assert found == pytest.approx(flip, abs=0.025)
    assert math.copysign(3.0, flip) in [e for e, _ in finder.points]


@pytest.mark.parametrize("flip", [3.5, -3.5])
def test_aimed_search_raises_when_the_span_does_not_hold_the_flip(flip):
    with pytest.raises(spice.SimulationError):
        run_aimed(latch(flip))


def test_aimed_search_raises_when_rounds_run_out():
    with pytest.raises(spice.SimulationError):
        run_aimed(latch(1.234), rounds=3)


def test_slopes_give_the_gain_near_the_flip():
    finder = apd.FlipSearch()
    for e in (-0.01, 0.012):
        finder.record(e, *latch(0.0)(e))
    gains = finder.slopes()
    k = apd.DELAYS_PS.index(12)
    assert gains[k] == pytest.approx(0.01 * math.exp(4.0), rel=0.02)
    assert len(gains) < len(apd.DELAYS_PS)


@pytest.mark.parametrize("levels", [[0.0] * 3, [math.nan] * len(apd.DELAYS_PS)])
def test_aimed_search_refuses_garbled_levels(levels):
    finder = apd.FlipSearch()
    with pytest.raises(spice.SimulationError):
        finder.record(0.0, 1, levels)


# Check the runs from the armed snapshot

def armed_setup(origin_ps, made):
    env = {"vdd": VDD, "cwire": 1.5e-16, "cspread": 1.0}
    setup = apd.Setup(env, (8, 2000), PERIOD, NTH, 30 * PS, (["time", "v(fb)"], [0.0, 0.1]))
    setup.ref_delay = 60 * PS
    setup.armed = (["time", "v(fb)", "v(xapd.tail)"], [origin_ps * PS, 0.2, 0.01],
                   origin_ps * PS, made)
    return setup


def pwl_of(text, source):
    line = next(l for l in text.splitlines() if l.startswith(source + " "))
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(values[::2], values[1::2]))


def test_armed_run_starts_after_the_edges_that_the_snapshot_made(monkeypatch):
    monkeypatch.setattr(apd.spice, "header", lambda: "")
    setup = armed_setup(415.0, {"ref": 0, "selb": 1, "apw": 1})
    text = apd.short_deck(setup, "run", 0.5, from_armed=True)
    assert ".ic v(fb)=0.2" in text and ".ic v(xapd.tail)=0.01" in text
    selb, apw, ref = pwl_of(text, "Vselb"), pwl_of(text, "Vapw"), pwl_of(text, "Vref")
    assert selb[0] == (0.0, 0.0) and selb[-1][1] == VDD
    assert apw[0] == (0.0, VDD) and apw[-1][1] == 0.0
    ramp = apd.SOURCE_RAMP_PS * PS
    assert ref[1][0] == pytest.approx(NTH - 0.5 * PS - 60 * PS - ramp / 2 - 415 * PS)
    stop = float(next(l for l in text.splitlines() if l.startswith("tran ")).split()[2])
    assert stop == pytest.approx(NTH + apd.STOP_AFTER * PERIOD - 415 * PS)


@pytest.mark.parametrize("origin_ps, made", [(415.0, {"ref": 0, "selb": 0, "apw": 1}),
                                             (440.0, {"ref": 0, "selb": 1, "apw": 1})])
def test_armed_run_raises_when_the_edges_do_not_follow_on(monkeypatch, origin_ps, made):
    monkeypatch.setattr(apd.spice, "header", lambda: "")
    with pytest.raises(spice.SimulationError):
        apd.short_deck(armed_setup(origin_ps, made), "run", 0.5, from_armed=True)


# Check the code search on a ring model

def ring(settled_ps, creep=0.03):
    """free_run stand-in: fb edges of a ring whose period starts creep long and settles."""
    def free_run(env, code, stop, name, snapshot=False):
        period = settled_ps(*code) * PS
        edges, t = [], 100 * PS
        while t < stop:
            edges.append(t)
            t += period * (1 + creep * math.exp(-t / (500 * PS))) / 2
        return np.array(edges[::2]), np.array(edges[1::2]), 30 * PS
    return free_run


def ring_period(band, fine):
    return 200.0 + 6.0 * band + 0.02 * fine - 1.2e-6 * fine ** 2


@pytest.mark.parametrize("creep", [0.03, -0.01, 0.0])
def test_find_code_lands_near_4_ghz_through_the_start_up(monkeypatch, tmp_path, creep):
    monkeypatch.setenv("GC_RUN_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(apd, "free_run", ring(ring_period, creep))
    band, fine = apd.find_code({})
    assert band == 2
    assert ring_period(band, fine) == pytest.approx(250.0, rel=0.002)


def test_find_code_moves_band_when_fine_cannot_reach(monkeypatch, tmp_path):
    # Bands far apart at mid fine put 4 GHz past the fine range of the band on the line
    def period(band, fine):
        return ring_period(band, fine) + (40.0 if band >= 4 else 0.0) + 2.0 * band
    monkeypatch.setenv("GC_RUN_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(apd, "free_run", ring(period))
    band, fine = apd.find_code({})
    assert 0 <= fine <= apd.FINE_TOP
    assert period(band, fine) == pytest.approx(250.0, rel=0.005)


def test_find_code_raises_on_a_fine_code_that_does_not_slow_the_ring(monkeypatch, tmp_path):
    monkeypatch.setenv("GC_RUN_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(apd, "free_run", ring(lambda band, fine: 230.0 + 2.0 * band - 0.001 * fine))
    with pytest.raises(spice.SimulationError):
        apd.find_code({})


# Check the rise times

def test_rise_at_of_known_ramps():
    time_s = np.linspace(0.0, 400 * PS, 4001)
    value = wave(time_s, [(100 * PS, True), (200 * PS, False), (300 * PS, True)], ramp_ps=20.0)
    assert apd.rise_at(time_s, value, VDD, 100 * PS) == pytest.approx(12.0, abs=0.01)
    slow = wave(time_s, [(300 * PS, True)], ramp_ps=40.0)
    assert apd.rise_at(time_s, slow, VDD, 300 * PS) == pytest.approx(24.0, abs=0.01)


def test_rise_at_raises_on_a_cut_or_missing_edge():
    time_s = np.linspace(0.0, 100 * PS, 1001)
    cut = wave(time_s, [(98 * PS, True)], ramp_ps=20.0)
    with pytest.raises(spice.SimulationError):
        apd.rise_at(time_s, cut, VDD, 98 * PS)
    with pytest.raises(spice.SimulationError):
        apd.rise_at(time_s, np.zeros(time_s.size), VDD, 50 * PS)


def test_free_rise_takes_the_mean_after_the_start():
    time_s = np.linspace(0.0, 1000 * PS, 10001)
    edges = [(100 * PS, True), (200 * PS, False), (400 * PS, True), (500 * PS, False),
             (700 * PS, True), (800 * PS, False)]
    value = wave(time_s, edges, ramp_ps=20.0)
    assert apd.free_rise_ps(time_s, value, VDD, 300 * PS) == pytest.approx(12.0, abs=0.01)
    late = wave(time_s, edges[:2], ramp_ps=50.0) + wave(time_s, edges[2:], ramp_ps=20.0)
    assert apd.free_rise_ps(time_s, late, VDD, 0.0) == pytest.approx((30.0 + 2 * 12.0) / 3, abs=0.02)


def test_free_rise_raises_without_a_rise_after_the_start():
    time_s = np.linspace(0.0, 500 * PS, 5001)
    value = wave(time_s, [(100 * PS, True)], ramp_ps=20.0)
    with pytest.raises(spice.SimulationError):
        apd.free_rise_ps(time_s, value, VDD, 200 * PS)


@pytest.mark.parametrize("ref, fb, gap", [(22.0, 20.0, 10.0), (20.0, 22.0, -100 * 2 / 22)])
def test_rise_mismatch_in_both_orders(ref, fb, gap):
    assert apd.rise_mismatch_pct(ref, fb) == pytest.approx(gap)


@pytest.mark.parametrize("ref, fb", [(0.0, 20.0), (20.0, -1.0), (math.nan, 20.0), (20.0, math.inf)])
def test_rise_mismatch_raises_on_unusable_rises(ref, fb):
    with pytest.raises(spice.SimulationError):
        apd.rise_mismatch_pct(ref, fb)
