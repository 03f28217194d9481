import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from addqfe import MeasurementError
from addqfe import tester
from shapes import semi_gaussian, triangle, write_record

CASES = Path(__file__).parent / "cases"
CODES = np.array([0, 1, 8, 16, 31, 32, 48, 63])
WINDOW = {
    0: {"gain_mv_per_code": (-11.0, -8.0), "offset_mv": (-40.0, 40.0)},
    1: {"gain_mv_per_code": (8.0, 11.0), "offset_mv": (-40.0, 40.0)},
}


def write_sweep(path, channels, codes=CODES, order=1):
    """Sweep record of {polarity: (gain, offset)}, polarities and codes in the given order."""
    lines = ["# polarity code peak_mv"]
    for polarity in sorted(channels, reverse=order < 0):
        gain, offset = channels[polarity]
        for code in codes[::order]:
            lines.append(f"{polarity} {code} {gain * code + offset:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def write_window(path, window=WINDOW):
    Path(path).write_text(tester.format_window(window))
    return path


def run(*args):
    return subprocess.run([sys.executable, "-m", "addqfe.tester", *map(str, args)], capture_output=True, text=True)


# fit

def test_fit_recovers_known_gain_and_offset(tmp_path):
    # a 1 mV bow on top of the line leaves the slope and offset of its least-squares fit known exactly
    bow = np.where((CODES > 10) & (CODES < 50), 1.0, 0.0)
    peaks = -9.7 * CODES + 3.2 + bow
    slope, offset = np.polyfit(CODES, bow, 1)
    fit = tester.fit_sweep(CODES, peaks)
    assert fit["gain_mv_per_code"] == pytest.approx(-9.7 + slope, abs=1e-9)
    assert fit["offset_mv"] == pytest.approx(3.2 + offset, abs=1e-9)
    assert fit["residual_mv"] == pytest.approx(np.max(np.abs(bow - slope * CODES - offset)), abs=1e-9)

    sweeps = tester.read_sweep(write_sweep(tmp_path / "sweep.txt", {0: (-9.7, 3.2), 1: (10.4, -5.1)}))
    assert set(sweeps) == {0, 1}
    holes = tester.fit_sweep(*sweeps[0])
    electrons = tester.fit_sweep(*sweeps[1])
    assert holes["gain_mv_per_code"] == pytest.approx(-9.7, abs=1e-5)
    assert holes["offset_mv"] == pytest.approx(3.2, abs=1e-4)
    assert electrons["gain_mv_per_code"] == pytest.approx(10.4, abs=1e-5)
    assert electrons["offset_mv"] == pytest.approx(-5.1, abs=1e-4)


@pytest.mark.parametrize("polarity", [0, 1])
@pytest.mark.parametrize("fault", ["double", "half", "swapped"])
def test_double_half_or_swapped_gain_is_flagged(tmp_path, polarity, fault):
    gain = 9.5 if polarity else -9.5
    gain = {"double": 2 * gain, "half": gain / 2, "swapped": -gain}[fault]
    sweeps = tester.read_sweep(write_sweep(tmp_path / "sweep.txt", {polarity: (gain, 0.0)}))
    fit, outside = tester.screen(sweeps, WINDOW)[polarity]
    assert fit["gain_mv_per_code"] == pytest.approx(gain, abs=1e-5)
    assert outside == ["gain_mv_per_code"]


# window edges

EDGES = [
    (0, "gain_mv_per_code", -10.99, "PASS"),
    (0, "gain_mv_per_code", -11.01, "FLAG"),
    (0, "gain_mv_per_code", -8.01, "PASS"),
    (0, "gain_mv_per_code", -7.99, "FLAG"),
    (1, "gain_mv_per_code", 8.01, "PASS"),
    (1, "gain_mv_per_code", 7.99, "FLAG"),
    (1, "gain_mv_per_code", 10.99, "PASS"),
    (1, "gain_mv_per_code", 11.01, "FLAG"),
    (0, "offset_mv", 39.9, "PASS"),
    (0, "offset_mv", 40.1, "FLAG"),
    (1, "offset_mv", -39.9, "PASS"),
    (1, "offset_mv", -40.1, "FLAG"),
]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("polarity, quantity, value, verdict", EDGES)
def test_just_inside_and_just_outside(tmp_path, polarity, quantity, value, verdict, order):
    # the other polarity sits in the middle of its window
    channels = {0: (-9.5, 0.0), 1: (9.5, 0.0)}
    gain, offset = channels[polarity]
    channels[polarity] = (value, offset) if quantity == "gain_mv_per_code" else (gain, value)
    record = write_sweep(tmp_path / "sweep.txt", channels, order=order)
    window = write_window(tmp_path / "window.txt")

    results = tester.screen(tester.read_sweep(record), tester.read_window(window))
    assert results[1 - polarity][1] == []
    assert results[polarity][1] == ([] if verdict == "PASS" else [quantity])

    status = tester.main([str(record), "--window", str(window)])
    assert status == (0 if verdict == "PASS" else 1)


@pytest.mark.parametrize("flagged", [0, 1])
def test_one_polarity_outside_flags_the_channel_in_both_orders(tmp_path, capsys, flagged):
    channels = {0: (-9.5, 1.0), 1: (9.5, 1.0)}
    channels[flagged] = (channels[flagged][0] * 2, 1.0)
    window = write_window(tmp_path / "window.txt")
    for order in (1, -1):
        record = write_sweep(tmp_path / "sweep.txt", channels, order=order)
        assert tester.main([str(record), "--window", str(window)]) == 1
        lines = capsys.readouterr().out.splitlines()
        assert lines[-1] == "FLAG"
        assert sum("outside" in line for line in lines) == 1


def test_command_line_prints_fit_and_verdict(tmp_path):
    record = write_sweep(tmp_path / "sweep.txt", {0: (-9.25, 2.5), 1: (9.75, -3.5)})
    result = run(record, "--window", write_window(tmp_path / "window.txt"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == "PASS"
    assert "gain_mv_per_code = -9.25 mV/code" in result.stdout
    assert "offset_mv = -3.5 mV" in result.stdout


# garbled and missing input

@pytest.mark.parametrize("case", ["garbled_tester_sweep.txt", "truncated_sweep.txt"])
def test_garbled_record_fails(tmp_path, case):
    with pytest.raises(MeasurementError):
        tester.read_sweep(CASES / case)
    result = run(CASES / case, "--window", write_window(tmp_path / "window.txt"))
    assert result.returncode == 2
    assert "addqfe.tester" in result.stderr
    assert "PASS" not in result.stdout


@pytest.mark.parametrize("line", [
    "2 8 -80.0",       # no such polarity
    "0 64 -80.0",      # code out of range
    "0 8.5 -80.0",     # code not an integer
    "0 8 nan",         # not finite
    "0 1 -10.0",       # code 1 twice
])
def test_bad_lines_fail(tmp_path, line):
    record = write_sweep(tmp_path / "sweep.txt", {0: (-9.5, 0.0)})
    record.write_text(record.read_text() + line + "\n")
    with pytest.raises(MeasurementError):
        tester.read_sweep(record)


def test_missing_or_short_record_fails(tmp_path):
    window = write_window(tmp_path / "window.txt")
    assert run(tmp_path / "absent.txt", "--window", window).returncode == 2
    (tmp_path / "empty.txt").write_text("# polarity code peak_mv\n")
    assert run(tmp_path / "empty.txt", "--window", window).returncode == 2
    short = write_sweep(tmp_path / "short.txt", {0: (-9.5, 0.0)}, codes=np.array([0, 63]))
    assert run(short, "--window", window).returncode == 2


def test_missing_or_garbled_window_fails(tmp_path):
    record = write_sweep(tmp_path / "sweep.txt", {0: (-9.5, 0.0), 1: (9.5, 0.0)})
    assert run(record, "--window", tmp_path / "absent.txt").returncode == 2
    window = write_window(tmp_path / "window.txt")
    lines = window.read_text().splitlines()
    for broken in (lines[:-1], lines + ["1 offset_mv -5 5"], lines[:1] + ["0 gain_mv_per_code -8 -11"] + lines[2:]):
        window.write_text("\n".join(broken) + "\n")
        with pytest.raises(MeasurementError):
            tester.read_window(window)
        assert run(record, "--window", window).returncode == 2


# window from the sign-off records

def condition_runs(conditions, samples=((1.0, 0.0, 10.0, 0.0), (1.0, 0.0, 10.0, 0.0))):
    """Tables for derive_window from {name: (fC per code, fC at code 0, mV/fC, resting mV)}; electrons mirror holes."""
    charges, gains, resting = {}, {}, {}
    named = list(conditions.items()) + [(f"tt_sample_{n}", row) for n, row in enumerate(samples, 1)]
    for name, (per_code, at_zero, gain, rest) in named:
        charges[name] = {0: (per_code, at_zero), 1: (-per_code, -at_zero)}
        gains[name] = {0: gain, 1: gain}
        resting[name] = rest
    return charges, gains, resting


# the products at each condition are 10.0, 10.2 and 9.6 mV/code, the products of the extremes 6.8 and 14.4
CONDITIONS = {
    "tt": (1.0, 0.1, 10.0, 2.0),
    "ss_hot": (1.2, -0.2, 8.5, -3.0),
    "ff_cold": (0.8, 0.3, 12.0, 1.0),
}
BENDS = {"tt": {0: 0.5, 1: -0.25}, "ss_hot": {0: 0.0, 1: 0.0}, "ff_cold": {0: 0.0, 1: 0.0}}
STRAIGHT = {name: {0: 1.0, 1: 1.0} for name in BENDS}


@pytest.mark.parametrize("order", [1, -1])
def test_window_spans_the_products_of_each_condition(order):
    # identical samples add no spread
    conditions = dict(list(CONDITIONS.items())[::order])
    window, basis = tester.derive_window(*condition_runs(conditions), BENDS, STRAIGHT, sigmas=4)
    assert window[0]["gain_mv_per_code"] == pytest.approx((-10.2, -9.6))
    assert window[1]["gain_mv_per_code"] == pytest.approx((9.6, 10.2))
    # offsets rest - gain * charge at code 0: holes 1.0, -1.3, -2.6 and electrons 3.0, -4.7, 4.6
    assert window[0]["offset_mv"] == pytest.approx((-2.6 + 0.0, 1.0 + 0.5))
    assert window[1]["offset_mv"] == pytest.approx((-4.7 - 0.25, 4.6 + 0.0))
    assert set(basis[0]["conditions"]) == set(CONDITIONS)
    assert basis[1]["conditions"]["ss_hot"]["gain_mv_per_code"] == pytest.approx(10.2)


def test_window_follows_the_condition_that_holds_each_value():
    # the same numbers at other conditions give the same window, and a swap of the factors between conditions moves it
    swapped = {"tt": (1.0, 0.1, 10.0, 2.0), "ss_hot": (1.2, -0.2, 12.0, -3.0), "ff_cold": (0.8, 0.3, 8.5, 1.0)}
    window, _ = tester.derive_window(*condition_runs(swapped), BENDS, STRAIGHT, sigmas=0)
    assert window[0]["gain_mv_per_code"] == pytest.approx((-14.4, -6.8))
    assert window[1]["gain_mv_per_code"] == pytest.approx((6.8, 14.4))


def test_window_widens_by_the_mismatch_spread_of_the_product():
    # relative sigmas 0.01414 (charge per code) and 0.02828 (gain) give 0.03162 for the product
    samples = ((0.99, -0.01, 9.8, -5.0), (1.01, 0.01, 10.2, 5.0))
    window, basis = tester.derive_window(*condition_runs({"tt": (1.0, 0.0, 10.0, 0.0)}, samples),
                                         {"tt": {0: 0.0, 1: 0.0}}, {"tt": {0: 1.0, 1: 1.0}}, sigmas=3)
    assert basis[0]["sigmas"]["product_pct"] == pytest.approx(100 * np.sqrt(0.001))
    assert window[0]["gain_mv_per_code"] == pytest.approx((-10.0 - 3 * 0.316228, -10.0 + 3 * 0.316228), abs=1e-5)
    assert window[1]["gain_mv_per_code"] == pytest.approx((10.0 - 3 * 0.316228, 10.0 + 3 * 0.316228), abs=1e-5)
    # resting sigma 7.0711 mV and 0.01414 fC at code 0 times the samples' 10 mV/fC, in quadrature
    offset = 3 * np.sqrt(50.0 + 0.02)
    assert basis[0]["sigmas"]["offset_mv"] == pytest.approx(np.sqrt(50.02))
    assert window[0]["offset_mv"] == pytest.approx((-offset, offset))
    assert window[1]["offset_mv"] == pytest.approx((-offset, offset))


def test_window_scales_with_the_number_of_sigmas():
    samples = ((0.99, 0.0, 10.0, -1.0), (1.01, 0.0, 10.0, 1.0))
    runs = condition_runs({"tt": (1.0, 0.0, 10.0, 0.0)}, samples)
    narrow, _ = tester.derive_window(*runs, {"tt": {0: 0.0, 1: 0.0}}, {"tt": {0: 1.0, 1: 1.0}}, sigmas=2)
    wide, _ = tester.derive_window(*runs, {"tt": {0: 0.0, 1: 0.0}}, {"tt": {0: 1.0, 1: 1.0}}, sigmas=4)
    assert narrow[1]["gain_mv_per_code"][1] - 10.0 == pytest.approx(2 * 10 * 0.0141421, rel=1e-4)
    assert wide[1]["gain_mv_per_code"][1] - 10.0 == pytest.approx(4 * 10 * 0.0141421, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_window_scales_by_the_bend_of_the_corners(order):
    # products 9.6 to 10.2 mV/code; line slopes 4% above and 2% below the 10 fC gain at two corners
    ratios = dict(list({"tt": {0: 1.04, 1: 1.0}, "ss_hot": {0: 0.98, 1: 1.0}, "ff_cold": {0: 1.0, 1: 0.5}}.items())[::order])
    window, basis = tester.derive_window(*condition_runs(CONDITIONS), BENDS, ratios, sigmas=0)
    assert window[0]["gain_mv_per_code"] == pytest.approx((-10.2 * 1.04, -9.6 * 0.98))
    # a slope of half the gain is caught as a factor of 2
    assert window[1]["gain_mv_per_code"] == pytest.approx((9.6 * 0.5, 10.2))
    assert basis[0]["ranges"]["bend_ratio"] == pytest.approx((0.98, 1.04))


def test_window_needs_samples_both_benches_and_the_right_sign():
    charges, gains, resting = condition_runs(CONDITIONS)
    with pytest.raises(MeasurementError, match="samples"):
        tester.derive_window({k: v for k, v in charges.items() if "sample" not in k}, gains, resting, BENDS, STRAIGHT)
    with pytest.raises(MeasurementError, match="linearity"):
        tester.derive_window(charges, gains, resting, {}, {})
    with pytest.raises(MeasurementError, match="linearity"):
        tester.derive_window(charges, gains, resting, BENDS, {})
    with pytest.raises(MeasurementError, match="not positive"):
        tester.derive_window(charges, {name: {0: -10.0, 1: -10.0} for name in charges}, resting, BENDS, STRAIGHT)
    for table in (charges, gains, resting):
        short = {k: v for k, v in table.items() if k != "ss_hot"}
        tables = [short if other is table else other for other in (charges, gains, resting)]
        with pytest.raises(MeasurementError, match="ss_hot"):
            tester.derive_window(*tables, BENDS, STRAIGHT)


def fake_run(root, corners=("tt", "ss_hot"), samples=2):
    """A run's spec folder with tpcharge, pulse and linearity records of known charge and gain."""
    spec = root / "spec"
    names = list(corners) + [f"tt_sample_{n}" for n in range(1, samples + 1)]
    for number, name in enumerate(names):
        per_code = 1e-15 * (1.0 + 0.02 * number)
        folder = spec / "tpcharge" / name
        folder.mkdir(parents=True)
        lines = ["* polarity code charge"]
        for code in CODES:
            lines += [f"0 {code} {per_code * code + 0.05e-15:.6e}", f"1 {code} {-per_code * code:.6e}"]
        (folder / "tpcharge.txt").write_text("\n".join(lines) + "\n")
        folder = spec / "pulse" / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(
            f"gain_pos_mv_per_fc = {10 + number}\npeaking_pos_ns = 74\noffset_holes_mv = {number - 1.5}\n"
            f"gain_neg_mv_per_fc = {10 - number}\npeaking_neg_ns = 74\noffset_electrons_mv = {number - 1.5}\n")
    return spec


def test_compose_gives_charge_times_gain_plus_rest(tmp_path):
    spec = fake_run(tmp_path)
    record = tmp_path / "composed.txt"
    record.write_text(tester.compose(spec, "ss_hot"))
    sweeps = tester.read_sweep(record)
    # ss_hot is run 1: 1.02 fC a code, holes at 11 mV/fC, electrons at 9 mV/fC, rest -0.5 mV
    holes, electrons = tester.fit_sweep(*sweeps[0]), tester.fit_sweep(*sweeps[1])
    assert holes["gain_mv_per_code"] == pytest.approx(-1.02 * 11, rel=1e-5)
    assert holes["offset_mv"] == pytest.approx(-0.5 - 0.05 * 11, abs=1e-3)
    assert electrons["gain_mv_per_code"] == pytest.approx(1.02 * 9, rel=1e-5)
    assert electrons["offset_mv"] == pytest.approx(-0.5, abs=1e-3)


def linearity_records(folder, bend_mv, order=1, gains=(10.0, 10.0)):
    """Linearity records whose peaks lie on a line of known slope (mV/fC) and offset, holes first or last."""
    folder.mkdir(parents=True, exist_ok=True)
    t = np.arange(0, 3.2e-6, 0.5e-9)
    charges = np.array([2, 5, 10, 20, 40, 63])[::order] * 1e-15
    for polarity, sign, bend, gain in (("holes", 1, bend_mv[0], gains[0]), ("electrons", -1, bend_mv[1], gains[1])):
        vdiff = np.full_like(t, 0.004)
        iin = np.zeros_like(t)
        for number, charge in enumerate(charges):
            start = 100e-9 + number * 500e-9
            vdiff += -sign * semi_gaussian(t, start + 1e-9, 24.5e-9, gain * 1e-3 / 1e-15 * charge + bend * 1e-3)
            iin += triangle(t, start, 2e-9, sign * charge)
        write_record(folder / f"linearity_{polarity}.txt", {"time": t, "vdiff": vdiff, "iin": iin})


@pytest.mark.parametrize("order", [1, -1])
def test_bend_offset_of_known_records(tmp_path, order):
    # 3 mV more height for holes drives their peak 3 mV further down; electrons 2 mV less height
    linearity_records(tmp_path, (3.0, -2.0), order)
    bends = tester.bend_offset(tmp_path)
    assert bends[0] == pytest.approx(-3.0, abs=0.05)
    assert bends[1] == pytest.approx(-2.0, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_bend_ratio_of_known_records(tmp_path, order):
    # lines of 10.4 and 9.8 mV/fC against 10 fC gains of 10 and 9.8 mV/fC
    linearity_records(tmp_path, (0.0, 0.0), order, gains=(10.4, 9.8))
    ratios = tester.bend_ratio(tmp_path, {0: 10.0, 1: 9.8})
    assert ratios[0] == pytest.approx(1.04, abs=0.002)
    assert ratios[1] == pytest.approx(1.0, abs=0.002)
    with pytest.raises(MeasurementError):
        tester.bend_ratio(tmp_path, {0: 10.0, 1: -9.8})


def test_window_from_a_run_folder(tmp_path):
    spec = fake_run(tmp_path)
    linearity_records(spec / "linearity" / "tt", (1.0, 1.0))
    linearity_records(spec / "linearity" / "ss_hot", (0.0, 0.0), gains=(11.0, 9.0))
    window, basis = tester.derive_window(*tester.read_run(spec), sigmas=0)
    # corners tt and ss_hot are runs 0 and 1
    tt, ss_hot = basis[1]["conditions"]["tt"], basis[1]["conditions"]["ss_hot"]
    assert (tt["charge_fc_per_code"], ss_hot["charge_fc_per_code"]) == pytest.approx((-1.0, -1.02), rel=1e-5)
    assert (tt["gain_mv_per_fc"], ss_hot["gain_mv_per_fc"]) == pytest.approx((10.0, 9.0))
    assert window[0]["gain_mv_per_code"] == pytest.approx((-1.02 * 11, -10.0), rel=1e-4)
    # the extremes' products would give 9.0 to 10.2
    assert window[1]["gain_mv_per_code"] == pytest.approx((1.02 * 9, 10.0), rel=1e-4)
    # holes: -1.5 - 10 * 0.05 and -0.5 - 11 * 0.05, bent 1 mV further down at tt
    assert window[0]["offset_mv"] == pytest.approx((-2.0 - 1.0, -1.05), abs=0.05)
    assert window[1]["offset_mv"] == pytest.approx((-1.5, -0.5 + 1.0), abs=0.05)
    result = run("--derive", spec, "--sigmas", "0")
    assert result.returncode == 0, result.stderr
    assert "# no crossings" in result.stdout
    record = tmp_path / "window.txt"
    record.write_text(result.stdout)
    assert tester.read_window(record)[1]["gain_mv_per_code"] == pytest.approx((9.18, 10.0), abs=1e-3)


def signoff_and_crossings(tmp_path):
    spec = fake_run(tmp_path / "run")
    linearity_records(spec / "linearity" / "tt", (0.0, 0.0))
    linearity_records(spec / "linearity" / "ss_hot", (0.0, 0.0), gains=(11.0, 9.0))
    crossings = tmp_path / "crossings"
    shutil.copytree(CASES / "crossings", crossings)
    return spec, crossings


def test_window_with_the_crossings(tmp_path):
    spec, crossings = signoff_and_crossings(tmp_path)
    window, basis = tester.derive_window(*tester.read_run(spec, crossings), sigmas=0)
    assert sorted(basis[0]["conditions"]) == ["ff_hot_low", "ss_cold_high", "ss_hot", "tt"]
    # holes: tt -10.0, ss_hot -11.22, ss_cold_high -9.9, ff_hot_low -9.45
    assert window[0]["gain_mv_per_code"] == pytest.approx((-11.22, -9.45), rel=1e-4)
    # electrons: tt 10.0, ss_hot 9.18, ss_cold_high 10.45, ff_hot_low 9.2
    assert window[1]["gain_mv_per_code"] == pytest.approx((9.18, 10.45), rel=1e-4)
    # holes: ff_hot_low -6 - 10.5 * 0.1, ss_cold_high 4 - 9 * 0.05
    assert window[0]["offset_mv"] == pytest.approx((-7.05, 3.55), abs=0.05)
    # electrons: ff_hot_low -6 + 10 * 0.03, ss_cold_high 4 - 9.5 * 0.02
    assert window[1]["offset_mv"] == pytest.approx((-5.7, 3.81), abs=0.05)

    result = run("--derive", spec, "--crossings", crossings, "--sigmas", "0")
    assert result.returncode == 0, result.stderr
    assert f"# crossings of {crossings}: ff_hot_low ss_cold_high" in result.stdout
    assert "# linearity bend from the corners only: ss_hot tt" in result.stdout
    record = tmp_path / "window.txt"
    record.write_text(result.stdout)
    assert tester.read_window(record)[1]["gain_mv_per_code"] == pytest.approx((9.18, 10.45), abs=1e-3)


def test_compose_at_a_crossing(tmp_path):
    spec, crossings = signoff_and_crossings(tmp_path)
    record = tmp_path / "composed.txt"
    record.write_text(tester.compose(spec, "ff_hot_low", crossings))
    sweeps = tester.read_sweep(record)
    holes, electrons = tester.fit_sweep(*sweeps[0]), tester.fit_sweep(*sweeps[1])
    assert holes["gain_mv_per_code"] == pytest.approx(-0.90 * 10.5, rel=1e-5)
    assert holes["offset_mv"] == pytest.approx(-6.0 - 0.10 * 10.5, abs=1e-3)
    assert electrons["gain_mv_per_code"] == pytest.approx(0.92 * 10.0, rel=1e-5)
    assert electrons["offset_mv"] == pytest.approx(-6.0 + 0.03 * 10.0, abs=1e-3)
    with pytest.raises(MeasurementError, match="ff_hot_low"):
        tester.compose(spec, "ff_hot_low")


def break_crossing(crossings, how):
    if how == "no pulse run":
        shutil.rmtree(crossings / "pulse.ss_cold_high")
    elif how == "no tpcharge run":
        shutil.rmtree(crossings / "tpcharge.ff_hot_low")
    elif how == "no records":
        shutil.rmtree(crossings / "pulse.ff_hot_low" / "spec")
    elif how == "garbled charge":
        shutil.copy(CASES / "garbled_tpcharge.txt", crossings / "tpcharge.ss_cold_high/spec/tpcharge/ss_cold_high/tpcharge.txt")
    elif how == "truncated charge":
        shutil.copy(CASES / "truncated_tpcharge.txt", crossings / "tpcharge.ss_cold_high/spec/tpcharge/ss_cold_high/tpcharge.txt")
    elif how == "garbled figures":
        shutil.copy(CASES / "garbled_post.log", crossings / "pulse.ss_cold_high/spec/pulse/ss_cold_high/post.log")
    elif how == "no gain":
        log = crossings / "pulse.ff_hot_low/spec/pulse/ff_hot_low/post.log"
        log.write_text("".join(line for line in log.read_text().splitlines(True) if "gain_neg" not in line))
    elif how == "named as a corner":
        for bench in ("tpcharge", "pulse"):
            (crossings / f"{bench}.ss_cold_high/spec/{bench}/ss_cold_high").rename(crossings / f"{bench}.ss_cold_high/spec/{bench}/tt")
            (crossings / f"{bench}.ss_cold_high").rename(crossings / f"{bench}.tt")
    elif how == "empty":
        shutil.rmtree(crossings)
        crossings.mkdir()
    elif how == "absent":
        shutil.rmtree(crossings)


@pytest.mark.parametrize("how", ["no pulse run", "no tpcharge run", "no records", "garbled charge", "truncated charge",
                                 "garbled figures", "no gain", "named as a corner", "empty", "absent"])
def test_broken_crossings_fail(tmp_path, how):
    spec, crossings = signoff_and_crossings(tmp_path)
    break_crossing(crossings, how)
    with pytest.raises(MeasurementError):
        tester.derive_window(*tester.read_run(spec, crossings))
    result = run("--derive", spec, "--crossings", crossings)
    assert result.returncode == 2
    assert "addqfe.tester" in result.stderr
    assert "gain_mv_per_code" not in result.stdout


@pytest.mark.parametrize("cut", ["0 63", "1 63", "1 0", "repeat"])
def test_charge_record_without_the_full_code_range_fails(tmp_path, cut):
    lines = (CASES / "crossings/tpcharge.ff_hot_low/spec/tpcharge/ff_hot_low/tpcharge.txt").read_text().splitlines()
    if cut == "repeat":
        lines.append(lines[-1])
    else:
        lines = [line for line in lines if not line.startswith(cut + " ")]
    record = tmp_path / "tpcharge.txt"
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        tester.charge_line(tmp_path)


@pytest.mark.parametrize("bench", ["tpcharge", "pulse", "linearity"])
def test_run_with_a_corner_missing_from_one_bench_fails(tmp_path, bench):
    spec, _ = signoff_and_crossings(tmp_path)
    shutil.rmtree(spec / bench / "ss_hot")
    with pytest.raises(MeasurementError, match="ss_hot"):
        tester.read_run(spec)
    assert run("--derive", spec).returncode == 2


def test_run_without_linearity_or_with_a_garbled_charge_record_fails(tmp_path):
    spec = fake_run(tmp_path)
    with pytest.raises(MeasurementError, match="linearity"):
        tester.read_run(spec)
    (spec / "linearity" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "garbled_tester_sweep.txt", spec / "tpcharge" / "ss_hot" / "tpcharge.txt")
    with pytest.raises(MeasurementError):
        tester.read_run(spec)
    assert run("--derive", spec).returncode == 2
