"""Agree bench: the model against the transistor loop"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import noise  # noqa: E402
import spice  # noqa: E402

sys.path.insert(0, str(spice.ROOT / "model"))
import params  # noqa: E402
import simulate  # noqa: E402

N = model.N
REF_PERIOD_PS = model.REF_PERIOD_PS
TARGET_PERIOD_PS = model.TARGET_PERIOD_PS
FINE_CODES = 4096
WORKERS = 2
BAND_ROUNDS = 3

# The frequency step is 8 fine LSB of reference period at every ratio: N periods of 8 codes'
# slope. The phase step moves the reference once by the same time, which keeps it within the
# placements over which the window runs measured the ring's carry.
STEP_LSB = 8

# In MDLL mode the narrow gear moves fine 1/8 LSB a decision, so 8 LSB would take 64 cycles.
# Both loops run the steps with the wide gear's gains (kp 15, ki 8) in the narrow gear's
# register, one LSB a decision, and hold trim at its preset (control bits 4 and 1).
WIDE_GAINS = 0x080F
HOLD_TRIM = 0x0012
# Both loops run at WIDE_GAINS from the first edge; each entry is the first edge whose decision
# uses the gains
REST_GAINS = ((0, WIDE_GAINS),)
ADDR_GAIN_NARROW = 3
ADDR_CONTROL = 0

# The transistor loop rested 2.8 to 7 codes above the free ring's 4 GHz code (0.8 to 1.6 ps of
# N periods at the model's slope), so it starts 1.3 ps of N periods above it and walks a code or
# two. At 1 ps the run at ff was still walking at edge 4.
REST_LEAD_PS = 1.3

# Injected edges before the frequency step: the first meets the free ring and the loop walks to
# its rest on the next ones. The last two are the rest level.
REST_EDGES = 5
REST_AVERAGED = 2
# The loop is at rest when its decisions on these edges before the frequency step call both
# ways. At ss the limit cycle is three decisions up and three down, so three alike do not mean a
# walk.
REST_CHECKED = 4
# Edges from the frequency step on. The model reverses 7 to 10 edges after an 8 LSB step at one
# LSB a decision, and the transistor loop at ss did not by edge 10 when it met the step at the top
# of its limit cycle, so the window holds 13. The phase step follows on the next edge.
RESPONSE_EDGES = 13
# Edges from the phase step to the end of the run; both loops reverse on edge 1
PHASE_EDGES = 2
# The e_k, fine and decisions on these pre-step edges place each model step in the same state
MATCHED_EDGES = 3

# The reference source starts high and falls here, so that the logic's first lck rise sets
# inj_en before the count that ends at the first reference edge
FIRST_FALL_PS = 1000.0
INJECTION_LEAD_PS = 400.0
FREE_STOP_PS = loop.FREE_STOP_PS
FREE_SETTLE_PS = loop.FREE_SETTLE_PS
REF_RAMP_PS = loop.REF_RAMP_PS
BALANCE_TRIM = 128
# Largest time steps of the stepped run in ps, tried in turn on a stall. The top-level deck
# holds its own reltol, and the loop bench's step is the first.
STEP_SETTINGS = (loop.TRANSISTOR_STEP_PS, 0.7 * loop.TRANSISTOR_STEP_PS)

MODEL_SETTLE = 400
MODEL_PHASES = 8
MODEL_HOLD = RESPONSE_EDGES + 6
MODEL_REST_CYCLES = 24
# A warm start reaches the model's rest on a walk up from below, some 30 to 70 cycles in. The
# model also starts these codes from its 4 GHz code and steps after these cycles, so that a step
# can meet it on that walk as well as in its own limit cycle.
START_OFFSETS = range(-4, 5)
START_SETTLES = range(10, 91)

WRAPPER = """// agree_logic co-simulation wrapper

`timescale 1ps/1ps

module agree_logic #(
  parameter int BAND_PRESET = 16,
  parameter int FINE_PRESET = 2048,
  parameter int TRIM_PRESET = 256,
  parameter int N = 16
) (
  input  logic [4:0]  digital_in,
  output logic [25:0] codes,
  output logic [6:0]  status
);

  loop_logic #(
    .BAND_PRESET(BAND_PRESET),
    .FINE_PRESET(FINE_PRESET),
    .TRIM_PRESET(TRIM_PRESET),
    .N(N)
  ) core (
    .digital_in(digital_in),
    .codes(codes),
    .status(status)
  );

  // Write two registers in the first two lck cycles after reset, then the later gains
  // loop_logic ties the register port off, so the writes are forced onto gc_ctrl's pins.
  initial begin
    force core.ctrl.reg_write = 1'b1;
    force core.ctrl.reg_addr = 4'd{first_address};
    force core.ctrl.reg_wdata = 16'h{first_data:04x};
    wait (core.rst === 1'b1);
    wait (core.rst === 1'b0);
    @(posedge core.lck);
    #1;
    force core.ctrl.reg_addr = 4'd{second_address};
    force core.ctrl.reg_wdata = 16'h{second_data:04x};
    @(posedge core.lck);
    #1;
    force core.ctrl.reg_write = 1'b0;
{later_writes}
  end

endmodule
"""


# ---- codes and steps from the model's tables

def fine_for_period(values, band, temp, period_ps=TARGET_PERIOD_PS):
    """Fine code nearest period_ps in a band, and the slope there in ps a code."""
    periods = np.array([params.period(values, band, code, temp) for code in range(FINE_CODES)])
    if not np.all(np.diff(periods) > 0):
        raise spice.SimulationError(f"band {band}: the model's period does not rise with fine")
    if not periods[0] < period_ps < periods[-1]:
        return None
    code = int(np.argmin(np.abs(periods - period_ps)))
    code = min(max(code, 1), FINE_CODES - 2)
    return code, float(periods[code + 1] - periods[code - 1]) / 2


def pick_band(values, temp, bands):
    """The measured band whose code for the target lies nearest mid fine, with code and slope."""
    found = {}
    for band in bands:
        hit = fine_for_period(values, band, temp)
        if hit is not None:
            found[band] = hit
    if not found:
        return None
    band = min(found, key=lambda b: abs(found[b][0] - FINE_CODES // 2))
    return (band, *found[band])


def balanced_trim(values):
    """Trim code at which the model's bang-bang detector balances where its aperture detector flips.

    The bang-bang detector calls the ring early when e_k < ref_path + dly(trim) - bbpd_offset -
    div_delay, and the aperture detector calls the reference early when e_k > -apd_offset.
    """
    wanted = (values["div_delay_ps"] + values["bbpd_offset_ps"] - values["ref_path_ps"]
              - values["apd_offset_ps"])
    return nearest_trim(values, wanted, "the model")


def nearest_trim(values, wanted_ps, loop_name):
    """Code of the model's delay line table nearest wanted_ps; a delay outside the line fails."""
    delays = np.array(params.delay_table(values))
    if not delays[0] <= wanted_ps <= delays[-1]:
        raise spice.SimulationError(f"{loop_name} balances at {wanted_ps:.2f} ps of delay line, "
                                    f"outside 0 to {delays[-1]:.2f} ps")
    return int(np.argmin(np.abs(delays - wanted_ps)))


def transistor_trim(values, flip_ps, divider_ps, target_ps=0.0, trim=256):
    """Trim code at which the transistor bang-bang detector balances with e_k at target_ps.

    flip_ps is fb_div's delay after ref_inj at which gc_bbpd flips at the given trim, and
    divider_ps the free top level's fb to fb_div delay; the model's delay line table moves the
    flip to other codes.
    """
    wanted = params.delay_table(values)[trim] + divider_ps - flip_ps + target_ps
    return nearest_trim(values, wanted, "the transistor loop")


def rest_fine_shift(values, target_ps, slope_ps):
    """Fine codes from the free ring's 4 GHz code to the code at which e_k rests at target_ps.

    Each injection leaves e_k+1 = carry * e_k + N * T + mux_residue - T_ref, so e_k rests at
    target_ps when N * T = T_ref - mux_residue + (1 - carry) * target_ps.
    """
    if not slope_ps > 0:
        raise ValueError(f"fine slope {slope_ps} is not usable")
    carry = values["injection_carry"]
    return ((1 - carry) * target_ps - values["mux_residue_ps"]) / (N * slope_ps)


def step_size_ps(slope_ps):
    if not slope_ps > 0:
        raise ValueError(f"fine slope {slope_ps} is not usable")
    return N * STEP_LSB * slope_ps


def edge_starts(first_ps, count, phase_index, phase_ps, freq_index, freq_ps):
    """Start of each reference edge: a period of REF_PERIOD_PS, every edge from phase_index on
    later by phase_ps, and a period longer by freq_ps from edge freq_index on."""
    if not (0 < phase_index < count and 0 < freq_index < count and phase_index != freq_index):
        raise ValueError(f"steps at edges {phase_index} and {freq_index} of {count} are not "
                         "usable")
    index = np.arange(count)
    return (first_ps + index * REF_PERIOD_PS + np.where(index >= phase_index, phase_ps, 0.0)
            + np.maximum(index - freq_index + 1, 0) * freq_ps)


def reference_source(vdd, first_fall_ps, starts_ps):
    """The reference through 200 ohm: high from the start, falling at first_fall_ps, then one
    pulse of half the nominal period from each start."""
    ramp = REF_RAMP_PS
    points = [(0.0, vdd), (first_fall_ps, vdd), (first_fall_ps + ramp, 0.0)]
    for start in starts_ps:
        if start < points[-1][0]:
            raise spice.SimulationError(f"reference edge at {start:.1f} ps overlaps the last one")
        high = start + REF_PERIOD_PS / 2
        points += [(start, 0.0), (start + ramp, vdd), (high, vdd), (high + ramp, 0.0)]
    text = " ".join(f"{t:.4f}p {v:.4g}" for t, v in points)
    return f"vref ref_src 0 pwl({text})"


# ---- transistor runs

def gain_writes(schedule, address=ADDR_GAIN_NARROW):
    """Wrapper lines that write each later gain so that edge k's decision uses it.

    lck's first two rises after reset take the first gains and the control word, and the rise
    after edge k takes edge k's decision. A register written at one rise is used from the next,
    so the write for edge k lands at the rise after edge k - 1.
    """
    edges = [edge for edge, _ in schedule]
    if not schedule or edges[0] != 0 or any(b <= a for a, b in zip(edges, edges[1:])):
        raise ValueError(f"gain schedule {schedule} does not start at edge 0 and rise")
    if len(edges) > 1 and edges[1] < 2:
        raise ValueError("the second gains can take effect from edge 2 at the earliest")
    lines = []
    landed = 2
    for edge, data in schedule[1:]:
        rise = edge + 1
        lines += [f"    repeat ({rise - landed - 1}) @(posedge core.lck);" if rise - landed > 1
                  else None,
                  "    #1;" if rise - landed > 1 else None,
                  "    force core.ctrl.reg_write = 1'b1;",
                  f"    force core.ctrl.reg_addr = 4'd{address};",
                  f"    force core.ctrl.reg_wdata = 16'h{data:04x};",
                  "    @(posedge core.lck);",
                  "    #1;",
                  "    force core.ctrl.reg_write = 1'b0;"]
        landed = rise
    return "\n".join(line for line in lines if line is not None)


def wrapper_image(name, codes, band, schedule=REST_GAINS):
    folder = spice.workdir()
    path = folder / "agree_logic.sv"
    spice.replace_whole(path, WRAPPER.format(first_address=ADDR_GAIN_NARROW,
                                             first_data=schedule[0][1],
                                             second_address=ADDR_CONTROL,
                                             second_data=HOLD_TRIM,
                                             later_writes=gain_writes(schedule)))
    parameters = {"N": N, "BAND_PRESET": band, "FINE_PRESET": codes["fine"],
                  "TRIM_PRESET": codes["trim"]}
    return loop.compile_logic(name, "agree_logic", [str(path)] + loop.LOGIC_SOURCES, parameters)


def top_run(env, name, band, codes, source, stop_ps, step_ps=loop.TRANSISTOR_STEP_PS):
    """The top level on transistors with the logic; returns the log, the waves and the seconds.

    The deck's own reference clock starts after the run, so source alone drives ref_src.
    """
    folder = spice.workdir() / name
    folder.mkdir(parents=True, exist_ok=True)
    image = wrapper_image(f"{name}/agree_logic", codes, band)
    deck = loop.transistor_deck(env, Path(image).name, 1e6, stop_ps, step_ps)
    lines = [line for line in deck.splitlines() if line.startswith("vref ref_src 0 ")]
    if len(lines) != 1 or deck.count(lines[0]) != 1:
        raise spice.SimulationError("the top-level deck does not hold one vref source on ref_src")
    deck = deck.replace(lines[0], source)
    started = time.time()
    noise.simulate(f"{name}/loop", deck)
    seconds = time.time() - started
    wave = loop.waves(folder / "waves.txt", name, loop.TRANSISTOR_SIGNALS, step_ps)
    return loop.read_log(folder / "loop_logic.log", allow_empty=True), wave, seconds


def step_run(env, band, codes, source, stop):
    """The stepped run; a run that stalls on a time step is repeated at the next largest step.

    The reference's pwl corners are breakpoints, where the top level once stalled
    (doc/notes/agree-bench.rst). Returns the log, waves and seconds.
    """
    for attempt, step in enumerate(STEP_SETTINGS):
        try:
            return top_run(env, "step", band, codes, source, stop, step)
        except spice.SimulationError:
            text = (spice.workdir() / "step" / "loop.log").read_text(errors="replace")
            if "Timestep too small" not in text or attempt + 1 == len(STEP_SETTINGS):
                raise
            spice.progress(f"step: the run stalled on its time step at a {step:g} ps largest "
                           "step; repeating it at the next")
    raise spice.SimulationError("step: no time-step settings to try")


def free_edges(wave, vdd):
    """Period after FREE_SETTLE_PS in ps, each Nth edge of the free ring with its count of fb rises
    from the start, and fb to fb_div after FREE_SETTLE_PS in ps."""
    fb = loop.rising(wave, "fb", vdd)
    fb_div = loop.rising(wave, "fb_div", vdd)
    settled = fb[fb > FREE_SETTLE_PS * 1e-12]
    if settled.size < 8 or fb_div.size < 1:
        raise spice.SimulationError("free ring: the ring or its divider did not run")
    period = float(np.mean(np.diff(settled))) * 1e12
    late = fb_div[fb_div > FREE_SETTLE_PS * 1e-12]
    if late.size < 1:
        raise spice.SimulationError("free ring: no divider edge after it settled")
    divider = float(late[0] - fb[np.searchsorted(fb, late[0]) - 1]) * 1e12
    nth = []
    for edge in fb_div:
        index = int(np.searchsorted(fb, edge)) - 1
        if index >= 1:
            nth.append({"nth_ps": fb[index] * 1e12, "rises": index})
    if not nth:
        raise spice.SimulationError("free ring: no fb edge before a divider edge")
    return period, nth, divider


def first_injection(nth, fine, period_ps, slope_ps, fine_run, earliest_ps):
    """The free ring's first Nth edge at or after earliest_ps, moved to another fine code.

    Every period before an edge moves by the slope for each code, and edges after the run follow
    the last one at N periods.
    """
    shift = fine - fine_run
    edges = [loop.predicted_nth(dict(edge, fine=fine_run), fine, slope_ps) for edge in nth]
    count = N * (period_ps + slope_ps * shift)
    last = edges[-1]
    for _ in range(4):
        last += count
        edges.append(last)
    later = [edge for edge in edges if edge >= earliest_ps]
    if not later:
        raise spice.SimulationError(f"free ring: no Nth edge after {earliest_ps:.0f} ps")
    return later[0]


def injected(ref_s, cmp_ref_falls_s, window_s):
    """True for each reference edge that the mux passed: cmp_ref falls within window_s of it."""
    ref = np.asarray(ref_s, dtype=float).ravel()
    falls = np.asarray(cmp_ref_falls_s, dtype=float).ravel()
    if ref.size == 0 or not (window_s > 0):
        raise ValueError("no reference edges or no window")
    return np.array([bool(np.any(np.abs(falls - edge) < window_s)) for edge in ref])


# ---- responses

def rest_level(errors_ps, index, rest=REST_AVERAGED):
    """Mean e_k of the rest edges just before edge index."""
    errors = np.asarray(errors_ps, dtype=float).ravel()
    if not np.all(np.isfinite(errors)):
        raise ValueError("e_k holds a value that is not finite")
    if not rest <= index <= errors.size:
        raise ValueError(f"{errors.size} edges do not hold {rest} rest edges before edge {index}")
    return float(errors[index - rest:index].mean())


def split_response(errors_ps, step_index, rest=REST_AVERAGED, before=MATCHED_EDGES,
                   length=RESPONSE_EDGES, level_index=None):
    """e_k less the rest (the mean of the rest edges before level_index, by default the step):
    before and from the step.

    Returns the before edges' deviations and the length edges' deviations from step_index on.
    """
    errors = np.asarray(errors_ps, dtype=float).ravel()
    level_index = step_index if level_index is None else level_index
    if level_index > step_index:
        raise ValueError(f"rest at edge {level_index} lies after the step at {step_index}")
    if step_index < before or step_index + length > errors.size:
        raise ValueError(f"{errors.size} edges do not hold {before} before and "
                         f"{length} from edge {step_index}")
    level = rest_level(errors, level_index, rest)
    return errors[step_index - before:step_index] - level, errors[step_index:step_index + length] - level


def at_rest(decisions):
    """True when the decisions call both ways, so the bang-bang loop dithers about its balance."""
    decisions = np.asarray(decisions).ravel()
    if decisions.size < 2 or not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("need two or more decisions of 0 or 1")
    return bool(np.any(decisions != decisions[0]))


def response_end(deviations, decisions):
    """Index of the first decision after the step's own that reverses it, or None.

    The first decision after a step is taken on the step's own edge; the response has run its
    course when the loop first calls the other way.
    """
    decisions = np.asarray(decisions).ravel()
    if decisions.size != np.asarray(deviations).size or decisions.size < 2:
        raise ValueError("need a decision for each deviation, two or more")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    turned = np.flatnonzero(decisions[1:] != decisions[0])
    return int(turned[0]) + 1 if turned.size else None


def error_pct(transistor, modelled, step_ps):
    """Worst |transistor - model| over the response as a percentage of the step."""
    a, b = noise.paired(transistor, modelled)
    if not (np.isfinite(step_ps) and step_ps != 0):
        raise ValueError(f"step {step_ps} is not usable")
    return float(np.max(np.abs(a - b)) / abs(step_ps) * 100)


def pick_start(wanted, candidates, fine_ps):
    """The model run whose state before its step best matches the transistor run's.

    wanted and each candidate hold (decisions, e_k deviations, fine deviations) on the matched
    edges. The count of unlike decisions ranks first, then the summed mismatch of e_k and of fine
    (in ps through fine_ps a code).
    """
    decisions, errors, fines = (np.asarray(part, dtype=float).ravel() for part in wanted)
    if not candidates:
        raise ValueError("no model run to choose from")
    if not fine_ps > 0:
        raise ValueError(f"fine weight {fine_ps} is not usable")
    scores = []
    for candidate in candidates:
        their = [np.asarray(part, dtype=float).ravel() for part in candidate]
        if any(a.size != b.size for a, b in zip(their, (decisions, errors, fines))):
            raise ValueError("a model run's pre-step edges do not match the transistor run's")
        mismatch = np.sum(np.abs(their[1] - errors)) + fine_ps * np.sum(np.abs(their[2] - fines))
        scores.append((int(np.sum(their[0] != decisions)), float(mismatch)))
    return min(range(len(scores)), key=lambda k: scores[k])


def model_cycles(path):
    """e_k, bb_early, fine after each decision and the reference offset of each cycle of the
    model's cycle log, and the first cycle whose reference carries the step."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"model cycle log {path}: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != 13:
        raise spice.SimulationError(f"model cycle log {path} is empty or garbled")
    offsets = table[:, 9]
    stepped = np.flatnonzero(np.abs(offsets) > 1e-9)
    if stepped.size == 0:
        raise spice.SimulationError(f"model cycle log {path} has no stepped cycle")

    # Each row holds the fine code that ran the cycle ending at its edge
    fine = table[:, 3]
    return {"e_ps": table[:, 8], "bb_early": table[:, 11].astype(int), "fine": fine,
            "fine_after": np.r_[fine[1:], np.nan], "step_row": int(stepped[0])}


def compare(errors_ps, decisions, fines, step_index, runs, length, step_ps, fine_ps):
    """One step's transistor response against the model run that meets it in the same state.

    Each loop is read against the mean of its own rest edges just before the step.
    """
    before_t, response_t = split_response(errors_ps, step_index, length=length)
    fine_t = split_response(fines, step_index, length=length)[0]
    decisions = np.asarray(decisions).ravel()
    wanted = (decisions[step_index - MATCHED_EDGES:step_index], before_t, fine_t)
    # Only runs within a step of the model's rest before their own step take part
    rest, _ = model_rest(runs[0])
    usable = [run for run in runs
              if np.all(np.abs(run["e_ps"][run["step_row"] - MATCHED_EDGES - REST_AVERAGED:
                                           run["step_row"]] - rest) <= abs(step_ps))]
    if not usable:
        raise spice.SimulationError("no model run lies within a step of its rest before the step")
    runs = usable
    candidates = []
    for run in runs:
        row = run["step_row"]
        before_m, _ = split_response(run["e_ps"], row, length=length)
        fine_m = split_response(run["fine_after"][:row + length], row, length=length)[0]
        candidates.append((run["bb_early"][row - MATCHED_EDGES:row], before_m, fine_m))
    choice = pick_start(wanted, candidates, fine_ps)
    run = runs[choice]
    row = run["step_row"]
    _, response_m = split_response(run["e_ps"], row, length=length)

    # Compare up to the later of the two first reversed decisions; the edges after it are each
    # loop's own limit cycle
    end_t = response_end(response_t, decisions[step_index:step_index + length])
    end_m = response_end(response_m, run["bb_early"][row:row + length])
    compared = None if end_t is None or end_m is None else max(end_t, end_m) + 1
    return {"transistor": response_t, "model": response_m, "compared": compared,
            "error_pct": (None if compared is None
                          else error_pct(response_t[:compared], response_m[:compared], step_ps)),
            "window_pct": error_pct(response_t, response_m, step_ps),
            "end_transistor": end_t, "end_model": end_m,
            "rest_model": rest_level(run["e_ps"], row), "model_before": candidates[choice][0],
            "transistor_fine": fine_t, "model_fine": candidates[choice][2],
            "start": run["start"]}


# ---- the bench

def characterise(env, pool):
    """Model parameters from short block runs at the corner, as the model bench makes them.

    The noise budget is left out: the model runs noiseless here.
    """
    temp = env["temp"]
    band_jobs = {}

    # The model runs at the corner's temperature only, so each row is measured there and
    # stands for both ends of the table
    def submit_rows(bands):
        for band in bands:
            if (model.TEMPS[0], band) not in band_jobs:
                job = pool.submit(model.band_row, env, temp, band)
                band_jobs.update({(end, band): job for end in model.TEMPS})

    submit_rows(model.END_BANDS)
    table_job = pool.submit(model.delay_table, env)
    apd_job = pool.submit(model.apd_offset, env)
    refinj_job = pool.submit(noise.simulate, "balance/refinj",
                             loop.balance_deck(env, BALANCE_TRIM, 600.0))
    table, ref_path, source_to_dly = table_job.result()

    # The bang-bang flip from the search, then its hysteresis from a staircase about it
    def bbpd():
        _, centre = model.bbpd_offset(env, source_to_dly, placed=True)
        return model.bbpd_hysteresis(env, source_to_dly, centre)

    bbpd_job = pool.submit(bbpd)

    # Measure bands until one holds the target within its fine range
    picked = None
    for _ in range(BAND_ROUNDS):
        bands = {key: job.result() for key, job in band_jobs.items()}
        picked = pick_band({"dco_band": bands}, temp, sorted({b for _, b in bands}))
        if picked is not None and FINE_CODES // 4 <= picked[1] <= 3 * FINE_CODES // 4:
            break
        guess, _ = model.noise_code(bands, temp)
        if all((end, guess) in bands for end in model.TEMPS):
            break
        submit_rows([guess])
    bands = {key: job.result() for key, job in band_jobs.items()}
    picked = pick_band({"dco_band": bands}, temp, sorted({b for _, b in bands}))
    if picked is None:
        raise spice.SimulationError(f"no measured band holds {TARGET_PERIOD_PS:.0f} ps")
    band, fine, slope = picked
    spice.progress(f"dco: bands {', '.join(str(b) for b in sorted({b for _, b in bands}))}; "
                   f"the model's {TARGET_PERIOD_PS:.0f} ps code is band {band} fine {fine}, "
                   f"{slope * 1e3:.3f} fs a code")

    # Characterise the ring at that code, and run the free top level there
    div_job = pool.submit(model.divider_window, env, band, fine)
    injection_job = pool.submit(model.injection, env, band, fine, pool)
    free_job = pool.submit(top_run, env, "free", band, {"fine": fine, "trim": 256},
                           "vref ref_src 0 0", FREE_STOP_PS)
    up, down = bbpd_job.result()
    values = {"corner": env["corner"], "vdd": env["vdd"], "temp_c": temp, "n": N,
              "ref_period_ps": REF_PERIOD_PS, "dco_band": bands, "dly_ps": table,
              "bbpd_offset_ps": (up + down) / 2, "bbpd_hysteresis_ps": up - down,
              "apd_offset_ps": apd_job.result()[0], "ref_path_ps": ref_path,
              "ring_thermal_ps": 0.0, "ring_flicker_ps": 0.0, "ref_jitter_ps": 0.0}
    values.update(div_job.result())
    values["mux_residue_ps"], values["injection_carry"] = injection_job.result()
    refinj = spice.need(refinj_job.result(), "t_inj") * 1e12 - loop.BALANCE_REF_START_PS
    _, free_wave, free_seconds = free_job.result()
    return values, {"band": band, "fine": fine, "slope_ps": slope, "refinj_ps": refinj,
                    "free_wave": free_wave, "free_seconds": free_seconds}


def model_step_runs(binary, table, folder, band, fine, trim, kind, step_ps):
    """The model with a phase or freq step: from its own rest at MODEL_PHASES successive cycles,
    and from each of START_OFFSETS codes after each of START_SETTLES cycles.

    A run from an offset that slips or fails a check is left out and counted; every run from
    the model's own rest must pass.
    """
    if kind not in ("phase", "freq"):
        raise ValueError(f"no {kind} step in the model")
    starts = [(0, MODEL_SETTLE + phase) for phase in range(MODEL_PHASES)]
    starts += [(offset, settle) for offset in START_OFFSETS for settle in START_SETTLES]
    runs, dropped = [], 0
    for index, (offset, settle) in enumerate(starts):
        name = f"{kind}{index}"
        log = (folder / f"{name}_cycles.txt").resolve()
        step = {f"{kind}_step_ps": step_ps}
        result, _ = simulate.run(binary, table, "warm", folder, name, band=band,
                                 fine=fine + offset, trim=trim, settle=settle, hold=MODEL_HOLD,
                                 gain_narrow=WIDE_GAINS, hold_trim=True, noiseless=True,
                                 cycles=log, **step)
        failed = (result["failures"] or result.get("warm_slips", 1)
                  or result.get("warm_lock_lost", 1))
        if failed and index < MODEL_PHASES:
            raise spice.SimulationError(f"model {name}: {result['failures']:.0f} failed checks, "
                                        f"{result.get('warm_slips', -1):.0f} slips")
        if failed:
            dropped += 1
            continue
        cycles = model_cycles(log)
        if cycles["step_row"] < MATCHED_EDGES + REST_AVERAGED:
            raise spice.SimulationError(f"model {name}: the step came at cycle "
                                        f"{cycles['step_row']}, before its matched edges")
        runs.append(dict(cycles, start=(offset, settle)))
    spice.progress(f"model: {len(runs)} {kind} step runs, {dropped} from an offset start left "
                   "out for a slip or a failed check")
    return runs


def model_rest(run):
    """Mean e_k and fine of the model's own limit cycle before its step."""
    row = run["step_row"]
    if row < MODEL_REST_CYCLES:
        raise spice.SimulationError(f"the model's step at cycle {row} leaves no rest before it")
    return (float(np.mean(run["e_ps"][row - MODEL_REST_CYCLES:row])),
            float(np.mean(run["fine"][row - MODEL_REST_CYCLES:row])))


def body():
    env = spice.corner()
    folder = spice.workdir()
    vdd = env["vdd"]
    started = time.time()
    spice.progress(f"agree: corner {env['corner']}, {vdd} V, {env['temp']:g} C; e_k and codes "
                   "from the transistor schematic and from the model fitted to block runs at "
                   "this corner")

    # Build the model while the blocks are measured
    pool = ThreadPoolExecutor(4 * WORKERS)
    noise.processes(WORKERS)
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    build_job = pool.submit(simulate.build, model_folder / "build")
    try:
        values, ring = characterise(env, pool)
        binary = build_job.result()
    finally:
        pool.shutdown(cancel_futures=True)
    params_path = folder / "model.params"
    model.write_params(params_path, values)
    values = params.read(params_path)
    table = model_folder / "model.tab"
    params.write_table(values, table)
    spice.progress("model: parameters written to " + str(params_path) + "; the model runs "
                   "without noise, so its jitter sources are written as 0")
    for key in model.SCALAR_KEYS[4:10] + ("bbpd_hysteresis_ps",):
        spice.progress(f"model: {key} {values[key]:.4f}")

    # Trim: each loop at its own balance, both resting at the model's e_k
    band, fine_model, slope = ring["band"], ring["fine"], ring["slope_ps"]
    trim_model = balanced_trim(values)
    target = -values["apd_offset_ps"]
    period, nth, divider = free_edges(ring["free_wave"], vdd)
    trim = transistor_trim(values, loop.bbpd_flip(env), divider, target)
    spice.progress(f"trim: {trim_model} balances the model's detectors and {trim} the transistor "
                   f"bang-bang detector at e_k {target:+.3f} ps (fb_div {divider:.3f} ps after fb); "
                   "each loop holds its own")

    # Fine: the free top level's 4 GHz code, moved up by REST_LEAD_PS
    # The model's mux residue puts the rest 0.5 and 3 codes below the free code at tt and ss,
    # where the transistor loop rested above it, so the model's residue does not place it.
    shift = rest_fine_shift(values, target, slope)
    free_fine = fine_model + (TARGET_PERIOD_PS - period) / slope
    lead = int(round(REST_LEAD_PS / (N * slope)))
    fine = int(round(free_fine)) + lead
    if not 0 < fine < FINE_CODES - 1:
        raise spice.SimulationError(f"the transistor run's start code {fine} is out of range")
    spice.progress(f"free ring: the top level runs {period:.4f} ps at fine {fine_model} "
                   f"({ring['free_seconds']:.0f} s), so its 4 GHz code is {free_fine:.1f} and the "
                   f"transistor run starts {lead} codes above it at fine {fine}; the model's "
                   f"residue and carry would rest it {shift - lead:+.1f} codes from there")

    # Gains through the register block
    rest_gains = ", ".join(f"{data:#06x} from edge {edge}" for edge, data in REST_GAINS)
    spice.progress(f"gains: the transistor loop writes the narrow gear's register (address "
                   f"{ADDR_GAIN_NARROW}) through gc_ctrl's register port with {rest_gains} "
                   f"(ki {', '.join(str(data >> 8) for _, data in REST_GAINS)} eighths of an "
                   f"LSB a decision), and {HOLD_TRIM:#06x} to the control register (address "
                   f"{ADDR_CONTROL}, trim held); the model writes {WIDE_GAINS:#06x} (kp 15, ki 8, "
                   "the wide gear's gains) and holds trim; both steps run at ki 8, one LSB a "
                   "decision, where the narrow gear's own ki 1 would take 64 cycles")

    # Place the reference on the free ring's edge, then step its period and its phase
    step_ps = step_size_ps(slope)
    earliest = FIRST_FALL_PS + INJECTION_LEAD_PS + REF_PERIOD_PS
    nth_edge = first_injection(nth, fine, period, slope, fine_model, earliest)
    first = nth_edge - target - ring["refinj_ps"]
    freq_index = REST_EDGES
    phase_index = freq_index + RESPONSE_EDGES
    count = phase_index + PHASE_EDGES
    starts = edge_starts(first, count, phase_index, step_ps, freq_index, step_ps)
    stop = starts[-1] + 0.6 * REF_PERIOD_PS
    spice.progress(f"step: the reference meets the ring's Nth edge at {nth_edge:.2f} ps; from "
                   f"edge {freq_index} on its period grows by {step_ps:.4f} ps ({STEP_LSB} LSB "
                   f"of fine, frequency step), and every edge from edge {phase_index} on comes "
                   f"{step_ps:.4f} ps later still (phase step)")
    log, wave, seconds = step_run(env, band, {"fine": fine, "trim": trim},
                                  reference_source(vdd, FIRST_FALL_PS, starts), stop)
    spice.progress(f"step: {count} reference cycles on transistors took {seconds:.0f} s")

    # Transistor e_k and decisions
    ref = loop.reference_edges(wave, vdd, first - REF_RAMP_PS, 0)
    if ref.size != count:
        raise spice.SimulationError(f"step: {ref.size} reference edges, {count} placed")
    fb = loop.rising(wave, "fb", vdd)
    errors = measure.e_k(fb, ref)
    falls = measure.crossings(wave["t"], wave["cmp_ref"], vdd / 2, "fall")
    passed = injected(ref, falls, TARGET_PERIOD_PS / 2 * 1e-12)
    decisions = loop.decisions_at(log, ref * 1e12, "bb_early")
    fines = loop.decisions_at(log, ref * 1e12, "fine")
    spice.progress("step: e_k " + " ".join(f"{e:.3f}" for e in errors) + " ps")
    spice.progress("step: injected " + "".join(str(int(p)) for p in passed)
                   + ", bb_early " + "".join(str(d) for d in decisions)
                   + ", fine after each " + " ".join(str(f) for f in fines))
    if not np.all(passed[1:]):
        raise spice.SimulationError("step: the mux did not pass every reference edge after the "
                                    "first")

    # Rest: the loop dithers before the frequency step
    if not at_rest(decisions[freq_index - REST_CHECKED:freq_index]):
        raise spice.SimulationError(f"the transistor loop was not at rest before the frequency "
                                    f"step: its last {REST_CHECKED} decisions all read "
                                    f"{decisions[freq_index - 1]}")

    # The model from its own rest or a walk, each step placed where its state matches
    fine_ps = N * slope
    phase_runs = model_step_runs(binary, table, model_folder, band, fine_model, trim_model,
                                 "phase", step_ps)
    freq_runs = model_step_runs(binary, table, model_folder, band, fine_model, trim_model,
                                "freq", step_ps)
    freq = compare(errors, decisions, fines, freq_index, freq_runs, RESPONSE_EDGES, step_ps,
                   fine_ps)
    phase = compare(errors, decisions, fines, phase_index, phase_runs, PHASE_EDGES, step_ps,
                    fine_ps)

    # Balance: trim and e_k at rest in each loop
    rest_transistor = rest_level(errors, freq_index)
    rest_model, rest_model_fine = model_rest(freq_runs[0])
    rest_fine = float(np.mean(fines[freq_index - REST_AVERAGED:freq_index]))
    spice.progress(f"balance: e_k rests at {rest_transistor:+.3f} ps on transistors and "
                   f"{rest_model:+.3f} ps in the model (mean of its last {MODEL_REST_CYCLES} "
                   f"cycles at fine {rest_model_fine:.1f}), both aimed at {target:+.3f} ps; fine "
                   f"rests at {rest_fine:.1f} on transistors, {rest_fine - free_fine:+.1f} codes "
                   f"from the free ring's 4 GHz code and {rest_fine - free_fine - shift:+.1f} "
                   "from where the model's residue puts it")
    spice.figure("balance_trim_codes", trim - trim_model)
    spice.figure("balance_e_k_ps", rest_transistor - rest_model)
    spice.figure("rest_e_k_transistor_ps", rest_transistor)
    spice.figure("rest_e_k_model_ps", rest_model)
    spice.figure("rest_fine_walk_codes", rest_fine - free_fine)

    # Compare
    for name, result in (("frequency", freq), ("phase", phase)):
        offset, settle = result["start"]
        spice.progress(f"{name} step: the model's step placed {settle} cycles after a start "
                       f"{offset:+d} codes from fine {fine_model}, where its decisions, e_k and "
                       "fine before the step read "
                       + "".join(str(d) for d in result["model_before"]) + ", fine "
                       + " ".join(f"{f:+.1f}" for f in result["model_fine"])
                       + " against the transistor run's fine "
                       + " ".join(f"{f:+.1f}" for f in result["transistor_fine"]))
        spice.progress(f"{name} step, transistors: "
                       + " ".join(f"{e:+.3f}" for e in result["transistor"]) + " ps")
        spice.progress(f"{name} step, model:       "
                       + " ".join(f"{e:+.3f}" for e in result["model"]) + " ps")
        spice.progress(f"{name} step: first reversed decision at edge {result['end_transistor']} "
                       f"on transistors and {result['end_model']} in the model")

    # Each response must run its course on both sides before it is compared
    for name, result, length in (("frequency", freq, RESPONSE_EDGES),
                                 ("phase", phase, PHASE_EDGES)):
        for side in ("transistor", "model"):
            if result[f"end_{side}"] is None:
                raise spice.SimulationError(f"the {side} loop's response to the {name} step did "
                                            f"not run its course within {length} edges")

    # Figures
    spice.progress("figures: each error is the worst |transistor - model| of e_k less its rest "
                   "from its step up to the later of the two first reversed decisions "
                   f"({freq['compared']} edges for the frequency step, {phase['compared']} for "
                   "the phase step) as a share of the step, and model_error_pct the worse of "
                   "the two; over all the run's edges after each step they would read "
                   f"{freq['window_pct']:.1f} and {phase['window_pct']:.1f} %; the trim offset "
                   "release is not run (doc/notes/agree-bench.rst)")
    spice.figure("step_ps", step_ps)
    spice.figure("phase_error_pct", phase["error_pct"])
    spice.figure("freq_error_pct", freq["error_pct"])
    spice.figure("model_error_pct", max(phase["error_pct"], freq["error_pct"]))
    spice.figure("first_error_ps", errors[0])
    spice.figure("response_end_transistor", freq["end_transistor"])
    spice.figure("response_end_model", freq["end_model"])
    spice.figure("transistor_cycles", count)
    spice.figure("bench_minutes", (time.time() - started) / 60)


if __name__ == "__main__":
    spice.main(body)
