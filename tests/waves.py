import numpy as np


def trapezoid(time, crossings, slew, high_v, start_high=False):
    """Trapezoid through the given crossing times at half swing, alternating from its start level."""
    points_t, points_v = [0.0], [high_v if start_high else 0.0]
    high = start_high
    for crossing in sorted(crossings):
        high = not high
        points_t += [crossing - slew / 2, crossing + slew / 2]
        points_v += [0.0, high_v] if high else [high_v, 0.0]
    points_t.append(time[-1] + 1.0)
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)
