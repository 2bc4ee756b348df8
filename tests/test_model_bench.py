"""Model bench ring measures"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import noise  # noqa: E402
import spice  # noqa: E402
from edge_wave import VDD, wave  # noqa: E402

PERIOD = 250e-12


def near(value, rel=1e-9):
    return pytest.approx(value, rel=rel, abs=0)


def settling_edges(count, period=PERIOD, first=80e-12, excess=0.02, decay=0.5):
    """Rising edges of a ring whose period starts excess long and settles by decay a period."""
    periods = period * (1 + excess * decay ** np.arange(count - 1))
    return first + np.concatenate(([0.0], np.cumsum(periods)))


def test_settled_period_of_a_settling_ring():
    print("period of a ring that settles geometrically from 2 % long or 1.5 % short")
    for excess, decay in ((0.02, 0.5), (-0.015, 0.6), (0.01, 0.3)):
        edges = settling_edges(6, excess=excess, decay=decay)
        assert model.settled_period(edges, skip=1) == near(PERIOD)
        assert abs(edges[4] - edges[3] - PERIOD) > 1e-4 * PERIOD
    assert model.settled_period(2 * settling_edges(6), skip=1) == near(2 * PERIOD)
    assert model.settled_period(1e-9 + PERIOD * np.arange(6), skip=1) == near(PERIOD)


def test_settled_period_takes_the_last_period_when_not_geometric():
    print("periods that swing about, and a step that is not a settling")
    swinging = np.cumsum([80e-12, 250e-12, 252e-12, 249e-12, 251e-12])
    assert model.settled_period(swinging, skip=1) == near(251e-12)
    rising = np.cumsum([80e-12, 240e-12, 241e-12, 243e-12, 246e-12])
    assert model.settled_period(rising, skip=1) == near(246e-12)
    edges = np.cumsum([100e-12, 300e-12, 240e-12, 244e-12, 246e-12, 247e-12])
    assert model.settled_period(edges, skip=2) == near(248e-12)
    assert model.settled_period(edges, skip=1) == near(248e-12)
    assert model.settled_period(edges, skip=0) == near(244e-12)


def test_settled_period_refuses_short_or_garbled_edges():
    print("too few edges, edges out of order and a missing edge value")
    edges = settling_edges(8)
    with pytest.raises(ValueError):
        model.settled_period(edges[:4], skip=1)
    with pytest.raises(ValueError):
        model.settled_period(edges[::-1], skip=1)
    garbled = edges.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        model.settled_period(garbled, skip=1)
    with pytest.raises(ValueError):
        model.settled_period(edges, skip=-1)


def test_edge_stops_count_the_rises():
    print("control lines that end a run at the fifth rise of fb at 0.7 V")
    before, after = model.edge_stops("fb", 5, 0.7)
    assert before == ["stop when v(fb) > 0.63"]
    assert after.count("resume") == 8
    assert after.count("stop when v(fb) < 0.07") == 4
    assert after.count("stop when v(fb) > 0.63") == 4
    assert after[:3] == ["delete all", "stop when v(fb) < 0.07", "resume"]
    assert model.edge_stops("fb", 1, 0.7)[1] == []
    with pytest.raises(ValueError):
        model.edge_stops("fb", 0, 0.7)


def test_ring_cap_holds_the_slowest_code():
    print("the run's cap holds five rises of a 550 ps ring that starts 100 ps late")
    edges = settling_edges(20, period=550e-12, first=100e-12)
    kept = edges[edges < model.RING_CAP_PS * 1e-12]
    assert model.settled_period(kept, skip=model.SKIP_PERIODS) == near(550e-12, rel=1e-3)


def band_table(rows):
    """A dco_band table from {band: (period at 0 C, period at 100 C)} at fine 2048."""
    table = {}
    for band, (cold, hot) in rows.items():
        table[(0.0, band)] = [cold - 40, cold, cold + 30]
        table[(100.0, band)] = [hot - 40, hot, hot + 30]
    return table


def test_noise_code_interpolates_between_bands():
    print("ring code for 250 ps from two and from three bands, in either order")
    ends = {0: (200.0, 204.0), 31: (360.0, 372.0)}
    band, fine = model.noise_code(band_table(ends), 25.0)
    assert (band, fine) == (9, 2048)
    three = {**ends, 9: (247.0, 251.0)}
    assert model.noise_code(band_table(three), 25.0) == (9, 2048)
    reordered = {key: three[key] for key in (31, 9, 0)}
    assert model.noise_code(band_table(reordered), 25.0) == (9, 2048)
    assert model.noise_code(band_table(three), 100.0) == (9, 2048)
    late = {**ends, 9: (262.0, 266.0)}
    assert model.noise_code(band_table(late), 25.0)[0] == 7


def test_noise_code_refuses_a_target_outside_the_bands():
    print("bands that do not reach 250 ps, a band at one temperature only, one band")
    with pytest.raises(spice.SimulationError):
        model.noise_code(band_table({0: (260.0, 262.0), 31: (400.0, 410.0)}), 25.0)
    table = band_table({0: (200.0, 204.0)})
    table[(0.0, 31)] = [320.0, 360.0, 390.0]
    with pytest.raises(spice.SimulationError):
        model.noise_code(table, 25.0)


def test_settled_start_puts_mx_and_r2_at_mid_supply():
    print("initial conditions of a ring run at 0.7 V, inside and outside gc_dco")
    assert noise.settled_start(0.7) == ".ic v(mx)=0.35 v(r2)=0.35"
    assert noise.settled_start(0.665, "xdco.") == ".ic v(xdco.mx)=0.3325 v(xdco.r2)=0.3325"


def detector(flip, bias=0.3, sign=1):
    """A pass of an ideal detector that flips at flip ps, placed bias ps off what is measured."""
    calls = []

    def run_pass(centre, span, tag):
        calls.append((round(centre, 6), round(span, 6), tag))
        placed = centre + np.linspace(-span, span, model.SEARCH_CYCLES)
        measured = placed - bias
        decisions = (sign * (measured - flip) > 0).astype(int)
        return measured, decisions, float(np.mean(placed - measured))

    return run_pass, calls


@pytest.mark.parametrize("flip", [-3.52, 0.0, 2.9])
def test_narrowing_search_finds_a_known_flip(flip):
    print(f"two passes about a detector that flips at {flip} ps")
    run_pass, calls = detector(flip)
    found = model.narrowing_search(run_pass, (15.0, 40.0), passes=2)
    assert found == pytest.approx(flip, abs=0.4)
    assert [tag for _, _, tag in calls] == ["pass0", "pass1"]
    assert calls[1][1] < calls[0][1] / 3


def test_narrowing_search_widens_once_then_fails():
    print("a flip beyond the narrow span, and one beyond both spans")
    run_pass, calls = detector(-25.0)
    assert model.narrowing_search(run_pass, (15.0, 40.0), passes=2) == pytest.approx(-25.0,
                                                                                    abs=0.4)
    assert [tag for _, _, tag in calls] == ["pass0", "pass0_1", "pass1", "pass2"]
    run_pass, _ = detector(-60.0)
    with pytest.raises(spice.SimulationError, match="no flip"):
        model.narrowing_search(run_pass, (15.0, 40.0), passes=2)


def test_narrowing_search_refuses_a_swapped_sign():
    print("a detector whose decisions fall as the offset rises")
    run_pass, calls = detector(-3.5, sign=-1)
    with pytest.raises(spice.SimulationError, match="swapped"):
        model.narrowing_search(run_pass, (15.0, 40.0), passes=2)
    assert len(calls) == 1


# ---- carry across an injection

OWN_PS = 1450.0


def injected_wave(offset, carry, residue=0.1, later=6, period=250.0):
    """Ring waves of one window run whose later edges keep carry of the ring's own phase."""
    own = OWN_PS
    free = 200.0 + period * np.arange(5)
    ref = own + offset
    following = own + residue + period * np.arange(1, later + 1) + (1 - carry) * offset
    fb = np.concatenate((free, [own], following))
    mx = np.concatenate((free + 30.0, [ref + 30.0 + residue], following + 30.0))
    time = np.arange(0.0, following[-1] + period, 0.5)
    waves = {"fb": wave(time, fb, fb + period / 2), "mx": wave(time, mx, mx + period / 2),
             "ref_inj": wave(time, [ref], [ref + 1000.0])}
    return {"t": time * 1e-12, **waves}


def test_carry_slope_known_answer():
    print("phases of rings that keep -0.36, 0 and +0.25 of their phase, then 1.1 and -1.2")
    offsets = np.array([-1.5, 1.5])
    for carry in (-0.36, 0.0, 0.25):
        assert model.carry_slope(offsets, 250.3 - carry * offsets) == pytest.approx(carry,
                                                                                    abs=1e-9)
    for carry in (1.1, -1.2):
        with pytest.raises(ValueError, match="does not follow"):
            model.carry_slope(offsets, 250.3 - carry * offsets)


def test_injected_runs_read_a_known_carry():
    print("two window runs either side of the ring's own edge, carry -0.36, residue 0.1 ps")
    results = [model.injected_residue(injected_wave(offset, -0.36), VDD, OWN_PS * 1e-12,
                                      250e-12, 4) for offset in (-1.5, 1.5)]
    residues, offsets, phases = (np.array(column) for column in zip(*results))
    assert residues == pytest.approx([0.1, 0.1], abs=1e-6)
    assert offsets == pytest.approx([-1.5, 1.5], abs=1e-6)
    assert phases[0] == pytest.approx(0.1 + 250.0 * np.arange(1, 5) - 0.54, abs=1e-6)
    carries = [model.carry_slope(offsets, phases[:, k]) for k in range(4)]
    assert carries == pytest.approx([-0.36] * 4, abs=1e-6)


def test_carry_refuses_garbled_input():
    print("mismatched, missing and bunched placements, and a run that ends too soon")
    with pytest.raises(ValueError):
        model.carry_slope([-1.5, 1.5], [250.0])
    with pytest.raises(ValueError):
        model.carry_slope([-1.5, np.nan], [250.0, 251.0])
    with pytest.raises(ValueError, match="span"):
        model.carry_slope([0.1, 0.2], [250.0, 250.1])
    with pytest.raises(spice.SimulationError, match="fb rises after"):
        model.injected_residue(injected_wave(1.5, -0.36, later=2), VDD, OWN_PS * 1e-12,
                               250e-12, 4)


# ---- bang-bang hysteresis from a staircase

def staircase_calls(up, down, centre=0.0):
    """Offsets of a staircase and the calls of a detector that flips at up after a late call
    and at down after an early one."""
    offsets, count = model.staircase(centre)
    calls, last = [], 0
    for offset in offsets:
        last = int(offset > (down if last else up))
        calls.append(last)
    return offsets, calls, count


def test_staircase_runs_up_then_down_after_its_presets():
    print("one preset far below, a sweep up, one preset far above, the same sweep down")
    offsets, count = model.staircase(-3.0, span=0.5, step=0.1, preset=10.0)
    assert count == 11
    assert offsets.size == 2 * count + 2
    assert offsets[0] == pytest.approx(-13.0) and offsets[count + 1] == pytest.approx(7.0)
    assert offsets[1:count + 1] == pytest.approx(np.linspace(-3.5, -2.5, 11))
    assert offsets[count + 2:] == pytest.approx(np.linspace(-2.5, -3.5, 11))
    with pytest.raises(ValueError):
        model.staircase(0.0, span=0.5, step=0.6)


@pytest.mark.parametrize("up, down", [(0.22, -0.18), (-0.18, 0.22), (0.04, 0.04)])
def test_sweep_flips_read_a_known_hysteresis(up, down):
    print(f"a detector that flips at {up} ps going up and {down} ps going down")
    offsets, calls, count = staircase_calls(up, down)
    found_up, found_down = model.sweep_flips(offsets, calls, count)
    assert found_up == pytest.approx(up, abs=0.051)
    assert found_down == pytest.approx(down, abs=0.051)
    assert (found_up - found_down) == pytest.approx(up - down, abs=0.101)


def test_sweep_flips_fail_without_a_flip_or_a_preset():
    print("a flip beyond the sweep, a preset that set nothing, a garbled call")
    offsets, calls, count = staircase_calls(0.8, 0.8)
    with pytest.raises(ValueError, match="up sweep"):
        model.sweep_flips(offsets, calls, count)
    offsets, calls, count = staircase_calls(-0.8, -0.8)
    with pytest.raises(ValueError, match="down sweep|up sweep"):
        model.sweep_flips(offsets, calls, count)
    offsets, calls, count = staircase_calls(0.1, -0.1)
    calls[0] = 1
    with pytest.raises(ValueError, match="preset"):
        model.sweep_flips(offsets, calls, count)
    calls[0], calls[3] = 0, 2
    with pytest.raises(ValueError):
        model.sweep_flips(offsets, calls, count)
    with pytest.raises(ValueError):
        model.sweep_flips(offsets[:-1], calls[:-1], count)


# ---- the other temperature ends

def ends_at(cold, hot):
    return {0.0: {key: cold for key in model.END_KEYS}, 100.0: {key: hot for key in model.END_KEYS}}


def test_temperature_slopes_are_per_degree_between_the_ends():
    print("each quantity 40 ps at 0 C and 42 ps at 100 C, then the ends swapped")
    slopes = model.temperature_slopes(ends_at(40.0, 42.0))
    assert set(slopes) == {"div_delay_tc", "ref_path_tc", "bbpd_offset_tc", "apd_offset_tc"}
    assert all(value == pytest.approx(0.02) for value in slopes.values())
    assert all(value == pytest.approx(-0.02)
               for value in model.temperature_slopes(ends_at(42.0, 40.0)).values())


def test_temperature_slopes_fail_without_both_ends():
    print("one end missing, then a value that is not finite")
    ends = ends_at(40.0, 42.0)
    del ends[100.0]
    with pytest.raises(spice.SimulationError, match="need"):
        model.temperature_slopes(ends)
    ends = ends_at(40.0, 42.0)
    ends[0.0]["ref_path_ps"] = float("nan")
    with pytest.raises(spice.SimulationError, match="ref_path_ps"):
        model.temperature_slopes(ends)


# ---- carry kicks

def test_kick_windows_leave_each_change_a_guard():
    print("the change back follows the change up by the guard and one fit")
    up, back = model.kick_times()
    assert up >= model.KICK_SETTLE_PS + model.KICK_FIT_PS
    assert back - up == pytest.approx(model.KICK_GUARD_PS + model.KICK_FIT_PS)


def test_kick_deck_switches_the_carry_bits_only(monkeypatch):
    print("fine 2047 to 2048 and back: all twelve bits change twice, in opposite directions")
    monkeypatch.setattr(spice, "header", lambda *a, **k: "* header")
    monkeypatch.setattr(noise, "dco_ports", lambda: ["vdd", "vss", "fb", "ck"])
    monkeypatch.setattr(noise, "ring_loads", lambda env, ports: "* loads")
    env = {"vdd": 0.7, "cwire": 1.5e-16, "cspread": 1.0}
    name, deck = model.kick_deck(env, 8, 2047, 2048, model.kick_times())
    assert name == "kick_2047_2048"
    sources = [line for line in deck.splitlines() if line.startswith("vfine")]
    assert len(sources) == 12
    for bit, line in enumerate(sources):
        levels = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()[1::2]]
        start = 0.7 if 2047 >> bit & 1 else 0.0
        assert levels[0] == pytest.approx(start)
        assert len(levels) == 5
        assert levels[2] == pytest.approx(0.7 - start) and levels[4] == pytest.approx(start)
    name, deck = model.kick_deck(env, 8, 1023, 1024, model.kick_times(), temp=100.0)
    assert name == "kick_1023_1024_t100"
    assert ".temp 100" in deck
    assert sum(1 for line in deck.splitlines() if line.startswith("vfine") and "pwl" in line) == 12


def square_wave(rises, vdd=0.7):
    """fb as a wave: a 2 ps ramp up at each rise and down half a period later."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - 1e-12, 0.0), (rise + 1e-12, vdd), (rise + 124e-12, vdd),
                   (rise + 126e-12, 0.0)]
    t, v = (np.array(column) for column in zip(*points))
    return {"t": t, "fb": v}


def test_carry_kick_reads_a_known_phase_step(monkeypatch):
    print("a ring that jumps 5 ps late at the change up and 3 ps early at the change back")
    up, back = model.kick_times()
    rises = []
    edge = 100e-12
    while edge < (back + model.KICK_GUARD_PS + model.KICK_FIT_PS + 50) * 1e-12:
        rises.append(edge)
        edge += 250e-12
    rises = np.array(rises)
    rises = (rises + 5e-12 * (rises > (up + 30) * 1e-12)
             - 8e-12 * (rises > (back + 30) * 1e-12))
    monkeypatch.setattr(model, "kick_deck", lambda *args: ("kick", "deck"))
    monkeypatch.setattr(noise, "run_wave", lambda name, deck, names: square_wave(rises))
    kicks = model.carry_kick({"vdd": 0.7}, 8, 2047, 2048)
    assert kicks[0] == pytest.approx(5.0, abs=0.05)
    assert kicks[1] == pytest.approx(-8.0, abs=0.05)
    monkeypatch.setattr(noise, "run_wave", lambda name, deck, names: square_wave(rises[:12]))
    with pytest.raises(spice.SimulationError, match="kick"):
        model.carry_kick({"vdd": 0.7}, 8, 2047, 2048)


def detector_wave(offsets_ps, levels, vdd=0.7):
    """ref_dly, fb_div and bb_early of a bang-bang run on a 0.5 ps grid: fb_div placed offsets_ps
    ahead of ref_dly in each cycle, and bb_early at the given level from ref_dly's rise on."""
    t = np.arange(0.0, model.FIRST_EDGE_PS + (len(offsets_ps) + 0.5) * model.CYCLE_PS, 0.5)
    ref, fb, bb = (np.zeros_like(t) for _ in range(3))
    for cycle, (offset, level) in enumerate(zip(offsets_ps, levels)):
        edge = model.FIRST_EDGE_PS + cycle * model.CYCLE_PS + 100.0
        ref[(t >= edge) & (t < edge + 400.0)] = vdd
        fb[(t >= edge - offset) & (t < edge - offset + 300.0)] = vdd
        bb[t >= edge + 5.0] = level
    return {"t": t * 1e-12, "ref_dly": ref, "fb_div": fb, "bb_early": bb}


def test_bbpd_run_calls_part_way_levels_at_mid_supply(monkeypatch):
    print("levels 0, 0.7, 0.30 and 0.45 V at the read: the last two are counted as part way")
    offsets = [-2.0, 2.0, 0.5, 1.0]
    levels = [0.0, 0.7, 0.30, 0.45]
    monkeypatch.setattr(spice, "header", lambda *a, **k: "* header")
    monkeypatch.setattr(noise, "run_wave",
                        lambda name, deck, names: detector_wave(offsets, levels))
    env = {"vdd": 0.7, "cwire": 1.5e-16, "cspread": 1.0}
    measured, calls, unclear = model.bbpd_run(env, offsets, 50.0, "case", read_ps=900.0,
                                              strict=False)
    assert list(calls) == [0, 1, 0, 1]
    assert unclear == 2
    assert measured == pytest.approx(offsets, abs=0.01)
    with pytest.raises(spice.SimulationError, match="no clear decision"):
        model.bbpd_run(env, offsets, 50.0, "case", read_ps=900.0)
