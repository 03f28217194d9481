import numpy as np

from . import MeasurementError


def supply_up(t, vdd, fraction=0.9):
    """First time the supply reaches `fraction` of its final value."""
    final = vdd[-1]
    if final <= 0:
        raise MeasurementError("the supply never rises")
    up = np.flatnonzero(vdd >= fraction * final)
    if up.size == 0 or up[0] == 0:
        raise MeasurementError("the supply ramp is not in the record")
    index = int(up[0])
    v0, v1 = vdd[index - 1], vdd[index]
    return float(t[index - 1] + (fraction * final - v0) * (t[index] - t[index - 1]) / (v1 - v0))


def settle_time(t, signals, t_up, tolerance=5e-3, settled=2e-6):
    """Time after `t_up` until every signal stays within `tolerance` of its last value.

    The record must end with at least `settled` seconds inside the band.
    """
    if not signals:
        raise MeasurementError("no signal to judge")
    last_out = t_up
    for name, v in signals.items():
        outside = np.flatnonzero(np.abs(v - v[-1]) > tolerance)
        if outside.size:
            last_out = max(last_out, float(t[min(int(outside[-1]) + 1, t.size - 1)]))
    if t[-1] - last_out < settled:
        raise MeasurementError("the record ends before every signal has settled")
    return last_out - t_up
