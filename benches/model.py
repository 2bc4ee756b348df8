"""Model bench: block characterisation, noise budget and the model run"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import dco  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import params  # noqa: E402
import spice  # noqa: E402

N = 16
N_BITS = 5
REF_PERIOD_PS = 4000.0
TARGET_PERIOD_PS = REF_PERIOD_PS / N
END_BANDS = (0, 31)
RATIOS = range(14, 20)
# Rounds of fine-2048 runs at the bands that the ratios settle in, each from the bands so far
SETTLE_ROUNDS = 2
FINES = (0, 2048, 4095)
TEMPS = (0.0, 100.0)
DLY_CODES = tuple(range(0, 512, 64)) + (511,)
TRIM_BITS = 9
# GC_WORKERS sets how many ngspice runs go at once, for a machine with fewer cores
WORKERS = int(os.environ.get("GC_WORKERS", "2"))
SOURCE_RAMP_PS = 31.25
CODE_RAMP_PS = 20.0
STEP = "1p"
OPTIONS = "method=trap itl1=1000 rshunt=1e12"

# A ring run starts with its plates near their settled charge (noise.settled_start). What is
# left settles geometrically, by 0.4 to 0.6 a period, so the first period is left out and the
# next three are extrapolated.
SKIP_PERIODS = 1
MAX_SETTLE_RATIO = 0.8
RING_CAP_PS = 3200.0
CYCLE_PS = 1000.0
FIRST_EDGE_PS = 500.0
SEARCH_CYCLES = 12
# Each search starts at the narrow span and widens to the next only when it finds no flip
SEARCH_PASSES = 2
BBPD_SPANS_PS = (15.0, 40.0)
# The hysteresis staircase steps 0.1 ps either side of the searched flip. Both of its flips lay
# within 0.15 ps of the search's at tt, ss and ff.
HYSTERESIS_SPAN_PS = 0.5
HYSTERESIS_STEP_PS = 0.1
HYSTERESIS_PRESET_PS = 10.0
# A call near the flip leaves q part way up, and it leaks back down over hundreds of ps, so the
# staircase reads bb_early just before the next cycle and calls it at mid-supply, as the
# logic's input does. The loop's lck samples it about 2 ns after ref_dly rises.
HYSTERESIS_READ_PS = 900.0
APD_SPANS_PS = (6.0, 20.0)
# At the other temperature ends one pass about the corner's flip takes each detector's offset,
# at about the step of the corner's last pass, and widens only when it holds no flip
END_BBPD_SPANS_PS = (4.0, 15.0, 40.0)
END_APD_SPANS_PS = (1.6, 6.0, 20.0)
APW_LEAD_PS = 150.0
APW_WIDTH_PS = 300.0
DIV_SETTLE_PS = 1000.0
WINDOW_EDGE_PS = 1200.0
FREE_SKIP_PS = 400.0
RESIDUE_OFFSETS_PS = (-1.5, 1.5)
# Read the carry five periods after the injection, not at the next count's Nth edge. At tt it
# reads -0.308 one period after, -0.358 five after and -0.365 sixteen after, and the Nth edge
# would make each window run more than twice as long.
CARRY_PERIODS = 5
# Kick runs from a settled start: the change up after KICK_SETTLE_PS and KICK_FIT_PS, the change
# back KICK_GUARD_PS and KICK_FIT_PS later. Each kick is read from lines through KICK_FIT_PS of
# edges either side, the later one KICK_GUARD_PS after the change, as the dco bench reads it.
KICK_CARRIES = (2048, 1024)
KICK_SETTLE_PS = 1000.0
KICK_GUARD_PS = 1000.0
KICK_FIT_PS = 1000.0
# Quantities that the model takes at both temperature ends, linear between them
END_KEYS = ("div_delay_ps", "ref_path_ps", "bbpd_offset_ps", "apd_offset_ps")
MODEL_FIGURES = ("rj_ps", "ramp_slips", "ramp_lock_lost", "loop_bw_mhz", "n_unlocked",
                 "cold_start_us", "rest_period_error_ps", "rest_spur_dbc", "carry_unlocked",
                 "carry_period_error_ps", "carry_spur_dbc")
SCALAR_KEYS = ("vdd", "temp_c", "n", "ref_period_ps", "div_delay_ps", "bbpd_offset_ps",
               "apd_offset_ps", "mux_residue_ps", "injection_carry", "ref_path_ps",
               "ring_thermal_ps", "ring_flicker_ps", "ref_jitter_ps", "sel_open_ps",
               "sel_close_ps", "fb_high_ui")


def names(prefix, width):
    return " ".join(f"{prefix}{k}" for k in range(width))


def pwl(points):
    return noise.pwl(points)


def rising(wave, name, vdd):
    return measure.crossings(wave["t"], wave[name], vdd / 2, "rise")


def falling(wave, name, vdd):
    return measure.crossings(wave["t"], wave[name], vdd / 2, "fall")


def header_and_ring(env, band, fine):
    """Code drivers and a gc_dco instance on the ports that its subcircuit declares."""
    vdd = env["vdd"]
    ports = noise.dco_ports()
    nets = ["0" if port == "vss" else port for port in ports]
    return f"""{spice.header()}
vsupply vdd 0 {vdd}
{spice.code_sources("band", band, 5, vdd)}
{spice.code_sources("fine", fine, 12, vdd)}
xdco {" ".join(nets)} gc_dco
{noise.ring_loads(env, ports)}""", ports


# ---- DCO periods

def settled_period(edges, skip=SKIP_PERIODS):
    """Period in s that a ring run settles to, from three periods after the first skip."""
    edges = np.asarray(edges, dtype=float).ravel()
    if skip < 0:
        raise ValueError(f"skip {skip} is not usable")
    if edges.size < skip + 4:
        raise ValueError(f"{edges.size} edges, need {skip + 4}")
    return noise.settling_period(edges[skip:skip + 4], MAX_SETTLE_RATIO)


def edge_stops(node, edges, vdd):
    """Control lines around a transient that end it once node has risen edges times.

    Each rise is taken at 0.9 vdd after the node has been below 0.1 vdd, so the rise through
    mid-supply is whole in the run that ends there. Returns the lines before the transient and
    the lines after it.
    """
    if edges < 1:
        raise ValueError(f"{edges} edges is not usable")
    high, low = f"{0.9 * vdd:.4g}", f"{0.1 * vdd:.4g}"
    after = []
    for _ in range(edges - 1):
        after += ["delete all", f"stop when v({node}) < {low}", "resume",
                  "delete all", f"stop when v({node}) > {high}", "resume"]
    return [f"stop when v({node}) > {high}"], after


def dco_period(env, band, fine, temp):
    """fb period in ps with the window released and the reference held low.

    The run ends at the last rising edge that settled_period reads, or at RING_CAP_PS.
    """
    vdd = env["vdd"]
    name = f"dco/b{band}_f{fine}_t{temp:g}"
    lines, _ = header_and_ring(env, band, fine)
    before, after = edge_stops("fb", SKIP_PERIODS + 4, vdd)
    deck = f"""gc_dco period at band {band} fine {fine}, {temp:g} C
{lines}
.temp {temp:g}
vselb selb_s 0 {pwl([(0, 0), (20e-12, 0), ((20 + SOURCE_RAMP_PS) * 1e-12, vdd)])}
rselb selb_s selb {{200*rspread}}
vref ref_s 0 0
rref ref_s ref_inj {{200*rspread}}
{noise.settled_start(vdd, "xdco.")}
.option {OPTIONS}
.control
set wr_singlescale
{chr(10).join(before)}
tran {STEP} {RING_CAP_PS:.0f}p 0 {STEP} uic
{chr(10).join(after)}
wrdata b{band}_f{fine}_t{temp:g}.txt v(fb)
.endc
.end
"""
    wave = noise.run_wave(name, deck, ("fb",))
    try:
        return settled_period(rising(wave, "fb", vdd)) * 1e12
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error} in {RING_CAP_PS:.0f} ps") from None


def band_row(env, temp, band):
    """Periods at the three fine codes."""
    return [dco_period(env, band, fine, temp) for fine in FINES]


def noise_code(table, temp):
    """Band and fine code nearest the target period at temp, from the bands measured so far."""
    measured = sorted({band for _, band in table})
    measured = [band for band in measured if all((t, band) in table for t in TEMPS)]
    rows = []
    for band in measured:
        cold, hot = table[(TEMPS[0], band)][1], table[(TEMPS[1], band)][1]
        rows.append(cold + (hot - cold) * (temp - TEMPS[0]) / (TEMPS[1] - TEMPS[0]))
    if len(rows) < 2 or not min(rows) <= TARGET_PERIOD_PS <= max(rows):
        raise spice.SimulationError(f"{TARGET_PERIOD_PS} ps lies outside the measured bands")
    order = np.argsort(rows)
    band = float(np.interp(TARGET_PERIOD_PS, np.array(rows)[order], np.array(measured)[order]))
    return int(round(band)), 2048


def settle_bands(rows, centres, temps):
    """The two bands whose periods at fine 2048 lie either side of T_ref/N, for N = 14 to 19 at
    each temperature of temps, from the fine-2048 periods measured so far.

    The band search counts fb_div edges to a resolution of 1/64, coarser than the 2 % between
    bands, so a ratio can settle in either band. Between measured bands the period is taken as
    geometric in band, as the bands are spaced, so that a first guess from three bands lands
    near the bands that the ratio needs.
    """
    measured = {key: row[1] for key, row in rows.items()} | dict(centres)
    ends = sorted({temp for temp, _ in measured})
    if len(ends) != 2:
        raise spice.SimulationError(f"band periods at {ends} C, need two temperatures")
    bands = sorted({band for temp, band in measured if temp == ends[0]})
    if any((ends[1], band) not in measured for band in bands) or len(bands) < 2:
        raise spice.SimulationError("band periods must be given for the same bands at both "
                                    "temperatures, two or more")
    wanted = set()
    for temp in temps:
        weight = (temp - ends[0]) / (ends[1] - ends[0])
        logs = [math.log(measured[(ends[0], band)]) * (1 - weight)
                + math.log(measured[(ends[1], band)]) * weight for band in bands]
        centre = np.exp(np.interp(np.arange(bands[0], bands[-1] + 1), bands, logs))
        for ratio in RATIOS:
            above = int(np.searchsorted(centre, REF_PERIOD_PS / ratio))
            wanted.update(bands[0] + index for index in (above - 1, above)
                          if 0 <= index < centre.size)
    return sorted(wanted)


def centre_periods(env, pool, rows):
    """fb periods at fine 2048, at both temperatures, of every band that some ratio settles in
    and that has no row, in up to SETTLE_ROUNDS rounds; and the bands still left after them."""
    centres = {}
    temps = sorted({*TEMPS, env["temp"]})
    for _ in range(SETTLE_ROUNDS):
        missing = [band for band in settle_bands(rows, centres, temps)
                   if (TEMPS[0], band) not in rows and (TEMPS[0], band) not in centres]
        if not missing:
            return centres, []
        jobs = {(temp, band): pool.submit(dco_period, env, band, 2048, temp)
                for band in missing for temp in TEMPS}
        centres.update({key: job.result() for key, job in jobs.items()})
    left = [band for band in settle_bands(rows, centres, temps)
            if (TEMPS[0], band) not in rows and (TEMPS[0], band) not in centres]
    return centres, left


# ---- reference path: delay line table and path difference

def reference_path_lines(env, trim_inputs):
    """gc_refbuf, gc_dly and gc_bbpd's clock pin as the loop wires them, trim through drivers."""
    wire = 4 * env["cwire"] * env["cspread"]
    drivers = "\n".join(spice.code_driver(f"trim{k}", f"trim{k}_in") for k in range(TRIM_BITS))
    return f"""xrefbuf ref ref_inj ref_pd lck vdd 0 gc_refbuf
xdly ref_pd ref_dly {names("trim", TRIM_BITS)} vdd 0 gc_dly
xbbpd ref_dly fb_div bb_early vdd 0 gc_bbpd
{trim_inputs}
{drivers}
Nmxp ref_mux ref_inj vdd vdd pmos_lvt l=20n nfin=48
Nmxn ref_mux ref_inj 0 0 nmos_lvt l=20n nfin=96
Clck lck 0 {{0.5f*cspread}}
Cw_ref_inj ref_inj 0 {wire:.6g}
Cw_ref_pd ref_pd 0 {wire:.6g}
Cw_ref_dly ref_dly 0 {wire:.6g}
Cw_fb_div fb_div 0 {wire:.6g}
Cw_lck lck 0 {wire:.6g}
Cw_bb bb_early 0 {wire:.6g}"""


def reference_source(env, cycles):
    vdd = env["vdd"]
    ramp = SOURCE_RAMP_PS * 1e-12
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        start = (FIRST_EDGE_PS + cycle * CYCLE_PS) * 1e-12
        points += [(start, 0.0), (start + ramp, vdd), (start + CYCLE_PS * 0.5e-12, vdd),
                   (start + CYCLE_PS * 0.5e-12 + ramp, 0.0)]
    return f"vref ref_s 0 {pwl(points)}\nrref ref_s ref {{200*rspread}}"


def code_steps(env, prefix, bits, codes):
    """PWL inputs of the code drivers: codes[i] holds for edge i, changing after ref falls."""
    vdd = env["vdd"]
    lines = []
    for k in range(bits):
        points = [(0.0, vdd * (codes[0] >> k & 1))]
        for cycle, (old, new) in enumerate(zip(codes[:-1], codes[1:])):
            if (old >> k & 1) != (new >> k & 1):
                change = (FIRST_EDGE_PS + (cycle + 0.75) * CYCLE_PS) * 1e-12
                points += [(change, vdd * (old >> k & 1)),
                           (change + CODE_RAMP_PS * 1e-12, vdd * (new >> k & 1))]
        lines.append(f"v{prefix}{k}_in {prefix}{k}_in 0 {pwl(points)}")
    return "\n".join(lines)


def delay_table(env, temp=None, listed=DLY_CODES):
    """ref_pd to ref_dly delay at each listed trim code, ref_dly less ref_inj at code 0, and the
    reference source's mid-edge to ref_dly at code 0, all in ps."""
    vdd = env["vdd"]
    if listed[0] != 0:
        raise ValueError("the listed trim codes must start at code 0")
    codes = list(listed) + [0]
    stop = (FIRST_EDGE_PS + len(codes) * CYCLE_PS) * 1e-12
    name = "table" + ("" if temp is None else f"_t{temp:g}")
    deck = f"""gc_dly table through gc_refbuf
{spice.header()}
vsupply vdd 0 {vdd}
{reference_source(env, len(codes))}
{reference_path_lines(env, code_steps(env, "trim", TRIM_BITS, codes))}
vfb_div fb_div 0 0
{temperature_line(temp)}
.ic v(xbbpd.x)={vdd} v(xbbpd.y)={vdd} v(xbbpd.q)={vdd}
.option {OPTIONS}
.control
set wr_singlescale
tran {STEP} {stop * 1e12:.0f}p 0 {STEP}
wrdata {name}.txt v(ref_inj) v(ref_pd) v(ref_dly)
.endc
.end
"""
    wave = noise.run_wave(f"dly/{name}", deck, ("ref_inj", "ref_pd", "ref_dly"))
    ref_inj, ref_pd, ref_dly = (edges_per_cycle(rising(wave, n, vdd), len(codes), n)
                                for n in ("ref_inj", "ref_pd", "ref_dly"))
    delays = (ref_dly - ref_pd) * 1e12
    if abs(delays[-1] - delays[0]) > 0.1:
        raise spice.SimulationError(f"dly: code 0 gave {delays[0]:.3f} then {delays[-1]:.3f} ps")
    table = dict(zip(listed, delays[:-1]))
    path = float(ref_dly[0] - ref_inj[0]) * 1e12
    source_to_dly = float(ref_dly[0]) * 1e12 - FIRST_EDGE_PS - SOURCE_RAMP_PS / 2
    return table, path, source_to_dly


def edges_per_cycle(edges, cycles, name):
    """The one edge of each reference cycle; any cycle without exactly one fails."""
    out = []
    for cycle in range(cycles):
        start = (FIRST_EDGE_PS + (cycle - 0.25) * CYCLE_PS) * 1e-12
        inside = edges[(edges >= start) & (edges < start + CYCLE_PS * 1e-12)]
        if inside.size != 1:
            raise spice.SimulationError(f"{name}: {inside.size} rising edges in cycle {cycle}")
        out.append(inside[0])
    return np.array(out)


# ---- detector flips

def flip_point(offsets, decisions):
    """Offset at which decisions change from 0 to 1, and the width of any overlap (ps).

    Returns the midpoint between the largest offset that gave 0 and the smallest that gave 1.
    """
    offsets = np.asarray(offsets, dtype=float).ravel()
    decisions = np.asarray(decisions).ravel()
    if offsets.size != decisions.size or offsets.size < 2:
        raise ValueError("need matching offsets and decisions, two or more")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    zeros, ones = offsets[decisions == 0], offsets[decisions == 1]
    if zeros.size == 0 or ones.size == 0:
        raise ValueError(f"no flip between {offsets.min():.3f} and {offsets.max():.3f}")
    low, high = zeros.max(), ones.min()
    if low > high and ones.max() < zeros.min():
        raise ValueError("decisions fall with the offset: the sign is swapped")
    return float((low + high) / 2), float(max(low - high, 0.0))


def decision(wave, name, time, vdd):
    value = float(np.interp(time, wave["t"], wave[name]))
    if abs(value - vdd / 2) < 0.3 * vdd:
        raise spice.SimulationError(f"{name} at {value:.3f} V is no clear decision")
    return int(value > vdd / 2)


def bbpd_pass(env, centre, span, dly_ps, tag, temp=None):
    """One transient of SEARCH_CYCLES edges, fb_div placed across centre +- span around ref_dly.

    centre and the offsets are ref_dly less fb_div in ps, as placed at the source. Returns the
    measured offsets, bb_early at each cycle and the mean of placed less measured.
    """
    return bbpd_run(env, centre + np.linspace(-span, span, SEARCH_CYCLES), dly_ps, tag, temp)


def bbpd_run(env, offsets, dly_ps, tag, temp=None, read_ps=400.0, strict=True):
    """One transient with fb_div placed at each offset (ref_dly less fb_div, ps) in turn, and
    bb_early read read_ps after each ref_dly rise.

    A strict read fails on a level that is no clear decision; otherwise the level is called at
    mid-supply, as the logic's input bridge calls it, and the unclear ones are counted.
    """
    vdd = env["vdd"]
    offsets = np.asarray(offsets, dtype=float)
    cycles = offsets.size
    ramp = SOURCE_RAMP_PS * 1e-12
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        edge = (FIRST_EDGE_PS + cycle * CYCLE_PS + dly_ps - offset - SOURCE_RAMP_PS / 2) * 1e-12
        points += [(edge, 0.0), (edge + ramp, vdd), (edge + 300e-12, vdd),
                   (edge + 300e-12 + ramp, 0.0)]
    stop = (FIRST_EDGE_PS + cycles * CYCLE_PS) * 1e-12
    deck = f"""gc_bbpd flip search
{spice.header()}
vsupply vdd 0 {vdd}
{reference_source(env, cycles)}
{reference_path_lines(env, code_steps(env, "trim", TRIM_BITS, [0] * cycles))}
{temperature_line(temp)}
* fb_div from gc_div's launch flop output and inverter
vlaunch launch_s 0 {pwl(points)}
rlaunch launch_s launch {{200*rspread}}
Nlnp fb_div_n launch vdd vdd pmos_lvt l=20n nfin=1
Nlnn fb_div_n launch 0 0 nmos_lvt l=20n nfin=1
Nfbo fb_div fb_div_n vdd vdd pmos_lvt l=20n nfin=2
Nfbm fb_div fb_div_n 0 0 nmos_lvt l=20n nfin=2
.ic v(xbbpd.x)={vdd} v(xbbpd.y)={vdd} v(xbbpd.q)={vdd}
.option {OPTIONS}
.control
set wr_singlescale
tran {STEP} {stop * 1e12:.0f}p 0 {STEP}
wrdata {tag}.txt v(ref_dly) v(fb_div) v(bb_early)
.endc
.end
"""
    wave = noise.run_wave(f"bbpd/{tag}", deck, ("ref_dly", "fb_div", "bb_early"))
    ref_dly = edges_per_cycle(rising(wave, "ref_dly", vdd), cycles, "ref_dly")
    fb_div = edges_per_cycle(rising(wave, "fb_div", vdd), cycles, "fb_div")
    measured = (ref_dly - fb_div) * 1e12
    times = ref_dly + read_ps * 1e-12
    if strict:
        decisions = [decision(wave, "bb_early", time, vdd) for time in times]
        return measured, decisions, float(np.mean(offsets - measured))
    levels = np.interp(times, wave["t"], wave["bb_early"])
    unclear = int(np.sum(np.abs(levels - vdd / 2) < 0.3 * vdd))
    return measured, list((levels > vdd / 2).astype(int)), unclear


def narrowing_search(run_pass, spans, passes=SEARCH_PASSES, label="search", placed=False,
                     start=0.0):
    """Flip point from passes of run_pass(centre, span, tag), each about the last flip.

    run_pass returns the measured offsets, the decisions and the mean of placed less measured.
    The first pass tries each span of spans in turn until one holds a flip, and each wider span
    tried adds one pass so that the last step is as fine. Each later pass spans 1.5 of the last
    pass's step about its flip. With placed set, the flip comes back with its placement at the
    source (the flip plus the last pass's mean of placed less measured).
    """
    centre, span, flip, widened = start, spans[0], None, 0
    for index in range(passes + len(spans) - 1):
        if index >= passes + widened:
            break
        tries = spans if index == 0 else (span,)
        for attempt, span in enumerate(tries):
            measured, decisions, bias = run_pass(centre, span, f"pass{index}"
                                                 + (f"_{attempt}" if attempt else ""))
            try:
                flip, overlap = flip_point(measured, decisions)
                break
            except ValueError as error:
                if attempt + 1 == len(tries) or "no flip" not in str(error):
                    raise spice.SimulationError(f"{label}: pass {index}: {error}") from None
                spice.progress(f"{label}: no flip within {span:.1f} ps, widening")
                widened += 1
        spice.progress(f"{label}: pass {index} flips at {flip:.3f} ps (overlap {overlap:.3f} ps)")
        step = float(np.median(np.abs(np.diff(measured))))
        centre, span = flip + bias, 1.5 * step
    return (flip, centre) if placed else flip


def bbpd_offset(env, source_to_dly, temp=None, placed=False, start=None):
    """ref_dly less fb_div at which gc_bbpd flips at trim 0, from narrowing passes, or from one
    pass about start (a placement found before) that widens when it holds no flip."""
    suffix = "" if temp is None else f"_t{temp:g}"
    search = {} if start is None else {"passes": 1, "start": start}
    spans = BBPD_SPANS_PS if start is None else END_BBPD_SPANS_PS
    return narrowing_search(lambda centre, span, tag: bbpd_pass(env, centre, span, source_to_dly,
                                                                tag + suffix, temp),
                            spans, label="bbpd" + suffix, placed=placed, **search)


def staircase(centre, span=HYSTERESIS_SPAN_PS, step=HYSTERESIS_STEP_PS,
              preset=HYSTERESIS_PRESET_PS):
    """Offsets of the hysteresis run and the length of each sweep: one cycle far below the
    flip, a sweep up through it, one cycle far above and the same sweep down."""
    if not (0 < step < span < preset):
        raise ValueError(f"staircase of step {step}, span {span} and preset {preset} ps is not "
                         "usable")
    count = int(round(2 * span / step)) + 1
    sweep = centre + np.linspace(-span, span, count)
    return np.r_[centre - preset, sweep, centre + preset, sweep[::-1]], count


def sweep_flips(measured, decisions, count):
    """Flip going up and flip going down from one staircase run, in ps of ref_dly less fb_div.

    The up sweep follows a late call and the down sweep an early one. Each flip lies midway
    between the first reversed call and the offset before it.
    """
    measured = np.asarray(measured, dtype=float).ravel()
    decisions = np.asarray(decisions).ravel()
    if measured.size != 2 * count + 2 or decisions.size != measured.size:
        raise ValueError(f"{measured.size} offsets and {decisions.size} decisions for two sweeps "
                         f"of {count}")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    if decisions[0] != 0 or decisions[count + 1] != 1:
        raise ValueError("the preset cycles did not set the detector late and then early")

    def first(offsets, calls, wanted, name):
        hits = np.flatnonzero(calls == wanted)
        if hits.size == 0 or hits[0] == 0:
            raise ValueError(f"the {name} sweep from {offsets[0]:.3f} to {offsets[-1]:.3f} ps "
                             "holds no flip")
        return float(offsets[hits[0] - 1] + offsets[hits[0]]) / 2

    up = first(measured[1:count + 1], decisions[1:count + 1], 1, "up")
    down = first(measured[count + 2:], decisions[count + 2:], 0, "down")
    return up, down


def bbpd_hysteresis(env, source_to_dly, centre, temp=None):
    """gc_bbpd's flip going up and going down about centre (placed ps of ref_dly less fb_div).

    gc_bbpd is early when ref_dly less fb_div exceeds its flip, and the flip moves with the last
    call: a staircase up after a late call and down after an early one gives both.
    """
    offsets, count = staircase(centre)
    suffix = "" if temp is None else f"_t{temp:g}"
    measured, decisions, unclear = bbpd_run(env, offsets, source_to_dly, "hysteresis" + suffix,
                                            temp, HYSTERESIS_READ_PS, strict=False)
    try:
        up, down = sweep_flips(measured, decisions, count)
    except ValueError as error:
        raise spice.SimulationError(f"bbpd hysteresis: {error}") from None
    spice.progress(f"bbpd{suffix}: flips at {up:.3f} ps going up and {down:.3f} ps going down, "
                   f"hysteresis {up - down:+.3f} ps ({unclear} of {len(decisions)} calls were "
                   f"part way at {HYSTERESIS_READ_PS:.0f} ps and were taken at mid-supply)")
    return up, down


def temperature_line(temp):
    """A .temp line for a deck run away from the corner's own temperature, or nothing."""
    return "" if temp is None else f".temp {temp:g}"


def apd_pass(env, centre, span, tag, temp=None):
    """One transient of SEARCH_CYCLES decisions with cmp_fb falling centre +- span after cmp_ref.

    The two inputs come from copies of the mux's NAND gate with the other pin enabled, each
    loaded like NAND_C's inputs. Returns measured cmp_fb less cmp_ref falls, early, and the mean
    of placed less measured.
    """
    vdd = env["vdd"]
    cycles = SEARCH_CYCLES
    offsets = centre + np.linspace(-span, span, cycles)
    ramp = SOURCE_RAMP_PS * 1e-12
    wire = 4 * env["cwire"] * env["cspread"]

    def source(delays):
        points = [(0.0, vdd)]
        for cycle, delay in enumerate(delays):
            edge = (FIRST_EDGE_PS + cycle * CYCLE_PS + delay) * 1e-12
            points += [(edge, vdd), (edge + ramp, 0.0), (edge + 250e-12, 0.0),
                       (edge + 250e-12 + ramp, vdd)]
        return pwl(points)

    apw = [(0.0, 0.0)]
    for cycle in range(cycles):
        edge = (FIRST_EDGE_PS + cycle * CYCLE_PS - APW_LEAD_PS) * 1e-12
        apw += [(edge, 0.0), (edge + ramp, vdd), (edge + APW_WIDTH_PS * 1e-12, vdd),
                (edge + APW_WIDTH_PS * 1e-12 + ramp, 0.0)]

    # A falling input makes d rise as fb does, and the gate's output falls as the mux's would
    def gate(side, delays):
        return f"""vin_{side} in_{side}_s 0 {source(delays)}
rin_{side} in_{side}_s in_{side} {{200*rspread}}
Ndp_{side} d_{side} in_{side} vdd vdd pmos_lvt l=20n nfin=24
Ndn_{side} d_{side} in_{side} 0 0 nmos_lvt l=20n nfin=24
Nga_{side} cmp_{side} d_{side} vdd vdd pmos_lvt l=20n nfin=24
Ngb_{side} cmp_{side} vdd vdd vdd pmos_lvt l=20n nfin=24
Ngc_{side} cmp_{side} d_{side} x_{side} 0 nmos_lvt l=20n nfin=48
Ngd_{side} x_{side} vdd 0 0 nmos_lvt l=20n nfin=48
Nlp_{side} l_{side} cmp_{side} vdd vdd pmos_lvt l=20n nfin=48
Nln_{side} l_{side} cmp_{side} 0 0 nmos_lvt l=20n nfin=96
Cw_{side} cmp_{side} 0 {wire:.6g}
Cw_d_{side} d_{side} 0 {wire:.6g}"""

    text = gate("ref", [0.0] * cycles) + "\n" + gate("fb", offsets)
    stop = (FIRST_EDGE_PS + cycles * CYCLE_PS) * 1e-12
    deck = f"""gc_apd flip search
{spice.header()}
vsupply vdd 0 {vdd}
{text}

* apw from gc_div's output stage
vapw apw_s 0 {pwl(apw)}
rapw apw_s apw_in {{200*rspread}}
Nawp apw_n apw_in vdd vdd pmos_lvt l=20n nfin=2
Nawn apw_n apw_in 0 0 nmos_lvt l=20n nfin=2
Napp apw apw_n vdd vdd pmos_lvt l=20n nfin=3
Napn apw apw_n 0 0 nmos_lvt l=20n nfin=2
Cw_apw apw 0 {wire:.6g}

xapd cmp_ref cmp_fb apw early vdd 0 gc_apd
Cw_early early 0 {wire:.6g}
* Start the decision latch in a known state, because a balanced latch can stall the first step
{temperature_line(temp)}
.ic v(xapd.hold)=0 v(xapd.hold_n)={vdd}
.option {OPTIONS}
.control
set wr_singlescale
tran {STEP} {stop * 1e12:.0f}p 0 {STEP}
wrdata {tag}.txt v(cmp_ref) v(cmp_fb) v(early) v(apw)
.endc
.end
"""
    wave = noise.run_wave(f"apd/{tag}", deck, ("cmp_ref", "cmp_fb", "early", "apw"))
    ref = edges_per_cycle(falling(wave, "cmp_ref", vdd), cycles, "cmp_ref")
    fb = edges_per_cycle(falling(wave, "cmp_fb", vdd), cycles, "cmp_fb")
    apw_falls = edges_per_cycle(falling(wave, "apw", vdd), cycles, "apw")
    decisions = [decision(wave, "early", fall + 400e-12, vdd) for fall in apw_falls]
    measured = (fb - ref) * 1e12
    return measured, decisions, float(np.mean(offsets - measured))


def apd_offset(env, temp=None, start=None):
    """o_apd of the model: the aperture detector calls the reference early when e_k > -o_apd.

    The search's offsets are cmp_fb's fall less cmp_ref's. With start set (the placement of a
    flip found before), one pass about it takes the offset, widening when it holds no flip.
    """
    suffix = "" if temp is None else f"_t{temp:g}"
    search = {} if start is None else {"passes": 1, "start": start}
    spans = APD_SPANS_PS if start is None else END_APD_SPANS_PS
    flip = narrowing_search(lambda centre, span, tag: apd_pass(env, centre, span, tag + suffix,
                                                               temp),
                            spans, label="apd" + suffix, placed=True, **search)
    return 0.0 - flip[0], flip[1]


# ---- the other temperature ends

def end_values(env, band, fine, temp, bbpd_start, apd_start):
    """div_delay_ps, ref_path_ps, bbpd_offset_ps and apd_offset_ps at temp, each detector from
    one pass about its flip at the corner."""
    _, path, source_to_dly = delay_table(env, temp, listed=(0,))
    bbpd = bbpd_offset(env, source_to_dly, temp=temp, start=bbpd_start)
    apd, _ = apd_offset(env, temp=temp, start=apd_start)
    divider = divider_window(env, band, fine, temp)["div_delay_ps"]
    spice.progress(f"at {temp:g} C: div_delay_ps {divider:.3f}, ref_path_ps {path:.3f}, "
                   f"bbpd_offset_ps {bbpd:.3f}, apd_offset_ps {apd:.3f}")
    return {"div_delay_ps": divider, "ref_path_ps": path, "bbpd_offset_ps": bbpd,
            "apd_offset_ps": apd}


def temperature_slopes(ends):
    """The model's _tc keys, ps per C of each END_KEYS quantity between the two TEMPS ends."""
    cold, hot = TEMPS
    if cold not in ends or hot not in ends:
        raise spice.SimulationError(f"values at {sorted(ends)} C, need {cold:g} and {hot:g} C")
    slopes = {}
    for key in END_KEYS:
        low, high = ends[cold][key], ends[hot][key]
        if not (math.isfinite(low) and math.isfinite(high)):
            raise spice.SimulationError(f"{key} at the temperature ends is not finite")
        slopes[key.replace("_ps", "_tc")] = (high - low) / (hot - cold)
    return slopes


# ---- phase kicks of the fine carries

def kick_deck(env, band, low, high, changes_ps, temp=None):
    """gc_dco from a settled start at fine low, stepping to high and back at changes_ps, with the
    fine bits driven through the kit drivers as the logic drives them."""
    vdd = env["vdd"]
    lines, _ = header_and_ring(env, band, low)
    ramp = CODE_RAMP_PS * 1e-12
    inputs = []
    for bit in range(12):
        levels = [vdd * (code >> bit & 1) for code in (low, high, low)]
        points = [(0.0, levels[0])]
        for change, (old, new) in zip(changes_ps, zip(levels, levels[1:])):
            if old != new:
                points += [(change * 1e-12, old), (change * 1e-12 + ramp, new)]
        inputs.append(f"vfine{bit} fine{bit}_in 0 {pwl(points)}")
        inputs.append(spice.code_driver(f"fine{bit}", f"fine{bit}_in"))
    lines = lines.replace(spice.code_sources("fine", low, 12, vdd), "\n".join(inputs))
    stop = changes_ps[-1] + KICK_GUARD_PS + KICK_FIT_PS + 100.0
    name = f"kick_{low}_{high}" + ("" if temp is None else f"_t{temp:g}")
    return name, f"""gc_dco fine {low} to {high} and back
{lines}
{temperature_line(temp)}
vselb selb_s 0 {pwl([(0, 0), (20e-12, 0), ((20 + SOURCE_RAMP_PS) * 1e-12, vdd)])}
rselb selb_s selb {{200*rspread}}
vref ref_s 0 0
rref ref_s ref_inj {{200*rspread}}
{noise.settled_start(vdd, "xdco.")}
.option {OPTIONS}
.control
set wr_singlescale
tran {STEP} {stop:.0f}p 0 {STEP} uic
wrdata {name}.txt v(fb)
.endc
.end
"""


def kick_times():
    """Times in ps of the change up and the change back: each follows KICK_FIT_PS of settled
    ring, and the change back waits KICK_GUARD_PS after the first so that the fit after one is
    the fit before the other."""
    up = KICK_SETTLE_PS + KICK_FIT_PS
    return up, up + KICK_GUARD_PS + KICK_FIT_PS


def carry_kick(env, band, low, high, temp=None):
    """Phase kicks in ps of the change from low to high and of the change back."""
    changes = kick_times()
    name, deck = kick_deck(env, band, low, high, changes, temp)
    wave = noise.run_wave(f"kick/{name}", deck, ("fb",))
    edges = rising(wave, "fb", env["vdd"])
    kicks = []
    for change in changes:
        middle = (change + CODE_RAMP_PS / 2) * 1e-12
        before = (middle - KICK_FIT_PS * 1e-12, middle)
        after = (middle + KICK_GUARD_PS * 1e-12, middle + (KICK_GUARD_PS + KICK_FIT_PS) * 1e-12)
        try:
            kicks.append(dco.phase_kick(edges, middle, before, after))
        except ValueError as error:
            raise spice.SimulationError(f"kick: {name}: {error}") from None
    spice.progress(f"kick: fine {low} to {high} kicks the phase {kicks[0]:+.3f} ps, back "
                   f"{kicks[1]:+.3f} ps (band {band})")
    return kicks


def carry_kicks(env, band, pool):
    """The model's kick keys: each carry's kick up and down in the band in use."""
    jobs = {carry: pool.submit(carry_kick, env, band, carry - 1, carry) for carry in KICK_CARRIES}
    values = {}
    for carry, job in jobs.items():
        up, down = job.result()
        values[f"kick_{carry}_up_ps"], values[f"kick_{carry}_down_ps"] = up, down
    return values


# ---- ring with its divider, and the injected edge

def ring_side_lines(env, ports, inject=False):
    """gc_div, gc_apd, gc_bbpd's data pin and gc_obuf as the loop hangs them on the ring."""
    wire = 4 * env["cwire"] * env["cspread"]
    compared = ("cmp_ref cmp_fb" if "cmp_ref" in ports else "ref_inj fb")
    return f"""xdiv ck fb {names("n", N_BITS)} inj_en selb apw fb_div ck_early fb_count vdd 0 gc_div
{spice.logic_load("fb_count")}
{spice.code_sources("n", N, N_BITS, env["vdd"])}
vinj inj_en_in 0 {env["vdd"] if inject else 0}
{spice.code_driver("inj_en", "inj_en_in")}
xapd {compared} apw apd_early vdd 0 gc_apd
xbbpd ref_dly fb_div bb_early vdd 0 gc_bbpd
vref_dly ref_dly 0 0
xobuf ck out vdd 0 gc_obuf
Cout out 0 {{20f*cspread}}
Cw_fb_div fb_div 0 {wire:.6g}
Cw_fb_count fb_count 0 {wire:.6g}
Cw_apw apw 0 {wire:.6g}"""


def divider_window(env, band, fine, temp=None):
    """fb's rise to fb_div's rise, and the injection window's edges, with the divider counting N
    on the ring's ck and injection on.

    The reference is a copy of fb_div through gc_refbuf, so that every count's window injects a
    late edge whatever the divider's phase after power-up. sel opens from fb's
    fall and closes from the injected edge, so neither delay depends on that lateness. The run
    pauses once sel is low after the settling time, and stops at the fb fall after the next
    window. Returns div_delay_ps, sel_open_ps (sel's rise after the fb fall ahead of the Nth
    rise), sel_close_ps (sel's fall after ref_inj's rise) and fb_high_ui (fb's high time in the
    free cycles, a share of the period).
    """
    vdd = env["vdd"]
    name = "divider" + ("" if temp is None else f"_t{temp:g}")
    lines, ports = header_and_ring(env, band, fine)
    lines = lines.replace(noise.ring_loads(env, ports), "")
    wire = 4 * env["cwire"] * env["cspread"]
    stop = DIV_SETTLE_PS + 2 * (N + 2) * TARGET_PERIOD_PS * 1.1
    high, low = f"{0.9 * vdd:.4g}", f"{0.1 * vdd:.4g}"
    deck = f"""gc_div delay and window behind gc_dco
{lines}
{ring_side_lines(env, ports, inject=True)}
* the reference copies fb_div through a controlled source, so fb_div carries no extra load
Eref ref_s 0 fb_div 0 1
rref ref_s ref {{200*rspread}}
xrefbuf ref ref_inj ref_pd lck vdd 0 gc_refbuf
Npdl pd_load ref_pd vdd vdd pmos_lvt l=20n nfin=2
Npdn pd_load ref_pd 0 0 nmos_lvt l=20n nfin=2
Clck lck 0 {{0.5f*cspread}}
Cw_ref_inj ref_inj 0 {wire:.6g}
Cw_fb fb 0 {wire:.6g}
Cw_ck ck 0 {wire:.6g}
Cw_ck_early ck_early 0 {wire:.6g}
Cw_selb selb 0 {wire:.6g}
.ic v(xbbpd.x)={vdd} v(xbbpd.y)={vdd} v(xbbpd.q)={vdd}
{noise.settled_start(vdd, "xdco.")}
{temperature_line(temp)}
.option {OPTIONS}
.control
set wr_singlescale
stop when v(xdco.sel) < {low} when time > {DIV_SETTLE_PS * 1e-12:.4g}
tran {STEP} {stop:.0f}p 0 {STEP} uic
delete all
stop when v(xdco.sel) > {high}
resume
delete all
stop when v(xdco.sel) < {low}
resume
delete all
stop when v(fb) < {low}
resume
wrdata {name}.txt v(fb) v(fb_div) v(ref_inj) v(xdco.sel)
.endc
.end
"""
    wave = noise.run_wave(f"div/{name}", deck, ("fb", "fb_div", "ref_inj", "sel"))
    try:
        return window_delays(wave, vdd, DIV_SETTLE_PS * 1e-12)
    except ValueError as error:
        raise spice.SimulationError(f"div: {error} in a run to "
                                    f"{wave['t'][-1] * 1e12:.0f} ps") from None


def window_delays(wave, vdd, settle):
    """The divider's delays from one window run (see divider_window); a missing edge raises."""
    fb_rise, fb_fall = rising(wave, "fb", vdd), falling(wave, "fb", vdd)
    opens = rising(wave, "sel", vdd)
    opens = opens[opens > settle]
    if opens.size < 1:
        raise ValueError(f"no sel rise after {settle * 1e12:.0f} ps")
    opened = float(opens[0])

    def first(edges, after, name):
        later = edges[edges > after]
        if later.size < 1:
            raise ValueError(f"no {name} after the window opened")
        return float(later[0])

    def last(edges, before, name):
        earlier = edges[edges < before]
        if earlier.size < 1:
            raise ValueError(f"no {name} before the window opened")
        return float(earlier[-1])

    fall = last(fb_fall, opened, "fb fall")
    nth = first(fb_rise, opened, "fb rise")
    injected = first(rising(wave, "ref_inj", vdd), fall, "ref_inj rise")
    closed = first(falling(wave, "sel", vdd), opened, "sel fall")
    divided = first(rising(wave, "fb_div", vdd), fall, "fb_div rise")
    if not opened < nth < injected < closed:
        raise ValueError("the window's edges are out of order: open, Nth rise, ref_inj, close")
    if float(np.interp(opened, wave["t"], wave["ref_inj"])) > vdd / 2:
        raise ValueError("ref_inj is already high as the window opens")

    # Free cycles: whole fb pulses from the settling time to the fall ahead of the Nth rise
    rises = fb_rise[(fb_rise > settle) & (fb_rise < fall)]
    widths = [fb_fall[fb_fall > rise][0] - rise for rise in rises[:-1]]
    if len(widths) < 2:
        raise ValueError(f"{len(widths)} free fb pulses before the window, need 2")
    period = float(np.mean(np.diff(rises)))
    return {"div_delay_ps": (divided - nth) * 1e12, "sel_open_ps": (opened - fall) * 1e12,
            "sel_close_ps": (closed - injected) * 1e12,
            "fb_high_ui": float(np.mean(widths)) / period}


def divider_delay(env, band, fine):
    """fb's rise to fb_div's rise, from the window run."""
    return divider_window(env, band, fine)["div_delay_ps"]


def residue_deck(env, band, fine, ref_start_ps, window_ps, period_ps, name):
    """gc_dco with ref_inj from gc_refbuf and, when window_ps is set, one injection window."""
    vdd = env["vdd"]
    lines, ports = header_and_ring(env, band, fine)
    ramp = SOURCE_RAMP_PS * 1e-12
    points = [(0, 0), (20e-12, 0), (20e-12 + ramp, vdd)]
    if window_ps:
        quarter = period_ps / 4
        fall = (window_ps - quarter - SOURCE_RAMP_PS / 2) * 1e-12
        rise = (window_ps + quarter - SOURCE_RAMP_PS / 2) * 1e-12
        points += [(fall, vdd), (fall + ramp, 0), (rise, 0), (rise + ramp, vdd)]
    start = ref_start_ps * 1e-12
    stop = max(ref_start_ps + 1400.0, WINDOW_EDGE_PS + 3 * period_ps)
    if window_ps:
        stop = max(stop, window_ps + (CARRY_PERIODS + 0.5) * period_ps)
    reference = pwl([(0, vdd), (start, vdd), (start + ramp, 0), (start + 1e-9, 0),
                     (start + 1e-9 + ramp, vdd)])
    return f"""gc_dco injection {name}
{lines}
vselb selb_s 0 {pwl(points)}
rselb selb_s selb {{200*rspread}}
vref ref_s 0 {reference}
rref ref_s ref {{200*rspread}}
xrefbuf ref ref_inj ref_pd lck vdd 0 gc_refbuf
Npdl pd_load ref_pd vdd vdd pmos_lvt l=20n nfin=2
Npdn pd_load ref_pd 0 0 nmos_lvt l=20n nfin=2
Clck lck 0 {{0.5f*cspread}}
{noise.settled_start(vdd, "xdco.")}
.option {OPTIONS}
.control
set wr_singlescale
tran {STEP} {stop:.0f}p 0 {STEP} uic
wrdata {name}.txt v(fb) v(ref_inj) v(xdco.mx)
.endc
.end
"""


def injection(env, band, fine, pool):
    """mux_residue_ps and injection_carry of the ring at its code.

    The residue is the ref_inj to mx delay in an injected cycle less the free cycles' fb to mx
    delay, in ps. The carry is the share of the ring's own phase (its Nth fb edge less ref_inj)
    that is left in its edges CARRY_PERIODS periods after the injection. ref_inj rises with the
    ring's own Nth fb edge, read at two placements either side of it, and the residue is
    interpolated to zero offset, because it moves with the placement.
    """
    vdd = env["vdd"]
    signals = ("fb", "ref_inj", "mx")

    # Find the ring's edges and the buffer's delay with the window shut
    # The reference input falls at the start, so ref_inj's rise comes a nanosecond later.
    free = noise.run_wave("mux/free", residue_deck(env, band, fine, 200.0, None, TARGET_PERIOD_PS,
                                                   "free"), signals)
    fb = rising(free, "fb", vdd)
    period = float(np.mean(np.diff(fb[fb > FREE_SKIP_PS * 1e-12]))) * 1e12
    ref_rise = rising(free, "ref_inj", vdd)
    ref_rise = ref_rise[ref_rise > 1.1e-9]
    if ref_rise.size < 1:
        raise spice.SimulationError("mux: no ref_inj rise in the free run")
    delay = float(ref_rise[0]) * 1e12 - 1200.0 - SOURCE_RAMP_PS
    nth = float(fb[np.searchsorted(fb, WINDOW_EDGE_PS * 1e-12)]) * 1e12

    # Inject either side of the ring's own edge
    def placed(offset):
        start = nth + offset - delay - 1000.0 - SOURCE_RAMP_PS
        name = f"inject{RESIDUE_OFFSETS_PS.index(offset)}"
        wave = noise.run_wave(f"mux/{name}", residue_deck(env, band, fine, start, nth, period,
                                                          name), signals)
        return injected_residue(wave, vdd, nth * 1e-12, period * 1e-12, CARRY_PERIODS)

    results = list(pool.map(placed, RESIDUE_OFFSETS_PS))
    residues, offsets, phases = (np.array(column) for column in zip(*results))
    spice.progress("mux: residue " + ", ".join(f"{r:+.3f} ps at {o:+.2f} ps"
                                               for r, o in zip(residues, offsets)))
    try:
        carries = [carry_slope(offsets, phases[:, later]) for later in range(CARRY_PERIODS)]
    except ValueError as error:
        raise spice.SimulationError(f"mux: {error}") from None
    spice.progress("mux: carry " + ", ".join(f"{c:+.4f}" for c in carries) + " in the fb edges "
                   f"1 to {CARRY_PERIODS} periods after the injection")
    residue = float(np.polyval(np.polyfit(offsets, residues, 1), 0.0))
    return residue, carries[-1]


def injected_residue(wave, vdd, nth, period, later):
    """Residue in ps, ref_inj's offset from the ring's own fb edge, and the later fb edges less
    ref_inj in ps, from one window run.

    The later edges are the first to the later-th fb rise after the ring's own Nth one.
    """
    fb = rising(wave, "fb", vdd)
    mx = rising(wave, "mx", vdd)
    ref = rising(wave, "ref_inj", vdd)
    ref = ref[np.abs(ref - nth) < period / 2]
    if ref.size != 1:
        raise spice.SimulationError(f"mux: {ref.size} ref_inj rises at the window")
    after = mx[mx > ref[0]]
    if after.size < 1:
        raise spice.SimulationError("mux: no mx rise after ref_inj")
    free = [mx[np.searchsorted(mx, edge)] - edge
            for edge in fb[(fb > FREE_SKIP_PS * 1e-12) & (fb < nth - period / 2)]]
    if len(free) < 2:
        raise spice.SimulationError("mux: too few free cycles before the window")
    own = int(np.argmin(np.abs(fb - nth)))
    following = fb[own + 1:own + 1 + later]
    if following.size != later:
        raise spice.SimulationError(f"mux: {following.size} fb rises after the injection, "
                                    f"need {later}")
    if np.any(np.abs(np.diff(fb[own:own + 1 + later]) - period) > period / 4):
        raise spice.SimulationError("mux: the fb rises after the injection are not one period "
                                    "apart")
    return (1e12 * (after[0] - ref[0] - float(np.mean(free))), 1e12 * (ref[0] - fb[own]),
            1e12 * (following - ref[0]))


def carry_slope(offsets_ps, phases_ps):
    """Share of the ring's own phase that an injection leaves in its later edges.

    offsets_ps are ref_inj less the ring's own Nth edge, and phases_ps a later edge less ref_inj.
    A ring restarted whole keeps its phases whatever the offset (0), and a ring that ignores the
    injection moves them against it (1).
    """
    offsets = np.asarray(offsets_ps, dtype=float).ravel()
    phases = np.asarray(phases_ps, dtype=float).ravel()
    if offsets.size != phases.size or offsets.size < 2:
        raise ValueError("need matching offsets and phases, two or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(phases))):
        raise ValueError("an offset or phase is not finite")
    if np.ptp(offsets) < 0.5:
        raise ValueError(f"the placements span {np.ptp(offsets):.3f} ps, too little for a slope")
    carry = -float(np.polyfit(offsets, phases, 1)[0])
    if not abs(carry) < 1:
        raise ValueError(f"carry {carry:.3f}: the ring does not follow the injection")
    return carry


# ---- parameter file and the model run

def write_params(path, values):
    """Write the model's parameter file; a missing or non-finite value raises."""
    missing = [key for key in ("corner",) + SCALAR_KEYS if key not in values]
    missing += [key for key in ("dco_band", "dly_ps") if not values.get(key)]
    if missing:
        raise spice.SimulationError("parameter file: missing " + ", ".join(missing))
    lines = ["# gullclock model parameters, measured by the model bench at its corner",
             "# Jitters are estimates from impulse sensitivity and .noise, not noisy transients.",
             f"corner {values['corner']}"]
    for key in SCALAR_KEYS:
        value = values[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise spice.SimulationError(f"parameter file: {key} is {value!r}")
        lines.append(f"{key} {value}" if key == "n" else f"{key} {value:.6g}")
    for key in params.OPTIONAL:
        if key not in values:
            continue
        value = values[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise spice.SimulationError(f"parameter file: {key} is {value!r}")
        lines.append(f"{key} {value}" if key in params.WHOLE else f"{key} {value:.6g}")
    lines.append("# dco_band TEMP_C BAND PERIOD_PS at fine 0, 2048 and 4095")
    for (temp, band), periods in sorted(values["dco_band"].items()):
        if len(periods) != 3 or not all(math.isfinite(p) for p in periods):
            raise spice.SimulationError(f"parameter file: band {band} at {temp} C is incomplete")
        lines.append(f"dco_band {temp:g} {band} " + " ".join(f"{p:.4f}" for p in periods))
    centres = values.get("dco_centre", {})
    if centres:
        lines.append("# dco_centre TEMP_C BAND PERIOD_PS at fine 2048")
    for (temp, band), period in sorted(centres.items()):
        if not math.isfinite(period):
            raise spice.SimulationError(f"parameter file: band {band} at {temp} C has no period")
        lines.append(f"dco_centre {temp:g} {band} {period:.4f}")
    lines.append("# dly_ps CODE DELAY_PS, ref_pd to ref_dly")
    for code, delay in sorted(values["dly_ps"].items()):
        if not math.isfinite(delay):
            raise spice.SimulationError(f"parameter file: trim code {code} has no delay")
        lines.append(f"dly_ps {code} {delay:.4f}")
    spice.replace_whole(Path(path), "\n".join(lines) + "\n")


def relay_model(params, folder, root=spice.ROOT):
    """Run the model at the parameter file and relay its figures; a missing one raises."""
    runner = Path(root) / "model" / "run_model.py"
    if not runner.is_file():
        raise spice.SimulationError(f"the model runner {runner} is missing, so no model figure "
                                    "can be made")
    Path(folder).mkdir(parents=True, exist_ok=True)
    result = subprocess.run([sys.executable, str(runner), str(params), str(folder)],
                            capture_output=True, text=True, cwd=root)
    (Path(folder) / "model.log").write_text(result.stdout + result.stderr)
    values = spice.parse_measures(result.stdout)
    for line in result.stdout.splitlines():
        if "=" not in line:
            spice.progress(f"model: {line}")
    if result.returncode != 0:
        raise spice.SimulationError(f"the model run exited {result.returncode}: "
                                    + (result.stderr.strip().splitlines() or ["no message"])[-1])
    missing = [name for name in MODEL_FIGURES if name not in values]
    if missing:
        raise spice.SimulationError("the model run printed no " + ", ".join(missing))
    return {name: values[name] for name in MODEL_FIGURES}


def lock_bands(text):
    """The band that each ratio's cold start locked in, from the model run's output."""
    found = re.findall(r"^N (\d+): locked after \d+ reference cycles in band (\d+)$", text, re.M)
    return {int(ratio): int(band) for ratio, band in found}


def body():
    env = spice.corner()
    folder = spice.workdir()
    started = monotonic()
    spice.progress(f"corner {env['corner']}, vdd {env['vdd']} V, temp {env['temp']:g} C, "
                   f"every figure from the schematic")
    # Threads that wait on others must never starve the pool, so it has four times as many
    # threads as ngspice runs are allowed at once.
    pool = ThreadPoolExecutor(4 * WORKERS)
    noise.processes(WORKERS)
    try:
        # Measure the end bands, the reference path and the detectors side by side
        band_jobs = {}

        def submit_rows(bands):
            for band in bands:
                for temp in TEMPS:
                    if (temp, band) not in band_jobs:
                        band_jobs[(temp, band)] = pool.submit(band_row, env, temp, band)

        submit_rows(END_BANDS)
        table_job = pool.submit(delay_table, env)
        apd_job = pool.submit(apd_offset, env)
        table, ref_path, source_to_dly = table_job.result()
        spice.progress(f"dly: {len(table)} codes, ref_dly {ref_path:.3f} ps after ref_inj at "
                       "trim 0")
        bbpd_job = pool.submit(bbpd_offset, env, source_to_dly, placed=True)

        # Measure the band that the end bands put nearest the target, and the ring's code there
        # The model interpolates linearly between the bands listed, so the third band removes
        # the bow of the band curve where the loop runs.
        bands = {key: job.result() for key, job in band_jobs.items()}
        middle, _ = noise_code(bands, env["temp"])
        submit_rows([middle])
        bands = {key: job.result() for key, job in band_jobs.items()}
        band, fine = noise_code(bands, env["temp"])
        spice.progress(f"dco: bands {', '.join(str(b) for b in sorted({b for _, b in bands}))}; "
                       f"ring code for {TARGET_PERIOD_PS:.0f} ps: band {band} fine {fine}")

        # Measure fine 2048 at the bands that the ratios settle in
        centres, left = centre_periods(env, pool, bands)
        spice.progress("dco: fine 2048 measured at bands "
                       + (", ".join(str(b) for b in sorted({b for _, b in centres})) or "none")
                       + f" for N from {RATIOS[0]} to {RATIOS[-1]}")
        if left:
            spice.progress("dco: after " + str(SETTLE_ROUNDS) + " rounds the ratios still point "
                           "at unmeasured bands " + ", ".join(map(str, left)))

        # Characterise the ring at its code, with the kicks of its fine carries
        div_job = pool.submit(divider_window, env, band, fine)
        injection_job = pool.submit(injection, env, band, fine, pool)
        kick_jobs = {carry: pool.submit(carry_kick, env, band, carry - 1, carry)
                     for carry in KICK_CARRIES}

        # Take the divider, the reference path and the detectors at the other temperature ends
        bbpd_flip, bbpd_placed = bbpd_job.result()
        apd, apd_placed = apd_job.result()
        end_jobs = {end: pool.submit(end_values, env, band, fine, end, bbpd_placed, apd_placed)
                    for end in TEMPS if end != env["temp"]}
        budget = noise.budget(env, band, fine, pool)
        values = {"corner": env["corner"], "vdd": env["vdd"], "temp_c": env["temp"], "n": N,
                  "ref_period_ps": REF_PERIOD_PS, "dco_band": bands,
                  "dco_centre": centres, "dly_ps": table,
                  "bbpd_offset_ps": bbpd_flip,
                  "apd_offset_ps": apd, "ref_path_ps": ref_path,
                  "ring_thermal_ps": budget["ring_thermal_s"] * 1e12,
                  "ring_flicker_ps": budget["ring_flicker_s"] * 1e12,
                  "ref_jitter_ps": budget["ref_jitter_s"] * 1e12}
        values["mux_residue_ps"], values["injection_carry"] = injection_job.result()
        values.update(div_job.result())
        for carry, job in kick_jobs.items():
            values[f"kick_{carry}_up_ps"], values[f"kick_{carry}_down_ps"] = job.result()
        ends = {end: job.result() for end, job in end_jobs.items()}
        ends.update({env["temp"]: {key: values[key] for key in END_KEYS}}
                    if env["temp"] in TEMPS else {})
        values.update(temperature_slopes(ends))
    finally:
        pool.shutdown(cancel_futures=True)
    noise.report(budget, folder)
    spice.progress(f"characterisation took {monotonic() - started:.0f} s")

    # Write the parameters and print what was measured
    params_path = folder / "model.params"
    write_params(params_path, values)
    spice.progress(f"parameters written to {params_path}")
    for key in SCALAR_KEYS[4:]:
        spice.figure(key, values[key])
    for key in params.OPTIONAL:
        if key in values:
            spice.figure(key, values[key])

    # Run the model
    model_started = monotonic()
    figures = relay_model(params_path, folder / "model")
    spice.progress("model: rj_ps is an estimate, the model's output phase with seeded noise "
                   "sized by the noise budget")
    for name, value in figures.items():
        spice.figure(name, value)

    # Name the bands that the ratios locked in and how each was measured
    measured = {band: "rows" for _, band in bands} | {band: "fine 2048"
                                                      for _, band in centres}
    locks = lock_bands((folder / "model" / "model.log").read_text())
    for ratio, band in sorted(locks.items()):
        spice.progress(f"model: N {ratio} locked in band {band}, "
                       + (f"measured ({measured[band]})" if band in measured
                          else "not measured, interpolated"))
    spice.progress(f"model run took {monotonic() - model_started:.0f} s, "
                   f"whole bench {monotonic() - started:.0f} s")


if __name__ == "__main__":
    spice.main(body)
