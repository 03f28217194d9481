import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .fit import linearity_error, worst
from .model import MODEL_CARD, model_head, run_deck
from .post import injections, load, pulse_heights
from .pulse import baseline, peak
from .waveform import read_table

FINE_CHARGES = np.arange(1, 64) * 1e-15
TRANSISTOR_CHARGES = np.array([2, 5, 10, 20, 40, 63]) * 1e-15
LINEARITY_SPACING = 1.2e-6
TRAIN_PERIOD = 2.5e-6
TRAIN_PULSES = 100
TRAIN_CHARGES = (10e-15, 63e-15)
TRANSISTOR_TRAIN = 5


def pulse_source(times, charges):
    """PWL of 2 ns triangles holding `charges` (positive for holes) at `times`."""
    points = ["0 0"]
    for time, charge in zip(times, charges):
        points.append(f"{time:.6g} 0 {time + 1e-9:.6g} {charge / 1e-9:.6g} {time + 2e-9:.6g} 0")
    return "iin 0 in pwl(" + "\n+ ".join(points) + ")"


def transient_deck(title, header, card, times, charges, stop, record):
    return model_head(title, header, card) + f"""
{pulse_source(times, charges)}

.control
save v(outp) v(outn) @iin[current]
set wr_singlescale
set wr_vecnames
tran 1n {stop:.6g} 0 1n
linearize
let vdiff = v(outp) - v(outn)
let iin = @iin[current]
wrdata {record}.txt vdiff iin
.endc
.end
"""


def linearity_run(folder, header, card, sign, charges):
    times = 0.2e-6 + LINEARITY_SPACING * np.arange(charges.size)
    name = f"linearity_{'holes' if sign > 0 else 'electrons'}"
    deck = transient_deck(f"addqfe model: linearity, {charges.size} charges", header, card, times, sign * charges, times[-1] + LINEARITY_SPACING, name)
    run_deck(folder, name, deck, model=True)
    table = load(folder, name)
    pulses = injections(table["time"], table["iin"])
    if len(pulses) != charges.size:
        raise MeasurementError(f"{name}: {len(pulses)} injections, {charges.size} expected")
    return pulse_heights(table["time"], table["vdiff"], pulses)


def train_heights(table, electrons, count):
    """Peaks of a pulse train from the level at rest, as a discriminator with a fixed threshold sees them."""
    t, v = table["time"], table["vdiff"]
    pulses = injections(t, table["iin"])
    if len(pulses) != count:
        raise MeasurementError(f"expected {count} injections, found {len(pulses)}")
    sign = 1 if electrons else -1
    rest = baseline(t, v, pulses[0][0])
    heights = []
    for number, (start, _) in enumerate(pulses):
        stop = pulses[number + 1][0] if number + 1 < len(pulses) else t[-1] + 1
        inside = t < stop
        heights.append(peak(t[inside], v[inside], rest, sign, start)[1])
    return np.array(heights)


def train_run(folder, header, card, charge):
    times = 0.5e-6 + TRAIN_PERIOD * np.arange(TRAIN_PULSES)
    name = f"train_{'holes' if charge > 0 else 'electrons'}_{abs(charge) * 1e15:.0f}fc"
    deck = transient_deck(f"addqfe model: {TRAIN_PULSES} pulses at 400 kHz", header, card, times, np.full(times.size, charge), times[-1] + TRAIN_PERIOD, name)
    run_deck(folder, name, deck, model=True)
    return train_heights(load(folder, name), charge < 0, TRAIN_PULSES)


def change_pct(heights):
    return (heights - heights[0]) / heights[0] * 100


def sweeps(corner, folder):
    """Every long sweep of the model at one corner, with the transistor benches' records beside it."""
    folder = Path(folder)
    fit = folder / "fit" / "spec" / "model" / corner
    header, card = (fit / "header.spice").resolve(), (fit / MODEL_CARD).resolve()
    for path in (header, card):
        if not path.is_file():
            raise MeasurementError(f"{path}: missing, the model bench did not finish at {corner}")
    runs = folder / "runs"
    lines = [f"corner = {corner}"]

    # fine linearity against the transistor bench's six charges
    transistors = folder / "linearity" / "spec" / "linearity" / corner
    for sign, polarity in ((1, "holes"), (-1, "electrons")):
        charges, heights = linearity_run(runs, header, card, sign, FINE_CHARGES)
        lines.append(f"model_fine_linearity_{polarity}_pct = {linearity_error(np.abs(charges), heights):.4g}")
        chosen = np.isin(np.round(np.abs(charges) * 1e15), np.round(TRANSISTOR_CHARGES * 1e15))
        model_points = heights[chosen]
        table = load(transistors, f"linearity_{polarity}")
        reference_charges, reference = pulse_heights(table["time"], table["vdiff"], injections(table["time"], table["iin"]))
        if reference.size != TRANSISTOR_CHARGES.size:
            raise MeasurementError(f"transistor linearity_{polarity}: {reference.size} pulses")
        lines.append(f"model_six_point_linearity_{polarity}_pct = {linearity_error(TRANSISTOR_CHARGES, model_points):.4g}")
        lines.append(f"transistor_linearity_{polarity}_pct = {linearity_error(np.abs(reference_charges), reference):.4g}")
        difference = (model_points - reference) / reference * 100
        lines.append(f"model_minus_transistor_{polarity}_pct = " + " ".join(f"{value:.3g}" for value in difference))
        lines.append(f"model_minus_transistor_{polarity}_worst_pct = {worst(difference):.4g}")

    # pulse trains against the transistor bench's five 63 fC pulses
    transistors = folder / "train" / "spec" / "train" / corner
    for charge in TRAIN_CHARGES:
        for sign, polarity in ((1, "holes"), (-1, "electrons")):
            heights = train_run(runs, header, card, sign * charge)
            change = change_pct(heights)
            label = f"{polarity}_{charge * 1e15:.0f}fc"
            lines.append(f"model_train_{label}_first_mv = {heights[0] * 1e3:.4g}")
            lines.append(f"model_train_{label}_worst_change_pct = {worst(change[1:]):.4g}")
            lines.append(f"model_train_{label}_last_change_pct = {change[-1]:.4g}")
            if charge == 63e-15:
                table = read_table(transistors / f"train_{polarity}.txt", ("vdiff", "iin"))
                reference = train_heights(table, polarity == "electrons", TRANSISTOR_TRAIN)
                lines.append(f"transistor_train_{label}_worst_change_pct = {worst(change_pct(reference)[1:]):.4g}")
                lines.append(f"model_train_{label}_five_worst_change_pct = {worst(change[1:TRANSISTOR_TRAIN]):.4g}")
                first = (heights[:TRANSISTOR_TRAIN] - reference) / reference * 100
                lines.append(f"model_minus_transistor_train_{label}_pct = " + " ".join(f"{value:.3g}" for value in first))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m addqfe.model_sweeps CORNER FOLDER", file=sys.stderr)
        return 2
    try:
        lines = sweeps(*argv)
    except MeasurementError as error:
        print(f"addqfe.model_sweeps: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
