"""Tests of the dco bench's stepped runs and band search"""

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


def stepped_edges(holds, stop):
    """Rising edges of a ring whose period is set by (start, period) holds, all in seconds."""
    edges, time, index = [], 0.0, 0
    while time < stop:
        while index + 1 < len(holds) and time >= holds[index + 1][0]:
            index += 1
        edges.append(time)
        time += holds[index][1]
    return np.array(edges)


# Check the held periods

def test_held_periods_of_known_steps():
    holds = [(0.0, 400e-12), (2e-9, 250e-12), (3e-9, 160e-12)]
    edges = stepped_edges(holds, 4e-9)
    windows = [(0.06e-9, 2e-9), (2.06e-9, 3e-9), (3.06e-9, 4e-9)]
    periods = dco.held_periods(edges, windows)
    assert periods == pytest.approx([400e-12, 250e-12, 160e-12], rel=1e-9)


def test_held_periods_take_the_last_periods_of_a_window():
    edges = np.array([0.0, 1.0, 2.1, 3.3, 4.6, 6.0]) * 1e-9
    assert dco.held_periods(edges, [(0.0, 5e-9)])[0] == pytest.approx(1.3e-9, rel=1e-9)
    assert dco.held_periods(edges, [(0.0, 5e-9)], count=2)[0] == pytest.approx(1.25e-9, rel=1e-9)
    assert dco.held_periods(edges, [(1.5e-9, 6.5e-9)])[0] == pytest.approx(1.4e-9, rel=1e-9)


def test_held_periods_give_none_for_a_short_hold():
    edges = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    assert dco.held_periods(edges, [(0.5e-9, 1.5e-9), (1.5e-9, 3.5e-9)]) == [
        None, pytest.approx(1e-9, rel=1e-9)]
    assert dco.held_periods(edges, [(0.5e-9, 2.5e-9)], count=2) == [None]


def test_held_periods_fail_on_garbled_input():
    edges = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    with pytest.raises(ValueError):
        dco.held_periods(edges[::-1], [(0.0, 3e-9)])
    garbled = edges.copy()
    garbled[1] = math.nan
    with pytest.raises(ValueError):
        dco.held_periods(garbled, [(0.0, 3e-9)])
    with pytest.raises(ValueError):
        dco.held_periods(edges, [(3e-9, 1e-9)])
    with pytest.raises(ValueError):
        dco.held_periods(edges, [(0.0, math.nan)])
    with pytest.raises(ValueError):
        dco.held_periods(edges, [(0.0, 3e-9)], count=0)


# Check the stepped code sources

def driver_input(text, name, time):
    """Logic level of one code bit at a time in seconds, from its source line: a driver input,
    the gate of a held driver's output stage (the complement) or the pin itself."""
    line = next(row for row in text.splitlines() if row.startswith(f"v{name} "))
    node, source = line.split(None, 3)[1::2]
    if node.endswith("_gate"):
        return VDD - float(source)
    if not source.startswith("pwl("):
        return float(source)
    numbers = [float(value.rstrip("p")) for value in source[4:-1].split()]
    times, values = np.array(numbers[0::2]) * 1e-12, np.array(numbers[1::2])
    return float(np.interp(time, times, values))


def test_stepped_levels_follow_each_code():
    steps = [(0.0, 31, 4095), (500.0, 30, 4095), (1000.0, 7, 0)]
    text = dco.stepped_levels({"vdd": VDD}, steps)
    assert text.count("gc_code_driver") == 15 and text.count(dco.HELD_DRIVER) == 2
    for time, band, fine in [(400e-12, 31, 4095), (900e-12, 30, 4095), (1400e-12, 7, 0)]:
        for bit in range(5):
            assert driver_input(text, f"band{bit}", time) == pytest.approx(
                VDD * (band >> bit & 1), abs=1e-6)
        for bit in range(12):
            assert driver_input(text, f"fine{bit}", time) == pytest.approx(
                VDD * (fine >> bit & 1), abs=1e-6)


def test_stepped_levels_ramp_through_the_code_edge():
    text = dco.stepped_levels({"vdd": VDD}, [(0.0, 0, 0), (300.0, 1, 0), (900.0, 0, 0)])
    assert driver_input(text, "band0", 299e-12) == pytest.approx(0.0)
    assert driver_input(text, "band0", (300.0 + dco.CODE_EDGE_PS / 2) * 1e-12) == pytest.approx(
        VDD / 2)
    assert driver_input(text, "band0", (300.0 + dco.CODE_EDGE_PS) * 1e-12) == pytest.approx(VDD)
    assert driver_input(text, "band0", 950e-12) == pytest.approx(0.0)
    assert driver_input(text, "band1", 600e-12) == pytest.approx(0.0)


def test_held_bits_keep_the_output_stage_and_changing_bits_the_driver():
    print("every held bit keeps the kit's output stage, every changing bit the whole driver")
    text = dco.stepped_levels({"vdd": VDD}, [(0.0, 8, 2048), (500.0, 9, 1024)])
    assert text.count("gc_code_driver") == 1 + 2 and text.count(dco.HELD_DRIVER) == 14
    for bit in (10, 11):
        assert f"xdrv_fine{bit} fine{bit}_in " in text
    for bit in range(10):
        assert f"vfine{bit} fine{bit}_gate 0 0.7\n" in text
        assert f"vfine{bit} fine{bit} 0" not in text
    assert "xdrv_band0 band0_in " in text
    assert f"vband3 band3_gate 0 0\nxdrv_band3 band3_gate vdd_code 0 band3 {dco.HELD_DRIVER}" in text
    assert "vband1 band1_gate 0 0.7" in text
    held = dco.levels({"vdd": VDD}, 8, 4095)
    assert "gc_code_driver" not in held and held.count(dco.HELD_DRIVER) == 17
    assert "vfine11 fine11_gate 0 0\n" in held + "\n"


KIT_DRIVER = """.subckt gc_code_driver A VDD VSS Y
NMM3 Y AN VSS VSS nmos_rvt l=20n nfin=6
NMM2 AN A VSS VSS nmos_rvt l=20n nfin=2
NMM0 Y AN VDD VDD pmos_rvt l=20n nfin=6
NMM1 AN A VDD VDD pmos_rvt l=20n nfin=2
.ends gc_code_driver
"""


def test_held_driver_keeps_the_output_stage_only():
    text = dco.held_driver(KIT_DRIVER)
    assert text.splitlines()[0] == f".subckt {dco.HELD_DRIVER} AN VDD VSS Y"
    assert "NMM3 Y AN VSS VSS nmos_rvt l=20n nfin=6" in text
    assert "NMM0 Y AN VDD VDD pmos_rvt l=20n nfin=6" in text
    assert " A " not in text and "NMM2" not in text


@pytest.mark.parametrize("text", ["", KIT_DRIVER.replace("NMM0 Y AN VDD", "NMM0 Y A VDD"),
                                  KIT_DRIVER.replace("NMM3 Y AN VSS VSS", "NMM3 Y AN VDD VDD"),
                                  "\n".join(KIT_DRIVER.splitlines()[1:])])
def test_held_driver_fails_on_a_driver_it_cannot_split(text):
    with pytest.raises(spice.SimulationError):
        dco.held_driver(text)


def test_stepped_levels_fail_on_bad_steps():
    with pytest.raises(ValueError):
        dco.stepped_levels({"vdd": VDD}, [])
    with pytest.raises(ValueError):
        dco.stepped_levels({"vdd": VDD}, [(10.0, 0, 0)])
    with pytest.raises(ValueError):
        dco.stepped_levels({"vdd": VDD}, [(0.0, 0, 0), (300.0, 1, 0), (300.0, 2, 0)])
    with pytest.raises(ValueError):
        dco.stepped_levels({"vdd": VDD}, [(0.0, 0, 0), (300.0, 1, 0), (310.0, 2, 0)])


# Check the sweep order and its settling

def test_gray_order_visits_every_band_with_one_bit_a_step():
    order = [(dco.BANDS - 1) ^ dco.gray(k) for k in range(dco.BANDS)]
    assert sorted(order) == list(range(dco.BANDS))
    assert order[0] == dco.BANDS - 1
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))
    turned_off = [a & ~b for a, b in zip(order, order[1:])]
    assert sum(off == 16 for off in turned_off) == 1
    assert sum(off == 8 for off in turned_off) == 1


def test_turn_off_settle_counts_only_bits_turned_off():
    assert dco.turn_off_settle(0b11000, 0b10111) == dco.TURN_OFF_SETTLE_PS[3]
    assert dco.turn_off_settle(0b10111, 0b11000) == 0.0
    assert dco.turn_off_settle(0b10000, 0b01111) == dco.TURN_OFF_SETTLE_PS[4]
    assert dco.turn_off_settle(0b00011, 0b00001) == 0.0


def test_predicted_share_runs_from_band_zero_to_the_slowest_code():
    assert dco.predicted_share(dco.BANDS - 1, dco.FINE_TOP) == pytest.approx(1.0)
    low, high = dco.PERIOD_SHARE[0]
    assert dco.predicted_share(0, 0) == pytest.approx(low)
    assert dco.predicted_share(dco.BANDS - 1, 0) == pytest.approx(high)
    assert dco.predicted_share(10, 0) < dco.predicted_share(10, dco.FINE_TOP)


# Check the band search

def falling_mids(step=0.024, first=5.0):
    return {band: first / (1 + step) ** band for band in range(dco.BANDS)}


def test_search_band_finds_the_last_band_above_4ghz():
    mids = falling_mids()
    expected = max(b for b in range(dco.BANDS) if mids[b] > dco.TARGET_GHZ)
    assert dco.search_band(lambda b: mids[b] > dco.TARGET_GHZ) == expected
    assert dco.search_band(lambda b: False) == 0
    assert dco.search_band(lambda b: True) == dco.BANDS - 1


def test_nearer_band_in_both_orders():
    assert dco.nearer_band(8, {8: 4.05, 9: 3.90}) == 8
    assert dco.nearer_band(8, {8: 4.15, 9: 3.97}) == 9
    assert dco.nearer_band(dco.BANDS - 1, {dco.BANDS - 1: 4.3}) == dco.BANDS - 1


def test_predicted_mids_halve_the_period():
    mids = dco.predicted_mids([5.0] * dco.BANDS, [2.5] * dco.BANDS)
    assert mids[3] == pytest.approx(1 / (0.5 * (0.2 + 0.4)))
    mids = falling_mids()
    assert dco.predicted_mids(*sweep_ends(mids, 1.02))[7] == pytest.approx(1.02 * mids[7])


class FakeRunner:
    """Mid-code runs answered from a table, with every batch kept."""

    def __init__(self, mids):
        self.table = mids
        self.batches = []

    def mids(self, bands, temp, guess):
        self.batches.append(list(bands))
        return {band: self.table[band] for band in bands}


def sweep_ends(mids, bias):
    """Fine ends whose mid prediction is off from the true mids by the factor bias."""
    top = [1.25 * bias * mids[b] for b in range(dco.BANDS)]
    bottom = [bias * mids[b] / 1.2 for b in range(dco.BANDS)]
    return top, bottom


@pytest.mark.parametrize("bias", [1.0, 1.02, 0.98])
def test_band_in_use_rests_on_mid_code_runs(bias):
    mids = falling_mids()
    top, bottom = sweep_ends(mids, bias)
    runner = FakeRunner(mids)
    band, near = dco.band_in_use(runner, 0.0, top, bottom)
    last = max(b for b in range(dco.BANDS) if mids[b] > dco.TARGET_GHZ)
    assert band == dco.nearer_band(last, mids)
    assert set(near) == {band - 1, band, band + 1}
    assert near[band] == mids[band]
    assert len(runner.batches) <= dco.MID_ROUNDS


def test_band_in_use_fails_when_the_runs_never_settle_it():
    class Endless(FakeRunner):
        def mids(self, bands, temp, guess):
            self.batches.append(list(bands))
            return {}

    mids = falling_mids()
    top, bottom = sweep_ends(mids, 1.0)
    with pytest.raises(spice.SimulationError):
        dco.band_in_use(Endless(mids), 0.0, top, bottom)


# Check the holds of a stepped run

class SyntheticRunner(dco.Runner):
    """A runner whose stepped runs come from a table of periods in ps, one for each code.

    stops lists, run by run, the time in ps at which a run stops with a time-step failure
    (None for a whole run).
    """

    def __init__(self, periods, lag_ps=40.0, stops=()):
        self.env = {"vdd": VDD}
        self.periods = periods
        self.lag = lag_ps
        self.stops = list(stops)
        self.runs = []
        self.steps = []
        self.count = 0

    def stepped(self, name, steps, temp, stop_ps, step=dco.LONG_STEP):
        self.steps.append(step)
        self.runs.append((name, steps, stop_ps))
        cut = self.stops.pop(0) if self.stops else None
        reached = (stop_ps if cut is None else min(cut, stop_ps)) * 1e-12
        holds = [(0.0 if index == 0 else (time + self.lag) * 1e-12, self.periods[(band, fine)] * 1e-12)
                 for index, (time, band, fine) in enumerate(steps)]
        edges = stepped_edges(holds, reached)
        return edges, reached


def test_hold_reads_each_code_at_its_own_period():
    periods = {(31, 0): 320.0, (30, 0): 316.0, (28, 0): 307.0, (29, 0): 312.0}
    runner = SyntheticRunner(periods)
    codes = list(periods)
    values = runner.hold("sweep", codes, [periods[code] for code in codes], 0.0, first_ps=500.0)
    assert values == pytest.approx([1e3 / periods[code] for code in codes], rel=1e-9)


def test_hold_keeps_the_codes_before_a_time_step_failure_and_runs_the_rest_again():
    print("a run cut short inside its third code: the first two are kept")
    periods = {(31, 0): 320.0, (30, 0): 316.0, (28, 0): 307.0, (29, 0): 312.0}
    codes = list(periods)
    guess = [periods[code] for code in codes]
    _, windows, _ = dco.hold_plan(codes, guess, 500.0)
    runner = SyntheticRunner(periods, stops=[1e12 * (windows[2][0] + windows[2][1]) / 2])
    values = runner.hold("sweep", codes, guess, 0.0, first_ps=500.0)
    assert values == pytest.approx([1e3 / periods[code] for code in codes], rel=1e-9)
    assert [name for name, _, _ in runner.runs] == ["sweep", "sweep_rest1"]
    assert [code[1:] for code in runner.runs[1][1]] == codes[1:]
    assert runner.steps == [dco.LONG_STEP, dco.LONG_STEP]
    lead_hold = 500.0 + dco.HOLD_PERIODS * dco.HOLD_STRETCH * guess[1]
    assert runner.runs[1][1][1][0] == pytest.approx(lead_hold)


def test_a_later_run_reads_its_first_code_after_a_change():
    print("the lead code's own reading is not kept: its period is wrong on purpose")
    periods = {(31, 0): 320.0, (30, 0): 316.0, (28, 0): 307.0}
    codes = list(periods)
    guess = [periods[code] for code in codes]
    _, windows, _ = dco.hold_plan(codes, guess, 500.0)

    class Drifting(SyntheticRunner):
        def stepped(self, name, steps, temp, stop_ps, step=dco.LONG_STEP):
            if name.endswith("rest1"):
                self.periods = {**self.periods, (30, 0): 330.0}
            return super().stepped(name, steps, temp, stop_ps, step)

    runner = Drifting(periods, stops=[1e12 * windows[1][1] + 10.0])
    values = runner.hold("sweep", codes, guess, 0.0, first_ps=500.0)
    assert values == pytest.approx([1e3 / periods[code] for code in codes], rel=1e-9)


def test_hold_falls_back_to_the_fine_step_and_then_fails():
    periods = {(31, 0): 320.0, (30, 0): 316.0, (29, 0): 312.0}
    codes = list(periods)
    guess = [periods[code] for code in codes]
    runner = SyntheticRunner(periods, stops=[1400.0, 200.0])
    values = runner.hold("sweep", codes, guess, 0.0, first_ps=500.0)
    assert values == pytest.approx([1e3 / periods[code] for code in codes], rel=1e-9)
    assert runner.steps == [dco.LONG_STEP, dco.LONG_STEP, dco.STEP]
    runner = SyntheticRunner(periods, stops=[1400.0, 200.0, 200.0])
    with pytest.raises(spice.SimulationError):
        runner.hold("sweep", codes, guess, 0.0, first_ps=500.0)
    assert len(runner.runs) == 3
    runner = SyntheticRunner(periods, stops=[200.0, 200.0])
    with pytest.raises(spice.SimulationError):
        runner.hold("mids", codes, guess, 0.0, first_ps=500.0, step=dco.STEP)
    assert runner.steps == [dco.STEP, dco.STEP]


def test_hold_gives_none_where_the_prediction_was_too_short():
    periods = {(31, 0): 320.0, (30, 0): 600.0, (29, 0): 300.0}
    runner = SyntheticRunner(periods)
    codes = list(periods)
    values = runner.hold("sweep", codes, [320.0, 250.0, 300.0], 0.0, first_ps=500.0)
    assert values[0] == pytest.approx(1e3 / 320.0)
    assert values[1] is None


def test_hold_all_runs_the_missing_code_again_held_longer():
    periods = {(31, 0): 320.0, (30, 0): 600.0, (29, 0): 300.0}
    runner = SyntheticRunner(periods)
    codes = list(periods)
    values = runner.hold_all("sweep", codes, [320.0, 250.0, 300.0], 0.0, first_ps=500.0)
    assert values == pytest.approx([1e3 / periods[code] for code in codes], rel=1e-9)
    assert [name for name, _, _ in runner.runs] == ["sweep", "sweep_again1"]
    assert (30, 0) in [code[1:] for code in runner.runs[1][1]]
    assert (31, 0) not in [code[1:] for code in runner.runs[1][1]]


def test_hold_all_fails_when_a_code_never_holds_enough_edges():
    periods = {(31, 0): 320.0, (30, 0): 5000.0}
    runner = SyntheticRunner(periods)
    with pytest.raises(spice.SimulationError):
        runner.hold_all("sweep", list(periods), [320.0, 250.0], 0.0, first_ps=500.0)


def test_hold_waits_longer_after_a_high_band_bit_turns_off():
    periods = {(24, 0): 300.0, (23, 0): 290.0}
    runner = SyntheticRunner(periods)
    runner.hold("sweep", list(periods), [300.0, 290.0], 0.0, first_ps=500.0)
    (_, steps, stop), = runner.runs
    held = stop - steps[1][0]
    assert held == pytest.approx(dco.HOLD_SETTLE_PS + dco.TURN_OFF_SETTLE_PS[3]
                                 + dco.HOLD_PERIODS * dco.HOLD_STRETCH * 290.0)


def test_mid_codes_run_at_the_fine_step_and_holds_at_the_long_one():
    periods = {(9, dco.FINE_MID): 257.0, (8, dco.FINE_MID): 251.0, (7, dco.FINE_MID): 245.0}
    runner = SyntheticRunner(periods)
    guess = {band: 1e3 / periods[(band, dco.FINE_MID)] for band in (9, 8, 7)}
    mids = runner.mids([9, 8, 7], 0.0, guess)
    assert mids[8] == pytest.approx(1e3 / 251.0, rel=1e-9)
    value = runner.mid_pair(9, 8, 100.0, (3.9, 4.0))
    assert value == pytest.approx(1e3 / 251.0, rel=1e-9)
    assert runner.runs[-1][0] == "mids_9_8_t100"
    runner.hold("sweep", [(9, dco.FINE_MID)], [257.0], 0.0, first_ps=500.0)
    assert runner.steps == [dco.STEP, dco.STEP, dco.LONG_STEP]


def test_a_run_that_read_nothing_goes_straight_to_the_fine_step():
    periods = {(31, 0): 320.0, (30, 0): 316.0}
    codes = list(periods)
    runner = SyntheticRunner(periods, stops=[160.0])
    values = runner.hold("sweep", codes, [320.0, 316.0], 0.0, first_ps=500.0)
    assert values == pytest.approx([1e3 / periods[code] for code in codes], rel=1e-9)
    assert runner.steps == [dco.LONG_STEP, dco.STEP]
    print("the run at 1 ps is the failed deck at the finer step, with the same holds")
    assert runner.runs[1][1:] == runner.runs[0][1:]
