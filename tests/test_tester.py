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

def charge_runs(per_code, at_zero):
    """tpcharge fits of corners tt and ss_hot and two tt samples; electrons mirror the holes."""
    return {name: {0: (q, q0), 1: (-q, -q0)} for name, q, q0 in zip(
        ("tt", "ss_hot", "tt_sample_1", "tt_sample_2"), per_code, at_zero)}


def test_window_is_the_product_of_the_extremes_in_either_order():
    # samples equal to each other add no spread, so the window is the corners' products alone
    for corners in ((0.9, 1.1), (1.1, 0.9)):
        charges = charge_runs(corners + (1.0, 1.0), (0.1, -0.2, 0.0, 0.0))
        gains = {name: {0: g, 1: g} for name, g in zip(("tt", "ss_hot", "tt_sample_1", "tt_sample_2"), (11.0, 9.0, 10.0, 10.0))}
        resting = {"tt": 2.0, "ss_hot": -3.0, "tt_sample_1": 0.0, "tt_sample_2": 0.0}
        bends = {"tt": {0: 0.5, 1: -0.25}, "ss_hot": {0: 0.0, 1: 0.0}}
        window, basis = tester.derive_window(charges, gains, resting, bends, sigmas=4)
        assert window[0]["gain_mv_per_code"] == pytest.approx((-1.1 * 11.0, -0.9 * 9.0))
        assert window[1]["gain_mv_per_code"] == pytest.approx((0.9 * 9.0, 1.1 * 11.0))
        # offsets: resting -3 to 2, injected -gain * q0 with q0 from -0.2 to 0.1, bends
        assert window[0]["offset_mv"] == pytest.approx((-3.0 - 1.1 + 0.0, 2.0 + 2.2 + 0.5))
        assert window[1]["offset_mv"] == pytest.approx((-3.0 - 2.2 - 0.25, 2.0 + 1.1 + 0.0))
        assert basis[0]["gain_mv_per_fc"] == pytest.approx((9.0, 11.0))


def test_window_widens_by_the_mismatch_spread():
    charges = charge_runs((1.0, 1.0, 0.99, 1.01), (0.0, 0.0, -0.01, 0.01))
    gains = {name: {0: 10.0, 1: 10.0} for name in ("tt", "ss_hot", "tt_sample_1", "tt_sample_2")}
    resting = {"tt": 0.0, "ss_hot": 0.0, "tt_sample_1": -5.0, "tt_sample_2": 5.0}
    bends = {"tt": {0: 0.0, 1: 0.0}}
    sigma_q = np.std([0.99, 1.01], ddof=1)
    window, _ = tester.derive_window(charges, gains, resting, bends, sigmas=3)
    assert window[1]["gain_mv_per_code"] == pytest.approx((10 * (1 - 3 * sigma_q), 10 * (1 + 3 * sigma_q)))
    rest = 3 * np.std([-5.0, 5.0], ddof=1)
    injected = 10 * 3 * np.std([-0.01, 0.01], ddof=1)
    assert window[0]["offset_mv"] == pytest.approx((-rest - injected, rest + injected))


def test_window_needs_samples_corners_and_the_right_sign():
    charges = charge_runs((1.0, 1.0, 1.0, 1.0), (0.0, 0.0, 0.0, 0.0))
    gains = {name: {0: 10.0, 1: 10.0} for name in charges}
    resting = {name: 0.0 for name in charges}
    bends = {"tt": {0: 0.0, 1: 0.0}}
    with pytest.raises(MeasurementError):
        tester.derive_window({k: v for k, v in charges.items() if "sample" not in k}, gains, resting, bends)
    with pytest.raises(MeasurementError):
        tester.derive_window(charges, gains, resting, {})
    with pytest.raises(MeasurementError):
        tester.derive_window(charges, {name: {0: -10.0, 1: -10.0} for name in charges}, resting, bends)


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


def linearity_records(folder, bend_mv, order=1):
    """Linearity records whose peaks lie on 10 mV/fC plus a known offset, holes first or last."""
    folder.mkdir(parents=True, exist_ok=True)
    t = np.arange(0, 3.2e-6, 0.5e-9)
    charges = np.array([2, 5, 10, 20, 40, 63])[::order] * 1e-15
    for polarity, sign, bend in (("holes", 1, bend_mv[0]), ("electrons", -1, bend_mv[1])):
        vdiff = np.full_like(t, 0.004)
        iin = np.zeros_like(t)
        for number, charge in enumerate(charges):
            start = 100e-9 + number * 500e-9
            vdiff += -sign * semi_gaussian(t, start + 1e-9, 24.5e-9, 10e-3 / 1e-15 * charge + bend * 1e-3)
            iin += triangle(t, start, 2e-9, sign * charge)
        write_record(folder / f"linearity_{polarity}.txt", {"time": t, "vdiff": vdiff, "iin": iin})


@pytest.mark.parametrize("order", [1, -1])
def test_bend_offset_of_known_records(tmp_path, order):
    # 3 mV more height for holes drives their peak 3 mV further down; electrons 2 mV less height
    linearity_records(tmp_path, (3.0, -2.0), order)
    bends = tester.bend_offset(tmp_path)
    assert bends[0] == pytest.approx(-3.0, abs=0.05)
    assert bends[1] == pytest.approx(-2.0, abs=0.05)


def test_window_from_a_run_folder(tmp_path):
    spec = fake_run(tmp_path)
    linearity_records(spec / "linearity" / "tt", (1.0, 1.0))
    linearity_records(spec / "linearity" / "ss_hot", (0.0, 0.0))
    window, basis = tester.derive_window(*tester.read_run(spec), sigmas=0)
    # corners tt and ss_hot are runs 0 and 1
    assert basis[0]["charge_fc_per_code"] == pytest.approx((1.0, 1.02), rel=1e-5)
    assert basis[0]["gain_mv_per_fc"] == pytest.approx((10.0, 11.0))
    assert basis[1]["gain_mv_per_fc"] == pytest.approx((9.0, 10.0))
    assert window[0]["gain_mv_per_code"] == pytest.approx((-1.02 * 11, -10.0), rel=1e-5)
    assert window[1]["gain_mv_per_code"] == pytest.approx((9.0, 10.2), rel=1e-5)
    assert window[0]["offset_mv"] == pytest.approx((-1.5 - 0.55 - 1.0, -0.5 - 0.5), abs=0.05)
    result = run("--derive", spec, "--sigmas", "0")
    assert result.returncode == 0, result.stderr
    record = tmp_path / "window.txt"
    record.write_text(result.stdout)
    assert tester.read_window(record)[1]["gain_mv_per_code"] == pytest.approx((9.0, 10.2), abs=1e-3)


def test_run_without_linearity_or_with_a_garbled_charge_record_fails(tmp_path):
    spec = fake_run(tmp_path)
    with pytest.raises(MeasurementError, match="linearity"):
        tester.read_run(spec)
    (spec / "linearity" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "garbled_tester_sweep.txt", spec / "tpcharge" / "ss_hot" / "tpcharge.txt")
    with pytest.raises(MeasurementError):
        tester.read_run(spec)
    assert run("--derive", spec).returncode == 2
