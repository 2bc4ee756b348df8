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


def loop_bandwidth(e_ps, step_cycles, step_ps, settle_cycles, ref_hz):
    """Tracking bandwidth from e_k after repeated reference frequency steps.

    Each step adds step_ps (signed) to every e_k from its cycle on. The responses are folded to
    one sign and averaged, and their area gives the pole of the equivalent first-order loop.
    The area is used because it averages the noise, where a threshold crossing would not.
    """
    e = _series(e_ps, "e_k", 8)
    steps = list(step_cycles)
    if len(steps) != len(step_ps) or not steps:
        raise AnalysisError("every step needs a cycle and a size")
    responses = []
    for cycle, size in zip(steps, step_ps):
        if size == 0 or cycle < settle_cycles // 4 or cycle + settle_cycles > e.size:
            raise AnalysisError(f"step at cycle {cycle} of {size} ps does not fit the record")
        before = e[cycle - settle_cycles // 4:cycle].mean()
        responses.append((e[cycle:cycle + settle_cycles] - before) / size)
    mean = np.mean(responses, axis=0)
    tail = mean[-max(4, settle_cycles // 4):].mean()
    area = float(np.sum(mean - tail))
    if mean[0] - tail < 0.5:
        raise AnalysisError(f"first response {mean[0] - tail:.3f} of the step is no step")
    if area <= 1.0:
        raise AnalysisError(f"response area {area:.3f} cycles is not longer than one cycle")
    return ref_hz * -math.log(1.0 - 1.0 / area) / (2 * math.pi)
