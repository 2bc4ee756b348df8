"""Tests of the model's parameter reader and output analysis"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import analysis  # noqa: E402
import params  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"


def nominal_text():
    return NOMINAL.read_text()


def without(key):
    return "\n".join(line for line in nominal_text().splitlines()
                     if not line.startswith(key + " "))


# Read the parameter file

def test_nominal_file_reads():
    values = params.read(NOMINAL)
    assert values["corner"] == "nominal"
    assert values["n"] == 16
    assert values["ref_period_ps"] == 4000
    assert values["dco_band"][(0.0, 16)] == [239.42, 268.41, 297.93]
    assert values["dly_ps"][511] == pytest.approx(54.41)
    assert values["apd_offset_ps"] == pytest.approx(-0.21)


def test_band_table_interpolates_linearly():
    temps, table = params.band_table(params.read(NOMINAL))
    assert temps == [0.0, 100.0]
    assert table[0.0][16] == pytest.approx([239.42, 268.41, 297.93])
    assert table[0.0][12][1] == pytest.approx((227.83 + 268.41) / 2)
    assert table[100.0][31][2] == pytest.approx(415.01)


def test_period_passes_through_the_table():
    values = params.read(NOMINAL)
    assert params.period(values, 16, 0, 0.0) == pytest.approx(239.42)
    assert params.period(values, 16, 2048, 100.0) == pytest.approx(274.96)
    assert params.period(values, 16, 4095, 50.0) == pytest.approx((297.93 + 305.20) / 2)
    assert params.period(values, 16, 1024, 0.0) < params.period(values, 16, 3072, 0.0)


def test_delay_table_is_relative_to_code_zero():
    delays = params.delay_table(params.read(NOMINAL))
    assert len(delays) == 512
    assert delays[0] == 0.0
    assert delays[32] == pytest.approx(6.81 / 2)
    assert delays[511] == pytest.approx(54.41)


@pytest.mark.parametrize("key", ["corner", "vdd", "n", "ref_jitter_ps", "injection_carry",
                                 "dly_ps", "dco_band"])
def test_missing_key_fails(key):
    with pytest.raises(params.ParameterError, match="missing"):
        params.parse(without(key))


@pytest.mark.parametrize("bad", [
    "div_delay_ps twenty",
    "div_delay_ps 20 ps",
    "ring_thermal ps 0.2",
    "dco_band 0 16 268.41 239.42 297.93",
    "dco_band 0 32 100 200 300",
    "dly_ps 600 1.0",
    "ring_thermal_ps -0.1",
    "n 20",
    "vdd nan",
])
def test_garbled_or_unphysical_line_fails(bad):
    with pytest.raises(params.ParameterError):
        params.parse(nominal_text() + "\n" + bad + "\n")


def test_injection_carry_reads_and_is_required():
    print("the nominal carry, another carry, none given, and out-of-range, garbled and repeated "
          "carries")
    assert params.read(NOMINAL)["injection_carry"] == pytest.approx(-0.358)
    values = params.parse(without("injection_carry") + "\ninjection_carry -0.541\n")
    assert values["injection_carry"] == pytest.approx(-0.541)
    with pytest.raises(params.ParameterError, match="missing injection_carry"):
        params.parse(without("injection_carry"))
    for bad in ("injection_carry 1.2", "injection_carry -0.36 ps", "injection_carry nan"):
        with pytest.raises(params.ParameterError):
            params.parse(without("injection_carry") + "\n" + bad + "\n")
    with pytest.raises(params.ParameterError, match="twice"):
        params.parse(nominal_text() + "\ninjection_carry -0.3\n")


def test_centre_periods_scale_their_bands_and_the_bands_between():
    print("fine-2048 periods at band 12 and both temperatures, 3 % above the line through 8 and 16")
    plain = params.read(NOMINAL)
    text = nominal_text() + "\ndco_centre 0 12 255.0\ndco_centre 100 12 261.0\n"
    values = params.parse(text)
    assert values["dco_centre"][(0.0, 12)] == 255.0
    _, before = params.band_table(plain)
    _, after = params.band_table(values)
    scale = 255.0 / before[0.0][12][1]
    assert after[0.0][12] == pytest.approx([period * scale for period in before[0.0][12]])
    assert after[0.0][10] == pytest.approx([p * (1 + scale) / 2 for p in before[0.0][10]])
    assert after[0.0][8] == pytest.approx(before[0.0][8])
    assert after[100.0][12][1] == pytest.approx(261.0)
    assert params.period(values, 12, 2048, 50.0) == pytest.approx(258.0)


@pytest.mark.parametrize("extra, match", [
    ("dco_centre 0 12 255.0\n", "different bands"),
    ("dco_centre 0 12 255.0\ndco_centre 50 12 258.0\n", "temperatures"),
    ("dco_centre 0 16 255.0\ndco_centre 100 16 261.0\n", "both"),
    ("dco_centre 0 12 255.0 260.0\n", "one period"),
    ("dco_centre 0 12 255.0\ndco_centre 0 12 256.0\n", "twice"),
])
def test_garbled_centre_periods_fail(extra, match):
    with pytest.raises(params.ParameterError, match=match):
        params.parse(nominal_text() + "\n" + extra)


def test_repeated_scalar_fails():
    with pytest.raises(params.ParameterError, match="twice"):
        params.parse(nominal_text() + "\nvdd 0.7\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParameterError):
        params.read(tmp_path / "none.params")


def test_table_order(tmp_path):
    path = tmp_path / "model.tab"
    params.write_table(params.read(NOMINAL), path)
    lines = path.read_text().split()
    assert lines[0] == "nominal"
    assert float(lines[1]) == 0.7
    assert float(lines[3]) == 16
    assert len(lines) == 1 + len(params.SCALARS) + len(params.OPTIONAL) + 2 + 2 * 32 * 3 + 512

    # the optional keys follow the scalars, at their defaults when the file leaves them out
    first = 1 + len(params.SCALARS)
    defaults = [default for _, default in params.OPTIONAL.values()]
    assert [float(value) for value in lines[first:first + len(defaults)]] == defaults

    # the model reads the carry right after the mux residue
    keys = list(params.SCALARS)
    assert keys.index("injection_carry") == keys.index("mux_residue_ps") + 1
    assert float(lines[1 + keys.index("injection_carry")]) == pytest.approx(-0.358)
    assert float(lines[1 + keys.index("mux_residue_ps")]) == pytest.approx(-0.154)


def test_optional_keys_read_in_their_table_order(tmp_path):
    print("a hysteresis, two kicks and a temperature slope given, the rest at their defaults")
    text = nominal_text() + ("bbpd_hysteresis_ps 0.2\nkick_2048_up_ps -9.3\n"
                             "kick_1024_down_ps 0.7\ndiv_delay_tc 0.015\n")
    values = params.parse(text)
    assert values["bbpd_hysteresis_ps"] == 0.2 and values["kick_1024_up_ps"] == 0.0
    path = tmp_path / "model.tab"
    params.write_table(values, path)
    lines = path.read_text().split()
    first = 1 + len(params.SCALARS)
    keys = list(params.OPTIONAL)
    assert float(lines[first + keys.index("kick_2048_up_ps")]) == -9.3
    assert float(lines[first + keys.index("kick_1024_down_ps")]) == 0.7
    assert float(lines[first + keys.index("div_delay_tc")]) == 0.015
    assert float(lines[first + keys.index("kick_2048_down_ps")]) == 0.0


@pytest.mark.parametrize("bad", ["bbpd_hysteresis_ps x", "bbpd_hysteresis_ps 40",
                                 "kick_2048_up_ps 1 2", "div_delay_tc nan"])
def test_garbled_optional_key_fails(bad):
    with pytest.raises(params.ParameterError):
        params.parse(nominal_text() + bad + "\n")


def test_repeated_optional_key_fails():
    with pytest.raises(params.ParameterError, match="twice"):
        params.parse(nominal_text() + "kick_2048_up_ps 1\nkick_2048_up_ps 2\n")


# Integrate a known time-error spectrum

RATE = 4e9


def known_errors(white_rms, tone_amplitude, tone_hz, count=2 ** 20, seed=3):
    generator = np.random.default_rng(seed)
    index = np.arange(count)
    return (white_rms * generator.standard_normal(count)
            + tone_amplitude * np.sin(2 * np.pi * tone_hz * index / RATE))


def test_white_noise_band_share():
    # a flat density puts (high - low) / (RATE / 2) of the variance in the band
    errors = known_errors(1e-12, 0.0, 1.0)
    expected = 1e-12 * math.sqrt((100e6 - 10e3) / (RATE / 2))
    measured = analysis.integrated_jitter(errors, RATE, 10e3, 100e6)
    assert measured == pytest.approx(expected, rel=0.03)


def test_tone_inside_and_outside_band():
    errors = known_errors(0.0, 2e-12, 1.0e6)
    assert analysis.integrated_jitter(errors, RATE, 10e3, 100e6) == pytest.approx(
        2e-12 / math.sqrt(2), rel=0.03)
    outside = known_errors(0.0, 2e-12, 250e6)
    assert analysis.integrated_jitter(outside, RATE, 10e3, 100e6) < 0.05e-12


def test_doubled_input_doubles_jitter():
    errors = known_errors(0.5e-12, 1e-12, 3.0e6)
    single = analysis.integrated_jitter(errors, RATE, 10e3, 100e6)
    double = analysis.integrated_jitter(2 * errors, RATE, 10e3, 100e6)
    assert double / single == pytest.approx(2.0, rel=1e-6)
    assert single == pytest.approx(math.sqrt((0.5e-12 * 0.2236) ** 2 + 0.5e-24), rel=0.05)


def test_short_record_and_bad_band_fail():
    with pytest.raises(analysis.AnalysisError):
        analysis.integrated_jitter(np.zeros(4096), RATE, 10e3, 100e6)
    with pytest.raises(analysis.AnalysisError):
        analysis.integrated_jitter(np.zeros(2 ** 20), RATE, 100e6, 10e3)
    with pytest.raises(analysis.AnalysisError):
        analysis.integrated_jitter([0.0, math.nan] * 2 ** 19, RATE, 10e3, 100e6)


def test_time_errors_remove_frequency_offset():
    period = 250e-12
    edges = 1e-9 + np.arange(1000) * period * (1 + 1e-4)
    edges[500] += 1e-12
    errors = analysis.time_errors(edges, period)
    assert np.argmax(np.abs(errors)) == 500
    assert errors[500] == pytest.approx(1e-12, rel=0.01)
    with pytest.raises(analysis.AnalysisError):
        analysis.time_errors(edges[::-1], period)


# Measure the tracking bandwidth

def decaying(tau, size, steps, length=400, noise=0.0, seed=5):
    generator = np.random.default_rng(seed)
    e = noise * generator.standard_normal(len(steps) * length)
    cycles = []
    for i, sign in enumerate(steps):
        cycle = i * length + length // 2
        e[cycle:(i + 1) * length] += sign * size * np.exp(-np.arange(length // 2) / tau)
        cycles.append(cycle)
    return e, cycles


def test_bandwidth_of_first_order_decay():
    e, cycles = decaying(tau=8.0, size=1.0, steps=[1, -1, 1, -1])
    bandwidth = analysis.loop_bandwidth(e, cycles, [1.0, -1.0, 1.0, -1.0], 150, 250e6)
    assert bandwidth == pytest.approx(250e6 / (2 * math.pi * 8.0), rel=0.03)


def test_bandwidth_sees_halved_time_constant_and_sign():
    e, cycles = decaying(tau=4.0, size=2.0, steps=[1, -1] * 8, noise=0.2)
    fast = analysis.loop_bandwidth(e, cycles, [2.0, -2.0] * 8, 150, 250e6)
    assert fast == pytest.approx(250e6 / (2 * math.pi * 4.0), rel=0.1)
    with pytest.raises(analysis.AnalysisError):
        analysis.loop_bandwidth(e, cycles, [-2.0, 2.0] * 8, 150, 250e6)


def test_bandwidth_without_recovery_fails():
    e = np.ones(2000)
    with pytest.raises(analysis.AnalysisError):
        analysis.loop_bandwidth(e, [500], [1.0], 400, 250e6)


# Read the testbench's output

import run_model  # noqa: E402
import simulate  # noqa: E402


def test_figures_parse_and_repeats_fail():
    text = "scenario cold, N 16\nlock_cycles = 1626\nFAIL cycle 3: e_k 40 ps\nfailures = 1\n"
    assert simulate.parse(text) == {"lock_cycles": 1626.0, "failures": 1.0}
    with pytest.raises(simulate.ModelError):
        simulate.parse(text + "failures = 0\n")


def test_edge_log_reads_and_garbled_fails(tmp_path):
    good = tmp_path / "edges.txt"
    good.write_text("1 -1750.0\n1 -1500.0\n2 -3750.0\n")
    assert run_model.read_edges(good, 4000.0) == pytest.approx([2250e-12, 2500e-12, 4250e-12])
    bad = tmp_path / "bad.txt"
    bad.write_text("1 -1750.0 3\n")
    with pytest.raises(simulate.ModelError):
        run_model.read_edges(bad, 4000.0)
    bad.write_text("1 x\n")
    with pytest.raises(simulate.ModelError):
        run_model.read_edges(bad, 4000.0)


def test_cold_starts_count_unlocked_ratios_apart_from_failed_checks(monkeypatch):
    outcomes = {14: (1626, 0), 15: (-1, 1), 16: (1500, 0), 17: (-1, 2), 18: (1700, 0),
                19: (1800, 1)}

    def run(binary, table, scenario, out, name, n, **options):
        taken, failures = outcomes[n]
        return {"lock_cycles": float(taken), "failures": float(failures)}, ""

    monkeypatch.setattr(simulate, "run", run)
    assert run_model.cold_starts("tb", "tab", "out", {}, 16) == (2, 1500, 2)
    assert run_model.cold_starts("tb", "tab", "out", {}, 15)[1] == -1


def test_ramps_sum_both_directions_and_count_an_unlocked_one(monkeypatch):
    print("ramps up and down with slips 1 and 2, then a ramp down that never locked")
    outcomes = {(0, 100): {"lock_cycles": 2000.0, "ramp_slips": 1.0, "ramp_lock_lost": 0.0,
                           "failures": 0.0, "cycles": 2.5e6},
                (100, 0): {"lock_cycles": 1800.0, "ramp_slips": 2.0, "ramp_lock_lost": 1.0,
                           "failures": 3.0, "cycles": 2.5e6}}
    asked = []

    def run(binary, table, scenario, out, name, temp, stop, **options):
        asked.append((scenario, name, temp, stop))
        return dict(outcomes[(temp, stop)]), ""

    monkeypatch.setattr(simulate, "run", run)
    slips, lost, tally = run_model.ramps("tb", "tab", "out", {})
    assert (slips, lost) == (3, 1)
    assert tally == {"failures": 3, "unlocked": 0}
    assert asked == [("ramp", "ramp_up", 0, 100), ("ramp", "ramp_down", 100, 0)]
    outcomes[(100, 0)] = {"lock_cycles": -1.0, "failures": 1.0, "cycles": 50000.0}
    assert run_model.ramps("tb", "tab", "out", {}) == (1, 0, {"failures": 1, "unlocked": 1})


def locked_log(path, period_ps=250.0, n=16, cycles=40, error_ps=0.0, late_ps=3.0):
    """An edge log of a locked loop: n edges a reference cycle, the injected one late_ps after
    the reference edge and its period error_ps longer than the others."""
    rows = []
    for cycle in range(1, cycles + 1):
        injected = -2000.0 + late_ps
        rows.append((cycle, injected))
        for k in range(1, n):
            rows.append((cycle, injected + k * (4000.0 - period_ps - error_ps) / (n - 1)))
    # each cycle's edges run from its reference edge to the next, so the later ones belong to
    # the next lck interval
    lines = []
    for cycle, offset in rows:
        lines.append(f"{cycle + 1 if offset > 0 else cycle} "
                     f"{offset - 4000.0 if offset > 0 else offset:.5f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_lock_figures_read_a_known_period_error(tmp_path):
    print("a locked log whose injected period is 0, 0.5 and 2 ps long")
    figures = [run_model.lock_figures(locked_log(tmp_path / f"edges{k}.txt", error_ps=error),
                                      4000.0, 16)
               for k, error in enumerate((0.0, 0.5, 2.0))]
    assert figures[0][0] == pytest.approx(0.0, abs=1e-3)
    assert figures[1][0] == pytest.approx(0.5 * 16 / 15, rel=0.02)
    assert figures[2][0] == pytest.approx(2.0 * 16 / 15, rel=0.02)
    assert figures[1][1] < figures[2][1] and figures[2][1] - figures[1][1] == pytest.approx(
        20 * math.log10(4), abs=0.2)


def test_lock_figures_fail_on_a_garbled_or_short_log(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("1 -1750.0 3\n")
    with pytest.raises(simulate.ModelError):
        run_model.lock_figures(bad, 4000.0, 16)
    short = locked_log(tmp_path / "short.txt", cycles=2)
    with pytest.raises(simulate.ModelError, match="whole cycles"):
        run_model.lock_figures(short, 4000.0, 16)


def test_carry_crossings_count_both_ways(tmp_path):
    print("fine 2046, 2047, 2048, 2047, 2048, 2049 crosses 2048 three times")
    log = tmp_path / "cycles.txt"
    codes = [2046, 2047, 2048, 2047, 2048, 2049]
    log.write_text("".join(f"{k} 5 8 {code} 256 16 1 1 0.1 0 25 1 0\n"
                           for k, code in enumerate(codes, 1)))
    assert run_model.carry_crossings(log, 2048, 6) == 3
    assert run_model.carry_crossings(log, 1024, 6) == 0
    with pytest.raises(simulate.ModelError, match="fewer"):
        run_model.carry_crossings(log, 2048, 7)


def test_step_run_with_missing_steps_fails(tmp_path):
    log = tmp_path / "cycles.txt"
    log.write_text("".join(f"{k} 5 12 2048 200 16 1 1 0.1 0.0 25.0 1 0\n" for k in range(1, 400)))
    with pytest.raises(simulate.ModelError, match="steps"):
        run_model.step_response(log, "step 0 at cycle 200\n", 250e6)


# Place the logic bench's DCO scales

sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def test_logic_cases_scale_the_dco_where_they_claim():
    values = params.read(NOMINAL)
    target = values["ref_period_ps"] / values["n"]
    listed = {name: options for name, _, options in logic.cases(values)}
    assert len(listed) >= 7
    for band in (0, 31):
        scale = float(listed[f"band_search_end_{band}"]["dco_scale"])
        assert scale * params.period(values, band, 2048, values["temp_c"]) == pytest.approx(
            target, rel=1e-4)
    too_fast = float(listed["cal_fail"]["dco_scale"])
    assert too_fast * params.period(values, 31, 4095, values["temp_c"]) < 0.95 * target


def test_trim_end_cases_leave_trim_no_balance():
    print("reference path shifts of the trim_end cases against the nominal balance")
    values = params.read(NOMINAL)
    balance = 20.0 + 2.0 + 0.21 - 1.0
    past_low, past_high = logic.trim_shifts(values)
    assert past_low == pytest.approx(balance + 10.0)
    assert past_high == pytest.approx(balance - 54.41 - 10.0)
    listed = {name: options for name, _, options in logic.cases(values)}
    assert listed["trim_end_0"]["trim_end"] == 0
    assert float(listed["trim_end_0"]["ref_path_shift_ps"]) == pytest.approx(past_low, abs=1e-3)
    assert listed["trim_end_511"]["trim_end"] == 511
    assert float(listed["trim_end_511"]["ref_path_shift_ps"]) == pytest.approx(past_high,
                                                                              abs=1e-3)

    # a longer path moves the balance down the line, and a wider line moves the upper shift
    values["ref_path_ps"] += 5.0
    assert logic.trim_shifts(values)[0] == pytest.approx(past_low - 5.0)
    values["dly_ps"][511] += 4.0
    assert logic.trim_shifts(values)[1] == pytest.approx(past_high - 5.0 - 4.0)
    del values["apd_offset_ps"]
    with pytest.raises(KeyError):
        logic.trim_shifts(values)


# Break each of the testbench's own checks

# Codes of the nominal loop's cold lock at N = 16
LOCKED_CODES = {"band": 12, "fine": 2079, "trim": 201}
NEVER_LOST = "  assign lost = 1'b0;"
LOST_LINE = re.compile(r"^\s*assign lost = .*;$", re.M)


def build_testbench(folder, logic=ROOT / "rtl"):
    table = folder / "nominal.tab"
    params.write_table(params.read(NOMINAL), table)
    return simulate.build(folder / "build", logic=logic), table


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    print("building the model testbench around rtl/")
    return build_testbench(tmp_path_factory.mktemp("model_tb"))


@pytest.fixture(scope="module")
def never_lost(tmp_path_factory):
    print("building the model testbench around a lock detector that never reports a loss")
    folder = tmp_path_factory.mktemp("never_lost")
    logic = folder / "rtl"
    logic.mkdir()
    for source in (ROOT / "rtl").glob("*.sv"):
        text = source.read_text()
        if source.name == "gc_lock.sv":
            assert len(LOST_LINE.findall(text)) == 1
            text = LOST_LINE.sub(NEVER_LOST, text)
        (logic / source.name).write_text(text)
    return build_testbench(folder, logic)


def failed_lines(bench, scenario, name, **options):
    binary, table = bench
    result, log = simulate.run(binary, table, scenario, table.parent, name, **options)
    lines = [line for line in log.splitlines() if line.startswith("FAIL")]
    print(f"{name}: {result['failures']:.0f} failed checks, first {lines[:1]}")
    return result, lines


def test_edge_count_fails_on_a_long_divider_count(testbench):
    result, lines = failed_lines(testbench, "cold", "clean", n=16)
    assert result["failures"] == 0
    result, lines = failed_lines(testbench, "cold", "long_count", n=16, count_fault_cycle=3000)
    assert any("17 output edges a reference cycle" in line for line in lines)
    assert not any("16 output edges" in line for line in lines)


SEL_LINE = re.compile(r"sel margin ([-\d.]+) ps to an fb edge: open ([-\d.]+) after the fall "
                      r"and ([-\d.]+) before the rise, close ([-\d.]+) after it and ([-\d.]+) "
                      r"before the fall")


def window_breaks():
    """Window delays that leave each of the four sel margins 10 ps at the nominal lock."""
    values = params.read(NOMINAL)
    period = values["ref_period_ps"] / values["n"]
    low = (1 - values["fb_high_ui"]) * period
    high = values["fb_high_ui"] * period + values["mux_residue_ps"]
    return period, [{"sel_open_ps": 10.0}, {"sel_open_ps": low - 10.0},
                    {"sel_close_ps": 10.0}, {"sel_close_ps": high - 10.0}]


@pytest.mark.parametrize("which", range(4))
def test_sel_check_fails_on_each_margin(testbench, which):
    period, breaks = window_breaks()
    options = breaks[which]
    name = "_".join(f"{key}{value:.0f}" for key, value in options.items())
    result, lines = failed_lines(testbench, "cold", name, n=16, **options)
    assert result["lock_cycles"] > 0
    assert lines and all("sel margin" in line for line in lines)
    least, *margins = (float(value) for value in SEL_LINE.search(lines[0]).groups())
    print(f"margins {margins} ps, least {least} ps")
    # The margins print to 0.1 ps and the least to 0.01 ps
    assert min(range(4), key=lambda k: margins[k]) == which
    assert margins[which] == pytest.approx(least, abs=0.06)
    assert least == pytest.approx(10.0, abs=3.0)
    assert all(margin >= period / 8 for k, margin in enumerate(margins) if k != which)


def trim_near_its_end():
    """A reference path that balances trim about 0.5 ps above code 0, a preset there and a
    step of the path that then leaves trim no balance."""
    balance = logic.trim_shifts(params.read(NOMINAL))[0] - logic.BEYOND_PS
    return {"ref_path_shift_ps": f"{balance - 0.5:.3f}", "trim": 5, "path_step_ps": 3.0}


@pytest.mark.parametrize("case", ["fine", "trim"])
def test_end_checks_fail_when_the_logic_stays_locked_at_an_end(testbench, never_lost, case):
    options = {"fine": {"ring_drift": 4e-6}, "trim": trim_near_its_end()}[case]
    run = dict(LOCKED_CODES, settle=3000, hold=40000, **options)
    result, lines = failed_lines(testbench, "warm", f"{case}_end_rtl", **run)
    assert result["failures"] == 0 and result["warm_lock_lost"] == 1
    result, lines = failed_lines(never_lost, "warm", f"{case}_end_never_lost", **run)
    assert result["warm_lock_lost"] == 0
    assert lines and lines[0].endswith(f"{case} 0 at its end while locked")


# Kicks at a carry and the bang-bang hysteresis in the model itself

def table_with(bench, name, extra):
    """A table of the nominal parameters with extra keys, beside the testbench's own."""
    _, table = bench
    path = table.parent / f"{name}.tab"
    params.write_table(params.parse(nominal_text() + extra), path)
    return path


def carry_cycles(bench, name, extra):
    """e_k of a warm lock resting across the 2048 carry, split into the cycles run on the code
    just stepped up to 2048 and the others."""
    binary, _ = bench
    table = table_with(bench, name, extra)
    values = params.read(NOMINAL)
    band, fine = LOCKED_CODES["band"], LOCKED_CODES["fine"]
    # LOCKED_CODES' fine lies about a code above the mean of its limit cycle
    scale = (params.period(values, band, fine, values["temp_c"])
             / params.period(values, band, 2048.5, values["temp_c"]))
    log = table.parent / f"{name}_cycles.txt"
    result, _ = simulate.run(binary, table, "warm", table.parent, name, band=band, fine=2040,
                             trim=LOCKED_CODES["trim"], settle=2000, hold=2000, noiseless=True,
                             dco_scale=f"{scale:.9f}", cycles=log)
    assert result["failures"] == 0 and result["warm_slips"] == 0
    data = np.loadtxt(log)[-2000:]
    fine_codes, errors = data[:, 3], data[:, 8]
    stepped = (fine_codes[1:] == 2048) & (fine_codes[:-1] == 2047)
    assert stepped.sum() > 20
    return float(np.mean(errors[1:][stepped]) - np.mean(errors[1:][~stepped]))


def test_kick_at_the_carry_moves_e_k_by_its_size(testbench):
    print("a -5 ps and a +5 ps kick on the step up to 2048, against none")
    # The injection carries a share of a kick into the next cycle's e_k the other way, so the
    # kicked cycles stand up to 1.8 times the kick from the rest
    for name, kick in (("kick_minus", -5.0), ("kick_plus", 5.0)):
        shift = carry_cycles(testbench, name, f"kick_2048_up_ps {kick}\n")
        print(f"{name}: e_k on the kicked cycles {shift:+.2f} ps from the others")
        assert 0.8 < shift / kick < 1.8
    assert abs(carry_cycles(testbench, "kick_none", "")) < 1.0


def limit_cycle_swing(bench, name, extra):
    binary, _ = bench
    table = table_with(bench, name, extra)
    log = table.parent / f"{name}_cycles.txt"
    result, _ = simulate.run(binary, table, "warm", table.parent, name, settle=2000, hold=1000,
                             noiseless=True, hold_trim=True, cycles=log, **LOCKED_CODES)
    assert result["failures"] == 0 and result["warm_slips"] == 0
    errors = np.loadtxt(log)[-1000:, 8]
    return float(np.ptp(errors))


def test_hysteresis_widens_the_limit_cycle_by_its_size(testbench):
    print("the locked limit cycle's swing of e_k with 0, 1.5 and 3 ps of hysteresis")
    swings = [limit_cycle_swing(testbench, f"hysteresis_{k}", f"bbpd_hysteresis_ps {value}\n")
              for k, value in enumerate((0.0, 1.5, 3.0))]
    print(f"swings {swings} ps")
    assert swings[1] - swings[0] == pytest.approx(1.5, abs=0.6)
    assert swings[2] - swings[1] == pytest.approx(1.5, abs=0.6)


def test_carry_runs_count_a_carry_that_did_not_hold_lock(tmp_path, monkeypatch):
    print("the loop holds lock across 2048 and not across 1024, with one failed check")
    values = params.read(NOMINAL)
    lock = "lock before the edge log: locked after 1500 cycles (6.00 us), band 12 fine 2079 trim 201\n"
    asked = []

    def run(binary, table, scenario, out, name, **options):
        asked.append((scenario, name, options["fine"], options["band"], options["trim"]))
        carry = int(name.split("_")[1])
        if carry == 2048:
            locked_log(Path(options["edges"]), error_ps=1.0)
            codes = [2047, 2048] * 2100
            Path(options["cycles"]).write_text("".join(
                f"{k} 5 12 {code} 201 16 1 1 0.1 0 25 1 0\n" for k, code in enumerate(codes, 1)))
            return ({"failures": 0.0, "warm_slips": 0.0, "warm_lock_lost": 0.0},
                    "warm codes at the end: band 12 fine 2048 trim 201, locked 1\n")
        return ({"failures": 1.0, "warm_slips": 1.0, "warm_lock_lost": 0.0},
                "warm codes at the end: band 3 fine 1444 trim 345, locked 0\n")

    monkeypatch.setattr(simulate, "run", run)
    results, unlocked, failures = run_model.carry_runs("tb", "tab", values, tmp_path, {}, lock)
    assert unlocked == 1 and failures == 1
    assert list(results) == [2048]
    assert results[2048][0] == pytest.approx(16 / 15, rel=0.02)
    assert results[2048][2] == 4095
    assert [(fine, band, trim) for _, _, fine, band, trim in asked] == [
        (2048 - run_model.CARRY_START_CODES, 12, 201), (1024 - run_model.CARRY_START_CODES, 12, 201)]
    with pytest.raises(simulate.ModelError, match="lock line"):
        run_model.carry_runs("tb", "tab", values, tmp_path, {}, "no lock here\n")
