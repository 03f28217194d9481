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
from .closedloop import closed_loop_phase_margin
from .fit import fit_residual, linearity_error, worst
from .modes import modechange, modes, modetrain, tail100
from .noise import enc
from .pulse import baseline, flatness, gain, peak, peaking_time, rise_time
from .stability import loop_gain, phase_margin
from .startup import settle_time, supply_ramps
from .tail import recovery, undershoot
from .vcd import read_vcd, rising_edges
from .waveform import figure_line, read_table

POLARITIES = ("holes", "electrons")
FUNCTION_TARGET = 0.400
FUNCTION_CODE = 40
GAIN_WINDOW = (8.5, 11.5)
COMPANION_GAP = 1e-6
# above the feedback corner (about 160 kHz) and two decades below the crossover
CORE_LOOP_BAND = (200e3, 500e3)
TRAIN_PULSES = 5
# the start-up bench's records end 1.5 us after the last test charge of each case
STARTUP_PULSE_WINDOW = 1.5e-6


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


def pulse_shape(folder):
    """Gain, peaking time and resting offset of both pulse records, which need not hold pre."""
    figures = {}
    for polarity, key in zip(POLARITIES, ("pos", "neg")):
        t, v, base, sign, start, charge = channel_pulse(load(folder, f"pulse_{polarity}"))
        if (charge > 0) != (polarity == "holes"):
            raise MeasurementError(f"pulse_{polarity}: injected charge has the wrong sign")
        figures[f"gain_{key}_mv_per_fc"] = gain(t, v, base, sign, start, charge) * 1e3 * 1e-15
        figures[f"peaking_{key}_ns"] = peaking_time(t, v, base, sign, start) * 1e9
        figures[f"offset_{polarity}_mv"] = base * 1e3
    return figures


def pulse(folder):
    figures = pulse_shape(folder)
    for polarity, key in zip(POLARITIES, ("pos", "neg")):
        t, _, _, sign, start, _ = channel_pulse(load(folder, f"pulse_{polarity}"))
        pre = load(folder, f"pulse_{polarity}", ("pre",))["pre"]
        figures[f"pre_rise_{key}_ns"] = rise_time(t, pre, baseline(t, pre, start), sign, start) * 1e9
    return figures


def tail(folder):
    shoot, back, offset = [], [], []
    for polarity in POLARITIES:
        t, v, base, sign, start, _ = channel_pulse(load(folder, f"tail_{polarity}"))
        shoot.append(undershoot(t, v, base, sign, start))
        back.append(recovery(t, v, base, sign, start))
        offset.append(base)
    return {"undershoot_pct": worst(shoot), "recovery_us": worst(back) * 1e6, "offset_mv": worst(offset) * 1e3}


def pulse_heights(t, v, pulses):
    """Charge and height of each injection in a record, each against the 50 ns before it."""
    charges, heights = [], []
    for number, (start, charge) in enumerate(pulses):
        stop = pulses[number + 1][0] if number + 1 < len(pulses) else t[-1] + 1
        before = (t > start - 50e-9) & (t < start)
        base = baseline(t[before], v[before], start)
        inside = t < stop
        # holes (positive charge into the input) drive outp below outn
        sign = -1 if charge > 0 else 1
        _, height = peak(t[inside], v[inside], base, sign, start)
        charges.append(charge)
        heights.append(height)
    return np.array(charges), np.array(heights)


def linearity(folder):
    errors, offset = [], []
    for polarity in POLARITIES:
        table = load(folder, f"linearity_{polarity}")
        t, v = table["time"], table["vdiff"]
        pulses = injections(t, table["iin"])
        if len(pulses) < 3:
            raise MeasurementError(f"linearity_{polarity}: {len(pulses)} injections, at least 3 needed")
        charges, heights = pulse_heights(t, v, pulses)
        errors.append(linearity_error(np.abs(charges), heights))
        offset.append(baseline(t, v, pulses[0][0]))
    return {"error_pct": worst(errors), "offset_mv": worst(offset) * 1e3}


def pulse_train(table, electrons, count=TRAIN_PULSES):
    """Peak of each pulse of a train and the baseline ahead of it, both from the level at rest."""
    t, v = table["time"], table["vdiff"]
    pulses = injections(t, table["iin"])
    if len(pulses) != count:
        raise MeasurementError(f"expected {count} injections, found {len(pulses)}")
    if any((charge < 0) != electrons for _, charge in pulses):
        raise MeasurementError("an injection has the wrong sign")
    # electrons drive outp above outn
    sign = 1 if electrons else -1
    rest = baseline(t, v, pulses[0][0])
    heights, shifts = [], []
    for number, (start, _) in enumerate(pulses):
        stop = pulses[number + 1][0] if number + 1 < len(pulses) else t[-1] + 1
        inside = t < stop
        _, height = peak(t[inside], v[inside], rest, sign, start)
        heights.append(height)
        before = (t > start - 200e-9) & (t < start)
        shifts.append(baseline(t[before], v[before], start) - rest)
    return np.array(heights), np.array(shifts)


def train(folder, name="train", count=TRAIN_PULSES):
    droop, shift = [], []
    for polarity in POLARITIES:
        heights, shifts = pulse_train(load(folder, f"{name}_{polarity}"), polarity == "electrons", count)
        droop.append(worst((heights[1:] - heights[0]) / heights[0] * 100))
        shift.append(worst(shifts))
    return {"droop_pct": worst(droop), "baseline_shift_mv": worst(shift) * 1e3}


def noise(folder):
    figures, shapes = {}, []
    for detector in ("10pf", "30pf"):
        t, v, base, sign, start, charge = channel_pulse(load(folder, f"noise_pulse_{detector}"))
        spectrum = read_table(Path(folder) / f"noise_{detector}.txt", ("onoise",))
        per_coulomb = gain(t, v, base, sign, start, charge)
        figures[f"enc_{detector}_e"] = enc(spectrum["frequency"], spectrum["onoise"], per_coulomb)
        shapes.append((per_coulomb, peaking_time(t, v, base, sign, start)))
    gain_change, peaking_change = flatness(*shapes)
    figures.update(
        gain_change_30pf_pct=abs(gain_change),
        peaking_change_30pf_ns=abs(peaking_change) * 1e9,
        gain_change_30pf_signed_pct=gain_change,
        peaking_change_30pf_signed_ns=peaking_change * 1e9,
    )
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
    **{f"{loop}_{mode}": f"{loop}_pm_deg_{mode}" for loop in ("integrator", "biquad") for mode in (25, 50, 100)},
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
    """Settling after a start from a discharged supply, and after the supply's return from a
    power-down; each is followed by one test charge of each polarity, which must see the gain."""
    table = read_table(Path(folder) / "startup.txt", ("vdd", "pre", "outp", "outn", "vdiff", "iin"))
    t = table["time"]
    ramps = supply_ramps(t, table["vdd"])
    if len(ramps) != 2:
        raise MeasurementError(f"startup: expected a start and one return after a power-down, found {len(ramps)} ramps")
    pulses = injections(t, table["iin"])
    # the first case ends where the supply leaves its value again
    t_fall = float(t[np.flatnonzero((t > ramps[0]) & (table["vdd"] < 0.9 * table["vdd"][-1]))[0]])
    figures = {}
    for case, (t_up, t_end) in zip(("", "powerdown_"), ((ramps[0], t_fall), (ramps[1], t[-1] + 1))):
        own = [pulse for pulse in pulses if t_up < pulse[0] < t_end]
        if sorted(charge > 0 for _, charge in own) != [False, True]:
            raise MeasurementError(
                f"startup: expected one injection of each polarity after the ramp at {t_up * 1e6:.2f} us, "
                f"found {len(own)}"
            )
        # each pulse is judged up to the next, the last up to STARTUP_PULSE_WINDOW after its start
        inside = t < min(t_end, max(start for start, _ in own) + STARTUP_PULSE_WINDOW)
        charges, heights = pulse_heights(t[inside], table["vdiff"][inside], own)
        for charge, height in zip(charges, heights):
            gain = height / abs(charge) * 1e-12
            key = "pos" if charge > 0 else "neg"
            if not GAIN_WINDOW[0] <= gain <= GAIN_WINDOW[1]:
                raise MeasurementError(
                    f"startup: gain {gain:.3g} mV/fC for {key} charge after the ramp at {t_up * 1e6:.2f} us "
                    f"lies outside {GAIN_WINDOW}"
                )
            figures[f"{case}gain_{key}_mv_per_fc"] = gain
        quiet = (t >= t_up) & (t < min(start for start, _ in own))
        signals = {name: table[name][quiet] for name in ("pre", "outp", "outn")}
        figures[f"{case}settle_us"] = settle_time(t[quiet], signals, t_up) * 1e6
    return figures


def crossings(t, v, level, rising=True):
    """Times at which `v` passes `level` upwards (or downwards), linearly interpolated."""
    above = v > level
    passed = (above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1])
    index = np.flatnonzero(passed)
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def function(folder):
    table = read_table(Path(folder) / "function.txt", ("vdiff", "fire", "pre", "pol", "vdd"))
    clock_times, clock_values = read_vcd(Path(folder) / "function.vcd", ("d_clk",))["d_clk"]
    t, v, pol = table["time"], table["vdiff"], table["pol"]
    half = float(np.median(table["vdd"])) / 2
    fire_up = crossings(t, table["fire"], half)
    fire_down = crossings(t, table["fire"], half, rising=False)
    pre_up = crossings(t, table["pre"], half)
    clock = np.diff(rising_edges(clock_times, clock_values))
    if fire_up.size != 2 or pre_up.size != 2 or fire_down.size != 2:
        raise MeasurementError(
            f"function: expected two sequences, found {pre_up.size} precharges, {fire_up.size} steps "
            f"and {fire_down.size} releases"
        )
    if clock.size < 10 or np.any(np.abs(clock - np.median(clock)) > 0.1 * np.median(clock)):
        raise MeasurementError("function: the clock record has no steady period")
    period = float(np.mean(clock))
    if not np.all((pre_up < fire_up) & (fire_up < fire_down)):
        raise MeasurementError("function: precharge, step and release are out of order")
    precharge = (fire_up - pre_up) / period
    hold = (fire_down - fire_up) / period

    # each test pulse against the 200 ns before its step; pol high injects electrons, which drive outp above outn
    polarities, heights = set(), []
    for start in fire_up:
        electrons = bool(np.interp(start, t, pol) > half)
        polarities.add(electrons)
        before = (t > start - 200e-9) & (t < start)
        base = baseline(t[before], v[before], start)
        window = t < start + 500e-9
        _, height = peak(t[window], v[window], base, 1 if electrons else -1, start)
        heights.append(height)
    if polarities != {True, False}:
        raise MeasurementError("function: both polarities are needed")
    errors = [abs(height - FUNCTION_TARGET) / FUNCTION_TARGET * 100 for height in heights]

    # anything else the injector puts out, from the first precharge to the end of the record
    quiet = (t > pre_up[0] - 300e-9) & (t < pre_up[0] - 50e-9)
    rest = baseline(t[quiet], v[quiet], pre_up[0])
    outside = t > pre_up[0] - 50e-9
    for start in fire_up:
        outside &= ~((t > start) & (t < start + COMPANION_GAP))
    if t[-1] < fire_down[-1] + 0.5e-6:
        raise MeasurementError("function: the record ends before the last release has settled")
    companion = np.max(np.abs(v[outside] - rest)) / min(heights) * 100
    return {
        "error_pct": worst(errors),
        "companion_pct": float(companion),
        "precharge_cycles": [float(value) for value in precharge],
        "hold_cycles": [float(value) for value in hold],
    }


def core_loop(folder):
    table = read_table(Path(folder) / "core_loop.txt", ("zpre",))
    if not np.iscomplexobj(table["zpre"]):
        raise MeasurementError("core_loop: the transimpedance record is not complex")
    return {"preamp_pm_deg": closed_loop_phase_margin(table["frequency"], table["zpre"], CORE_LOOP_BAND)}


BENCHES = {
    "pulse": pulse,
    "tail": tail,
    "linearity": linearity,
    "train": train,
    "noise": noise,
    "tpcharge": tpcharge,
    "stability": stability,
    "startup": startup,
    "function": function,
    "core_loop": core_loop,
    "modetrain": modetrain,
    "modechange": modechange,
    "modes": modes,
    "tail100": tail100,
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
        lines = []
        for name, value in BENCHES[argv[0]](folder).items():
            # a figure measured once a sequence or sample is printed once for each
            for item in value if isinstance(value, list) else [value]:
                lines.append(figure_line(name, item))
    except MeasurementError as error:
        print(f"addqfe.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
