"""Figures of the channel benches, from the records that each deck leaves in its run folder.

    python3 -m addqfe.post BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Each figure is printed as `name = value`;
a record that cannot give its figure stops the script with exit status 1.
"""
import os
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid, trapezoid

from . import MeasurementError
from .fit import fit_residual, linearity_error, worst
from .noise import enc
from .pulse import baseline, gain, peak, peaking_time
from .stability import loop_gain, phase_margin
from .startup import settle_time, supply_up
from .tail import recovery, undershoot
from .waveform import figure_line, read_table

POLARITIES = ("holes", "electrons")
FUNCTION_TARGET = 0.400
FUNCTION_CODE = 40


def injections(t, current, gap=50e-9):
    """Start time and charge of each current pulse in the record."""
    level = 0.01 * np.max(np.abs(current))
    if level == 0:
        raise MeasurementError("no injection in the record")
    active = np.flatnonzero(np.abs(current) > level)
    groups = np.split(active, np.flatnonzero(np.diff(t[active]) > gap) + 1)
    charge = np.concatenate(([0.0], cumulative_trapezoid(current, t)))
    pulses = []
    for group in groups:
        start, stop = t[group[0]], t[group[-1]]
        window = (t >= start - gap / 2) & (t <= stop + gap / 2)
        index = np.flatnonzero(window)
        pulses.append((float(start), float(charge[index[-1]] - charge[index[0]])))
    return pulses


def channel_pulse(table):
    """Differential output, baseline, direction, start and charge of a record holding one injection."""
    t, v = table["time"], table["vdiff"]
    pulses = injections(t, table["iin"])
    if len(pulses) != 1:
        raise MeasurementError(f"expected one injection, found {len(pulses)}")
    start, charge = pulses[0]
    # holes (positive charge into the input) drive outp below outn
    sign = -1 if charge > 0 else 1
    return t, v, baseline(t, v, start), sign, start, charge


def load(folder, name, columns=("vdiff", "iin")):
    return read_table(Path(folder) / f"{name}.txt", columns)


def pulse(folder):
    figures = {}
    for polarity, key in zip(POLARITIES, ("pos", "neg")):
        t, v, base, sign, start, charge = channel_pulse(load(folder, f"pulse_{polarity}"))
        if (charge > 0) != (polarity == "holes"):
            raise MeasurementError(f"pulse_{polarity}: injected charge has the wrong sign")
        figures[f"gain_{key}_mv_per_fc"] = gain(t, v, base, sign, start, charge) * 1e3 * 1e-15
        figures[f"peaking_{key}_ns"] = peaking_time(t, v, base, sign, start) * 1e9
        figures[f"offset_{polarity}_mv"] = base * 1e3
    return figures


def tail(folder):
    shoot, back, offset = [], [], []
    for polarity in POLARITIES:
        t, v, base, sign, start, _ = channel_pulse(load(folder, f"tail_{polarity}"))
        shoot.append(undershoot(t, v, base, sign, start))
        back.append(recovery(t, v, base, sign, start))
        offset.append(base)
    return {"undershoot_pct": worst(shoot), "recovery_us": worst(back) * 1e6, "offset_mv": worst(offset) * 1e3}


def linearity(folder):
    errors, offset = [], []
    for polarity in POLARITIES:
        table = load(folder, f"linearity_{polarity}")
        t, v = table["time"], table["vdiff"]
        pulses = injections(t, table["iin"])
        if len(pulses) < 3:
            raise MeasurementError(f"linearity_{polarity}: {len(pulses)} injections, at least 3 needed")
        charges, heights = [], []
        for number, (start, charge) in enumerate(pulses):
            stop = pulses[number + 1][0] if number + 1 < len(pulses) else t[-1] + 1
            before = (t > start - 50e-9) & (t < start)
            base = baseline(t[before], v[before], start)
            inside = t < stop
            sign = -1 if charge > 0 else 1
            _, height = peak(t[inside], v[inside], base, sign, start)
            charges.append(abs(charge))
            heights.append(height)
        errors.append(linearity_error(np.array(charges), np.array(heights)))
        offset.append(baseline(t, v, pulses[0][0]))
    return {"error_pct": worst(errors), "offset_mv": worst(offset) * 1e3}


def noise(folder):
    figures = {}
    for detector in ("10pf", "30pf"):
        t, v, base, sign, start, charge = channel_pulse(load(folder, f"noise_pulse_{detector}"))
        spectrum = read_table(Path(folder) / f"noise_{detector}.txt", ("onoise",))
        per_coulomb = gain(t, v, base, sign, start, charge)
        figures[f"enc_{detector}_e"] = enc(spectrum["frequency"], spectrum["onoise"], per_coulomb)
    return figures


def tpcharge(folder):
    path = Path(folder) / "tpcharge.txt"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        try:
            polarity, code, charge = int(words[0]), int(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}:{number}: unparsed line {line!r}") from None
        if polarity not in (0, 1) or not 0 <= code <= 63 or not np.isfinite(charge):
            raise MeasurementError(f"{path}:{number}: out of range {line!r}")
        rows.setdefault(polarity, []).append((code, charge))
    if set(rows) != {0, 1}:
        raise MeasurementError(f"{path}: both polarities are needed")
    residuals = []
    for polarity, points in rows.items():
        codes, charges = np.array(points).T
        # pol 0 injects holes, positive charge into the input
        if (np.polyfit(codes, charges, 1)[0] > 0) != (polarity == 0):
            raise MeasurementError(f"{path}: polarity {polarity} injects the wrong sign")
        residuals.append(fit_residual(codes, charges * 1e15))
    return {"residual_fc": worst(residuals)}


STABILITY_LOOPS = {
    "preamp": "preamp_pm_deg",
    "integrator": "integrator_pm_deg",
    "biquad": "biquad_pm_deg",
    "refcopy": "refcopy_pm_deg",
    "buffer": "buffer_pm_deg",
    "buffer_cm": "buffer_cm_pm_deg",
}


def stability(folder):
    figures = {}
    for loop, figure in STABILITY_LOOPS.items():
        voltage = read_table(Path(folder) / f"loop_{loop}_v.txt", ("va", "vb"))
        current = read_table(Path(folder) / f"loop_{loop}_i.txt", ("ivt",))
        frequency = voltage["frequency"]
        if not np.allclose(frequency, current["frequency"]):
            raise MeasurementError(f"loop_{loop}: the two injections have different frequencies")
        if np.any(voltage["vb"] == 0):
            raise MeasurementError(f"loop_{loop}: no voltage injection")
        tv = -voltage["va"] / voltage["vb"]
        ivt = current["ivt"]
        figures[figure] = phase_margin(frequency, loop_gain(tv, ivt / (1 - ivt)))
    return figures


def startup(folder):
    table = read_table(Path(folder) / "startup.txt", ("vdd", "pre", "outp", "outn"))
    t = table["time"]
    t_up = supply_up(t, table["vdd"])
    signals = {name: table[name] for name in ("pre", "outp", "outn")}
    return {"settle_us": settle_time(t, signals, t_up) * 1e6}


def function(folder):
    table = read_table(Path(folder) / "function.txt", ("vdiff", "fire", "pol", "vdd"))
    t, v, fire, pol = table["time"], table["vdiff"], table["fire"], table["pol"]
    high = fire > table["vdd"] / 2
    edges = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    if edges.size != 2:
        raise MeasurementError(f"function: expected two test pulses, found {edges.size}")
    polarities = set()
    errors = []
    for edge in edges:
        start = t[edge]
        electrons = bool(pol[edge] > table["vdd"][edge] / 2)
        polarities.add(electrons)
        before = (t > start - 200e-9) & (t < start)
        base = baseline(t[before], v[before], start)
        window = t < start + 500e-9
        # pol high injects electrons, which drive outp above outn
        _, height = peak(t[window], v[window], base, 1 if electrons else -1, start)
        errors.append(abs(height - FUNCTION_TARGET) / FUNCTION_TARGET * 100)
    if polarities != {True, False}:
        raise MeasurementError("function: both polarities are needed")
    return {"error_pct": worst(errors)}


BENCHES = {
    "pulse": pulse,
    "tail": tail,
    "linearity": linearity,
    "noise": noise,
    "tpcharge": tpcharge,
    "stability": stability,
    "startup": startup,
    "function": function,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(f"usage: python3 -m addqfe.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("addqfe.post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = [figure_line(name, value) for name, value in BENCHES[argv[0]](folder).items()]
    except MeasurementError as error:
        print(f"addqfe.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
