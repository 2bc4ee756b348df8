"""gc_mdll closed loop: settling run and transistor runs"""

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
START_ERROR_PS = 20.0
COSIM_DELAY_PS = 1.0
SETTLE_REF_START_PS = 5000.0
SETTLE_CYCLES = 480
WINDOW_CYCLES = 16
TRANSISTOR_CYCLES = 12
SKIPPED_CYCLES = 3
SETTLE_STEPS_PS = (6, 5, 4)
SETTLE_OPTIONS = "reltol=1e-4"
TRANSISTOR_STEP_PS = 1
MDLL = spice.ROOT / "blocks" / "gc_mdll.sp"
LOGIC_SOURCES = ["benches/loop_logic.sv", "rtl/gc_loopf.sv", "rtl/gc_trim.sv", "rtl/gc_ctrl.sv"]
SETTLE_SOURCES = ["benches/behav/gc_settle.sv", "benches/behav/gc_ring_model.sv"] + LOGIC_SOURCES
LOG_COLUMNS = ("time_ps", "bb_early", "apd_early", "fine", "integrator", "trim",
               "accumulator", "reversals", "gear", "settled")

# The co-simulation cannot step back when ngspice rejects a time point, and says so on these
# lines. Its outputs leave with a fixed delay longer than the largest time step, so that none
# of them has to cut a step short, and the settling run checks its waveforms against the
# behavioural ring's own log.
COSIM_WARNINGS = ("in Icarus Shim VPI!", "XSPICE time is behind vtime", "XSPICE ", "Cosim ")


def bits(code, width):
    return [(code >> k) & 1 for k in range(width)]


def names(name, width, msb_first=False, suffix=""):
    order = reversed(range(width)) if msb_first else range(width)
    return " ".join(f"{name}{k}{suffix}" for k in order)


def code_sources(name, code, width, vdd):
    """Static code levels as the logic's outputs would hold them."""
    return "\n".join(f"v{name}{k} {name}{k} 0 {vdd * b:.4g}"
                     for k, b in enumerate(bits(code, width)))


def waves(path, deck_name, signals, step_ps):
    """Read a single-scale wrdata file into a dict of arrays."""
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != len(signals) + 1 or table.shape[0] < 10:
        raise spice.SimulationError(f"{deck_name}: waveform file {path} has the wrong shape")
    out = {"t": table[:, 0]}
    for k, name in enumerate(signals):
        out[name] = table[:, k + 1]
    return out


def rising(wave, name, vdd):
    return measure.crossings(wave["t"], wave[name], vdd / 2, "rise")


def read_log(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if not rows:
        raise spice.SimulationError(f"logic log {path} is empty")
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
    if result.returncode != 0:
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
{spice.header()}
vsupply vdd 0 {vdd}
vselb selb 0 pwl(0 0 50p 0 80p {vdd})
vref_inj ref_inj 0 0
{code_sources("band", band, BAND_BITS, vdd)}
{code_sources("fine", fine, FINE_BITS, vdd)}
xdco ref_inj selb {names("band", BAND_BITS)} {names("fine", FINE_BITS)} fb ck vdd 0 gc_dco
{{next_stages}}
.option method=trap
.control
set wr_singlescale
tran 1p 3.4n 0 1p
wrdata dco_b{band}_f{fine}.txt v(fb)
.endc
.end
""".replace("{next_stages}", f"""* next stages: the divider's fb inverter, the detector and the output buffer
Nfp fb_load fb vdd vdd pmos_lvt l=20n nfin=2
Nfn fb_load fb 0 0 nmos_lvt l=20n nfin=2
xapd ref_inj fb 0 apd_load vdd 0 gc_apd
xobuf ck out vdd 0 gc_obuf
Nckp ck_load ck vdd vdd pmos_lvt l=20n nfin=2
Nckn ck_load ck 0 0 nmos_lvt l=20n nfin=2
cfb fb 0 {{4*cwire*cspread}}
cck ck 0 {{4*cwire*cspread}}
cout out 0 {{20f*cspread}}
""")


def dco_period(env, band, fine):
    """Mean fb period in ps after the first nanosecond."""
    name = f"dco_b{band}_f{fine}"
    spice.run(name, dco_deck(env, band, fine), timeout=600)
    wave = waves(spice.workdir() / f"{name}.txt", name, ("fb",), 1)
    edges = rising(wave, "fb", env["vdd"])
    edges = edges[edges > 1e-9]
    if edges.size < 4:
        raise spice.SimulationError(f"{name}: the ring gave {edges.size} edges after 1 ns")
    return float(np.mean(np.diff(edges))) * 1e12


def find_presets(env):
    """Band with 4 GHz nearest mid fine, then the fine code for 4 GHz, by bisection."""
    low, high = 0, (1 << BAND_BITS) - 1
    mid_fine = 1 << (FINE_BITS - 1)
    for _ in range(BAND_BITS):
        band = (low + high + 1) // 2
        period = dco_period(env, band, mid_fine)
        spice.progress(f"presets: band {band} runs at {1e3 / period:.4f} GHz at mid fine")
        if period > TARGET_PERIOD_PS:
            high = band - 1
        else:
            low = band
    band = low
    low, high = 0, (1 << FINE_BITS) - 1
    for _ in range(FINE_BITS):
        fine = (low + high + 1) // 2
        if dco_period(env, band, fine) > TARGET_PERIOD_PS:
            high = fine - 1
        else:
            low = fine
    fine = low
    with ThreadPoolExecutor(2) as pool:
        period, period_up = pool.map(lambda code: dco_period(env, band, code),
                                     (fine, min(fine + 64, (1 << FINE_BITS) - 1)))
    slope = (period_up - period) / 64
    if not slope > 0:
        raise spice.SimulationError(f"fine code does not slow the ring at band {band}")
    spice.progress(f"presets: band {band} fine {fine} gives {period:.4f} ps, "
                   f"{slope * 1e3:.3f} fs a code")
    return {"band": band, "fine": fine, "period_ps": period, "slope_ps": slope}


# ---- path delays on the whole top level with injection off

def top_instance():
    return (f"xmdll ref lck {names('band', BAND_BITS)} {names('fine', FINE_BITS)}\n"
            f"+ {names('trim', TRIM_BITS)} {names('n', N_BITS)} inj_en bb_early apd_early out vdd 0 gc_mdll\n"
            "cout out 0 {20f*cspread}\n")


def latch_start(vdd):
    return f"""* Start the detectors' latches in a known state; from the balanced operating point they stall
* the first time step. The 1 Tohm shunt on every node lets the operating point converge with
* the delay line's floating load channels.
.ic v(xmdll.xapd.hold)=0 v(xmdll.xapd.hold_n)={vdd} v(xmdll.xbbpd.x)={vdd} v(xmdll.xbbpd.y)={vdd} v(xmdll.xbbpd.q)={vdd}
.option method=trap itl1=1000 rshunt=1e12
"""


PATH_SIGNALS = ("ref_src", "ref_inj", "ref_dly", "fb", "fb_div")


def paths_deck(env, presets, trim):
    vdd = env["vdd"]
    probes = " ".join(["v(ref_src)", "v(xmdll.ref_inj)", "v(xmdll.ref_dly)", "v(xmdll.fb)",
                       "v(xmdll.fb_div)"])
    return f"""gc_mdll path delays with injection off
{spice.header()}
.include {MDLL}
vsupply vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 1n {REF_RAMP_PS}p {REF_RAMP_PS}p {REF_PERIOD_PS / 2 - REF_RAMP_PS}p {REF_PERIOD_PS}p)
rref ref_src ref {{200*rspread}}
{code_sources("band", presets["band"], BAND_BITS, vdd)}
{code_sources("fine", presets["fine"], FINE_BITS, vdd)}
{code_sources("trim", trim, TRIM_BITS, vdd)}
{code_sources("n", N, N_BITS, vdd)}
vinj inj_en 0 0
{top_instance()}
{latch_start(vdd)}
.control
set wr_singlescale
tran 1p 7n 0 1p
wrdata paths_{trim}.txt {probes}
.endc
.end
"""


def measure_paths(env, presets):
    """fb rise time, fb to fb_div delay and ref_inj to ref_dly delay at two trim codes."""
    vdd = env["vdd"]
    trims = (128, 384)

    def one(trim):
        spice.run(f"paths_{trim}", paths_deck(env, presets, trim), timeout=900)
        return waves(spice.workdir() / f"paths_{trim}.txt", f"paths_{trim}", PATH_SIGNALS, 1)

    with ThreadPoolExecutor(2) as pool:
        low, high = pool.map(one, trims)
    fit = {}
    fb = rising(low, "fb", vdd)
    fb_div = rising(low, "fb_div", vdd)
    if fb_div.size < 1 or fb.size < 10:
        raise spice.SimulationError("paths: the ring or the divider did not run")
    before = fb[np.searchsorted(fb, fb_div[0]) - 1]
    fit["div_delay_ps"] = (fb_div[0] - before) * 1e12
    lo = measure.crossings(low["t"], low["fb"], 0.2 * vdd, "rise")
    hi = measure.crossings(low["t"], low["fb"], 0.8 * vdd, "rise")
    fit["fb_ramp_ps"] = float(np.median(hi[-4:] - lo[-4:])) / 0.6 * 1e12
    delays = []
    for wave in (low, high):
        ref_inj = rising(wave, "ref_inj", vdd)[0]
        ref_dly = rising(wave, "ref_dly", vdd)[0]
        delays.append((ref_dly - ref_inj) * 1e12)
    fit["dly_slope_ps"] = (delays[1] - delays[0]) / (trims[1] - trims[0])
    if not fit["dly_slope_ps"] > 0:
        raise spice.SimulationError("paths: a higher trim code does not add delay")
    fit["refdly_at_128_ps"] = delays[0]
    fb_late = fb[fb > 2e-9]
    fit["ring_period_ps"] = float(np.mean(np.diff(fb_late))) * 1e12
    fit["refinj_delay_ps"] = (rising(low, "ref_inj", vdd)[0] - 1e-9) * 1e12
    spice.progress("paths: " + ", ".join(f"{k} {v:.3f}" for k, v in fit.items()))
    return fit


# ---- settling run: behavioural ring and divider, transistor reference path and detectors

SETTLE_SIGNALS = ("ref_inj", "fb", "fb_div", "ref_dly")


def settle_deck(env, image, cycles, fb_ramp_ps, step_ps, options=SETTLE_OPTIONS):
    vdd = env["vdd"]
    stop = SETTLE_REF_START_PS + (cycles + 0.6) * REF_PERIOD_PS
    return f"""gc_mdll settling run with the behavioural ring
{spice.header()}
vsupply vdd 0 {vdd}
clck lck 0 {{0.5f*cspread}}
{bridges(vdd)}
.model ref_ramp dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} t_rise={REF_RAMP_PS}p t_fall={REF_RAMP_PS}p)
.model fb_ramp dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} t_rise={fb_ramp_ps:.4g}p t_fall={fb_ramp_ps:.4g}p)

* logic with the behavioural ring and divider
ain [bb_early apd_early] [bb_d apd_d] to_logic
abb bb_d sample_d null null bb_q null sample_flop
aapd apd_d sample_d null null apd_q null sample_flop
.model sample_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
alogic [bb_q apd_q] [ref_d fb_d fb_div_d apw_d sample_d done_d {names("trim", TRIM_BITS, True, "_d")}] settle_model
.model settle_model d_cosim(simulation="ivlng" sim_args=["{image}"] delay={COSIM_DELAY_PS}p irreversible=1)
aref [ref_d] [ref_src] ref_ramp
rref ref_src ref {{200*rspread}}
afb [fb_d] [fb] fb_ramp
aring [fb_div_d apw_d done_d {names("trim", TRIM_BITS, True, "_d")}] [fb_div apw done {names("trim", TRIM_BITS, True)}] to_levels

* transistor reference path and detectors
xrefbuf ref ref_inj ref_pd lck vdd 0 gc_refbuf
xdly ref_pd ref_dly {names("trim", TRIM_BITS)} vdd 0 gc_dly
xbbpd ref_dly fb_div bb_early vdd 0 gc_bbpd
xapd ref_inj fb apw apd_early vdd 0 gc_apd
{ring_side_loads()}
* Start the detectors' latches in a known state; from the balanced operating point they stall
* the first time step.
.ic v(xapd.hold)=0 v(xapd.hold_n)={vdd} v(xbbpd.x)={vdd} v(xbbpd.y)={vdd} v(xbbpd.q)={vdd}
.option method=trap itl1=1000 rshunt=1e12 {options}
.control
set wr_singlescale
* Stop once the window after trim settles is complete.
stop when v(done) > {vdd / 2:.4g}
tran 1p {stop:.0f}p 0 {step_ps}p
wrdata settle_waves.txt {" ".join(f"v({s})" for s in SETTLE_SIGNALS)}
.endc
.end
"""


def ring_side_loads():
    """Loads that the ring's side puts on the reference path where the ring is behavioural."""
    text = (spice.ROOT / "blocks" / "gc_dco.sp").read_text()
    fins = {}
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] in ("Nbpa", "Nbna"):
            fins[parts[0]] = next(p.split("=")[1] for p in parts if p.startswith("nfin="))
    if len(fins) != 2:
        raise spice.SimulationError("gc_dco has no NAND_B pin A devices named Nbpa and Nbna")
    return f"""* NAND_B's pin A on ref_inj, and the inter-block wires of gc_mdll
Nlp ref_inj_load ref_inj vdd vdd pmos_lvt l=20n nfin={fins["Nbpa"]}
Nln ref_inj_load ref_inj 0 0 nmos_lvt l=20n nfin={fins["Nbna"]}
cw_ref_inj ref_inj 0 {{4*cwire*cspread}}
cw_fb fb 0 {{4*cwire*cspread}}
cw_ref_pd ref_pd 0 {{4*cwire*cspread}}
cw_ref_dly ref_dly 0 {{4*cwire*cspread}}
cw_fb_div fb_div 0 {{4*cwire*cspread}}
cw_apw apw 0 {{4*cwire*cspread}}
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
        "FB_RAMP_PS": fit["fb_ramp_ps"], "DIV_DELAY_PS": fit["div_delay_ps"],
        "START_ERROR_PS": start_error, "WINDOW_CYCLES": WINDOW_CYCLES,
        "REPLAY_CYCLES": len(replay),
    }
    folder = spice.workdir() / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "replay.txt").write_text("".join(f"{bb}{apd}\n" for bb, apd in replay))
    image = compile_logic(f"{name}/settle", "gc_settle", SETTLE_SOURCES, parameters)
    deck = settle_deck(env, Path(image).name, cycles, fit["fb_ramp_ps"], step)
    try:
        spice.run(f"{name}/settle", deck, timeout=1700, tolerate=COSIM_WARNINGS)
        stalled = False
    except spice.SimulationError:
        if "Timestep too small" not in (folder / "settle.log").read_text(errors="replace"):
            raise
        stalled = True
    log = read_log(folder / "loop_logic.log")
    real = log["time_ps"] >= 1000.0
    log = {key: value[real] for key, value in log.items()}
    ring = np.loadtxt(folder / "ring_edges.log", ndmin=2)
    wave = None if stalled else waves(folder / "settle_waves.txt", name, SETTLE_SIGNALS, step)
    return stalled, log, ring, wave


def ring_errors(ring, fit):
    """e_k of each logged Nth edge: its time less that of the injection it meets, in ps."""
    injections = SETTLE_REF_START_PS + fit["refinj_delay_ps"] + REF_PERIOD_PS * np.arange(ring.shape[0])
    return ring[:, 1] - injections


def settle_run(env, name, presets, fit, start, cycles):
    """Settle from start codes; a run that stalls is continued by a new one.

    A continuation replays the decisions taken so far into the logic, and starts the ring with
    the error of the last whole cycle, so the loop picks up where the stalled run stopped. The
    largest time step steps down at each stall. Returns the logic rows and ring rows of every
    cycle, e_k of every cycle, and the waves and ring rows of the last run.
    """
    replay, logs, rings = [], [], []
    start_error = START_ERROR_PS
    for part, step in enumerate(SETTLE_STEPS_PS * 2):
        stalled, log, ring, wave = settle_segment(env, f"{name}/part{part}", presets, fit, start,
                                                  cycles - len(replay), replay, start_error, step)
        errors = ring_errors(ring, fit)
        if not stalled:
            logs.append(log)
            rings.append(errors[:log["time_ps"].size])
            joined = {key: np.concatenate([part_log[key] for part_log in logs]) for key in LOG_COLUMNS}
            return joined, np.concatenate(rings), wave, ring
        # Keep the whole cycles before the stall; the next run repeats the last of them as the
        # free ring's cycle that meets its first injection.
        keep = min(log["time_ps"].size, errors.size) - 2
        if keep > 0:
            logs.append({key: value[:keep - 1] for key, value in log.items()})
            rings.append(errors[:keep - 1])
            replay += [(int(b), int(a)) for b, a in
                       zip(log["bb_early"][:keep - 1], log["apd_early"][:keep - 1])]
            start_error = errors[keep - 1]
        spice.progress(f"{name}: run {part} stalled at a {step} ps largest step; "
                       f"continuing from cycle {len(replay)}")
        if len(replay) >= cycles:
            raise spice.SimulationError(f"{name}: the last run stalled at cycle {len(replay)}")
    raise spice.SimulationError(f"{name}: every continuation stalled")


BALANCE_STEPS = 12


def balance_deck(env, trim, offset_ps):
    """Reference path and bang-bang detector with fb_div placed offset_ps after a nominal edge."""
    vdd = env["vdd"]
    ref_start = 500.0
    fb_div_start = ref_start + offset_ps
    return f"""gc_bbpd balance at trim {trim}, fb_div offset {offset_ps:.4f} ps
{spice.header()}
vsupply vdd 0 {vdd}
vref ref_src 0 pwl(0 0 {ref_start}p 0 {ref_start + REF_RAMP_PS}p {vdd})
rref ref_src ref {{200*rspread}}
vfb_div fb_div 0 pwl(0 0 {fb_div_start:.4f}p 0 {fb_div_start + 20.0:.4f}p {vdd})
{code_sources("trim", trim, TRIM_BITS, vdd)}
xrefbuf ref ref_inj ref_pd lck vdd 0 gc_refbuf
xdly ref_pd ref_dly {names("trim", TRIM_BITS)} vdd 0 gc_dly
xbbpd ref_dly fb_div bb_early vdd 0 gc_bbpd
{ring_side_loads()}
clck lck 0 {{0.5f*cspread}}
.ic v(xbbpd.x)={vdd} v(xbbpd.y)={vdd} v(xbbpd.q)={vdd}
.option method=trap itl1=1000 rshunt=1e12
.tran 1p 1.2n 0 1p
.meas tran t_inj when v(ref_inj)={vdd / 2:.4g} rise=1
.meas tran t_fb_div when v(fb_div)={vdd / 2:.4g} rise=1
.meas tran early find v(bb_early) at=1.15n
.end
"""


def trim_preset(env, fit, trim=256):
    """Trim code at which the bang-bang detector balances with the ring edge on time.

    A bisection on fb_div's arrival finds where the detector flips at one trim code; the
    delay line's slope and the divider's delay then give the code that balances with zero
    error at the mux.
    """
    low, high = 0.0, 250.0
    for step in range(BALANCE_STEPS):
        middle = (low + high) / 2
        values = spice.run(f"balance/step{step}", balance_deck(env, trim, middle), timeout=300)
        early, t_inj, t_fb_div = spice.need(values, "early", "t_inj", "t_fb_div")
        if early > env["vdd"] / 2:
            low = middle
        else:
            high = middle
    if low == 0.0 or high == 250.0:
        raise spice.SimulationError("balance: the detector did not flip within the search range")
    flip = 500.0 + (low + high) / 2 + 10.0 - t_inj * 1e12
    code = trim + (fit["div_delay_ps"] - flip) / fit["dly_slope_ps"]
    spice.progress(f"presets: the bang-bang detector flips with fb_div {flip:.3f} ps after "
                   f"ref_inj at trim {trim}")
    return int(round(code))


def settle_injection_delay(env, presets, fit, trim):
    """Reference edge to ref_inj crossing in the settling run's own circuit.

    The behavioural ring must inject where the transistor ref_inj crosses mid-swing; two
    cycles measure it. Analog times lag the model's by the co-simulation's output delay.
    """
    start = {"fine": presets["fine"], "trim": trim}
    stalled, _, _, wave = settle_segment(env, "settle_cal", presets, fit, start, 2, [],
                                         START_ERROR_PS, SETTLE_STEPS_PS[-1])
    if stalled:
        raise spice.SimulationError("settle_cal: the time step stalled")
    second = (SETTLE_REF_START_PS + REF_PERIOD_PS) * 1e-12
    ref_inj = rising(wave, "ref_inj", env["vdd"])
    edge = ref_inj[(ref_inj > second - 0.5e-9) & (ref_inj < second + 0.5e-9)]
    if edge.size != 1:
        raise spice.SimulationError("settle_cal: no single ref_inj edge after the second reference edge")
    delay = (edge[0] - second) * 1e12 - COSIM_DELAY_PS
    spice.progress(f"settle: ref_inj crosses {delay:.3f} ps after the reference edge")
    return delay


def check_ring_edges(env, ring, wave):
    """Every Nth edge that the behavioural ring logged must reach fb on time."""
    fb = rising(wave, "fb", env["vdd"])
    expected = ring[:, 1] * 1e-12 + COSIM_DELAY_PS * 1e-12
    expected = expected[expected < wave["t"][-1]]
    if fb.size != expected.size:
        raise spice.SimulationError(f"settle: fb has {fb.size} Nth edges, the ring logged {expected.size}")
    worst = float(np.max(np.abs(fb - expected))) * 1e12
    if worst > 0.05:
        raise spice.SimulationError(f"settle: fb edges stray {worst:.3f} ps from the ring's log")


def judge_settle(env, log, errors_all, wave, last_ring, preset_trim, start_trim):
    """Lock of the settling run: the window of 16 cycles after trim settles."""
    check_ring_edges(env, last_ring, wave)
    settled = np.flatnonzero(log["settled"] > 0.5)
    result = {"settle_locked": 0, "settle_cycle": float("nan")}
    if settled.size == 0 or settled[0] + WINDOW_CYCLES > log["settled"].size:
        spice.progress("settle: trim did not settle with a whole window left in the run")
        result["trim_settled"] = float(log["trim"][-1])
        return result
    first = settled[0]
    window = slice(first, first + WINDOW_CYCLES)

    # Ring row k holds the Nth edge that the decisions of logic row k judge
    errors = errors_all[window]
    trim_mean = float(log["trim"][window].mean())
    toward = abs(trim_mean - preset_trim) < abs(start_trim - preset_trim)
    counts = np.full(errors.size, N)
    core = measure.locked(counts, errors, TARGET_PERIOD_PS, log["fine"][window],
                          log["settled"][window], N)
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
                   f"window lock {int(core)}, moved toward preset {int(toward)}")
    return result


# ---- transistor runs: every block as transistors with the logic co-simulated

TRANSISTOR_SIGNALS = ("ref_inj", "fb", "out", "fb_div", "isupply")


def transistor_deck(env, image, ref_start_ps, stop_ps):
    """The top level with the logic co-simulated.

    The co-simulation holds every code at 0 through the operating point, where the top level
    does not converge, so the run starts from the latches' initial conditions (uic) instead.
    """
    vdd = env["vdd"]
    d = "_d"
    codes = (f"{names('fine', FINE_BITS, True, d)} {names('trim', TRIM_BITS, True, d)} "
             f"{names('band', BAND_BITS, True, d)} {names('n', N_BITS, True, d)} inj_en_d settled_d")
    levels = codes.replace("_d", "")
    probes = "v(xmdll.ref_inj) v(xmdll.fb) v(out) v(xmdll.fb_div) i(vsupply)"
    return f"""gc_mdll on transistors with the logic
{spice.header()}
.include {MDLL}
vsupply vdd 0 {vdd}
vrst rst 0 pwl(0 {vdd} 500p {vdd} 520p 0)
vref ref_src 0 pulse(0 {vdd} {ref_start_ps:.3f}p {REF_RAMP_PS}p {REF_RAMP_PS}p {REF_PERIOD_PS / 2 - REF_RAMP_PS}p {REF_PERIOD_PS}p)
rref ref_src ref {{200*rspread}}
{bridges(vdd)}
ain [lck bb_early apd_early rst] [lck_d bb_d apd_d rst_d] to_logic
alogic [lck_d bb_d apd_d rst_d] [{codes}] logic_model
.model logic_model d_cosim(simulation="ivlng" sim_args=["{image}"] delay={COSIM_DELAY_PS}p irreversible=1)
acodes [{codes}] [{levels}] to_levels
{top_instance()}
{latch_start(vdd)}
.control
set wr_singlescale
tran 1p {stop_ps:.0f}p 0 {TRANSISTOR_STEP_PS}p uic
wrdata waves.txt {probes}
.endc
.end
"""


def transistor_run(env, name, presets, codes, ref_start_ps, cycles):
    parameters = {"N": N, "BAND_PRESET": presets["band"], "FINE_PRESET": codes["fine"],
                  "TRIM_PRESET": codes["trim"]}
    folder = spice.workdir() / name
    folder.mkdir(exist_ok=True)
    image = compile_logic(f"{name}/loop_logic", "loop_logic", LOGIC_SOURCES, parameters)
    stop = ref_start_ps + (cycles + 0.6) * REF_PERIOD_PS
    deck = transistor_deck(env, Path(image).name, ref_start_ps, stop)
    started = time.time()
    spice.run(f"{name}/loop", deck, timeout=1700, tolerate=COSIM_WARNINGS)
    spice.progress(f"{name}: {cycles} reference cycles on transistors took "
                   f"{time.time() - started:.0f} s")
    wave = waves(folder / "waves.txt", name, TRANSISTOR_SIGNALS, TRANSISTOR_STEP_PS)
    return read_log(folder / "loop_logic.log"), wave, time.time() - started


def transistor_pair(env, presets, fit, settled):
    vdd = env["vdd"]
    runs = {
        "locked": {"fine": settled["fine"], "trim": settled["trim"]},
        "signs": {"fine": settled["fine"] + FINE_OFFSET, "trim": settled["trim"] + TRIM_OFFSET},
    }

    def free_edges(name):
        parameters = {"N": N, "BAND_PRESET": presets["band"], "FINE_PRESET": runs[name]["fine"],
                      "TRIM_PRESET": runs[name]["trim"]}
        folder = spice.workdir() / f"{name}_free"
        folder.mkdir(exist_ok=True)
        image = compile_logic(f"{name}_free/loop_logic", "loop_logic", LOGIC_SOURCES, parameters)
        deck = transistor_deck(env, Path(image).name, 1e6, 9000.0)
        spice.run(f"{name}_free/loop", deck, timeout=900, tolerate=COSIM_WARNINGS)
        wave = waves(folder / "waves.txt", name, TRANSISTOR_SIGNALS, TRANSISTOR_STEP_PS)
        fb = rising(wave, "fb", vdd)
        fb_div = rising(wave, "fb_div", vdd)
        nth = [fb[np.searchsorted(fb, t) - 1] for t in fb_div if t > 4.5e-9]
        if not nth:
            raise spice.SimulationError(f"{name}: the free ring gave no divider edge after 4.5 ns")
        start = nth[0] * 1e12 + START_ERROR_PS - fit["refinj_delay_ps"] - REF_PERIOD_PS
        spice.progress(f"{name}: free ring's Nth edge at {nth[0] * 1e12:.2f} ps, "
                       f"reference starts at {start:.2f} ps")
        return start

    def one(name):
        start = free_edges(name)
        return transistor_run(env, name, presets, runs[name], start, TRANSISTOR_CYCLES)

    with ThreadPoolExecutor(2) as pool:
        locked, signs = pool.map(one, ("locked", "signs"))
    return locked, signs, runs


def judge_locked_run(env, log, wave):
    vdd = env["vdd"]
    ref = rising(wave, "ref_inj", vdd)
    if ref.size < SKIPPED_CYCLES + 3:
        raise spice.SimulationError("transistor run: too few reference edges")
    ref = ref[SKIPPED_CYCLES:]
    out_rise = rising(wave, "out", vdd)
    out_fall = measure.crossings(wave["t"], wave["out"], vdd / 2, "fall")
    counts, groups = measure.split_cycles(out_rise, ref, N)
    out_edges = np.concatenate(groups)
    result = {"counts_ok": int(np.all(np.asarray(counts) == N))}
    errors = measure.e_k(rising(wave, "fb", vdd), ref)
    result["e_k_worst_ps"] = float(np.max(np.abs(errors)))
    if result["counts_ok"]:
        result["period_error_ps"], _ = measure.period_error(out_edges, ref, N)
        result["ref_spur_dbc"] = measure.spur_dbc(out_edges, N, 1e12 / REF_PERIOD_PS)
    falls = out_fall[(out_fall > out_edges[0]) & (out_fall < out_edges[-1])]
    result["out_duty_pct"] = measure.duty_pct(out_edges, falls)
    span = (wave["t"] >= ref[0]) & (wave["t"] <= ref[-1])
    current = np.trapezoid(-wave["isupply"][span], wave["t"][span]) / (ref[-1] - ref[0])
    result["power_mw"] = current * vdd * 1e3
    fine = log["fine"][log["time_ps"] * 1e-12 > ref[0]]
    result["locked"] = measure.locked(counts, errors, TARGET_PERIOD_PS, fine,
                                      np.ones(1), N)
    return result


def judge_signs(log, codes):
    """Both detectors must call the offsets that the start codes imply, and codes move back."""
    rows = log["time_ps"] > (SKIPPED_CYCLES + 1) * REF_PERIOD_PS + 1000.0
    bb = log["bb_early"][rows]
    apd = log["apd_early"][rows]
    if bb.size < 4:
        raise spice.SimulationError("signs run: too few decisions")
    fine_back = log["integrator"][-1] < codes["fine"]
    trim_back = log["trim"][-1] < codes["trim"]
    ok = int(np.all(bb == 0) and np.all(apd == 1) and fine_back and trim_back)
    spice.progress(f"signs: bb_early {''.join(str(int(b)) for b in bb)} (0 expected), "
                   f"apd_early {''.join(str(int(a)) for a in apd)} (1 expected), "
                   f"fine {log['integrator'][-1]:.3f} from {codes['fine']}, "
                   f"trim {int(log['trim'][-1])} from {codes['trim']}")
    return ok


def bench():
    env = spice.corner()
    started = time.time()
    spice.progress(f"loop: corner {env['corner']}, {env['vdd']} V, {env['temp']} C")

    # Find the presets at this corner
    presets = find_presets(env)
    fit = measure_paths(env, presets)

    # Move fine to 4 GHz with every next stage in place
    shift = int(round((TARGET_PERIOD_PS - fit["ring_period_ps"]) / presets["slope_ps"]))
    presets["fine"] += shift
    presets["period_ps"] = fit["ring_period_ps"] + shift * presets["slope_ps"]
    spice.progress(f"presets: the whole top level runs at {fit['ring_period_ps']:.4f} ps, "
                   f"so fine moves by {shift} to {presets['fine']}")
    preset_trim = trim_preset(env, fit)
    spice.progress(f"presets: trim {preset_trim}")
    if not 0 <= preset_trim < (1 << TRIM_BITS):
        raise spice.SimulationError(f"trim preset {preset_trim} lies outside the delay line")

    # Settle from the offsets with the behavioural ring, injecting where ref_inj crosses
    fit["refinj_delay_ps"] = settle_injection_delay(env, presets, fit, preset_trim)
    start = {"fine": presets["fine"] + FINE_OFFSET,
             "trim": min(preset_trim + TRIM_OFFSET, (1 << TRIM_BITS) - 1)}
    log, ring, wave, last_ring = settle_run(env, "settle", presets, fit, start, SETTLE_CYCLES)
    settle = judge_settle(env, log, ring, wave, last_ring, preset_trim, start["trim"])
    settle_minutes = (time.time() - started) / 60

    # Run the transistor loop from the settled codes, and from known offsets
    settled = {"fine": int(round(settle.get("fine_settled", presets["fine"]))),
               "trim": int(round(settle["trim_settled"]))}
    (log_l, wave_l, seconds), (log_s, _, _), runs = transistor_pair(env, presets, fit, settled)
    figures = judge_locked_run(env, log_l, wave_l)
    signs = judge_signs(log_s, runs["signs"])

    # Figures
    trim = settle["trim_settled"]
    top = (1 << TRIM_BITS) - 1
    spice.progress("figures: locked, trim_margin_pct and settle_* from the settling run "
                   "(behavioural ring and divider, transistor reference path and detectors); "
                   "the rest from the transistor run started at the settled codes")
    spice.figure("locked", int(settle["settle_locked"] and figures["locked"] and signs))
    spice.figure("settle_locked", settle["settle_locked"])
    spice.figure("transistor_locked", figures["locked"])
    spice.figure("signs_ok", signs)
    spice.figure("trim_margin_pct", 100 * min(trim, top - trim) / top)
    if figures["counts_ok"]:
        spice.figure("period_error_ps", figures["period_error_ps"])
        spice.figure("ref_spur_dbc", figures["ref_spur_dbc"])
    spice.figure("power_mw", figures["power_mw"])
    spice.figure("out_duty_pct", figures["out_duty_pct"])
    spice.figure("e_k_worst_ps", figures["e_k_worst_ps"])
    if np.isfinite(settle["settle_cycle"]):
        spice.figure("settle_cycles", settle["settle_cycle"])
    transistor_minutes = seconds / 60
    spice.figure("transistor_minutes_per_cycle", transistor_minutes / TRANSISTOR_CYCLES)
    spice.figure("settle_minutes", settle_minutes)
    spice.figure("bench_minutes", (time.time() - started) / 60)


if __name__ == "__main__":
    spice.main(bench)
