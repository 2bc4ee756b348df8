"""Divider bench"""

import concurrent.futures
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from spice import SimulationError, corner, figure, header, main, progress, read_table, run, workdir  # noqa: E402

GROUPS = ((14, 19), (15, 18), (16, 17))
CYCLES_COUNTED = 3
CYCLES_SKIPPED = 1
TOP_FREQUENCY = 4.75e9
BAND_STEPS = 5
STEPS = ("2p", "1p")
FINE_STEP = ("1p",)
WORKERS = 2
WINDOW_N = 16
WINDOWS = 3
INJECT_ON = 0.3e-9
INJECT_SETUP = 0.1e-9
ALIGN_REFERENCE = 8e-9
ALIGN_STOP = 8.6e-9
REF_RAMP = 31.25e-12
FINE_BITS = 12
WINDOW_VECTORS = ["fb", "selb", "xdco.sel", "xdco.mx", "fb_div", "apw", "ref_inj"]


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
            f"fb ck cmp_ref cmp_fb vdd 0 gc_dco")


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
"""


def ring_and_divider():
    return f"""
Vdd vdd 0 {{vdd}}
{ring("ref_inj", "selb")}
xdiv ck fb n0 n1 n2 n3 n4 inj_en selb apw fb_div vdd 0 gc_div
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
"""


def reference(delay, period):
    """ref_inj from gc_refbuf, its input a 200 ohm source with 25 ps edges."""
    width = period / 2 - REF_RAMP
    return f"""
Vref ref_src 0 pulse(0 {{vdd}} {delay:.6e} {REF_RAMP:.4e} {REF_RAMP:.4e} {width:.6e} {period:.6e})
Rref ref_src ref {{200*rspread}}
xref ref ref_inj ref_pd lck_ref vdd 0 gc_refbuf
Nlpp lpd ref_pd vdd vdd pmos_lvt l=20n nfin=2
Nlpn lpd ref_pd 0 0 nmos_lvt l=20n nfin=2
Cw_ref ref 0 {{4*cwire*cspread}}
Cw_ref_pd ref_pd 0 {{4*cwire*cspread}}
Cw_lck_ref lck_ref 0 {{4*cwire*cspread}}
"""


def run_stepped(name, make_deck, steps=STEPS):
    """Run a deck at the first time step, and once more at the next if ngspice gives up."""
    for step in steps:
        try:
            return run(name, make_deck(step))
        except SimulationError:
            log = (workdir() / f"{name}.log").read_text(errors="replace")
            if "Timestep too small" not in log or step == steps[-1]:
                raise
            progress(f"{name}: time step too small at {step}, running again at {steps[-1]}")
    raise SimulationError(f"{name}: no time step left")


def segment_starts(divides, period):
    """Start time of each divide ratio's segment, long enough for the counted cycles."""
    starts, time = [], 0.0
    for divide in divides:
        starts.append(time)
        time += (CYCLES_COUNTED + CYCLES_SKIPPED + 1.2) * divide * period
    return starts + [time]


def divide_sources(divides, starts):
    """n0..n4 through the kit's output stage, each stepping at a segment start."""
    lines = []
    for bit in range(5):
        levels = ["{vdd}" if divide >> bit & 1 else "0" for divide in divides]
        points = [f"0 {levels[0]}"]
        for index in range(1, len(divides)):
            points.append(f"{starts[index] - 25e-12:.5e} {levels[index - 1]}")
            points.append(f"{starts[index]:.5e} {levels[index]}")
        lines.append(f"Vn{bit} n{bit}_in 0 pwl({' '.join(points)})")
        lines.append(spice.code_driver(f"n{bit}", f"n{bit}_in"))
    return "\n".join(lines)


def static_divide(divide):
    return "\n".join(logic_input(f"n{bit}", "{vdd}" if divide >> bit & 1 else "0") for bit in range(5))


def count_deck(name, divides, starts, step):
    stop = starts[-1]
    return f"""{name} divide counts at the fastest DCO code
{header()}
.option method=trap
{code_sources(0, 0)}
{divide_sources(divides, starts)}
{logic_input("inj_en", "0")}
{logic_input("ref_inj", "0")}
{ring_and_divider()}
.tran 1p {stop:.4e} 0 {step} uic
.control
run
wrdata {name}.txt v(ck) v(fb_div)
.endc
.end
"""


def rising(time, values, threshold):
    """Rising crossing times as a list; a garbled wave (NaN, unequal lengths) raises."""
    return list(measure.crossings(time, values, threshold, "rise"))


def falling(time, values, threshold):
    return list(measure.crossings(time, values, threshold, "fall"))


def count_errors(divides, starts, time, ck, fb_div, threshold):
    """Wrong or missing divide counts over the whole segments of one run."""
    ck_edges = rising(time, ck, threshold)
    div_edges = rising(time, fb_div, threshold)
    errors = 0
    for index, divide in enumerate(divides):
        start, stop = starts[index], starts[index + 1]
        edges = [edge for edge in div_edges if start < edge < stop][CYCLES_SKIPPED:]
        counts = [sum(1 for edge in ck_edges if first < edge <= second) for first, second in zip(edges, edges[1:])]
        wrong = sum(1 for count in counts if count != divide)
        missing = max(0, CYCLES_COUNTED - len(counts))
        progress(f"N {divide}: counts {counts}, {wrong} wrong, {missing} missing")
        errors += wrong + missing
    return errors


def run_counts(group, period):
    name = "count_" + "_".join(str(divide) for divide in group)
    starts = segment_starts(group, period)
    run_stepped(name, lambda step: count_deck(name, group, starts, step))
    time, ck, _, fb_div = read_table(workdir() / f"{name}.txt")
    return group, starts, time, ck, fb_div


def free_run_deck(name, band, fine, threshold, step):
    return f"""{name} free-running DCO
{header()}
.option method=trap
{code_sources(band, fine)}
Vdd vdd 0 {{vdd}}
{logic_input("selb", "{vdd}")}
{logic_input("ref_inj", "0")}
{ring("ref_inj", "selb")}
{ring_loads()}
* load fb with the divider input
Nlbp lfb fb vdd vdd pmos_lvt l=20n nfin=2
Nlbn lfb fb 0 0 nmos_lvt l=20n nfin=2
Nlblp lfbl lfb vdd vdd pmos_lvt l=20n nfin=2
Nlbln lfbl lfb 0 0 nmos_lvt l=20n nfin=2
.tran 1p 4.2n 0 {step} uic
.meas tran {name}_first when v(fb)={threshold} rise=4
.meas tran {name}_last when v(fb)={threshold} rise=8
.end
"""


def frequency_at(name, band, fine, threshold):
    values = run_stepped(name, lambda step: free_run_deck(name, band, fine, threshold, step), FINE_STEP)
    first, last = values.get(f"{name}_first"), values.get(f"{name}_last")
    if first is None or last is None:
        raise SimulationError(f"{name}: the ring did not oscillate")
    frequency = 4 / (last - first)
    progress(f"band {band}, fine {fine}: {frequency / 1e9:.3f} GHz")
    return frequency


def find_top_code(threshold):
    """The slowest band that still reaches the top of the range at fine 0, by bisection.

    Its frequency lies at most one band step above 4.75 GHz, where the fixed gate delays of
    the window take a larger share of the period than at 4.75 GHz itself.
    """
    low, high = 0, 31
    for step in range(BAND_STEPS):
        band = (low + high + 1) // 2
        if frequency_at(f"band_{step}", band, 0, threshold) >= TOP_FREQUENCY:
            low = band
        else:
            high = band - 1
    return low, 0


def window_deck(name, band, fine, inject, delay, period, stop, step):
    return f"""{name} injection window, reference through gc_refbuf
{header()}
.option method=trap
{code_sources(band, fine)}
{static_divide(WINDOW_N)}
{inject_enable(inject)}
{reference(delay, period)}
{ring_and_divider()}
.tran 1p {stop:.4e} 0 {step} uic
.control
run
wrdata {name}.txt {" ".join(f"v({vector})" for vector in WINDOW_VECTORS)}
.endc
.end
"""


def waves(name):
    """Time and the vectors of a window run by name; a missing column raises."""
    columns = read_table(workdir() / f"{name}.txt")
    if len(columns) != 2 * len(WINDOW_VECTORS):
        raise SimulationError(f"{name}.txt holds {len(columns)} columns, not {2 * len(WINDOW_VECTORS)}")
    return columns[0], dict(zip(WINDOW_VECTORS, columns[1::2]))


def inject_enable(inject):
    """inj_en through the kit's output stage, low at the start and raised at INJECT_ON if asked.

    Both window runs start alike, so the divider settles into the same count in each.
    """
    if not inject:
        return logic_input("inj_en", "0")
    ramp = INJECT_ON + 20e-12
    return (f"vinj_en_in inj_en_in 0 pwl(0 0 {INJECT_ON:.4e} 0 {ramp:.4e} {{vdd}})\n"
            + spice.code_driver("inj_en", "inj_en_in"))


def nth_rises(time, fb, apw, threshold):
    """The first fb rise after each apw rise: the ring's Nth edge of each count."""
    fb_rise = rising(time, fb, threshold)
    edges = []
    for start in rising(time, apw, threshold):
        later = [edge for edge in fb_rise if edge > start]
        if later:
            edges.append(later[0])
    return edges


def reference_phase(time, fb, apw, ref_inj, threshold):
    """Reference period, source delay and the Nth fb rise that the first injected window holds.

    Taken from a run with injection off and one reference edge at ALIGN_REFERENCE, which gives
    the delay through gc_refbuf. The divider takes inj_en when apw falls, so the first window
    that injects is the first whose count starts after INJECT_ON. Its Nth rise less the one
    before is N ring periods.
    """
    nth = nth_rises(time, fb, apw, threshold)
    falls = falling(time, apw, threshold)
    if any(INJECT_ON < edge <= INJECT_ON + INJECT_SETUP for edge in falls):
        raise SimulationError("apw falls while inj_en rises, so the first injected window is unknown")
    starts = [edge for edge in falls if edge > INJECT_ON]
    injected = [edge for edge in rising(time, ref_inj, threshold) if edge > ALIGN_REFERENCE]
    if not starts or not injected:
        raise SimulationError("no window or no reference edge in the alignment run")
    later = [index for index, edge in enumerate(nth) if index > 0 and edge > starts[0]]
    if not later or nth[later[0]] > ALIGN_REFERENCE:
        raise SimulationError("no injected window before the reference edge of the alignment run")
    target = nth[later[0]]
    period = target - nth[later[0] - 1]
    path = injected[0] - ALIGN_REFERENCE - REF_RAMP / 2
    return period, target - path - REF_RAMP / 2, target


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


def run_window(threshold):
    band, fine = find_top_code(threshold)
    progress(f"window runs at band {band}, fine {fine}, N {WINDOW_N}")

    # find the first injected Nth fb rise with injection off, then place the reference on it
    run_stepped("align", lambda step: window_deck("align", band, fine, False, ALIGN_REFERENCE,
                                                  ALIGN_STOP, ALIGN_STOP, step), FINE_STEP)
    time, wave = waves("align")
    period, delay, first = reference_phase(time, wave["fb"], wave["apw"], wave["ref_inj"], threshold)
    progress(f"first window at {first * 1e12:.0f} ps, reference period {period * 1e12:.1f} ps")

    settle = first - 0.75 * period / WINDOW_N
    stop = first + (WINDOWS - 0.8) * period
    run_stepped("window", lambda step: window_deck("window", band, fine, True, delay, period, stop, step),
                FINE_STEP)
    time, wave = waves("window")
    fb, selb, sel = wave["fb"], wave["selb"], wave["xdco.sel"]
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
    values = run_stepped("fastest", lambda step: free_run_deck("fastest", 0, 0, threshold, step), FINE_STEP)
    first, last = values.get("fastest_first"), values.get("fastest_last")
    if first is None or last is None:
        raise SimulationError("the ring did not oscillate at its fastest code")
    period = (last - first) / 4
    progress(f"corner {settings['corner']}: fastest ring period {period * 1e12:.1f} ps, counting at band 0, fine 0")

    # start the window search first, because it is the longest chain of runs
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        window = pool.submit(run_window, threshold)
        counts = [pool.submit(run_counts, group, period) for group in GROUPS]
        results = [job.result() for job in counts]
        window_period, margins, close, width, apw_lead, offset, spread = window.result()
    errors = sum(count_errors(group, starts, time, ck, fb_div, threshold) for group, starts, time, ck, fb_div in results)
    progress(f"ring period in the window run {window_period * 1e12:.1f} ps")

    figure("count_errors", errors)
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
