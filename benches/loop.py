"""gc_mdll closed loop: settling run and transistor runs"""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

N = 16
REF_PERIOD_PS = 4000.0
TARGET_PERIOD_PS = REF_PERIOD_PS / N
REF_RAMP_PS = 31.25
FINE_BITS, TRIM_BITS, BAND_BITS, N_BITS = 12, 9, 5, 5
FINE_OFFSET, TRIM_OFFSET = 10, 8
# The settling ring runs without jitter: gc_trim settles on decisions that dither, so the
# noiseless limit cycle settles too (doc/notes/logic-trim-dither.rst).
SETTLE_JITTER_PS = 0.0
SETTLE_SEED = 1
START_ERROR_PS = 20.0
COSIM_DELAY_PS = 1.0
SETTLE_REF_START_PS = 5000.0
SETTLE_CYCLES = 640
WINDOW_CYCLES = 16
# The reference falls once before its first edge, so that the logic sets inj_en in time for the
# second edge, the first Nth edge that gc_div can window after it. The start rings out within two
# injected cycles after that (doc/notes/loop-bench-time.rst), and ten cycles are judged after them.
TRANSISTOR_CYCLES = 13
SKIPPED_CYCLES = 3
REF_FIRST_FALL_PS = 1000.0
# A decision is judged against e_k only where e_k stands beyond the loop's own dither, and at
# least this many must be judged
SIGNS_LEAST = 2
TRANSISTOR_START_ERROR_PS = 0.0
# The analog side of the settling run switches once a reference cycle, so a long largest step
# costs little: 40 ps runs about twice as fast as 6 ps, and scatters ref_dly by up to 0.3 ps
# (doc/notes/loop-settle-step.rst). A stall steps down to the shorter steps. At ff every run
# stalls at its first time point at 6 ps and above, and a run that stalls there costs seconds.
SETTLE_STEPS_PS = (40, 30, 20, 6, 5, 4, 3)
SETTLE_TRIES = 3
# A continuation that stalls again before its first new cycle is repeated with its ring moved by
# this much. The CI run of commit 8aff331 at ff stalled at the same point of cycle 108 at every
# largest step, because each continuation started from the same state.
SETTLE_NUDGE_PS = 0.5
# The two-cycle calibration run stalled at 6 ps at ff, so it steps down on a stall too
SETTLE_CAL_STEPS_PS = (6, 4, 3, 2)
SETTLE_OPTIONS = "reltol=1e-4"
# The ring's period moved 0.04 ps between 1 and 0.5 ps and 0.008 ps from 0.5 to 0.35 ps
# (doc/notes/loop-locked-stall.rst)
TRANSISTOR_STEP_PS = 0.5
# gc_apd's input pair and latch nodes float once its inputs rise after a decision, and at the
# default reltol the truncation error on them drove a 2 ps step down to nothing
# (doc/notes/loop-locked-stall.rst)
TRANSISTOR_RELTOL = 1e-4
# The agree bench reads its own free run over this span
FREE_STOP_PS = 9000.0
FREE_SETTLE_PS = 4500.0
# The transistor runs place their first injection on the free ring's first Nth edge after
# RING_SETTLE_PS, and the free ring's period and divider delay are read after it too
RING_SETTLE_PS = 3000.0
RING_STOP_PS = 7200.0
MDLL = spice.ROOT / "blocks" / "gc_mdll.sp"
LOGIC_SOURCES = ["benches/loop_logic.sv"] + sorted(f"rtl/{path.name}" for path in
                                                    (spice.ROOT / "rtl").glob("*.sv"))
SETTLE_SOURCES = ["benches/behav/gc_settle.sv", "benches/behav/gc_ring_model.sv"] + LOGIC_SOURCES
LOG_COLUMNS = ("time_ps", "bb_early", "apd_early", "fine", "integrator", "trim",
               "accumulator", "reversals", "gear", "settled")

# The co-simulation cannot step back when ngspice rejects a time point, and says so on this
# line. Its outputs leave with a fixed delay longer than the largest time step, so that none
# of them has to cut a step short, and the settling run checks its waveforms against the
# behavioural ring's own log. The transistor runs tolerate nothing.
TIME_REVERSAL = (r"Error: time reversal \([-+0-9.eE]+->[-+0-9.eE]+\) in Icarus Shim VPI!",)


def names(name, width, msb_first=False, suffix=""):
    order = reversed(range(width)) if msb_first else range(width)
    return " ".join(f"{name}{k}{suffix}" for k in order)


def waves(path, deck_name, signals, step_ps, least=10):
    """Read a single-scale wrdata file of at least least rows into a dict of arrays."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != len(signals) + 1 or table.shape[0] < least:
        raise spice.SimulationError(f"{deck_name}: waveform file {path} has the wrong shape")
    out = {"t": table[:, 0]}
    for k, name in enumerate(signals):
        out[name] = table[:, k + 1]
    return out


def rising(wave, name, vdd):
    return measure.crossings(wave["t"], wave[name], vdd / 2, "rise")


def read_log(path, allow_empty=False):
    """Columns of the logic's log; an empty one is refused unless the run stalled early."""
    rows = [line.split() for line in Path(path).read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if not rows:
        if not allow_empty:
            raise spice.SimulationError(f"logic log {path} is empty")
        return {name: np.zeros(0) for name in LOG_COLUMNS}
    table = np.array([[float(value) for value in row] for row in rows])
    if table.shape[1] != len(LOG_COLUMNS):
        raise spice.SimulationError(f"logic log {path} has {table.shape[1]} columns")
    return {name: table[:, k] for k, name in enumerate(LOG_COLUMNS)}


def compile_logic(name, top, sources, parameters):
    """Build one co-simulation image with its presets as top-level parameters."""
    folder = spice.workdir()
    command = ["iverilog", "-g2012", "-s", top, "-o", str(folder / f"{name}.vvp")]
    for key, value in parameters.items():
        command += ["-P", f"{top}.{key}={value}"]
    command += [str(spice.ROOT / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    # A warning fails too: a wrapper that passes too few bits to a port is only padded
    if result.returncode != 0 or "warning" in result.stderr.lower():
        raise spice.SimulationError(f"iverilog failed for {name}: {result.stderr.strip()}")
    return f"{name}.vvp"


def bridges(vdd):
    half = vdd / 2
    return f"""* logic bridges
.model to_logic adc_bridge(in_low={half:.4g} in_high={half:.4g} rise_delay=1p fall_delay=1p)
.model to_levels dac_bridge(out_low=0 out_high={vdd} out_undef={half:.4g} t_rise=20p t_fall=20p)
"""


# ---- presets: band and fine for 4 GHz from the DCO with its next stages

def dco_deck(env, band, fine):
    vdd = env["vdd"]
    return f"""gc_dco period at band {band} fine {fine}
{spice.header(decoupled=True)}
vsupply vdd 0 {vdd}
vselb selb_src 0 pwl(0 0 50p 0 80p {vdd})
{spice.code_driver("selb", "selb_src")}
vref_inj ref_inj_src 0 0
{spice.code_driver("ref_inj", "ref_inj_src")}
{spice.code_sources("band", band, BAND_BITS, vdd)}
{spice.code_sources("fine", fine, FINE_BITS, vdd)}
xdco ref_inj selb {names("band", BAND_BITS)} {names("fine", FINE_BITS)} fb ck cmp_ref cmp_fb ck_early vdd 0 gc_dco
{{next_stages}}
.option method=trap
.control
set wr_singlescale
tran 1p 2.8n 0 1p
wrdata dco_b{band}_f{fine}.txt v(fb)
.endc
.end
""".replace("{next_stages}", f"""* next stages: the divider's fb inverter, the detector and the output buffer
Nfp fb_load fb vdd vdd pmos_lvt l=20n nfin=2
Nfn fb_load fb 0 0 nmos_lvt l=20n nfin=2
xapd cmp_ref cmp_fb 0 apd_load vdd 0 gc_apd
xobuf ck out vdd 0 gc_obuf
Nckp ck_load ck vdd vdd pmos_lvt l=20n nfin=2
Nckn ck_load ck 0 0 nmos_lvt l=20n nfin=2
Nckep ck_early_load ck_early vdd vdd pmos_lvt l=20n nfin=1
Ncken ck_early_load ck_early 0 0 nmos_lvt l=20n nfin=1
cfb fb 0 {{4*cwire*cspread}}
cck ck 0 {{4*cwire*cspread}}
cck_early ck_early 0 {{4*cwire*cspread}}
cout out 0 {{20f*cspread}}
""")


def dco_period(env, band, fine):
    """Mean fb period in ps after the first nanosecond."""
    name = f"dco_b{band}_f{fine}"
    spice.run(name, dco_deck(env, band, fine))
    wave = waves(spice.workdir() / f"{name}.txt", name, ("fb",), 1)
    edges = rising(wave, "fb", env["vdd"])
    edges = edges[edges > 1e-9]
    if edges.size < 4:
        raise spice.SimulationError(f"{name}: the ring gave {edges.size} edges after 1 ns")
    return float(np.mean(np.diff(edges))) * 1e12


# Two simulations at a time at most, so that two corners can run side by side on three cores
PRESET_WORKERS = 2
BAND_ROUNDS = 4


def dco_periods(env, codes):
    """Periods of several (band, fine) codes, side by side."""
    with ThreadPoolExecutor(PRESET_WORKERS) as pool:
        return dict(zip(codes, pool.map(lambda code: dco_period(env, *code), codes)))


def pick_band(periods):
    """The slowest band that runs no slower than the target at mid fine, from measured periods.

    A band's capacitors slow the ring, so the period rises with the band code. periods maps
    band to period; the answer stands only where the next band is measured too and is slower
    than the target, or where it is the last band. Returns None otherwise.
    """
    top = (1 << BAND_BITS) - 1
    fast = [band for band, period in periods.items() if period <= TARGET_PERIOD_PS]
    if not fast:
        return 0 if 0 in periods else None
    band = max(fast)
    if band == top or periods.get(band + 1, 0.0) > TARGET_PERIOD_PS:
        return band
    return None


def find_presets(env):
    """Band with 4 GHz nearest mid fine, then the fine code for 4 GHz.

    The period is near linear in both codes, so both ends are run, the code is interpolated, and
    its neighbours are run to confirm it. The path runs and the injection fit correct fine
    afterwards, so a few LSB of error here cost nothing.
    """
    top_band = (1 << BAND_BITS) - 1
    top_fine = (1 << FINE_BITS) - 1
    mid_fine = 1 << (FINE_BITS - 1)

    # Interpolate the band, then run its neighbours
    periods = {band: period for (band, _), period in
               dco_periods(env, [(0, mid_fine), (top_band, mid_fine)]).items()}
    band = None
    for _ in range(BAND_ROUNDS):
        band = pick_band(periods)
        if band is not None:
            break
        low = max(b for b in periods if periods[b] <= TARGET_PERIOD_PS)
        high = min(b for b in periods if b > low)
        guess = low + (TARGET_PERIOD_PS - periods[low]) / (periods[high] - periods[low]) * (high - low)
        wanted = [b for b in range(int(guess), int(guess) + 2) if low < b <= high and b not in periods]
        if not wanted:
            wanted = [b for b in range(low + 1, high + 1) if b not in periods][:PRESET_WORKERS]
        periods.update({b: p for (b, _), p in
                        dco_periods(env, [(b, mid_fine) for b in wanted]).items()})
    if band is None:
        raise spice.SimulationError(f"presets: no band found in {BAND_ROUNDS} rounds")
    spice.progress(f"presets: band {band} runs at {1e3 / periods[band]:.4f} GHz at mid fine")

    # Interpolate fine from its ends, then take the slope about the code found
    ends = dco_periods(env, [(band, 0), (band, top_fine)])
    low, high = ends[(band, 0)], ends[(band, top_fine)]
    if not high > low:
        raise spice.SimulationError(f"fine code does not slow the ring at band {band}")
    fine = int(round((TARGET_PERIOD_PS - low) / (high - low) * top_fine))
    fine = min(max(fine, 0), top_fine - 64)
    near = dco_periods(env, [(band, fine), (band, fine + 64)])
    period, period_up = near[(band, fine)], near[(band, fine + 64)]
    slope = (period_up - period) / 64
    if not slope > 0:
        raise spice.SimulationError(f"fine code does not slow the ring at band {band}")
    code = min(max(int(round(fine + (TARGET_PERIOD_PS - period) / slope)), 0), top_fine)
    period += slope * (code - fine)
    spice.progress(f"presets: band {band} fine {code} gives {period:.4f} ps, "
                   f"{slope * 1e3:.3f} fs a code")
    return {"band": band, "fine": code, "period_ps": period, "slope_ps": slope}


# ---- path delays: the free ring on the top level, the reference path on its own

def top_instance():
    return (f"xmdll ref lck {names('band', BAND_BITS)} {names('fine', FINE_BITS)}\n"
            f"+ {names('trim', TRIM_BITS)} {names('n', N_BITS)} inj_en bb_early apd_early fb_div out vdd 0 gc_mdll\n"
            "cout out 0 {20f*cspread}\n"
            f"{spice.logic_load('fb_div')}\n")


def latch_start(vdd):
    return f"""* Start the detectors' latches in a known state; from the balanced operating point they stall
* the first time step. The 1 Tohm shunt on every node lets the operating point converge with
* floating switch nodes.
.ic v(xmdll.xapd.hold)=0 v(xmdll.xapd.hold_n)={vdd} v(xmdll.xbbpd.x)={vdd} v(xmdll.xbbpd.y)={vdd} v(xmdll.xbbpd.q)={vdd}
.option method=trap itl1=1000 rshunt=1e12
"""


REF_PATH_TRIMS = (128, 384)


def ref_path_delays(env):
    """Reference edge to ref_inj, and ref_inj to ref_dly at two trim codes, with the ring's loads.

    The reference path with gc_dco's gates and the top level's wires on ref_inj (the balance
    deck, its bang-bang detector's fb_div held late) gives the delay line's slope and where
    ref_inj crosses; the settling run and the injection fit measure both again on their own
    circuits.
    """
    delays, injections = [], []
    for trim in REF_PATH_TRIMS:
        values = spice.run(f"balance/trim{trim}", balance_deck(env, trim, 600.0))
        t_inj, t_dly = spice.need(values, "t_inj", "t_dly")
        delays.append((t_dly - t_inj) * 1e12)
        injections.append(t_inj * 1e12 - BALANCE_REF_START_PS)
    fit = {"dly_slope_ps": (delays[1] - delays[0]) / (REF_PATH_TRIMS[1] - REF_PATH_TRIMS[0]),
           "refdly_at_128_ps": delays[0], "refinj_delay_ps": injections[0]}
    if not fit["dly_slope_ps"] > 0:
        raise spice.SimulationError("paths: a higher trim code does not add delay")
    return fit


def measure_paths(env, presets):
    """fb to fb_div delay and ring period of the free top level, and the reference path's delays.

    The free ring runs at the presets with the reference held off, and its Nth edge places the
    reference of the transistor runs.
    """
    vdd = env["vdd"]
    with ThreadPoolExecutor(1) as pool:
        ref_job = pool.submit(ref_path_delays, env)
        free, wave = free_ring(env, "ring", presets, {"fine": presets["fine"], "trim": 256})
        fit = ref_job.result()
    settled = RING_SETTLE_PS * 1e-12
    fb = rising(wave, "fb", vdd)
    fb_div = rising(wave, "fb_div", vdd)
    fb_div = fb_div[fb_div > settled]
    if fb_div.size < 1 or np.count_nonzero(fb > settled) < 10:
        raise spice.SimulationError(f"paths: the ring or the divider did not run after "
                                    f"{RING_SETTLE_PS:.0f} ps")
    before = fb[np.searchsorted(fb, fb_div[0]) - 1]
    fit["div_delay_ps"] = (fb_div[0] - before) * 1e12
    fit["ring_period_ps"] = float(np.mean(np.diff(fb[fb > settled]))) * 1e12
    spice.progress("paths: " + ", ".join(f"{k} {v:.3f}" for k, v in fit.items()))
    fit["free_ring"] = free
    return fit


# ---- settling run: behavioural ring and divider, transistor reference path and detectors

SETTLE_SIGNALS = ("ref_inj", "fb", "fb_div", "ref_dly")


# The co-simulation holds every code at 0 through the operating point and drives the start
# codes 1 ps after it, and a replay releases trim to its replayed code; a long step across either
# change stalled the run at its first time point. Corners of a dummy source hold the step short
# until PACE_AFTER_PS after the last of them (doc/notes/loop-settle-start-stall.rst).
PACE_PS = 5.0
PACE_AFTER_PS = 400.0


def pace_source(span_ps):
    """A dummy source with a corner every PACE_PS up to span_ps, and its load."""
    count = int(np.ceil(span_ps / PACE_PS))
    points = " ".join(f"{k * PACE_PS:g}p {k % 2}m" for k in range(count + 1))
    return f"vpace pace 0 pwl({points})\nrpace pace 0 1k"


# Each cycle's trim change (the model's logic clock SETTLE_SAMPLE_LEAD_PS after the reference
# falls, then the co-simulation's delay and the 20 ps bridge) stalled a long step just after it,
# so the same corners repeat over CODE_PACE_PS from each change
SETTLE_SAMPLE_LEAD_PS = 50.0
CODE_PACE_PS = 120.0


def code_pace_source():
    """A dummy source with corners every PACE_PS over CODE_PACE_PS from each cycle's code change,
    repeated every reference period, and its load."""
    change = (SETTLE_REF_START_PS + REF_PERIOD_PS / 2 + SETTLE_SAMPLE_LEAD_PS
              + COSIM_DELAY_PS) % REF_PERIOD_PS
    if not PACE_PS < change < REF_PERIOD_PS - CODE_PACE_PS - PACE_PS:
        raise spice.SimulationError("the code change does not fall inside a reference period")
    count = int(np.ceil(CODE_PACE_PS / PACE_PS))
    corners = [(change - PACE_PS + PACE_PS * k, k % 2) for k in range(count + 2)]
    points = " ".join(f"{time:g}p {level}m" for time, level in
                      [(0.0, 0)] + corners + [(REF_PERIOD_PS, 0)])
    return f"vcode_pace code_pace 0 pwl({points} r=0)\nrcode_pace code_pace 0 1k"


def replay_end_ps(replayed):
    """When a settling run's replay of replayed cycles releases trim (gc_settle.sv)."""
    return 100.0 + 2.0 * replayed


def settle_deck(env, image, cycles, fb_ramp_ps, step_ps, options=SETTLE_OPTIONS, replayed=0):
    vdd = env["vdd"]
    stop = SETTLE_REF_START_PS + (cycles + 0.6) * REF_PERIOD_PS
    return f"""gc_mdll settling run with the behavioural ring
{spice.header(decoupled=True)}
vsupply vdd 0 {vdd}
clck lck 0 {{0.5f*cspread}}
{bridges(vdd)}
* The reference keeps the bridge's straight ramp here, because its corners are breakpoints that
* stop the long time step at each edge; the rounded source stalled at the first edge at 20 ps.
.model ref_ramp dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} t_rise={REF_RAMP_PS}p t_fall={REF_RAMP_PS}p)
.model fb_ramp dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} t_rise={fb_ramp_ps:.4g}p t_fall={fb_ramp_ps:.4g}p)

* logic with the behavioural ring, divider and aperture detector
ain [bb_early] [bb_d] to_logic
abb bb_d sample_d null null bb_q null sample_flop
.model sample_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
alogic [bb_q] [ref_d fb_d fb_div_d sample_d done_d {names("trim", TRIM_BITS, True, "_d")}] settle_model
.model settle_model d_cosim(simulation="ivlng" sim_args=["{image}"] delay={COSIM_DELAY_PS}p irreversible=1)
aref [ref_d] [ref_src] ref_ramp
rref ref_src ref {{200*rspread}}
afb [fb_d] [fb] fb_ramp
aring [fb_div_d done_d {names("trim", TRIM_BITS, True, "_d")}] [fb_div done {names("trim", TRIM_BITS, True, "_src")}] to_levels
{trim_drivers()}

* transistor reference path and bang-bang detector
xrefbuf ref ref_inj ref_pd lck vdd 0 gc_refbuf
xdly ref_pd ref_dly {names("trim", TRIM_BITS)} vdd 0 gc_dly
xbbpd ref_dly fb_div bb_early vdd 0 gc_bbpd
{ring_side_loads()}
* Start the detector's latch in a known state; from the balanced operating point it stalls
* the first time step.
.ic v(xbbpd.x)={vdd} v(xbbpd.y)={vdd} v(xbbpd.q)={vdd}
.option method=trap itl1=1000 rshunt=1e12 {options}
{pace_source(replay_end_ps(replayed) + PACE_AFTER_PS)}
{code_pace_source()}
.control
set wr_singlescale
* Stop once the window after trim settles is complete.
stop when v(done) > {vdd / 2:.4g}
tran 1p {stop:.0f}p 0 {step_ps}p
wrdata settle_waves.txt {" ".join(f"v({s})" for s in SETTLE_SIGNALS)}
.endc
.end
"""


def trim_drivers():
    return "\n".join(spice.code_driver(f"trim{k}", f"trim{k}_src") for k in range(TRIM_BITS))


def gate_loads(lines, node):
    """Copies of a subcircuit's devices whose gate is node, each with its drain on a node of its own.

    They load node as the block's own gates would where the block itself is not simulated.
    """
    loads = []
    for line in lines:
        parts = line.split(" $")[0].split()
        if len(parts) < 6 or parts[0][:1] not in "Nn" or parts[2] != node:
            continue
        model = parts[5]
        if model.startswith("pmos"):
            rail = "vdd"
        elif model.startswith("nmos"):
            rail = "0"
        else:
            raise spice.SimulationError(f"device {parts[0]} has the unknown model {model}")
        sizes = " ".join(parts[6:])
        loads.append(f"{parts[0]}_load {parts[0]}_load {node} {rail} {rail} {model} {sizes}")
    if not loads:
        raise spice.SimulationError(f"no device has its gate on {node}")
    return "\n".join(loads)


def ring_side_loads():
    """Loads that the ring's side puts on the reference path where the ring is behavioural."""
    lines = spice.subcircuit("gc_dco")
    return f"""* gc_dco's gates on ref_inj, and the inter-block wires of gc_mdll
{gate_loads(lines, "ref_inj")}
cw_ref_inj ref_inj 0 {{4*cwire*cspread}}
cw_fb fb 0 {{4*cwire*cspread}}
cw_ref_pd ref_pd 0 {{4*cwire*cspread}}
cw_ref_dly ref_dly 0 {{4*cwire*cspread}}
cw_fb_div fb_div 0 {{4*cwire*cspread}}
cw_lck lck 0 {{4*cwire*cspread}}
cw_bb bb_early 0 {{4*cwire*cspread}}
cw_apd apd_early 0 {{4*cwire*cspread}}
"""


def settle_segment(env, name, presets, fit, start, cycles, replay, start_error, step):
    """One settling run that first replays the decisions of the runs before it."""
    parameters = {
        "N": N, "BAND_PRESET": presets["band"], "FINE_PRESET": start["fine"],
        "TRIM_PRESET": start["trim"], "REF_PERIOD_PS": REF_PERIOD_PS,
        "REF_START_PS": SETTLE_REF_START_PS,
        "PERIOD_PS": presets["period_ps"], "FINE_REF": presets["fine"],
        "SLOPE_PS": presets["slope_ps"], "REFINJ_DELAY_PS": fit["refinj_delay_ps"],
        "FB_RAMP_PS": fit["fb_ramp_ps"],
        "DIV_DELAY_PS": fit["div_delay_ps"] - fit["bbpd_shift_ps"] - fit["ref_path_shift_ps"],
        "APD_FLIP_PS": fit["apd_flip_ps"],
        "START_ERROR_PS": start_error, "WINDOW_CYCLES": WINDOW_CYCLES,
        "REPLAY_CYCLES": len(replay), "JITTER_PS": SETTLE_JITTER_PS, "SEED": SETTLE_SEED,
        "SAMPLE_LEAD_PS": SETTLE_SAMPLE_LEAD_PS,
    }
    folder = spice.workdir() / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "replay.txt").write_text("".join(f"{bb}{apd}\n" for bb, apd in replay))
    image = compile_logic(f"{name}/settle", "gc_settle", SETTLE_SOURCES, parameters)
    deck = settle_deck(env, Path(image).name, cycles, fit["fb_ramp_ps"], step,
                       replayed=len(replay))
    try:
        spice.run(f"{name}/settle", deck, tolerate=TIME_REVERSAL)
        stalled = False
    except spice.SimulationError:
        if "Timestep too small" not in (folder / "settle.log").read_text(errors="replace"):
            raise
        stalled = True
    log = read_log(folder / "loop_logic.log", allow_empty=stalled)
    real = log["time_ps"] >= 1000.0
    log = {key: value[real] for key, value in log.items()}
    # A run that stalls before the ring's first Nth edge leaves its log empty
    ring = np.loadtxt(folder / "ring_edges.log", ndmin=2).reshape(-1, 3)
    # ngspice writes the waves up to the stall after an aborted run, so every run is checked
    wave = waves(folder / "settle_waves.txt", name, SETTLE_SIGNALS, step, 2 if stalled else 10)
    return stalled, log, ring, wave


def ring_errors(ring, fit):
    """e_k of each logged Nth edge: its time less that of the injection it meets, in ps."""
    injections = SETTLE_REF_START_PS + fit["refinj_delay_ps"] + REF_PERIOD_PS * np.arange(ring.shape[0])
    return ring[:, 1] - injections


def settle_run(env, name, presets, fit, start, cycles):
    """Settle from start codes; a run that stalls is continued by a new one.

    A continuation replays the decisions taken so far into the logic, and starts the ring with
    the error of the last whole cycle, so the loop picks up where the stalled run stopped. The
    largest time step steps down at each stall, through SETTLE_STEPS_PS up to SETTLE_TRIES times;
    where rounding differs between machines, a stall may fall elsewhere, so the count leaves
    room. A continuation that makes no new cycle before it stalls is repeated with its ring's
    start moved by SETTLE_NUDGE_PS, a small phase step that the loop takes out as it takes out
    any other. Every run's fb edges are checked against its ring's log, stalled runs too, so that a
    time reversal of the co-simulation is shown to have lost no edge. Returns the logic rows and
    e_k of every cycle.
    """
    replay, logs, rings = [], [], []
    start_error = START_ERROR_PS
    for part, step in enumerate(SETTLE_STEPS_PS * SETTLE_TRIES):
        stalled, log, ring, wave = settle_segment(env, f"{name}/part{part}", presets, fit, start,
                                                  cycles - len(replay), replay, start_error, step)
        check_ring_edges(env, ring, wave, fit)
        errors = ring_errors(ring, fit)
        if not stalled:
            logs.append(log)
            rings.append(errors[:log["time_ps"].size])
            joined = {key: np.concatenate([part_log[key] for part_log in logs]) for key in LOG_COLUMNS}
            return joined, np.concatenate(rings)
        # Keep the whole cycles before the stall; the next run repeats the last of them as the
        # free ring's cycle that meets its first injection.
        keep = min(log["time_ps"].size, errors.size) - 2
        if keep > 0:
            logs.append({key: value[:keep - 1] for key, value in log.items()})
            rings.append(errors[:keep - 1])
            replay += [(int(b), int(a)) for b, a in
                       zip(log["bb_early"][:keep - 1], log["apd_early"][:keep - 1])]
            start_error = errors[keep - 1]
        else:
            start_error += SETTLE_NUDGE_PS
        spice.progress(f"{name}: run {part} stalled at a {step} ps largest step; "
                       f"continuing from cycle {len(replay)}, ring start {start_error:+.3f} ps")
        if len(replay) >= cycles:
            raise spice.SimulationError(f"{name}: the last run stalled at cycle {len(replay)}")
    raise spice.SimulationError(f"{name}: every continuation stalled")


BALANCE_STEPS = 12
BALANCE_REF_START_PS = 500.0
# gc_div's nodes from the fb input buffer to fb_div, whose devices the balance deck copies
DIV_STAGE_NODES = ("fb_n", "fb_p", "fb_nn", "fb_div_latch", "fb_div_latch_s", "fb_div_pre",
                   "fb_div_pre_s", "fb_div_n", "fb_div_n_s", "fb_div", "fb_div_s")
DIV_STAGE_PINS = ("fb", "fb_div", "apw", "hold_n", "vdd", "vss")
FB_RAMP_PS = 20.0


def div_output_stage(lines):
    """gc_div's fb buffer, fb_div flop and output gate as a subcircuit of their own.

    Every device with its drain or source on one of DIV_STAGE_NODES is copied as it stands, with
    the block's wires on those nodes; the block's other gates on them are copied as loads. apw
    and hold_n become pins, so that the window can be held open and the clear held off.
    """
    opened = lines and re.match(r"\.subckt\s+gc_div\b", lines[0], re.I)
    if not opened:
        raise spice.SimulationError("lines do not hold gc_div")
    kept, others, wires = [], [], []
    for line in lines[1:-1]:
        parts = line.split(" $")[0].split()
        if len(parts) >= 6 and parts[0][:1] in "Nn":
            if parts[1] in DIV_STAGE_NODES or parts[3] in DIV_STAGE_NODES:
                kept.append(" ".join(parts))
            else:
                others.append(line)
        elif len(parts) >= 4 and parts[0][:1] in "Cc" and parts[1] in DIV_STAGE_NODES:
            wires.append(" ".join(parts))
    nodes = {node for line in kept for node in line.split()[1:5]}
    drains = {line.split()[1] for line in kept}
    missing = [node for node in DIV_STAGE_NODES if node not in drains]
    if missing:
        raise spice.SimulationError("gc_div drives none of " + ", ".join(missing))
    outside = nodes - set(DIV_STAGE_NODES) - set(DIV_STAGE_PINS)
    if outside:
        raise spice.SimulationError("gc_div's output stage depends on " + ", ".join(sorted(outside)))
    loads = []
    for node in DIV_STAGE_NODES:
        if any(line.split()[2] == node for line in others if len(line.split()) >= 6):
            loads.append(gate_loads(others, node))
    body = "\n".join(kept + loads + wires)
    return f".subckt gc_div_out {' '.join(DIV_STAGE_PINS)}\n{body}\n.ends gc_div_out\n"


def balance_deck(env, trim, offset_ps):
    """Reference path and bang-bang detector, with gc_div's own output stage launching fb_div.

    gc_div's fb input rises offset_ps after the nominal edge, with the window open, so that
    fb_div reaches the detector with the block's own edge and drive.
    """
    vdd = env["vdd"]
    ref_start = BALANCE_REF_START_PS
    fb_start = ref_start + offset_ps
    return f"""gc_bbpd balance at trim {trim}, fb offset {offset_ps:.4f} ps
{spice.header(decoupled=True)}
vsupply vdd 0 {vdd}
{reference(ref_start, vdd)}
vfb fb 0 pwl(0 0 {fb_start:.4f}p 0 {fb_start + FB_RAMP_PS:.4f}p {vdd})
{spice.code_sources("trim", trim, TRIM_BITS, vdd)}
xrefbuf ref ref_inj ref_pd lck vdd 0 gc_refbuf
xdly ref_pd ref_dly {names("trim", TRIM_BITS)} vdd 0 gc_dly
xbbpd ref_dly fb_div bb_early vdd 0 gc_bbpd
{div_output_stage(spice.subcircuit("gc_div"))}
xdivout fb fb_div vdd vdd vdd 0 gc_div_out
{ring_side_loads()}
clck lck 0 {{0.5f*cspread}}
* fb_div_n starts high, as the flop leaves it after the N - 1 cycles before the window
.ic v(xbbpd.x)={vdd} v(xbbpd.y)={vdd} v(xbbpd.q)={vdd} v(xdivout.fb_div_n)={vdd}
.option method=trap itl1=1000 rshunt=1e12
.tran 1p 1.2n 0 1p
.meas tran t_inj when v(ref_inj)={vdd / 2:.4g} rise=1
.meas tran t_fb_div when v(fb_div)={vdd / 2:.4g} rise=1
.meas tran t_dly when v(ref_dly)={vdd / 2:.4g} rise=1
.meas tran early find v(bb_early) at=1.15n
.end
"""


def bbpd_flip(env, trim=256):
    """Time from ref_inj to fb_div at which the bang-bang detector flips, at one trim code.

    A bisection on the arrival of gc_div's fb input, BALANCE_STEPS runs; the flip is the mean of
    the fb_div crossings that bracket it.
    """
    low, high = -100.0, 150.0
    crossings = {}
    for step in range(BALANCE_STEPS):
        middle = (low + high) / 2
        values = spice.run(f"balance/step{step}", balance_deck(env, trim, middle))
        early, t_inj, t_fb_div = spice.need(values, "early", "t_inj", "t_fb_div")
        crossings[middle] = (t_fb_div - t_inj) * 1e12
        if early > env["vdd"] / 2:
            low = middle
        else:
            high = middle
    if low not in crossings or high not in crossings:
        raise spice.SimulationError("balance: the detector did not flip within the search range")
    flip = (crossings[low] + crossings[high]) / 2
    spice.progress(f"presets: the bang-bang detector flips with fb_div {flip:.3f} ps after "
                   f"ref_inj at trim {trim}")
    return flip


def trim_code(fit, flip, trim=256):
    """Trim code at which the bang-bang detector balances with the ring edge on time.

    The delay line's slope and the divider's delay move the flip found at one trim code to the
    code that balances with zero error at the mux.
    """
    return int(round(trim + (fit["div_delay_ps"] - flip) / fit["dly_slope_ps"]))


def settle_injection_delay(env, presets, fit, trim):
    """Reference edge to ref_inj crossing, and ref_inj to ref_dly, in the settling run's circuit.

    The behavioural ring must inject where the transistor ref_inj crosses mid-swing; two
    cycles measure it. Analog times lag the model's by the co-simulation's output delay.
    """
    start = {"fine": presets["fine"], "trim": trim}
    for step in SETTLE_CAL_STEPS_PS:
        stalled, _, _, wave = settle_segment(env, "settle_cal", presets, fit, start, 2, [],
                                             START_ERROR_PS, step)
        if not stalled:
            break
        spice.progress(f"settle_cal: stalled at a {step} ps largest step")
    else:
        raise spice.SimulationError("settle_cal: the time step stalled at every step")
    second = (SETTLE_REF_START_PS + REF_PERIOD_PS) * 1e-12
    ref_inj = rising(wave, "ref_inj", env["vdd"])
    edge = ref_inj[(ref_inj > second - 0.5e-9) & (ref_inj < second + 0.5e-9)]
    if edge.size != 1:
        raise spice.SimulationError("settle_cal: no single ref_inj edge after the second reference edge")
    delay = (edge[0] - second) * 1e12 - COSIM_DELAY_PS
    ref_dly = rising(wave, "ref_dly", env["vdd"])
    ref_dly = ref_dly[ref_dly > edge[0]]
    if ref_dly.size < 1:
        raise spice.SimulationError("settle_cal: no ref_dly edge after the second ref_inj edge")
    path = (ref_dly[0] - edge[0]) * 1e12
    spice.progress(f"settle: ref_inj crosses {delay:.3f} ps after the reference edge, and "
                   f"ref_dly {path:.3f} ps after ref_inj at trim {trim}")
    return delay, path


def check_ring_edges(env, ring, wave, fit):
    """Every Nth edge that the behavioural ring logged must reach fb on time.

    Edges in the last ramp's time of a stalled run are left out on both sides, logged or seen,
    because the run may stop anywhere in an edge's ramp.
    """
    cutoff = wave["t"][-1] - fit["fb_ramp_ps"] * 1e-12
    fb = rising(wave, "fb", env["vdd"])
    fb = fb[fb < cutoff]
    expected = (ring[:, 1] + COSIM_DELAY_PS) * 1e-12
    expected = expected[expected < cutoff]
    if fb.size != expected.size:
        raise spice.SimulationError(f"settle: fb has {fb.size} Nth edges, the ring logged {expected.size}")
    if fb.size == 0:
        return
    worst = float(np.max(np.abs(fb - expected))) * 1e12
    if worst > 0.05:
        raise spice.SimulationError(f"settle: fb edges stray {worst:.3f} ps from the ring's log")


def moved_toward(trims, start, settled):
    """1 when trim moved from its start toward its settled value, as the plan's lock requires.

    Trim must end at least one code from where it started, and its first step must point
    toward where it settled; a reversed realignment sign steps away first.
    """
    trims = np.asarray(trims, dtype=float).ravel()
    if trims.size == 0 or not np.all(np.isfinite(trims)) or not np.isfinite(settled):
        raise spice.SimulationError("trim codes are missing or not finite")
    if abs(settled - start) < 1.0:
        return 0
    steps = trims[trims != start]
    if steps.size == 0:
        return 0
    return int(np.sign(steps[0] - start) == np.sign(settled - start))


def judge_settle(log, errors_all, preset_trim, start_trim):
    """Lock of the settling run: the window of 16 cycles after trim settles.

    Trim is settled as the sequencer defines it: the sequencer leaves TRIM in the first cycle
    that gc_trim reports two reversals and the accumulator within L/2 for 4L cycles. Trim goes
    on tracking at L = 16 after that, so gc_trim's own flag may drop again in the window as the
    accumulator passes L/2 between two neighbouring codes; the window counts those cycles.
    """
    settled = np.flatnonzero(log["settled"] > 0.5)
    result = {"settle_locked": 0, "settle_cycle": float("nan")}
    if settled.size == 0 or settled[0] + WINDOW_CYCLES > log["settled"].size:
        spice.progress("settle: trim did not settle with a whole window left in the run; the "
                       "transistor runs start from the codes of its last 16 cycles")
        result["trim_settled"] = float(log["trim"][-WINDOW_CYCLES:].mean())
        result["fine_settled"] = float(log["fine"][-WINDOW_CYCLES:].mean())
        return result
    first = settled[0]
    window = slice(first, first + WINDOW_CYCLES)

    # Ring row k holds the Nth edge that the decisions of logic row k judge
    errors = errors_all[window]
    trim_mean = float(log["trim"][window].mean())
    toward = moved_toward(log["trim"][:first + 1], start_trim, trim_mean)
    counts = np.full(errors.size, N)
    left_trim = np.maximum.accumulate(log["settled"] > 0.5)
    core = measure.locked(counts, errors, TARGET_PERIOD_PS, log["fine"][window],
                          left_trim[window], N)
    flagged = int(np.count_nonzero(log["settled"][window] > 0.5))
    result.update({
        "settle_locked": int(core and toward),
        "settle_cycle": float(first),
        "trim_settled": trim_mean,
        "fine_settled": float(log["fine"][window].mean()),
        "e_k_window_ps": float(np.max(np.abs(errors))),
        "trim_toward": int(toward),
    })
    spice.progress(f"settle: settled at cycle {first}, trim {trim_mean:.2f} "
                   f"(preset {preset_trim}, start {start_trim}), "
                   f"fine {result['fine_settled']:.2f}, worst e_k {result['e_k_window_ps']:.3f} ps, "
                   f"window lock {int(core)}, moved toward its settled value {int(toward)}, "
                   f"gc_trim's flag high in {flagged} of {WINDOW_CYCLES} cycles")
    return result


# ---- transistor runs: every block as transistors with the logic co-simulated

TRANSISTOR_SIGNALS = ("ref_inj", "fb", "out", "fb_div", "isupply", "apw", "ref_dly", "cmp_ref",
                      "cmp_fb")


REF_EDGE_PS = 25.0
WARM_SIGNALS = TRANSISTOR_SIGNALS + ("selb",)


def reference(start_ps, vdd, first_fall=False):
    """The reference behind its 200 ohm, with rounded edges that cross mid-swing where a straight
    REF_RAMP_PS ramp from start_ps would.

    vref stays at 0 V under the clock, so that a bench can put a waveform of its own there. With
    first_fall set, the reference is high from the start and falls at REF_FIRST_FALL_PS instead.
    """
    first = start_ps + REF_RAMP_PS / 2
    if first_fall:
        if not start_ps - REF_PERIOD_PS / 4 > REF_FIRST_FALL_PS + 4 * REF_EDGE_PS:
            raise spice.SimulationError(f"reference start {start_ps:.1f} ps leaves no room for "
                                        f"its first fall at {REF_FIRST_FALL_PS:.0f} ps")
        tau = REF_EDGE_PS / (2 * np.arctanh(0.8))
        held = (f"bref_hold ref_src 0 v={vdd / 2:.6g}*(1-tanh((time-"
                f"{REF_FIRST_FALL_PS * 1e-12:.6e})/{tau * 1e-12:.6e}))")
        return (f"{held}\n"
                f"{spice.smooth_clock('ref', 'ref_edge', 'ref_src', first, REF_PERIOD_PS, REF_EDGE_PS, vdd)}\n"
                f"rref ref_edge ref {{200*rspread}}")
    return (f"vref ref_src 0 0\n"
            f"{spice.smooth_clock('ref', 'ref_edge', 'ref_src', first, REF_PERIOD_PS, REF_EDGE_PS, vdd)}\n"
            f"rref ref_edge ref {{200*rspread}}")


def transistor_deck(env, image, ref_start_ps, stop_ps, step_ps=TRANSISTOR_STEP_PS,
                    first_fall=False, warm=False):
    """The top level with the logic co-simulated.

    The co-simulation holds every code at 0 through the operating point, where the top level
    does not converge, so the run starts from the latches' initial conditions (uic) instead.
    With warm set, the supply ramps up from 0 with no initial condition instead, the logic
    leaves reset at WARM_RESET_PS, and selb is probed too (warm_run).
    """
    vdd = env["vdd"]
    d = "_d"
    codes = (f"{names('fine', FINE_BITS, True, d)} {names('trim', TRIM_BITS, True, d)} "
             f"{names('band', BAND_BITS, True, d)} {names('n', N_BITS, True, d)} inj_en_d settled_d")
    levels = codes.replace("_d", "_src")
    driven = [name[:-2] for name in codes.split() if name != "settled_d"]
    drivers = "\n".join(spice.code_driver(name, f"{name}_src") for name in driven)
    # The waves' fb_div is gc_mdll's fb_div_pd, the edge that the bang-bang detector samples
    probes = ("v(xmdll.ref_inj) v(xmdll.fb) v(out) v(xmdll.fb_div_pd) i(vsupply) v(xmdll.apw) "
              "v(xmdll.ref_dly) v(xmdll.cmp_ref) v(xmdll.cmp_fb)")
    if warm:
        probes += " v(xmdll.selb)"
        supply = f"vsupply vdd 0 pwl(0 0 {WARM_RAMP_PS:g}p {vdd})"
        release = WARM_RESET_PS
        start = ".option method=trap itl1=1000 rshunt=1e12"
    else:
        supply = f"vsupply vdd 0 {vdd}"
        release = 500.0
        start = latch_start(vdd)
    return f"""gc_mdll on transistors with the logic
{spice.header(decoupled=True)}
.include {MDLL}
{supply}
vrst rst 0 pwl(0 {vdd} {release:g}p {vdd} {release + 20:g}p 0)
{reference(ref_start_ps, vdd, first_fall)}
{bridges(vdd)}
ain [lck bb_early apd_early rst fb_div] [lck_d bb_d apd_d rst_d fb_div_d] to_logic
alogic [lck_d bb_d apd_d rst_d fb_div_d] [{codes}] logic_model
.model logic_model d_cosim(simulation="ivlng" sim_args=["{image}"] delay={COSIM_DELAY_PS}p irreversible=1)
acodes [{codes}] [{levels}] to_levels
{drivers}
{top_instance()}
{start}
.option reltol={TRANSISTOR_RELTOL:g}
.control
set wr_singlescale
tran 1p {stop_ps:.0f}p 0 {step_ps:g}p uic
wrdata waves.txt {probes}
.endc
.end
"""


def top_run(env, name, presets, codes, ref_start_ps, stop_ps, step_ps=TRANSISTOR_STEP_PS,
            first_fall=False, warm=False):
    """One transistor run of the top level from given codes; returns the log, waves and seconds."""
    parameters = {"N": N, "BAND_PRESET": presets["band"], "FINE_PRESET": codes["fine"],
                  "TRIM_PRESET": codes["trim"]}
    folder = spice.workdir() / name
    folder.mkdir(exist_ok=True)
    image = compile_logic(f"{name}/loop_logic", "loop_logic", LOGIC_SOURCES, parameters)
    deck = transistor_deck(env, Path(image).name, ref_start_ps, stop_ps, step_ps, first_fall,
                           warm)
    started = time.time()
    spice.run(f"{name}/loop", deck)
    seconds = time.time() - started
    signals = WARM_SIGNALS if warm else TRANSISTOR_SIGNALS
    wave = waves(folder / "waves.txt", name, signals, step_ps)
    return read_log(folder / "loop_logic.log"), wave, seconds


def free_ring(env, name, presets, codes, stop_ps=RING_STOP_PS, settle_ps=RING_SETTLE_PS,
              step_ps=TRANSISTOR_STEP_PS, warm=False):
    """The free ring's first Nth edge after settle_ps, from a run with the reference held off.

    Returns the edge's time in ps, its count of fb rises from the start and the fine code, and
    the run's waves.
    """
    vdd = env["vdd"]
    _, free, _ = top_run(env, f"{name}_free", presets, codes, 1e6, stop_ps, step_ps, warm=warm)
    fb = rising(free, "fb", vdd)
    fb_div = rising(free, "fb_div", vdd)
    after = fb_div[fb_div > settle_ps * 1e-12]
    if after.size < 1:
        raise spice.SimulationError(f"{name}: the free ring gave no divider edge after "
                                    f"{settle_ps:.0f} ps")
    index = int(np.searchsorted(fb, after[0])) - 1
    if index < 1:
        raise spice.SimulationError(f"{name}: no fb edge before the divider edge")
    return {"nth_ps": fb[index] * 1e12, "rises": index, "fine": codes["fine"]}, free


def predicted_nth(free, fine, slope_ps):
    """The free ring's Nth edge at another fine code: every period before it moves by the slope."""
    if not slope_ps > 0 or free["rises"] < 1:
        raise spice.SimulationError("free ring: no slope or no edge count to move the edge by")
    return free["nth_ps"] + free["rises"] * slope_ps * (fine - free["fine"])


def reference_start(nth_ps, error_ps, refinj_ps):
    """Start of the reference whose first edge, injected, meets the free ring's Nth edge error_ps
    late."""
    start = nth_ps + error_ps - refinj_ps
    if not np.isfinite(start) or start < 0:
        raise spice.SimulationError(f"reference start {start:.1f} ps lies before the run")
    return start


def aligned_run(env, name, presets, fit, codes, cycles, free, step_ps=TRANSISTOR_STEP_PS):
    """Transistor run started in lock: its first injection meets a ring edge of the free run.

    The free run (the reference held off) gives the time of the ring's first Nth edge after
    RING_SETTLE_PS at its own fine code; at other fine codes the edge moves by the fine slope in
    every ring period before it, and trim does not move the ring. The reference's first edge,
    which the logic injects, then meets the ring TRANSISTOR_START_ERROR_PS after that edge's
    place. Returns the log, the waves, the seconds taken and the reference's start in ps.
    """
    nth = predicted_nth(free, codes["fine"], presets["slope_ps"])
    start = reference_start(nth, TRANSISTOR_START_ERROR_PS, fit["refinj_delay_ps"])
    spice.progress(f"{name}: free ring's Nth edge at {nth:.2f} ps, "
                   f"reference starts at {start:.2f} ps")
    stop = start + (cycles + 0.6) * REF_PERIOD_PS
    log, wave, seconds = top_run(env, name, presets, codes, start, stop, step_ps, first_fall=True)
    spice.progress(f"{name}: {cycles} reference cycles on transistors took {seconds:.0f} s")
    return log, wave, seconds, start


def reference_edges(wave, vdd, start_ps, skipped):
    """ref_inj rising edges of the reference, after the first skipped cycles.

    A run from initial conditions crosses mid-supply on ref_inj as the supply comes up; only
    edges after the reference source starts are its own.
    """
    ref = rising(wave, "ref_inj", vdd)
    ref = ref[ref > start_ps * 1e-12]
    if ref.size < skipped + 3:
        raise spice.SimulationError(f"transistor run: {ref.size} reference edges, "
                                    f"fewer than {skipped + 3}")
    return ref[skipped:]


# ---- the ring with injection on

FIT_CYCLES = 7
FIT_AVERAGED = 4
FIT_SPREAD_PS = 10.0


def mean_code(log, column, preset, start_ps, stop_ps):
    """Time average of a code over [start_ps, stop_ps); each log row holds the code from its edge on."""
    times = log["time_ps"]
    grid = np.arange(start_ps, stop_ps, 1.0)
    index = np.searchsorted(times, grid, side="right") - 1
    values = np.where(index >= 0, log[column][np.clip(index, 0, None)], preset)
    return float(values.mean())


def code_at(log, column, preset, time_ps):
    """The code that the logic drove at time_ps; each log row holds its code from its time on."""
    index = int(np.searchsorted(log["time_ps"], time_ps, side="right")) - 1
    return float(log[column][index]) if index >= 0 else float(preset)


def injection_fit(env, presets, fit, codes):
    """The ring and divider with injection on, from a short transistor run at the presets.

    The behavioural ring's timing comes from runs with injection off; with it on, the
    transistor ring's Nth edge, the divider's delay and the detector window land elsewhere
    (doc/notes/loop-fit-injection.rst). In an MDLL the ring restarts at each injection, so e_k
    of each cycle is N periods less the reference period. The ring keeps part of its state
    across an injection (its falling edge), so e_k rings down over a few cycles; the mean of
    the last FIT_AVERAGED, at the time-averaged fine code of those cycles, gives the period that
    the behavioural ring must run at that code. The same cycles give fb to fb_div, and apw's
    lead on the Nth fb edge and its fall after it. Returns the fine code for 4 GHz and the
    behavioural period there, and sets those delays and the trim code of the last cycle in fit.

    The run stays at the presets: the ring keeps part of its state across an injection, so e_k
    of a run far from 4 GHz is not the period's error alone, and a fit from there missed the
    4 GHz code by about 7 codes (doc/notes/loop-bench-time.rst).
    """
    vdd = env["vdd"]
    log, wave, _, start = aligned_run(env, "injection_fit", presets, fit, codes, FIT_CYCLES,
                                      fit["free_ring"])
    ref = reference_edges(wave, vdd, start, SKIPPED_CYCLES)
    fb = rising(wave, "fb", vdd)
    errors = measure.e_k(fb, ref)
    spice.progress("injection_fit: e_k " + " ".join(f"{e:.3f}" for e in errors) + " ps")
    fit.update(window_delays(wave, vdd, ref[-FIT_AVERAGED:] + errors[-FIT_AVERAGED:] * 1e-12))
    fit.update(detector_flips(env, wave, ref[-2], errors[-2], fit))

    # ref_inj to ref_dly over the averaged cycles that ran at the last cycle's trim code
    ref_dly = rising(wave, "ref_dly", vdd)
    trims = [code_at(log, "trim", codes["trim"], edge * 1e12) for edge in ref[-FIT_AVERAGED:]]
    fit["fit_trim"] = int(trims[-1])
    fit["refdly_transistor_ps"] = float(np.median(
        [(ref_dly[ref_dly > edge][0] - edge) * 1e12
         for edge, trim in zip(ref[-FIT_AVERAGED:], trims) if trim == trims[-1]]))
    errors = errors[-FIT_AVERAGED:]
    ref_ps = ref[-FIT_AVERAGED - 1:] * 1e12
    fine = mean_code(log, "fine", codes["fine"], ref_ps[0], ref_ps[-1])
    code, period = injection_period(errors, fine, presets["slope_ps"])
    if not 0 < fit["apw_lead_ps"] < period - 20.0:
        raise spice.SimulationError(f"injection_fit: apw leads the Nth edge by "
                                    f"{fit['apw_lead_ps']:.1f} ps, outside one ring period")
    spice.progress(f"injection_fit: e_k {np.mean(errors):.3f} ps (spread {np.ptp(errors):.3f}) "
                   f"over the last {FIT_AVERAGED} cycles at mean fine {fine:.3f}; 4 GHz at fine "
                   f"{code}, where the ring runs {period:.4f} ps with injection on; "
                   f"div_delay_ps {fit['div_delay_ps']:.3f}, apw_lead_ps {fit['apw_lead_ps']:.3f}, "
                   f"apw_lag_ps {fit['apw_lag_ps']:.3f}, fb_ramp_ps {fit['fb_ramp_ps']:.3f}")
    return code, period


def window_delays(wave, vdd, nth):
    """Median fb to fb_div delay, apw lead, apw fall after and 0 to 100 % ramp (20 to 80 % over
    0.6) of the given Nth fb edges, in ps."""
    fb_div = rising(wave, "fb_div", vdd)
    apw_rise = rising(wave, "apw", vdd)
    apw_fall = measure.crossings(wave["t"], wave["apw"], vdd / 2, "fall")
    low = measure.crossings(wave["t"], wave["fb"], 0.2 * vdd, "rise")
    high = measure.crossings(wave["t"], wave["fb"], 0.8 * vdd, "rise")
    delays = {"div_delay_ps": [], "apw_lead_ps": [], "apw_lag_ps": [], "fb_ramp_ps": []}
    for edge in nth:
        below, above = low[low < edge], high[high > edge]
        if not (below.size and above.size):
            raise spice.SimulationError("injection_fit: an Nth fb edge has no 20 or 80 % crossing")
        delays["fb_ramp_ps"].append((above[0] - below[-1]) / 0.6)
        after_div = fb_div[fb_div > edge]
        before_apw = apw_rise[apw_rise < edge]
        after_apw = apw_fall[apw_fall > edge]
        if not (after_div.size and before_apw.size and after_apw.size):
            raise spice.SimulationError("injection_fit: fb_div or apw is missing about an Nth edge")
        delays["div_delay_ps"].append(after_div[0] - edge)
        delays["apw_lead_ps"].append(edge - before_apw[-1])
        delays["apw_lag_ps"].append(after_apw[0] - edge)
    return {key: float(np.median(values)) * 1e12 for key, values in delays.items()}


# ---- the detectors' decisions on the transistor edges and on the settling run's edges

REPLAY_BEFORE_PS = 600.0
REPLAY_AFTER_PS = 600.0
REPLAY_SPAN_PS = 8.0
# Nine halvings of +-8 ps leave 0.03 ps, a sixteenth of loop_apd_flip's limit
REPLAY_STEPS = 9
BRIDGE_RAMP_PS = 20.0


def pwl(times_s, values):
    return "pwl(" + " ".join(f"{a:.5e} {b:.5g}" for a, b in zip(times_s, values)) + ")"


def pulse_pwl(rise_s, fall_s, ramp_ps, vdd):
    """A pulse from 0 whose straight edges cross vdd/2 at rise_s and fall_s."""
    ramp = ramp_ps * 1e-12
    return pwl([0.0, rise_s - ramp / 2, rise_s + ramp / 2, fall_s - ramp / 2, fall_s + ramp / 2],
               [0.0, 0.0, vdd, vdd, 0.0])


def replay_deck(env, detector, sources):
    """One detector driven by ideal sources that replay or model its input edges."""
    vdd = env["vdd"]
    if detector == "apd":
        cell = "xapd ref fb apw out vdd 0 gc_apd"
        start = f".ic v(xapd.hold)=0 v(xapd.hold_n)={vdd}"
    else:
        cell = "xbbpd ref fb out vdd 0 gc_bbpd"
        start = f".ic v(xbbpd.x)={vdd} v(xbbpd.y)={vdd} v(xbbpd.q)={vdd}"
    lines = [f"{detector} decision on replayed edges", spice.header().rstrip(),
             f"vsupply vdd 0 {vdd}"]
    lines += [f"v{name} {name} 0 {text}" for name, text in sources.items()]
    stop = (REPLAY_BEFORE_PS + REPLAY_AFTER_PS) * 1e-12
    lines += [cell,
              "Nlp out_load out vdd vdd pmos_lvt l=20n nfin=2",
              "Nln out_load out 0 0 nmos_lvt l=20n nfin=2",
              start,
              # A step near the flip can stall the latch's regeneration at the default trtol
              ".option method=trap reltol=1e-6 itl1=1000 trtol=1",
              f".tran 1p {stop:.4e} 0 1p",
              f".meas tran decision find v(out) at={stop - 0.1e-9:.4e}",
              ".end"]
    return "\n".join(lines) + "\n"


def replay_flip(env, name, detector, make_sources):
    """Shift in ps of the later input's edge at which the detector's decision flips.

    make_sources(shift_ps) returns the sources with that input moved later by shift_ps; the
    decision is high when the reference input leads (apd) or the divided edge leads (bbpd).
    REPLAY_STEPS bisections over +-REPLAY_SPAN_PS.
    """
    low, high = -REPLAY_SPAN_PS, REPLAY_SPAN_PS
    for step in range(REPLAY_STEPS):
        middle = (low + high) / 2
        values = spice.run(f"{name}/step{step}", replay_deck(env, detector, make_sources(middle)))
        high_decision = spice.need(values, "decision") > env["vdd"] / 2
        if (detector == "apd") == high_decision:
            high = middle
        else:
            low = middle
    if low == -REPLAY_SPAN_PS or high == REPLAY_SPAN_PS:
        raise spice.SimulationError(f"{name}: the {detector} did not flip within "
                                    f"+-{REPLAY_SPAN_PS} ps")
    return (low + high) / 2


def detector_flips(env, wave, ref_edge, e_k_ps, fit):
    """Where each detector flips on the transistor loop's own edges.

    One injection of the transistor run is replayed into each detector from ideal sources.
    gc_apd gets its own cmp_ref, cmp_fb and apw, with cmp_fb moved so that e_k would be the
    shift; the shift at which it flips is the e_k at which realignment rests (apd_flip_ps).
    gc_bbpd gets its own ref_dly and fb_div, and then the same with fb_div drawn as the settling
    run's bridge draws it (a straight ramp); the flip of the transistor edge less that of the
    bridge edge is the shift that the settling ring's divider delay takes up (bbpd_shift_ps).
    """
    vdd = env["vdd"]
    t = wave["t"]
    origin = ref_edge - REPLAY_BEFORE_PS * 1e-12
    span = (t > origin) & (t < ref_edge + REPLAY_AFTER_PS * 1e-12)
    times = t[span] - origin
    ref_dly = rising(wave, "ref_dly", vdd)
    fb_div = rising(wave, "fb_div", vdd)
    ref_dly = ref_dly[ref_dly > ref_edge][0] - origin
    fb_div = fb_div[fb_div > ref_edge + e_k_ps * 1e-12][0] - origin
    if wave["fb_div"][span][0] > vdd / 2 or wave["apw"][span][0] > vdd / 2:
        raise spice.SimulationError("replay: fb_div or apw is high before the injection")

    def apd_transistor(shift):
        return {"ref": pwl(times, wave["cmp_ref"][span]),
                "fb": pwl(times - e_k_ps * 1e-12 + shift * 1e-12, wave["cmp_fb"][span]),
                "apw": pwl(times, wave["apw"][span])}

    def bbpd_transistor(shift):
        return {"ref": pwl(times, wave["ref_dly"][span]),
                "fb": pwl(times - (fb_div - ref_dly) + shift * 1e-12, wave["fb_div"][span])}

    def bbpd_bridges(shift):
        mid = ref_dly + shift * 1e-12
        return {"ref": pwl(times, wave["ref_dly"][span]),
                "fb": pulse_pwl(mid, mid + (N // 2 - 0.15) * TARGET_PERIOD_PS * 1e-12,
                                BRIDGE_RAMP_PS, vdd)}

    jobs = {"apd_transistor": ("apd", apd_transistor),
            "bbpd_transistor": ("bbpd", bbpd_transistor), "bbpd_bridges": ("bbpd", bbpd_bridges)}
    with ThreadPoolExecutor(PRESET_WORKERS) as pool:
        flips = dict(zip(jobs, pool.map(lambda item: replay_flip(env, f"replay/{item[0]}", *item[1]),
                                        jobs.items())))
    result = {"apd_flip_ps": flips["apd_transistor"],
              "bbpd_shift_ps": flips["bbpd_transistor"] - flips["bbpd_bridges"]}
    spice.progress("replay: flips " + ", ".join(f"{k} {v:.3f} ps" for k, v in flips.items())
                   + f"; bbpd_shift_ps {result['bbpd_shift_ps']:.3f}")
    return result


def injection_period(errors_ps, fine, slope_ps):
    """Fine code for 4 GHz with injection on, and the ring's period there, from e_k at a fine code.

    Each e_k is N ring periods from an injection less the reference period, so their mean gives
    the period at the mean fine code; a higher code is slower by slope_ps a code. e_k that spread
    by more than FIT_SPREAD_PS mean that the injections do not restart the ring. A smaller
    spread is the ring's own drift: at ss and 100 C the switch nodes under gc_dco's capacitors
    still creep tens of nanoseconds after a start from initial conditions (the loop bench
    prints the spread).
    """
    errors = np.asarray(errors_ps, dtype=float).ravel()
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise spice.SimulationError("injection fit: fewer than two finite e_k")
    if not (np.isfinite(fine) and slope_ps > 0):
        raise spice.SimulationError("injection fit: fine code or slope is not usable")
    spread = float(np.ptp(errors))
    if spread > FIT_SPREAD_PS:
        raise spice.SimulationError(f"injection fit: e_k spreads {spread:.2f} ps, so the "
                                    "injections do not restart the ring")
    error = float(np.mean(errors))
    period = (REF_PERIOD_PS + error) / N
    code = int(round(fine - error / (N * slope_ps)))
    if not 0 <= code < 1 << FINE_BITS:
        raise spice.SimulationError(f"injection fit: fine code {code} for 4 GHz is out of range")
    return code, period + slope_ps * (code - fine)


def judge_locked_run(env, log, wave, start_ps):
    """Figures of the transistor run started in lock, over the cycles after the skipped ones."""
    vdd = env["vdd"]
    ref = reference_edges(wave, vdd, start_ps, SKIPPED_CYCLES)
    out_rise = rising(wave, "out", vdd)
    out_fall = measure.crossings(wave["t"], wave["out"], vdd / 2, "fall")
    counts, groups = measure.split_cycles(out_rise, ref, N)
    out_edges = np.concatenate(groups)
    result = {"counts_ok": int(np.all(np.asarray(counts) == N)), "judged_cycles": len(counts)}
    errors = measure.e_k(rising(wave, "fb", vdd), ref)
    result["e_k_worst_ps"] = float(np.max(np.abs(errors)))
    result["e_k_mean_ps"] = float(np.mean(errors))
    if result["counts_ok"]:
        result["period_error_ps"], _ = measure.period_error(out_edges, ref, N)
        result["ref_spur_dbc"] = measure.spur_dbc(out_edges, N, 1e12 / REF_PERIOD_PS)
    falls = out_fall[(out_fall > out_edges[0]) & (out_fall < out_edges[-1])]
    result["out_duty_pct"] = measure.duty_pct(out_edges, falls)
    span = (wave["t"] >= ref[0]) & (wave["t"] <= ref[-1])
    current = np.trapezoid(-wave["isupply"][span], wave["t"][span]) / (ref[-1] - ref[0])
    result["power_mw"] = current * vdd * 1e3
    # Trim settling is judged in the settling run; this run holds the ring's part of lock
    fine = log["fine"][log["time_ps"] * 1e-12 > ref[0]]
    result["locked"] = measure.ring_locked(counts, errors, TARGET_PERIOD_PS, fine, N)
    spice.progress("locked: e_k " + " ".join(f"{e:.3f}" for e in errors) + " ps")
    return result


def sign_dither_ps(slope_ps, dly_slope_ps):
    """e_k within which the detectors may call either way: one fine LSB over N ring periods and
    one trim LSB on the delay line."""
    if not (slope_ps > 0 and dly_slope_ps > 0):
        raise spice.SimulationError("signs: the fine or trim slope is not usable")
    return N * slope_ps + dly_slope_ps


def decisions_at(log, edges_ps, column):
    """The logic's decision on each reference edge: the row that lck logs after it."""
    times = np.asarray(log["time_ps"], dtype=float)
    out = []
    for edge in edges_ps:
        rows = np.flatnonzero((times > edge) & (times < edge + 0.75 * REF_PERIOD_PS))
        if rows.size != 1:
            raise spice.SimulationError(f"logic log: {rows.size} rows after the reference edge "
                                        f"at {edge:.0f} ps")
        out.append(int(log[column][rows[0]]))
    return np.array(out)


def passed_by_mux(ref_s, cmp_ref_falls_s):
    """True for each reference edge that the mux passed: cmp_ref falls within half a ring period
    after it. The logic sets inj_en only after its first cycles, and gc_apd decides nothing
    before."""
    ref = np.asarray(ref_s, dtype=float).ravel()
    falls = np.asarray(cmp_ref_falls_s, dtype=float).ravel()
    if ref.size == 0 or not np.all(np.isfinite(ref)):
        raise spice.SimulationError("mux: no usable reference edges")
    window = TARGET_PERIOD_PS / 2 * 1e-12
    return np.array([bool(np.any((falls > edge) & (falls < edge + window))) for edge in ref])


def judge_signs(errors_ps, bb, apd, centre_ps, dither_ps):
    """1 when both detectors call every e_k beyond the dither as it is, and the count judged.

    A ring edge later than the reference (e_k above the centre) must read apd_early 1 and
    bb_early 0, and an earlier one the opposite.
    """
    errors = np.asarray(errors_ps, dtype=float).ravel()
    bb = np.asarray(bb).ravel()
    apd = np.asarray(apd).ravel()
    if errors.size == 0 or bb.size != errors.size or apd.size != errors.size:
        raise spice.SimulationError("signs: e_k and the decisions do not pair up")
    if not (np.all(np.isfinite(errors)) and np.isfinite(centre_ps) and dither_ps > 0):
        raise spice.SimulationError("signs: e_k, the centre or the dither is not usable")
    if not set(bb.tolist()) | set(apd.tolist()) <= {0, 1}:
        raise spice.SimulationError("signs: a decision is neither 0 nor 1")
    late = errors > centre_ps + dither_ps
    early = errors < centre_ps - dither_ps
    judged = late | early
    right = np.where(late, (apd == 1) & (bb == 0), (apd == 0) & (bb == 1))
    count = int(np.count_nonzero(judged))
    ok = int(count >= SIGNS_LEAST and bool(np.all(right[judged])))
    spice.progress("signs: e_k " + " ".join(f"{e:.3f}" for e in errors) + " ps, bb_early "
                   + "".join(str(int(b)) for b in bb) + ", apd_early "
                   + "".join(str(int(a)) for a in apd)
                   + f"; {count} cycles beyond {centre_ps:.3f} +- {dither_ps:.3f} ps")
    return ok, count


# ---- warm start: the top level from power-up with the reference a quarter period off the ring

# The supply ramps up from 0 with no initial condition, the logic leaves reset, and gc_ctrl
# starts at INJECT from the presets (WARM_START = 1), as a warm start or a restart with
# warm_start set does on a chip. A first run with the reference held off gives the ring's own
# Nth edges after power-up; the reference then comes WARM_PHASE_PS before them, so that the
# first windows open long after their reference edges.
WARM_RAMP_PS = 100.0
WARM_RESET_PS = 900.0
WARM_PHASE_PS = 1000.0
WARM_FIRST_EDGE_PS = 1000.0
WARM_FREE_SETTLE_PS = 2000.0
WARM_FREE_STOP_PS = 6500.0
# The logic sets inj_en on lck's first rise, at the reference's first fall, and gc_div takes it
# when apw next falls, so injection starts by the fourth reference edge, and the loop has two
# more cycles to realign before the judged cycles.
WARM_SKIPPED = 6
WARM_JUDGED = 10
# The judged counts are the same at 1 and 0.5 ps, and the spur of a settled run moved by 2 dB at
# -51 dBc (doc/notes/loop-warm-start.rst), so the warm run takes the larger step at half the CPU
WARM_STEP_PS = 1.0
# In the locked runs NAND_B passes ref_inj's rise to cmp_ref in 5.4 to 8.8 ps (ff to ss); a
# later fall was timed by the window's opening, not by the reference edge.
WARM_FOLLOW_PS = 20.0
# Each reference cycle is counted from a quarter ring period before its ref_inj rise, 150 ps
# from the nearest out rise in lock (out follows ref_inj by about 96 ps).
WARM_CYCLE_LEAD_PS = TARGET_PERIOD_PS / 4


def warm_cycles(ref_s, cmp_ref_falls_s, out_rises_s):
    """Out rises and the injected edge of each reference cycle between the given ref_inj rises.

    A cycle runs from WARM_CYCLE_LEAD_PS before one ref_inj rise to as long before the next.
    Returns the count of out rises in each cycle and, for each, the delay in ps from ref_inj's
    rise to cmp_ref's fall: NaN unless cmp_ref falls exactly once from that rise to the next.
    """
    ref = np.asarray(ref_s, dtype=float).ravel()
    falls = np.asarray(cmp_ref_falls_s, dtype=float).ravel()
    out = np.asarray(out_rises_s, dtype=float).ravel()
    if ref.size < 2 or not np.all(np.isfinite(ref)) or np.any(np.diff(ref) <= 0):
        raise spice.SimulationError("warm start: fewer than two rising, finite ref_inj edges")
    if not (np.all(np.isfinite(falls)) and np.all(np.isfinite(out))):
        raise spice.SimulationError("warm start: an edge time is not finite")
    lead = WARM_CYCLE_LEAD_PS * 1e-12
    counts, delays = [], []
    for edge, following in zip(ref[:-1], ref[1:]):
        counts.append(int(np.count_nonzero((out >= edge - lead) & (out < following - lead))))
        inside = falls[(falls >= edge) & (falls < following)]
        delays.append((inside[0] - edge) * 1e12 if inside.size == 1 else float("nan"))
    return np.array(counts, dtype=int), np.array(delays)


def judge_warm(wave, vdd, first_edge_ps):
    """Figures of the warm-start run over WARM_JUDGED cycles after the first WARM_SKIPPED.

    A cycle is in error when it has other than N out rises (edge_errors), or when the mux's
    injected edge did not follow ref_inj: cmp_ref fell other than once in it, or more than
    WARM_FOLLOW_PS after ref_inj's rise (follow_errors). The spur is taken from the judged
    cycles' out rises when every one of them holds N.
    """
    ref = reference_edges(wave, vdd, first_edge_ps, WARM_SKIPPED)
    if ref.size < WARM_JUDGED + 1:
        raise spice.SimulationError(f"warm start: {ref.size} reference edges after the skipped "
                                    f"cycles, fewer than {WARM_JUDGED + 1}")
    ref = ref[:WARM_JUDGED + 1]
    falls = measure.crossings(wave["t"], wave["cmp_ref"], vdd / 2, "fall")
    out = rising(wave, "out", vdd)
    counts, delays = warm_cycles(ref, falls, out)
    followed = np.isfinite(delays) & (delays <= WARM_FOLLOW_PS)
    result = {"judged_cycles": int(counts.size),
              "edge_errors": int(np.count_nonzero(counts != N)),
              "follow_errors": int(np.count_nonzero(~followed))}
    spice.progress("warm: out rises a cycle " + " ".join(str(c) for c in counts)
                   + "; ref_inj to cmp_ref " + " ".join(f"{d:.1f}" for d in delays) + " ps")
    if result["edge_errors"] == 0:
        lead = WARM_CYCLE_LEAD_PS * 1e-12
        edges = out[(out >= ref[0] - lead) & (out < ref[-1] - lead)]
        result["spur_dbc"] = measure.spur_dbc(edges, N, 1e12 / REF_PERIOD_PS)
    return result


def warm_reference_start(nth_ps, refinj_ps):
    """Start of the reference (as reference() takes it), at or after WARM_FIRST_EDGE_PS, whose
    ref_inj rises come WARM_PHASE_PS before the ring's own Nth edges; refinj_ps is the delay from
    that start to ref_inj's rise."""
    if not (np.isfinite(nth_ps) and np.isfinite(refinj_ps)):
        raise spice.SimulationError("warm start: the ring's Nth edge or ref_inj's delay is unknown")
    start = nth_ps - WARM_PHASE_PS - refinj_ps
    return WARM_FIRST_EDGE_PS + (start - WARM_FIRST_EDGE_PS) % REF_PERIOD_PS


def warm_run(env, presets, trim, refinj_ps):
    """The top level warm-started from the presets with the reference WARM_PHASE_PS ahead of the
    ring's own Nth edges; refinj_ps is the reference edge to ref_inj delay."""
    codes = {"fine": presets["fine"], "trim": trim}
    free, _ = free_ring(env, "warm", presets, codes, WARM_FREE_STOP_PS, WARM_FREE_SETTLE_PS,
                        WARM_STEP_PS, warm=True)
    nth = free["nth_ps"]
    start = warm_reference_start(nth, refinj_ps)
    spice.progress(f"warm: band {presets['band']}, fine {codes['fine']}, trim {trim}; the ring's "
                   f"own Nth edge at {nth:.1f} ps, reference from {start:.1f} ps")
    stop = start + (WARM_SKIPPED + WARM_JUDGED + 0.6) * REF_PERIOD_PS
    _, wave, seconds = top_run(env, "warm", presets, codes, start, stop, WARM_STEP_PS, warm=True)
    result = judge_warm(wave, env["vdd"], start)
    result["minutes"] = seconds / 60
    return result


def prepare(env):
    """Presets, the ring's and paths' fit and the trim preset, ahead of the settling run."""
    # Find the presets at this corner
    presets = find_presets(env)
    fit = measure_paths(env, presets)

    # Move fine to 4 GHz with every next stage in place
    shift = int(round((TARGET_PERIOD_PS - fit["ring_period_ps"]) / presets["slope_ps"]))
    presets["fine"] += shift
    presets["period_ps"] = fit["ring_period_ps"] + shift * presets["slope_ps"]
    spice.progress(f"presets: the whole top level runs at {fit['ring_period_ps']:.4f} ps, "
                   f"so fine moves by {shift} to {presets['fine']}")
    flip = bbpd_flip(env)
    top_trim = (1 << TRIM_BITS) - 1
    balanced_trim = min(max(trim_code(fit, flip), 0), top_trim)

    # Refit the behavioural ring and divider with injection on at the presets, and move fine to
    # 4 GHz by it
    fit_codes = {"fine": presets["fine"], "trim": balanced_trim}
    presets["fine"], presets["period_ps"] = injection_fit(env, presets, fit, fit_codes)
    fit_trim = fit["fit_trim"]
    spice.progress(f"presets: fine {presets['fine']} with injection on, where the settling ring "
                   f"runs {presets['period_ps']:.4f} ps")

    # The settling run's reference path, at the fit's trim code, against the transistor run's
    fit["ref_path_shift_ps"] = 0.0
    fit["refinj_delay_ps"], path = settle_injection_delay(env, presets, fit, fit_trim)
    fit["ref_path_shift_ps"] = fit["refdly_transistor_ps"] - path
    spice.progress(f"settle: ref_dly follows ref_inj {fit['refdly_transistor_ps']:.3f} ps on the "
                   f"top level and {path:.3f} ps in the settling run, so fb_div moves by "
                   f"{-fit['ref_path_shift_ps']:.3f} ps")

    # At rest the APD holds e_k at its own flip, and the bang-bang detector flips later or
    # earlier on the transistor fb_div and ref_dly than on the balance run's
    balance = dict(fit, div_delay_ps=fit["div_delay_ps"] + fit["apd_flip_ps"]
                   - fit["bbpd_shift_ps"] - fit["ref_path_shift_ps"])
    preset_trim = trim_code(balance, flip)
    spice.progress(f"presets: trim {preset_trim} (the injection fit ran at {fit_trim})")
    if not 0 <= preset_trim < (1 << TRIM_BITS):
        raise spice.SimulationError(f"trim preset {preset_trim} lies outside the delay line")

    return presets, fit, preset_trim


STUDY_VARIABLE = "GC_LOOP_STEP_STUDY"
STUDY_STEP_RATIO = 0.7
STUDY_FIGURES = ("period_error_ps", "ref_spur_dbc", "e_k_worst_ps", "e_k_mean_ps")


def step_study(env):
    """The locked deck at the bench's largest step and at STUDY_STEP_RATIO of it, side by side.

    Both runs start in lock from the injection fit's fine code and the trim preset, without the
    settling run, and are judged as the bench judges its own locked run.
    """
    presets, fit, preset_trim = prepare(env)
    codes = {"fine": presets["fine"], "trim": preset_trim}
    steps = {"": TRANSISTOR_STEP_PS, "_short": round(STUDY_STEP_RATIO * TRANSISTOR_STEP_PS, 3)}
    with ThreadPoolExecutor(len(steps)) as pool:
        jobs = {suffix: pool.submit(aligned_run, env, f"step{suffix or '_chosen'}", presets, fit,
                                    codes, TRANSISTOR_CYCLES, fit["free_ring"], step)
                for suffix, step in steps.items()}
        runs = {suffix: job.result() for suffix, job in jobs.items()}
    results = {}
    for suffix, (log, wave, seconds, start) in runs.items():
        results[suffix] = judge_locked_run(env, log, wave, start)
        results[suffix]["seconds"] = seconds
    spice.progress("step study: " + ", ".join(
        f"{name} {results[''].get(name, float('nan')):.3f} at {steps['']:g} ps and "
        f"{results['_short'].get(name, float('nan')):.3f} at {steps['_short']:g} ps"
        for name in STUDY_FIGURES))
    for suffix, step in steps.items():
        spice.figure(f"step{suffix}_ps", step)
        spice.figure(f"wall_seconds_per_cycle{suffix}", results[suffix]["seconds"] / TRANSISTOR_CYCLES)
        for name in STUDY_FIGURES:
            if name in results[suffix]:
                spice.figure(f"{name}{suffix}", results[suffix][name])


def bench():
    env = spice.corner()
    started = time.time()
    spice.progress(f"loop: corner {env['corner']}, {env['vdd']} V, {env['temp']} C")
    if STUDY_VARIABLE in os.environ or "step-study" in sys.argv[1:]:
        step_study(env)
        return
    presets, fit, preset_trim = prepare(env)
    top_trim = (1 << TRIM_BITS) - 1

    # Settle from the offsets with the behavioural ring, injecting where ref_inj crosses
    start = {"fine": presets["fine"] + FINE_OFFSET,
             "trim": min(preset_trim + TRIM_OFFSET, top_trim)}
    # and, beside it, warm-start the top level from the presets a quarter period off the ring
    with ThreadPoolExecutor(1) as pool:
        warm_job = pool.submit(warm_run, env, presets, preset_trim, fit["refinj_delay_ps"])
        log, ring = settle_run(env, "settle", presets, fit, start, SETTLE_CYCLES)
        settle = judge_settle(log, ring, preset_trim, start["trim"])
        settle_minutes = (time.time() - started) / 60
        warm = warm_job.result()

    # Run the transistor loop from the settled codes
    settled = {"fine": int(round(settle["fine_settled"])),
               "trim": int(round(settle["trim_settled"]))}
    log_l, wave_l, seconds, start_l = aligned_run(env, "locked", presets, fit, settled,
                                                   TRANSISTOR_CYCLES, fit["free_ring"])
    figures = judge_locked_run(env, log_l, wave_l, start_l)

    # Check each decision of the run against its own e_k, wherever the mux injected
    vdd = env["vdd"]
    ref = reference_edges(wave_l, vdd, start_l, 0)
    ref = ref[passed_by_mux(ref, measure.crossings(wave_l["t"], wave_l["cmp_ref"], vdd / 2, "fall"))]
    errors = measure.e_k(rising(wave_l, "fb", vdd), ref)
    bb = decisions_at(log_l, ref * 1e12, "bb_early")
    apd = decisions_at(log_l, ref * 1e12, "apd_early")
    dither = sign_dither_ps(presets["slope_ps"], fit["dly_slope_ps"])
    signs, signs_cycles = judge_signs(errors, bb, apd, fit["apd_flip_ps"], dither)

    # Figures
    trim = settle["trim_settled"]
    spice.progress("figures: locked, trim_margin_pct and settle_* from the settling run "
                   "(behavioural ring, divider and aperture detector, transistor reference path "
                   "and bang-bang detector); apd_flip_ps from gc_apd on the injection fit's own "
                   "edges; warm_* from the transistor run warm-started from the presets; the rest, "
                   "signs_ok among them, from the transistor run started at the settled codes")
    spice.figure("locked", int(settle["settle_locked"] and figures["locked"] and signs))
    spice.figure("settle_locked", settle["settle_locked"])
    spice.figure("transistor_locked", figures["locked"])
    spice.figure("signs_ok", signs)
    spice.figure("signs_cycles", signs_cycles)
    spice.figure("judged_cycles", figures["judged_cycles"])
    spice.figure("trim_margin_pct", 100 * min(trim, top_trim - trim) / top_trim)
    if figures["counts_ok"]:
        spice.figure("period_error_ps", figures["period_error_ps"])
        spice.figure("ref_spur_dbc", figures["ref_spur_dbc"])
    spice.figure("warm_judged_cycles", warm["judged_cycles"])
    spice.figure("warm_edge_errors", warm["edge_errors"])
    spice.figure("warm_follow_errors", warm["follow_errors"])
    if "spur_dbc" in warm:
        spice.figure("warm_spur_dbc", warm["spur_dbc"])
    spice.figure("warm_minutes", warm["minutes"])
    spice.figure("power_mw", figures["power_mw"])
    spice.figure("out_duty_pct", figures["out_duty_pct"])
    spice.figure("e_k_worst_ps", figures["e_k_worst_ps"])
    spice.figure("apd_flip_ps", fit["apd_flip_ps"])
    if np.isfinite(settle["settle_cycle"]):
        spice.figure("settle_cycles", settle["settle_cycle"])
    transistor_minutes = seconds / 60
    spice.figure("transistor_minutes_per_cycle", transistor_minutes / TRANSISTOR_CYCLES)
    spice.figure("settle_minutes", settle_minutes)
    spice.figure("bench_minutes", (time.time() - started) / 60)


if __name__ == "__main__":
    spice.main(bench)
