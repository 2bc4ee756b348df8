"""Model output analysis"""

import math

import numpy as np


class AnalysisError(ValueError):
    pass


def _series(values, name, least):
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or data.size < least:
        raise AnalysisError(f"{name} needs at least {least} samples, has {data.size}")
    if not np.all(np.isfinite(data)):
        raise AnalysisError(f"{name} holds a value that is not finite")
    return data


def time_errors(edges_s, period_s):
    """Time error of each edge against an ideal clock, with mean and frequency offset removed."""
    edges = _series(edges_s, "edge times", 16)
    if np.any(np.diff(edges) <= 0):
        raise AnalysisError("edge times do not rise")
    index = np.arange(edges.size)
    error = edges - index * period_s
    slope, offset = np.polyfit(index, error, 1)
    return error - (offset + slope * index)


def phase_spectrum(errors_s, sample_rate_hz):
    """One-sided density of the time error (s^2/Hz), Hann window, with its frequencies."""
    errors = _series(errors_s, "time errors", 16)
    window = np.hanning(errors.size)
    spectrum = np.fft.rfft((errors - errors.mean()) * window)
    density = 2.0 * np.abs(spectrum) ** 2 / (sample_rate_hz * np.sum(window ** 2))
    density[0] /= 2.0
    frequencies = np.fft.rfftfreq(errors.size, 1.0 / sample_rate_hz)
    return frequencies, density


def integrated_jitter(errors_s, sample_rate_hz, low_hz, high_hz):
    """rms time error between two offset frequencies, from the density of the time error."""
    if not 0 < low_hz < high_hz <= sample_rate_hz / 2:
        raise AnalysisError(f"band {low_hz} to {high_hz} Hz does not fit below Nyquist")
    frequencies, density = phase_spectrum(errors_s, sample_rate_hz)
    step = frequencies[1]
    if step > low_hz / 2:
        raise AnalysisError(f"record too short: bins of {step:.3g} Hz against {low_hz} Hz")
    inside = (frequencies >= low_hz) & (frequencies <= high_hz)
    return math.sqrt(np.sum(density[inside]) * step)


def decay_cycles(response, start, final):
    """Cycles for a response to fall from start to within 1/e of the way to final."""
    data = _series(response, "response", 4)
    span = start - final
    if span == 0:
        raise AnalysisError("response has no step")
    level = (data - final) / span
    below = np.nonzero(level <= math.exp(-1.0))[0]
    if below.size == 0:
        raise AnalysisError("response never falls to 1/e of its step")
    k = int(below[0])
    if k == 0:
        return 0.0
    # interpolate between the last sample above and the first below
    upper, lower = level[k - 1], level[k]
    return k - 1 + (upper - math.exp(-1.0)) / (upper - lower)


def loop_bandwidth(e_ps, step_cycles, step_ps, settle_cycles, ref_hz):
    """Tracking bandwidth from e_k after repeated reference frequency steps.

    Each step adds step_ps (signed) to every e_k from its cycle on; the responses are folded to
    one sign, averaged, and the time to 1/e of the recovery gives a first-order bandwidth.
    """
    e = _series(e_ps, "e_k", 8)
    steps = list(step_cycles)
    if len(steps) != len(step_ps) or not steps:
        raise AnalysisError("every step needs a cycle and a size")
    responses = []
    for cycle, size in zip(steps, step_ps):
        if size == 0 or cycle < 1 or cycle + settle_cycles > e.size:
            raise AnalysisError(f"step at cycle {cycle} of {size} ps does not fit the record")
        before = e[max(0, cycle - settle_cycles // 4):cycle].mean()
        responses.append((e[cycle:cycle + settle_cycles] - before) / size)
    mean = np.mean(responses, axis=0)
    tail = mean[-max(4, settle_cycles // 4):].mean()
    tau = decay_cycles(mean, 1.0, tail)
    if tau <= 0:
        raise AnalysisError("response recovered within one cycle, so no bandwidth is measurable")
    return ref_hz / (2 * math.pi * tau)
