"""Loop figures from edge times"""

import numpy as np


def _sorted_times(name, values, least=1):
    array = np.asarray(values, dtype=float).ravel()
    if array.size < least:
        raise ValueError(f"{name}: need at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds a value that is not finite")
    if np.any(np.diff(array) < 0):
        raise ValueError(f"{name}: times are not sorted")
    return array


def crossings(t, v, level, direction="rise"):
    """Times at which v crosses level, linearly interpolated between samples."""
    times = _sorted_times("t", t, least=2)
    values = np.asarray(v, dtype=float).ravel()
    if values.size != times.size:
        raise ValueError(f"t has {times.size} samples and v has {values.size}")
    if not np.all(np.isfinite(values)) or not np.isfinite(level):
        raise ValueError("v or level is not finite")
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be rise, fall or both, not {direction!r}")

    # Find bracketing samples
    before, after = values[:-1], values[1:]
    rising = (before < level) & (after >= level)
    falling = (before > level) & (after <= level)
    if direction == "rise":
        hits = np.flatnonzero(rising)
    elif direction == "fall":
        hits = np.flatnonzero(falling)
    else:
        hits = np.flatnonzero(rising | falling)

    # Interpolate
    fraction = (level - values[hits]) / (values[hits + 1] - values[hits])
    return times[hits] + fraction * (times[hits + 1] - times[hits])



def rise_time_ps(t, v, vdd, edge):
    """20 to 80 % time in ps of the rising edge of v that crosses mid-supply at edge (s)."""
    if not np.isfinite(edge):
        raise ValueError(f"edge time {edge} is not finite")
    lows = crossings(t, v, 0.2 * vdd, "rise")
    highs = crossings(t, v, 0.8 * vdd, "rise")
    low, high = lows[lows <= edge], highs[highs >= edge]
    if low.size == 0 or high.size == 0:
        raise ValueError(f"edge at {edge * 1e12:.1f} ps is not a full rise")
    return 1e12 * (high[0] - low[-1])


def rise_mismatch_pct(ref_rise, fb_rise):
    """ref_inj's rise time less fb's, in percent of fb's."""
    if not (np.isfinite(ref_rise) and np.isfinite(fb_rise)) or ref_rise <= 0 or fb_rise <= 0:
        raise ValueError(f"rise times {ref_rise} and {fb_rise} ps are not usable")
    return 100 * (ref_rise - fb_rise) / fb_rise

def _injected_edges(out_edges, ref_edges, n):
    out = _sorted_times("out_edges", out_edges, least=2)
    ref = _sorted_times("ref_edges", ref_edges, least=2)
    if n < 2:
        raise ValueError(f"n must be at least 2, got {n}")

    # Estimate latency from the first edge after each reference edge
    index = np.searchsorted(out, ref, side="left")
    found = index < out.size
    if not np.any(found):
        raise ValueError("no output edge follows any reference edge")
    latency = np.median(out[index[found]] - ref[found])

    # Open the search half an output period early so that jitter on the injected edge is harmless
    half_period = np.median(np.diff(ref)) / (2 * n)
    index = np.searchsorted(out, ref + latency - half_period, side="left")
    return out, index[index < out.size]


def split_cycles(out_edges, ref_edges, n):
    """Output rising edges grouped by reference cycle, each group starting at its injected edge.

    The reference edges should be taken where the latency to the output is under one output
    period (ref_inj at the mux). Returns the edge count of each cycle and the groups.
    """
    out, starts = _injected_edges(out_edges, ref_edges, n)
    cycles = [out[first:last] for first, last in zip(starts[:-1], starts[1:])]
    counts = np.array([cycle.size for cycle in cycles], dtype=int)
    return counts, cycles


def period_error(out_edges, ref_edges, n):
    """Worst |injected period - mean of the other n - 1 periods| in ps, and its value per cycle.

    Edge times are in seconds. The injected period ends at the injected edge that closes the cycle.
    """
    out, starts = _injected_edges(out_edges, ref_edges, n)
    if starts.size < 2:
        raise ValueError("fewer than one whole reference cycle of output edges")

    errors = []
    for cycle, (first, last) in enumerate(zip(starts[:-1], starts[1:])):
        if last - first != n:
            raise ValueError(f"cycle {cycle} has {last - first} output edges, not {n}")
        periods = np.diff(out[first:last + 1]) * 1e12
        errors.append(abs(periods[-1] - periods[:-1].mean()))
    return max(errors), errors


def spur_dbc(out_edges, n, f_ref):
    """Sideband at f_ref offset from the carrier, in dBc, from edges over whole reference cycles."""
    edges = _sorted_times("out_edges", out_edges, least=2 * n)
    if edges.size % n:
        raise ValueError(f"{edges.size} edges is not a whole number of {n}-edge cycles")
    if not f_ref > 0:
        raise ValueError(f"f_ref must be positive, got {f_ref}")

    # Take the mean period over whole cycles, where a pattern repeating each cycle cancels
    period = np.mean(edges[n:] - edges[:-n]) / n
    if abs(period * n * f_ref - 1) > 0.01:
        raise ValueError(f"mean period {period:.4g} s does not divide 1/f_ref by {n}")

    # Resolve the time error at one cycle every n edges
    index = np.arange(edges.size)
    error = edges - edges[0] - index * period
    component = np.mean(error * np.exp(-2j * np.pi * index / n))
    phase = 2 * np.pi * abs(component) / period
    if phase == 0:
        return -np.inf
    return 20 * np.log10(phase)


def duty_pct(rise_edges, fall_edges):
    """Mean high time over mean period, in percent."""
    rises = _sorted_times("rise_edges", rise_edges, least=2)
    falls = _sorted_times("fall_edges", fall_edges, least=1)

    # Pair each rise with the fall before the next rise
    index = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(index >= falls.size) or np.any(falls[np.minimum(index, falls.size - 1)] >= rises[1:]):
        raise ValueError("a rising edge has no falling edge before the next rise")
    high = falls[index] - rises[:-1]
    return 100 * high.mean() / np.diff(rises).mean()


def e_k(fb_edges, ref_edges):
    """Time in ps by which the ring's fb edge nearest each ref_inj edge follows it."""
    fb = _sorted_times("fb_edges", fb_edges, least=2)
    ref = _sorted_times("ref_edges", ref_edges, least=1)
    half_period = np.median(np.diff(fb)) / 2

    # Pick the nearer neighbour of each reference edge
    after = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    before = after - 1
    nearest = np.where(fb[after] - ref < ref - fb[before], after, before)
    errors = fb[nearest] - ref
    if np.any(np.abs(errors) > half_period):
        raise ValueError("a reference edge has no fb edge within half a ring period")
    return errors * 1e12


def ring_locked(counts, e_k_ps, period_ps, fine_codes, n):
    """1 when the ring's part of lock holds over the window, else 0.

    Exactly n output edges in every reference cycle, |e_k| < T/8 and fine within 2 LSB of its mean.
    """
    counts = np.asarray(counts).ravel()
    errors = np.asarray(e_k_ps, dtype=float).ravel()
    codes = np.asarray(fine_codes, dtype=float).ravel()
    for name, array in (("counts", counts), ("e_k", errors), ("fine_codes", codes)):
        if array.size == 0:
            raise ValueError(f"{name} is empty")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(codes)) and np.isfinite(period_ps)):
        raise ValueError("e_k, fine_codes or period is not finite")
    if not period_ps > 0:
        raise ValueError(f"period must be positive, got {period_ps}")

    checks = (
        np.all(counts == n),
        np.all(np.abs(errors) < period_ps / 8),
        np.all(np.abs(codes - codes.mean()) <= 2),
    )
    return int(all(checks))


def locked(counts, e_k_ps, period_ps, fine_codes, settled, n):
    """1 when the window is locked, else 0: the ring's part, and trim settled in every cycle."""
    flags = np.asarray(settled).ravel()
    if flags.size == 0:
        raise ValueError("settled is empty")
    ring = ring_locked(counts, e_k_ps, period_ps, fine_codes, n)
    return int(ring and np.all(flags.astype(bool)))
