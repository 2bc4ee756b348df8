"""Ring and reference-path noise budget"""

import json
import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

REF_PERIOD_PS = 4000.0
BAND_BITS = 5
FINE_BITS = 12

# Ring nodes kicked and held, with the kick charge for each. A charge near 1 % of the node's
# own swing keeps the response linear and still 50 times the solver's edge noise.
RING_NODES = ("na", "mx", "r1", "r2", "fb")
RING_KICK_FC = {"na": 0.1, "mx": 0.3, "r1": 0.2, "r2": 0.2, "fb": 0.1}

# mx, r1 and r2 are driven through resistors and hold a kick for much of a period, so they are
# kicked all round the cycle. na and fb forget a kick at once except while they switch, so
# their kicks are spent inside their two transitions. na carries under 2 % of the ring's
# white variance, so it gets half of fb's kicks.
RC_NODES = ("mx", "r1", "r2")
RC_KICKS = 7
SHARP_KICKS = {"na": 2, "fb": 4}
SHARP_SHARE = 0.05
SHARP_MARGIN_PS = 3.0
RING_SPACING = 2

# One slot in every KICKS_PER_REFERENCE + 1 carries no kick, and END_REFERENCES more open and
# close the run. Their edges give the ring's own period through the run, which the kicked slots
# are read against.
KICKS_PER_REFERENCE = 6
END_REFERENCES = 1

# The ring starts with mx and r2 at mid-supply, where their plates' capacitors sit on average
# once it runs, so its period settles within a few cycles of the release instead of 3 ns. The
# kicks are placed from the end of a short run and start after it.
RING_PRE_PS = 2000.0
RING_SETTLE_PS = 1500.0
PHASE_TOLERANCE = 0.03
RELEASE_PS = 20.0

REF_NODES = ("inj_a", "inj_b", "ref_inj")
REF_KICK_FC = {"inj_a": 0.1, "inj_b": 0.2, "ref_inj": 0.1}
REF_KICKS = 24
REF_CYCLE_PS = 600.0
REF_FIRST_PS = 400.0
REF_BEFORE_PS = 150.0
REF_AFTER_PS = 10.0
SOURCE_RAMP_PS = 31.25

KICK_RAMP_PS = 1.0
STEP = "1p"
OPTIONS = "method=trap"
NOISE_OPTIONS = "sparse rshunt=1e12"
WHITE_HZ = 1e9
FLICKER_HZ = 1e5
NOISE_SWEEP = "dec 2 1e3 1e10"
BAND_HZ = (1e4, 1e8)
WORKERS = 2
_SLOTS = {"limit": None}


# ---- arithmetic

def stratified_phases(count, node_index, nodes):
    """count phases spread evenly over one cycle, offset a little for each node."""
    if count < 2 or not 0 <= node_index < nodes:
        raise ValueError(f"need two or more phases and a node index below {nodes}")
    return [(j + 0.5 + (node_index - (nodes - 1) / 2) / (2 * nodes)) / count for j in range(count)]


def edge_shifts(reference_edges, kicked_edges, kick_times, later=RING_SPACING):
    """Shift in seconds that each kick leaves on the edges `later` edges after it.

    Each shift is the kicked run's edge time less the reference run's, read at the first edge
    `later` edges after the kick, less the same difference at the last edge before it.
    """
    reference = np.asarray(reference_edges, dtype=float).ravel()
    kicked = np.asarray(kicked_edges, dtype=float).ravel()
    if reference.size < 2 or kicked.size < reference.size - 1:
        raise ValueError(f"{reference.size} reference and {kicked.size} kicked edges")
    count = min(reference.size, kicked.size)
    reference, kicked = reference[:count], kicked[:count]
    difference = kicked - reference
    shifts = []
    for time in kick_times:
        before = np.searchsorted(reference, time) - 1
        after = before + later
        if before < 0 or after >= count:
            raise ValueError(f"kick at {time * 1e12:.1f} ps has no edge before it or "
                             f"{later} edges after it")
        shifts.append(difference[after] - difference[before])
    return np.array(shifts)


def referenced_shifts(edges, kick_times, reference_times, later=RING_SPACING):
    """Shift in seconds that each kick leaves on the edges `later` edges after it, in one run.

    Each slot's advance is the edge `later` edges after its time less the last edge before it.
    An unkicked slot's advance is the ring's own, and the kicked slot's shift is its advance less
    the unkicked advance interpolated to its time, so a slow drift of the period cancels.
    """
    edges = np.asarray(edges, dtype=float).ravel()
    if edges.size < later + 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{edges.size} edges, or edges that are not finite and rising")

    def advances(times):
        starts, out = [], []
        for time in times:
            before = np.searchsorted(edges, time) - 1
            if before < 0 or before + later >= edges.size:
                raise ValueError(f"slot at {time * 1e12:.1f} ps has no edge before it or "
                                 f"{later} edges after it")
            starts.append(before)
            out.append(edges[before + later] - edges[before])
        return np.array(starts, dtype=float), np.array(out)

    # Interpolate by edge count, in which a steady drift of the period is linear
    kick_times = np.asarray(kick_times, dtype=float).ravel()
    reference_times = np.sort(np.asarray(reference_times, dtype=float).ravel())
    if reference_times.size < 2:
        raise ValueError("need two or more unkicked slots")
    if kick_times.size and (kick_times.min() < reference_times[0]
                            or kick_times.max() > reference_times[-1]):
        raise ValueError("every kick must lie between two unkicked slots")
    reference_starts, reference_advances = advances(reference_times)
    kick_starts, kick_advances = advances(kick_times)
    return kick_advances - np.interp(kick_starts, reference_starts, reference_advances)


def settling_period(edges, most=0.8):
    """Period in s that a ring settles to, from the last three periods of its edges.

    The ring's period settles geometrically after the start, so the last period is carried on
    by the geometric series that the three define (Aitken's extrapolation). Periods that do not
    settle that way, or by a ratio above most a period, give the last period as it is.
    """
    edges = np.asarray(edges, dtype=float).ravel()
    if edges.size < 4 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("need four or more finite rising edges")
    first, second, third = np.diff(edges[-4:])
    change, last_change = second - first, third - second
    if abs(last_change) < 1e-6 * third or change == 0:
        return float(third)
    ratio = last_change / change
    if not 0 < ratio <= most:
        return float(third)
    return float(third + last_change * ratio / (1 - ratio))


def phase_errors(edges, times, phases):
    """Each kick's phase in its own period, less the phase it was planned at, wrapped to +-0.5."""
    edges = np.asarray(edges, dtype=float).ravel()
    out = []
    for time, phase in zip(times, phases):
        before = np.searchsorted(edges, time) - 1
        if before < 0 or before + 1 >= edges.size:
            raise ValueError(f"kick at {time * 1e12:.1f} ps lies outside the edges")
        actual = (time - edges[before]) / (edges[before + 1] - edges[before])
        out.append((actual - phase + 0.5) % 1.0 - 0.5)
    return np.array(out)


def sensitivity(shifts, charge):
    """Impulse sensitivity in s/C: edge shift over kick charge (a later edge is positive)."""
    if not charge or not math.isfinite(charge):
        raise ValueError(f"kick charge {charge} is not usable")
    values = np.asarray(shifts, dtype=float) / charge
    if not np.all(np.isfinite(values)):
        raise ValueError("a shift is not finite")
    return values


def white_variance(isf, psd, weight):
    """Edge-time variance in s^2 from white current noise.

    isf in s/C and one-sided psd in A^2/Hz are samples, each standing for weight seconds of
    the cycle (one number for all, or one each). The noise autocorrelation is psd/2 times a
    delta, so the variance is the integral of isf^2 psd / 2.
    """
    isf, psd = paired(isf, psd)
    weight = np.broadcast_to(np.asarray(weight, dtype=float), isf.shape)
    if np.any(psd < 0) or not np.all(weight > 0):
        raise ValueError("psd must not be negative and weights must be positive")
    return float(np.sum(weight * isf ** 2 * psd / 2))


def flicker_gain(isf, coefficient, rising, weight):
    """Period shift per unit of a 1/f process, for the pull-up and pull-down parts of a node.

    coefficient is K in S(f) = K/f (A^2), sampled with isf, each sample standing for weight
    seconds; rising marks the samples where the node rises, which the pull-up carries. Returns
    (pull-up, pull-down) in s.
    """
    isf, coefficient = paired(isf, coefficient)
    rising = np.asarray(rising, dtype=bool).ravel()
    weight = np.broadcast_to(np.asarray(weight, dtype=float), isf.shape)
    if rising.size != isf.size or np.any(coefficient < 0) or not np.all(weight > 0):
        raise ValueError("rising must match isf, coefficients must not be negative and "
                         "weights must be positive")
    part = isf * np.sqrt(coefficient) * weight
    return float(np.sum(part[rising])), float(np.sum(part[~rising]))


def split_psd(frequency, psd, low=FLICKER_HZ, high=WHITE_HZ):
    """White floor S_w (A^2/Hz) and flicker coefficient K (A^2) of S = S_w + K/f.

    Solved from the spectrum at the two frequencies, interpolated in log frequency.
    """
    frequency = np.asarray(frequency, dtype=float).ravel()
    psd = np.asarray(psd, dtype=float).ravel()
    if frequency.size != psd.size or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("spectrum needs two or more rising frequencies with one value each")
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise ValueError(f"spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz misses "
                         f"{low:g} or {high:g} Hz")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("spectrum holds a negative or non-finite value")
    s_low, s_high = np.exp(np.interp(np.log([low, high]), np.log(frequency),
                                     np.log(np.maximum(psd, 1e-300))))
    coefficient = max((s_low - s_high) / (1 / low - 1 / high), 0.0)
    white = max(s_high - coefficient / high, 0.0)
    return white, coefficient


def integrate_log(frequency, values, low, high):
    """Integral of a spectrum from low to high, trapezoids in log-log between its points."""
    frequency = np.asarray(frequency, dtype=float).ravel()
    values = np.asarray(values, dtype=float).ravel()
    if frequency.size != values.size or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("spectrum needs two or more rising frequencies with one value each")
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    if np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise ValueError("spectrum must be positive and finite")

    # Integrate each power-law piece exactly
    grid = np.concatenate(([low], frequency[(frequency > low) & (frequency < high)], [high]))
    level = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], level[:-1], level[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def phase_noise(f0, white_jitter, flicker_coefficient, frequency):
    """Free-running SSB phase noise L(f) (1/Hz) from period jitter.

    White period jitter sigma per period gives f0^3 sigma^2 / f^2; a period shift with
    one-sided spectrum G^2/f gives f0^4 G^2 / (2 f^3).
    """
    frequency = np.asarray(frequency, dtype=float)
    return f0 ** 3 * white_jitter ** 2 / frequency ** 2 + f0 ** 4 * flicker_coefficient ** 2 / (
        2 * frequency ** 3)


def edge_phase_noise(f0, f_ref, jitter):
    """SSB phase noise (1/Hz) of a white jitter on one edge every reference period."""
    return (2 * math.pi * f0) ** 2 * jitter ** 2 / f_ref


def flicker_change(gain):
    """rms change of the mean period from one reference cycle to the next, for a period
    spectrum G^2/f.

    The mean over a reference cycle and the difference of two such means weight the spectrum by
    4 sin^2(pi f T) sinc^2(f T), and the integral of that over G^2/f is 4 ln 2 G^2 whatever T.
    """
    if not gain >= 0:
        raise ValueError(f"flicker gain {gain} is not usable")
    return gain * math.sqrt(4 * math.log(2))


def paired(first, second):
    first = np.asarray(first, dtype=float).ravel()
    second = np.asarray(second, dtype=float).ravel()
    if first.size == 0 or first.size != second.size:
        raise ValueError(f"{first.size} and {second.size} samples, need equal non-zero counts")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError("a sample is not finite")
    return first, second


# ---- decks

def probe_copy(cell, nodes):
    """The cell's subcircuit renamed cell_probe, with internal nodes added as ports."""
    lines = spice.subcircuit(cell)
    for node in nodes:
        if not re.search(rf"(?<![\w.]){re.escape(node)}(?![\w.])", "\n".join(lines[1:])):
            raise spice.SimulationError(f"{cell} has no node {node}")
    last = 0
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    ports = " ".join(" ".join(lines[: last + 1]).replace("+", " ").split()[2:])
    out = list(lines)
    out[0] = re.sub(rf"\b{re.escape(cell)}\b", f"{cell}_probe", out[0], count=1)
    out.insert(last + 1, "+ " + " ".join(nodes))
    out[-1] = f".ends {cell}_probe"
    return "\n".join(out) + "\n", ports.split()


def dco_ports():
    lines = spice.subcircuit("gc_dco")
    header = []
    for line in lines:
        if header and not line.startswith("+"):
            break
        header.append(line)
    return " ".join(header).replace("+", " ").split()[2:]


def ring_loads(env, ports):
    """What the loop hangs on fb, ck and the compared gate outputs."""
    wire = 4 * env["cwire"] * env["cspread"]
    local = env["cwire"] * env["cspread"]
    text = f"""* gc_div fb input and clock pins, gc_obuf input
Ndfp fb_div_in fb vdd vdd pmos_lvt l=20n nfin=2
Ndfn fb_div_in fb 0 0 nmos_lvt l=20n nfin=2
Ndcp ck_div ck vdd vdd pmos_lvt l=20n nfin=8
Ndcn ck_div ck 0 0 nmos_lvt l=20n nfin=8
Nobp ck_ob ck vdd vdd pmos_lvt l=20n nfin=2
Nobn ck_ob ck 0 0 nmos_lvt l=20n nfin=2
* gc_div early clock input
Ndkp ck_early_div ck_early vdd vdd pmos_lvt l=20n nfin=1
Ndkn ck_early_div ck_early 0 0 nmos_lvt l=20n nfin=1
Cw_fb fb 0 {wire:.6g}
Cw_ck ck 0 {wire:.6g}
Cw_ck_early ck_early 0 {wire:.6g}
Cw_ref_inj ref_inj 0 {wire:.6g}
Cw_selb selb 0 {wire:.6g}
"""
    for port in ("cmp_ref", "cmp_fb"):
        if port in ports:
            text += f"""Nap{port} apd_{port} {port} vdd vdd pmos_lvt l=20n nfin=2
Nan{port} apd_{port} {port} 0 0 nmos_lvt l=20n nfin=2
Nlp{port} apdl_{port} apd_{port} vdd vdd pmos_lvt l=20n nfin=2
Nln{port} apdl_{port} apd_{port} 0 0 nmos_lvt l=20n nfin=2
Cw_{port} {port} 0 {wire:.6g}
Cw_apd_{port} apd_{port} 0 {local:.6g}
"""
    return text


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e12:.4f}p {v:.6g}" for t, v in points) + ")"


def kick_source(name, node, times, charge):
    """Triangular current pulses of the given charge into node, one at each time."""
    peak = charge / (KICK_RAMP_PS * 1e-12)
    points = [(0.0, 0.0)]
    for time in sorted(times):
        ramp = KICK_RAMP_PS * 1e-12
        points += [(time, 0.0), (time + ramp, peak), (time + 2 * ramp, 0.0)]
    return f"I{name} 0 {node} {pwl(points)}"


def settled_start(vdd, prefix=""):
    """Initial conditions that start a ring run with its switched plates settled.

    With uic every other node starts at 0 V, and so does every plate, which is its running
    average. mx and r2 start at mid-supply, their own running average, so each band and fine
    capacitor starts with the charge that it holds once the ring runs.
    """
    return " ".join([".ic"] + [f"v({prefix}{node})={vdd / 2:.6g}" for node in ("mx", "r2")])


def ring_deck(env, band, fine, stop, kicks, name, sign):
    """gc_dco free running at one code, with charge kicks (node, time) of the given sign."""
    vdd = env["vdd"]
    probe, ports = probe_copy("gc_dco", RING_NODES[:-1])
    nets = ["0" if port == "vss" else port for port in ports]
    sources = [kick_source(f"k_{node}", node, [t for n, t in kicks if n == node],
                           sign * RING_KICK_FC[node] * 1e-15)
               for node in RING_NODES if any(n == node for n, _ in kicks)]
    probes = " ".join(f"v({node})" for node in RING_NODES)
    release = pwl([(0, 0), (RELEASE_PS * 1e-12, 0), ((RELEASE_PS + SOURCE_RAMP_PS) * 1e-12, vdd)])
    return f"""gc_dco charge kicks
{spice.header()}{probe}
vsupply vdd 0 {vdd}
{spice.code_sources("band", band, BAND_BITS, vdd)}
{spice.code_sources("fine", fine, FINE_BITS, vdd)}

* window released, reference held low
vselb selb_s 0 {release}
rselb selb_s selb {{200*rspread}}
vref ref_s 0 0
rref ref_s ref_inj {{200*rspread}}

xdco {" ".join(nets)} {" ".join(RING_NODES[:-1])} gc_dco_probe
{ring_loads(env, ports)}
{chr(10).join(sources)}
{settled_start(vdd)}
.option {OPTIONS}
.control
set wr_singlescale
tran {STEP} {stop * 1e12:.1f}p 0 {STEP} uic
wrdata {name}.txt {probes}
.endc
.end
"""


def hold_deck(env, title, header_lines, holds, biases, name):
    """Noise decks with the given nodes held at each bias point; one spectrum per output.

    biases is a list of (output node, {node: voltage}) pairs; each writes name_K.txt.
    """
    sources = "\n".join(f"vhold_{node} {node} 0 dc 0 ac 1\nhsense_{node} isense_{node} 0 "
                        f"vhold_{node} 1" for node in holds)
    control = []
    for index, (output, levels) in enumerate(biases):
        for node in holds:
            control.append(f"alter vhold_{node} dc = {levels[node]:.6g}")
        control.append(f"noise v(isense_{output}) vhold_{output} {NOISE_SWEEP}")
        control.append(f"wrdata {Path(name).name}_{index}.txt noise{2 * index + 1}.onoise_spectrum")
    return f"""{title}
{spice.header()}{header_lines}
{sources}
.option {NOISE_OPTIONS}
.control
{chr(10).join(control)}
.endc
.end
"""


def ring_hold_lines(env, band, fine):
    vdd = env["vdd"]
    probe, ports = probe_copy("gc_dco", RING_NODES[:-1])
    nets = ["0" if port == "vss" else port for port in ports]
    return f"""{probe}
vsupply vdd 0 {vdd}
{spice.code_sources("band", band, BAND_BITS, vdd)}
{spice.code_sources("fine", fine, FINE_BITS, vdd)}
vselb selb 0 {vdd}
vref ref_inj 0 0
xdco {" ".join(nets)} {" ".join(RING_NODES[:-1])} gc_dco_probe
{ring_loads(env, ports)}"""


def reference_loads(env):
    """ref_inj drives NAND_B and NAND_B2 inside gc_dco; their pins stand as one inverter."""
    wire = 4 * env["cwire"] * env["cspread"]
    return f"""Nmxp ref_mux ref_inj vdd vdd pmos_lvt l=20n nfin=48
Nmxn ref_mux ref_inj 0 0 nmos_lvt l=20n nfin=96
Cw_ref_inj ref_inj 0 {wire:.6g}
Cw_ref_pd ref_pd 0 {wire:.6g}
Cw_lck lck 0 {wire:.6g}
Npdl pd_load ref_pd vdd vdd pmos_lvt l=20n nfin=2
Npdn pd_load ref_pd 0 0 nmos_lvt l=20n nfin=2
Clck lck 0 {{0.5f*cspread}}"""


def reference_deck(env, stop, kicks, name):
    vdd = env["vdd"]
    probe, ports = probe_copy("gc_refbuf", REF_NODES[:-1])
    nets = ["0" if port == "vss" else port for port in ports]
    ramp = SOURCE_RAMP_PS * 1e-12
    points = [(0.0, 0.0)]
    time = REF_FIRST_PS * 1e-12
    while time < stop:
        half = REF_CYCLE_PS * 1e-12 / 2
        points += [(time, 0.0), (time + ramp, vdd), (time + half, vdd), (time + half + ramp, 0.0)]
        time += REF_CYCLE_PS * 1e-12
    sources = [kick_source(f"k_{node}", node, [t for n, t in kicks if n == node],
                           REF_KICK_FC[node] * 1e-15)
               for node in REF_NODES if any(n == node for n, _ in kicks)]
    probes = " ".join(f"v({node})" for node in ("ref",) + REF_NODES)
    return f"""gc_refbuf charge kicks
{spice.header()}{probe}
vsupply vdd 0 {vdd}
vref ref_s 0 {pwl(points)}
rref ref_s ref {{200*rspread}}
xref {" ".join(nets)} {" ".join(REF_NODES[:-1])} gc_refbuf_probe
{reference_loads(env)}
{chr(10).join(sources)}
.option {OPTIONS}
.control
set wr_singlescale
tran {STEP} {stop * 1e12:.1f}p 0 {STEP}
wrdata {name}.txt {probes}
.endc
.end
"""


def reference_hold_lines(env):
    vdd = env["vdd"]
    probe, ports = probe_copy("gc_refbuf", REF_NODES[:-1])
    nets = ["0" if port == "vss" else port for port in ports]
    return f"""{probe}
vsupply vdd 0 {vdd}
xref {" ".join(nets)} {" ".join(REF_NODES[:-1])} gc_refbuf_probe
{reference_loads(env)}"""


# ---- runs

def read_waves(path, names):
    columns = spice.read_table(path)
    if len(columns) != len(names) + 1:
        raise spice.SimulationError(f"{path} has {len(columns)} columns, not {len(names) + 1}")
    return {"t": np.asarray(columns[0]), **{n: np.asarray(c) for n, c in zip(names, columns[1:])}}


def processes(count):
    """Allow at most count ngspice runs at once from this module's threads."""
    _SLOTS["limit"] = threading.BoundedSemaphore(count)


def simulate(name, deck):
    if _SLOTS["limit"] is None:
        processes(WORKERS)
    with _SLOTS["limit"]:
        return spice.run(name, deck)


def run_wave(name, deck, names):
    simulate(name, deck)
    return read_waves(spice.workdir() / f"{name}.txt", names)


def read_spectrum(path):
    frequency, amplitude = spice.read_table(path)[:2]
    return np.asarray(frequency), np.asarray(amplitude) ** 2


def noise_points(env, title, lines, holds, biases, name, pool, parts=2):
    """One-sided current noise spectra for each (output, bias) pair, run in parts."""
    chunks = [list(range(k, len(biases), parts)) for k in range(parts)]
    jobs = [pool.submit(simulate, f"{name}{k}", hold_deck(env, title, lines, holds,
                                                           [biases[i] for i in chunk],
                                                           f"{name}{k}"))
            for k, chunk in enumerate(chunks)]
    for job in jobs:
        job.result()
    spectra = [None] * len(biases)
    for k, chunk in enumerate(chunks):
        for position, index in enumerate(chunk):
            spectra[index] = read_spectrum(spice.workdir() / f"{name}{k}_{position}.txt")
    return spectra


def transition_windows(time, value, start, period, share=SHARP_SHARE, margin=SHARP_MARGIN_PS):
    """Phase spans of one period in which a node moves faster than share of its fastest slope.

    Each span is widened by margin ps on both sides. Returns a list of (begin, end) phases.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    grid = start + period * np.linspace(0, 1, 1001)
    level = np.interp(grid, time, value)
    slope = np.abs(np.gradient(level, grid))
    if not slope.max() > 0:
        raise ValueError("the node does not move in the period")
    fast = slope > share * slope.max()
    spans, begin = [], None
    for index, on in enumerate(fast):
        if on and begin is None:
            begin = index
        if begin is not None and (not on or index == fast.size - 1):
            spans.append((begin, index))
            begin = None

    # Join a span cut by the period's end to the one at its start
    if len(spans) > 1 and spans[0][0] == 0 and spans[-1][1] == fast.size - 1:
        first = spans.pop(0)
        last = spans.pop()
        spans.append((last[0], first[1] + fast.size - 1))
    pad = margin * 1e-12 / period
    return [(b / 1000 - pad, e / 1000 + pad) for b, e in spans]


def kick_plan(windows, counts, period):
    """Kicks as (node, phase, weight): evenly spread in each window, weight in seconds.

    windows maps each node to its phase spans; counts gives the kicks per span.
    """
    plan = []
    for index, (node, spans) in enumerate(windows.items()):
        for begin, end in spans:
            width = end - begin
            for phase in stratified_phases(counts[node], index, len(windows)):
                plan.append((node, (begin + phase * width) % 1.0, width * period / counts[node]))
    return plan


def ring_budget(env, band, fine, pool):
    """White and flicker jitter of the free-running ring at one code, per node.

    Every kick goes into one run, two periods apart, and each is read against the unkicked
    slots of the same run.
    """
    vdd = env["vdd"]

    # Run the ring briefly for its period, bias points and transitions
    spice.progress(f"noise: ring at band {band} fine {fine}")
    pre = run_wave("noise/ring_pre", ring_deck(env, band, fine, RING_PRE_PS * 1e-12, [],
                                               "ring_pre", 1.0), RING_NODES)
    edges = measure.crossings(pre["t"], pre["fb"], vdd / 2, "rise")
    if edges.size < 4:
        raise spice.SimulationError(f"noise: {edges.size} ring edges in the short run")
    period = settling_period(edges)
    anchor = float(edges[-2])
    windows = {node: ([(0.0, 1.0)] if node in RC_NODES
                      else transition_windows(pre["t"], pre[node], anchor, period))
               for node in RING_NODES}
    counts = {node: RC_KICKS if node in RC_NODES else SHARP_KICKS[node] for node in RING_NODES}
    plan = kick_plan(windows, counts, period)

    # Lay out the slots, two periods each, with unkicked ones among them
    slots = [None] * END_REFERENCES
    for index in range(len(plan)):
        if index and index % KICKS_PER_REFERENCE == 0:
            slots.append(None)
        slots.append(index)
    slots += [None] * END_REFERENCES
    first = anchor + period * math.ceil((RING_SETTLE_PS * 1e-12 - anchor) / period)
    starts = [first + RING_SPACING * slot * period for slot in range(len(slots))]
    times = [start + plan[index][1] * period for start, index in zip(starts, slots)
             if index is not None]
    references = [start + period / 2 for start, index in zip(starts, slots) if index is None]
    stop = first + (RING_SPACING * len(slots) + RING_SPACING) * period
    kicks = [(node, time) for (node, _, _), time in zip(plan, times)]
    spice.progress(f"noise: {len(plan)} kicks and {len(references)} unkicked slots in one run, "
                   f"period {period * 1e12:.2f} ps")
    job = pool.submit(run_wave, "noise/ring_kick", ring_deck(env, band, fine, stop, kicks,
                                                             "ring_kick", 1.0), RING_NODES)

    # Take bias points at the kick phases in the short run
    biases = [(node, {n: float(np.interp(anchor + phase * period, pre["t"], pre[n]))
                      for n in RING_NODES}) for node, phase, _ in plan]
    spectra = noise_points(env, "gc_dco held at ring bias points", ring_hold_lines(env, band, fine),
                           RING_NODES, biases, "noise/ring_hold", pool)
    kicked = job.result()

    # Read each kick against the unkicked slots
    edges = measure.crossings(kicked["t"], kicked["fb"], vdd / 2, "rise")
    shifts = referenced_shifts(edges, times, references)
    drift = phase_errors(edges, times, [phase for _, phase, _ in plan])
    spice.progress(f"noise: kicks landed within {np.max(np.abs(drift)):.4f} of a period of "
                   "their planned phases")
    if np.max(np.abs(drift)) > PHASE_TOLERANCE:
        raise spice.SimulationError(f"noise: a kick landed {np.max(np.abs(drift)):.3f} of a "
                                    "period from its planned phase")
    samples = {node: [] for node in RING_NODES}
    for (node, phase, weight), shift, (frequency, psd) in zip(plan, shifts, spectra):
        white, coefficient = split_psd(frequency, psd)
        moment = anchor + phase * period
        slope = np.interp(moment + 1e-12, pre["t"], pre[node]) - np.interp(
            moment - 1e-12, pre["t"], pre[node])
        samples[node].append((phase, sensitivity([shift], RING_KICK_FC[node] * 1e-15)[0],
                              white, coefficient, slope > 0, weight))
    return node_budget(samples, period)


def node_budget(samples, period):
    result = {"period_s": period, "nodes": {}}
    for node, rows in samples.items():
        rows.sort()
        phase, isf, white, coefficient, rising, weight = (np.array(c) for c in zip(*rows))
        variance = white_variance(isf, white, weight)
        up, down = flicker_gain(isf, coefficient, rising, weight)
        result["nodes"][node] = {"white_s": math.sqrt(variance), "flicker_up_s": up,
                                 "flicker_down_s": down, "phase": phase.tolist(),
                                 "isf_s_per_c": isf.tolist(), "white_a2_hz": white.tolist(),
                                 "flicker_a2": coefficient.tolist(), "weight_s": weight.tolist()}
    return result


def reference_budget(env, pool):
    """White jitter of ref_inj's rising edge from gc_refbuf's own devices, per node."""
    vdd = env["vdd"]
    cycles = len(REF_NODES) * REF_KICKS + 2
    stop = (REF_FIRST_PS + cycles * REF_CYCLE_PS) * 1e-12

    # Run the buffer without kicks
    spice.progress("noise: gc_refbuf reference run")
    base = run_wave("noise/ref_base", reference_deck(env, stop, [], "ref_base"),
                    ("ref",) + REF_NODES)
    edges = measure.crossings(base["t"], base["ref_inj"], vdd / 2, "rise")
    if edges.size < cycles - 1:
        raise spice.SimulationError(f"noise: {edges.size} ref_inj edges, need {cycles - 1}")
    starts = REF_FIRST_PS * 1e-12 + REF_CYCLE_PS * 1e-12 * np.arange(edges.size)
    delay = float(np.median(edges - starts))
    window = (REF_BEFORE_PS * 1e-12 + delay + REF_AFTER_PS * 1e-12)

    # Kick each node at evenly spread offsets through the window, one kick an edge
    plan = []
    for index, node in enumerate(REF_NODES):
        for phase in stratified_phases(REF_KICKS, index, len(REF_NODES)):
            cycle = len(plan) + 1
            plan.append((node, phase, starts[cycle] - REF_BEFORE_PS * 1e-12 + phase * window))
    kicks = [(node, time) for node, _, time in plan]
    job = pool.submit(run_wave, "noise/ref_kick", reference_deck(env, stop, kicks, "ref_kick"),
                      ("ref",) + REF_NODES)
    biases = [(node, {n: float(np.interp(time, base["t"], base[n])) for n in ("ref",) + REF_NODES})
              for node, _, time in plan]
    spectra = noise_points(env, "gc_refbuf held at edge bias points", reference_hold_lines(env),
                           ("ref",) + REF_NODES, biases, "noise/ref_hold", pool)
    kicked = job.result()
    kicked_edges = measure.crossings(kicked["t"], kicked["ref_inj"], vdd / 2, "rise")

    # Each kick moves only its own edge
    shifts = edge_shifts(edges, kicked_edges, [time for _, _, time in plan], later=1)
    samples = {node: [] for node in REF_NODES}
    for (node, phase, _), shift, (frequency, psd) in zip(plan, shifts, spectra):
        white, coefficient = split_psd(frequency, psd)
        samples[node].append((phase, sensitivity([shift], REF_KICK_FC[node] * 1e-15)[0], white,
                              coefficient, True, window / REF_KICKS))
    result = node_budget(samples, window)
    result["delay_s"] = delay
    return result


def budget(env, band, fine, pool=None):
    """The whole noise budget at one DCO code; figures in seconds, per source and combined."""
    own = pool is None
    pool = pool or ThreadPoolExecutor(2 * WORKERS)
    try:
        ref_job = pool.submit(reference_budget, env, pool)
        ring = ring_budget(env, band, fine, pool)
        reference = ref_job.result()
    finally:
        if own:
            pool.shutdown()
    f0 = 1 / ring["period_s"]
    f_ref = 1e12 / REF_PERIOD_PS
    thermal = math.sqrt(sum(n["white_s"] ** 2 for n in ring["nodes"].values()))
    gain = math.sqrt(sum(n["flicker_up_s"] ** 2 + n["flicker_down_s"] ** 2
                         for n in ring["nodes"].values()))
    ref_jitter = math.sqrt(sum(n["white_s"] ** 2 for n in reference["nodes"].values()))
    return {"corner": env["corner"], "temp_c": env["temp"], "band": band, "fine": fine,
            "f0_hz": f0, "f_ref_hz": f_ref, "ring": ring, "reference": reference,
            "ring_thermal_s": thermal, "ring_flicker_gain_s": gain,
            "ring_flicker_s": flicker_change(gain), "ref_jitter_s": ref_jitter}


def report(result, folder):
    """Print the budget's figures and write it whole for the plot."""
    spice.progress("noise: every jitter below is an estimate from impulse sensitivity and "
                   ".noise at bias points, not from a noisy transient")
    for node, values in result["ring"]["nodes"].items():
        spice.progress(f"noise: ring node {node}, white {values['white_s'] * 1e15:.1f} fs "
                       f"a period, "
                       f"flicker gain {values['flicker_up_s'] * 1e15:.2f} / "
                       f"{values['flicker_down_s'] * 1e15:.2f} fs")
    for node, values in result["reference"]["nodes"].items():
        spice.progress(f"noise: gc_refbuf node {node}, {values['white_s'] * 1e15:.1f} fs an edge")

    # Integrate the reference path's floor over the jitter band
    frequency = np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), 41)
    floor = np.full(frequency.size, edge_phase_noise(result["f0_hz"], result["f_ref_hz"],
                                                     result["ref_jitter_s"]))
    band = (math.sqrt(2 * integrate_log(frequency, floor, *BAND_HZ))
            / (2 * math.pi * result["f0_hz"]))
    spice.progress(f"noise: the reference path alone gives {band * 1e12:.4f} ps rms from "
                   f"{BAND_HZ[0]:.0e} to {BAND_HZ[1]:.0e} Hz at the output")
    path = Path(folder) / "noise_budget.json"
    spice.replace_whole(path, json.dumps(result, indent=1))
    spice.progress(f"noise: budget written to {path}")


def body():
    env = spice.corner()
    band = int(sys.argv[1]) if len(sys.argv) > 1 else 16
    fine = int(sys.argv[2]) if len(sys.argv) > 2 else 2048
    result = budget(env, band, fine)
    report(result, spice.workdir())
    spice.figure("ring_thermal_ps", result["ring_thermal_s"] * 1e12)
    spice.figure("ring_flicker_ps", result["ring_flicker_s"] * 1e12)
    spice.figure("ref_jitter_ps", result["ref_jitter_s"] * 1e12)


if __name__ == "__main__":
    spice.main(body)
