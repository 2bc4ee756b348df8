"""Tests of the block bench measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dco  # noqa: E402
import dly  # noqa: E402
import spice  # noqa: E402

from edge_wave import VDD, wave  # noqa: E402


# Check the delay line figures

def test_dly_linear_table():
    result = dly.figures([54.0 + 0.1 * code for code in range(dly.CODES)])
    assert result["range_ps"] == pytest.approx(51.1, abs=1e-9)
    assert result["step_max_ps"] == pytest.approx(0.1, abs=1e-9)
    assert result["delay0_ps"] == pytest.approx(54.0, abs=1e-9)
    assert result["nonmonotonic_steps"] == 0
    assert result["monotonic"] == 1


@pytest.mark.parametrize("early, late", [(0.4, 0.2), (0.2, 0.4)])
def test_dly_largest_step_in_either_order(early, late):
    table = [0.1 * code + (early if code > 3 else 0.0) + (late if code > dly.CODES - 3 else 0.0)
             for code in range(dly.CODES)]
    result = dly.figures(table)
    assert result["step_max_ps"] == pytest.approx(0.1 + max(early, late), abs=1e-9)
    assert result["step_max_code"] == (3 if early > late else dly.CODES - 3)
    assert result["range_ps"] == pytest.approx(51.7, abs=1e-9)
    assert result["monotonic"] == 1


def test_dly_step_back_is_counted_and_sized_by_magnitude():
    table = [0.1 * code - (0.7 if code >= 200 else 0.0) for code in range(dly.CODES)]
    result = dly.figures(table)
    assert result["nonmonotonic_steps"] == 1
    assert result["monotonic"] == 0
    assert result["step_max_ps"] == pytest.approx(0.6, abs=1e-9)
    assert result["step_max_code"] == 199
    assert result["range_ps"] == pytest.approx(50.4, abs=1e-9)


def test_dly_flat_step_is_not_monotonic():
    result = dly.figures([0.0, 0.1, 0.1, 0.2])
    assert result["nonmonotonic_steps"] == 1
    assert result["monotonic"] == 0


def test_dly_falling_table_has_negative_range():
    result = dly.figures([1.0, 0.5])
    assert result["range_ps"] == pytest.approx(-0.5)
    assert result["step_max_ps"] == pytest.approx(0.5)
    assert result["delay0_ps"] == pytest.approx(1.0)
    assert result["monotonic"] == 0


@pytest.mark.parametrize("table", [[], [54.0]])
def test_dly_short_table_raises(table):
    with pytest.raises(spice.SimulationError):
        dly.figures(table)


def test_dly_table_with_a_hole_raises():
    with pytest.raises(TypeError):
        dly.figures([54.0, None, 54.2])


# Check the DCO band overlap

def dco_bands(overlaps=None, spans=None):
    """Band tops and bottoms in GHz, band 0 fastest, from each pair's overlap and each band's span."""
    overlaps = overlaps or [0.1] * (dco.BANDS - 1)
    spans = spans or [0.25] * dco.BANDS
    top, bottom = [6.0], [6.0 - spans[0]]
    for overlap, span in zip(overlaps, spans[1:]):
        top.append(bottom[-1] + overlap)
        bottom.append(top[-1] - span)
    return top, bottom


def test_overlap_of_even_bands():
    assert dco.overlap_pct(*dco_bands()) == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_overlap_picks_least_in_either_order(first, second):
    overlaps = [0.1] * (dco.BANDS - 1)
    overlaps[3], overlaps[27] = first, second
    assert dco.overlap_pct(*dco_bands(overlaps)) == pytest.approx(12.0, abs=1e-9)


def test_overlap_is_taken_over_narrower_band():
    overlaps = [0.1] * (dco.BANDS - 1)
    spans = [0.25] * dco.BANDS
    overlaps[10], spans[10] = 0.05, 0.5
    assert dco.overlap_pct(*dco_bands(overlaps, spans)) == pytest.approx(20.0, abs=1e-9)


def test_gap_between_bands_is_negative():
    overlaps = [0.1] * (dco.BANDS - 1)
    overlaps[15] = -0.025
    assert dco.overlap_pct(*dco_bands(overlaps)) == pytest.approx(-10.0, abs=1e-9)


def test_overlap_raises_on_bad_bands():
    top, bottom = dco_bands()
    with pytest.raises(spice.SimulationError):
        dco.overlap_pct(bottom, top)
    with pytest.raises(spice.SimulationError):
        dco.overlap_pct(top, bottom[:8] + [top[8]] + bottom[9:])
    with pytest.raises(IndexError):
        dco.overlap_pct(top[:-1], bottom[:-1])


# Check the DCO fine range budget

def test_band_step_picks_largest_in_either_order():
    assert dco.band_step({9: 4.2, 10: 4.0, 11: 3.9}) == pytest.approx(0.05, abs=1e-12)
    assert dco.band_step({9: 4.1, 10: 4.0, 11: 3.8}) == pytest.approx(4.0 / 3.8 - 1, abs=1e-12)
    assert dco.band_step({0: 4.2, 1: 4.0}) == pytest.approx(0.05, abs=1e-12)


@pytest.mark.parametrize("mids", [{10: 4.0}, {}, {9: 4.2, 11: 3.9}, {9: 4.2, 10: math.nan},
                                  {9: 4.2, 10: 0.0}])
def test_band_step_raises_on_bad_input(mids):
    with pytest.raises(ValueError):
        dco.band_step(mids)


def test_drift_is_symmetric_and_relative_to_mid():
    assert dco.drift_share(4.04, 3.96, 4.0) == pytest.approx(0.02, abs=1e-12)
    assert dco.drift_share(3.96, 4.04, 4.0) == pytest.approx(0.02, abs=1e-12)
    assert dco.drift_share(4.04, 3.96, 8.0) == pytest.approx(0.01, abs=1e-12)


@pytest.mark.parametrize("cold, hot, middle", [(math.nan, 3.96, 4.0), (4.04, 3.96, 0.0),
                                               (4.04, None, 4.0)])
def test_drift_raises_on_bad_input(cold, hot, middle):
    with pytest.raises(ValueError):
        dco.drift_share(cold, hot, middle)


@pytest.mark.parametrize("top, bottom", [(4.2, 3.9), (4.1, 3.8)])
def test_halfspan_picks_shorter_side_in_either_order(top, bottom):
    assert dco.fine_halfspan(top, bottom, 4.0) == pytest.approx(0.025, abs=1e-12)


def test_halfspan_with_swapped_ends_is_negative():
    assert dco.fine_halfspan(3.9, 4.2, 4.0) == pytest.approx(-0.05, abs=1e-12)


def test_halfspan_raises_on_bad_input():
    with pytest.raises(ValueError):
        dco.fine_halfspan(4.2, math.nan, 4.0)
    with pytest.raises(ValueError):
        dco.fine_halfspan(4.2, 3.9, 0.0)


def test_halfspan_need_takes_larger_rule():
    assert dco.halfspan_need(0.04, 0.005) == pytest.approx(0.026, abs=1e-12)
    assert dco.halfspan_need(0.01, 0.01) == pytest.approx(0.024, abs=1e-12)
    with pytest.raises(ValueError):
        dco.halfspan_need(math.nan, 0.01)
    with pytest.raises(ValueError):
        dco.halfspan_need(0.04, -0.01)


def test_fine_steps_are_positive_when_period_rises():
    frequencies = [4.0004, 4.0002, 4.0, 3.9996]
    expected = [0.0002 / 4.0004, 0.0002 / 4.0002, 0.0004 / 4.0]
    assert dco.fine_steps(frequencies) == pytest.approx(expected, rel=1e-9)
    assert dco.fine_steps(frequencies[::-1]) == pytest.approx([-0.0004 / 3.9996, -0.0002 / 4.0,
                                                                -0.0002 / 4.0002], rel=1e-9)


@pytest.mark.parametrize("frequencies", [[4.0], [], [4.0, math.nan], [4.0, -4.0]])
def test_fine_steps_raise_on_bad_input(frequencies):
    with pytest.raises(ValueError):
        dco.fine_steps(frequencies)


# Check the DCO frequency and edge helpers

def fb_wave(rises, stop_ps, high_ps=125.0):
    time_ps = np.arange(0.0, stop_ps + 1.0)
    return time_ps * 1e-12, wave(time_ps, rises, [edge + high_ps for edge in rises])


FB_RISES = [300.0 + 250.0 * k for k in range(12)]


def test_frequency_of_four_ghz_skips_start_edges():
    time, value = fb_wave([20.0, 40.0] + FB_RISES, 3300.0, high_ps=10.0)
    assert dco.edge_frequency(time, value, VDD) == pytest.approx(4.0, abs=1e-9)
    assert dco.edge_frequency(time, value, VDD, skip=0) == pytest.approx(13 / 3.03, abs=1e-9)


def test_frequency_returns_none_on_too_few_edges():
    time, value = fb_wave([100.0 + 250.0 * k for k in range(6)], 1500.0)
    assert dco.edge_frequency(time, value, VDD) is None
    assert dco.edge_frequency(time, value, VDD, least=3) == pytest.approx(4.0, abs=1e-9)


def test_frequency_raises_on_garbled_wave():
    time, value = fb_wave(FB_RISES, 3300.0)
    value[500] = math.nan
    with pytest.raises(ValueError):
        dco.edge_frequency(time, value, VDD)
    with pytest.raises(ValueError):
        dco.edge_frequency(time[::-1], value, VDD)


def test_frequency_from_wrdata_file(tmp_path):
    time, value = fb_wave([100.0] + FB_RISES, 3300.0)
    path = tmp_path / "fb.txt"
    np.savetxt(path, np.column_stack([time, value, time, -1e-3 * np.ones_like(time)]))
    assert dco.frequency(path, {"vdd": VDD}) == pytest.approx(4.0, abs=1e-9)


def test_rise_times_after_start():
    time_ps = np.arange(0.0, 1001.0)
    rises = [100.0, 350.0, 600.0, 850.0]
    value = wave(time_ps, rises, [edge + 125.0 for edge in rises], ramp=25.0)

    # Slow the first edge, which falls before start
    value[:150] = wave(time_ps, [100.0], [225.0], ramp=50.0)[:150]
    assert dco.rise_times_ps(time_ps * 1e-12, value, VDD, 200e-12) == pytest.approx([15.0] * 3,
                                                                                    abs=1e-6)
    assert dco.rise_times_ps(time_ps * 1e-12, value, VDD, 0.0) == pytest.approx([30.0] + [15.0] * 3,
                                                                                abs=1e-6)


def test_mean_power_sign_and_start():
    time = np.linspace(0.0, 2e-9, 201)
    current = np.where(time > 1e-9, -2e-3, 50e-3)
    assert dco.mean_power_mw(time, current, VDD, 1e-9) == pytest.approx(1.4, rel=1e-9)
    with pytest.raises(spice.SimulationError):
        dco.mean_power_mw(time, current, VDD, 1.95e-9)


# Check the DCO injection window

PERIOD_PS = 250.0
NTH_PS = 1375.0


def window_waves(ref_ps=(NTH_PS + 2.0,), injected_ps=21.5, free_ps=20.0, glitch=False,
                 ck_drop=None):
    """Waves of one injection window around the fb edge at NTH_PS, times in seconds."""
    time_ps = np.arange(0.0, 3000.5, 0.5)
    fb_rises = [125.0 + PERIOD_PS * k for k in range(12)]
    fb = wave(time_ps, fb_rises, [edge + 125.0 for edge in fb_rises])
    ref = wave(time_ps, list(ref_ps), [])

    # Let mx follow ref_inj at the window and fb elsewhere
    mx_rises = [ref_ps[0] + injected_ps if edge == NTH_PS else edge + free_ps for edge in fb_rises]
    mx_falls = [edge + 125.0 for edge in mx_rises]
    mx = wave(time_ps, mx_rises, mx_falls)
    mxd_rises, mxd_falls = list(mx_rises), list(mx_falls)
    if glitch:
        mxd_rises.append(1828.0)
        mxd_falls.append(1838.0)
    mxd = wave(time_ps, mxd_rises, mxd_falls)

    ck_rises = [edge + 40.0 for edge in fb_rises if edge + 40.0 != ck_drop]
    ck = wave(time_ps, ck_rises, [edge + 125.0 for edge in ck_rises])
    return time_ps * 1e-12, fb, ref, mxd, mx, ck


def window_checks(waves):
    time, fb, ref, mxd, mx, ck = waves
    return dco.window_checks({"vdd": VDD}, PERIOD_PS * 1e-12, NTH_PS * 1e-12, time, fb, ref, mxd,
                             mx, ck)


def test_clean_window():
    runts, edges_ok, residue, offset = window_checks(window_waves())
    assert (runts, edges_ok) == (0, 1)
    assert residue == pytest.approx(1.5, abs=1e-6)
    assert offset == pytest.approx(2.0, abs=1e-6)


def test_window_residue_and_offset_signs():
    _, _, residue, offset = window_checks(window_waves(ref_ps=(NTH_PS - 3.0,), injected_ps=18.5))
    assert residue == pytest.approx(-1.5, abs=1e-6)
    assert offset == pytest.approx(-3.0, abs=1e-6)


def test_window_counts_runt_and_missing_ck_edge():
    assert window_checks(window_waves(glitch=True))[0] == 1
    assert window_checks(window_waves(ck_drop=NTH_PS + 40.0))[1] == 0


@pytest.mark.parametrize("ref_ps", [(), (NTH_PS + 2.0, NTH_PS + 400.0)])
def test_window_raises_without_single_reference_edge(ref_ps):
    time, fb, _, mxd, mx, ck = window_waves()
    time_ps = time * 1e12
    falls = [ref_ps[0] + 200.0] if len(ref_ps) == 2 else []
    ref = wave(time_ps, list(ref_ps), falls)
    with pytest.raises(spice.SimulationError):
        window_checks((time, fb, ref, mxd, mx, ck))


def test_window_raises_with_too_few_free_cycles():
    time, fb, ref, mxd, mx, ck = window_waves()
    with pytest.raises(spice.SimulationError):
        dco.window_checks({"vdd": VDD}, PERIOD_PS * 1e-12, 1000e-12, time, fb, ref, mxd, mx, ck)


def test_mux_delays_alone():
    time, fb, ref, _, mx, _ = window_waves(ref_ps=(NTH_PS - 3.0,), injected_ps=18.5)
    residue, offset = dco.mux_delays({"vdd": VDD}, PERIOD_PS * 1e-12, NTH_PS * 1e-12, time, fb, ref,
                                     mx)
    assert residue == pytest.approx(-1.5, abs=1e-6)
    assert offset == pytest.approx(-3.0, abs=1e-6)


def test_mux_delays_raise_when_run_ends_before_injected_edge():
    time, fb, ref, _, mx, _ = window_waves()
    keep = time < (NTH_PS + 10.0) * 1e-12
    with pytest.raises(spice.SimulationError):
        dco.mux_delays({"vdd": VDD}, PERIOD_PS * 1e-12, NTH_PS * 1e-12, time[keep], fb[keep],
                       ref[keep], mx[keep])


# Check the mux residue over seeds

def residue_line(offset):
    return 0.2 * offset - 0.3


@pytest.mark.parametrize("order", [1, -1])
def test_residue_at_uses_two_nearest_runs_in_either_order(order):
    offsets = [6.0, 1.2, 0.9]
    residues = [9.9, residue_line(1.2), residue_line(0.9)]
    value = dco.residue_at(offsets[::order], residues[::order], 1.05)
    assert value == pytest.approx(residue_line(1.05), abs=1e-12)


def test_residue_at_extrapolates_past_both_runs():
    assert dco.residue_at([3.0, 2.0], [0.3, 0.1], 1.0) == pytest.approx(-0.1, abs=1e-12)


@pytest.mark.parametrize("offsets, residues, target", [
    ([1.0], [0.1], 1.0),
    ([1.0, 2.0], [0.1], 1.0),
    ([1.0, math.nan], [0.1, 0.2], 1.0),
    ([1.0, 2.0], [0.1, math.inf], 1.0),
    ([1.0, 2.0], [0.1, 0.2], math.nan),
    ([1.0, 1.0, 5.0], [0.1, 0.2, 0.3], 1.0),
])
def test_residue_at_raises_on_garbled_runs(offsets, residues, target):
    with pytest.raises(ValueError):
        dco.residue_at(offsets, residues, target)


def test_worst_shift_known_answer():
    assert dco.worst_shift([-0.10, -0.20, -0.05], -0.15) == pytest.approx(0.10, abs=1e-12)


@pytest.mark.parametrize("residues, worst", [
    ([0.4, -0.1, -0.9], 0.75),
    ([-0.9, -0.1, 0.4], 0.75),
    ([0.7, -0.1, -0.5], 0.85),
    ([-0.5, -0.1, 0.7], 0.85),
])
def test_worst_shift_picks_largest_in_either_order(residues, worst):
    assert dco.worst_shift(residues, -0.15) == pytest.approx(worst, abs=1e-12)


@pytest.mark.parametrize("residues, nominal", [([], -0.15), ([0.1, math.nan], -0.15),
                                               ([0.1, None], -0.15), ([0.1, 0.2], math.inf)])
def test_worst_shift_raises_on_garbled_input(residues, nominal):
    with pytest.raises(ValueError):
        dco.worst_shift(residues, nominal)


SUBCKT = [".subckt gc_dco a b vdd vss",
          "Np a b vdd vdd pmos_lvt l=20n nfin=2 $ pull-up",
          "* wires",
          "Cw a vss 1f",
          "Nn a b vss vss nmos_lvt l=20n nfin=2",
          ".ends gc_dco"]


def fake_window(slope, lag_ps):
    """Stand-in for seed_window whose offset follows the window position, and the runs it made."""
    runs = []

    def window(runner, seed, cells, band, fine, temp, nth, period, input_edge_ps, delay_ps, run):
        runs.append(run)
        offset = slope * (nth - 1300.0) + lag_ps
        return residue_line(offset), offset
    return window, runs


def run_fake_seed():
    return dco.mismatch_residue(None, 3, SUBCKT, 5, 2048, 25.0, 1300.0, 250e-12, 150.0, 15.0, 1.05)


def test_mismatch_residue_aligns_and_interpolates(monkeypatch):
    window, runs = fake_window(1.1, 7.0)
    monkeypatch.setattr(dco, "seed_window", window)
    value, count = run_fake_seed()
    assert value == pytest.approx(residue_line(1.05), abs=1e-9)
    assert runs == [0, 1, 2]
    assert count == 3


def test_mismatch_residue_gives_up_after_its_run_count(monkeypatch):
    window, runs = fake_window(0.0, 7.0)
    monkeypatch.setattr(dco, "seed_window", window)
    with pytest.raises(spice.SimulationError):
        run_fake_seed()
    assert runs == list(range(dco.ALIGN_RUNS))


# Check the seeded subcircuit copies

def test_seeded_copy_known_answer():
    shifts = np.random.default_rng(3).normal(0.0, 0.01, 2)
    assert spice.seeded_copy(SUBCKT, "gc_dco_seed03", 3, 0.01).splitlines() == [
        ".subckt gc_dco_seed03 a b vdd vss",
        f"Np a b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={shifts[0]:.6e}",
        "* wires",
        "Cw a vss 1f",
        f"Nn a b vss vss nmos_lvt l=20n nfin=2 delvtrand={shifts[1]:.6e}",
        ".ends gc_dco_seed03"]


def test_seeded_copy_repeats_per_seed():
    first = spice.seeded_copy(SUBCKT, "copy", 3, 0.01)
    assert spice.seeded_copy(SUBCKT, "copy", 3, 0.01) == first
    assert spice.seeded_copy(SUBCKT, "copy", 4, 0.01) != first
    assert spice.seeded_copy(SUBCKT, "copy", 3, 0.0).count("delvtrand=0.000000e+00") == 2


@pytest.mark.parametrize("lines, sigma", [
    ([], 0.01),
    (SUBCKT[1:], 0.01),
    (SUBCKT[:-1], 0.01),
    ([SUBCKT[0], SUBCKT[3], SUBCKT[-1]], 0.01),
    (SUBCKT, -0.01),
    (SUBCKT, math.nan),
])
def test_seeded_copy_raises_on_garbled_input(lines, sigma):
    with pytest.raises(spice.SimulationError):
        spice.seeded_copy(lines, "copy", 3, sigma)


def test_subcircuit_by_name(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text("* cells\n" + "\n".join(SUBCKT)
                    + "\n.SUBCKT gc_apd ref fb\nNx ref fb vss vss nmos_lvt\n.ENDS gc_apd\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    assert spice.subcircuit("gc_dco") == SUBCKT
    assert spice.subcircuit("GC_APD")[0] == ".SUBCKT gc_apd ref fb"
    for name in ("gc_div", "gc_dc"):
        with pytest.raises(spice.SimulationError):
            spice.subcircuit(name)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(spice.SimulationError):
        spice.subcircuit("gc_dco")
