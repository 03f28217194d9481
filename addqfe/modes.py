from pathlib import Path

import numpy as np

from . import MeasurementError
from .fit import worst
from .noise import enc
from .pulse import baseline, gain, peaking_time
from .tail import recovery, undershoot
from .waveform import read_table

MODES = ("25", "50", "100")
POLARITIES = (("holes", "pos"), ("electrons", "neg"))


def record(folder, name):
    # imported here because post imports this module for its bench table
    from .post import channel_pulse

    table = read_table(Path(folder) / f"{name}.txt", ("vdiff", "iin"))
    t, v, base, sign, start, charge = channel_pulse(table)
    if (charge > 0) != name.endswith("holes"):
        raise MeasurementError(f"{name}: injected charge has the wrong sign")
    return t, v, base, sign, start, charge


def tail_figures(folder, name):
    """Worse undershoot (% of peak) and recovery to 5% (s) of the two polarities."""
    shoot, back = [], []
    for polarity, _ in POLARITIES:
        t, v, base, sign, start, _ = record(folder, f"{name}_{polarity}")
        shoot.append(undershoot(t, v, base, sign, start))
        back.append(recovery(t, v, base, sign, start))
    return worst(shoot), worst(back)


def modes(folder):
    figures = {}
    for mode in MODES:
        offsets = []
        for polarity, key in POLARITIES:
            t, v, base, sign, start, charge = record(folder, f"modes_{mode}_pulse_{polarity}")
            per_coulomb = gain(t, v, base, sign, start, charge)
            figures[f"gain_{key}_{mode}_mv_per_fc"] = per_coulomb * 1e3 * 1e-15
            figures[f"peaking_{key}_{mode}_ns"] = peaking_time(t, v, base, sign, start) * 1e9
            offsets.append(base)
        spectrum = read_table(Path(folder) / f"modes_{mode}_noise.txt", ("onoise",))
        figures[f"enc_{mode}_e"] = enc(spectrum["frequency"], spectrum["onoise"], per_coulomb)
        shoot, back = tail_figures(folder, f"modes_{mode}_tail")
        figures[f"undershoot_{mode}_pct"] = shoot
        figures[f"recovery_{mode}_us"] = back * 1e6
        figures[f"offset_{mode}_mv"] = max(offsets, key=abs) * 1e3
    return figures


def tail100(folder):
    figures = {}
    for charge in ("10fc", "63fc"):
        shoot, back = tail_figures(folder, f"tail100_{charge}")
        figures[f"undershoot_{charge}_pct"] = shoot
        figures[f"recovery_{charge}_us"] = back * 1e6
    return figures


# name and pulse count of each train of the modetrain bench
MODE_TRAINS = (("25", 5), ("50", 5), ("100", 5), ("25_1mhz", 10))
# pins tp1 tp0 at rest and after each change of the modechange bench: 75, 25, then 100 ns
MODE_SEQUENCE = ((1, 0), (0, 0), (1, 1))
SETTLE_BAND = 5e-3
REST_WINDOW = 200e-9


def modetrain(folder):
    # post imports this module, so its functions are taken at call time
    from .post import train

    return {f"droop_{label}_pct": train(folder, f"modetrain_{label}", count)["droop_pct"] for label, count in MODE_TRAINS}


def pin_changes(t, pins, half, gap=100e-9):
    """Times at which the mode pins change, edges of several pins within `gap` counted as one change."""
    edges = []
    for v in pins:
        above = v > half
        index = np.flatnonzero(above[1:] != above[:-1])
        edges.extend(t[index] + (half - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index]))
    changes, last = [], None
    for edge in sorted(edges):
        if last is None or edge - last > gap:
            changes.append(float(edge))
        last = edge
    return changes


def settle_after(t, v, change, stop, tolerance=SETTLE_BAND):
    """Time from `change` until `v` stays within `tolerance` of its level ahead of the change, judged up to `stop`."""
    ahead = (t > change - REST_WINDOW) & (t < change)
    level = baseline(t[ahead], v[ahead], change)
    window = np.flatnonzero((t >= change) & (t < stop))
    if window.size < 3:
        raise MeasurementError(f"fewer than 3 samples between the change at {change:g} s and {stop:g} s")
    outside = window[np.abs(v[window] - level) > tolerance]
    if outside.size == 0:
        return 0.0
    if outside[-1] == window[-1]:
        raise MeasurementError(f"the output has not settled within {tolerance * 1e3:g} mV by {stop:g} s")
    return float(t[outside[-1] + 1] - change)


def modechange(folder):
    from .post import injections, load, pulse_heights

    table = load(folder, "modechange", ("vdiff", "iin", "tp1", "tp0", "vdd"))
    t, v = table["time"], table["vdiff"]
    half = float(np.median(table["vdd"])) / 2
    changes = pin_changes(t, (table["tp1"], table["tp0"]), half)
    pulses = injections(t, table["iin"])
    if len(changes) != len(MODE_SEQUENCE) - 1 or len(pulses) != len(changes):
        raise MeasurementError(
            f"modechange: expected {len(MODE_SEQUENCE) - 1} mode changes each followed by a test pulse, "
            f"found {len(changes)} changes and {len(pulses)} injections"
        )

    # the pins must give the mode sequence, read midway between the changes
    bounds = [t[0]] + changes + [t[-1]]
    for number, expected in enumerate(MODE_SEQUENCE):
        middle = (bounds[number] + bounds[number + 1]) / 2
        state = tuple(int(np.interp(middle, t, table[pin]) > half) for pin in ("tp1", "tp0"))
        if state != expected:
            raise MeasurementError(f"modechange: pins tp1 tp0 at {middle:g} s are {state}, expected {expected}")

    settle, gains = [], []
    for number, change in enumerate(changes):
        start = pulses[number][0]
        following = bounds[number + 2]
        if not change < start < following:
            raise MeasurementError(f"modechange: no test pulse between the change at {change:g} s and the next")
        settle.append(settle_after(t, v, change, start))
        inside = t < following
        charges, heights = pulse_heights(t[inside], v[inside], [pulses[number]])
        gains.append(float(heights[0] / abs(charges[0]) * 1e-12))
    return {"settle_us": worst(settle) * 1e6, "gain_after_mv_per_fc": gains}
