"""Tests of the loop measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
N = 16
T_REF = 4e-9
F_REF = 1 / T_REF
T_OUT = T_REF / N
LATENCY = 60e-12


def mdll_edges(deltas, n=N, latency=LATENCY, jitter=None):
    """Output edges of an MDLL whose ring runs delta late over each reference cycle.

    The injected edge is taken at each reference edge plus latency (and jitter) and the ring
    restarts from it, so the injected period is delta shorter than the free-running ones.
    """
    shifts = np.zeros(len(deltas) + 1) if jitter is None else np.asarray(jitter)
    edges = []
    for cycle, delta in enumerate(deltas):
        ring_period = (T_REF + delta) / n
        start = cycle * T_REF + latency + shifts[cycle]
        edges.extend(start + ring_period * np.arange(n))
    edges.append(len(deltas) * T_REF + latency + shifts[-1])
    reference = T_REF * np.arange(len(deltas) + 1)
    return np.array(edges), reference


# Check crossings

def test_crossings_of_known_waveform():
    t, v = np.loadtxt(CASES / "measure_pwl.txt", unpack=True)
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.625e-9, 2.4375e-9], abs=1e-18)
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([1.25e-9, 4.5e-9], abs=1e-18)
    both = measure.crossings(t, v, 0.5, "both")
    assert both == pytest.approx([0.625e-9, 1.25e-9, 2.4375e-9, 4.5e-9], abs=1e-18)


def test_crossings_of_garbled_file_raise():
    t, v = np.loadtxt(CASES / "measure_pwl_garbled.txt", unpack=True)
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, "rise")
    with pytest.raises(ValueError):
        measure.crossings(t, np.nan_to_num(v), 0.5, "rise")


@pytest.mark.parametrize("t, v, direction", [
    ([], [], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, np.inf], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
])
def test_crossings_reject_bad_input(t, v, direction):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, direction)


# Check cycles and period error

def test_split_cycles_starts_each_cycle_at_injected_edge():
    edges, reference = mdll_edges([2e-12] * 5)
    counts, cycles = measure.split_cycles(edges, reference, N)
    assert list(counts) == [N] * 5
    assert [cycle[0] for cycle in cycles] == pytest.approx(reference[:-1] + LATENCY, abs=1e-18)


def test_split_cycles_tolerates_jitter_on_injected_edge():
    jitter = np.array([0.0, -3e-12, 2e-12, -1e-12, 3e-12, 0.0])
    edges, reference = mdll_edges([0.0] * 5, jitter=jitter)
    counts, cycles = measure.split_cycles(edges, reference, N)
    assert list(counts) == [N] * 5
    assert [cycle[0] for cycle in cycles] == pytest.approx(reference[:-1] + LATENCY + jitter[:-1],
                                                           abs=1e-18)


def test_split_cycles_counts_missing_and_extra_edges():
    edges, reference = mdll_edges([0.0] * 5)
    missing = np.delete(edges, 2 * N + 5)
    extra = np.sort(np.append(edges, 3 * T_REF + LATENCY + 0.5 * T_OUT))
    assert list(measure.split_cycles(missing, reference, N)[0]) == [N, N, N - 1, N, N]
    assert list(measure.split_cycles(extra, reference, N)[0]) == [N, N, N, N + 1, N]


def test_period_error_of_two_ps_on_injected_edge():
    worst, errors = measure.period_error(*mdll_edges([2e-12] * 6), N)
    assert worst == pytest.approx(2.0, abs=1e-6)
    assert errors == pytest.approx([2.0] * 6, abs=1e-6)


def test_period_error_sign_does_not_matter():
    worst, _ = measure.period_error(*mdll_edges([-2e-12] * 6), N)
    assert worst == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("deltas", [[1e-12, 3e-12, 0.5e-12], [3e-12, 0.5e-12, 1e-12]])
def test_period_error_picks_worst_in_either_order(deltas):
    worst, errors = measure.period_error(*mdll_edges(deltas), N)
    assert worst == pytest.approx(3.0, abs=1e-6)
    assert errors == pytest.approx([d * 1e12 for d in deltas], abs=1e-6)


def test_period_error_with_long_latency():
    worst, _ = measure.period_error(*mdll_edges([2e-12] * 4, latency=0.8 * T_OUT), N)
    assert worst == pytest.approx(2.0, abs=1e-6)


def test_period_error_raises_on_wrong_count():
    edges, reference = mdll_edges([2e-12] * 4)
    with pytest.raises(ValueError, match="edges"):
        measure.period_error(np.delete(edges, N + 3), reference, N)
    with pytest.raises(ValueError):
        measure.period_error(edges[:N // 2], reference, N)
    with pytest.raises(ValueError):
        measure.period_error([], reference, N)


# Check the spur

def test_spur_of_sinusoidal_phase_modulation():
    index = np.arange(8 * N)
    amplitude = 1e-12
    edges = index * T_OUT + amplitude * np.cos(2 * np.pi * index / N + 0.3)
    # Sideband to carrier is phi_1 / 2 with phi_1 = 2 pi A / T
    expected = 20 * math.log10(math.pi * amplitude / T_OUT)
    assert expected == pytest.approx(-38.016, abs=1e-3)
    assert measure.spur_dbc(edges, N, F_REF) == pytest.approx(expected, abs=0.01)


def test_spur_of_two_ps_on_injected_edge():
    edges, _ = mdll_edges([2e-12] * 8)
    # The ring's sawtooth of j * delta / N has its f_ref component delta / (2 N sin(pi / N))
    component = 2e-12 / (2 * N * math.sin(math.pi / N))
    expected = 20 * math.log10(2 * math.pi * component / T_OUT)
    assert expected == pytest.approx(-41.882, abs=1e-3)
    assert measure.spur_dbc(edges[:-1], N, F_REF) == pytest.approx(expected, abs=0.01)


def test_spur_of_clean_edges_is_low():
    edges, _ = mdll_edges([0.0] * 4)
    assert measure.spur_dbc(edges[:-1], N, F_REF) < -150


def test_spur_raises_on_partial_cycle_and_bad_units():
    edges, _ = mdll_edges([2e-12] * 4)
    with pytest.raises(ValueError, match="whole number"):
        measure.spur_dbc(edges, N, F_REF)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges[:-1] * 1e12, N, F_REF)
    with pytest.raises(ValueError):
        measure.spur_dbc(np.full(2 * N, np.nan), N, F_REF)


# Check the duty cycle

def test_duty_of_known_clock():
    rises = T_OUT * np.arange(20)
    falls = rises + 0.45 * T_OUT
    assert measure.duty_pct(rises, falls) == pytest.approx(45.0, abs=1e-9)
    assert measure.duty_pct(falls, rises + T_OUT) == pytest.approx(55.0, abs=1e-9)


def test_duty_raises_on_missing_fall():
    rises = T_OUT * np.arange(20)
    falls = np.delete(rises + 0.45 * T_OUT, 7)
    with pytest.raises(ValueError):
        measure.duty_pct(rises, falls)
    with pytest.raises(ValueError):
        measure.duty_pct(rises, [])


# Check e_k

def test_e_k_signs_and_values():
    offsets = np.array([1.5e-12, -2.0e-12, 0.5e-12])
    reference = T_REF * np.arange(1, 4)
    # Each ring run ends with its Nth fb edge offset from the reference edge
    fb = np.concatenate([ref + offset + T_OUT * np.arange(1 - N, 1)
                         for ref, offset in zip(reference, offsets)])
    assert measure.e_k(fb, reference) == pytest.approx([1.5, -2.0, 0.5], abs=1e-6)


def test_e_k_raises_without_nearby_fb_edge():
    fb = T_OUT * np.arange(40)
    with pytest.raises(ValueError):
        measure.e_k(fb, [10 * T_OUT, 80 * T_OUT])
    with pytest.raises(ValueError):
        measure.e_k(np.delete(fb, range(18, 23)), [20 * T_OUT])
    with pytest.raises(ValueError):
        measure.e_k([], [T_REF])


# Check lock

def lock_inputs(**changes):
    inputs = dict(counts=[N] * 16, e_k_ps=[1.0, -1.0] * 8, period_ps=250.0,
                  fine_codes=[2047, 2048, 2049, 2048] * 4, settled=True, n=N)
    inputs.update(changes)
    return inputs


def test_locked_when_every_rule_holds():
    assert measure.locked(**lock_inputs()) == 1
    assert measure.locked(**lock_inputs(e_k_ps=[31.0] + [0.0] * 15)) == 1
    assert measure.locked(**lock_inputs(fine_codes=[2046, 2050] * 8)) == 1


@pytest.mark.parametrize("changes", [
    {"counts": [N - 1] + [N] * 15},
    {"counts": [N] * 15 + [N + 1]},
    {"e_k_ps": [31.25] + [0.0] * 15},
    {"e_k_ps": [0.0] * 15 + [-31.25]},
    {"fine_codes": [2045] + [2048] * 15},
    {"fine_codes": [2048] * 15 + [2051]},
    {"settled": False},
    {"settled": [True] * 15 + [False]},
])
def test_not_locked_when_a_rule_fails(changes):
    assert measure.locked(**lock_inputs(**changes)) == 0


@pytest.mark.parametrize("changes", [
    {"counts": []},
    {"e_k_ps": []},
    {"e_k_ps": [np.nan] * 16},
    {"fine_codes": []},
    {"period_ps": 0.0},
])
def test_locked_raises_on_missing_input(changes):
    with pytest.raises(ValueError):
        measure.locked(**lock_inputs(**changes))


def ring_inputs(**changes):
    inputs = lock_inputs(**changes)
    del inputs["settled"]
    return inputs


def test_ring_locked_leaves_out_trim():
    assert measure.ring_locked(**ring_inputs()) == 1
    assert measure.ring_locked(**ring_inputs(e_k_ps=[0.0] * 15 + [-31.0])) == 1


@pytest.mark.parametrize("changes", [
    {"counts": [N] * 15 + [N - 1]},
    {"e_k_ps": [0.0] * 15 + [31.25]},
    {"e_k_ps": [-31.25] + [0.0] * 15},
    {"fine_codes": [2048] * 15 + [2045]},
])
def test_ring_not_locked_when_a_rule_fails(changes):
    assert measure.ring_locked(**ring_inputs(**changes)) == 0


@pytest.mark.parametrize("changes", [
    {"counts": []},
    {"e_k_ps": [0.0] * 15 + [np.nan]},
    {"fine_codes": []},
    {"period_ps": -250.0},
])
def test_ring_locked_raises_on_missing_input(changes):
    with pytest.raises(ValueError):
        measure.ring_locked(**ring_inputs(**changes))


def test_locked_raises_on_empty_settled():
    with pytest.raises(ValueError):
        measure.locked(**lock_inputs(settled=[]))


# Check the rise times

def ramp(time_s, start_s, ramp_s, vdd=0.7):
    return vdd * np.clip((time_s - start_s) / ramp_s, 0.0, 1.0)


@pytest.mark.parametrize("ramp_ps", [20.0, 40.0])
def test_rise_time_of_a_straight_ramp(ramp_ps):
    time_s = np.linspace(0.0, 200e-12, 2001)
    value = ramp(time_s, 50e-12, ramp_ps * 1e-12)
    edge = 50e-12 + ramp_ps * 0.5e-12
    assert measure.rise_time_ps(time_s, value, 0.7, edge) == pytest.approx(0.6 * ramp_ps, abs=0.01)


def test_rise_time_fails_on_a_cut_edge_or_a_missing_time():
    time_s = np.linspace(0.0, 200e-12, 2001)
    cut = np.minimum(ramp(time_s, 50e-12, 20e-12), 0.5)
    with pytest.raises(ValueError):
        measure.rise_time_ps(time_s, cut, 0.7, 58e-12)
    with pytest.raises(ValueError):
        measure.rise_time_ps(time_s, ramp(time_s, 50e-12, 20e-12), 0.7, math.nan)


@pytest.mark.parametrize("ref, fb, gap", [(24.0, 20.0, 20.0), (20.0, 24.0, -100 * 4 / 24)])
def test_rise_mismatch_in_both_orders(ref, fb, gap):
    assert measure.rise_mismatch_pct(ref, fb) == pytest.approx(gap)


@pytest.mark.parametrize("ref, fb", [(20.0, 0.0), (-1.0, 20.0), (math.inf, 20.0)])
def test_rise_mismatch_fails_on_unusable_rises(ref, fb):
    with pytest.raises(ValueError):
        measure.rise_mismatch_pct(ref, fb)
