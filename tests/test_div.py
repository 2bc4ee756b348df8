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


def test_segment_starts():
    starts = div.segment_starts((14, 15, 16), 200e-12)
    length = div.CYCLES_COUNTED + div.CYCLES_SKIPPED + 1.2
    assert starts == pytest.approx([0.0, length * 2.8e-9, length * 5.8e-9, length * 9.0e-9], abs=1e-18)
    assert div.segment_starts((16, 15, 14), 200e-12)[1] == pytest.approx(length * 3.2e-9, abs=1e-18)


DIV_PERIOD_PS = 200.0
DIVIDES = (14, 15, 16)


def divider_run(ratios=DIVIDES, drop_ck=(), glitch=None, drop_div=()):
    """ck and fb_div of a count run in which the divider divides each segment by ratios.

    Each segment holds exactly as many fb_div edges as count_errors needs. Edges are dropped by
    their index in the run, and a glitch is a 30 ps ck pulse.
    """
    starts = div.segment_starts(DIVIDES, DIV_PERIOD_PS * 1e-12)
    starts_ps = [start * 1e12 for start in starts]
    ck_rises = [100.0 + DIV_PERIOD_PS * k for k in range(int(starts_ps[-1] // DIV_PERIOD_PS))]

    # Place fb_div 30 ps after every ratio-th ck edge, from the second ck edge of each segment
    div_rises = []
    for ratio, start in zip(ratios, starts_ps):
        first = next(k for k, edge in enumerate(ck_rises) if edge > start) + 1
        edges = div.CYCLES_COUNTED + div.CYCLES_SKIPPED + 1
        div_rises += [ck_rises[first + ratio * j] + 30.0 for j in range(edges)]

    ck_rises = [edge for k, edge in enumerate(ck_rises) if k not in drop_ck]
    ck_falls = [edge + 100.0 for edge in ck_rises]
    if glitch is not None:
        ck_rises.append(glitch)
        ck_falls.append(glitch + 30.0)
    div_rises = [edge for k, edge in enumerate(div_rises) if k not in drop_div]
    time_ps = np.arange(0.0, starts_ps[-1], 5.0)
    ck = wave(time_ps, ck_rises, ck_falls, ramp=20.0)
    fb_div = wave(time_ps, div_rises, [edge + 2 * DIV_PERIOD_PS for edge in div_rises], ramp=20.0)
    return starts, list(time_ps * 1e-12), list(ck), list(fb_div)


def count_errors(run):
    starts, time, ck, fb_div = run
    return div.count_errors(DIVIDES, starts, time, ck, fb_div, VDD / 2)


def test_counts_of_clean_run():
    assert count_errors(divider_run()) == 0


def test_wrong_ratio_is_caught():
    assert count_errors(divider_run(ratios=(14, 16, 16))) == div.CYCLES_COUNTED
    assert count_errors(divider_run(ratios=(14, 15, 15))) == div.CYCLES_COUNTED


def test_missing_and_extra_ck_edges_are_caught():
    starts = div.segment_starts(DIVIDES, DIV_PERIOD_PS * 1e-12)
    index = int((starts[1] * 1e12 + 40 * DIV_PERIOD_PS) // DIV_PERIOD_PS)
    assert count_errors(divider_run(drop_ck=(index,))) == 1
    assert count_errors(divider_run(glitch=100.0 + DIV_PERIOD_PS * index + 130.0)) == 1


def test_missing_fb_div_edge_is_caught():
    per_segment = div.CYCLES_COUNTED + div.CYCLES_SKIPPED + 1

    # Drop the last edge of segment one, then one in the middle of it
    assert count_errors(divider_run(drop_div=(2 * per_segment - 1,))) == 1
    assert count_errors(divider_run(drop_div=(per_segment + 3,))) == 2


def test_stuck_divider_misses_every_count():
    starts, time, ck, _ = divider_run()
    stuck = [0.0] * len(time)
    assert count_errors((starts, time, ck, stuck)) == len(DIVIDES) * div.CYCLES_COUNTED


# Check the window margins

RING_PS = 200.0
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

def align_run(first_window_ps=600.0, path_ps=40.0, ring_ps=RING_PS, windows=3):
    """fb, apw and ref_inj of a free-running alignment run with one reference edge."""
    time_ps = np.arange(0.0, div.ALIGN_STOP * 1e12, 1.0)
    fb_rises = list(np.arange(first_window_ps % ring_ps, div.ALIGN_STOP * 1e12 - ring_ps, ring_ps))
    fb = wave(time_ps, fb_rises, [edge + ring_ps / 2 for edge in fb_rises])
    nth = [first_window_ps + div.WINDOW_N * ring_ps * k for k in range(windows)]
    apw = wave(time_ps, [edge - 120.0 for edge in nth], [edge + 80.0 for edge in nth])
    reference = div.ALIGN_REFERENCE * 1e12 + div.REF_RAMP * 1e12 / 2 + path_ps
    ref_inj = wave(time_ps, [reference], [reference + 300.0])
    return [list(array) for array in (time_ps * 1e-12, fb, apw, ref_inj)]


def test_reference_phase_of_known_run():
    period, delay, target = div.reference_phase(*align_run(), VDD / 2)
    assert period == pytest.approx(div.WINDOW_N * RING_PS * 1e-12, rel=1e-6)

    # The first window's apw falls after inj_en rises, so the second window injects
    assert target == pytest.approx((600.0 + div.WINDOW_N * RING_PS) * 1e-12, abs=1e-15)
    assert delay == pytest.approx(target - 40e-12 - div.REF_RAMP / 2, abs=1e-15)


def test_reference_phase_skips_a_window_that_ends_before_inj_en():
    early = 100.0
    _, _, target = div.reference_phase(*align_run(first_window_ps=early), VDD / 2)
    assert target == pytest.approx((early + 2 * div.WINDOW_N * RING_PS) * 1e-12, abs=1e-15)


def test_reference_phase_follows_the_path_delay():
    _, short, _ = div.reference_phase(*align_run(path_ps=20.0), VDD / 2)
    _, long, _ = div.reference_phase(*align_run(path_ps=60.0), VDD / 2)
    assert short - long == pytest.approx(40e-12, abs=1e-15)


def test_reference_phase_raises_without_window_or_edge():
    time, fb, apw, ref_inj = align_run()
    with pytest.raises(spice.SimulationError):
        div.reference_phase(time, fb, [0.0] * len(time), ref_inj, VDD / 2)
    with pytest.raises(spice.SimulationError):
        div.reference_phase(time, fb, apw, [0.0] * len(time), VDD / 2)

    # A window whose apw falls while inj_en rises, and a run with one window only
    with pytest.raises(spice.SimulationError):
        div.reference_phase(*align_run(first_window_ps=div.INJECT_ON * 1e12 - 30.0), VDD / 2)
    with pytest.raises(spice.SimulationError):
        div.reference_phase(*align_run(windows=1), VDD / 2)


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
