"""Divider bench"""

import math
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from spice import SimulationError, corner, figure, header, main, progress, read_table, run, workdir  # noqa: E402

SEQUENCE = (15, 16, 17, 18, 19, 14)
RESET_RELEASE = 0.5e-9
STOP_LIMIT = 60e-9
TOP_FREQUENCY = 4.75e9
BAND_SLOPE = 0.034
BAND_TRIES = 6
STEP = "2p"
FALLBACK_STEP = "1p"
WINDOW_N = 16
REF_RAMP = 31.25e-12
FINE_BITS = 12
PERIOD_START = 0.8e-9
SETTLED_PERIODS = 8
ALIGN_EDGE = 0.35e-9
ALIGN_EDGE_PULSE = (0.35e-9, 0.4e-9)
WINDOW_VECTORS = ["fb", "selb", "xdco.sel", "xdco.mx", "fb_div", "apw", "ref_inj"]
COUNT_VECTORS = (["ck", "fb", "fb_div", "fb_count", "apw", "xdiv.win_latch"]
                 + [f"xdiv.cnt{bit}" for bit in range(5)])


def names(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


def code_sources(band, fine):
    return (spice.code_sources("band", band, 5, "{vdd}") + "\n"
            + spice.code_sources("fine", fine, FINE_BITS, "{vdd}"))


def logic_input(node, level):
    """A static logic level on node through the kit's output stage."""
    return f"v{node}_in {node}_in 0 {level}\n{spice.code_driver(node, f'{node}_in')}"


def ring(ref_inj, selb):
    return (f"xdco {ref_inj} {selb} {names('band', 5)} {names('fine', FINE_BITS)} "
            f"fb ck cmp_ref cmp_fb ck_early vdd 0 gc_dco")


def ring_loads():
    return """
* load cmp_ref and cmp_fb with the detector inputs
Nlrp lr cmp_ref vdd vdd pmos_lvt l=20n nfin=2
Nlrn lr cmp_ref 0 0 nmos_lvt l=20n nfin=2
Nlrlp lrl lr vdd vdd pmos_lvt l=20n nfin=2
Nlrln lrl lr 0 0 nmos_lvt l=20n nfin=2
Nlfp lf cmp_fb vdd vdd pmos_lvt l=20n nfin=2
Nlfn lf cmp_fb 0 0 nmos_lvt l=20n nfin=2
Nlflp lfl lf vdd vdd pmos_lvt l=20n nfin=2
Nlfln lfl lf 0 0 nmos_lvt l=20n nfin=2
Cw_lr lr 0 {cwire*cspread}
Cw_lf lf 0 {cwire*cspread}

* load ck with the output buffer input
Nlcp lck ck vdd vdd pmos_lvt l=20n nfin=2
Nlcn lck ck 0 0 nmos_lvt l=20n nfin=2
Cw_lck lck 0 {cwire*cspread}

* add inter-block wires as in gc_mdll
Cw_ref_inj ref_inj 0 {4*cwire*cspread}
Cw_fb fb 0 {4*cwire*cspread}
Cw_ck ck 0 {4*cwire*cspread}
Cw_ck_early ck_early 0 {4*cwire*cspread}
"""


def ring_and_divider():
    return f"""
Vdd vdd 0 {{vdd}}
{ring("ref_inj", "selb")}
xdiv ck fb n0 n1 n2 n3 n4 inj_en selb apw fb_div ck_early fb_count vdd 0 gc_div
{ring_loads()}
* load apw with the detector tail and precharge gates
Nlap lap apw vdd vdd pmos_lvt l=20n nfin=6
Nlan lap apw 0 0 nmos_lvt l=20n nfin=8

* load fb_div with the bang-bang flop input
Nldp ldv fb_div vdd vdd pmos_lvt l=20n nfin=2
Nldn ldv fb_div 0 0 nmos_lvt l=20n nfin=1

Cw_selb selb 0 {{4*cwire*cspread}}
Cw_apw apw 0 {{4*cwire*cspread}}
Cw_fb_div fb_div 0 {{4*cwire*cspread}}

* load fb_count with the logic's input
{spice.logic_load("fb_count")}
Cw_fb_count fb_count 0 {{4*cwire*cspread}}
"""


def run_stepped(name, make_deck):
    """Run a deck at STEP, and once more at FALLBACK_STEP if ngspice gives up on its time step."""
    for step in (STEP, FALLBACK_STEP):
        try:
            return run(name, make_deck(step))
        except SimulationError:
            log_path = workdir() / f"{name}.log"
            log = log_path.read_text(errors="replace")
            if "Timestep too small" not in log or step == FALLBACK_STEP:
                raise
            log_path.replace(log_path.with_name(f"{name}_{step}.log"))
            progress(f"{name}: time step too small at {step}, running again at {FALLBACK_STEP}")
    raise SimulationError(f"{name}: no time step left")


def divide_inputs(divide):
    """n0..n4 as steps behind an RC into the kit's output stage, set for divide at the start."""
    lines = []
    for bit in range(5):
        level = "{vdd}" if divide >> bit & 1 else "0"
        lines.append(f"vn{bit}_in n{bit}_step 0 {level}")
        lines.append(f"Rn{bit}_in n{bit}_step n{bit}_in {{1k*rspread}}")
        lines.append(f"Cn{bit}_in n{bit}_in 0 {{10f*cspread}}")
        lines.append(spice.code_driver(f"n{bit}", f"n{bit}_in"))
    return "\n".join(lines)


def sequencer(vdd):
    """Control lines that step N along SEQUENCE, once in each fb_div pulse.

    The run stops when a pulse reaches count 4 (bit 2 set while fb_div is high), N is changed
    there, and the run goes on. The count is below 8 then, so the interval that the pulse starts
    is divided by the new N, and the change lies well away from the next compare. A stop at
    count 8 disarms the next one until the following pulse. The first stop waits for fb_div low
    after RESET_RELEASE, so that the first pulse used has a real rise. The stop times print as
    change1, change2 and so on.
    """
    level = f"{vdd / 2:.4g}"
    pulse = f"stop when v(xdiv.cnt2) < {level} when v(fb_div) > {level}"
    lines = [f"stop when v(fb_div) < {level} when v(armed) > {level}", "run"]
    for index, divide in enumerate(SEQUENCE, start=1):
        lines += ["delete all", pulse, "resume", f"let change{index} = time[length(time)-1]",
                  f"print change{index}"]
        lines += [f"alter vn{bit}_in dc = {vdd if divide >> bit & 1 else 0:.4g}" for bit in range(5)]
        lines += ["delete all", f"stop when v(xdiv.cnt3) < {level}", "resume"]
    lines += ["delete all", pulse, "resume"]
    return "\n".join(lines)


def count_deck(name, vdd, step):
    return f"""{name} divide counts at the fastest DCO code
{header()}
.option method=trap
{code_sources(0, 0)}
{divide_inputs(SEQUENCE[-1])}
varmed armed 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 10e-12:.4e} {{vdd}})
{logic_input("inj_en", "0")}
{logic_input("ref_inj", "0")}
{ring_and_divider()}
.tran 1p {STOP_LIMIT:.4e} 0 {step} uic
.control
{sequencer(vdd)}
wrdata {name}.txt {" ".join(f"v({vector})" for vector in COUNT_VECTORS)}
.endc
.end
"""


def rising(time, values, threshold):
    """Rising crossing times as a list; a garbled wave (NaN, unequal lengths) raises."""
    return list(measure.crossings(time, values, threshold, "rise"))



def falling(time, values, threshold):
    return list(measure.crossings(time, values, threshold, "fall"))



def waves(name):
    """Time and the vectors of a window run by name; a missing column raises."""
    columns = read_table(workdir() / f"{name}.txt")
    if len(columns) != 2 * len(WINDOW_VECTORS):
        raise SimulationError(f"{name}.txt holds {len(columns)} columns, not {2 * len(WINDOW_VECTORS)}")
    return columns[0], dict(zip(WINDOW_VECTORS, columns[1::2]))



def window_margins(time, fb, sel_edges, mx, fb_div, apw, threshold, settle):
    """Least distance of the window edges from the fb edges, and the close after mx, in ring periods.

    sel_edges holds (opens, closes) pairs of rising and falling waves, selb first, so that the
    margin is the least over every listed select line.
    """
    fb_rise = rising(time, fb, threshold)
    fb_fall = falling(time, fb, threshold)
    if len(fb_rise) < 3:
        raise SimulationError("fb has fewer than three rises")
    period = (fb_rise[-1] - fb_rise[1]) / (len(fb_rise) - 2)
    fb_edges = fb_rise + fb_fall
    margins, selb_closes = [], None
    for opening, closing in sel_edges:
        opens = [edge for edge in opening if edge > settle]
        closes = [edge for edge in closing if edge > settle]
        if len(opens) < 2 or len(closes) < 2:
            raise SimulationError("fewer than two injection windows after settling")
        margins.append(min(min(abs(edge - other) for other in fb_edges) for edge in opens + closes))
        if selb_closes is None:
            selb_closes = closes
    mx_rise = rising(time, mx, threshold)
    close = min(edge - max(rise for rise in mx_rise if rise < edge) for edge in selb_closes)
    div_rise = [edge for edge in rising(time, fb_div, threshold) if edge > settle]
    div_fall = [edge for edge in falling(time, fb_div, threshold) if edge > settle]
    widths = [min(fall for fall in div_fall if fall > rise) - rise for rise in div_rise if any(fall > rise for fall in div_fall)]
    apw_rise = [edge for edge in rising(time, apw, threshold) if edge > settle]
    apw_lead = [min(rise for rise in fb_rise if rise > edge) - edge for edge in apw_rise if any(rise > edge for rise in fb_rise)]
    if not widths or not apw_lead:
        raise SimulationError("fb_div or apw has no whole pulse after settling")
    return period, [margin / period for margin in margins], close / period, min(widths), min(apw_lead)



def window_offsets(time, fb, ref_inj, threshold, settle):
    """e_k of each window after settling: the ring's own fb rise less ref_inj's rise, in seconds."""
    injected = [edge for edge in rising(time, ref_inj, threshold) if edge > settle]
    fb_rise = rising(time, fb, threshold)
    offsets = []
    for edge in injected:
        nearest = min(fb_rise, key=lambda rise: abs(rise - edge))
        offsets.append(nearest - edge)
    if not offsets:
        raise SimulationError("no reference edge after settling")
    return offsets



def rise_times(time, values, vdd, settle):
    """20 to 80 % rise time of every whole rise after settle, in seconds."""
    low = [edge for edge in rising(time, values, 0.2 * vdd) if edge > settle]
    high = rising(time, values, 0.8 * vdd)
    times = []
    for start in low:
        ends = [edge for edge in high if edge > start]
        if ends:
            times.append(ends[0] - start)
    if len(times) < 2:
        raise SimulationError("fewer than two whole rises after settling")
    return times



def count_results(time, ck, fb, fb_div, threshold, changes):
    """Count, fb_div width in ring periods and fb to fb_div delay of each interval of SEQUENCE.

    changes holds the time at which each N of SEQUENCE was set, inside an fb_div pulse. Its
    interval runs from the fb_div rise before the change to the next one. A wrong count, a wrong
    width or a missing interval is an error of its kind. The width is right when it rounds to
    floor(N/2) periods of ck within the interval.
    """
    if len(changes) != len(SEQUENCE):
        raise SimulationError(f"{len(changes)} change times for {len(SEQUENCE)} ratios")
    ck_rise = rising(time, ck, threshold)
    fb_rise = rising(time, fb, threshold)
    div_rise = rising(time, fb_div, threshold)
    div_fall = falling(time, fb_div, threshold)
    errors = width_errors = 0
    widths, delays = [], []
    for divide, change in zip(SEQUENCE, changes):
        starts = [edge for edge in div_rise if edge < change]
        stops = [edge for edge in div_rise if edge > change]
        if not starts or not stops:
            progress(f"N {divide}: no whole interval")
            errors += 1
            width_errors += 1
            continue
        start, stop = starts[-1], stops[0]
        edges = [edge for edge in ck_rise if start < edge <= stop]
        falls = [edge for edge in div_fall if start < edge < stop]
        before = [edge for edge in fb_rise if edge < start]
        if len(edges) < 2 or not falls or not before:
            raise SimulationError(f"N {divide}: no ck, fb or fb_div edges in its interval")
        period = (edges[-1] - edges[0]) / (len(edges) - 1)
        width = (falls[0] - start) / period
        delay = start - before[-1]
        widths.append(width)
        delays.append(delay)
        errors += len(edges) != divide
        width_errors += round(width) != divide // 2
        progress(f"N {divide}: {len(edges)} ck periods, fb_div {width:.2f} periods wide, "
                 f"{delay * 1e12:.1f} ps after fb")
    return errors, width_errors, widths, delays


def copy_errors(time, fb_div, fb_count, threshold, settle):
    """Intervals between fb_div rises after settle in which fb_count does not rise exactly once,
    and the longest delay from an fb_div rise to the fb_count rise of its interval, in seconds.
    """
    div_rise = [edge for edge in rising(time, fb_div, threshold) if edge > settle]
    copy_rise = rising(time, fb_count, threshold)
    if len(div_rise) < 2:
        raise SimulationError("fewer than two fb_div rises after settling")
    errors, delays = 0, []
    for start, stop in zip(div_rise, div_rise[1:]):
        inside = [edge for edge in copy_rise if start <= edge < stop]
        if len(inside) == 1:
            delays.append(inside[0] - start)
        else:
            errors += 1
    return errors, max(delays) if delays else float("nan")


def carry_timing(time, ck, bits, win_latch, apw, threshold, start):
    """Longest carry into bit 4 and least lead of the compare over the ck rise that raises apw.

    bits holds cnt0 to cnt4. A carry ends on a fall of cnt4 and is traced back through the last
    rise of each lower bit before it to the ck rise that started it, so that a carry longer than
    a period is still measured whole. The lead runs from the last win_latch rise to the ck rise
    that raises apw. Both are in seconds, and only events after start count.
    """
    if len(bits) != 5:
        raise SimulationError(f"{len(bits)} count bits, not 5")
    ck_rise = rising(time, ck, threshold)
    lower = [rising(time, bit, threshold) for bit in bits[:4]]
    carries = []
    for fall in falling(time, bits[4], threshold):
        edge = fall
        for rises in [*reversed(lower), ck_rise]:
            earlier = [rise for rise in rises if rise < edge]
            if not earlier:
                break
            edge = earlier[-1]
        else:
            if edge > start:
                carries.append(fall - edge)
    latch_rise = rising(time, win_latch, threshold)
    leads = []
    for rise in rising(time, apw, threshold):
        edges = [edge for edge in ck_rise if edge < rise]
        if rise < start or not edges:
            continue
        latches = [edge for edge in latch_rise if edge < edges[-1]]
        if latches:
            leads.append(edges[-1] - latches[-1])
    if not carries or not leads:
        raise SimulationError("the count run holds no whole carry into bit 4 or no apw rise")
    return max(carries), min(leads)


def run_counts(threshold):
    vdd = 2 * threshold
    values = run_stepped("count", lambda step: count_deck("count", vdd, step))
    changes = [values.get(f"change{index}") for index in range(1, len(SEQUENCE) + 1)]
    columns = read_table(workdir() / "count.txt")
    if len(columns) != 2 * len(COUNT_VECTORS):
        raise SimulationError(f"count.txt holds {len(columns)} columns, not {2 * len(COUNT_VECTORS)}")
    time = columns[0]
    wave = dict(zip(COUNT_VECTORS, columns[1::2]))
    ck, fb, fb_div = wave["ck"], wave["fb"], wave["fb_div"]
    fb_rise = [edge for edge in rising(time, fb, threshold) if edge > PERIOD_START]
    if len(fb_rise) < 8:
        raise SimulationError("the ring ran fewer than eight periods in the count run")
    period = (fb_rise[-1] - fb_rise[0]) / (len(fb_rise) - 1)
    changes = [change for change in changes if change is not None]
    bits = [wave[f"xdiv.cnt{bit}"] for bit in range(5)]
    carry, lead = carry_timing(time, ck, bits, wave["xdiv.win_latch"], wave["apw"], threshold, PERIOD_START)
    progress(f"longest carry into bit 4 {carry * 1e12:.1f} ps, least compare lead {lead * 1e12:.1f} ps")
    # Judge the copy from the fb_div rise that opens the first counted interval
    opened = [edge for edge in rising(time, fb_div, threshold) if changes and edge < changes[0]]
    if not opened:
        raise SimulationError("no fb_div rise before the first change of N")
    copies = copy_errors(time, fb_div, wave["fb_count"], threshold, opened[-1] - 1e-12)
    progress(f"fb_count: {copies[0]} intervals without exactly one rise, latest "
             f"{copies[1] * 1e12:.1f} ps after fb_div")
    return (period, count_results(time, ck, fb, fb_div, threshold, changes), (carry / period, lead / period),
            copies)


def inject_enable(inject):
    """inj_en through the kit's output stage, low at first and raised at inject unless it is None.

    The runs with injection off and on then start alike, so that the divider settles into the
    same count in each, and the window that follows the raise is the first to inject.
    """
    if inject is None:
        return logic_input("inj_en", "0")
    return (f"vinj_en_in inj_en_in 0 pwl(0 0 {inject:.4e} 0 {inject + 20e-12:.4e} {{vdd}})\n"
            + spice.code_driver("inj_en", "inj_en_in"))


def window_deck(name, band, inject, reference_lines, vdd, ring_period, step):
    """The ring at band, fine 0, with the divider at WINDOW_N and the reference through gc_refbuf.

    inject is None for a run with injection off, or the time at which inj_en rises.

    With inject off the run ends once the first window after RESET_RELEASE has closed and the
    ring has run SETTLED_PERIODS periods after PERIOD_START, so that it gives the ring period and
    that window's Nth fb rise. With inject on it ends at the fb fall after the second window
    closes.
    """
    level = f"{vdd / 2:.4g}"
    if inject is not None:
        stops = [f"stop when v(selb) < {level} when v(armed) > {level}", f"stop when v(selb) > {level}",
                 f"stop when v(selb) < {level}", f"stop when v(selb) > {level}", f"stop when v(fb) < {level}"]
        timer = RESET_RELEASE
    else:
        stops = [f"stop when v(apw) > {level} when v(armed) > {level}",
                 f"stop when v(apw) < {level} when v(timer) > {level}"]
        timer = PERIOD_START + (SETTLED_PERIODS + 1.5) * 1.1 * ring_period
    control = [stops[0], "run"]
    for line in stops[1:]:
        control += ["delete all", line, "resume"]
    return f"""{name} injection window, reference through gc_refbuf
{header()}
.option method=trap
{code_sources(band, 0)}
{static_divide(WINDOW_N)}
{inject_enable(inject)}
{reference_lines}
varmed armed 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 10e-12:.4e} {{vdd}})
vtimer timer 0 pwl(0 0 {timer:.4e} 0 {timer + 10e-12:.4e} {{vdd}})
{ring_and_divider()}
.tran 1p {STOP_LIMIT:.4e} 0 {step} uic
.control
{chr(10).join(control)}
wrdata {name}.txt {" ".join(f"v({vector})" for vector in WINDOW_VECTORS)}
.endc
.end
"""


def static_divide(divide):
    return "\n".join(logic_input(f"n{bit}", "{vdd}" if divide >> bit & 1 else "0") for bit in range(5))


def reference(pulses):
    """ref_inj from gc_refbuf, its input a 200 ohm source with 25 ps edges.

    pulses holds (start, width) pairs, each start being where the source's rising ramp begins.
    """
    points = ["0 0"]
    for start, width in pulses:
        points += [f"{start:.6e} 0", f"{start + REF_RAMP:.6e} {{vdd}}",
                   f"{start + REF_RAMP + width:.6e} {{vdd}}", f"{start + 2 * REF_RAMP + width:.6e} 0"]
    return f"""
Vref ref_src 0 pwl({' '.join(points)})
Rref ref_src ref {{200*rspread}}
xref ref ref_inj ref_pd lck_ref vdd 0 gc_refbuf
Nlpp lpd ref_pd vdd vdd pmos_lvt l=20n nfin=2
Nlpn lpd ref_pd 0 0 nmos_lvt l=20n nfin=2
Cw_ref ref 0 {{4*cwire*cspread}}
Cw_ref_pd ref_pd 0 {{4*cwire*cspread}}
Cw_lck_ref lck_ref 0 {{4*cwire*cspread}}
"""


def alignment(time, fb, apw, ref_inj, threshold):
    """Ring period, first Nth fb rise and gc_refbuf delay from a run with injection off.

    The ring period is the mean over the fb rises after PERIOD_START, when the ring has settled
    from its start. The Nth rise is the first fb rise after the first apw rise past
    RESET_RELEASE, because from there on the divider counts whole cycles. The delay is ref_inj's
    rise less the middle of the source's ramp.
    """
    fb_rise = rising(time, fb, threshold)
    settled = [edge for edge in fb_rise if edge > PERIOD_START]
    windows = [edge for edge in rising(time, apw, threshold) if edge > RESET_RELEASE]
    injected = [edge for edge in rising(time, ref_inj, threshold) if edge > ALIGN_EDGE]
    if len(settled) < SETTLED_PERIODS + 1 or not windows or not injected:
        raise SimulationError("the alignment run holds too few fb rises, no window or no reference edge")
    nth = [edge for edge in fb_rise if edge > windows[0]]
    if not nth:
        raise SimulationError("the alignment run ends before the Nth fb rise")
    period = (settled[-1] - settled[0]) / (len(settled) - 1)
    return period, nth[0], injected[0] - ALIGN_EDGE - REF_RAMP / 2


def measure_band(band, threshold, fastest_period):
    """Ring period, Nth rise and reference path of the ring at band, fine 0, injection off."""
    name = f"band_{band}"
    vdd = 2 * threshold
    lines = reference([ALIGN_EDGE_PULSE])
    guess = fastest_period * (1 + BAND_SLOPE * band)
    run_stepped(name, lambda step: window_deck(name, band, None, lines, vdd, guess, step))
    time, wave = waves(name)
    period, nth, path = alignment(time, wave["fb"], wave["apw"], wave["ref_inj"], threshold)
    progress(f"band {band}, fine 0: {1e-9 / period:.3f} GHz")
    return period, nth, path


def find_top_code(threshold, fastest_period):
    """The slowest band that still reaches the top of the range at fine 0, with its alignment.

    Its frequency lies at most one band step above 4.75 GHz, where the fixed gate delays of the
    window take a larger share of the period than at 4.75 GHz itself. The first band is guessed
    from the fastest period with a period that grows by BAND_SLOPE a band. Each later band is
    read off a line through the two measured periods nearest the target, kept between the last
    band known to reach 4.75 GHz and the first known to miss it.
    """
    target = 1 / TOP_FREQUENCY
    band = min(31, max(0, round((target / fastest_period - 1) / BAND_SLOPE)))
    seen = {}
    for _ in range(BAND_TRIES):
        seen[band] = measure_band(band, threshold, fastest_period)
        reach = [known for known in seen if seen[known][0] <= target]
        miss = [known for known in seen if seen[known][0] > target]
        if reach and (max(reach) == 31 or max(reach) + 1 in miss):
            return max(reach), seen[max(reach)]
        if 0 in miss:
            raise SimulationError("band 0 does not reach the top of the range")
        low = max(reach) if reach else -1
        high = min(miss) if miss else 32
        nearest = sorted(((known, seen[known][0]) for known in seen), key=lambda item: abs(item[1] - target))
        (first, period1), (second, period2) = (nearest * 2)[:2]
        if period2 == period1:
            band = low + 1 if reach else high - 1
            continue
        estimate = first + (target - period1) * (second - first) / (period2 - period1)
        band = min(high - 1, max(low + 1, math.floor(estimate)))
    raise SimulationError(f"no band brackets {TOP_FREQUENCY / 1e9} GHz in {BAND_TRIES} runs")


def run_window(threshold, fastest_period):
    band, (ring_period, nth, path) = find_top_code(threshold, fastest_period)
    period = WINDOW_N * ring_period
    progress(f"window runs at band {band}, fine 0, N {WINDOW_N}; first window at {nth * 1e12:.0f} ps, "
             f"reference period {period * 1e12:.1f} ps, gc_refbuf delay {path * 1e12:.1f} ps")

    # raise inj_en after the first window and place the reference on the next two Nth rises
    vdd = 2 * threshold
    first = nth - path - REF_RAMP / 2
    lines = reference([ALIGN_EDGE_PULSE] + [(first + k * period, period / 2) for k in range(1, 3)])
    run_stepped("window", lambda step: window_deck("window", band, nth, lines, vdd, ring_period, step))
    time, wave = waves("window")
    fb, selb, sel = wave["fb"], wave["selb"], wave["xdco.sel"]
    opened = [edge for edge in falling(time, selb, threshold) if edge > RESET_RELEASE]
    if not opened:
        raise SimulationError("no injection window opened in the window run")
    settle = opened[0] - 0.25 * ring_period
    offsets = window_offsets(time, fb, wave["ref_inj"], threshold, settle)
    progress("e_k in the windows " + ", ".join(f"{offset * 1e12:.2f}" for offset in offsets) + " ps")
    lines = [(falling(time, selb, threshold), rising(time, selb, threshold)),
             (rising(time, sel, threshold), falling(time, sel, threshold))]
    result = window_margins(time, fb, lines, wave["xdco.mx"], wave["fb_div"], wave["apw"], threshold, settle)
    rises = rise_times(time, fb, 2 * threshold, settle)
    return result + (max(abs(offset) for offset in offsets), max(rises) - min(rises))


def body():
    settings = corner()
    threshold = settings["vdd"] / 2
    fastest, (errors, width_errors, widths, delays), (carry, lead), copies = run_counts(threshold)
    progress(f"corner {settings['corner']}: fastest ring period {fastest * 1e12:.1f} ps, "
             f"counted at band 0, fine 0")
    window_period, margins, close, width, apw_lead, offset, spread = run_window(threshold, fastest)
    progress(f"ring period in the window run {window_period * 1e12:.1f} ps")

    figure("count_errors", errors)
    figure("fb_div_width_errors", width_errors)
    figure("fb_div_width_min_ui", min(widths) if widths else float("nan"))
    figure("fb_div_delay_ps", max(delays) * 1e12 if delays else float("nan"))
    figure("fb_count_errors", copies[0])
    figure("fb_count_delay_ps", copies[1] * 1e12)
    figure("carry_ui", carry)
    figure("compare_lead_ui", lead)
    figure("sel_margin_ui", min(margins))
    figure("selb_margin_ui", margins[0])
    figure("sel_close_after_mx_ui", close)
    figure("window_ring_period_ps", window_period * 1e12)
    figure("window_ek_ps", offset * 1e12)
    figure("fb_rise_spread_ps", spread * 1e12)
    figure("fb_div_width_ps", width * 1e12)
    figure("apw_lead_ps", apw_lead * 1e12)


if __name__ == "__main__":
    main(body)
