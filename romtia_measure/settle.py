"""Settling time of a sampled signal."""

from .waveform import MeasureError


def settling_time(times, values, edge, target, tolerance, stop):
    """Time from edge until the signal stays within tolerance * |target| of target.

    Returns (time, settled). A signal still outside the band at stop has not
    settled: the time returned is then the whole window, a lower bound.
    """
    if target == 0:
        raise MeasureError("settling to a zero target is undefined")
    if not times[0] <= edge < stop <= times[-1]:
        raise MeasureError("settling window outside the record")
    band = tolerance * abs(target)

    window = [(t, v) for t, v in zip(times, values) if edge <= t <= stop]
    if len(window) < 2:
        raise MeasureError("fewer than two samples in the settling window")
    if abs(window[-1][1] - target) > band:
        return stop - edge, False

    last = None
    for k, (_, value) in enumerate(window):
        if abs(value - target) > band:
            last = k
    if last is None:
        return 0.0, True

    # band entry between the last sample outside and the next one
    (t0, v0), (t1, v1) = window[last], window[last + 1]
    edge_of_band = target + band if v0 > target else target - band
    fraction = (edge_of_band - v0) / (v1 - v0) if v1 != v0 else 0.0
    return t0 + fraction * (t1 - t0) - edge, True
