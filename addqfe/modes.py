from pathlib import Path

from . import MeasurementError
from .fit import worst
from .noise import enc
from .pulse import gain, peaking_time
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
