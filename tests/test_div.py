"""Tests of the divider bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import div  # noqa: E402
import spice  # noqa: E402

from edge_wave import VDD, wave  # noqa: E402


# Check the divider edges and counts

def test_divider_edges_of_known_wave():
    time, value = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 0.0, 1.0, 0.0]
    assert div.rising(time, value, 0.5) == pytest.approx([0.5, 2.5])
    assert div.falling(time, value, 0.5) == pytest.approx([1.5, 3.5])
    assert div.rising(time, [0.0, 0.25, 0.0, 0.25, 0.0], 0.5) == []
    with pytest.raises(ValueError):
        div.rising(time, value[:3], 0.5)
    with pytest.raises(ValueError):
        div.rising(time, [0.0, 1.0, float("nan"), 1.0, 0.0], 0.5)


RING_PS = 200.0


def count_run(ratios=div.SEQUENCE, widths=None, drop_ck=(), glitch=None, drop_div=(), delay=40.0):
    """ck, fb and fb_div of a count run that divides its intervals by ratios, in ps.

    fb rises 20 ps before ck. fb_div rises delay ps after an fb rise, first at 1000 ps, and falls
    widths[k] ring periods after its kth rise, floor(N/2) + 0.3 unless given. Edges are dropped
    by their index in the run, and a glitch is a 30 ps ck pulse.
    """
    if widths is None:
        widths = [ratio // 2 + 0.3 for ratio in ratios]
    first = 1000.0 - delay + 20.0
    total = sum(ratios) + 3
    ck_rises = [first + RING_PS * (k - 2) for k in range(total + 2)]
    fb_rises = [edge - 20.0 for edge in ck_rises]
    div_rises, index = [], 2
    for ratio in ratios:
        div_rises.append(fb_rises[index] + delay)
        index += ratio
    div_rises.append(fb_rises[index] + delay)
    div_falls = [edge + width * RING_PS for edge, width in zip(div_rises, list(widths) + [1.0])]

    ck_rises = [edge for k, edge in enumerate(ck_rises) if k not in drop_ck]
    ck_falls = [edge + RING_PS / 2 for edge in ck_rises]
    if glitch is not None:
        ck_rises.append(glitch)
        ck_falls.append(glitch + 30.0)
    div_rises = [edge for k, edge in enumerate(div_rises) if k not in drop_div]
    div_falls = [edge for k, edge in enumerate(div_falls) if k not in drop_div]
    time_ps = np.arange(0.0, max(ck_rises) + RING_PS, 2.0)
    ck = wave(time_ps, ck_rises, ck_falls)
    fb = wave(time_ps, fb_rises, [edge + RING_PS / 2 for edge in fb_rises])
    fb_div = wave(time_ps, div_rises, div_falls)
    return [list(array) for array in (time_ps * 1e-12, ck, fb, fb_div)]


def changes(ratios=div.SEQUENCE, delay=40.0):
    """Times at count 4 of each interval of count_run, where the run sets the next N."""
    first = 1000.0 - delay + 20.0
    times, index = [], 2
    for ratio in ratios:
        times.append((first + RING_PS * (index - 2) + 2.2 * RING_PS) * 1e-12)
        index += ratio
    return times


def count_results(run, ratios=div.SEQUENCE):
    time, ck, fb, fb_div = run
    return div.count_results(time, ck, fb, fb_div, VDD / 2, changes(ratios))


def test_counts_widths_and_delay_of_clean_run():
    errors, width_errors, widths, delays = count_results(count_run())
    assert (errors, width_errors) == (0, 0)
    assert widths == pytest.approx([ratio // 2 + 0.3 for ratio in div.SEQUENCE], abs=0.02)
    assert delays == pytest.approx([40e-12] * len(div.SEQUENCE), abs=0.1e-12)


def test_sequence_holds_every_ratio_once():
    assert sorted(div.SEQUENCE) == list(range(14, 20))


def test_wrong_ratio_is_caught():
    ratios = list(div.SEQUENCE)
    ratios[2] += 1
    assert count_results(count_run(ratios=ratios), ratios)[0] == 1
    ratios[4] -= 1
    assert count_results(count_run(ratios=ratios), ratios)[0] == 2


def test_missing_and_extra_ck_edges_are_caught():
    assert count_results(count_run(drop_ck=(30,)))[0] == 1
    assert count_results(count_run(glitch=1000.0 + 20 * RING_PS + 130.0))[0] == 1


def test_missing_fb_div_edge_is_caught():
    # Drop the rise that ends the last interval, then one that merges two intervals
    errors, width_errors, _, _ = count_results(count_run(drop_div=(len(div.SEQUENCE),)))
    assert (errors, width_errors) == (1, 1)
    assert count_results(count_run(drop_div=(3,)))[0] >= 2


@pytest.mark.parametrize("wrong", [1.0, 7.3 / 2, 7 - 0.6, 7 + 0.6])
def test_wrong_width_is_caught(wrong):
    # The one-period pulse of the former divider, half the width, and half a period either way
    widths = [ratio // 2 + 0.3 for ratio in div.SEQUENCE]
    widths[div.SEQUENCE.index(14)] = wrong
    errors, width_errors, found, _ = count_results(count_run(widths=widths))
    assert width_errors == 1
    assert found[div.SEQUENCE.index(14)] == pytest.approx(wrong, abs=0.02)


def test_count_results_fail_on_garbled_input():
    # A short or non-finite wave raises
    time, ck, fb, fb_div = count_run()
    with pytest.raises(ValueError):
        div.count_results(time, ck[:-5], fb, fb_div, VDD / 2, changes())
    garbled = list(fb_div)
    garbled[100] = float("nan")
    with pytest.raises(ValueError):
        div.count_results(time, ck, fb, garbled, VDD / 2, changes())

    # A change time missing from the log, and a divider that never falls
    with pytest.raises(spice.SimulationError):
        div.count_results(time, ck, fb, fb_div, VDD / 2, changes()[:-1])
    stuck = [0.0] * 10 + [VDD] * (len(time) - 10)
    assert div.count_results(time, ck, fb, stuck, VDD / 2, changes())[:2] == (6, 6)


# Check the carry and the compare lead

def carry_run(carries=(90.0, 250.0), leads=(50.0, 70.0)):
    """ck, cnt0 to cnt4, win_latch and apw of a count run with two carries into bit 4, in ps.

    Each carry starts on a ck rise and passes the bits in equal steps. cnt0 also rises on the
    ck rise after a carry starts, inside the long carry. apw rises 20 ps after a ck rise, and
    win_latch leads that ck rise by the given lead.
    """
    time_ps = np.arange(0.0, 4000.0)
    ck_rises = [100.0 + RING_PS * k for k in range(19)]
    rises, falls = [[] for _ in range(5)], [[] for _ in range(5)]
    for start, length in zip((ck_rises[3], ck_rises[10]), carries):
        for bit in range(4):
            edge = start + length * (bit + 1) / 5
            rises[bit].append(edge)
            falls[bit].append(edge + 30.0)
        rises[0].append(start + RING_PS + 20.0)
        falls[0].append(start + RING_PS + 50.0)
        falls[4].append(start + length)
        rises[4].append(start + length + 300.0)
    ck = wave(time_ps, ck_rises, [edge + RING_PS / 2 for edge in ck_rises])
    bits = [wave(time_ps, rises[bit], falls[bit], high=bit == 4) for bit in range(5)]
    sets = [ck_rises[5], ck_rises[13]]
    win_latch = wave(time_ps, [edge - lead for edge, lead in zip(sets, leads)], [edge + 60.0 for edge in sets])
    apw = wave(time_ps, [edge + 20.0 for edge in sets], [edge + RING_PS + 20.0 for edge in sets])
    return time_ps * 1e-12, ck, bits, win_latch, apw


def test_carry_and_lead_of_known_run():
    time, ck, bits, win_latch, apw = carry_run()
    carry, lead = div.carry_timing(time, ck, bits, win_latch, apw, VDD / 2, 0.0)
    assert carry == pytest.approx(250e-12, abs=0.1e-12)
    assert lead == pytest.approx(50e-12, abs=0.1e-12)
    carry, lead = div.carry_timing(*carry_run(carries=(130.0, 60.0), leads=(35.0, 20.0)), VDD / 2, 0.0)
    assert carry == pytest.approx(130e-12, abs=0.1e-12)
    assert lead == pytest.approx(20e-12, abs=0.1e-12)


def test_carry_and_lead_leave_out_the_start():
    time, ck, bits, win_latch, apw = carry_run(carries=(250.0, 90.0), leads=(20.0, 60.0))
    carry, lead = div.carry_timing(time, ck, bits, win_latch, apw, VDD / 2, 1.5e-9)
    assert carry == pytest.approx(90e-12, abs=0.1e-12)
    assert lead == pytest.approx(60e-12, abs=0.1e-12)


def test_carry_timing_fails_on_garbled_input():
    time, ck, bits, win_latch, apw = carry_run()
    with pytest.raises(spice.SimulationError):
        div.carry_timing(time, ck, bits[:4], win_latch, apw, VDD / 2, 0.0)
    garbled = np.array(bits[2])
    garbled[500] = float("nan")
    with pytest.raises(ValueError):
        div.carry_timing(time, ck, bits[:2] + [garbled] + bits[3:], win_latch, apw, VDD / 2, 0.0)

    # No carry, and no apw rise, after the start
    with pytest.raises(spice.SimulationError):
        div.carry_timing(time, ck, bits, win_latch, apw, VDD / 2, 3.5e-9)
    with pytest.raises(spice.SimulationError):
        div.carry_timing(time, ck, bits, win_latch, np.zeros(len(time)), VDD / 2, 0.0)


# Check the window margins

SETTLE = 3.5e-9


def window_run(opens, closes, widths=(400.0, 350.0), leads=(150.0, 120.0), delay=8.0):
    """Waves of a window run, each selb, fb_div and apw edge given against an fb rise.

    sel follows selb inverted, delay ps later.
    """
    time_ps = np.arange(0.0, 12001.0)
    fb_rises = [100.0 + RING_PS * k for k in range(60)]
    fb = wave(time_ps, fb_rises, [edge + RING_PS / 2 for edge in fb_rises])
    mx = wave(time_ps, [edge + 15.0 for edge in fb_rises], [edge + 115.0 for edge in fb_rises])
    anchors = [fb_rises[k] for k in (24, 40)]
    close_times = [edge + close for edge, close in zip(anchors, closes)]
    open_times = [edge + gap for edge, gap in zip(anchors, opens)]
    selb = wave(time_ps, close_times, open_times, high=True)
    sel = wave(time_ps, [edge + delay for edge in open_times], [edge + delay for edge in close_times])

    # Add a narrow fb_div pulse before settling, which must be left out
    div_rises = [1000.0] + [edge + 30.0 for edge in anchors]
    div_widths = [100.0] + list(widths)
    fb_div = wave(time_ps, div_rises, [edge + width for edge, width in zip(div_rises, div_widths)])
    apw_rises = [edge + 4 * RING_PS - lead for edge, lead in zip(anchors, leads)]
    apw = wave(time_ps, apw_rises, [edge + 250.0 for edge in apw_rises])
    return [list(array) for array in (time_ps * 1e-12, fb, selb, sel, mx, fb_div, apw)]


def window_margins(run, with_sel=True):
    time, fb, selb, sel, mx, fb_div, apw = run
    lines = [(div.falling(time, selb, VDD / 2), div.rising(time, selb, VDD / 2))]
    if with_sel:
        lines.append((div.rising(time, sel, VDD / 2), div.falling(time, sel, VDD / 2)))
    return div.window_margins(time, fb, lines, mx, fb_div, apw, VDD / 2, SETTLE)


def test_window_margins_of_known_run():
    period, margins, close, width, lead = window_margins(window_run((-70.0, -55.0), (45.0, 48.0)))
    assert period == pytest.approx(RING_PS * 1e-12, abs=1e-18)

    # The selb open 70 ps before a rise is 30 ps after the fall before it, and sel closes 8 ps
    # after selb, 47 ps before the next fall
    assert margins[0] == pytest.approx(30.0 / RING_PS, abs=1e-6)
    assert margins[1] == pytest.approx(38.0 / RING_PS, abs=1e-6)
    assert close == pytest.approx(30.0 / RING_PS, abs=1e-6)
    assert width == pytest.approx(350e-12, abs=1e-18)
    assert lead == pytest.approx(120e-12, abs=1e-18)


def test_late_sel_close_sets_the_margin():
    _, margins, _, _, _ = window_margins(window_run((-70.0, -55.0), (75.0, 80.0), delay=12.0))
    assert margins[0] == pytest.approx(20.0 / RING_PS, abs=1e-6)
    assert margins[1] == pytest.approx(8.0 / RING_PS, abs=1e-6)
    assert min(margins) == margins[1]


@pytest.mark.parametrize("opens, closes", [((-70.0, -55.0), (45.0, 80.0)),
                                           ((-55.0, -70.0), (80.0, 45.0))])
def test_sel_margin_picks_least_in_either_order(opens, closes):
    _, margins, close, _, _ = window_margins(window_run(opens, closes), with_sel=False)
    assert margins == pytest.approx([20.0 / RING_PS], abs=1e-6)
    assert close == pytest.approx(30.0 / RING_PS, abs=1e-6)


@pytest.mark.parametrize("widths, leads", [((350.0, 400.0), (120.0, 150.0)),
                                           ((400.0, 350.0), (150.0, 120.0))])
def test_pulse_width_and_lead_pick_least_in_either_order(widths, leads):
    _, _, _, width, lead = window_margins(window_run((-70.0, -55.0), (45.0, 48.0), widths, leads))
    assert width == pytest.approx(350e-12, abs=1e-18)
    assert lead == pytest.approx(120e-12, abs=1e-18)


def test_window_margins_raise_on_missing_window_or_pulse():
    time, fb, selb, sel, mx, fb_div, apw = window_run((-70.0, -55.0), (45.0, 48.0))
    time_ps = np.array(time) * 1e12
    one_window = list(wave(time_ps, [100.0 + RING_PS * 24 + 45.0], [100.0 + RING_PS * 24 - 70.0],
                           high=True))
    with pytest.raises(spice.SimulationError):
        window_margins([time, fb, one_window, sel, mx, fb_div, apw])
    with pytest.raises(spice.SimulationError):
        window_margins([time, fb, selb, [0.0] * len(time), mx, fb_div, apw])
    with pytest.raises(spice.SimulationError):
        window_margins([time, fb, selb, sel, mx, [0.0] * len(time), apw])


# Check the reference alignment

def align_run(first_window_ps=1000.0, path_ps=60.0, windows=True, start_ps=(130.0, 380.0, 610.0)):
    """fb, apw and ref_inj of a run with injection off and one reference edge.

    fb rises every RING_PS from 810 ps, after slower start-up periods, and apw rises 120 ps
    before the Nth rise.
    """
    time_ps = np.arange(0.0, 4000.0, 1.0)
    fb_rises = list(start_ps) + list(np.arange(810.0, 3900.0, RING_PS))
    fb = wave(time_ps, fb_rises, [edge + RING_PS / 2 for edge in fb_rises])
    apw_rises = [first_window_ps - 120.0] if windows else []
    apw = wave(time_ps, apw_rises, [edge + RING_PS for edge in apw_rises])
    reference = div.ALIGN_EDGE * 1e12 + div.REF_RAMP * 1e12 / 2 + path_ps
    ref_inj = wave(time_ps, [1.0, reference], [5.0, reference + 500.0])
    return [list(array) for array in (time_ps * 1e-12, fb, apw, ref_inj)]


def test_alignment_of_known_run():
    period, nth, path = div.alignment(*align_run(), VDD / 2)
    assert period == pytest.approx(RING_PS * 1e-12, abs=1e-16)
    assert nth == pytest.approx(1010e-12, abs=1e-15)
    assert path == pytest.approx(60e-12, abs=1e-15)


def test_alignment_follows_window_and_path():
    _, early, short = div.alignment(*align_run(first_window_ps=1400.0, path_ps=20.0), VDD / 2)
    _, late, long = div.alignment(*align_run(first_window_ps=2200.0, path_ps=80.0), VDD / 2)
    assert late - early == pytest.approx(4 * RING_PS * 1e-12, abs=1e-15)
    assert long - short == pytest.approx(60e-12, abs=1e-15)


def test_alignment_leaves_out_the_start():
    # Start-up periods before PERIOD_START would make the period long
    period, _, _ = div.alignment(*align_run(start_ps=(200.0, 450.0, 700.0)), VDD / 2)
    assert period == pytest.approx(RING_PS * 1e-12, abs=1e-16)


def test_alignment_raises_without_window_or_edge():
    time, fb, apw, ref_inj = align_run()
    with pytest.raises(spice.SimulationError):
        div.alignment(*align_run(windows=False), VDD / 2)
    with pytest.raises(spice.SimulationError):
        div.alignment(time, fb, apw, [0.0] * len(time), VDD / 2)
    with pytest.raises(spice.SimulationError):
        div.alignment(time[:1200], fb[:1200], apw[:1200], ref_inj[:1200], VDD / 2)


# Check the band search

def fake_bands(monkeypatch, top_band, guess_offset=0.0):
    """measure_band of a ring whose period grows linearly with band and passes 4.75 GHz above top_band."""
    fastest = 1 / 6.1e9
    slope = (1 / (div.TOP_FREQUENCY * fastest) - 1) / (top_band + 0.5)
    measured = []

    def measure_band(band, threshold, fastest_period):
        measured.append(band)
        return fastest * (1 + slope * band), 1e-9 + band * 1e-12, 60e-12

    monkeypatch.setattr(div, "measure_band", measure_band)
    monkeypatch.setattr(div, "BAND_SLOPE", slope * (1 + guess_offset))
    return fastest, measured


@pytest.mark.parametrize("offset", [0.0, 0.3, -0.3])
def test_band_search_brackets_the_top_frequency(monkeypatch, offset):
    # A guess that is right, one that lands below the answer and one above it
    fastest, measured = fake_bands(monkeypatch, 8, offset)
    band, (period, nth, path) = div.find_top_code(0.35, fastest)
    assert band == 8
    assert 1 / period >= div.TOP_FREQUENCY
    assert nth == pytest.approx(1e-9 + 8e-12)
    assert 9 in measured and len(measured) <= div.BAND_TRIES


def test_band_search_reads_a_far_band_off_its_line(monkeypatch):
    # A guess slope ten times too steep lands far below the answer
    fastest, measured = fake_bands(monkeypatch, 21, 9.0)
    band, _ = div.find_top_code(0.35, fastest)
    assert band == 21
    assert len(measured) <= 4


def test_band_search_is_bounded(monkeypatch):
    fastest, measured = fake_bands(monkeypatch, 21, 9.0)
    monkeypatch.setattr(div, "BAND_TRIES", 2)
    with pytest.raises(spice.SimulationError):
        div.find_top_code(0.35, fastest)
    assert len(measured) == 2


def test_band_search_fails_when_band_0_is_slow(monkeypatch):
    measured = []

    def measure_band(band, threshold, fastest_period):
        measured.append(band)
        return 1.1 / div.TOP_FREQUENCY, 1e-9, 60e-12

    monkeypatch.setattr(div, "measure_band", measure_band)
    with pytest.raises(spice.SimulationError, match="band 0"):
        div.find_top_code(0.35, 1 / 5e9)
    assert measured[-1] == 0


def test_window_offsets_sign():
    time_ps = np.arange(0.0, 6000.0)
    fb = wave(time_ps, [1000.0, 1200.0, 4000.0], [1100.0, 1300.0, 4100.0])
    ref_inj = wave(time_ps, [1203.0, 3995.0], [2000.0, 5000.0])
    offsets = div.window_offsets(list(time_ps * 1e-12), list(fb), list(ref_inj), VDD / 2, 500e-12)
    assert offsets == pytest.approx([-3e-12, 5e-12], abs=1e-15)
    with pytest.raises(spice.SimulationError):
        div.window_offsets(list(time_ps * 1e-12), list(fb), list(ref_inj), VDD / 2, 5500e-12)


def test_rise_times_of_known_ramps():
    time_ps = np.arange(0.0, 2000.0, 0.5)
    edges = [(200.0, 10.0), (700.0, 20.0), (1200.0, 15.0)]
    value = np.zeros(time_ps.size)
    for centre, rise in edges:
        full = rise / 0.6
        value = np.maximum(value, np.clip((time_ps - centre + full / 2) / full, 0.0, 1.0) * VDD
                           * (time_ps < centre + 250.0))
    times = div.rise_times(list(time_ps * 1e-12), list(value), VDD, 100e-12)
    assert times == pytest.approx([10e-12, 20e-12, 15e-12], abs=0.2e-12)
    with pytest.raises(spice.SimulationError):
        div.rise_times(list(time_ps * 1e-12), list(value), VDD, 1000e-12)


def test_waves_reject_a_short_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    columns = 2 * len(div.WINDOW_VECTORS)
    (tmp_path / "run.txt").write_text("\n".join(" ".join(str(row + col) for col in range(columns))
                                                for row in range(3)) + "\n")
    time, wave_by_name = div.waves("run")
    assert time == [0.0, 1.0, 2.0]
    assert wave_by_name["fb"] == [1.0, 2.0, 3.0]
    assert wave_by_name[div.WINDOW_VECTORS[-1]] == [float(columns - 1 + row) for row in range(3)]
    (tmp_path / "short.txt").write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(spice.SimulationError):
        div.waves("short")


# Check the logic's copy of fb_div

def copy_run(delays=(30.0, 30.0, 30.0, 30.0), extra=()):
    """fb_div rising every 3200 ps from 1000 ps, and fb_count rising delays[k] ps after its kth
    rise (None drops it), with extra fb_count rises; both 400 ps wide."""
    div_rises = [1000.0 + 3200.0 * k for k in range(len(delays) + 1)]
    copy_rises = [edge + delay for edge, delay in zip(div_rises, delays) if delay is not None]
    copy_rises = sorted(copy_rises + list(extra))
    time_ps = np.arange(0.0, div_rises[-1] + 1000.0, 2.0)
    fb_div = wave(time_ps, div_rises, [edge + 400.0 for edge in div_rises])
    fb_count = wave(time_ps, copy_rises, [edge + 400.0 for edge in copy_rises])
    return list(time_ps * 1e-12), list(fb_div), list(fb_count)


def test_copy_of_known_run():
    errors, delay = div.copy_errors(*copy_run(), VDD / 2, 0.0)
    assert errors == 0
    assert delay == pytest.approx(30e-12, abs=0.1e-12)


@pytest.mark.parametrize("delays", [(30.0, 80.0, 30.0, 30.0), (30.0, 30.0, 30.0, 80.0)])
def test_copy_delay_is_the_latest_in_either_order(delays):
    assert div.copy_errors(*copy_run(delays), VDD / 2, 0.0)[1] == pytest.approx(80e-12, abs=0.1e-12)


def test_missing_and_extra_copy_edges_are_caught():
    assert div.copy_errors(*copy_run((30.0, None, 30.0, 30.0)), VDD / 2, 0.0)[0] == 1
    assert div.copy_errors(*copy_run(extra=(1000.0 + 3200.0 * 2 + 1500.0,)), VDD / 2, 0.0)[0] == 1
    errors, delay = div.copy_errors(*copy_run((None,) * 4), VDD / 2, 0.0)
    assert errors == 4 and np.isnan(delay)


def test_copy_before_settling_is_left_out():
    time, fb_div, fb_count = copy_run((None, 30.0, 30.0, 30.0))
    assert div.copy_errors(time, fb_div, fb_count, VDD / 2, 2000e-12)[0] == 0


def test_copy_errors_fail_on_garbled_input():
    time, fb_div, fb_count = copy_run()
    with pytest.raises(ValueError):
        div.copy_errors(time, fb_div, fb_count[:-5], VDD / 2, 0.0)
    garbled = list(fb_count)
    garbled[100] = float("nan")
    with pytest.raises(ValueError):
        div.copy_errors(time, fb_div, garbled, VDD / 2, 0.0)
    with pytest.raises(spice.SimulationError):
        div.copy_errors(time, [0.0] * len(time), fb_count, VDD / 2, 0.0)
