#!/usr/bin/env python3
# gc_apd offset bench

import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import spice

SEEDS = tuple(range(1, 21))
SIGMA_V = 0.010
SPAN_PS = 10.0
POINTS = 9
ROUNDS = 3
CYCLE_NS = 4.0
FIRST_EDGE_NS = 1.0
APW_LEAD_PS = 150.0
APW_WIDTH_PS = 250.0
FB_HIGH_PS = 125.0
REF_HIGH_NS = 2.0
SOURCE_RAMP_PS = 25.0 / 0.8
MAX_STEP_PS = 20.0
OPTIONS = "method=trap reltol=1e-6 abstol=1e-10 itl1=1000"
WORKERS = 2
EDGE_TARGET_PS = 45.0
OUT_LOADS_F = (0.0, 1e-15, 2e-15, 3e-15, 4e-15, 5e-15, 6e-15, 8e-15, 10e-15, 12e-15)

DRIVER = """
.subckt apd_drive src out vdd vss cout=4e-15
Rs src in 200
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Cmid mid vss {4e-15*cspread}
Cout out vss {cout}
Np2 out mid vdd vdd pmos_lvt l=20n nfin=2
Nn2 out mid vss vss nmos_lvt l=20n nfin=2
Np3 load_a out vdd vdd pmos_lvt l=20n nfin=2
Nn3 load_a out vss vss nmos_lvt l=20n nfin=2
Np4 load_b out vdd vdd pmos_lvt l=20n nfin=2
Nn4 load_b out vss vss nmos_lvt l=20n nfin=2
Cw_in in vss {cwire*cspread}
Cw_mid mid vss {cwire*cspread}
Cw_out out vss {2*cwire*cspread}
Cw_load_a load_a vss {cwire*cspread}
Cw_load_b load_b vss {cwire*cspread}
.ends apd_drive
"""


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def pulse_points(vdd, edges):
    points = [(0.0, 0.0)]
    ramp = SOURCE_RAMP_PS * 1e-12
    for rise, fall in edges:
        points += [(rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    return points


def edge_time(cycle):
    return (FIRST_EDGE_NS + CYCLE_NS * cycle) * 1e-9


def deck(title, subckt, cell, deltas_ps, vdd, cout, armed=None, probes=False):
    # Only the probe deck arms while fb is still high from the ring edge before. The offset decks
    # leave that edge out, because it changes the fb driver's delay and would show up as offset.
    armed = armed or [True] * len(deltas_ps)
    ref_edges, fb_edges, apw_edges = [], [], []
    for cycle, delta in enumerate(deltas_ps):
        t0 = edge_time(cycle)
        ref_edges.append((t0, t0 + REF_HIGH_NS * 1e-9))
        if probes:
            fb_edges.append((t0 + (delta - 2 * FB_HIGH_PS) * 1e-12, t0 + (delta - FB_HIGH_PS) * 1e-12))
        fb_edges.append((t0 + delta * 1e-12, t0 + (delta + FB_HIGH_PS) * 1e-12))
        if armed[cycle]:
            start = t0 - APW_LEAD_PS * 1e-12
            apw_edges.append((start, start + APW_WIDTH_PS * 1e-12))
    stop = edge_time(len(deltas_ps)) - 0.1e-9

    lines = [f"* {title}", spice.header(), subckt, DRIVER,
             f"Vdd vdd 0 {vdd}",
             f"Vref src_ref 0 {pwl(pulse_points(vdd, ref_edges))}",
             f"Vfb src_fb 0 {pwl(pulse_points(vdd, fb_edges))}",
             f"Vapw src_apw 0 {pwl(pulse_points(vdd, apw_edges))}",
             f"Xref src_ref ref vdd 0 apd_drive cout={cout:.3e}",
             f"Xfb src_fb fb vdd 0 apd_drive cout={cout:.3e}",
             f"Xapw src_apw apw vdd 0 apd_drive cout={cout:.3e}",
             f"Xdut ref fb apw early vdd 0 {cell}",
             "Nlp early_load early vdd vdd pmos_lvt l=20n nfin=2",
             "Nln early_load early 0 0 nmos_lvt l=20n nfin=2",
             "Cw_early_load early_load 0 {cwire*cspread}",
             f".option {OPTIONS}",
             f".tran 1p {stop:.6e} 0 {MAX_STEP_PS}p"]

    # Start the keeper latch from a known state. From the balanced operating point that ngspice
    # finds, some seeds stop with a time step too small.
    lines.append(f".ic v(xdut.hold)=0 v(xdut.hold_n)={vdd}")

    # sample the decision at 1 ns, 2 ns and just before the next arm
    half = vdd / 2
    for cycle, delta in enumerate(deltas_ps):
        t0 = edge_time(cycle)
        for tag, after in (("s", 1.0e-9), ("d", 2.0e-9), ("h", 3.7e-9)):
            lines.append(f".meas tran {tag}{cycle:02d} find v(early) at={t0 + after:.6e}")
        if probes:
            ref_at = f"td={t0 - 5e-12:.6e}"
            fb_at = f"td={t0 + (delta - 5) * 1e-12:.6e}"
            lines.append(f".meas tran kref{cycle:02d} trig v(src_ref) val={half} rise=1 {ref_at} "
                         f"targ v(ref) val={half} rise=1 {ref_at}")
            lines.append(f".meas tran kfb{cycle:02d} trig v(src_fb) val={half} rise=1 {fb_at} "
                         f"targ v(fb) val={half} rise=1 {fb_at}")
            if armed[cycle] and cycle > 0 and delta * deltas_ps[cycle - 1] < 0:
                later, at = ("fb", fb_at) if delta > 0 else ("ref", ref_at)
                lines.append(f".meas tran tout{cycle:02d} trig v({later}) val={half} rise=1 {at} "
                             f"targ v(early) val={half} cross=1 {at}")
    if probes:
        at = f"td={edge_time(0) - 5e-12:.6e}"
        lines.append(f".meas tran rise_ref trig v(ref) val={0.2 * vdd} rise=1 {at} "
                     f"targ v(ref) val={0.8 * vdd} rise=1 {at}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def decisions(values, count, vdd):
    out = []
    for cycle in range(count):
        settled, sampled, held = spice.need(values, f"s{cycle:02d}", f"d{cycle:02d}", f"h{cycle:02d}")
        bits = [v > vdd / 2 for v in (settled, sampled, held)]
        if len(set(bits)) > 1 or min(abs(v - vdd / 2) for v in (settled, sampled, held)) < 0.3 * vdd:
            raise spice.SimulationError(f"cycle {cycle}: decision not settled within 1 ns or not held")
        out.append(bits[1])
    return out


def edge_load(vdd):
    lines = ["* gc_apd input edge calibration", spice.header(), DRIVER,
             f"Vdd vdd 0 {vdd}",
             f"Vsrc src 0 {pwl(pulse_points(vdd, [(edge_time(0), edge_time(0) + 1e-9)]))}",
             "Vlow low 0 0"]
    for index, cout in enumerate(OUT_LOADS_F):
        lines.append(f"Xdrive{index} src in{index} vdd 0 apd_drive cout={cout:.3e}")
        lines.append(f"Xload{index} in{index} low low out{index} vdd 0 gc_apd")
        lines.append(f".ic v(xload{index}.hold)=0 v(xload{index}.hold_n)={vdd}")
        lines.append(f".meas tran rise{index} trig v(in{index}) val={0.2 * vdd} rise=1 "
                     f"targ v(in{index}) val={0.8 * vdd} rise=1")
    lines += [".option method=trap reltol=1e-4", f".tran 1p {edge_time(0) + 0.5e-9:.6e} 0 2p", ".end"]
    values = spice.run("edges", "\n".join(lines) + "\n")
    rises = [spice.need(values, f"rise{i}") * 1e12 for i in range(len(OUT_LOADS_F))]
    return nearest_load(rises)


def nearest_load(rises):
    """Driver load whose 20 to 80 % rise time in ps comes nearest the target, and that rise."""
    if len(rises) != len(OUT_LOADS_F):
        raise spice.SimulationError(f"{len(rises)} rise times for {len(OUT_LOADS_F)} loads")
    best = min(range(len(rises)), key=lambda i: abs(rises[i] - EDGE_TARGET_PS))
    return OUT_LOADS_F[best], rises[best]


def round_points(low, high, step):
    """Delays of one search round, with the span's own ends added in the first round."""
    width = (high - low) / (POINTS + 1)
    points = [low + width * (i + 1) for i in range(POINTS)]
    if step == 0:
        points = [low] + points + [high]
    return points


def narrow(label, step, points, bits, low, high):
    """New bounds from one round's decisions, and whether they were monotonic.

    The lower bound is the last 0 below the first 1. A decision of 1 means fb came late.
    """
    if len(bits) != len(points):
        raise spice.SimulationError(f"{label}: {len(bits)} decisions for {len(points)} delays")
    if step == 0:
        if bits[0] or not bits[-1]:
            raise spice.SimulationError(f"{label}: decision does not flip within +-{SPAN_PS} ps")
        points, bits = points[1:-1], bits[1:-1]
    ones = [p for p, b in zip(points, bits) if b]
    first_one = min(ones) if ones else high
    zeros = [p for p, b in zip(points, bits) if not b and p < first_one]
    last_zero = max(zeros) if zeros else low
    monotonic = not any(not b and p > first_one for p, b in zip(points, bits))
    return last_zero, first_one, monotonic


def find_offset(label, subckt, cell, vdd, cout):
    low, high = -SPAN_PS, SPAN_PS
    for step in range(ROUNDS):
        points = round_points(low, high, step)
        text = deck(f"gc_apd offset {label} round {step}", subckt, cell, points, vdd, cout)
        values = spice.run(f"{label}_r{step}", text)
        bits = decisions(values, len(points), vdd)
        low, high, monotonic = narrow(label, step, points, bits, low, high)
        if not monotonic:
            spice.progress(f"{label}: decisions not monotonic in round {step}")
    return (low + high) / 2


def kickback(vdd, cout):
    deltas = [-10.0, 10.0, -10.0, 10.0, -10.0]
    armed = [True, True, True, False, False]
    values = spice.run("kickback", deck("gc_apd kickback and decision time", "", "gc_apd",
                                        deltas, vdd, cout, armed=armed, probes=True))
    return kickback_figures(values, deltas, armed)


def kickback_figures(values, deltas, armed):
    """Largest spread of either input's driver delay, slowest decision and ref rise, all in ps."""
    ref_delays, fb_delays, decide = [], [], []
    for cycle in range(len(deltas)):
        ref_delays.append(spice.need(values, f"kref{cycle:02d}"))
        fb_delays.append(spice.need(values, f"kfb{cycle:02d}"))
        if armed[cycle] and cycle > 0 and deltas[cycle] * deltas[cycle - 1] < 0:
            decide.append(spice.need(values, f"tout{cycle:02d}"))
    kick = max(max(ref_delays) - min(ref_delays), max(fb_delays) - min(fb_delays))
    return kick * 1e12, max(decide) * 1e12, spice.need(values, "rise_ref") * 1e12


def search(job, folder, vdd, cout):
    # Give every search its own folder of decks and logs
    label, subckt, cell = job
    os.environ["SIGNOFF_DIR"] = str(Path(folder) / label)
    offset = find_offset(label, subckt, cell, vdd, cout)
    spice.progress(f"{label}: offset {offset:+.3f} ps")
    return offset


def body():
    started = time.time()
    env = spice.corner()
    vdd = env["vdd"]
    lines = spice.subcircuit("gc_apd")
    spice.progress(f"apd bench at {env['corner']}, {len(SEEDS)} seeds, {SIGMA_V * 1e3:g} mV sigma")

    # pick the fb load that gives ring-like edges at this corner
    cout, edge_ps = edge_load(vdd)
    spice.progress(f"driver load {cout * 1e15:g} fF for {edge_ps:.1f} ps edges")

    # check input edges, kickback and decision time on the nominal cell
    kick_ps, decide_ps, rise_ps = kickback(vdd, cout)
    spice.progress(f"input edge 20-80 %: {rise_ps:.1f} ps, decision {decide_ps:.1f} ps after the later edge")

    # search the flip point of the nominal cell and of every seed
    jobs = [("nominal", "", "gc_apd")]
    for seed in SEEDS:
        name = f"gc_apd_seed{seed:02d}"
        jobs.append((f"seed{seed:02d}", spice.seeded_copy(lines, name, seed, SIGMA_V), name))

    folder = spice.workdir()
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        offsets = list(pool.map(search, jobs, [folder] * len(jobs), [vdd] * len(jobs), [cout] * len(jobs)))

    spice.progress(f"wall time {time.time() - started:.0f} s")
    spice.figure("offset_nominal_ps", offsets[0])
    spice.figure("offset_ps", max(abs(x) for x in offsets[1:]))
    spice.figure("kickback_ps", kick_ps)
    spice.figure("decision_ps", decide_ps)


if __name__ == "__main__":
    spice.main(body)
