"""Divider bench: divide counts at the fastest DCO code and the injection window margins."""

import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from spice import SimulationError, corner, figure, header, main, progress, read_table, run, workdir  # noqa: E402

GROUPS = ((14, 15, 16), (17, 18, 19))
CYCLES_COUNTED = 4
CYCLES_SKIPPED = 1
TOP_FREQUENCY = 4.75e9
SEARCH_STEPS = 5
STEPS = ("2p", "1p")
WINDOW_SETTLE = 3.5e-9


def code_sources(band, fine):
    return (spice.code_sources("band", band, 5, "{vdd}") + "\n"
            + spice.code_sources("fine", fine, 12, "{vdd}"))


def ring_and_loads(ref_inj):
    fine = " ".join(f"fine{bit}" for bit in range(12))
    return f"""
Vdd vdd 0 {{vdd}}
xdco {ref_inj} selb band0 band1 band2 band3 band4 {fine} fb ck vdd 0 gc_dco
xdiv ck fb n0 n1 n2 n3 n4 inj_en selb apw fb_div vdd 0 gc_div

* load with the next stages' inputs
Nlfp lfb fb vdd vdd pmos_lvt l=20n nfin=6
Nlfn lfb fb 0 0 nmos_lvt l=20n nfin=4
Nlcp lck ck vdd vdd pmos_lvt l=20n nfin=2
Nlcn lck ck 0 0 nmos_lvt l=20n nfin=2
Nlap lap apw vdd vdd pmos_lvt l=20n nfin=2
Nlan lap apw 0 0 nmos_lvt l=20n nfin=2
Nldp ldv fb_div vdd vdd pmos_lvt l=20n nfin=1
Nldn ldv fb_div 0 0 nmos_lvt l=20n nfin=1

* add inter-block wires as in gc_mdll
Cw_fb fb 0 {{4*cwire*cspread}}
Cw_ck ck 0 {{4*cwire*cspread}}
Cw_selb selb 0 {{4*cwire*cspread}}
Cw_apw apw 0 {{4*cwire*cspread}}
Cw_fb_div fb_div 0 {{4*cwire*cspread}}
"""


def run_stepped(name, make_deck):
    """Run a deck at the normal time step, and once more at 1 ps if ngspice gives up."""
    for step in STEPS:
        try:
            return run(name, make_deck(step))
        except SimulationError:
            log = (workdir() / f"{name}.log").read_text(errors="replace")
            if "Timestep too small" not in log or step == STEPS[-1]:
                raise
            progress(f"{name}: time step too small at {step}, running again at {STEPS[-1]}")
    raise SimulationError(f"{name}: no time step left")


def segment_starts(divides, period):
    """Start time of each divide ratio's segment, long enough for the counted cycles."""
    starts, time = [], 0.0
    for divide in divides:
        starts.append(time)
        time += (CYCLES_COUNTED + CYCLES_SKIPPED + 1.2) * divide * period
    return starts + [time]


def divide_sources(divides, starts):
    """n0..n4 as full-swing logic levels that step at each segment start."""
    lines = []
    for bit in range(5):
        levels = ["{vdd}" if divide >> bit & 1 else "0" for divide in divides]
        points = [f"0 {levels[0]}"]
        for index in range(1, len(divides)):
            points.append(f"{starts[index] - 25e-12:.5e} {levels[index - 1]}")
            points.append(f"{starts[index]:.5e} {levels[index]}")
        lines.append(f"Vn{bit} n{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def count_deck(name, divides, starts, step):
    stop = starts[-1]
    return f"""{name} divide counts at the fastest DCO code
{header()}
.option method=trap
{code_sources(0, 0)}
{divide_sources(divides, starts)}
Vinj inj_en 0 0
Vref ref_inj 0 0
{ring_and_loads("ref_inj")}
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
Vsel selb 0 {{vdd}}
Vref ref_inj 0 0
xdco ref_inj selb band0 band1 band2 band3 band4 {" ".join(f"fine{bit}" for bit in range(12))} fb ck vdd 0 gc_dco
Cw_fb fb 0 {{4*cwire*cspread}}
Nlfp lfb fb vdd vdd pmos_lvt l=20n nfin=6
Nlfn lfb fb 0 0 nmos_lvt l=20n nfin=4
.tran 1p 5.5n 0 {step} uic
.meas tran {name}_first when v(fb)={threshold} rise=5
.meas tran {name}_last when v(fb)={threshold} rise=9
.end
"""


def frequency_at(name, band, fine, threshold):
    values = run_stepped(name, lambda step: free_run_deck(name, band, fine, threshold, step))
    first, last = values.get(f"{name}_first"), values.get(f"{name}_last")
    if first is None or last is None:
        raise SimulationError(f"{name}: the ring did not oscillate")
    frequency = 4 / (last - first)
    progress(f"band {band}, fine {fine}: {frequency / 1e9:.3f} GHz")
    return frequency


def find_top_code(threshold):
    """Code nearest the top of the range, by bisection on band and then on fine."""
    low, high = 0, 31
    for step in range(SEARCH_STEPS):
        band = (low + high + 1) // 2
        if frequency_at(f"band_{step}", band, 0, threshold) >= TOP_FREQUENCY:
            low = band
        else:
            high = band - 1
    band, low, high = low, 0, 4095
    for step in range(SEARCH_STEPS):
        fine = (low + high + 1) // 2
        if frequency_at(f"fine_{step}", band, fine, threshold) >= TOP_FREQUENCY:
            low = fine
        else:
            high = fine - 1
    return band, low


def window_deck(name, band, fine, step):
    return f"""{name} injection window with ref_inj tied to fb
{header()}
.option method=trap
{code_sources(band, fine)}
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 0
Vn3 n3 0 0
Vn4 n4 0 {{vdd}}
Vinj inj_en 0 {{vdd}}
{ring_and_loads("fb")}
.tran 1p 12n 0 {step} uic
.control
run
wrdata {name}.txt v(fb) v(selb) v(xdco.mx) v(fb_div) v(apw)
.endc
.end
"""


def window_margins(time, fb, selb, mx, fb_div, apw, threshold, settle):
    """Least distance of the selb edges from the fb edges, and the close after mx, in ring periods."""
    fb_rise = rising(time, fb, threshold)
    fb_fall = falling(time, fb, threshold)
    period = (fb_rise[-1] - fb_rise[1]) / (len(fb_rise) - 2)
    fb_edges = fb_rise + fb_fall
    opens = [edge for edge in falling(time, selb, threshold) if edge > settle]
    closes = [edge for edge in rising(time, selb, threshold) if edge > settle]
    mx_rise = rising(time, mx, threshold)
    if len(opens) < 2 or len(closes) < 2:
        raise SimulationError("fewer than two injection windows after settling")
    margin = min(min(abs(edge - other) for other in fb_edges) for edge in opens + closes)
    close = min(edge - max(rise for rise in mx_rise if rise < edge) for edge in closes)
    div_rise = [edge for edge in rising(time, fb_div, threshold) if edge > settle]
    div_fall = [edge for edge in falling(time, fb_div, threshold) if edge > settle]
    widths = [min(fall for fall in div_fall if fall > rise) - rise for rise in div_rise if any(fall > rise for fall in div_fall)]
    apw_rise = [edge for edge in rising(time, apw, threshold) if edge > settle]
    apw_lead = [min(rise for rise in fb_rise if rise > edge) - edge for edge in apw_rise if any(rise > edge for rise in fb_rise)]
    if not widths or not apw_lead:
        raise SimulationError("fb_div or apw has no whole pulse after settling")
    return period, margin / period, close / period, min(widths), min(apw_lead)


def run_window(threshold):
    band, fine = find_top_code(threshold)
    progress(f"window run at band {band}, fine {fine}, N 16, ref_inj tied to fb")
    run_stepped("window", lambda step: window_deck("window", band, fine, step))
    time, fb, _, selb, _, mx, _, fb_div, _, apw = read_table(workdir() / "window.txt")
    return window_margins(time, fb, selb, mx, fb_div, apw, threshold, WINDOW_SETTLE)


def body():
    settings = corner()
    threshold = settings["vdd"] / 2
    values = run_stepped("fastest", lambda step: free_run_deck("fastest", 0, 0, threshold, step))
    first, last = values.get("fastest_first"), values.get("fastest_last")
    if first is None or last is None:
        raise SimulationError("the ring did not oscillate at its fastest code")
    period = (last - first) / 4
    progress(f"corner {settings['corner']}: fastest ring period {period * 1e12:.1f} ps, counting at band 0, fine 0")

    # run the shorter count beside the longer one, then the window on the free slot
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        counts = [pool.submit(run_counts, group, period) for group in GROUPS]
        window = pool.submit(run_window, threshold)
        results = [job.result() for job in counts]
        window_period, margin, close, width, apw_lead = window.result()
    errors = sum(count_errors(group, starts, time, ck, fb_div, threshold) for group, starts, time, ck, fb_div in results)
    progress(f"ring period in the window run {window_period * 1e12:.1f} ps")

    figure("count_errors", errors)
    figure("sel_margin_ui", margin)
    figure("sel_close_after_mx_ui", close)
    figure("window_ring_period_ps", window_period * 1e12)
    figure("fb_div_width_ps", width * 1e12)
    figure("apw_lead_ps", apw_lead * 1e12)


if __name__ == "__main__":
    main(body)
