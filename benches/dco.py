"""gc_dco testbench"""

import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path
from time import monotonic

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

BANDS = 32
FINE_TOP = 4095
FINE_MID = 2048
TARGET_GHZ = 4.0
STEP = "1p"
# The sweeps read settled periods, which they give at 2 ps as at 1 ps within their resolution.
# The mid codes keep 1 ps: at 0 C their 2 ps runs fail often, and the drift moves by up to 0.07
# point with the step and the holds that each end was read with. The fine steps, kicks, window
# and settling keep 1 ps as well (doc/notes/dco-bench-time.rst).
LONG_STEP = "2p"
FINE_STOP = 3.0e-9
POINT_SLACK = 0.02
SKIP_EDGES = 2
SLOWEST_GHZ = 1.5
EDGE_PS = 31.25  # 25 ps from 10 to 90 %
CODE_EDGE_PS = 20.0
RELEASE_PS = 20.0
WORKERS = 2
HELD_DRIVER = "gc_code_held"

# Stepped runs: codes held one after another in one transient
HOLD_SETTLE_PS = 60.0
HOLD_PERIODS = 2.1
HOLD_STRETCH = 1.1
HOLD_RETRIES = 2
TURN_OFF_SETTLE_PS = {3: 600.0, 4: 900.0}
FIRST_SETTLE_PS = 1500.0
START_PERIODS = 1.5
MID_SETTLE_PS = 1200.0
MID_SPAN = 2
MID_CLEAR = 0.03
MID_ROUNDS = 3
CODE_ROUNDS = 4
PERIOD_SHARE = {0: (0.394, 0.786), FINE_TOP: (0.556, 1.0)}
WINDOW_NS = 3.7
WINDOW_ALIGN_PS = 0.25
WINDOW_TAIL_PERIODS = 3.5
FREE_CYCLES = 4
CARRY_RATIO = 0.9
REF_LEAD_PS = 100.0
MISMATCH_SEEDS = tuple(range(1, 11))
MISMATCH_SIGMA_V = 0.010
ALIGN_RUNS = 4
ALIGN_TOLERANCE_PS = 0.05

SETTLE_EARLY_NS = 5.0
SETTLE_LATE_NS = 50.0
SETTLE_PERIODS = 8
TOGGLE_BIT = 11
LSB_SPAN = 64
WHOLE_BITS = 7
KICK_LEAD_NS = 5.0
KICK_GUARD_NS = 1.0
KICK_FIT_NS = 2.0
SUPPLY_STEP = 0.01

# The settling run runs only at the hot end, where the off plates swing furthest past the rails.
# Neither end has crept beyond the period's scatter so far (doc/notes/dco-settling.rst).
SETTLE_TEMP = 100.0

# The settling run turns one thermometer line off (fine11 off, fine10 on) once the ring has run
# two periods, so that the start and the turn-off share one follow of SETTLE_LATE_NS.
SETTLE_OFF_PS = 500.0

# Kick chain: fine codes one every KICK_GUARD_NS + KICK_FIT_NS after the lead, from KICK_START.
# The change from 1024 to 2047 turns cells on only, which settle within a period, so it is the
# bridge to the 2047 to 2048 pair, held only KICK_BRIDGE_NS beyond the next kick's fit, and its
# own kick is not taken.
KICK_START = 1024
KICK_CHAIN = (1023, 1024, 2047, 2048, 2047)
KICK_BRIDGE = 2
KICK_BRIDGE_NS = 0.3

PORTS = ("ref_inj selb band0 band1 band2 band3 band4 "
         + " ".join(f"fine{k}" for k in range(12)) + " fb ck cmp_ref cmp_fb ck_early vdd 0")


_SLOTS = threading.BoundedSemaphore(WORKERS)


def simulate(name, text):
    """Run one deck, never more than WORKERS at once whichever thread asks."""
    with _SLOTS:
        return spice.run(name, text)


def child_cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


class Clock:
    """Wall time of the bench and of each group of runs, and the CPU time of its simulations."""

    def __init__(self, wall=monotonic, cpu=child_cpu_seconds):
        self.wall = wall
        self.cpu = cpu
        self.started = self._read(wall)
        self.cpu_started = self._read(cpu)
        self.groups = {}

    @staticmethod
    def _read(source):
        value = float(source())
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"clock read {value}")
        return value

    def since(self, start, source=None):
        now = self._read(source or self.wall)
        if now < start:
            raise ValueError(f"clock went back from {start} to {now}")
        return now - start

    @contextmanager
    def group(self, name):
        start = self._read(self.wall)
        yield
        self.groups[name] = self.since(start)
        spice.progress(f"{name} took {self.groups[name]:.0f} s")

    def minutes(self):
        return self.since(self.started) / 60

    def cpu_minutes(self):
        return self.since(self.cpu_started, self.cpu) / 60


def levels(env, band, fine, changes=()):
    """Band and fine codes through the kit's drivers, with fine changing at (time in ps, code)."""
    steps = [(0.0, band, fine)] + [(time, band, code) for time, code in changes]
    return stepped_levels(env, steps)


def stepped_levels(env, steps):
    """Band and fine codes stepping at (time in ps, band, fine).

    Every bit that changes is driven through a kit driver. A bit that holds its level keeps the
    driver's output stage, with the stage's gate held at the rail by a source, because the input
    side only holds that gate. The lines keep the stage's output resistance: the band switches
    couple the plates onto their gate lines, and a source there moved the frequency by 0.34 %
    (tt, 0 C, band 8).
    """
    if not steps or steps[0][0] != 0:
        raise ValueError("steps must start at time 0")
    times = [time for time, _, _ in steps]
    if any(later <= earlier + CODE_EDGE_PS for earlier, later in zip(times, times[1:])):
        raise ValueError("steps must rise by more than one code edge")
    lines = []
    for name, width, column in (("band", 5, 1), ("fine", 12, 2)):
        for bit in range(width):
            corners = [(0.0, steps[0][column] >> bit & 1)]
            for step in steps[1:]:
                level = step[column] >> bit & 1
                if level != corners[-1][1]:
                    corners += [(step[0], corners[-1][1]), (step[0] + CODE_EDGE_PS, level)]
            if len(corners) > 1:
                lines.append(f"v{name}{bit} {name}{bit}_in 0 {ramp(env, corners)}")
                lines.append(spice.code_driver(f"{name}{bit}", f"{name}{bit}_in"))
            else:
                gate = f"{env['vdd'] * (1 - corners[0][1]):.6g}"
                lines.append(f"v{name}{bit} {name}{bit}_gate 0 {gate}")
                lines.append(f"xdrv_{name}{bit} {name}{bit}_gate vdd_code 0 {name}{bit} "
                             f"{HELD_DRIVER}")
    return "\n".join(lines)


def held_driver(text):
    """The output stage of the kit driver's subcircuit text as a subcircuit of its own, with
    the pins (gate VDD VSS Y)."""
    lines = [line for line in text.strip().splitlines() if line and not line.startswith("*")]
    header = lines[0].split() if lines else []
    if len(lines) < 3 or len(header) != 6 or header[0].lower() != ".subckt":
        raise spice.SimulationError("the code driver is not one subcircuit of pins A VDD VSS Y")
    _, _, _, supply, ground, output = header
    stage = [line.split() for line in lines[1:-1] if line.split()[1] == output]
    gates = {fields[2] for fields in stage}
    rails = sorted(fields[3] for fields in stage)
    if len(stage) != 2 or len(gates) != 1 or rails != sorted([supply, ground]):
        raise spice.SimulationError("the code driver's output is not one inverter")
    body = [" ".join(fields) for fields in stage]
    return "\n".join([f".subckt {HELD_DRIVER} {gates.pop()} {supply} {ground} {output}", *body,
                      f".ends {HELD_DRIVER}"]) + "\n"


def ramp(env, points):
    """PWL through (time in ps, share of vdd) corners."""
    text = []
    for time, level in points:
        text.append(f"{time:.4f}p {env['vdd'] * level:.6g}")
    return "pwl(" + " ".join(text) + ")"


def selb_release(env):
    return ramp(env, [(0, 0), (RELEASE_PS, 0), (RELEASE_PS + EDGE_PS, 1)])


def loads(env):
    """Next stages of fb and ck, and the wires to them."""
    wire = 4 * env["cwire"] * env["cspread"]
    return f"""* gc_div fb input inverter
Ndfp fb_div_in fb vdd vdd pmos_lvt l=20n nfin=2
Ndfn fb_div_in fb 0 0 nmos_lvt l=20n nfin=2

* gc_apd input inverters on cmp_ref and cmp_fb
Naprp apd_ref cmp_ref vdd vdd pmos_lvt l=20n nfin=2
Naprn apd_ref cmp_ref 0 0 nmos_lvt l=20n nfin=2
Napfp apd_fb cmp_fb vdd vdd pmos_lvt l=20n nfin=2
Napfn apd_fb cmp_fb 0 0 nmos_lvt l=20n nfin=2
Naprlp apd_refl apd_ref vdd vdd pmos_lvt l=20n nfin=2
Naprln apd_refl apd_ref 0 0 nmos_lvt l=20n nfin=2
Napflp apd_fbl apd_fb vdd vdd pmos_lvt l=20n nfin=2
Napfln apd_fbl apd_fb 0 0 nmos_lvt l=20n nfin=2

* gc_div clock pins and gc_obuf input
* The divider's flop clock gates are stood in for by one 8/8 inverter.
Ndcp ck_div ck vdd vdd pmos_lvt l=20n nfin=8
Ndcn ck_div ck 0 0 nmos_lvt l=20n nfin=8
Nobp ck_ob ck vdd vdd pmos_lvt l=20n nfin=2
Nobn ck_ob ck 0 0 nmos_lvt l=20n nfin=2

* gc_div early clock input
Ndkp ck_early_div ck_early vdd vdd pmos_lvt l=20n nfin=1
Ndkn ck_early_div ck_early 0 0 nmos_lvt l=20n nfin=1

* block-to-block wires
Cw_fb fb 0 {wire:.6g}
Cw_ck ck 0 {wire:.6g}
Cw_ck_early ck_early 0 {wire:.6g}
Cw_ref_inj ref_inj 0 {wire:.6g}
Cw_selb selb 0 {wire:.6g}

* gc_apd sits beside the mux, so cmp_ref and cmp_fb carry only their local wire
Cw_apd_ref apd_ref 0 {env["cwire"] * env["cspread"]:.6g}
Cw_apd_fb apd_fb 0 {env["cwire"] * env["cspread"]:.6g}"""


def deck(env, title, band, fine, temp, stimulus, control, cell="gc_dco", cells="", changes=(),
         vdd=None, steps=()):
    """Deck around one gc_dco, or around a copy of it that cells defines.

    steps, a list of (time in ps, band, fine), replaces the codes with codes that step.
    """
    temp_line = "" if temp == env["temp"] else f".temp {temp:g}\n"
    codes = stepped_levels(env, steps) if steps else levels(env, band, fine, changes)
    driver = spice.driver_subcircuit(spice.pdk_root() / spice.CELL_FILE)
    return f"""gc_dco {title}
{spice.header()}{held_driver(driver)}{cells}{temp_line}
Vsup vdd 0 {vdd or env['vdd']:.6g}

* codes
{codes}

{stimulus}

Xdco {PORTS} {cell}

{loads(env)}

* The 1 Tohm shunt on every node lets the operating point converge where the switch nodes of
* the off plates would float (band 1, fine 1782 at ss and 0 C failed without it). KLU finds it
* where the Sparse solver still fails with the shunt (band 19, fine 1951 at ss with passives at
* 0.8 and 0 C). Every deck reaches its operating point by gmin stepping, so the plain Newton
* solve keeps ngspice's limit of 100 iterations, which saves about 1 s a deck.
.option method=trap rshunt=1e12 itl1=100 klu
{control}
.end
"""


def free_running(env):
    """Window open at the operating point, then released, with ref_inj held low.

    mx and r2 sit low at this operating point, below their running average, so the plates under
    the band and fine capacitors start off their settled level and the period starts 2 to 4 %
    long, settling with the plates' 0.5 ns time constant. Frequencies from short runs read low
    by up to 2 %, and steps between codes, which see the same start, are not moved. A start from
    the closed ring at mid-supply settled five times faster, but every such run ended with
    "Timestep too small" at its last time point.
    """
    return f"""* selb released at {RELEASE_PS:g} ps
Vselb selb_s 0 {selb_release(env)}
Rselb selb_s selb 200

* ref_inj held low
Vref ref_s 0 0
Rref ref_s ref_inj 200"""


def frequency(path, env, skip=SKIP_EDGES, least=4):
    """Mean fb frequency in GHz from a wrdata file, or None if too few edges."""
    time, value = spice.read_table(path)[:2]
    return edge_frequency(time, value, env["vdd"], skip, least)


def edge_frequency(time, value, vdd, skip=SKIP_EDGES, least=4):
    """Mean frequency in GHz over the rising edges after the first few, or None if too few."""
    edges = measure.crossings(time, value, vdd / 2, "rise")[skip:]
    if edges.size < least + 1:
        return None
    return (edges.size - 1) / (edges[-1] - edges[0]) / 1e9


class Runner:
    """Runs decks and keeps every frequency it measured."""

    def __init__(self, env):
        self.env = env
        self.folder = spice.workdir()
        self.known = {}
        self.point_stops = {}
        self.count = 0
        self.lock = threading.Lock()

    def point(self, band, fine, temp):
        """Frequency at one code from a deck of its own, started at the operating point.

        The mean is taken from the third rising edge to the last before FINE_STOP, so that codes
        compared with each other see the same start and the same measuring window. The first
        run of a band lasts FINE_STOP, and the others stop just after the last edge they need.
        """
        key = (band, fine, temp)
        if key in self.known:
            return self.known[key]
        name = f"f_b{band}_f{fine}_t{temp:g}_long"
        with self.lock:
            plan = self.point_stops.get((band, temp))
        value, edges = self._point_run(name, band, fine, temp, plan[0] if plan else FINE_STOP)
        if plan and not short_run_holds(edges, value, *plan):
            spice.progress(f"{name}: the short run missed an edge, run again to "
                           f"{FINE_STOP * 1e9:g} ns")
            value, edges = self._point_run(name, band, fine, temp, FINE_STOP)
        if not plan:
            with self.lock:
                self.point_stops.setdefault((band, temp), point_stop(edges, value))
        self.known[key] = value
        return value

    def _point_run(self, name, band, fine, temp, stop):
        control = f""".tran {STEP} {stop:.6g} 0 {STEP}
.control
run
wrdata {name}.txt v(fb) i(vsup)
.endc"""
        simulate(name, deck(self.env, f"band {band} fine {fine}", band, fine, temp,
                             free_running(self.env), control))
        self._count()
        time, fb = spice.read_table(self.folder / f"{name}.txt")[:2]
        edges = measure.crossings(time, fb, self.env["vdd"] / 2, "rise")
        value = edge_frequency(time, fb, self.env["vdd"], least=8)
        if value is None:
            raise spice.SimulationError(f"{name}: too few fb edges in {stop * 1e9:.2f} ns")
        return value, edges

    def points(self, codes, temp):
        with ThreadPoolExecutor(WORKERS) as pool:
            jobs = [pool.submit(self.point, band, fine, temp) for band, fine in codes]
            return [job.result() for job in jobs]

    def table(self, band, fine, temp):
        return spice.read_table(self.folder / f"f_b{band}_f{fine}_t{temp:g}_long.txt")

    def _count(self):
        with self.lock:
            self.count += 1

    def step_failure(self, name, error):
        """Whether a failed run stopped with "Timestep too small", which ngspice reports with
        exit code 0 or 1, so its log is read as well as the error."""
        log = self.folder / f"{name}.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        return "Timestep too small" in str(error) or "Timestep too small" in text

    def stepped(self, name, steps, temp, stop_ps, step=LONG_STEP):
        """Rising fb edges of one run through (time in ps, band, fine) steps, and the time in
        seconds that the run reached: its stop, or where it stopped with "Timestep too small".

        ngspice still writes the waves up to such a stop, so the codes held before it are read.
        """
        control = f""".tran {step} {stop_ps * 1e-12:.6g} 0 {step}
.control
run
wrdata {name}.txt v(fb)
.endc"""
        table = self.folder / f"{name}.txt"
        table.unlink(missing_ok=True)
        reached = stop_ps * 1e-12
        try:
            simulate(name, deck(self.env, name, steps[0][1], steps[0][2], temp,
                                free_running(self.env), control, steps=steps))
        except spice.SimulationError as error:
            if not self.step_failure(name, error):
                raise
            reached = 0.0
        finally:
            self._count()
        if not table.is_file():
            return np.array([]), reached
        time, value = spice.read_table(table)[:2]
        if reached == 0.0 and time:
            reached = time[-1]
        return measure.crossings(time, value, self.env["vdd"] / 2, "rise"), reached

    def hold(self, name, codes, periods_ps, temp, first_ps=FIRST_SETTLE_PS, count=1,
             tail_ps=0.0, step=LONG_STEP):
        """Settled frequency in GHz of each (band, fine) code, held one after another in one run.

        Each code is held long enough for the change, its settling and HOLD_PERIODS of its
        predicted period, stretched; the first code is held first_ps longer for the start and
        the last tail_ps longer. The mean of the last count periods before the next change is
        taken, or None where the code held too few edges.

        A run that stops with "Timestep too small" keeps the codes held before the stop, and
        the rest run again from a start of their own, led by the code before them, first at the
        same step and then at STEP.
        """
        values = [None] * len(codes)
        todo = list(range(len(codes)))
        tries = [step, step, STEP] if step != STEP else [STEP, STEP]
        attempt = -1
        while attempt + 1 < len(tries):
            attempt += 1
            run_step = tries[attempt]
            run_name = name if attempt == 0 else f"{name}_rest{attempt}"

            # Lead a later run with the code before the first one left, so that every code is
            # still read after a change, as in the first run
            lead = [todo[0] - 1] if attempt and todo[0] > 0 else []
            held = lead + todo
            steps, windows, stop = hold_plan([codes[k] for k in held],
                                             [periods_ps[k] for k in held], first_ps, count,
                                             tail_ps)
            edges, reached = self.stepped(run_name, steps, temp, stop, run_step)
            done = [(k, window) for k, window in zip(held, windows) if window[1] <= reached]
            done = done[len(lead):]
            if done:
                periods = held_periods(edges, [window for _, window in done], count)
                for (k, _), period in zip(done, periods):
                    values[k] = None if period is None else 1e-9 / period
            todo = todo[len(done):]
            if not todo:
                return values

            # A run that read nothing would only repeat its failure at the same step
            if not done and not lead and attempt + 1 < len(tries) and tries[attempt + 1] != STEP:
                tries = tries[:attempt + 1] + [STEP]
            if attempt + 1 < len(tries):
                band, fine = codes[todo[0]]
                spice.progress(f"{run_name}: time step failure at {run_step} at "
                               f"{reached * 1e9:.2f} ns, the {len(todo)} codes from band {band} "
                               f"fine {fine} run again at {tries[attempt + 1]}")
        raise spice.SimulationError(f"{name}: time step failures in {len(tries)} runs")

    def hold_all(self, name, codes, periods_ps, temp, **options):
        """As hold, with the codes that held too few edges run again, each held longer."""
        values = dict(zip(codes, self.hold(name, codes, periods_ps, temp, **options)))
        guess = dict(zip(codes, periods_ps))
        for attempt in range(1, HOLD_RETRIES + 1):
            missing = [code for code in codes if values[code] is None]
            if not missing:
                return [values[code] for code in codes]
            spice.progress(f"{name}: {len(missing)} codes held too few edges, run again")
            longer = [guess[code] * (1 + attempt) for code in missing]
            options = dict(options, tail_ps=0.0,
                           first_ps=max(options.get("first_ps", 0.0), FIRST_SETTLE_PS))
            values.update(zip(missing, self.hold(f"{name}_again{attempt}", missing, longer, temp,
                                                 **options)))
        missing = [code for code in codes if values[code] is None]
        if missing:
            raise spice.SimulationError(f"{name}: codes {missing} held too few edges")
        return [values[code] for code in codes]

    def anchor(self, temp):
        """Period in ps of the slowest code (band 31, fine 4095), every switch on.

        With every plate held by its switch the ring starts settled, so a short run serves.
        """
        slowest = 1e3 / SLOWEST_GHZ
        (value,) = self.hold("anchor", [(BANDS - 1, FINE_TOP)], [slowest], temp,
                             first_ps=RELEASE_PS)
        if value is None:
            raise spice.SimulationError(f"the slowest code runs below {SLOWEST_GHZ:g} GHz")
        return 1e3 / value

    def sweep(self, temp):
        """Every band at both fine ends, in two runs, each stepping the band in Gray order.

        Every step turns one band bit on or off, and bits 3 and 4 turn off once each, so a long
        settling follows only two of the 32 changes.
        """
        slowest = self.anchor(temp)
        order = [(BANDS - 1) ^ gray(k) for k in range(BANDS)]
        with ThreadPoolExecutor(WORKERS) as pool:
            jobs = {}
            for fine in (0, FINE_TOP):
                codes = [(band, fine) for band in order]
                periods = [slowest * predicted_share(band, fine) for band in order]

                # Hold the slowest code for its second period, because its first reads 0.25 % long
                first = FIRST_SETTLE_PS if fine == 0 else RELEASE_PS + START_PERIODS * slowest
                jobs[fine] = pool.submit(self.hold_all, f"sweep_f{fine}_t{temp:g}", codes,
                                         periods, temp, first_ps=first)
            found = {fine: dict(zip(order, job.result())) for fine, job in jobs.items()}
        top = [found[0][band] for band in range(BANDS)]
        bottom = [found[FINE_TOP][band] for band in range(BANDS)]
        return top, bottom

    def mids(self, bands, temp, guess):
        """Settled frequencies at fine mid-code of the given bands, in one run.

        The first band still carries the tail of the start, so the band in use is read after a
        change wherever it can be, here and at the other temperature end alike.
        """
        codes = [(band, FINE_MID) for band in bands]
        periods = [1e3 / guess[band] for band in bands]
        name = "mids_" + "_".join(str(band) for band in bands) + f"_t{temp:g}"
        values = self.hold_all(name, codes, periods, temp, first_ps=MID_SETTLE_PS, count=2,
                               step=STEP)
        return dict(zip(bands, values))

    def mid_pair(self, lead, band, temp, guess_ghz):
        """Mid-code frequency of band, read after a change from the lead band."""
        name = f"mids_{lead}_{band}_t{temp:g}"
        codes = [(lead, FINE_MID), (band, FINE_MID)]
        periods = [1e3 / guess_ghz[0], 1e3 / guess_ghz[1]]
        return self.hold_all(name, codes, periods, temp, first_ps=MID_SETTLE_PS, count=2,
                             step=STEP)[1]


def point_stop(edges, frequency_ghz):
    """Stop in seconds for the other point runs of a band, from a whole run's rising edges, with
    that run's edge count and frequency: just after the last edge before FINE_STOP, or
    FINE_STOP where a code up to POINT_SLACK faster or slower could gain or lose an edge."""
    edges = _edge_times(edges)
    inside = edges[edges <= FINE_STOP]
    if inside.size < 2:
        raise ValueError(f"{inside.size} edges before {FINE_STOP * 1e9:g} ns, need two or more")
    last, period = inside[-1], inside[-1] - inside[-2]
    slack = POINT_SLACK * last
    if last + slack < FINE_STOP < last + period - slack:
        return last + slack, inside.size, frequency_ghz
    return FINE_STOP, inside.size, frequency_ghz


def short_run_holds(edges, frequency_ghz, stop, count, reference_ghz):
    """Whether a point run cut at stop holds the edges that a run to FINE_STOP would.

    A slower code that loses its last edge, or its rise, shows it in the run. A faster one
    could gain an edge after the stop, so its frequency must lie within the slack.
    """
    if stop >= FINE_STOP:
        return True
    edges = _edge_times(edges)
    near = frequency_ghz / reference_ghz - 1 < 0.9 * POINT_SLACK
    return near and edges.size == count and edges[-1] < stop - POINT_SLACK / 4 * stop


def write_sweep(path, top, bottom):
    """Band, fine code and settled frequency in GHz of every sweep code, one a line."""
    rows = [f"{band} {fine} {value:.6f}" for fine, values in ((0, top), (FINE_TOP, bottom))
            for band, value in enumerate(values)]
    spice.replace_whole(path, "\n".join(rows) + "\n")


def gray(index):
    return index ^ index >> 1


def predicted_share(band, fine):
    """Predicted period of a sweep code as a share of the slowest code's period.

    The ends are the tt sweep at 0 C (band 0 and 31 at fine 0 and 4095), joined by a line in
    the band; HOLD_STRETCH covers the bow of the line and the other corners.
    """
    low, high = PERIOD_SHARE[fine]
    return low + (high - low) * band / (BANDS - 1)


def turn_off_settle(before, after):
    """Extra settling in ps after a band change that turns off bit 3 or 4."""
    off = before & ~after
    return max([TURN_OFF_SETTLE_PS.get(bit, 0.0) for bit in range(5) if off >> bit & 1] + [0.0])


def hold_plan(codes, periods_ps, first_ps, count=1, tail_ps=0.0):
    """Steps (time in ps, band, fine) of a stepped run, each code's window (start, stop) in
    seconds, and the stop in ps."""
    steps, windows, time = [], [], 0.0
    previous = None
    for index, ((band, fine), period) in enumerate(zip(codes, periods_ps)):
        if previous is None:
            settle = first_ps
        else:
            settle = HOLD_SETTLE_PS + turn_off_settle(previous[0], band)
        hold = settle + (HOLD_PERIODS + count - 1) * HOLD_STRETCH * period
        if index == len(codes) - 1:
            hold += tail_ps
        steps.append((time, band, fine))
        windows.append(((time + settle) * 1e-12, (time + hold) * 1e-12))
        time += hold
        previous = (band, fine)
    return steps, windows, time


def held_periods(edges, windows, count=1):
    """Mean of the last count full periods inside each (start, stop) window, in seconds.

    A period counts only when both its edges lie in the window, so a window with fewer than
    count + 1 edges gives None.
    """
    edges = _edge_times(edges)
    if count < 1:
        raise ValueError(f"count must be 1 or more, not {count}")
    periods = []
    for start, stop in windows:
        if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
            raise ValueError(f"window from {start} to {stop} is not usable")
        inside = edges[(edges >= start) & (edges <= stop)]
        periods.append(None if inside.size < count + 1
                       else float(inside[-1] - inside[-1 - count]) / count)
    return periods


def overlap_pct(top, bottom):
    """Least overlap of adjacent bands as a share of the narrower band's fine span."""
    worst = None
    for band in range(BANDS - 1):
        span = min(top[band] - bottom[band], top[band + 1] - bottom[band + 1])
        if span <= 0:
            raise spice.SimulationError(f"band {band} has no fine span")
        share = 100 * (top[band + 1] - bottom[band]) / span
        worst = share if worst is None else min(worst, share)
    return worst


def _frequencies(name, values):
    array = np.asarray(values, dtype=float).ravel()
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError(f"{name}: needs positive, finite frequencies")
    return array


def band_step(mids):
    """Largest fractional frequency step from one band to the next, from mid-code frequencies."""
    bands = sorted(mids)
    _frequencies("band step", [mids[b] for b in bands])
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError(f"band step needs adjacent bands, got {bands}")
    return max(mids[b] / mids[b + 1] - 1 for b in bands[:-1])


def drift_share(cold, hot, middle):
    """Frequency change at a fixed code from 0 to 100 C, as a share of the frequency in use."""
    _frequencies("drift", [cold, hot, middle])
    return abs(cold - hot) / middle


def fine_halfspan(top, bottom, middle):
    """Fine range on the shorter side of the mid code, as a share of the mid-code frequency."""
    _frequencies("fine half-span", [top, bottom, middle])
    return min(top / middle - 1, 1 - bottom / middle)


def halfspan_need(step, drift):
    """Fine half-span that the band step and the drift call for, as a share."""
    if not (np.isfinite(step) and np.isfinite(drift)) or drift < 0:
        raise ValueError(f"band step {step} or drift {drift} is not usable")
    return max(step / 2 + 1.2 * drift, 2.4 * drift)


def fine_steps(frequencies):
    """Fractional frequency drop from each fine code to the next, positive when the period rises."""
    _frequencies("fine steps", frequencies)
    if len(frequencies) < 2:
        raise ValueError("fine steps need two or more codes")
    return -np.diff(frequencies) / np.asarray(frequencies[:-1])


def predicted_mids(top, bottom):
    """Mid-code frequency of every band, with the period taken halfway between the fine ends."""
    return {band: 2 / (1 / top[band] + 1 / bottom[band]) for band in range(BANDS)}


def search_band(above):
    """Binary search of the band as the sequencer does it; above(band) is mid-code > 4 GHz."""
    band = 0
    for bit in reversed(range(5)):
        trial = band | 1 << bit
        if above(trial):
            band = trial
    return band


def nearer_band(band, mids):
    """The band or the next one, whichever mid-code frequency is nearer 4 GHz."""
    choices = [b for b in (band, band + 1) if b < BANDS]
    return min(choices, key=lambda b: abs(np.log(mids[b] / TARGET_GHZ)))


def band_in_use(runner, temp, top, bottom):
    """Band in use and the settled mid-code frequencies around it.

    The search takes a band's mid-code frequency from the sweep where it lies more than
    MID_CLEAR from 4 GHz, and runs the mid code otherwise, so every decision near 4 GHz, the
    choice of the nearer band and the neighbours rest on mid-code runs.
    """
    guess = predicted_mids(top, bottom)
    measured = {}

    def above(band):
        if band in measured:
            return measured[band] > TARGET_GHZ
        if abs(guess[band] / TARGET_GHZ - 1) > MID_CLEAR:
            return guess[band] > TARGET_GHZ
        raise KeyError(band)

    first = search_band(lambda band: guess[band] > TARGET_GHZ)
    want = set(range(first - MID_SPAN, first + MID_SPAN + 1))
    for _ in range(MID_ROUNDS):
        want = sorted({b for b in want if 0 <= b < BANDS} - set(measured), reverse=True)
        if want:
            measured.update(runner.mids(want, temp, guess))
        try:
            band = search_band(above)
        except KeyError as error:
            want = {error.args[0] - 1, error.args[0], error.args[0] + 1}
            continue
        want = {band, band + 1} - set(measured)
        if want & set(range(BANDS)):
            continue
        chosen = nearer_band(band, measured)
        want = {chosen - 1, chosen, chosen + 1} & set(range(BANDS)) - set(measured)
        if not want:
            return chosen, {b: measured[b] for b in (chosen - 1, chosen, chosen + 1) if b in measured}
    raise spice.SimulationError(f"band search needs more than {MID_ROUNDS} mid-code runs")


def first_guess(band, ends):
    """4 GHz code on the parabola through the period at fine 0, mid and top, and its slope."""
    codes = [0, FINE_MID, FINE_TOP]
    periods = [1 / f for f in _frequencies("fine ends", ends)]
    fit = np.polyfit(codes, periods, 2)
    roots = np.roots(fit - np.array([0, 0, 1 / TARGET_GHZ]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and -200 <= r.real <= FINE_TOP + 200]
    if not real:
        raise spice.SimulationError(f"4 GHz lies outside the fine range of band {band}")
    code = int(round(min(max(real[0], 0), FINE_TOP)))
    return code, float(np.polyval(np.polyder(fit), code))


def window_codes(code, measured=()):
    return sorted({c for pair in window_steps(code, measured=measured) for c in pair})


def nearest_code(known):
    """Measured code whose period is nearest 4 GHz's."""
    if not known:
        raise ValueError("no measured codes")
    _frequencies("nearest code", list(known.values()))
    return min(sorted(known), key=lambda c: abs(1 / known[c] - 1 / TARGET_GHZ))


def crossing_code(known):
    """Code where the period reaches 4 GHz's, interpolated between the two measured codes on
    either side of it, or None when no two adjacent measured codes hold it."""
    codes = sorted(known)
    periods = 1 / _frequencies("crossing code", [known[c] for c in codes])
    target = 1 / TARGET_GHZ
    for low, high, first, last in zip(codes, codes[1:], periods, periods[1:]):
        if (first - target) * (last - target) <= 0 and first != last:
            return int(round(low + (target - first) * (high - low) / (last - first)))
    return None


def code_and_steps(runner, band, temp, ends):
    """4 GHz code and the frequency of every code of its fine-step window, from the same runs.

    After the guess from the fine ends, the first round runs the window about the secant's next
    code. Its codes lie one apart about the middle, so 4 GHz mostly falls between two of them,
    and the code there is run if it is not one of them. Where every window code lies on one
    side of 4 GHz (the secant can miss by a few codes), each further round runs only the
    secant's next code. The window of the code nearest 4 GHz is then completed.
    """
    guess, slope = first_guess(band, ends)
    known = {}

    def run(codes):
        known.update(zip(codes, runner.points([(band, c) for c in codes], temp)))

    run([guess])
    for round_ in range(CODE_ROUNDS):
        best = nearest_code(known)
        error = 1 / known[best] - 1 / TARGET_GHZ
        centre = min(max(best + int(round(-error / slope)), 0), FINE_TOP)
        if round_ == 0:
            spice.progress(f"fine {best} reads {1e3 * error:+.3f} ps from 250 ps, window about "
                           f"fine {centre}")
            run(window_codes(centre))
        else:
            centre = next_unknown(centre, -np.sign(error / slope), known)
            spice.progress(f"fine {best} reads {1e3 * error:+.3f} ps from 250 ps, next fine "
                           f"{centre}")
            run([centre])
        crossing = crossing_code(known)
        if crossing is None and 0 < centre < FINE_TOP:
            continue
        if crossing is not None:
            run([crossing])
        code = nearest_code(known)
        run(window_codes(code, known))
        return code, known
    raise spice.SimulationError(f"4 GHz not bracketed in band {band} after {CODE_ROUNDS} rounds")


def next_unknown(code, direction, known):
    """code, or the first code from it in direction that has not been run, within the range."""
    step = int(direction) or 1
    while code in known and 0 < code < FINE_TOP:
        code += step
    return code


def rise_times_ps(time, value, vdd, start):
    """20 to 80 % times of the rising edges after start."""
    lows = measure.crossings(time, value, 0.2 * vdd, "rise")
    highs = measure.crossings(time, value, 0.8 * vdd, "rise")
    rises = []
    for low in lows[lows > start]:
        later = highs[highs > low]
        if later.size:
            rises.append(1e12 * (later[0] - low))
    return rises


rise_mismatch_pct = measure.rise_mismatch_pct


def mean_power_mw(time, current, vdd, start):
    keep = time > start
    time, current = time[keep], current[keep]
    if time.size < 10:
        raise spice.SimulationError("too few supply samples for a power figure")
    return -1e3 * vdd * np.trapezoid(current, time) / (time[-1] - time[0])


def reference_buffer(env, start_ps):
    """ref rising at start_ps through gc_refbuf onto ref_inj, with the next stages of its outputs."""
    wire = 4 * env["cwire"] * env["cspread"]
    return f"""* reference edge through gc_refbuf
Vref ref_s 0 {ramp(env, [(0, 0), (start_ps, 0), (start_ps + EDGE_PS, 1)])}
Rref ref_s ref 200
Xrefbuf ref ref_inj ref_pd lck vdd 0 gc_refbuf

* gc_dly input on ref_pd and the logic clock pin on lck
Nlyp ref_dly_in ref_pd vdd vdd pmos_lvt l=20n nfin=2
Nlyn ref_dly_in ref_pd 0 0 nmos_lvt l=20n nfin=2
Nlkp lck_in lck vdd_code vdd_code pmos_rvt l=20n nfin=2
Nlkn lck_in lck 0 0 nmos_rvt l=20n nfin=2
Cw_ref_pd ref_pd 0 {wire:.6g}
Cw_lck lck 0 {wire:.6g}"""


def calibrate_reference(runner, band, fine, temp):
    """ref_inj's rise time and its delay from ref, both at mid-supply, with the window held open."""
    env = runner.env
    name = "refcal"
    stimulus = f"""* window held open
Vselb selb 0 0
{reference_buffer(env, REF_LEAD_PS)}"""
    control = f""".tran {STEP} {REF_LEAD_PS * 4:g}p 0 {STEP}
.control
run
wrdata {name}.txt v(ref_inj)
.endc"""
    simulate(name, deck(env, "reference edge through gc_refbuf", band, fine, temp, stimulus,
                        control))
    runner.count += 1
    time, value = spice.read_table(runner.folder / f"{name}.txt")[:2]
    return reference_edge(np.asarray(time), np.asarray(value), env["vdd"], REF_LEAD_PS)


def reference_edge(time, value, vdd, start_ps, input_edge_ps=EDGE_PS):
    """20 to 80 % rise time of the one ref_inj edge, and its delay from ref's, both in ps."""
    rises = rise_times_ps(time, value, vdd, 0)
    middle = measure.crossings(time, value, vdd / 2, "rise")
    if len(rises) != 1 or middle.size != 1:
        raise spice.SimulationError(f"ref_inj rose {len(rises)} times and crossed mid-supply "
                                    f"{middle.size} times, need one")
    return rises[0], middle[0] * 1e12 - (start_ps + input_edge_ps / 2)


def window_stimulus(env, nth, period, input_edge_ps, delay_ps):
    """selb released, then one divider-like window with ref_inj on the fb edge at nth ps."""
    quarter = period / 4
    ref_start = nth - delay_ps - input_edge_ps / 2
    selb_fall = nth - quarter * 1e12 - EDGE_PS / 2
    selb_rise = nth + quarter * 1e12 - EDGE_PS / 2
    return f"""* selb released, then one window around fb edge at {nth:.1f} ps
Vselb selb_s 0 {ramp(env, [(0, 0), (RELEASE_PS, 0), (RELEASE_PS + EDGE_PS, 1), (selb_fall, 1),
                            (selb_fall + EDGE_PS, 0), (selb_rise, 0), (selb_rise + EDGE_PS, 1)])}
Rselb selb_s selb 200
{reference_buffer(env, ref_start)}"""


def edge_at(edges, time, fit=FREE_CYCLES):
    """First edge at or after time, carried on past the run with periods that keep closing on
    their settled value as the last fit periods did.

    The point run ends while its period still shrinks geometrically toward the settled one (by
    a ratio of 0.45 to 0.72 a period at tt and ss), and a carry at the last periods' mean put
    the window's reference edge 0.4 to 2.2 ps late, which cost a second window run.
    """
    edges = _edge_times(edges)
    if edges.size < fit + 1:
        raise ValueError(f"{edges.size} edges, need {fit + 1} or more")
    if time <= edges[-1]:
        return float(edges[np.searchsorted(edges, time)])
    periods = np.diff(edges[-1 - fit:])
    changes = np.diff(periods)
    ratio = 0.0
    if np.all(changes[1:] * changes[:-1] > 0):
        ratio = float(np.clip(np.mean(changes[1:] / changes[:-1]), 0.0, CARRY_RATIO))
    period, change, edge = periods[-1], changes[-1], edges[-1]
    for _ in range(int(np.ceil((time - edge) / (0.5 * period)))):
        change *= ratio
        period += change
        edge += period
        if edge >= time:
            return float(edge)
    raise ValueError(f"edges do not reach {time * 1e9:.3f} ns")


def window_run(runner, band, fine, temp, fb_edges, period, input_edge_ps, delay_ps, shift_ps=0.0,
               name="window"):
    """A reference edge injected at the ring's own fb edge through a divider-like selb pulse.

    The window opens on the first fb edge after WINDOW_NS, when the band plates on mx have
    settled. Opened 1.2 ns after the start, it read the plates' relaxation as a residue of
    -1.75 ps (tt, 100 C). The point run ends before then, so the edge is carried on from its
    last periods.
    """
    env = runner.env
    nth = edge_at(fb_edges, WINDOW_NS * 1e-9) * 1e12 + shift_ps
    stop = nth * 1e-12 + WINDOW_TAIL_PERIODS * period
    stimulus = window_stimulus(env, nth, period, input_edge_ps, delay_ps)
    control = f""".tran {STEP} {stop:.4g} 0 {STEP}
.control
run
set wr_singlescale
wrdata {name}.txt v(fb) v(ref_inj) v(xdco.mxd) v(xdco.mx) v(ck) v(cmp_ref) v(cmp_fb)
.endc"""
    simulate(name, deck(env, "injection window", band, fine, temp, stimulus, control))
    runner.count += 1
    time, *waves = spice.read_table(runner.folder / f"{name}.txt")
    return np.asarray(time), nth * 1e-12, [np.asarray(wave) for wave in waves]


def aligned_window(runner, band, fine, temp, fb_edges, period, input_edge_ps, delay_ps):
    """Window run and its checks, run once more with the window moved if the reference edge
    lies more than WINDOW_ALIGN_PS from the ring's own edge, because the residue moves by about
    a fifth of the offset. The run nearer the ring's edge is kept.
    """
    env = runner.env
    best = None
    shift = 0.0
    for attempt in range(2):
        name = "window" if attempt == 0 else "window_moved"
        time, nth, waves = window_run(runner, band, fine, temp, fb_edges, period, input_edge_ps,
                                      delay_ps, shift, name)
        fb, ref, mxd, mx, ck = waves[:5]
        checks = window_checks(env, period, nth, time, fb, ref, mxd, mx, ck)
        offset = checks[3]
        spice.progress(f"window at {nth * 1e9:.3f} ns, reference edge {offset:.2f} ps from the "
                       f"ring's own fb edge")
        if best is None or abs(offset) < abs(best[3][3]):
            best = (time, nth, waves, checks)
        if abs(offset) <= WINDOW_ALIGN_PS:
            break
        shift -= offset
    return best


def compare_edges(vdd, nth, time, fb, ref, cmp_ref, cmp_fb):
    """Rise times of the window's fb and ref_inj edges, and the skew of the compared gates.

    The skew is the ref_inj to cmp_ref fall delay less the fb to cmp_fb fall delay, both taken
    at mid-supply, so it is zero when the two enabled gates are alike.
    """
    half = vdd / 2
    fb_rises = measure.crossings(time, fb, half, "rise")
    ref_rises = measure.crossings(time, ref, half, "rise")
    if fb_rises.size == 0 or ref_rises.size != 1:
        raise spice.SimulationError(f"{fb_rises.size} fb and {ref_rises.size} ref_inj edges, "
                                    "need some and one")
    fb_edge = fb_rises[np.argmin(np.abs(fb_rises - nth))]
    ref_edge = ref_rises[0]
    ref_fall = _first_after(measure.crossings(time, cmp_ref, half, "fall"), ref_edge, "cmp_ref")
    fb_fall = _first_after(measure.crossings(time, cmp_fb, half, "fall"), fb_edge, "cmp_fb")
    fb_rise = _rise_at(time, fb, vdd, fb_edge, "fb")
    ref_rise = _rise_at(time, ref, vdd, ref_edge, "ref_inj")
    skew = 1e12 * ((ref_fall - ref_edge) - (fb_fall - fb_edge))
    return fb_rise, ref_rise, skew


def _first_after(edges, start, name):
    later = edges[edges > start]
    if later.size == 0:
        raise spice.SimulationError(f"no {name} edge after {start * 1e12:.1f} ps")
    return later[0]


def _rise_at(time, value, vdd, edge, name):
    """20 to 80 % time of the rising edge that crosses mid-supply at edge."""
    try:
        return measure.rise_time_ps(time, value, vdd, edge)
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from error


def window_checks(env, period, nth, time, fb, ref, mxd, mx, ck):
    half = env["vdd"] / 2
    start = 3 * period

    # Count runts on the mux output
    crossings = measure.crossings(time, mxd, half, "both")
    crossings = crossings[crossings > start]
    runts = int(np.sum(np.diff(crossings) < period / 5))

    # Check one ck edge per ring period
    ck_edges = measure.crossings(time, ck, half, "rise")
    near = (ck_edges > nth - 3 * period) & (ck_edges < nth + 3 * period)
    ck_edges = ck_edges[ck_edges > start]
    gaps = np.diff(ck_edges)
    edges_ok = int(gaps.size > 4 and np.all(np.abs(gaps / period - 1) < 0.25) and near.sum() == 6)
    return (runts, edges_ok) + mux_delays(env, period, nth, time, fb, ref, mx)


def mux_delays(env, period, nth, time, fb, ref, mx):
    """Residue of the injected path in ps, and the reference edge's offset from fb's own edge.

    The free-running fb to mx delays are averaged over the last FREE_CYCLES fb edges before the
    window, none of them within three periods of the start.
    """
    half = env["vdd"] / 2
    start = 3 * period
    fb_rises = measure.crossings(time, fb, half, "rise")
    mx_rises = measure.crossings(time, mx, half, "rise")
    ref_rise = measure.crossings(time, ref, half, "rise")
    if ref_rise.size != 1:
        raise spice.SimulationError(f"ref_inj crossed mid-supply {ref_rise.size} times")
    after = mx_rises[mx_rises >= ref_rise[0]]
    if after.size == 0:
        raise spice.SimulationError("no mx edge after the reference edge")
    injected = after[0] - ref_rise[0]
    free = []
    first = max(start, nth - (FREE_CYCLES + 0.5) * period)
    for edge in fb_rises[(fb_rises > first) & (fb_rises < nth - period / 2)]:
        free.append(mx_rises[np.searchsorted(mx_rises, edge)] - edge)
    if len(free) < 2:
        raise spice.SimulationError("too few free-running cycles before the window")
    residue = 1e12 * (injected - float(np.mean(free)))
    own = fb_rises[np.argmin(np.abs(fb_rises - nth))]
    return residue, 1e12 * (ref_rise[0] - own)


def seed_window(runner, seed, cells, band, fine, temp, nth, period, input_edge_ps, delay_ps, run):
    """Residue and reference offset of one seeded copy, from a window run cut short after mx.

    The run stops half a period after the fb edge at nth ps, which is past the injected mx edge
    at every corner. Up to that time it is the nominal window run and gives the same residue.
    """
    env = runner.env
    name = f"mismatch/seed{seed:02d}/run{run}"
    stop = nth * 1e-12 + period / 2
    stimulus = window_stimulus(env, nth, period, input_edge_ps, delay_ps)
    control = f""".tran {STEP} {stop:.4g} 0 {STEP}
.control
run
set wr_singlescale
wrdata run{run}.txt v(fb) v(ref_inj) v(xdco.mx)
.endc"""
    simulate(name, deck(env, f"seed {seed} injection window", band, fine, temp, stimulus, control,
                         cell=f"gc_dco_seed{seed:02d}", cells=cells))
    runner.count += 1
    time, fb, ref, mx = spice.read_table(runner.folder / f"{name}.txt")
    return mux_delays(env, period, nth * 1e-12, np.asarray(time), fb, ref, mx)


def mismatch_residue(runner, seed, lines, band, fine, temp, nth, period, input_edge_ps, delay_ps,
                     target):
    """Residue of one seed with ref_inj target ps from the seed's fb edge, and the runs it took.

    A seeded ring runs at its own frequency, and by the window its fb edge has moved a few ps from
    the nominal one. Because the residue moves about 0.19 ps for every ps of reference offset (tt),
    the window is moved onto the seed's edge by a secant search and the residue is interpolated to
    the offset of the nominal window run.
    """
    cells = spice.seeded_copy(lines, f"gc_dco_seed{seed:02d}", seed, MISMATCH_SIGMA_V)
    positions, offsets, residues = [], [], []
    for run in range(ALIGN_RUNS):
        residue, offset = seed_window(runner, seed, cells, band, fine, temp, nth, period,
                                      input_edge_ps, delay_ps, run)
        positions.append(nth)
        offsets.append(offset)
        residues.append(residue)
        if run and abs(offset - target) < ALIGN_TOLERANCE_PS:
            break

        # Step the window by the offset error, scaled by the last two runs once there are two
        slope = 1.0
        if run and positions[-1] != positions[-2]:
            slope = (offsets[-1] - offsets[-2]) / (positions[-1] - positions[-2])
        nth = nth + (target - offset) / float(np.clip(slope, 0.5, 2.0))
    miss = min(abs(offset - target) for offset in offsets)
    if miss > 10 * ALIGN_TOLERANCE_PS:
        raise spice.SimulationError(f"seed {seed}: reference edge still {miss:.2f} ps off after "
                                    f"{len(offsets)} runs")
    return residue_at(offsets, residues, target), len(offsets)


def residue_at(offsets, residues, target):
    """Residue at the target offset, on the line through the two runs nearest it."""
    offsets = np.asarray(offsets, dtype=float).ravel()
    residues = np.asarray(residues, dtype=float).ravel()
    if offsets.size < 2 or offsets.size != residues.size:
        raise ValueError(f"{offsets.size} offsets and {residues.size} residues, need two or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(residues)) and np.isfinite(target)):
        raise ValueError("offsets, residues and target must be finite")
    nearest = np.argsort(np.abs(offsets - target), kind="stable")[:2]
    (o0, o1), (r0, r1) = offsets[nearest], residues[nearest]
    if o0 == o1:
        raise ValueError(f"the two runs nearest {target} ps have the same offset")
    return float(r0 + (target - o0) * (r1 - r0) / (o1 - o0))


def worst_shift(residues, nominal):
    """Largest distance of any seed's residue from the nominal residue."""
    values = np.asarray(residues, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)) or not np.isfinite(nominal):
        raise ValueError("worst shift needs one or more finite residues and a finite nominal")
    return float(np.max(np.abs(values - nominal)))


def mean_period_from(edges, start, count):
    """Mean period of the count periods that begin at the first edge at or after start."""
    edges = _edge_times(edges)
    first = int(np.searchsorted(edges, start))
    if first + count >= edges.size:
        raise ValueError(f"fewer than {count} periods after {start * 1e9:.2f} ns")
    return (edges[first + count] - edges[first]) / count


def mean_period_to(edges, stop, count):
    """Mean period of the count periods that end at the last edge at or before stop.

    The edges must go on past stop, so that a run cut short fails.
    """
    edges = _edge_times(edges)
    last = int(np.searchsorted(edges, stop, side="right")) - 1
    if last + 1 >= edges.size:
        raise ValueError(f"no edge after {stop * 1e9:.2f} ns")
    if last - count < 0:
        raise ValueError(f"fewer than {count} periods before {stop * 1e9:.2f} ns")
    return (edges[last] - edges[last - count]) / count


def _edge_times(edges):
    edges = np.asarray(edges, dtype=float).ravel()
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and rising")
    return edges


def settle_ppm(edges, event, early=SETTLE_EARLY_NS * 1e-9, late=SETTLE_LATE_NS * 1e-9,
               count=SETTLE_PERIODS):
    """Period change from early to late after an event, in ppm of the late period."""
    first = mean_period_from(edges, event + early, count)
    final = mean_period_to(edges, event + late, count)
    return 1e6 * abs(first - final) / final


def kick_changes(first_ps):
    """Fine changes of the kick chain from first_ps as (time in ps, code), and the stop."""
    hold = 1e3 * (KICK_GUARD_NS + KICK_FIT_NS)
    changes, time = [], first_ps
    for index, code in enumerate(KICK_CHAIN):
        changes.append((time, code))
        time += 1e3 * (KICK_BRIDGE_NS + KICK_FIT_NS) if index == KICK_BRIDGE else hold
    return changes, changes[-1][0] + hold + 100.0


def kick_figures(edges, changes):
    """Phase kick in ps of every change of the chain but the bridge, each with its two codes."""
    kicks = []
    codes = [KICK_START] + [code for _, code in changes]
    for index, (time, code) in enumerate(changes):
        if index != KICK_BRIDGE:
            kicks.append((codes[index], code, change_kick(edges, time)))
    return kicks


def settle_changes():
    """Time in ps at which the settling run turns one thermometer line off, and its stop, once
    the start and the turn-off have both been followed for SETTLE_LATE_NS."""
    return SETTLE_OFF_PS, SETTLE_OFF_PS + CODE_EDGE_PS + 1e3 * (SETTLE_LATE_NS + 0.5)


def settle_figures(edges, off_ps):
    """Period changes in ppm after the start and after the thermometer line turns off, from the
    settling run's rising fb edges."""
    after_start = settle_ppm(edges, RELEASE_PS * 1e-12)
    after_off = settle_ppm(edges, (off_ps + CODE_EDGE_PS) * 1e-12)
    return after_start, after_off


def change_kick(edges, change_ps):
    """Phase kick of the code change whose ramp starts at change_ps."""
    middle = (change_ps + CODE_EDGE_PS / 2) * 1e-12
    before = (middle - KICK_FIT_NS * 1e-9, middle)
    after = (middle + KICK_GUARD_NS * 1e-9, middle + (KICK_GUARD_NS + KICK_FIT_NS) * 1e-9)
    return phase_kick(edges, middle, before, after)


def report_kicks(kicks):
    for low, high, kick in kicks:
        spice.progress(f"fine {low} to {high} kicks the phase {kick:+.3f} ps")
    return [kick for _, _, kick in kicks]


def settling(runner, band, temp):
    """Worst period change from 5 to 50 ns after a start and after the largest fine bit turns
    off, from one run.

    The run starts at mid code, as the band search leaves the ring, and goes to KICK_START
    once the ring runs, so that fine11 and one thermometer line turn off while the binary cells
    stay off from the start. Every fine bit is set on its pin, fine10 and fine11 ramped there,
    because the run reads the plates and not the code lines, and the deck then costs a fifth
    less than with every driver.
    """
    env = runner.env
    off, stop = settle_changes()
    name = "settle"
    control = f""".tran {STEP} {stop * 1e-12:.6g} 0 {STEP}
.control
run
wrdata {name}.txt v(fb)
.endc"""
    simulate(name, deck(env, name, band, FINE_MID, temp, free_running(env), control,
                        changes=[(off, KICK_START)]))
    runner.count += 1
    time, value = spice.read_table(runner.folder / f"{name}.txt")[:2]
    edges = measure.crossings(time, value, env["vdd"] / 2, "rise")
    after_start, after_off = settle_figures(edges, off)
    spice.progress(f"period change from {SETTLE_EARLY_NS:g} to {SETTLE_LATE_NS:g} ns: "
                   f"{after_start:.1f} ppm after the start, {after_off:.1f} ppm after fine bit "
                   f"{TOGGLE_BIT} turns off")
    return max(after_start, after_off)


def window_steps(code, span=LSB_SPAN, top=FINE_TOP, measured=()):
    """Code pairs (k, k + 1) that stand for every step within span codes of code.

    A step from k to k + 1 turns off the bits below the lowest zero of k and turns that bit on,
    so steps with the same number of trailing ones switch the same cells. Of each kind below
    WHOLE_BITS one step is taken, the nearest code of those whose two codes are both in
    measured, or else the nearest of all, and every step of a larger carry in the window.
    """
    low, high = max(code - span, 0), min(code + span, top)
    if high <= low:
        raise ValueError(f"no steps within {span} codes of {code}")
    measured = set(measured)
    nearest = {}
    chosen = set()

    def rank(k):
        return (not {k, k + 1} <= measured, abs(k - code))

    for k in range(low, high):
        ones = _trailing_ones(k)
        if ones >= WHOLE_BITS:
            chosen.add(k)
        elif ones not in nearest or rank(k) < rank(nearest[ones]):
            nearest[ones] = k
    chosen.update(nearest.values())
    return [(k, k + 1) for k in sorted(chosen)]


def _trailing_ones(value):
    ones = 0
    while value >> ones & 1:
        ones += 1
    return ones


def phase_kick(edges, change, before, after):
    """Phase step in ps at a code change, from lines fitted to the edges before and after it.

    before and after are (start, stop) windows in seconds. The result is the time by which the
    edges after the change lag the line of the edges before it, taken at the change, so a
    change of frequency alone gives no kick.
    """
    edges = _edge_times(edges)
    index = np.arange(edges.size)
    fits = []
    for start, stop in (before, after):
        keep = (edges >= start) & (edges <= stop)
        if keep.sum() < 4:
            raise ValueError(f"fewer than 4 edges from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
        fits.append(np.polyfit(index[keep], edges[keep], 1))
    crossing = (change - fits[0][1]) / fits[0][0]
    return 1e12 * (np.polyval(fits[1], crossing) - change)


def worst_kick(kicks):
    """Largest phase kick in size, in ps."""
    values = np.asarray(kicks, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("the kicks need one or more finite values")
    return float(np.max(np.abs(values)))


def kick_run(runner, band, temp):
    """Phase kicks of the 1023 to 1024 and 2047 to 2048 changes and back, through the kit
    drivers, from one run that starts at KICK_START and follows it for KICK_LEAD_NS."""
    env = runner.env
    changes, stop = kick_changes(KICK_LEAD_NS * 1e3)
    name = "kicks"
    control = f""".tran {STEP} {stop * 1e-12:.6g} 0 {STEP}
.control
run
wrdata {name}.txt v(fb)
.endc"""
    simulate(name, deck(env, "fine code changes", band, KICK_START, temp, free_running(env),
                        control, changes=changes))
    runner.count += 1
    time, value = spice.read_table(runner.folder / f"{name}.txt")[:2]
    edges = measure.crossings(time, value, env["vdd"] / 2, "rise")
    return report_kicks(kick_figures(edges, changes))


def supply_sensitivity(runner, band, fine, temp):
    """Frequency change in ppm for 1 % of supply, from runs 1 % above and below."""
    env = runner.env
    values = []
    for share in (1 + SUPPLY_STEP, 1 - SUPPLY_STEP):
        name = f"supply_{share:.2f}"
        control = f""".tran {STEP} {FINE_STOP:.4g} 0 {STEP}
.control
run
wrdata {name}.txt v(fb)
.endc"""
        simulate(name, deck(env, name, band, fine, temp, free_running(env), control,
                            vdd=env["vdd"] * share))
        runner.count += 1
        values.append(frequency(runner.folder / f"{name}.txt", env, least=8))
    if None in values:
        raise spice.SimulationError("too few fb edges in a supply run")
    middle = runner.point(band, fine, temp)
    return 1e6 * (values[0] - values[1]) / middle / (2 * 100 * SUPPLY_STEP)


def settle_here(args, temp):
    """Whether a run at temp takes the settling run."""
    unknown = [arg for arg in args if arg not in ("--long", "--both-ends")]
    if unknown:
        raise spice.SimulationError(f"unknown options {unknown}")
    return bool({"--long", "--both-ends"} & set(args)) or temp == SETTLE_TEMP


def body():
    # Run the seeded and supply runs only with --long (make dco-long), outside the sign-off run,
    # for their CPU time. --both-ends runs the settling at the cold end too.
    long_runs = "--long" in sys.argv[1:]
    env = spice.corner()
    temp = env["temp"]
    settle = settle_here(sys.argv[1:], temp)
    others = [t for t in (0.0, 100.0) if t != temp]
    runner = Runner(env)
    clock = Clock()
    spice.progress(f"corner {env['corner']}, vdd {env['vdd']} V, temp {temp:g} C")

    # Sweep every band at both fine ends
    spice.progress(f"sweeping {BANDS} bands at fine 0 and {FINE_TOP}")
    with clock.group("band sweep"):
        top, bottom = runner.sweep(temp)
    for b in range(BANDS):
        spice.progress(f"band {b:2d}: {bottom[b]:.4f} to {top[b]:.4f} GHz")
    write_sweep(runner.folder / f"sweep_t{temp:g}.txt", top, bottom)

    # Find the band in use and its neighbours at mid code
    with clock.group("band search"):
        band, mids = band_in_use(runner, temp, top, bottom)
    middle = mids[band]
    spice.progress(f"band in use {band}, {middle:.4f} GHz at fine {FINE_MID}")

    # Start the kicks, which need only the band
    background = ThreadPoolExecutor(5)
    timed = {}

    def later(name, function, *args):
        def job():
            with clock.group(name):
                return function(*args)
        timed[name] = background.submit(job)

    # Start the settling and the kicks, which need only the band
    if settle:
        later("settling run", settling, runner, band, temp)
    later("kick run", kick_run, runner, band, temp)

    # Take the drift to the other temperature end beside the code search
    lead = band + 1 if band + 1 < BANDS else band - 1
    guess = (mids.get(lead, middle), middle)

    def other_end(other):
        return runner.mid_pair(lead, band, other, guess)

    for other in others:
        later(f"mid code at {other:g} C", other_end, other)

    # Find the 4 GHz code and the fine steps about it
    with clock.group("4 GHz code and fine steps"):
        code, known = code_and_steps(runner, band, temp, (top[band], middle, bottom[band]))
    spice.progress(f"4 GHz at band {band} fine {code}")

    # Start the supply runs at the code
    if long_runs:
        later("supply runs", supply_sensitivity, runner, band, code, temp)

    # Take every kind of step near the 4 GHz code
    pairs = window_steps(code, measured=known)
    spice.progress(f"{len(pairs)} kinds of fine step within {LSB_SPAN} codes, "
                   f"{len(window_codes(code, known))} codes, {len(known)} codes run")
    local_steps = np.array([fine_steps([known[a], known[b]])[0] for a, b in pairs])
    for (a, b), value in zip(pairs, local_steps):
        spice.progress(f"fine {a} to {b}: {1e6 * value:+.1f} ppm")
    carry_step = None
    if (FINE_MID - 1, FINE_MID) in pairs:
        carry_step = fine_steps([known[FINE_MID - 1], known[FINE_MID]])[0]

    # Collect the drift
    ends = {temp: middle}
    ends.update({other: timed.pop(f"mid code at {other:g} C").result() for other in others})
    drift = drift_share(ends[0.0], ends[100.0], middle)
    halfspan = fine_halfspan(top[band], bottom[band], middle)
    step = band_step(mids)
    need = halfspan_need(step, drift)

    # Measure the fb edge and supply at 4 GHz
    time, fb, _, current = runner.table(band, code, temp)
    time, fb, current = np.asarray(time), np.asarray(fb), np.asarray(current)
    rises = rise_times_ps(time, fb, env["vdd"], 1e-9)
    if len(rises) < 3:
        raise spice.SimulationError("too few fb rising edges for a rise time")
    rise = float(np.mean(rises))
    power = mean_power_mw(time, current, env["vdd"], 1e-9)
    period = 1e-9 / runner.point(band, code, temp)
    fb_edges = measure.crossings(time, fb, env["vdd"] / 2, "rise")

    # Inject one reference edge through gc_refbuf
    edge = EDGE_PS
    with clock.group("reference edge and window"):
        open_rise, delay = calibrate_reference(runner, band, code, temp)
        spice.progress(f"gc_refbuf with the window open: ref_inj rise {open_rise:.2f} ps, "
                       f"{delay:.2f} ps after ref")
        time, nth, waves, checks = aligned_window(runner, band, code, temp, fb_edges, period,
                                                  edge, delay)
    fb, ref, mxd, mx, ck, cmp_ref, cmp_fb = waves
    runts, edges_ok, residue, offset = checks
    nth_rise, ref_rise, skew = compare_edges(env["vdd"], nth, time, fb, ref, cmp_ref, cmp_fb)
    rise_gap = rise_mismatch_pct(ref_rise, rise)
    spice.progress(f"window edges: fb {nth_rise:.2f} ps, ref_inj {ref_rise:.2f} ps "
                   f"from 20 to 80 %, ref_inj {rise_gap:+.1f} % from fb's free-running rise")

    # Repeat the residue on seeded copies of the cell
    if long_runs:
        lines = spice.subcircuit("gc_dco")
        sigma_mv = MISMATCH_SIGMA_V * 1e3
        spice.progress(f"residue over {len(MISMATCH_SEEDS)} seeds of {sigma_mv:g} mV sigma")
        with clock.group("seeded runs"):
            with ThreadPoolExecutor(WORKERS) as pool:
                jobs = [pool.submit(mismatch_residue, runner, seed, lines, band, code, temp,
                                    nth * 1e12, period, edge, delay, offset)
                        for seed in MISMATCH_SEEDS]
                seeded = [job.result() for job in jobs]
        for seed, (value, runs) in zip(MISMATCH_SEEDS, seeded):
            spice.progress(f"seed {seed:2d}: residue {value:+.3f} ps from {runs} runs")
        mismatch = worst_shift([value for value, _ in seeded], residue)
    else:
        spice.progress("without --long: no seeded or supply runs, so residue_mismatch_ps and "
                       "supply_ppm_per_pct are not printed")
    if not settle:
        spice.progress(f"at {temp:g} C, not {SETTLE_TEMP:g} C: no settling run, so settle_ppm "
                       "is not printed")

    # Collect the long runs
    results = {name: job.result() for name, job in timed.items()}
    background.shutdown()
    spice.progress(f"{runner.count} simulations in {clock.minutes():.1f} minutes, "
                   f"{clock.cpu_minutes():.1f} CPU minutes")

    # Report
    spice.figure("fmin_ghz", min(bottom))
    spice.figure("fmax_ghz", max(top))
    spice.figure("overlap_min_pct", overlap_pct(top, bottom))
    spice.figure("band_in_use", band)
    spice.figure("band_step_pct", 100 * step)
    spice.figure("drift_pct", 100 * drift)
    spice.figure("fine_halfspan_pct", 100 * halfspan)
    spice.figure("fine_halfspan_need_pct", 100 * need)
    spice.figure("fine_halfspan_margin_pct", 100 * (halfspan - need))
    spice.figure("fine_code_4ghz", code)
    spice.figure("fine_lsb_ppm", 1e6 * float(np.max(np.abs(local_steps))))
    spice.figure("fine_monotonic", int(np.all(local_steps > 0)))
    if carry_step is None:
        spice.progress(f"fine {FINE_MID - 1} to {FINE_MID} lies outside the window, so "
                       "fine_msb_step_ppm is not printed")
    else:
        spice.figure("fine_msb_step_ppm", 1e6 * carry_step)
    spice.figure("fb_rise_ps", rise)
    spice.figure("ref_inj_rise_ps", ref_rise)
    spice.figure("rise_mismatch_pct", rise_gap)
    spice.figure("power_mw", power)
    spice.figure("fb_nth_rise_ps", nth_rise)
    spice.figure("compare_skew_ps", skew)
    spice.figure("window_runts", runts)
    spice.figure("window_edges_ok", edges_ok)
    spice.figure("residue_ps", residue)
    spice.figure("fmax_all_off_ghz", top[0])
    spice.figure("carry_kick_ps", worst_kick(results["kick run"]))
    if settle:
        spice.figure("settle_ppm", results["settling run"])
    if long_runs:
        spice.figure("residue_mismatch_ps", mismatch)
        spice.figure("supply_ppm_per_pct", results["supply runs"])
    spice.figure("bench_minutes", clock.minutes())


if __name__ == "__main__":
    spice.main(body)
