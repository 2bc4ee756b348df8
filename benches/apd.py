#!/usr/bin/env python3
# gc_apd offset bench

import os
import re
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
WORKERS = 4

# ring code
TARGET_PS = 250.0
BANDS = 32
BAND_PROBES = (0, 6, 12, 18)
FINE_TOP = 4095
FINE_MID = 2048
FINE_POINTS = (0, FINE_MID, FINE_TOP)
PROBE_NS = 3.0
START_NS = 6.0

# edges, in ring periods from the Nth fb rise
RELEASE_PS = 20.0
SOURCE_RAMP_PS = 25.0 / 0.8
NTH_LEAD = 1.0
SETTLE_NS = 4.0
SELB_OPEN = -0.3
SELB_CLOSE = 0.375
APW_RISE = -0.65
APW_FALL = 0.36
STOP_AFTER = 0.5

# offset search, in ps of e_k
SPAN_PS = 3.0
RESOLUTION_PS = 0.05
ROUNDS = 14
KICK_PS = 3.0

# The default trtol let ngspice stop with "Timestep too small" while the latch regenerated near
# its flip, so the time step is held tighter.
OPTIONS = "method=trap reltol=1e-5 trtol=1"
STEP_PS = 1.0
WAVES = ("fb", "ref_inj", "cmp_ref", "cmp_fb", "xapd.setr", "xapd.setf", "early", "apw", "selb")


# Decks

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def step_points(vdd, edges, start_high=False):
    """PWL corners of a logic line that toggles at each time in edges (mid-swing, s)."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    ramp = SOURCE_RAMP_PS * 1e-12
    for edge in edges:
        if edge - ramp / 2 <= points[-1][0]:
            raise spice.SimulationError(f"edge at {edge:.4e} s comes too soon")
        points.append((edge - ramp / 2, level))
        level = vdd - level
        points.append((edge + ramp / 2, level))
    return points


def loads(env):
    """The next stages of every gc_dco, gc_refbuf and gc_apd output, and the wires to them."""
    wire = 4 * env["cwire"] * env["cspread"]
    nets = ("ref_inj", "fb", "ck", "selb", "apw", "ref_pd", "lck", "early")
    return "\n".join([
        "* gc_div fb input and clock pins, gc_obuf input",
        "Ndfp fb_div_in fb vdd vdd pmos_lvt l=20n nfin=2",
        "Ndfn fb_div_in fb 0 0 nmos_lvt l=20n nfin=2",
        "Ndcp ck_div_in ck vdd vdd pmos_lvt l=20n nfin=8",
        "Ndcn ck_div_in ck 0 0 nmos_lvt l=20n nfin=8",
        "Nobp ck_ob_in ck vdd vdd pmos_lvt l=20n nfin=2",
        "Nobn ck_ob_in ck 0 0 nmos_lvt l=20n nfin=2",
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
          for net in ("fb_div", "ck_div", "ck_ob", "ref_dly", "lck", "early")],
    ])


def deck(env, title, code, ref_edges, selb_edges, apw_edges, stop, cell="gc_apd", cells="",
         initial="", save="", selb_high=False):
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
        + " ".join(f"fine{k}" for k in range(12)) + " fb ck cmp_ref cmp_fb vdd 0 gc_dco",
        f"Xapd cmp_ref cmp_fb apw early vdd 0 {cell}",
        "",
        loads(env),
        "",
        initial,
        f".option {OPTIONS}",
        ".control",
        f"tran {STEP_PS}p {stop:.6e}",
        save,
        ".endc",
        ".end",
    ]) + "\n"


def wave_lines(name):
    names = " ".join(f"v({w})" for w in WAVES)
    return f"wrdata {name}.txt {names}"


# Ring start-up and its state

def free_run(env, code, stop, name, snapshot=False):
    """Ring started from the window held open, ref low, apw low; returns fb rises in s."""
    selb = [RELEASE_PS * 1e-12]
    save = f"wrdata {name}.txt v(fb) v(selb_d) v(selb)"
    if snapshot:
        save += f"\nset filetype=binary\nwrite {name}.raw"
    initial = f".ic v(xapd.hold)=0 v(xapd.hold_n)={env['vdd']}"
    spice.run(name, deck(env, f"ring start {name}", code, [], selb, [], stop,
                         initial=initial, save=save))
    columns = spice.read_table(spice.workdir() / f"{name}.txt")
    if len(columns) != 6:
        raise spice.SimulationError(f"{name}: {len(columns)} columns, not 6")
    time_s = columns[0]
    rises = measure.crossings(time_s, columns[1], env["vdd"] / 2, "rise")
    release = [measure.crossings(time_s, columns[k], env["vdd"] / 2, "rise") for k in (3, 5)]
    if any(r.size == 0 for r in release):
        raise spice.SimulationError(f"{name}: selb never released")
    return rises, release[1][0] - release[0][0]


def period_of(rises, skip=2, least=3):
    """Mean period in s over the rises after the first few."""
    rises = np.asarray(rises, dtype=float)[skip:]
    if rises.size < least + 1:
        raise spice.SimulationError(f"only {rises.size} fb rises after the first {skip}")
    return (rises[-1] - rises[0]) / (rises.size - 1)


def crossing_index(values, target):
    """Fractional position where a monotonic list of values reaches target, or None."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise spice.SimulationError("need two or more finite values to interpolate")
    rising = np.all(np.diff(values) > 0)
    if not rising and not np.all(np.diff(values) < 0):
        raise spice.SimulationError(f"values are not monotonic: {list(values)}")
    if not min(values) <= target <= max(values):
        return None
    order = values if rising else values[::-1]
    position = float(np.interp(target, order, np.arange(values.size)))
    return position if rising else values.size - 1 - position


def find_code(env):
    """Band and fine code nearest 4 GHz: bands by interpolation at mid fine, then fine."""
    folder = spice.workdir()
    with ProcessPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(probe_period, env, (band, FINE_MID), f"band{band:02d}", str(folder))
                for band in BAND_PROBES]
        periods = [job.result() for job in jobs]
    position = crossing_index(periods, TARGET_PS * 1e-12)
    if position is None:
        band = BAND_PROBES[0] if periods[0] > TARGET_PS * 1e-12 else BAND_PROBES[-1]
    else:
        index = min(int(position), len(BAND_PROBES) - 2)
        low, high = BAND_PROBES[index], BAND_PROBES[index + 1]
        band = int(round(low + (position - index) * (high - low)))

    # Fine ends and middle of the band chosen, or of its neighbour if 4 GHz is not inside
    for _ in range(3):
        with ProcessPoolExecutor(WORKERS) as pool:
            jobs = [pool.submit(probe_period, env, (band, fine), f"band{band:02d}_fine{fine}",
                                str(folder)) for fine in FINE_POINTS]
            periods = [job.result() for job in jobs]
        fine = fine_code(periods, TARGET_PS * 1e-12)
        if fine is not None:
            return band, fine
        band = band + 1 if periods[-1] < TARGET_PS * 1e-12 else band - 1
        if not 0 <= band < BANDS:
            break
    raise spice.SimulationError("no band holds 4 GHz within its fine range")


def fine_code(periods, target):
    """Fine code whose period is target, from a parabola through the FINE_POINTS periods."""
    if crossing_index(periods, target) is None:
        return None
    fit = np.polyfit(FINE_POINTS, periods, 2)
    roots = np.roots(fit - np.array([0.0, 0.0, target]))
    codes = [r.real for r in roots if abs(r.imag) < 1e-9 and 0 <= r.real <= FINE_TOP]
    if len(codes) != 1:
        raise spice.SimulationError(f"fine periods {periods} give codes {codes}")
    return int(round(codes[0]))


def probe_period(env, code, name, folder):
    os.environ["SIGNOFF_DIR"] = folder
    period = period_of(free_run(env, code, PROBE_NS * 1e-9, name)[0])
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


# Short runs from the snapshot

class Setup:
    """Everything a short run needs, measured once at the corner."""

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


def short_deck(setup, title, e_ps, cell="gc_apd", cells="", armed=True, early=None, name="run"):
    env, period, nth = setup.env, setup.period, setup.nth
    def at(key, share):
        return setup.fb + share * period - setup.driver - setup.miss.get(key, 0.0)

    ref = [setup.fb - e_ps * 1e-12 - setup.ref_delay]
    selb = [at("open_ps", SELB_OPEN), at("close_ps", SELB_CLOSE)]
    apw = [at("apw_rise_ps", APW_RISE), at("apw_fall_ps", APW_FALL)] if armed else []
    override = None
    if early is not None:
        high = env["vdd"] if early else 0.0
        override = {"xapd.hold": high, "xapd.hold_n": env["vdd"] - high, "early": high}
    ic = snapshot_lines(*setup.ic, override=override)
    stop = nth + STOP_AFTER * period
    return deck(env, title, setup.code, ref, selb, apw, stop, cell=cell, cells=cells,
                initial=ic, save=wave_lines(name), selb_high=True)


def run_short(setup, name, e_ps, **options):
    text = short_deck(setup, name, e_ps, name=name, **options)
    spice.run(name, text)
    columns = spice.read_table(spice.workdir() / f"{name}.txt")
    return short_figures(columns, setup.env["vdd"], setup.nth, setup.period)


def short_figures(columns, vdd, nth, period):
    """Edge times, fall times and the decision of one short run."""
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
    for name in ("cmp_ref", "cmp_fb"):
        out[name + "_fall_ps"] = 1e12 * (first(name, 0.2 * vdd, "fall") - first(name, 0.8 * vdd, "fall"))
    later = max(out["cmp_ref"], out["cmp_fb"])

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


def search(job, setup, folder):
    label, cells, cell = job
    os.environ["SIGNOFF_DIR"] = str(Path(folder) / label)
    finder = Search()
    runs = []
    shift = 0.0
    target = finder.take()
    while target is not None:
        # Aim by the last run's miss, because ref_inj's delay moves with the edges around it
        placed = target - shift
        figures = run_short(setup, f"r{len(finder.points):02d}", placed, cell=cell, cells=cells)
        finder.record(figures["e_ps"], figures["decision"])
        runs.append(figures)
        shift = figures["e_ps"] - placed
        target = finder.take()
    flip, dead_band, disorder = finder.result()
    spice.progress(f"{label}: flip at {flip:+.3f} ps after {len(finder.points)} runs")
    timing = max(r["set_ps"] for r in runs if r["decision"] is not None)
    nearest = min(runs, key=lambda r: abs(r["e_ps"] - flip))
    return flip, dead_band, disorder, timing, nearest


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


def body():
    started = time.time()
    env = spice.corner()
    vdd = env["vdd"]
    folder = spice.workdir()
    lines = spice.subcircuit("gc_apd")
    spice.progress(f"apd bench at {env['corner']}, {len(SEEDS)} seeds, {SIGMA_V * 1e3:g} mV sigma")

    # Find the 4 GHz code
    code = find_code(env)
    spice.progress(f"4 GHz code: band {code[0]} fine {code[1]}")

    # Start the ring once and keep its state, from which every later run restarts
    rises, driver = free_run(env, code, START_NS * 1e-9, "start", snapshot=True)
    period = period_of(rises[rises > SETTLE_NS * 1e-9 / 2])
    names, table = read_raw(folder / "start.raw")
    index, nth = snapshot_point(table[:, 0], rises, period, SETTLE_NS * 1e-9)
    spice.progress(f"ring at {1e-9 / period:.4f} GHz, restart at {table[index, 0] * 1e9:.4f} ns, "
                   f"Nth edge {nth * 1e12:.1f} ps into each run, kit driver {driver * 1e12:.1f} ps")
    setup = Setup(env, code, period, nth, driver, (names, table[index]))

    # Place the reference from the measured fb edge and reference delay
    probe = run_short(setup, "probe", 0.0)
    setup.fb = probe["fb"]
    setup.ref_delay = probe["ref_inj"] - nth

    # Correct each window and arm edge by its own driver's delay
    shares = {"open_ps": SELB_OPEN, "close_ps": SELB_CLOSE, "apw_rise_ps": APW_RISE,
              "apw_fall_ps": APW_FALL}
    for key, share in shares.items():
        if key not in probe:
            raise spice.SimulationError(f"probe run has no {key[:-3].replace('_', ' ')} edge")
        setup.miss[key] = 1e-12 * probe[key] + setup.fb - nth - share * period
    probe = run_short(setup, "probe2", KICK_PS)
    setup.ref_delay += 1e-12 * (KICK_PS - probe["e_ps"])
    spice.progress(f"probe: e_k {probe['e_ps']:+.3f} ps, cmp_ref fall {probe['cmp_ref_fall_ps']:.2f} ps, "
                   f"cmp_fb fall {probe['cmp_fb_fall_ps']:.2f} ps")
    spice.progress("from the Nth fb rise: " + ", ".join(
        f"{key[:-3].replace('_', ' ')} {probe[key]:+.1f} ps"
        for key in ("open_ps", "apw_rise_ps", "apw_fall_ps", "close_ps") if key in probe))

    # Search the flip of the nominal cell and of every seed
    jobs = [("nominal", "", "gc_apd")]
    for seed in SEEDS:
        name = f"gc_apd_seed{seed:02d}"
        jobs.append((f"seed{seed:02d}", spice.seeded_copy(lines, name, seed, SIGMA_V), name))
    kicks = [(f"{state}_{sign}", value, state == "armed")
             for state in ("armed", "idle") for sign, value in (("plus", KICK_PS), ("minus", -KICK_PS))]
    with ProcessPoolExecutor(WORKERS) as pool:
        searches = [pool.submit(search, job, setup, str(folder)) for job in jobs]
        kicked = {job[0]: pool.submit(kickback, job, setup, str(folder)) for job in kicks}
        try:
            results = [s.result() for s in searches]
            kicked = {k: v.result() for k, v in kicked.items()}
        except Exception:
            pool.shutdown(wait=False, cancel_futures=True)
            raise

    flips = [r[0] for r in results]
    nominal = flips[0]
    flips_seeded = flips[1:]
    set_ps = max(r[3] for r in results)
    logic_ps = [k["early_ps"] - k["set_ps"] for k in kicked.values()
                if k.get("early_ps") is not None and k.get("decision") is not None]
    if len(logic_ps) < 2:
        raise spice.SimulationError("the kickback runs did not flip early both ways")

    spice.progress(f"wall time {time.time() - started:.0f} s")
    spice.figure("offset_ps", max(abs(f) for f in flips_seeded))
    spice.figure("offset_nominal_ps", nominal)
    spice.figure("offset_mismatch_ps", max(abs(f - nominal) for f in flips_seeded))
    spice.figure("ref_fall_ps", results[0][4]["cmp_ref_fall_ps"])
    spice.figure("fb_fall_ps", results[0][4]["cmp_fb_fall_ps"])
    spice.figure("dead_band_ps", max(r[1] for r in results))
    spice.figure("nonmonotonic_rounds", sum(r[2] for r in results))
    spice.figure("kickback_ps", kick_figures(kicked))
    spice.figure("decision_ps", set_ps + max(logic_ps))


if __name__ == "__main__":
    spice.main(body)
