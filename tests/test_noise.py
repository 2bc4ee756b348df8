"""Noise budget and model bench arithmetic"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model  # noqa: E402
import noise  # noqa: E402
import spice  # noqa: E402
from edge_wave import VDD, wave  # noqa: E402

PERIOD = 250e-12
CHARGE = 0.2e-15
AMPLITUDE = 1.5e3  # s/C, so 0.2 fC moves an edge by up to 0.3 ps


def isf(phase):
    return AMPLITUDE * np.sin(2 * np.pi * np.asarray(phase))


def kicked_ring(phases, charge, spacing=noise.RING_SPACING):
    """Reference and kicked edges of an ideal ring whose kicks follow isf exactly."""
    count = spacing * len(phases) + spacing + 1
    reference = 1e-9 + PERIOD * np.arange(count)
    kicks = reference[spacing * np.arange(len(phases))] + np.asarray(phases) * PERIOD
    kicked = reference.copy()
    for time, phase in zip(kicks, phases):
        kicked[reference > time] += isf(phase) * charge
    return reference, kicked, kicks


def sampled_isf(charge_used, charge_run=CHARGE, count=40):
    phases = noise.stratified_phases(count, 0, 1)
    reference, kicked, kicks = kicked_ring(phases, charge_run)
    shifts = noise.edge_shifts(reference, kicked, kicks)
    return phases, noise.sensitivity(shifts, charge_used)


def test_sensitivity_recovers_a_known_isf():
    print("recovering a sine impulse sensitivity from 40 synthetic kicks")
    phases, values = sampled_isf(CHARGE)
    assert np.allclose(values, isf(phases), rtol=1e-6, atol=1e-3)


def test_white_jitter_of_a_known_isf():
    print("white jitter of a sine sensitivity against its closed form")
    phases, values = sampled_isf(CHARGE)
    psd = 4e-23
    sigma = math.sqrt(noise.white_variance(values, np.full(len(phases), psd),
                                          PERIOD / len(phases)))
    expected = math.sqrt(PERIOD * AMPLITUDE ** 2 / 2 * psd / 2)
    assert sigma == pytest.approx(expected, rel=1e-3)


def test_kick_charge_factor_of_two_shows():
    print("a run kicked with twice the charge that the arithmetic assumes")
    _, right = sampled_isf(2 * CHARGE, charge_run=2 * CHARGE)
    _, wrong = sampled_isf(CHARGE, charge_run=2 * CHARGE)
    psd = np.full(right.size, 4e-23)
    ratio = math.sqrt(noise.white_variance(wrong, psd, PERIOD / psd.size)
                      / noise.white_variance(right, psd, PERIOD / psd.size))
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_paired_kicks_cancel_the_square_term():
    print("kicks of both signs with a response that has a square term")
    phases = noise.stratified_phases(20, 0, 1)
    reference, _, kicks = kicked_ring(phases, CHARGE)
    runs = []
    for sign in (1.0, -1.0):
        edges = reference.copy()
        for time, phase in zip(kicks, phases):
            linear = isf(phase) * sign * CHARGE
            edges[reference > time] += linear + 0.3 * linear ** 2 / 1e-12
        runs.append(edges)
    shifts = noise.edge_shifts(runs[1], runs[0], kicks) / 2
    assert np.allclose(noise.sensitivity(shifts, CHARGE), isf(phases), rtol=1e-6, atol=1e-3)
    single = noise.edge_shifts(reference, runs[0], kicks)
    assert not np.allclose(noise.sensitivity(single, CHARGE), isf(phases), rtol=1e-2, atol=1.0)


def test_phase_errors_catch_a_drifting_plan():
    print("kick phases checked against the edges, on time and with the period 1 % off")
    edges = 1e-9 + PERIOD * np.arange(40)
    phases = [0.1, 0.5, 0.95]
    times = [edges[10 * k] + p * PERIOD for k, p in enumerate(phases)]
    assert np.allclose(noise.phase_errors(edges, times, phases), 0.0, atol=1e-9)
    drifted = 1e-9 + 1.01 * PERIOD * np.arange(40)
    errors = noise.phase_errors(drifted, times, phases)
    expected = [(k * 10 + p) / 1.01 % 1 - p for k, p in enumerate(phases)]
    assert errors == pytest.approx(expected, abs=1e-6)
    assert errors[2] == pytest.approx(-0.2069, abs=1e-3)
    with pytest.raises(ValueError):
        noise.phase_errors(edges, [0.5e-9], [0.0])


def test_a_late_edge_is_positive():
    print("a kick that delays the edges gives a positive sensitivity")
    reference = 1e-9 + PERIOD * np.arange(8)
    kicked = reference.copy()
    kicked[3:] += 0.1e-12
    shifts = noise.edge_shifts(reference, kicked, [reference[2] + 0.3 * PERIOD], later=2)
    assert noise.sensitivity(shifts, CHARGE)[0] == pytest.approx(0.1e-12 / CHARGE)


def test_edge_shifts_refuse_missing_edges():
    print("kicks without an edge before them or enough edges after them")
    reference = 1e-9 + PERIOD * np.arange(6)
    with pytest.raises(ValueError):
        noise.edge_shifts(reference, reference, [0.5e-9])
    with pytest.raises(ValueError):
        noise.edge_shifts(reference, reference, [reference[-2] + 1e-12])
    with pytest.raises(ValueError):
        noise.edge_shifts(reference, reference[:2], [reference[0] + 1e-12])
    with pytest.raises(ValueError):
        noise.sensitivity([1e-13], 0.0)


def test_flicker_gain_keeps_pull_up_and_pull_down_apart():
    print("flicker gain splits a node's rising and falling halves")
    phases = np.array(noise.stratified_phases(40, 0, 1))
    values = isf(phases)
    rising = phases < 0.5
    up, down = noise.flicker_gain(values, np.full(phases.size, 1e-12), rising, PERIOD / 40)
    expected = AMPLITUDE * 1e-6 * PERIOD / np.pi
    assert up == pytest.approx(expected, rel=1e-2)
    assert down == pytest.approx(-expected, rel=1e-2)
    with pytest.raises(ValueError):
        noise.flicker_gain(values, np.full(phases.size, -1.0), rising, PERIOD / 40)


def test_transition_windows_of_a_trapezoid():
    print("transition windows of a node that rises in 20 % and falls in 10 % of a period")
    time = PERIOD * np.linspace(0, 3, 3001)
    phase = (time / PERIOD) % 1
    value = np.interp(phase, [0, 0.1, 0.3, 0.6, 0.7, 1.0], [0, 0, 0.7, 0.7, 0, 0])
    windows = noise.transition_windows(time, value, PERIOD, PERIOD, margin=0.0)
    assert len(windows) == 2
    assert windows[0] == pytest.approx((0.1, 0.3), abs=0.003)
    assert windows[1] == pytest.approx((0.6, 0.7), abs=0.003)


def test_kick_plan_weights_cover_the_windows():
    print("kick weights add up to each window's length")
    plan = noise.kick_plan({"mx": [(0.0, 1.0)], "fb": [(0.1, 0.3), (0.9, 1.05)]},
                           {"mx": 9, "fb": 5}, PERIOD)
    weights = {node: sum(w for n, _, w in plan if n == node) for node in ("mx", "fb")}
    assert weights["mx"] == pytest.approx(PERIOD)
    assert weights["fb"] == pytest.approx(0.35 * PERIOD)
    assert all(0 <= phase < 1 for _, phase, _ in plan)
    assert len(plan) == 19


def test_white_variance_weights_samples():
    print("a sample standing for twice the time counts twice")
    assert noise.white_variance([1.0, 1.0], [2.0, 2.0], [1.0, 2.0]) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        noise.white_variance([1.0, 1.0], [2.0, 2.0], [1.0, 0.0])


def test_flicker_change_matches_numeric_integral():
    print("reference-cycle change of a 1/f period noise against a numeric integral")
    gain, period = 1e-15, 4e-9
    frequency = np.logspace(-3, 4, 200001) / period
    x = frequency * period
    weight = 4 * np.sin(np.pi * x) ** 2 * np.sinc(x) ** 2
    numeric = math.sqrt(np.trapezoid(gain ** 2 / frequency * weight, frequency))
    assert noise.flicker_change(gain) == pytest.approx(numeric, rel=1e-2)
    assert noise.flicker_change(2 * gain) == pytest.approx(2 * numeric, rel=1e-2)


def test_split_psd_recovers_floor_and_corner():
    print("white floor and flicker coefficient of a synthetic spectrum")
    frequency = np.logspace(3, 10, 15)
    white, coefficient = 4e-23, 3e-17
    psd = white + coefficient / frequency
    found = noise.split_psd(frequency, psd)
    assert found[0] == pytest.approx(white, rel=0.02)
    assert found[1] == pytest.approx(coefficient, rel=0.02)
    with pytest.raises(ValueError):
        noise.split_psd(frequency, -psd)
    with pytest.raises(ValueError):
        noise.split_psd(frequency[:3], psd[:3])


def test_integration_of_known_spectra():
    print("integrating flat and 1/f^2 spectra")
    frequency = np.logspace(3, 9, 13)
    assert noise.integrate_log(frequency, np.full(13, 2.0), 1e4, 1e8) == pytest.approx(
        2.0 * (1e8 - 1e4), rel=1e-9)
    assert noise.integrate_log(frequency, 1.0 / frequency ** 2, 1e4, 1e8) == pytest.approx(
        1e-4 - 1e-8, rel=1e-9)
    with pytest.raises(ValueError):
        noise.integrate_log(frequency, np.full(13, 2.0), 1e2, 1e8)
    with pytest.raises(ValueError):
        noise.integrate_log(frequency, np.zeros(13), 1e4, 1e8)


def test_phase_noise_of_white_period_jitter_integrates_back():
    print("free-running phase noise of white period jitter, integrated back to jitter")
    f0, sigma = 4e9, 50e-15
    frequency = np.logspace(4, 8, 41)
    spectrum = noise.phase_noise(f0, sigma, 0.0, frequency)
    jitter = math.sqrt(2 * noise.integrate_log(frequency, spectrum, 1e4, 1e8)) / (2 * math.pi * f0)
    expected = sigma * math.sqrt(f0 / (2 * math.pi ** 2) * (1 / 1e4 - 1 / 1e8))
    assert jitter == pytest.approx(expected, rel=1e-6)
    doubled = noise.phase_noise(f0, 2 * sigma, 0.0, frequency)
    assert doubled[0] / spectrum[0] == pytest.approx(4.0)


def test_flip_point_in_either_order():
    print("detector flip from decisions given in rising and falling order")
    offsets = [-3.0, -1.0, 0.5, 2.0, 4.0]
    decisions = [0, 0, 1, 1, 1]
    assert model.flip_point(offsets, decisions) == pytest.approx((-0.25, 0.0))
    assert model.flip_point(offsets[::-1], decisions[::-1]) == pytest.approx((-0.25, 0.0))


def test_flip_point_refuses_bad_decisions():
    print("no flip, a swapped sign and a garbled decision")
    with pytest.raises(ValueError):
        model.flip_point([-1.0, 1.0], [1, 1])
    with pytest.raises(ValueError):
        model.flip_point([-2.0, -1.0, 1.0, 2.0], [1, 1, 0, 0])
    with pytest.raises(ValueError):
        model.flip_point([-1.0, 1.0], [0, 2])


def parameters():
    bands = {(temp, band): [200.0 + band + temp / 10, 250.0 + band + temp / 10,
                            300.0 + band + temp / 10]
             for temp in model.TEMPS for band in (0, 8, 31)}
    values = {key: 1.0 for key in model.SCALAR_KEYS}
    values.update({"corner": "tt", "vdd": 0.7, "temp_c": 25.0, "n": 16, "ref_period_ps": 4000.0,
                   "div_delay_ps": 40.0, "ring_thermal_ps": 0.05, "injection_carry": -0.358,
                   "sel_open_ps": 60.0, "sel_close_ps": 55.0, "fb_high_ui": 0.47,
                   "dco_band": bands,
                   "dly_ps": {code: 100.0 + code / 10 for code in model.DLY_CODES}})
    return values


def test_parameter_file_has_every_key(tmp_path):
    print("writing a parameter file and reading it back with the model's reader")
    import params
    path = tmp_path / "model.params"
    model.write_params(path, parameters())
    keys = {line.split()[0] for line in path.read_text().splitlines()
            if line and not line.startswith("#")}
    assert keys == {"corner", "dco_band", "dly_ps", *model.SCALAR_KEYS}
    read = params.read(path)
    assert read["div_delay_ps"] == pytest.approx(40.0)
    assert read["dco_band"][(100.0, 31)] == pytest.approx([241.0, 291.0, 341.0])
    assert read["dly_ps"][511] == pytest.approx(151.1)
    assert read["injection_carry"] == pytest.approx(-0.358)
    assert (read["sel_open_ps"], read["sel_close_ps"], read["fb_high_ui"]) == pytest.approx(
        (60.0, 55.0, 0.47))


@pytest.mark.parametrize("key", ["apd_offset_ps", "corner", "dly_ps", "sel_close_ps"])
def test_parameter_file_refuses_a_missing_measure(tmp_path, key):
    print(f"parameter file without {key}")
    values = parameters()
    del values[key]
    with pytest.raises(spice.SimulationError):
        model.write_params(tmp_path / "model.params", values)


def test_parameter_file_refuses_a_failed_measure(tmp_path):
    print("parameter file with a measure that is not a number")
    values = parameters()
    values["bbpd_offset_ps"] = float("nan")
    with pytest.raises(spice.SimulationError):
        model.write_params(tmp_path / "model.params", values)
    values = parameters()
    values["dco_band"][(0.0, 8)] = [200.0, 250.0]
    with pytest.raises(spice.SimulationError):
        model.write_params(tmp_path / "model.params", values)


def fake_runner(root, text, code=0):
    folder = root / "model"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run_model.py").write_text(f"import sys\nprint({text!r})\nsys.exit({code})\n")


def test_model_relay(tmp_path):
    print("relaying the model's figures, with a missing runner, a missing figure and a failure")
    params = tmp_path / "model.params"
    params.write_text("corner tt\n")
    with pytest.raises(spice.SimulationError, match="missing"):
        model.relay_model(params, tmp_path / "out", root=tmp_path)
    lines = "\n".join(f"{name} = {k + 1}" for k, name in enumerate(model.MODEL_FIGURES))
    fake_runner(tmp_path, lines)
    figures = model.relay_model(params, tmp_path / "out", root=tmp_path)
    assert figures["rj_ps"] == 1 and figures["cold_start_us"] == 6
    fake_runner(tmp_path, lines.replace("loop_bw_mhz = 4", "loop bandwidth unknown"))
    with pytest.raises(spice.SimulationError, match="loop_bw_mhz"):
        model.relay_model(params, tmp_path / "out", root=tmp_path)
    fake_runner(tmp_path, lines, code=1)
    with pytest.raises(spice.SimulationError, match="exited 1"):
        model.relay_model(params, tmp_path / "out", root=tmp_path)


def drifting_ring(phases, charge, drift=2e-16, square=0.0):
    """Edges of one run: unkicked slots around every four kicks, period drifting by drift a period."""
    spacing = noise.RING_SPACING
    slots = [None, None]
    for index in range(len(phases)):
        if index and index % 4 == 0:
            slots.append(None)
        slots.append(index)
    slots += [None, None]
    count = spacing * len(slots) + spacing + 1
    periods = PERIOD + drift * np.arange(count - 1)
    edges = 1e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    starts = edges[spacing * np.arange(len(slots))]
    kicks, references = [], []
    for start, index in zip(starts, slots):
        if index is None:
            references.append(start + PERIOD / 2)
            continue
        time = start + phases[index] * PERIOD
        linear = isf(phases[index]) * charge
        edges[edges > time] += linear + square * linear ** 2 / 1e-12
        kicks.append(time)
    return edges, kicks, references


def test_referenced_shifts_recover_a_known_isf_on_a_drifting_ring():
    print("one run of 40 kicks read against its unkicked slots, period drifting 0.2 fs a cycle")
    phases = noise.stratified_phases(40, 0, 1)
    edges, kicks, references = drifting_ring(phases, CHARGE)
    found = noise.sensitivity(noise.referenced_shifts(edges, kicks, references), CHARGE)
    assert np.allclose(found, isf(phases), rtol=1e-6, atol=1e-3)
    assert not np.allclose(noise.sensitivity(noise.referenced_shifts(edges, kicks, references),
                                             2 * CHARGE), isf(phases), rtol=0.1, atol=1.0)
    late = noise.referenced_shifts(edges, kicks, references)
    assert late[phases.index(0.2625)] > 0


def test_referenced_shifts_keep_a_square_term():
    print("a square term in the response stays in one-sign shifts, as the notes state")
    phases = noise.stratified_phases(20, 0, 1)
    edges, kicks, references = drifting_ring(phases, CHARGE, square=0.3)
    shifts = noise.referenced_shifts(edges, kicks, references)
    linear = isf(phases) * CHARGE
    assert np.allclose(shifts, linear + 0.3 * linear ** 2 / 1e-12, rtol=1e-6, atol=1e-20)
    assert not np.allclose(shifts, linear, rtol=1e-3, atol=1e-20)


def test_referenced_shifts_refuse_bad_input():
    print("kicks outside the unkicked slots, one unkicked slot, too few and garbled edges")
    phases = noise.stratified_phases(8, 0, 1)
    edges, kicks, references = drifting_ring(phases, CHARGE)
    with pytest.raises(ValueError):
        noise.referenced_shifts(edges, kicks, references[2:])
    with pytest.raises(ValueError):
        noise.referenced_shifts(edges, kicks[:1], references[:1])
    with pytest.raises(ValueError):
        noise.referenced_shifts(edges[:3], kicks, references)
    garbled = edges.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        noise.referenced_shifts(garbled, kicks, references)
    with pytest.raises(ValueError):
        noise.referenced_shifts(edges[::-1], kicks, references)


def test_settling_period_extrapolates_half_steps():
    print("a period settling from 2 ps short, its error falling by 0.5 and by 0.6 a cycle")
    for ratio in (0.5, 0.6):
        periods = PERIOD - 2e-12 * ratio ** np.arange(8)
        edges = np.concatenate(([0.0], np.cumsum(periods)))
        assert noise.settling_period(edges) == pytest.approx(PERIOD, rel=1e-9, abs=0)
        assert abs(periods[-1] - PERIOD) > 1e-3 * abs(periods[0] - PERIOD)
    assert noise.settling_period(1e-9 + np.arange(6) * PERIOD) == pytest.approx(PERIOD, rel=1e-9,
                                                                                abs=0)
    jump = np.concatenate(([0.0], np.cumsum([PERIOD, PERIOD, 1.5 * PERIOD])))
    assert noise.settling_period(jump) == pytest.approx(1.5 * PERIOD, rel=1e-9, abs=0)
    slow = np.concatenate(([0.0], np.cumsum(PERIOD - 2e-12 * 0.9 ** np.arange(3))))
    assert noise.settling_period(slow) == pytest.approx(PERIOD - 2e-12 * 0.81, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        noise.settling_period(edges[:3])
    with pytest.raises(ValueError):
        noise.settling_period(edges[::-1])


# Read the divider's window run

SETTLE = 1000e-12


def window_run(high=0.47, open_ps=60.0, late_ps=95.0, close_ps=55.0, delay_ps=40.0,
               ref_low_at_open=True):
    """fb with eight free pulses, a window around the Nth rise at 2100 ps and a late injection."""
    period = 250.0
    rises = 100.0 + period * np.arange(9)
    nth = rises[-1]
    fall = rises[-2] + high * period
    opened, injected = fall + open_ps, nth + late_ps
    closed = injected + close_ps
    time = np.arange(0.0, injected + period, 0.25)
    falls = list(rises[:-1] + high * period) + [injected + high * period]
    reference = ([injected], [injected + 1000.0]) if ref_low_at_open else ([], [])
    waves = {"fb": wave(time, rises, falls), "fb_div": wave(time, [nth + delay_ps], []),
             "ref_inj": wave(time, *reference, high=not ref_low_at_open),
             "sel": wave(time, [opened], [closed])}
    return {"t": time * 1e-12, **waves}


def test_window_delays_known_answer():
    print("window run with fb high 0.47 of a period, open 60 ps, close 55 ps, fb_div 40 ps")
    delays = model.window_delays(window_run(), VDD, SETTLE)
    assert delays["div_delay_ps"] == pytest.approx(40.0, abs=1e-6)
    assert delays["sel_open_ps"] == pytest.approx(60.0, abs=1e-6)
    assert delays["sel_close_ps"] == pytest.approx(55.0, abs=1e-6)
    assert delays["fb_high_ui"] == pytest.approx(0.47, abs=1e-9)

    # the close follows the injected edge, not the Nth rise, and the open follows the fall
    later = model.window_delays(window_run(high=0.53, late_ps=120.0), VDD, SETTLE)
    assert later["sel_close_ps"] == pytest.approx(55.0, abs=1e-6)
    assert later["sel_open_ps"] == pytest.approx(60.0, abs=1e-6)
    assert later["fb_high_ui"] == pytest.approx(0.53, abs=1e-9)


@pytest.mark.parametrize("garble, match", [
    ({"ref_low_at_open": False}, "ref_inj"),
    ({"late_ps": -20.0}, "out of order"),
    ({"open_ps": 200.0}, "no fb rise"),
])
def test_window_delays_refuse_a_garbled_run(garble, match):
    print(f"window run with {garble}")
    with pytest.raises(ValueError, match=match):
        model.window_delays(window_run(**garble), VDD, SETTLE)


def test_window_delays_refuse_a_run_without_a_window():
    print("a run whose only window opens before the settling time")
    with pytest.raises(ValueError, match="no sel rise"):
        model.window_delays(window_run(), VDD, 2100e-12)


# Find the bands that the ratios settle in

def geometric_rows(bands, step=0.0207, cold=175.0, drift=0.0244):
    """Band rows 2.07 % apart at fine 2048, 10 % either side, 2.44 % slower at 100 C."""
    rows = {}
    for band in bands:
        for temp in model.TEMPS:
            centre = cold * (1 + step) ** band * (1 + drift * temp / 100)
            rows[(temp, band)] = [0.9 * centre, centre, 1.1 * centre]
    return rows


def nearest_bands(temps, step=0.0207, cold=175.0, drift=0.0244, faster_from=32):
    """The bands either side of each ratio's period at fine 2048, worked out band by band."""
    wanted = set()
    for temp in temps:
        centres = [cold * (1 + step) ** band * (1 + drift * temp / 100)
                   * (0.95 if band >= faster_from else 1.0) for band in range(32)]
        for ratio in model.RATIOS:
            target = 4000.0 / ratio
            below = max(band for band in range(32) if centres[band] < target)
            wanted.update((below, below + 1))
    return sorted(wanted)


def test_settle_bands_from_measured_bands():
    print("settle bands of N = 14 to 19 on a geometric ring, from every band and from three")
    every = geometric_rows(range(32))
    assert model.settle_bands(every, {}, (0.0, 100.0)) == nearest_bands((0.0, 100.0))
    assert model.settle_bands(every, {}, (0.0,)) == nearest_bands((0.0,))
    assert nearest_bands((0.0,)) != nearest_bands((100.0,))

    # three bands of a geometric ring already place every ratio, and centre periods move it
    three = geometric_rows((0, 9, 31))
    assert model.settle_bands(three, {}, (0.0, 100.0)) == nearest_bands((0.0, 100.0))
    faster = {key: 0.95 * row[1] for key, row in geometric_rows(range(10, 31)).items()}
    rows = {**geometric_rows((0, 9)), **{key: [0.95 * period for period in row]
                                        for key, row in geometric_rows((31,)).items()}}
    picked = model.settle_bands(rows, faster, (0.0,))
    assert picked == nearest_bands((0.0,), faster_from=10) != nearest_bands((0.0,))


def test_settle_bands_refuse_rows_at_one_temperature():
    rows = {key: row for key, row in geometric_rows((0, 31)).items() if key[0] == 0.0}
    with pytest.raises(spice.SimulationError):
        model.settle_bands(rows, {}, (0.0,))
    rows = geometric_rows((0, 31))
    with pytest.raises(spice.SimulationError):
        model.settle_bands(rows, {(0.0, 12): 260.0}, (0.0,))


def test_centre_periods_measure_only_missing_bands_in_bounded_rounds(monkeypatch):
    print("fine-2048 runs: the first round at the bands the rows point at, a second where the "
          "new periods point elsewhere, and no third")
    truth = geometric_rows(range(32))
    asked = []

    def period(env, band, fine, temp):
        asked.append((band, fine, temp))
        return truth[(temp, band)][1]

    class Pool:
        def submit(self, function, *args):
            class Done:
                def result(self, value=function(*args)):
                    return value
            return Done()

    monkeypatch.setattr(model, "dco_period", period)
    rows = {key: truth[key] for key in truth if key[1] in (0, 9, 31)}
    centres, left = model.centre_periods({"temp": 25.0}, Pool(), rows)
    wanted = nearest_bands((0.0, 25.0, 100.0))
    assert left == []
    assert {band for _, band in centres} == set(wanted) - {0, 9, 31}
    assert all(fine == 2048 for _, fine, _ in asked)
    assert len(asked) == len(set(asked)) == 2 * len({band for _, band in centres})
    monkeypatch.setattr(model, "SETTLE_ROUNDS", 0)
    assert model.centre_periods({"temp": 25.0}, Pool(), rows)[1]


def test_parameter_file_writes_centre_periods(tmp_path):
    import params
    values = parameters()
    values["dco_centre"] = {(0.0, 12): 262.0, (100.0, 12): 272.0}
    path = tmp_path / "model.params"
    model.write_params(path, values)
    assert params.read(path)["dco_centre"] == {(0.0, 12): 262.0, (100.0, 12): 272.0}
    values["dco_centre"][(0.0, 12)] = float("nan")
    with pytest.raises(spice.SimulationError):
        model.write_params(path, values)


def test_lock_bands_read_from_the_model_output():
    text = ("N 14: locked after 1854 reference cycles in band 11\n"
            "N 15: no lock within 50000 reference cycles\n"
            "N 16: locked after 1351 reference cycles in band 8\n"
            "N 17: locked after 2150 reference cycles\n")
    assert model.lock_bands(text) == {14: 11, 16: 8}
    assert model.lock_bands("") == {}
