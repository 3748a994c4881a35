import numpy as np

VDD = 1.2
LEVEL = VDD / 2
EDGE = 40e-12
SAMPLE = 5e-12


def waveform(edges, start_high=True, stop=None):
    """Piecewise-linear clock whose mid-level crossings fall exactly on the given edge times."""
    level = VDD if start_high else 0.0
    knots_t, knots_v = [0.0], [level]
    for t in edges:
        knots_t += [t - EDGE / 2, t + EDGE / 2]
        knots_v += [level, VDD - level]
        level = VDD - level
    stop = edges[-1] + 1e-9 if stop is None else stop
    knots_t.append(stop)
    knots_v.append(level)
    time = np.arange(0.0, stop, SAMPLE)
    return time, np.interp(time, knots_t, knots_v)
