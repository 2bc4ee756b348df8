#!/usr/bin/env python3
"""gullclock model run"""

import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import analysis  # noqa: E402
import measure  # noqa: E402
import params  # noqa: E402
import simulate  # noqa: E402

RATIOS = range(14, 20)
LOCK_LIMIT_CYCLES = 50000
JITTER_CYCLES = 2 ** 17
STEP_PS = 0.1
STEPS = 2048
FIT_CYCLES = 150
STEP_SPACING = 300
BAND_HZ = (10e3, 100e6)
RAMPS = (("ramp_up", 0, 100), ("ramp_down", 100, 0))
# Carries at which the ring is rescaled to rest, and the locked cycles logged at each
CARRIES = (2048, 1024)
CARRY_SETTLE = 2000
# A warm start right at the carry met the reference some 1.5 ns off and stalled in TRIM at
# 1024, so each run starts a few codes below and walks up to it
CARRY_START_CODES = 8
CARRY_CYCLES = 4096
LOCK_LINE = re.compile(r"^lock before the edge log: locked after -?\d+ cycles .*, band (\d+) "
                       r"fine (\d+) trim (\d+)$", re.M)


def progress(message):
    print(message.replace("=", ":"), flush=True)


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise simulate.ModelError(f"figure {name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)


def read_edges(path, ref_ps):
    """Output edge times in seconds from the model's edge log."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise simulate.ModelError(f"edge log {path} is garbled: {exc}") from None
    if data.shape[1] != 2 or data.shape[0] == 0:
        raise simulate.ModelError(f"edge log {path} is empty or garbled")
    return (data[:, 0] * ref_ps + data[:, 1]) * 1e-12


def step_response(log_path, text, ref_hz):
    """Bandwidth from the cycle log of the step scenario and the step lines it printed."""
    try:
        data = np.loadtxt(log_path, ndmin=2)
    except ValueError as exc:
        raise simulate.ModelError(f"cycle log {log_path} is garbled: {exc}") from None
    if data.shape[1] < 9 or data.shape[0] == 0:
        raise simulate.ModelError(f"cycle log {log_path} is empty or garbled")
    cycles = data[:, 0].astype(int)
    e = np.full(cycles.max() + 1, np.nan)
    e[cycles] = data[:, 8]
    starts = [int(m.group(1)) for m in re.finditer(r"^step \d+ at cycle (\d+)$", text, re.M)]
    if len(starts) != STEPS:
        raise simulate.ModelError(f"step run printed {len(starts)} steps, not {STEPS}")

    # A change of reference period by c moves every later e_k by -c
    changes = [-STEP_PS] + [2 * STEP_PS * (1 if k % 2 else -1) for k in range(1, STEPS)]
    first = starts[0] - FIT_CYCLES
    window = e[first:starts[-1] + FIT_CYCLES]
    if np.any(np.isnan(window)):
        raise simulate.ModelError("e_k is missing in the step run")
    return analysis.loop_bandwidth(window, [s - first for s in starts], [-c for c in changes],
                                   FIT_CYCLES, ref_hz)


def cold_starts(binary, table, out, study, nominal):
    """Cold start at every ratio: the count that did not lock, the nominal ratio's lock cycles
    (negative without lock) and the count of failed checks.

    A ratio that does not lock is counted in n_unlocked, not as a failed check; the testbench's
    no-lock line is that one failure.
    """
    unlocked, cold_cycles, failures = 0, None, 0
    for ratio in RATIOS:
        result, log = simulate.run(binary, table, "cold", out, f"cold_n{ratio}", n=ratio, **study)
        taken = result.get("lock_cycles", -1)
        failed = int(result["failures"])
        if taken < 0:
            if failed < 1:
                raise simulate.ModelError(f"N {ratio}: no lock, but no failed check was reported")
            unlocked += 1
            failed -= 1
            progress(f"N {ratio}: no lock within {LOCK_LIMIT_CYCLES} reference cycles")
        else:
            band = re.search(r"locked after \d+ cycles .*, band (\d+) ", log)
            progress(f"N {ratio}: locked after {taken:.0f} reference cycles"
                     + (f" in band {band.group(1)}" if band else ""))
        failures += failed
        if ratio == nominal:
            cold_cycles = taken
    return unlocked, cold_cycles, failures


def ramps(binary, table, out, study):
    """Slips and lock losses summed over the ramp up and the ramp down, and the count of failed
    checks and of ramps that never locked."""
    slips, lost, tally = 0, 0, {"failures": 0, "unlocked": 0}
    for name, start, stop in RAMPS:
        result, _ = simulate.run(binary, table, "ramp", out, name, temp=start, stop=stop, **study)
        tally["failures"] += int(result["failures"])
        if result.get("lock_cycles", -1) < 0 or "ramp_slips" not in result:
            tally["unlocked"] += 1
            progress(f"{name}: the loop did not lock at {start} C, so the ramp was not run")
            continue
        slips += int(result["ramp_slips"])
        lost += int(result["ramp_lock_lost"])
        progress(f"{name}: {start} to {stop} C in {result['cycles']:.0f} reference cycles, "
                 f"{result['ramp_slips']:.0f} slips, {result['ramp_lock_lost']:.0f} lock losses")
    return slips, lost, tally


def locked_edges(path, ref_ps, n):
    """Output edges in s and the reference edges of their cycles, trimmed to whole cycles from
    the first injected edge."""
    times = read_edges(path, ref_ps)

    # A cycle's edges lie within the reference period before its lck rise, with its reference
    # edge half way, and the log's first and last cycles may be cut
    cycles = np.unique(np.ceil(times / (ref_ps * 1e-12) - 1e-9))[1:-1]
    ref = (cycles - 0.5) * ref_ps * 1e-12
    try:
        _, cycle_edges = measure.split_cycles(times, ref, n)
    except ValueError as exc:
        raise simulate.ModelError(f"edge log {path}: {exc}, fewer than two whole cycles") from None
    whole = [cycle for cycle in cycle_edges if cycle.size == n]
    if len(whole) < 2:
        raise simulate.ModelError(f"edge log {path} holds fewer than two whole cycles")
    return times, ref, np.concatenate(whole)


def lock_figures(path, ref_ps, n):
    """Worst period error in ps and the reference spur in dBc of a locked edge log."""
    times, ref, whole = locked_edges(path, ref_ps, n)
    try:
        error, _ = measure.period_error(times, ref, n)
        spur = measure.spur_dbc(whole, n, 1e12 / ref_ps)
    except ValueError as exc:
        raise simulate.ModelError(f"edge log {path}: {exc}") from None
    return error, spur


def carry_crossings(path, carry, cycles):
    """Changes of fine across carry in the last cycles of a cycle log."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise simulate.ModelError(f"cycle log {path} is garbled: {exc}") from None
    if data.shape[0] < cycles or data.shape[1] < 4:
        raise simulate.ModelError(f"cycle log {path} holds fewer than {cycles} cycles")
    fine = data[-cycles:, 3]
    return int(np.sum((fine[:-1] < carry) != (fine[1:] < carry)))


def carry_runs(binary, table, values, out, study, lock_text):
    """The loop warm-started below each carry with the ring rescaled so that it rests across it:
    the period error, spur and crossings over CARRY_CYCLES cycles of each carry at which it held
    lock, the count of carries at which it did not, and the count of failed checks.

    The scale gives the carry less half a code of the band that the noiseless cold start locked
    in the period of that lock's own code.
    """
    found = LOCK_LINE.search(lock_text)
    if not found:
        raise simulate.ModelError("the noiseless jitter run printed no lock line")
    band, rest, trim = (int(found.group(k)) for k in (1, 2, 3))
    ref_ps, n, temp = values["ref_period_ps"], values["n"], values["temp_c"]
    results, unlocked, failures = {}, 0, 0
    for carry in CARRIES:
        scale = (params.period(values, band, rest, temp)
                 / params.period(values, band, carry - 0.5, temp))
        name = f"carry_{carry}"
        edges, cycles = out / f"edges_{name}.txt", out / f"{name}_cycles.txt"
        result, text = simulate.run(binary, table, "warm", out, name, band=band,
                                    fine=carry - CARRY_START_CODES,
                                    trim=trim, settle=CARRY_SETTLE, hold=CARRY_CYCLES,
                                    edges=edges, cycles=cycles, noiseless=True,
                                    dco_scale=f"{scale:.9f}", **study)
        ended = re.search(r"^warm codes at the end: band (\d+) fine (\d+) trim (\d+), "
                          r"locked (\d)$", text, re.M)
        if not ended:
            raise simulate.ModelError(f"{name} printed no end codes")
        failures += int(result["failures"])
        if (ended.group(4) != "1" or result.get("warm_slips", 1) != 0
                or result.get("warm_lock_lost", 1) != 0):
            unlocked += 1
            progress(f"{name}: ring scaled by {scale:.6f} from band {band} fine {rest}, the loop "
                     f"did not hold lock ({result.get('warm_slips', -1):.0f} slips, ending in "
                     f"band {ended.group(1)} fine {ended.group(2)} unlocked)")
            continue
        crossed = carry_crossings(cycles, carry, CARRY_CYCLES)
        if crossed == 0:
            raise simulate.ModelError(f"{name}: fine never crossed {carry} in {CARRY_CYCLES} "
                                      f"cycles (band {ended.group(1)} fine {ended.group(2)})")
        results[carry] = lock_figures(edges, ref_ps, n) + (crossed,)
        edges.unlink()
        progress(f"{name}: ring scaled by {scale:.6f} from band {band} fine {rest}, "
                 f"fine {ended.group(2)} at the end, across {carry} {crossed} times in "
                 f"{CARRY_CYCLES} cycles: period error {results[carry][0]:.3f} ps, spur "
                 f"{results[carry][1]:.1f} dBc")
    return results, unlocked, failures


def main():
    parser = argparse.ArgumentParser(description="Run the gullclock model scenarios")
    parser.add_argument("params")
    parser.add_argument("outdir")
    parser.add_argument("--plusarg", action="append", default=[], metavar="KEY=VALUE",
                        help="extra testbench option for a study, such as fb_div_cycles=1")
    args = parser.parse_args()
    study = dict(item.split("=", 1) for item in args.plusarg)
    began = time.monotonic()

    # Parameters and build
    values = params.read(args.params)
    out = Path(args.outdir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    table = out / "model.tab"
    params.write_table(values, table)
    ref_ps = values["ref_period_ps"]
    ref_hz = 1e12 / ref_ps
    progress(f"model of corner {values['corner']}, parameters from {args.params}")
    for key, value in study.items():
        progress(f"study option {key} {value}, not the design as drawn")
    binary = simulate.build(out / "build")
    progress(f"built the model testbench in {time.monotonic() - began:.0f} s")

    failures = 0
    unrunnable = []

    # Cold start at every N
    unlocked, cold_cycles, failed = cold_starts(binary, table, out, study, values["n"])
    failures += failed
    figure("n_unlocked", unlocked)
    if cold_cycles is None or cold_cycles < 0:
        unrunnable.append("cold_start_us")
    else:
        figure("cold_start_us", cold_cycles * ref_ps * 1e-6)

    # Temperature ramps at 10 C/ms, up from 0 C and down from 100 C
    slips, lost, ramped = ramps(binary, table, out, study)
    failures += ramped["failures"]
    if ramped["unlocked"]:
        unrunnable += ["ramp_slips", "ramp_lock_lost"]
    else:
        figure("ramp_slips", slips)
        figure("ramp_lock_lost", lost)

    # Output edges in lock, with and without noise
    jitter, lock_text, rest_figures = {}, "", None
    for label, extra in (("noisy", {}), ("noiseless", {"noiseless": True})):
        edges = out / f"edges_{label}.txt"
        result, lock_text = simulate.run(binary, table, "jitter", out, f"jitter_{label}",
                                         hold=JITTER_CYCLES, edges=edges, **extra, **study)
        failures += int(result["failures"])
        if result.get("lock_cycles", -1) < 0:
            break
        if result.get("edge_slips", 1) != 0 or result.get("edge_lock_lost", 1) != 0:
            progress(f"jitter: the {label} loop slipped {result.get('edge_slips', 0):.0f} times "
                     f"and lost lock {result.get('edge_lock_lost', 0):.0f} times in the edge log")
            break

        # The log starts and ends at lck rises, which may fall beside a ring edge
        times = read_edges(edges, ref_ps)
        expected = JITTER_CYCLES * values["n"]
        if abs(times.size - expected) > values["n"]:
            raise simulate.ModelError(f"{times.size} edges logged, expected {expected}")
        errors = analysis.time_errors(times, ref_ps * 1e-12 / values["n"])
        jitter[label] = analysis.integrated_jitter(errors, values["n"] * ref_hz, *BAND_HZ) * 1e12
        if label == "noiseless":
            rest_figures = lock_figures(edges, ref_ps, values["n"])
        edges.unlink()
    if len(jitter) == 2:
        progress(f"estimate: integrated jitter 10 kHz to 100 MHz {jitter['noisy']:.3f} ps rms, "
                 f"from the noise sources of {args.params} on {JITTER_CYCLES} reference cycles")
        progress(f"the same run without noise (dither and spurs only) gives "
                 f"{jitter['noiseless']:.3f} ps, which is not random jitter")
        figure("rj_ps", jitter["noisy"])
    else:
        unrunnable.append("rj_ps")
        progress("jitter: no edge log of a loop held in lock, so no jitter figure")

    # Period error and spur with the loop resting across a carry, where fine kicks the ring
    if rest_figures is None:
        unrunnable += ["carry_period_error_ps", "carry_spur_dbc"]
    else:
        progress(f"rest: without noise the loop's period error is {rest_figures[0]:.3f} ps and "
                 f"its spur {rest_figures[1]:.1f} dBc at its own code")
        carried, unlocked, failed = carry_runs(binary, table, values, out, study, lock_text)
        failures += failed
        figure("rest_period_error_ps", rest_figures[0])
        figure("rest_spur_dbc", rest_figures[1])
        figure("carry_unlocked", unlocked)
        if carried:
            figure("carry_period_error_ps", max(value[0] for value in carried.values()))
            figure("carry_spur_dbc", max(value[1] for value in carried.values()))
        else:
            unrunnable += ["carry_period_error_ps", "carry_spur_dbc"]

    # Reference frequency steps in TRACK
    result, text = simulate.run(binary, table, "step", out, "step", cycles=out / "step_cycles.txt",
                                step_ps=STEP_PS, steps=STEPS, spacing=STEP_SPACING, **study)
    failures += int(result["failures"])
    if result.get("lock_cycles", -1) < 0:
        unrunnable.append("loop_bw_mhz")
        progress("step: the loop did not lock, so no step was applied")
    elif result.get("step_slips", 1) != 0 or result.get("step_lock_lost", 1) != 0:
        unrunnable.append("loop_bw_mhz")
        progress(f"step: the loop slipped {result.get('step_slips', 0):.0f} times and lost lock "
                 f"{result.get('step_lock_lost', 0):.0f} times through the steps")
    else:
        bandwidth = step_response(out / "step_cycles.txt", text, ref_hz)
        progress(f"tracking bandwidth from {STEPS} reference frequency steps of {STEP_PS} ps")
        figure("loop_bw_mhz", bandwidth / 1e6)

    progress(f"model run took {time.monotonic() - began:.0f} s")
    if failures:
        raise simulate.ModelError(f"{failures} model checks failed (see the logs in {out})")
    if unrunnable:
        raise simulate.ModelError("not measured because the loop did not lock or hold lock: "
                                  + ", ".join(unrunnable))


if __name__ == "__main__":
    try:
        main()
    except (simulate.ModelError, params.ParameterError, analysis.AnalysisError, OSError) as exc:
        print(f"model run failed: {exc}".replace("=", ":"), file=sys.stderr, flush=True)
        sys.exit(1)
