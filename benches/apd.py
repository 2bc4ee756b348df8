#!/usr/bin/env python3
# gc_apd offset bench

import os
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

SEEDS = tuple(range(1, 21))
SIGMA_V = 0.010
WORKERS = 1

# ring code
TARGET_PS = 250.0
BANDS = 32
BAND_PROBES = (0, 12)
FINE_TOP = 4095
FINE_MID = 2048
FINE_STEP = 1024
PROBE_NS = 1.0
START_NS = 2.6
SETTLED_NS = 2.0

# edges, in ring periods from the Nth fb rise
RELEASE_PS = 20.0
SOURCE_RAMP_PS = 25.0 / 0.8
NTH_LEAD = 1.0
SELB_OPEN = -0.3
# gc_div closes the window from gc_dco's early tap, 0.20 to 0.32 of a period after the Nth fb
# rise (ff to ss), so the bench takes the earliest
SELB_CLOSE = 0.2
# The probe run finds the reference path's delay, so its reference comes that much late and its
# window must stay open longer
PROBE_SELB_CLOSE = 0.375
APW_RISE = -0.65
APW_FALL = 0.36
STOP_AFTER = 0.5

# offset search, in ps of e_k
SPAN_PS = 3.0
RESOLUTION_PS = 0.05
ROUNDS = 12
STEP_PS = 0.5
AIM_PS = 1.0
KICK_PS = 3.0

# latch difference, in ps after the mean of the two compared edges, and its linear range in V
DELAYS_PS = tuple(range(2, 42, 2))
LINEAR_V = 0.15
PAIR_PS = 0.15

# The free-running runs only set the code and the ring's state, so they keep ngspice's default
# tolerances. The default trtol let ngspice stop with "Timestep too small" while the latch
# regenerated near its flip, so the runs through a decision hold trtol at 1. The 1 Tohm shunt
# lets the operating point converge where the off plates' switch nodes would float (ss, 0 C,
# 0.665 V), as in the dco decks.
FREE_OPTIONS = "method=trap rshunt=1e12 itl1=1000"
OPTIONS = "method=trap reltol=1e-4 trtol=1 rshunt=1e12 itl1=1000"
TIME_STEP_PS = 1.0
WAVES = ("fb", "ref_inj", "cmp_ref", "cmp_fb", "xapd.setr", "xapd.setf", "early", "apw", "selb",
         "xapd.outr", "xapd.outf")


# Decks

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def step_points(vdd, edges, start_high=False):
    """PWL corners of a logic line that toggles at each time in edges (mid-swing, s).

    An edge whose ramp has ended before time 0 is taken as already made, so the line starts at
    the level after it; one whose ramp spans time 0 cannot be drawn and raises.
    """
    level = vdd if start_high else 0.0
    ramp = SOURCE_RAMP_PS * 1e-12
    edges = sorted(edges)
    for edge in [e for e in edges if e - ramp / 2 < 0.0]:
        if edge + ramp / 2 > 0.0:
            raise spice.SimulationError(f"edge at {edge:.4e} s spans the start of the run")
        level = vdd - level
    points = [(0.0, level)]
    for edge in [e for e in edges if e - ramp / 2 >= 0.0]:
        if edge - ramp / 2 <= points[-1][0]:
            raise spice.SimulationError(f"edge at {edge:.4e} s comes too soon")
        points.append((edge - ramp / 2, level))
        level = vdd - level
        points.append((edge + ramp / 2, level))
    return points


def loads(env):
    """The next stages of every gc_dco, gc_refbuf and gc_apd output, and the wires to them."""
    wire = 4 * env["cwire"] * env["cspread"]
    nets = ("ref_inj", "fb", "ck", "ck_early", "selb", "apw", "ref_pd", "lck", "early")
    return "\n".join([
        "* gc_div fb input and clock pins, gc_obuf input",
        "Ndfp fb_div_in fb vdd vdd pmos_lvt l=20n nfin=2",
        "Ndfn fb_div_in fb 0 0 nmos_lvt l=20n nfin=2",
        "Ndcp ck_div_in ck vdd vdd pmos_lvt l=20n nfin=8",
        "Ndcn ck_div_in ck 0 0 nmos_lvt l=20n nfin=8",
        "Nobp ck_ob_in ck vdd vdd pmos_lvt l=20n nfin=2",
        "Nobn ck_ob_in ck 0 0 nmos_lvt l=20n nfin=2",
        "Ndkp ck_early_in ck_early vdd vdd pmos_lvt l=20n nfin=1",
        "Ndkn ck_early_in ck_early 0 0 nmos_lvt l=20n nfin=1",
        "",
        "* gc_dly input and the logic clock pin",
        "Nlyp ref_dly_in ref_pd vdd vdd pmos_lvt l=20n nfin=2",
        "Nlyn ref_dly_in ref_pd 0 0 nmos_lvt l=20n nfin=2",
        "Nlkp lck_in lck vdd_code vdd_code pmos_rvt l=20n nfin=2",
        "Nlkn lck_in lck 0 0 nmos_rvt l=20n nfin=2",
        "",
        "* D pin of the logic's kit flop",
        "Nlep early_in early vdd_code vdd_code pmos_rvt l=20n nfin=3",
        "Nlen early_in early 0 0 nmos_rvt l=20n nfin=3",
        "",
        "* block-to-block wires",
        *[f"Cw_{net} {net} 0 {wire:.6g}" for net in nets],
        *[f"Cw_{net}_in {net}_in 0 {env['cwire'] * env['cspread']:.6g}"
          for net in ("fb_div", "ck_div", "ck_ob", "ck_early", "ref_dly", "lck", "early")],
    ])


def deck(env, title, code, ref_edges, selb_edges, apw_edges, stop, cell="gc_apd", cells="",
         initial="", save="", selb_high=False, options=None):
    """One run of the loop's reference path, ring and detector, all edges in seconds."""
    vdd = env["vdd"]
    band, fine = code
    return "\n".join([
        f"* gc_apd {title}",
        spice.header() + cells,
        f"Vsup vdd 0 {vdd}",
        "",
        "* codes through the logic's output stage",
        spice.code_sources("band", band, 5, vdd),
        spice.code_sources("fine", fine, 12, vdd),
        "",
        "* reference behind 200 ohm",
        f"Vref ref_s 0 {pwl(step_points(vdd, ref_edges))}",
        "Rref ref_s ref 200",
        "",
        "* window and arm from kit drivers",
        f"Vselb selb_d 0 {pwl(step_points(vdd, selb_edges, start_high=selb_high))}",
        spice.code_driver("selb", "selb_d"),
        f"Vapw apw_d 0 {pwl(step_points(vdd, apw_edges))}",
        spice.code_driver("apw", "apw_d"),
        "",
        "Xrefbuf ref ref_inj ref_pd lck vdd 0 gc_refbuf",
        "Xdco ref_inj selb " + " ".join(f"band{k}" for k in range(5)) + " "
        + " ".join(f"fine{k}" for k in range(12)) + " fb ck cmp_ref cmp_fb ck_early vdd 0 gc_dco",
        f"Xapd cmp_ref cmp_fb apw early vdd 0 {cell}",
        "",
        loads(env),
        "",
        initial,
        f".option {options or OPTIONS}",
        ".control",
        f"tran {TIME_STEP_PS}p {stop:.6e}",
        save,
        ".endc",
        ".end",
    ]) + "\n"


def wave_lines(name):
    names = " ".join(f"v({w})" for w in WAVES)
    return f"wrdata {name}.txt {names}"


# Ring start-up and its state

def free_run(env, code, stop, name, snapshot=False):
    """Ring started from the window held open, ref low, apw low.

    Returns the rises and falls of fb in s and the kit driver's delay.
    """
    selb = [RELEASE_PS * 1e-12]
    save = f"wrdata {name}.txt v(fb) v(selb_d) v(selb)"
    if snapshot:
        save += f"\nset filetype=binary\nwrite {name}.raw"
    initial = f".ic v(xapd.hold)=0 v(xapd.hold_n)={env['vdd']}"
    spice.run(name, deck(env, f"ring start {name}", code, [], selb, [], stop,
                         initial=initial, save=save, options=FREE_OPTIONS))
    columns = spice.read_table(spice.workdir() / f"{name}.txt")
    if len(columns) != 6:
        raise spice.SimulationError(f"{name}: {len(columns)} columns, not 6")
    time_s = columns[0]
    rises = measure.crossings(time_s, columns[1], env["vdd"] / 2, "rise")
    falls = measure.crossings(time_s, columns[1], env["vdd"] / 2, "fall")
    release = [measure.crossings(time_s, columns[k], env["vdd"] / 2, "rise") for k in (3, 5)]
    if any(r.size == 0 for r in release):
        raise spice.SimulationError(f"{name}: selb never released")
    return rises, falls, release[1][0] - release[0][0]


def rise_at(time_s, value, vdd, edge):
    """20 to 80 % time in ps of the rising edge that crosses mid-supply at edge (s)."""
    try:
        return measure.rise_time_ps(time_s, value, vdd, edge)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from error


def free_rise_ps(time_s, value, vdd, after):
    """Mean 20 to 80 % time in ps of the full rising edges after a time (s)."""
    middles = measure.crossings(np.asarray(time_s, dtype=float), np.asarray(value, dtype=float),
                                vdd / 2, "rise")
    rises = []
    for edge in middles[middles > after]:
        try:
            rises.append(rise_at(time_s, value, vdd, edge))
        except spice.SimulationError:
            continue
    if not rises:
        raise spice.SimulationError(f"no full rising edge after {after * 1e9:.2f} ns")
    return float(np.mean(rises))


def rise_mismatch_pct(ref_rise, fb_rise):
    """ref_inj's rise time less fb's, in percent of fb's."""
    try:
        return measure.rise_mismatch_pct(ref_rise, fb_rise)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from error


def period_of(rises, falls, skip=2, least=2):
    """Mean period in s from the fb edges after the first few, each to the next but one."""
    edges = np.sort(np.concatenate([np.asarray(rises, dtype=float),
                                    np.asarray(falls, dtype=float)]))[skip:]
    if edges.size < least + 2 or not np.all(np.isfinite(edges)):
        raise spice.SimulationError(f"only {edges.size} fb edges after the first {skip}")
    return float(np.mean(edges[2:] - edges[:-2]))


def band_code(periods, target, probes=BAND_PROBES):
    """Band whose period at mid fine is target, on the line through two probed bands."""
    (low, high), (first, last) = probes, periods
    if not all(np.isfinite([first, last])) or last <= first or high <= low:
        raise spice.SimulationError(f"band probes {probes} give periods {periods}")
    band = low + (target - first) * (high - low) / (last - first)
    return int(min(max(round(band), 0), BANDS - 1))


def fine_line(points, target):
    """Fine code whose period is target, on the line through two (code, period) points."""
    (low, first), (high, last) = sorted(points)
    if not all(np.isfinite([first, last])) or last <= first or high <= low:
        raise spice.SimulationError(f"fine probes {points} are not rising periods")
    return int(round(low + (target - first) * (high - low) / (last - first)))


def find_code(env):
    """Band and fine code nearest 4 GHz: band on the line through two bands at mid fine, then
    fine on the chord from mid code toward 4 GHz.

    A short probe still carries the ring's start-up, which lengthens its period by up to 3 %,
    and by as much as a band step at ss. The first band probe therefore runs as long as the
    start run, and gives the settled period and the ratio by which the start-up lengthens a
    short probe, which then corrects every other probe.
    """
    folder = str(spice.workdir())
    target = TARGET_PS * 1e-12
    low, high = BAND_PROBES
    settled_low, ratio = settled_period(env, (low, FINE_MID), folder)
    band = band_code([settled_low, probe_period(env, (high, FINE_MID), folder) * ratio], target)

    # Fine on the chord from mid code toward the end that holds 4 GHz, or the next band
    for _ in range(3):
        if band == low:
            middle = settled_low
        else:
            middle = probe_period(env, (band, FINE_MID), folder) * ratio
        other = FINE_MID + FINE_STEP if middle < target else FINE_MID - FINE_STEP
        shifted = probe_period(env, (band, other), folder) * ratio
        fine = fine_line([(FINE_MID, middle), (other, shifted)], target)
        if 0 <= fine <= FINE_TOP:
            return band, fine
        band = band + 1 if fine > FINE_TOP else band - 1
        if not 0 <= band < BANDS:
            break
    raise spice.SimulationError("no band holds 4 GHz within its fine range")


def settled_period(env, code, folder):
    """Period of a run as long as the start run, after the start-up, and its ratio to the
    period that a short probe would give."""
    os.environ["SIGNOFF_DIR"] = folder
    name = f"band{code[0]:02d}_fine{code[1]}_long"
    rises, falls, _ = free_run(env, code, START_NS * 1e-9, name)
    settled, short = SETTLED_NS * 1e-9, PROBE_NS * 1e-9
    period = period_of(rises[rises > settled], falls[falls > settled], skip=0)
    early = period_of(rises[rises <= short], falls[falls <= short], skip=1, least=1)
    spice.progress(f"band {code[0]} fine {code[1]}: {1e-9 / period:.4f} GHz settled, "
                   f"start-up ratio {period / early:.4f}")
    return period, period / early


def probe_period(env, code, folder):
    os.environ["SIGNOFF_DIR"] = folder
    rises, falls, _ = free_run(env, code, PROBE_NS * 1e-9, f"band{code[0]:02d}_fine{code[1]}")
    period = period_of(rises, falls, skip=1, least=1)
    spice.progress(f"band {code[0]} fine {code[1]}: {1e-9 / period:.4f} GHz")
    return period


def read_raw(path):
    """Names and every point of an ngspice binary raw file of one real transient."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise spice.SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    count = re.search(r"^No\. Variables:\s*(\d+)", header, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", header, re.M)
    if not count or not points or "Flags: real" not in header:
        raise spice.SimulationError(f"{path} has no real data of known size")
    count, points = int(count.group(1)), int(points.group(1))
    listing = header.split("Variables:\n", 1)[-1].strip().splitlines()
    names = [line.split()[1] for line in listing]
    if len(names) != count or names[0] != "time":
        raise spice.SimulationError(f"{path} lists {len(names)} of {count} variables")
    body = np.frombuffer(data[marker + 8:], dtype="<f8")
    if body.size != count * points or points < 1:
        raise spice.SimulationError(f"{path} holds {body.size} values, not {count}x{points}")
    return names, body.reshape(points, count)


def snapshot_lines(names, values, override=None):
    """.ic lines that restart every circuit node from one point of a run."""
    override = {k.lower(): v for k, v in (override or {}).items()}
    settings = {}
    for name, value in zip(names, values):
        name = name.lower()
        match = re.fullmatch(r"v\(([^()#]+)\)", name) or re.fullmatch(r"([^()#:]+)", name)
        if not match or name == "time" or not np.isfinite(value):
            continue
        settings[match.group(1)] = value
    if not settings:
        raise spice.SimulationError("no node voltages in the snapshot")
    settings.update(override)
    return "\n".join(f".ic v({node})={value:.9g}" for node, value in settings.items())


def snapshot_point(times, rises, period, settle, lead=NTH_LEAD):
    """Saved point from which a run reaches a free ring rise lead periods on, and that rise.

    The rise is the last one whose restart point comes after settle; both are in s, and the
    rise is given from the restart point.
    """
    times = np.asarray(times, dtype=float)
    rises = np.asarray(rises, dtype=float)
    usable = rises[(rises - lead * period >= settle) & (rises <= times[-1])]
    if usable.size == 0 or period <= 0:
        raise spice.SimulationError("no fb rise late enough in the start-up run")
    index = int(np.argmin(np.abs(times - (usable[-1] - lead * period))))
    return index, usable[-1] - times[index]


# Short runs from the snapshots

class Setup:
    """Everything a short run needs, measured once at the corner.

    ic is the start-up snapshot, from which the probe and the kickback runs start. armed is a
    later point of a run from it, with apw high and the window open but the reference still
    low, from which every search run starts: its node values, its time in a run from ic, and
    how many edges of each line it has made.
    """

    def __init__(self, env, code, period, nth, driver, ic):
        self.env = env
        self.code = code
        self.period = period
        self.nth = nth
        self.driver = driver
        self.ic = ic
        self.fb = nth
        self.ref_delay = 0.0
        self.miss = {}
        self.armed = None


def edge_times(setup, e_ps, armed=True, close=SELB_CLOSE):
    """Reference, window and arm edges of a run from the start-up snapshot, in s."""
    def at(key, share):
        return setup.fb + share * setup.period - setup.driver - setup.miss.get(key, 0.0)

    ref = [setup.fb - e_ps * 1e-12 - setup.ref_delay]
    selb = [at("open_ps", SELB_OPEN), at("close_ps", close)]
    apw = [at("apw_rise_ps", APW_RISE), at("apw_fall_ps", APW_FALL)] if armed else []
    return {"ref": ref, "selb": selb, "apw": apw}


def short_deck(setup, title, e_ps, cell="gc_apd", cells="", armed=True, early=None, name="run",
               from_armed=False, close=SELB_CLOSE):
    env = setup.env
    if from_armed:
        if setup.armed is None or not armed:
            raise spice.SimulationError("an armed run needs the armed snapshot")
        names, values, origin, made = setup.armed
    else:
        (names, values), origin, made = setup.ic, 0.0, {"ref": 0, "selb": 0, "apw": 0}

    # Shift every edge to the run's own time and check the ones that the snapshot has made
    edges = {}
    ramp = SOURCE_RAMP_PS * 1e-12
    for line, times in edge_times(setup, e_ps, armed, close).items():
        edges[line] = [t - origin for t in times]
        if sum(t + ramp / 2 <= 0.0 for t in edges[line]) != made[line]:
            raise spice.SimulationError(f"{title}: {line} edges do not follow on from the snapshot")

    override = None
    if early is not None:
        high = env["vdd"] if early else 0.0
        override = {"xapd.hold": high, "xapd.hold_n": env["vdd"] - high, "early": high}
    ic = snapshot_lines(names, values, override=override)
    stop = setup.nth + STOP_AFTER * setup.period - origin
    return deck(env, title, setup.code, edges["ref"], edges["selb"], edges["apw"], stop,
                cell=cell, cells=cells, initial=ic, save=wave_lines(name), selb_high=True)


def run_short(setup, name, e_ps, from_armed=False, **options):
    text = short_deck(setup, name, e_ps, name=name, from_armed=from_armed, **options)
    spice.run(name, text)
    columns = spice.read_table(spice.workdir() / f"{name}.txt")
    origin = setup.armed[2] if from_armed else 0.0
    return short_figures(columns, setup.env["vdd"], setup.nth - origin, setup.period)


def arm(setup, name, cell="gc_apd", cells=""):
    """Armed snapshot: a run from the start-up snapshot that stops just before the earliest
    reference edge that a search can ask for, outside every edge of apw and selb."""
    ramp = SOURCE_RAMP_PS * 1e-12
    edges = edge_times(setup, SPAN_PS + AIM_PS)
    stop = edges["ref"][0] - ramp / 2 - 1e-12
    for edge in sorted(edges["selb"] + edges["apw"], reverse=True):
        if edge - ramp / 2 - 1e-12 < stop < edge + ramp / 2 + 1e-12:
            stop = edge - ramp / 2 - 1e-12
    if stop <= 0.0:
        raise spice.SimulationError("no room before the reference edge for the armed snapshot")
    made = {line: sum(t + ramp / 2 <= stop for t in times) for line, times in edges.items()}
    save = f"set filetype=binary\nwrite {name}.raw"
    ic = snapshot_lines(*setup.ic)
    spice.run(name, deck(setup.env, name, setup.code, [],
                         [t for t in edges["selb"] if t < stop],
                         [t for t in edges["apw"] if t < stop], stop, cell=cell, cells=cells,
                         initial=ic, save=save, selb_high=True))
    names, table = read_raw(spice.workdir() / f"{name}.raw")
    if abs(table[-1, 0] - stop) > 1e-13:
        raise spice.SimulationError(f"{name} ends at {table[-1, 0]:.4e} s, not {stop:.4e} s")
    return names, table[-1], stop, made


def short_figures(columns, vdd, nth, period):
    """Edge times, fall times, the latch difference and the decision of one short run."""
    if len(columns) != 2 * len(WAVES):
        raise spice.SimulationError(f"{len(columns)} columns for {len(WAVES)} waves")
    time_s = np.asarray(columns[0])
    waves = {name: np.asarray(columns[2 * k + 1]) for k, name in enumerate(WAVES)}
    start = nth - 0.3 * period
    half = vdd / 2

    def first(name, level, direction):
        hits = measure.crossings(time_s, waves[name], level, direction)
        hits = hits[hits > start]
        if hits.size == 0:
            raise spice.SimulationError(f"no {direction} of {name} near the Nth edge")
        return hits[0]

    out = {"fb": first("fb", half, "rise"), "ref_inj": first("ref_inj", half, "rise"),
           "cmp_ref": first("cmp_ref", half, "fall"), "cmp_fb": first("cmp_fb", half, "fall")}
    out["e_ps"] = 1e12 * (out["fb"] - out["ref_inj"])
    out["ref_inj_rise_ps"] = rise_at(time_s, waves["ref_inj"], vdd, out["ref_inj"])
    for name in ("cmp_ref", "cmp_fb"):
        out[name + "_fall_ps"] = 1e12 * (first(name, 0.2 * vdd, "fall") - first(name, 0.8 * vdd, "fall"))
    later = max(out["cmp_ref"], out["cmp_fb"])

    # Latch difference after the compared edges, positive where the reference side pulls down
    middle = (out["cmp_ref"] + out["cmp_fb"]) / 2
    delays = middle + 1e-12 * np.asarray(DELAYS_PS, dtype=float)
    if delays[-1] > time_s[-1]:
        raise spice.SimulationError("the run ends before the latch difference is read")
    out["levels"] = np.interp(delays, time_s, waves["xapd.outf"] - waves["xapd.outr"])

    # Arm and window edges about the Nth fb rise
    for name, direction, key in (("apw", "rise", "apw_rise_ps"), ("apw", "fall", "apw_fall_ps"),
                                 ("selb", "fall", "open_ps"), ("selb", "rise", "close_ps")):
        hits = measure.crossings(time_s, waves[name], half, direction)
        if hits.size:
            out[key] = 1e12 * (hits[0] - out["fb"])

    # Decision at the end of the run, and the set line that made it
    final = waves["early"][-1]
    set_ref = measure.crossings(time_s, waves["xapd.setr"], half, "rise")
    set_fb = measure.crossings(time_s, waves["xapd.setf"], half, "rise")
    set_ref, set_fb = set_ref[set_ref > start], set_fb[set_fb > start]
    out["decision"] = None
    if final > 0.9 * vdd and set_ref.size and not set_fb.size:
        out["decision"] = 1
    elif final < 0.1 * vdd and set_fb.size and not set_ref.size:
        out["decision"] = 0
    if out["decision"] is not None:
        winner = set_ref[0] if out["decision"] else set_fb[0]
        out["set_ps"] = 1e12 * (winner - later)
        flips = measure.crossings(time_s, waves["early"], half, "both")
        flips = flips[flips > start]
        out["early_ps"] = 1e12 * (flips[0] - later) if flips.size else None
    return out


# Offset search

class Search:
    """Bisection for the e_k at which a detector's decision flips, with any dead band.

    The span's ends are taken as a 0 below and a 1 above until the search closes on one of
    them, and are run only then.
    """

    def __init__(self, span=SPAN_PS, resolution=RESOLUTION_PS, rounds=ROUNDS):
        self.span = span
        self.resolution = resolution
        self.rounds = rounds
        self.points = []
        self.ends = set()

    def record(self, e_ps, decision):
        if decision not in (0, 1, None) or not np.isfinite(e_ps):
            raise spice.SimulationError(f"bad decision {decision!r} at {e_ps}")
        self.points.append((float(e_ps), decision))

    def _sorted(self):
        points = sorted(self.points)
        if -self.span not in self.ends and (not points or points[0][0] > -self.span):
            points.insert(0, (-self.span, 0))
        if self.span not in self.ends and points[-1][0] < self.span:
            points.append((self.span, 1))
        return points

    def band(self):
        """Lowest and highest e_k of the interval where the decision is not a clean step."""
        points = self._sorted()
        odd = []
        for index, (e, decision) in enumerate(points):
            below = [d for _, d in points[:index]]
            above = [d for _, d in points[index + 1:]]
            if decision is None or (decision == 1 and any(d != 1 for d in above)) \
                    or (decision == 0 and any(d != 0 for d in below)):
                odd.append(e)
        return (min(odd), max(odd)) if odd else None

    def gaps(self):
        """Intervals still to narrow: (clean 0, next point up) and (last point down, clean 1)."""
        points = self._sorted()
        zeros = [e for e, d in points if d == 0]
        ones = [e for e, d in points if d == 1]
        if not zeros or not ones:
            raise spice.SimulationError(f"decision does not flip within +-{self.span} ps")
        band = self.band()
        if band is None:
            return [(max(zeros), min(ones))]
        low = max([e for e in zeros if e < band[0]], default=None)
        high = min([e for e in ones if e > band[1]], default=None)
        if low is None or high is None:
            raise spice.SimulationError(f"decision does not flip cleanly within +-{self.span} ps")
        return [(low, band[0]), (band[1], high)]

    def next_point(self):
        """Next e_k to try, or None when the flip is known to the resolution."""
        gaps = self.gaps()
        open_gaps = [g for g in gaps if g[1] - g[0] > self.resolution]
        target = None
        if open_gaps:
            low, high = max(open_gaps, key=lambda g: g[1] - g[0])
            target = (low + high) / 2
        else:
            for end in (gaps[0][0], gaps[-1][1]):
                if abs(end) == self.span and end not in self.ends:
                    target = end
                    break
        if target is not None and len(self.points) >= self.rounds:
            raise spice.SimulationError(f"flip not found to {self.resolution} ps in {self.rounds} runs")
        return target

    def take(self):
        """next_point, noting a span end when it is the one to run."""
        target = self.next_point()
        if target is not None and abs(target) == self.span:
            self.ends.add(target)
        return target

    def result(self):
        """Flip, dead band width and the count of decisions out of order, all in ps."""
        if self.next_point() is not None:
            raise spice.SimulationError("search has not finished")
        gaps = self.gaps()
        lower = sum(gaps[0]) / 2
        upper = sum(gaps[-1]) / 2
        disorder = 0
        for index, (e, decision) in enumerate(self.points):
            earlier = self.points[:index]
            if decision == 1 and any(d == 0 and x > e for x, d in earlier):
                disorder += 1
            if decision == 0 and any(d == 1 and x < e for x, d in earlier):
                disorder += 1
        return (lower + upper) / 2, (upper - lower) if self.band() else 0.0, disorder


class FlipSearch(Search):
    """Search that aims each run at the flip read from the latch difference.

    Some time after the compared edges, outf - outr is close to linear in e_k about the flip.
    Early on it also carries the input edges, and a mismatched latch moves its zero until
    regeneration has taken over, so every reading is taken at the latest delay at which the
    runs read are still in the linear range. Two runs on either side of the flip and close to
    it give a line of their own. Otherwise the run closest to the flip is read alone, through
    the gain at that delay from this search's own runs or from the nominal search, and a search
    with no gain yet steps away from its first run by a step that doubles. Each aimed run is
    placed 0.4 of the resolution past the estimate, on the side that still lacks a close
    decision, so two aimed runs usually close the interval. After two aimed runs in a row that
    land on the wrong side, and in a dead band, the search bisects.
    """

    def __init__(self, span=SPAN_PS, resolution=RESOLUTION_PS, rounds=ROUNDS, guess=0.0,
                 gains=None, step=STEP_PS):
        super().__init__(span, resolution, rounds)
        self.guess = guess
        self.gains = dict(gains or {})
        self.step = step
        self.levels = {}
        self.expected = None
        self.misses = 0

    def record(self, e_ps, decision, levels=None):
        super().record(e_ps, decision)
        if levels is not None:
            levels = np.asarray(levels, dtype=float)
            if levels.shape != (len(DELAYS_PS),) or not np.all(np.isfinite(levels)):
                raise spice.SimulationError(f"bad latch difference at {e_ps}")
            self.levels[float(e_ps)] = levels
        if self.expected is not None:
            self.misses = self.misses + 1 if decision != self.expected else 0
        self.expected = None

    def estimate(self, e_ps, gains):
        """Flip read from one run at its latest linear delay, and that delay's index."""
        row = self.levels[e_ps]
        for k in reversed(range(len(DELAYS_PS))):
            if abs(row[k]) <= LINEAR_V and gains.get(k, 0.0) > 0.0:
                return e_ps - row[k] / gains[k], k
        return None

    def line(self, first, second):
        """Flip on the line through two runs at the latest delay where both are linear."""
        a, b = self.levels[first], self.levels[second]
        for k in reversed(range(len(DELAYS_PS))):
            if abs(a[k]) <= LINEAR_V and abs(b[k]) <= LINEAR_V:
                slope = (b[k] - a[k]) / (second - first)
                return first - a[k] / slope if slope > 0 else None
        return None

    def plan(self):
        """Next e_k and the decision that it should give (None if no particular one)."""
        target = Search.next_point(self)
        if target is None or self.misses >= 2 or self.band() is not None:
            return target, None
        (low, high), = self.gaps()
        if high - low <= self.resolution:
            return target, None
        zeros = sorted(e for e, d in self.points if d == 0 and e in self.levels)
        ones = sorted(e for e, d in self.points if d == 1 and e in self.levels)
        if not zeros and not ones:
            return self.guess, None

        # Take the line through close runs on both sides, else read the closest run alone
        flip = None
        if zeros and ones and ones[0] - zeros[-1] <= PAIR_PS:
            flip = self.line(zeros[-1], ones[0])
        if flip is None:
            gains = {**self.gains, **self.slopes()}
            near = zeros[-1:] + ones[:1]
            readings = [r for r in (self.estimate(e, gains) for e in near) if r is not None]
            if readings:
                flip = max(readings, key=lambda r: r[1])[0]
            elif zeros and ones:
                flip = self.line(zeros[-1], ones[0])
            else:
                step = self.step * 2 ** (len(zeros or ones) - 1)
                flip = zeros[-1] + step if zeros else ones[0] - step
        if flip is None:
            return target, None

        # Aim past the estimate on the side whose closest run is farther from it
        if zeros and ones:
            want = 0 if flip - low > high - flip else 1
        else:
            want = 1 if zeros else 0
        aim = flip + (0.4 if want else -0.4) * self.resolution
        margin = self.resolution / 10
        if aim <= low + margin:
            aim = low if low == -self.span and low not in self.ends else low + margin
        if aim >= high - margin:
            aim = high if high == self.span and high not in self.ends else high - margin
        return aim, want

    def next_point(self):
        return self.plan()[0]

    def take(self):
        target, self.expected = self.plan()
        if target is not None and abs(target) == self.span:
            self.ends.add(target)
        return target

    def slopes(self):
        """Gain of the latch difference in V/ps at each delay, from the widest pair of runs
        on both sides of the flip that stay in the linear range there."""
        gains = {}
        zeros = [e for e, d in self.points if d == 0 and e in self.levels]
        ones = [e for e, d in self.points if d == 1 and e in self.levels]
        for k in range(len(DELAYS_PS)):
            pairs = [(one - zero, zero, one) for zero in zeros for one in ones
                     if one > zero and abs(self.levels[zero][k]) <= LINEAR_V
                     and abs(self.levels[one][k]) <= LINEAR_V]
            if pairs:
                _, zero, one = max(pairs)
                gain = (self.levels[one][k] - self.levels[zero][k]) / (one - zero)
                if gain > 0:
                    gains[k] = gain
        return gains


def search(job, setup, folder, guess=0.0, gains=None):
    label, cells, cell = job
    os.environ["SIGNOFF_DIR"] = str(Path(folder) / label)
    finder = FlipSearch(guess=guess, gains=gains)
    runs = []
    shift = 0.0
    target = finder.take()
    while target is not None:
        # Aim by the last run's miss, because ref_inj's delay moves with the edges around it
        placed = target - shift
        figures = run_short(setup, f"r{len(finder.points):02d}", placed, from_armed=True,
                            cell=cell, cells=cells)
        finder.record(figures["e_ps"], figures["decision"], figures["levels"])
        runs.append(figures)
        shift = figures["e_ps"] - placed
        target = finder.take()
    flip, dead_band, disorder = finder.result()
    spice.progress(f"{label}: flip at {flip:+.3f} ps after {len(finder.points)} runs")
    timing = max(r["set_ps"] for r in runs if r["decision"] is not None)
    nearest = min(runs, key=lambda r: abs(r["e_ps"] - flip))
    return flip, dead_band, disorder, timing, nearest, finder.slopes(), shift


def kickback(job, setup, folder):
    """Input edge times armed and unarmed, early starting from the other state."""
    label, e_ps, armed = job
    os.environ["SIGNOFF_DIR"] = str(Path(folder) / "kick")
    start = 0 if e_ps > 0 else 1
    return run_short(setup, label, e_ps, armed=armed, early=start if armed else None)


def kick_figures(runs):
    """Largest shift of either cmp edge between an armed and an unarmed run at the same e_k."""
    worst = 0.0
    for sign in ("plus", "minus"):
        if f"armed_{sign}" not in runs or f"idle_{sign}" not in runs:
            raise spice.SimulationError(f"kickback runs at {sign} e_k missing")
        armed, idle = runs[f"armed_{sign}"], runs[f"idle_{sign}"]
        for name in ("cmp_ref", "cmp_fb"):
            worst = max(worst, abs(armed[name] - idle[name]) * 1e12)
    return worst


def run_jobs(function, jobs, *arguments):
    """function(job, *arguments) for every job, side by side when WORKERS allows."""
    if WORKERS == 1:
        return [function(job, *arguments) for job in jobs]
    with ProcessPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(function, job, *arguments) for job in jobs]
        try:
            return [future.result() for future in futures]
        except Exception:
            pool.shutdown(wait=False, cancel_futures=True)
            raise


def body():
    started = time.time()
    env = spice.corner()
    folder = spice.workdir()
    lines = spice.subcircuit("gc_apd")
    spice.progress(f"apd bench at {env['corner']}, {len(SEEDS)} seeds, {SIGMA_V * 1e3:g} mV sigma")

    # Find the 4 GHz code
    code = find_code(env)
    spice.progress(f"4 GHz code: band {code[0]} fine {code[1]}")

    # Start the ring once and keep its state, from which every later run restarts
    rises, falls, driver = free_run(env, code, START_NS * 1e-9, "start", snapshot=True)
    period = period_of(rises[rises > SETTLED_NS * 1e-9], falls[falls > SETTLED_NS * 1e-9], skip=0)
    start_wave = spice.read_table(folder / "start.txt")
    fb_rise = free_rise_ps(start_wave[0], start_wave[1], env["vdd"], SETTLED_NS * 1e-9)
    names, table = read_raw(folder / "start.raw")
    index, nth = snapshot_point(table[:, 0], rises, period, SETTLED_NS * 1e-9)
    spice.progress(f"ring at {1e-9 / period:.4f} GHz, restart at {table[index, 0] * 1e9:.4f} ns, "
                   f"Nth edge {nth * 1e12:.1f} ps into each run, kit driver {driver * 1e12:.1f} ps")
    setup = Setup(env, code, period, nth, driver, (names, table[index]))

    # Place the reference and correct each window and arm edge by its own driver's delay
    probe = run_short(setup, "probe", 0.0, close=PROBE_SELB_CLOSE)
    setup.fb = probe["fb"]
    setup.ref_delay = probe["ref_inj"] - nth
    shares = {"open_ps": SELB_OPEN, "close_ps": PROBE_SELB_CLOSE, "apw_rise_ps": APW_RISE,
              "apw_fall_ps": APW_FALL}
    for key, share in shares.items():
        if key not in probe:
            raise spice.SimulationError(f"probe run has no {key[:-3].replace('_', ' ')} edge")
        setup.miss[key] = 1e-12 * probe[key] + setup.fb - nth - share * period
    spice.progress(f"probe: reference path {setup.ref_delay * 1e12:.1f} ps, before correction "
                   "from the Nth fb rise: "
                   + ", ".join(f"{key[:-3].replace('_', ' ')} {probe[key]:+.1f} ps"
                               for key in ("open_ps", "apw_rise_ps", "apw_fall_ps", "close_ps")))

    # Search the nominal cell's flip from the armed snapshot
    setup.armed = arm(setup, "arm")
    lead = (setup.fb - setup.armed[2]) * 1e12
    spice.progress(f"armed snapshot {lead:.1f} ps before the Nth fb rise")
    nominal = search(("nominal", "", "gc_apd"), setup, str(folder))
    setup.ref_delay -= 1e-12 * nominal[6]

    # Compare the injected edge with the ring's own, in the band in use
    ref_rise = nominal[4]["ref_inj_rise_ps"]
    rise_gap = rise_mismatch_pct(ref_rise, fb_rise)
    spice.progress(f"band {code[0]}: ref_inj rise {ref_rise:.2f} ps near the flip, fb rise "
                   f"{fb_rise:.2f} ps free-running, from 20 to 80 %, ref_inj {rise_gap:+.1f} %")

    # Search every seed from the nominal flip, with the nominal cell's gain as the first step
    jobs = []
    for seed in SEEDS:
        name = f"gc_apd_seed{seed:02d}"
        jobs.append((f"seed{seed:02d}", spice.seeded_copy(lines, name, seed, SIGMA_V), name))
    results = [nominal] + run_jobs(search, jobs, setup, str(folder), nominal[0], nominal[5])

    # Kickback and the step from set line to early, from the start-up snapshot
    kicks = [(f"{state}_{sign}", value, state == "armed")
             for state in ("armed", "idle") for sign, value in (("plus", KICK_PS), ("minus", -KICK_PS))]
    kicked = dict(zip([job[0] for job in kicks], run_jobs(kickback, kicks, setup, str(folder))))

    flips = [r[0] for r in results]
    flips_seeded = flips[1:]
    set_ps = max(r[3] for r in results)
    logic_ps = [k["early_ps"] - k["set_ps"] for k in kicked.values()
                if k.get("early_ps") is not None and k.get("decision") is not None]
    if len(logic_ps) < 2:
        raise spice.SimulationError("the kickback runs did not flip early both ways")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.progress(f"wall time {time.time() - started:.0f} s, simulator CPU time "
                   f"{usage.ru_utime + usage.ru_stime:.0f} s")
    spice.figure("offset_ps", max(abs(f) for f in flips_seeded))
    spice.figure("offset_nominal_ps", flips[0])
    spice.figure("offset_mismatch_ps", max(abs(f - flips[0]) for f in flips_seeded))
    spice.figure("ref_fall_ps", nominal[4]["cmp_ref_fall_ps"])
    spice.figure("fb_fall_ps", nominal[4]["cmp_fb_fall_ps"])
    spice.figure("ref_inj_rise_ps", ref_rise)
    spice.figure("fb_rise_ps", fb_rise)
    spice.figure("rise_mismatch_pct", rise_gap)
    spice.figure("dead_band_ps", max(r[1] for r in results))
    spice.figure("nonmonotonic_rounds", sum(r[2] for r in results))
    spice.figure("kickback_ps", kick_figures(kicked))
    spice.figure("decision_ps", set_ps + max(logic_ps))


if __name__ == "__main__":
    spice.main(body)
