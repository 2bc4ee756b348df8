"""Logic waveforms with known edges for the bench tests"""

import numpy as np

VDD = 0.7
RAMP_PS = 10.0


def wave(time_ps, rises, falls, high=False, ramp=RAMP_PS):
    """Logic waveform whose mid-supply crossings fall exactly on the given edge times in ps."""
    points = [(time_ps[0], VDD if high else 0.0)]
    events = sorted([(edge, VDD) for edge in rises] + [(edge, 0.0) for edge in falls])
    for edge, level in events:
        points += [(edge - ramp / 2, VDD - level), (edge + ramp / 2, level)]
    corners, levels = zip(*points)
    return np.interp(time_ps, corners, levels)
