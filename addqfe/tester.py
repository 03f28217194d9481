"""Production test of a channel: fit its test-pulse sweep and hold it to the window.

    python3 -m addqfe.tester RECORD --window WINDOW
    python3 -m addqfe.tester --derive RUN_SPEC [--sigmas K] > WINDOW
    python3 -m addqfe.tester --compose RUN_SPEC --corner CORNER > RECORD

A sweep record holds one line `polarity code peak_mv` for each test pulse,
where peak_mv is outp - outn at the pulse's extreme, not referred to any
baseline. A window file holds one line `polarity quantity min max` for the
gain (gain_mv_per_code) and offset (offset_mv) of each polarity. The exit
status is 0 for PASS, 1 for FLAG and 2 for a record or window that cannot be
read.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .fit import line_residuals
from .post import injections, pulse_heights
from .waveform import read_table

POLARITIES = {0: "holes", 1: "electrons"}
QUANTITIES = ("gain_mv_per_code", "offset_mv")
UNITS = {"gain_mv_per_code": "mV/code", "offset_mv": "mV"}
CODES = range(64)
SIGMAS = 4.0
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


def parse_lines(path, fields):
    """Non-empty lines of a text file that are not comments, split into `fields` words each."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        if len(words) != fields:
            raise MeasurementError(f"{path}:{number}: expected {fields} fields in {line!r}")
        rows.append((number, words))
    if not rows:
        raise MeasurementError(f"{path}: no data lines")
    return rows


def polarity_of(word, where):
    try:
        polarity = int(word)
    except ValueError:
        raise MeasurementError(f"{where}: polarity {word!r} is not 0 or 1") from None
    if polarity not in POLARITIES:
        raise MeasurementError(f"{where}: polarity {polarity} is not 0 or 1")
    return polarity


def number_of(word, where):
    try:
        value = float(word)
    except ValueError:
        raise MeasurementError(f"{where}: {word!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{where}: {word!r} is not finite")
    return value


# sweep record

def read_sweep(path):
    """Codes and peaks (mV) of each polarity in a sweep record."""
    points = {}
    for number, (polarity, code, peak) in parse_lines(path, 3):
        where = f"{path}:{number}"
        polarity = polarity_of(polarity, where)
        if not re.fullmatch(r"\d+", code) or int(code) not in CODES:
            raise MeasurementError(f"{where}: code {code!r} is not 0 to 63")
        code = int(code)
        if code in points.setdefault(polarity, {}):
            raise MeasurementError(f"{where}: code {code} of polarity {polarity} appears twice")
        points[polarity][code] = number_of(peak, where)
    sweeps = {}
    for polarity, peaks in sorted(points.items()):
        if len(peaks) < 3:
            raise MeasurementError(f"{path}: polarity {polarity} has {len(peaks)} codes, at least 3 needed")
        codes = np.array(sorted(peaks), dtype=float)
        sweeps[polarity] = (codes, np.array([peaks[code] for code in sorted(peaks)]))
    return sweeps


def fit_sweep(codes, peaks):
    """Gain (mV per code), offset (mV) and largest residual (mV) of a straight line through the sweep."""
    gain, offset, residual = line_residuals(codes, peaks)
    return {"gain_mv_per_code": gain, "offset_mv": offset, "residual_mv": float(np.max(np.abs(residual)))}


# window

def read_window(path):
    """Limits of each polarity's gain and offset, {polarity: {quantity: (low, high)}}."""
    window = {}
    for number, (polarity, quantity, low, high) in parse_lines(path, 4):
        where = f"{path}:{number}"
        polarity = polarity_of(polarity, where)
        if quantity not in QUANTITIES:
            raise MeasurementError(f"{where}: unknown quantity {quantity!r}")
        low, high = number_of(low, where), number_of(high, where)
        if not low < high:
            raise MeasurementError(f"{where}: the window {low} to {high} is empty")
        if quantity in window.setdefault(polarity, {}):
            raise MeasurementError(f"{where}: {quantity} of polarity {polarity} appears twice")
        window[polarity][quantity] = (low, high)
    for polarity in POLARITIES:
        for quantity in QUANTITIES:
            if quantity not in window.get(polarity, {}):
                raise MeasurementError(f"{path}: no {quantity} for polarity {polarity}")
    return window


def format_window(window):
    lines = ["# polarity quantity min max"]
    for polarity in sorted(window):
        for quantity in QUANTITIES:
            low, high = window[polarity][quantity]
            lines.append(f"{polarity} {quantity} {low:.4g} {high:.4g}")
    return "\n".join(lines) + "\n"


def judge(fit, limits):
    """Names of the quantities of one polarity's fit that lie outside their limits."""
    return [quantity for quantity in QUANTITIES if not limits[quantity][0] <= fit[quantity] <= limits[quantity][1]]


def screen(sweeps, window):
    """Fit of each swept polarity and the quantities that it flags."""
    if not sweeps:
        raise MeasurementError("the sweep holds no polarity")
    results = {}
    for polarity, (codes, peaks) in sweeps.items():
        fit = fit_sweep(codes, peaks)
        results[polarity] = (fit, judge(fit, window[polarity]))
    return results


# sign-off records

def run_folders(spec, bench):
    """Corner folders and mismatch sample folders of one bench in a run's spec folder."""
    root = Path(spec) / bench
    if not root.is_dir():
        raise MeasurementError(f"{root}: the run has no {bench} records")
    corners, samples = {}, {}
    for folder in sorted(root.iterdir()):
        if not folder.is_dir():
            continue
        match = SAMPLE.match(folder.name)
        if match:
            samples[folder.name] = folder
        else:
            corners[folder.name] = folder
    if not corners:
        raise MeasurementError(f"{root}: no corner folders")
    return corners, samples


def printed_figures(folder):
    """Figures that the bench's script printed for one run, from its post.log."""
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match[1]] = number_of(match[2], path)
    if not figures:
        raise MeasurementError(f"{path}: no figures")
    return figures


def charge_line(folder):
    """Charge per code and charge at code 0, both in fC, of each polarity of a tpcharge run."""
    path = Path(folder) / "tpcharge.txt"
    lines = {}
    for polarity, (codes, charges) in read_sweep_charges(path).items():
        slope, offset, _ = line_residuals(codes, charges * 1e15)
        # pol 0 injects holes, positive charge into the input
        if (slope > 0) != (polarity == 0):
            raise MeasurementError(f"{path}: polarity {polarity} injects the wrong sign")
        lines[polarity] = (slope, offset)
    if set(lines) != set(POLARITIES):
        raise MeasurementError(f"{path}: both polarities are needed")
    return lines


def read_sweep_charges(path):
    """Codes and charges (C) of each polarity in a tpcharge record."""
    points = {}
    for number, (polarity, code, charge) in parse_lines(path, 3):
        where = f"{path}:{number}"
        polarity = polarity_of(polarity, where)
        if not re.fullmatch(r"\d+", code) or int(code) not in CODES:
            raise MeasurementError(f"{where}: code {code!r} is not 0 to 63")
        points.setdefault(polarity, []).append((int(code), number_of(charge, where)))
    return {polarity: tuple(np.array(column, dtype=float) for column in zip(*rows)) for polarity, rows in points.items()}


def bend_offset(folder):
    """Offset (mV) of a line through the linearity bench's peaks against charge, {polarity: mV}.

    A tester fits its line over the whole code range, so the channel's bend
    moves the fitted offset away from the resting level by this much. The
    offset is signed as the peak is (holes drive outp below outn).
    """
    bends = {}
    for polarity, name in POLARITIES.items():
        table = read_table(Path(folder) / f"linearity_{name}.txt", ("vdiff", "iin"))
        pulses = injections(table["time"], table["iin"])
        if len(pulses) < 3:
            raise MeasurementError(f"{folder}/linearity_{name}: {len(pulses)} injections, at least 3 needed")
        charges, heights = pulse_heights(table["time"], table["vdiff"], pulses)
        _, offset, _ = line_residuals(np.abs(charges) * 1e15, heights * 1e3)
        bends[polarity] = -offset if polarity == 0 else offset
    return bends


def spread(corner_values, sample_values, sigmas, relative):
    """Lowest and highest of the corner values, widened by `sigmas` times the mismatch spread."""
    corner_values = np.asarray(list(corner_values), dtype=float)
    if corner_values.size == 0:
        raise MeasurementError("no corner values")
    sample_values = np.asarray(list(sample_values), dtype=float)
    if sample_values.size < 2:
        raise MeasurementError(f"a mismatch spread needs at least 2 samples, got {sample_values.size}")
    sigma = float(np.std(sample_values, ddof=1))
    low, high = float(np.min(corner_values)), float(np.max(corner_values))
    if relative:
        sigma /= abs(float(np.mean(sample_values)))
        return low * (1 - np.sign(low) * sigmas * sigma), high * (1 + np.sign(high) * sigmas * sigma)
    return low - sigmas * sigma, high + sigmas * sigma


def products(first, second):
    values = [a * b for a in first for b in second]
    return min(values), max(values)


def derive_window(charges, gains, resting, bends, sigmas=SIGMAS):
    """The tester's window from the sign-off records.

    charges: {run: {polarity: (fC per code, fC at code 0)}} of the tpcharge bench
    gains: {run: {polarity: mV/fC}} of the pulse bench
    resting: {run: mV} resting differential offset of the pulse bench
    bends: {run: {polarity: mV}} fitted offsets of the linearity bench's peaks
    Runs named CORNER_sample_N are mismatch samples, every other run a corner.
    Each quantity spans its corner extremes widened by `sigmas` times its
    mismatch spread, and the window spans the products of those extremes.
    """
    def split(table):
        corners = {name: value for name, value in table.items() if not SAMPLE.match(name)}
        samples = {name: value for name, value in table.items() if SAMPLE.match(name)}
        if not corners:
            raise MeasurementError("no corner runs")
        return corners, samples

    charge_corners, charge_samples = split(charges)
    gain_corners, gain_samples = split(gains)
    rest_corners, rest_samples = split(resting)
    if not bends:
        raise MeasurementError("no linearity runs")

    window, basis = {}, {}
    for polarity in POLARITIES:
        per_code = spread((run[polarity][0] for run in charge_corners.values()),
                          (run[polarity][0] for run in charge_samples.values()), sigmas, True)
        at_zero = spread((run[polarity][1] for run in charge_corners.values()),
                         (run[polarity][1] for run in charge_samples.values()), sigmas, False)
        gain = spread((run[polarity] for run in gain_corners.values()),
                      (run[polarity] for run in gain_samples.values()), sigmas, True)
        if min(gain) <= 0:
            raise MeasurementError(f"polarity {polarity}: a channel gain is not positive")
        rest = spread(rest_corners.values(), rest_samples.values(), sigmas, False)

        # holes (positive charge) drive outp below outn, so the peak is -gain * charge
        slope = products(per_code, [-value for value in gain])
        injected = products(at_zero, [-value for value in gain])
        bend = [run[polarity] for run in bends.values()] + [0.0]
        offset = (rest[0] + injected[0] + min(bend), rest[1] + injected[1] + max(bend))
        window[polarity] = {"gain_mv_per_code": slope, "offset_mv": offset}
        basis[polarity] = {"charge_fc_per_code": per_code, "charge_fc_at_code_0": at_zero,
                           "gain_mv_per_fc": gain, "resting_mv": rest, "bend_mv": (min(bend), max(bend))}
    return window, basis


def read_run(spec):
    """Charges, gains, resting offsets and bends of a sign-off run's spec folder, for derive_window."""
    charges, gains, resting, bends = {}, {}, {}, {}
    corners, samples = run_folders(spec, "tpcharge")
    for name, folder in {**corners, **samples}.items():
        charges[name] = charge_line(folder)
    corners, samples = run_folders(spec, "pulse")
    for name, folder in {**corners, **samples}.items():
        figures = printed_figures(folder)
        missing = {"gain_pos_mv_per_fc", "gain_neg_mv_per_fc", "offset_holes_mv"} - set(figures)
        if missing:
            raise MeasurementError(f"{folder}: no {', '.join(sorted(missing))}")
        gains[name] = {0: figures["gain_pos_mv_per_fc"], 1: figures["gain_neg_mv_per_fc"]}
        resting[name] = figures["offset_holes_mv"]
    corners, _ = run_folders(spec, "linearity")
    for name, folder in corners.items():
        bends[name] = bend_offset(folder)
    for name in ("tpcharge", "pulse"):
        if not any(SAMPLE.match(run) for run in (charges if name == "tpcharge" else gains)):
            raise MeasurementError(f"{spec}: the {name} bench has no mismatch samples")
    if set(c for c in charges if not SAMPLE.match(c)) != set(g for g in gains if not SAMPLE.match(g)):
        raise MeasurementError(f"{spec}: the tpcharge and pulse benches ran at different corners")
    return charges, gains, resting, bends


def compose(spec, corner):
    """Expected sweep at one corner: the tpcharge bench's charges times the pulse bench's gain, plus the resting offset.

    No bench sweeps the codes through the whole channel, so this joins two
    benches of the same corner and leaves out the channel's bend.
    """
    figures = printed_figures(Path(spec) / "pulse" / corner)
    gain = {0: figures["gain_pos_mv_per_fc"], 1: figures["gain_neg_mv_per_fc"]}
    rest = figures["offset_holes_mv"]
    lines = [f"# tpcharge and pulse benches at {corner}, {spec}", "# polarity code peak_mv"]
    for polarity, (codes, charges) in sorted(read_sweep_charges(Path(spec) / "tpcharge" / corner / "tpcharge.txt").items()):
        for code, charge in zip(codes, charges):
            lines.append(f"{polarity} {int(code)} {rest - gain[polarity] * charge * 1e15:.4f}")
    return "\n".join(lines) + "\n"


# command line

def report(results, window):
    lines, flagged = [], False
    for polarity, (fit, outside) in sorted(results.items()):
        lines.append(f"polarity {polarity} ({POLARITIES[polarity]})")
        for quantity in QUANTITIES:
            low, high = window[polarity][quantity]
            mark = "  outside" if quantity in outside else ""
            lines.append(f"  {quantity} = {fit[quantity]:.4g} {UNITS[quantity]}, window {low:.4g} to {high:.4g}{mark}")
        lines.append(f"  residual_mv = {fit['residual_mv']:.3g}")
        flagged |= bool(outside)
    lines.append("FLAG" if flagged else "PASS")
    return "\n".join(lines), flagged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m addqfe.tester")
    parser.add_argument("record", nargs="?", help="sweep record, lines `polarity code peak_mv`")
    parser.add_argument("--window", help="window file, lines `polarity quantity min max`")
    parser.add_argument("--derive", metavar="RUN_SPEC", help="print the window derived from a run's spec folder")
    parser.add_argument("--sigmas", type=float, default=SIGMAS, help="mismatch sigmas added to the corner extremes")
    parser.add_argument("--compose", metavar="RUN_SPEC", help="print the expected sweep of one corner of a run")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    try:
        if args.derive:
            window, basis = derive_window(*read_run(args.derive), sigmas=args.sigmas)
            print(f"# derived from {args.derive}, corner extremes widened by {args.sigmas:g} mismatch sigmas")
            for polarity, terms in basis.items():
                for name, (low, high) in terms.items():
                    print(f"# {polarity} {name} {low:.4g} {high:.4g}")
            print(format_window(window), end="")
            return 0
        if args.compose:
            print(compose(args.compose, args.corner), end="")
            return 0
        if not args.record or not args.window:
            parser.error("a record and --window are needed")
        window = read_window(args.window)
        text, flagged = report(screen(read_sweep(args.record), window), window)
    except MeasurementError as error:
        print(f"addqfe.tester: {error}", file=sys.stderr)
        return 2
    print(text)
    return 1 if flagged else 0


if __name__ == "__main__":
    sys.exit(main())
