"""Production test of a channel: fit its test-pulse sweep and hold it to the window.

    python3 -m addqfe.tester RECORD --window WINDOW
    python3 -m addqfe.tester --derive RUN_SPEC [--crossings FOLDER] [--sigmas K] > WINDOW
    python3 -m addqfe.tester --compose RUN_SPEC [--crossings FOLDER] --corner CONDITION > RECORD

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
BENCHES = ("tpcharge", "pulse")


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


def code_values(path):
    """Values of each polarity and code in a record of lines `polarity code value`, {polarity: {code: value}}."""
    points = {}
    for number, (polarity, code, value) in parse_lines(path, 3):
        where = f"{path}:{number}"
        polarity = polarity_of(polarity, where)
        if not re.fullmatch(r"\d+", code) or int(code) not in CODES:
            raise MeasurementError(f"{where}: code {code!r} is not 0 to 63")
        code = int(code)
        if code in points.setdefault(polarity, {}):
            raise MeasurementError(f"{where}: code {code} of polarity {polarity} appears twice")
        points[polarity][code] = number_of(value, where)
    return points


# sweep record

def read_sweep(path):
    """Codes and peaks (mV) of each polarity in a sweep record."""
    points = code_values(path)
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


def crossing_folders(root):
    """Folders of the tpcharge and pulse runs of each crossing that `make crossings` left, {crossing: {bench: folder}}.

    A crossing with only one of the two benches fails, because its product
    of charge per code and gain cannot be formed.
    """
    root = Path(root)
    if not root.is_dir():
        raise MeasurementError(f"{root}: no such crossings folder")
    runs = {}
    for folder in sorted(root.iterdir()):
        bench, _, crossing = folder.name.partition(".")
        if not folder.is_dir() or bench not in BENCHES or not crossing:
            continue
        if SAMPLE.match(crossing):
            raise MeasurementError(f"{folder}: a crossing cannot be named as a mismatch sample")
        runs.setdefault(crossing, {})[bench] = folder / "spec" / bench / crossing
    if not runs:
        raise MeasurementError(f"{root}: no tpcharge or pulse runs of a crossing")
    for crossing, benches in sorted(runs.items()):
        missing = [bench for bench in BENCHES if bench not in benches]
        if missing:
            raise MeasurementError(f"{root}: crossing {crossing} has no {' or '.join(missing)} run")
        for bench, folder in benches.items():
            if not folder.is_dir():
                raise MeasurementError(f"{folder}: the {bench} run of crossing {crossing} left no records")
    return runs


def condition_folders(spec, crossings=None):
    """Folders of the tpcharge and pulse runs of every condition, {name: {bench: folder}}.

    The names are the run's corners, its mismatch samples and, with
    `crossings`, the crossings of that folder.
    """
    folders = {}
    for bench in BENCHES:
        corners, samples = run_folders(spec, bench)
        for name, folder in {**corners, **samples}.items():
            folders.setdefault(name, {})[bench] = folder
    for name, benches in sorted(folders.items()):
        missing = [bench for bench in BENCHES if bench not in benches]
        if missing and not SAMPLE.match(name):
            raise MeasurementError(f"{spec}: corner {name} has no {' or '.join(missing)} run")
    if crossings is not None:
        for name, benches in crossing_folders(crossings).items():
            if name in folders:
                raise MeasurementError(f"{crossings}: crossing {name} is also a corner of {spec}")
            folders[name] = benches
    return folders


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


def pulse_figures(folder):
    """Channel gain of each polarity (mV/fC) and resting offset (mV) of a pulse run."""
    figures = printed_figures(folder)
    missing = {"gain_pos_mv_per_fc", "gain_neg_mv_per_fc", "offset_holes_mv"} - set(figures)
    if missing:
        raise MeasurementError(f"{folder}: no {', '.join(sorted(missing))}")
    return {0: figures["gain_pos_mv_per_fc"], 1: figures["gain_neg_mv_per_fc"]}, figures["offset_holes_mv"]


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
    points = code_values(path)

    # a run cut short leaves the top codes out, and the line through the rest would pass
    codes = {polarity: sorted(charges) for polarity, charges in points.items()}
    for polarity, swept in codes.items():
        if swept != codes[min(codes)] or swept[0] != CODES[0] or swept[-1] != CODES[-1]:
            raise MeasurementError(f"{path}: polarity {polarity} holds codes {swept}, not those of the other "
                                   f"polarity from {CODES[0]} to {CODES[-1]}")
    return {polarity: (np.array(codes[polarity], dtype=float), np.array([charges[code] for code in codes[polarity]]))
            for polarity, charges in sorted(points.items())}


def linearity_points(folder, polarity):
    """Charges (fC, as magnitudes) and signed peaks (mV) of one polarity's linearity record."""
    name = POLARITIES[polarity]
    table = read_table(Path(folder) / f"linearity_{name}.txt", ("vdiff", "iin"))
    pulses = injections(table["time"], table["iin"])
    if len(pulses) < 3:
        raise MeasurementError(f"{folder}/linearity_{name}: {len(pulses)} injections, at least 3 needed")
    charges, heights = pulse_heights(table["time"], table["vdiff"], pulses)
    return np.abs(charges) * 1e15, heights * 1e3


def bend_offset(folder):
    """Offset (mV) of a line through the linearity bench's peaks against charge, {polarity: mV}.

    A tester fits its line over the whole code range, so the channel's bend
    moves the fitted offset away from the resting level by this much. The
    offset is signed as the peak is (holes drive outp below outn).
    """
    bends = {}
    for polarity in POLARITIES:
        charges, heights = linearity_points(folder, polarity)
        _, offset, _ = line_residuals(charges, heights)
        bends[polarity] = -offset if polarity == 0 else offset
    return bends


def bend_ratio(folder, gains):
    """Slope of the line through the linearity bench's peaks over the pulse bench's gain, {polarity: ratio}.

    The pulse bench's gain is that of 10 fC, while a tester fits its slope
    over the whole code range, so the channel's bend scales the fitted slope
    by this ratio.
    """
    ratios = {}
    for polarity, name in POLARITIES.items():
        charges, heights = linearity_points(folder, polarity)
        slope, _, _ = line_residuals(charges, np.abs(heights))
        if gains[polarity] <= 0 or slope <= 0:
            raise MeasurementError(f"{folder}/linearity_{name}: the slope or the gain is not positive")
        ratios[polarity] = slope / gains[polarity]
    return ratios


def sigma_of(values, what, relative):
    """Standard deviation of the mismatch samples, over the magnitude of their mean when `relative`."""
    values = np.asarray(list(values), dtype=float)
    if values.size < 2:
        raise MeasurementError(f"the mismatch spread of the {what} needs at least 2 samples, got {values.size}")
    sigma = float(np.std(values, ddof=1))
    if relative:
        mean = abs(float(np.mean(values)))
        if mean == 0:
            raise MeasurementError(f"the mean {what} of the mismatch samples is zero")
        sigma /= mean
    return sigma


def derive_window(charges, gains, resting, bends, ratios, sigmas=SIGMAS):
    """The tester's window from the sign-off records.

    charges: {run: {polarity: (fC per code, fC at code 0)}} of the tpcharge bench
    gains: {run: {polarity: mV/fC}} of the pulse bench
    resting: {run: mV} resting differential offset of the pulse bench
    bends: {run: {polarity: mV}} fitted offsets of the linearity bench's peaks
    ratios: {run: {polarity: ratio}} slope of the linearity bench's line over the pulse bench's gain
    Runs named CORNER_sample_N are mismatch samples, every other run a
    condition (a corner or a crossing), which needs both a tpcharge and a
    pulse run. A chip sits at one condition, so the charge per code and the
    gain are multiplied condition by condition and the window spans those
    products, scaled by the lowest and highest bend ratio (and 1) and widened
    by `sigmas` times the mismatch spread of the product.
    """
    def conditions(table):
        return {name for name in table if not SAMPLE.match(name)}

    def samples(table):
        return [value for name, value in sorted(table.items()) if SAMPLE.match(name)]

    names = conditions(charges) | conditions(gains) | conditions(resting)
    if not names:
        raise MeasurementError("no conditions")
    for table, bench in ((charges, "tpcharge"), (gains, "pulse"), (resting, "pulse")):
        missing = names - conditions(table)
        if missing:
            raise MeasurementError(f"no {bench} run at {', '.join(sorted(missing))}")
    if not bends or not ratios:
        raise MeasurementError("no linearity runs")
    if set(bends) != set(ratios):
        raise MeasurementError("bends and bend ratios come from different linearity runs")
    names = sorted(names)
    rest_sigma = sigma_of(samples(resting), "resting offset", False)

    window, basis = {}, {}
    for polarity in POLARITIES:
        per_code_sigma = sigma_of((run[polarity][0] for run in samples(charges)), "charge per code", True)
        at_zero_sigma = sigma_of((run[polarity][1] for run in samples(charges)), "charge at code 0", False)
        gain_sigma = sigma_of((run[polarity] for run in samples(gains)), "channel gain", True)
        nominal_gain = float(np.mean([run[polarity] for run in samples(gains)]))
        # the two benches' samples are separate draws, so their spreads add in quadrature
        product_sigma = float(np.hypot(per_code_sigma, gain_sigma))
        offset_sigma = float(np.hypot(rest_sigma, nominal_gain * at_zero_sigma))

        table = {}
        for name in names:
            per_code, at_zero = charges[name][polarity]
            gain = gains[name][polarity]
            if gain <= 0:
                raise MeasurementError(f"{name}: the channel gain of polarity {polarity} is not positive")
            # holes (positive charge) drive outp below outn, so the peak is -gain * charge
            table[name] = {"charge_fc_per_code": per_code, "charge_fc_at_code_0": at_zero, "gain_mv_per_fc": gain,
                           "gain_mv_per_code": -gain * per_code, "offset_mv": resting[name] - gain * at_zero}

        slopes = [row["gain_mv_per_code"] for row in table.values()]
        offsets = [row["offset_mv"] for row in table.values()]
        bend = [run[polarity] for run in bends.values()] + [0.0]
        ratio = [run[polarity] for run in ratios.values()] + [1.0]
        if min(ratio) <= 0:
            raise MeasurementError(f"polarity {polarity}: a bend ratio is not positive")
        # the bend ran at the corners only, so its range scales the slopes of every condition
        scaled = [value * factor for value in (min(slopes), max(slopes)) for factor in (min(ratio), max(ratio))]
        low, high = min(scaled), max(scaled)
        slope = (low - sigmas * product_sigma * abs(low), high + sigmas * product_sigma * abs(high))
        offset = (min(offsets) - sigmas * offset_sigma + min(bend), max(offsets) + sigmas * offset_sigma + max(bend))
        window[polarity] = {"gain_mv_per_code": slope, "offset_mv": offset}
        basis[polarity] = {
            "conditions": table,
            "ranges": {"gain_mv_per_code": (min(slopes), max(slopes)), "bent_gain_mv_per_code": (low, high),
                       "offset_mv": (min(offsets), max(offsets)), "bend_mv": (min(bend), max(bend)),
                       "bend_ratio": (min(ratio), max(ratio))},
            "sigmas": {"charge_per_code_pct": 100 * per_code_sigma, "gain_pct": 100 * gain_sigma,
                       "product_pct": 100 * product_sigma, "resting_mv": rest_sigma,
                       "charge_at_code_0_fc": at_zero_sigma, "offset_mv": offset_sigma},
            "bends": sorted(bends),
        }
    return window, basis


def read_run(spec, crossings=None):
    """Charges, gains, resting offsets and bends of a sign-off run's spec folder and its crossings, for derive_window."""
    charges, gains, resting, bends = {}, {}, {}, {}
    for name, folders in condition_folders(spec, crossings).items():
        if "tpcharge" in folders:
            charges[name] = charge_line(folders["tpcharge"])
        if "pulse" in folders:
            gains[name], resting[name] = pulse_figures(folders["pulse"])
    for table, bench in ((charges, "tpcharge"), (gains, "pulse")):
        if not any(SAMPLE.match(name) for name in table):
            raise MeasurementError(f"{spec}: the {bench} bench has no mismatch samples")
    corners, _ = run_folders(spec, "linearity")
    signoff_corners, _ = run_folders(spec, "pulse")
    if set(corners) != set(signoff_corners):
        raise MeasurementError(f"{spec}: the linearity bench ran at {', '.join(sorted(corners))}, "
                               f"the pulse bench at {', '.join(sorted(signoff_corners))}")
    ratios = {}
    for name, folder in corners.items():
        bends[name] = bend_offset(folder)
        ratios[name] = bend_ratio(folder, gains[name])
    return charges, gains, resting, bends, ratios


def compose(spec, corner, crossings=None):
    """Expected sweep at one condition: the tpcharge bench's charges times the pulse bench's gain, plus the resting offset.

    No bench sweeps the codes through the whole channel, so this joins two
    benches of the same condition and leaves out the channel's bend.
    """
    folders = condition_folders(spec, crossings)
    if corner not in folders:
        raise MeasurementError(f"{spec}: no condition {corner}")
    gain, rest = pulse_figures(folders[corner]["pulse"])
    charges = read_sweep_charges(Path(folders[corner]["tpcharge"]) / "tpcharge.txt")
    lines = [f"# tpcharge and pulse benches at {corner}, {folders[corner]['pulse'].parent.parent}",
             "# polarity code peak_mv"]
    for polarity, (codes, charge) in sorted(charges.items()):
        for code, value in zip(codes, charge):
            lines.append(f"{polarity} {int(code)} {rest - gain[polarity] * value * 1e15:.4f}")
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


def describe(spec, crossings, window, basis, sigmas):
    """Comment lines that give the conditions and figures a derived window came from."""
    corners = [name for name in basis[0]["conditions"] if name in basis[0]["bends"]]
    others = [name for name in basis[0]["conditions"] if name not in corners]
    lines = [f"# corners of {spec}: {' '.join(corners)}"]
    lines.append(f"# crossings of {crossings}: {' '.join(others)}" if crossings else "# no crossings")
    lines.append(f"# per-condition products widened by {sigmas:g} mismatch sigmas of the tt samples")
    lines.append(f"# linearity bend from the corners only: {' '.join(basis[0]['bends'])}")
    lines.append("# polarity condition fc_per_code fc_at_code_0 mv_per_fc mv_per_code offset_mv")
    for polarity, terms in basis.items():
        for name, row in terms["conditions"].items():
            lines.append(f"# {polarity} {name} {row['charge_fc_per_code']:.4f} {row['charge_fc_at_code_0']:.4f} "
                         f"{row['gain_mv_per_fc']:.4f} {row['gain_mv_per_code']:.4f} {row['offset_mv']:.3f}")
    for polarity, terms in basis.items():
        for name, (low, high) in terms["ranges"].items():
            lines.append(f"# {polarity} range {name} {low:.4g} {high:.4g}")
        for name, value in terms["sigmas"].items():
            lines.append(f"# {polarity} sigma {name} {value:.4g}")
    return "\n".join(lines) + "\n" + format_window(window)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m addqfe.tester")
    parser.add_argument("record", nargs="?", help="sweep record, lines `polarity code peak_mv`")
    parser.add_argument("--window", help="window file, lines `polarity quantity min max`")
    parser.add_argument("--derive", metavar="RUN_SPEC", help="print the window derived from a run's spec folder")
    parser.add_argument("--crossings", metavar="FOLDER", help="records of `make crossings`, taken as further conditions")
    parser.add_argument("--sigmas", type=float, default=SIGMAS, help="mismatch sigmas added to the per-condition range")
    parser.add_argument("--compose", metavar="RUN_SPEC", help="print the expected sweep of one condition of a run")
    parser.add_argument("--corner", default="tt", help="corner or crossing to compose")
    args = parser.parse_args(argv)

    try:
        if args.derive:
            if not args.sigmas >= 0:
                raise MeasurementError(f"--sigmas {args.sigmas} is negative")
            window, basis = derive_window(*read_run(args.derive, args.crossings), sigmas=args.sigmas)
            print(describe(args.derive, args.crossings, window, basis, args.sigmas), end="")
            return 0
        if args.compose:
            print(compose(args.compose, args.corner, args.crossings), end="")
            return 0
        if args.crossings:
            parser.error("--crossings goes with --derive or --compose")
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
