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


def loop_bandwidth(e_ps, step_cycles, step_ps, fit_cycles, ref_hz):
    """Tracking bandwidth from e_k after repeated reference frequency steps.

    Each step adds step_ps (signed) to every e_k from its cycle on. The responses are folded to
    one sign and averaged over fit_cycles, and A p^k + C is fitted to the mean by least squares.
    The constant takes up the realignment loop's slow tail, so p is the frequency loop's pole.
    """
    e = _series(e_ps, "e_k", 8)
    steps = list(step_cycles)
    if len(steps) != len(step_ps) or not steps:
        raise AnalysisError("every step needs a cycle and a size")
    lead = max(4, fit_cycles // 4)
    responses = []
    for cycle, size in zip(steps, step_ps):
        if size == 0 or cycle < lead or cycle + fit_cycles > e.size:
            raise AnalysisError(f"step at cycle {cycle} of {size} ps does not fit the record")
        before = e[cycle - lead:cycle].mean()
        responses.append((e[cycle:cycle + fit_cycles] - before) / size)
    mean = np.mean(responses, axis=0)

    # Fit the pole on a fine grid, with amplitude and offset solved for each pole
    k = np.arange(fit_cycles)
    best = None
    for pole in np.linspace(0.0, 0.9995, 4000):
        basis = np.column_stack((pole ** k, np.ones(fit_cycles)))
        coefficients, _, _, _ = np.linalg.lstsq(basis, mean, rcond=None)
        error = float(np.sum((basis @ coefficients - mean) ** 2))
        if best is None or error < best[0]:
            best = (error, pole, coefficients[0])
    _, pole, amplitude = best
    if amplitude < 0.5:
        raise AnalysisError(f"fitted step {amplitude:.3f} of the applied one is no step")
    if pole <= 0.0 or pole >= 0.999:
        raise AnalysisError(f"fitted pole {pole:.4f} gives no measurable bandwidth")
    return ref_hz * -math.log(pole) / (2 * math.pi)
