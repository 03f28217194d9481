import shutil
from pathlib import Path

import numpy as np
import pytest

from addqfe import MeasurementError
from addqfe import post
from addqfe.waveform import read_table
from shapes import one_percent_time, rise_of_decaying_step, semi_gaussian, triangle, write_record

CASES = Path(__file__).parent / "cases"
T = np.arange(0, 2e-6, 0.5e-9)
TAU = 24.5e-9


def channel_record(path, charge, gain=10e-3 / 1e-15, offset=0.004, tau=TAU, start=100e-9, rise=2e-9):
    # holes drive outp below outn, and pre too
    sign = -1 if charge > 0 else 1
    vdiff = offset + sign * semi_gaussian(T, start + 1e-9, tau, gain * abs(charge))
    after = np.clip(T - start - 1e-9, 0, None)
    pre = 0.34 + sign * abs(charge) / 0.6e-12 * (1 - np.exp(-after / rise)) * np.exp(-after / 500e-9)
    write_record(path, {"time": T, "vdiff": vdiff, "iin": triangle(T, start, 2e-9, charge), "pre": pre})


def test_pulse_figures_of_known_records(tmp_path):
    channel_record(tmp_path / "pulse_holes.txt", 10e-15)
    channel_record(tmp_path / "pulse_electrons.txt", -10e-15, gain=9e-3 / 1e-15, tau=2 * TAU)
    figures = post.pulse(tmp_path)
    assert figures["gain_pos_mv_per_fc"] == pytest.approx(10.0, rel=2e-3)
    assert figures["gain_neg_mv_per_fc"] == pytest.approx(9.0, rel=2e-3)
    assert figures["peaking_pos_ns"] == pytest.approx(one_percent_time(TAU) * 1e9, abs=0.3)
    assert figures["peaking_neg_ns"] == pytest.approx(one_percent_time(2 * TAU) * 1e9, abs=0.3)
    assert figures["offset_holes_mv"] == pytest.approx(4.0, abs=1e-6)


def test_pre_rise_of_known_records(tmp_path):
    channel_record(tmp_path / "pulse_holes.txt", 10e-15, rise=2e-9)
    channel_record(tmp_path / "pulse_electrons.txt", -10e-15, rise=4e-9)
    figures = post.pulse(tmp_path)
    assert figures["pre_rise_pos_ns"] == pytest.approx(rise_of_decaying_step(2e-9, 500e-9) * 1e9, abs=0.1)
    assert figures["pre_rise_neg_ns"] == pytest.approx(rise_of_decaying_step(4e-9, 500e-9) * 1e9, abs=0.1)


def test_pre_of_the_wrong_sign_or_missing_fails(tmp_path):
    channel_record(tmp_path / "pulse_holes.txt", 10e-15)
    channel_record(tmp_path / "pulse_electrons.txt", -10e-15)
    table = read_table(tmp_path / "pulse_electrons.txt", ("vdiff", "iin", "pre"))
    swapped = dict(table, pre=2 * 0.34 - table["pre"])
    write_record(tmp_path / "pulse_electrons.txt", swapped)
    with pytest.raises(MeasurementError):
        post.pulse(tmp_path)
    write_record(tmp_path / "pulse_electrons.txt", {name: table[name] for name in ("time", "vdiff", "iin")})
    with pytest.raises(MeasurementError):
        post.pulse(tmp_path)


def test_pulse_shape_reads_records_without_pre(tmp_path):
    # the model bench writes its pulse records without the preamplifier's output
    for name, charge in (("pulse_holes.txt", 10e-15), ("pulse_electrons.txt", -10e-15)):
        channel_record(tmp_path / name, charge)
        table = read_table(tmp_path / name, ("vdiff", "iin", "pre"))
        write_record(tmp_path / name, {key: table[key] for key in ("time", "vdiff", "iin")})
    figures = post.pulse_shape(tmp_path)
    assert figures["gain_pos_mv_per_fc"] == pytest.approx(10.0, rel=2e-3)
    assert "pre_rise_pos_ns" not in figures


def noise_records(folder, gains, taus):
    frequency = np.logspace(3, 9, 121)
    for detector, gain, tau in zip(("10pf", "30pf"), gains, taus):
        write_record(folder / f"noise_{detector}.txt", {"frequency": frequency, "onoise": np.full_like(frequency, 1e-9)})
        channel_record(folder / f"noise_pulse_{detector}.txt", -1e-15, gain=gain, tau=tau)


def test_noise_flatness_of_known_records(tmp_path):
    noise_records(tmp_path, (10e-3 / 1e-15, 9e-3 / 1e-15), (TAU, 1.1 * TAU))
    figures = post.noise(tmp_path)
    assert figures["gain_change_30pf_pct"] == pytest.approx(10.0, abs=0.05)
    assert figures["gain_change_30pf_signed_pct"] == pytest.approx(-10.0, abs=0.05)
    expected = one_percent_time(1.1 * TAU) - one_percent_time(TAU)
    assert figures["peaking_change_30pf_ns"] == pytest.approx(expected * 1e9, abs=0.3)
    assert figures["peaking_change_30pf_signed_ns"] > 0
    assert figures["enc_30pf_e"] == pytest.approx(figures["enc_10pf_e"] / 0.9, rel=2e-3)


def test_noise_flatness_with_the_detectors_swapped(tmp_path):
    noise_records(tmp_path, (9e-3 / 1e-15, 10e-3 / 1e-15), (1.1 * TAU, TAU))
    figures = post.noise(tmp_path)
    assert figures["gain_change_30pf_pct"] == pytest.approx(100 / 9, abs=0.05)
    assert figures["gain_change_30pf_signed_pct"] > 0
    assert figures["peaking_change_30pf_signed_ns"] < 0


def test_noise_with_a_missing_or_garbled_pulse_fails(tmp_path):
    noise_records(tmp_path, (10e-3 / 1e-15, 9e-3 / 1e-15), (TAU, TAU))
    (tmp_path / "noise_pulse_30pf.txt").write_text(" time vdiff iin\n 0 1 nope\n")
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)
    (tmp_path / "noise_pulse_30pf.txt").unlink()
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)


def test_pulse_with_swapped_output_fails(tmp_path):
    channel_record(tmp_path / "pulse_holes.txt", 10e-15)
    channel_record(tmp_path / "pulse_electrons.txt", -10e-15)
    table = read_table(tmp_path / "pulse_holes.txt", ("vdiff", "iin"))
    write_record(tmp_path / "pulse_holes.txt", {"time": T, "vdiff": 2 * 0.004 - table["vdiff"], "iin": table["iin"]})
    with pytest.raises(MeasurementError):
        post.pulse(tmp_path)


def test_pulse_with_swapped_records_fails(tmp_path):
    channel_record(tmp_path / "pulse_holes.txt", -10e-15)
    channel_record(tmp_path / "pulse_electrons.txt", 10e-15)
    with pytest.raises(MeasurementError):
        post.pulse(tmp_path)


def test_tail_takes_the_worse_polarity_in_both_orders(tmp_path):
    slow = 3 * TAU
    for first, second in ((TAU, slow), (slow, TAU)):
        channel_record(tmp_path / "tail_holes.txt", 63e-15, gain=5e-3 / 1e-15, tau=first)
        channel_record(tmp_path / "tail_electrons.txt", -63e-15, gain=5e-3 / 1e-15, tau=second)
        figures = post.tail(tmp_path)
        x = np.linspace(3, 20, 200001)
        level = (x / 3) ** 3 * np.exp(3 - x)
        expected = x[np.flatnonzero(level > 0.05)[-1]] * slow + 1e-9
        assert figures["recovery_us"] == pytest.approx(expected * 1e6, abs=2e-3)
        assert figures["undershoot_pct"] == pytest.approx(0.0, abs=1e-9)


def test_linearity_of_known_compression(tmp_path):
    t = np.arange(0, 3.2e-6, 0.5e-9)
    for polarity, sign in (("holes", 1), ("electrons", -1)):
        charges = np.array([2, 5, 10, 20, 40, 63]) * 1e-15
        starts = 100e-9 + np.arange(6) * 500e-9
        heights = 10e-3 / 1e-15 * charges * (1 - 0.002e15 * charges)
        vdiff = np.zeros_like(t)
        iin = np.zeros_like(t)
        for start, charge, height in zip(starts, charges, heights):
            vdiff += -sign * semi_gaussian(t, start + 1e-9, TAU, height)
            iin += triangle(t, start, 2e-9, sign * charge)
        write_record(tmp_path / f"linearity_{polarity}.txt", {"time": t, "vdiff": vdiff, "iin": iin})
    slope, offset = np.polyfit(charges, heights, 1)
    expected = np.max(np.abs(heights - slope * charges - offset)) / (slope * 63e-15 + offset) * 100
    assert post.linearity(tmp_path)["error_pct"] == pytest.approx(expected, rel=0.02)
    assert expected > 1


def test_tpcharge_of_known_codes(tmp_path):
    lines = ["* polarity code charge"]
    for code in range(64):
        wobble = 0.3 if code in (0, 63) else -0.3 if code in (31, 32) else 0.0
        lines.append(f"0 {code} {(1.01 * code + 0.2 + wobble) * 1e-15:.6e}")
        lines.append(f"1 {code} {-(0.99 * code + 0.1) * 1e-15:.6e}")
    (tmp_path / "tpcharge.txt").write_text("\n".join(lines))
    assert post.tpcharge(tmp_path)["residual_fc"] == pytest.approx(0.3, abs=1e-4)


def test_tpcharge_with_swapped_polarity_fails(tmp_path):
    lines = [f"{pol} {code} {(1 if pol else -1) * code * 1e-15:.6e}" for pol in (0, 1) for code in range(64)]
    (tmp_path / "tpcharge.txt").write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        post.tpcharge(tmp_path)


def test_garbled_and_missing_records_fail(tmp_path):
    shutil.copy(CASES / "garbled_pulse.txt", tmp_path / "pulse_holes.txt")
    channel_record(tmp_path / "pulse_electrons.txt", -10e-15)
    with pytest.raises(MeasurementError, match="unparsed"):
        post.pulse(tmp_path)
    assert post.main(["pulse", str(tmp_path)]) == 1
    assert post.main(["tail", str(tmp_path)]) == 1
    (tmp_path / "tpcharge.txt").write_text("0 12 banana\n")
    assert post.main(["tpcharge", str(tmp_path)]) == 1


def clock_record(path, period, end):
    lines = ["$timescale 1 ps $end", "$var wire 1 ! d_clk $end", "$enddefinitions $end", "$dumpvars", "0!", "$end"]
    for edge in range(1, int(end / (period / 2))):
        lines += [f"#{round(edge * period / 2 * 1e12)}", "1!" if edge % 2 else "0!"]
    path.write_text("\n".join(lines) + "\n")


def function_record(path, heights=(0.38, 0.41), precharge=120, bump=0.0076, sign=1, end=13.5e-6, clock=25e-9):
    period = 25e-9
    t = np.arange(0, end, 1e-9)
    clock_record(path.parent / "function.vcd", clock, end)
    pre = np.zeros_like(t)
    fire = np.zeros_like(t)
    vdiff = np.zeros_like(t)
    pol = np.where(t < 6e-6, 1.2, 0.0)
    for number, start in enumerate((0.3e-6, 6.8e-6)):
        step = start + precharge * period
        release = step + 120 * period
        pre[(t >= start) & (t < release)] = 1.2
        fire[(t >= step) & (t < release)] = 1.2
        # electrons first, which drive outp above outn
        vdiff += sign * (1 if number == 0 else -1) * semi_gaussian(t, step + 5e-9, TAU, heights[number])
    vdiff += semi_gaussian(t, 1.5e-6, TAU, bump)
    write_record(path, {"time": t, "vdiff": vdiff, "fire": fire, "pre": pre, "pol": pol, "vdd": np.full_like(t, 1.2)})


def test_function_of_known_sequences(tmp_path):
    for heights in ((0.38, 0.41), (0.41, 0.38)):
        function_record(tmp_path / "function.txt", heights=heights)
        figures = post.function(tmp_path)
        assert figures["error_pct"] == pytest.approx(5.0, abs=0.05)
        assert figures["companion_pct"] == pytest.approx(2.0, abs=0.02)
        assert figures["precharge_cycles"] == pytest.approx([120, 120], abs=0.01)
        assert figures["hold_cycles"] == pytest.approx([120, 120], abs=0.01)


def test_function_counts_a_short_precharge(tmp_path):
    function_record(tmp_path / "function.txt", precharge=84)
    assert post.function(tmp_path)["precharge_cycles"] == pytest.approx([84, 84], abs=0.01)


def test_function_counts_cycles_of_the_recorded_clock(tmp_path):
    function_record(tmp_path / "function.txt", clock=50e-9)
    figures = post.function(tmp_path)
    assert figures["precharge_cycles"] == pytest.approx([60, 60], abs=0.01)
    assert figures["hold_cycles"] == pytest.approx([60, 60], abs=0.01)


def test_function_without_a_clock_record_fails(tmp_path):
    function_record(tmp_path / "function.txt")
    (tmp_path / "function.vcd").unlink()
    assert post.main(["function", str(tmp_path)]) == 1


def test_function_with_wrong_sign_or_short_record_fails(tmp_path):
    function_record(tmp_path / "function.txt", sign=-1)
    with pytest.raises(MeasurementError):
        post.function(tmp_path)
    function_record(tmp_path / "function.txt", end=12.9e-6)
    with pytest.raises(MeasurementError):
        post.function(tmp_path)
    (tmp_path / "function.txt").write_text(" time vdiff fire\n0 0 0\n1e-9 0 0\n2e-9 0 0\n")
    assert post.main(["function", str(tmp_path)]) == 1


def startup_record(path, gain=10e-3 / 1e-15, late_gain=None, ramps=2):
    """A start from a discharged supply that settles with 2 us, and a return after a power-down from
    40 to 47 us that settles with 3 us; 10 fC of each polarity after each."""
    t = np.arange(0, 72e-6, 0.5e-9)
    late_gain = gain if late_gain is None else late_gain
    knots = [0, 1e-6, 40e-6, 41e-6, 46e-6, 47e-6], [0, 1.2, 1.2, 0, 0, 1.2] if ramps == 2 else [0, 1.2, 1.2, 1.2, 1.2, 1.2]
    vdd = np.interp(t, *knots)
    pre = np.where(
        t < 40e-6,
        0.35 + 0.5 * np.exp(-np.clip(t - 1e-6, 0, None) / 2e-6),
        0.35 + 0.5 * np.exp(-np.clip(t - 47e-6, 0, None) / 3e-6),
    )
    vdiff = np.zeros_like(t)
    iin = np.zeros_like(t)
    for start, height in ((23e-6, gain), (24.5e-6, -gain), (69e-6, late_gain), (70.5e-6, -late_gain)):
        vdiff += semi_gaussian(t, start + 1e-9, TAU, height * 10e-15)
        iin += triangle(t, start, 2e-9, -np.sign(height) * 10e-15)
    outp = 0.6 + vdiff / 2
    outn = 0.6 - vdiff / 2
    write_record(path, {"time": t, "vdd": vdd, "pre": pre, "outp": outp, "outn": outn, "vdiff": vdiff, "iin": iin})
    # each band is 5 mV about the value just before the first test charge, which still holds the
    # tail of the second exponential, 0.5 exp(-22/3) V
    return (
        1e-6 + 2e-6 * np.log(0.5 / 5e-3) - 0.9e-6,
        47e-6 + 3e-6 * np.log(0.5 / (5e-3 + 0.5 * np.exp(-22 / 3))) - 46.9e-6,
    )


def test_startup_of_known_channel(tmp_path):
    first, second = startup_record(tmp_path / "startup.txt")
    figures = post.startup(tmp_path)
    assert figures["settle_us"] == pytest.approx(first * 1e6, abs=0.02)
    assert figures["powerdown_settle_us"] == pytest.approx(second * 1e6, abs=0.02)
    for case in ("", "powerdown_"):
        assert figures[f"{case}gain_neg_mv_per_fc"] == pytest.approx(10.0, rel=5e-3)
        assert figures[f"{case}gain_pos_mv_per_fc"] == pytest.approx(10.0, rel=5e-3)


def test_startup_of_dead_or_weak_channel_fails(tmp_path):
    # a channel held in reset answers with a fraction of its gain
    startup_record(tmp_path / "startup.txt", gain=5e-3 / 1e-15)
    with pytest.raises(MeasurementError, match="outside"):
        post.startup(tmp_path)
    startup_record(tmp_path / "startup.txt", gain=12e-3 / 1e-15)
    with pytest.raises(MeasurementError, match="outside"):
        post.startup(tmp_path)
    # a channel that starts but does not come back after the power-down
    startup_record(tmp_path / "startup.txt", late_gain=5e-3 / 1e-15)
    with pytest.raises(MeasurementError, match="46.90 us lies outside"):
        post.startup(tmp_path)


def test_startup_needs_a_power_down(tmp_path):
    startup_record(tmp_path / "startup.txt", ramps=1)
    with pytest.raises(MeasurementError, match="found 1 ramps"):
        post.startup(tmp_path)


def test_startup_needs_both_polarities(tmp_path):
    startup_record(tmp_path / "startup.txt")
    table = read_table(tmp_path / "startup.txt", ("vdd", "pre", "outp", "outn", "vdiff", "iin"))
    late = table["time"] > 47e-6
    table["iin"][late] = -np.abs(table["iin"][late])
    write_record(tmp_path / "startup.txt", table)
    with pytest.raises(MeasurementError, match="each polarity after the ramp at 46.90"):
        post.startup(tmp_path)
    (tmp_path / "startup.txt").write_text(" time vdd pre\n0 0 0\n1e-9 0.1 nan\n")
    assert post.main(["startup", str(tmp_path)]) == 1


def train_record(path, charge, heights, shifts=None, start=500e-9, spacing=2.5e-6):
    t = np.arange(0, start + len(heights) * spacing, 1e-9)
    shifts = np.zeros(len(heights)) if shifts is None else np.asarray(shifts)
    # electrons drive outp above outn
    sign = -1 if charge > 0 else 1
    vdiff = np.full_like(t, 0.004)
    iin = np.zeros_like(t)
    # each baseline step lands 1 us ahead of its pulse, where the one before has decayed
    steps = np.diff(shifts, prepend=0.0)
    begins = start + np.arange(len(heights)) * spacing
    for begin, height, shift, step in zip(begins, heights, shifts, steps):
        vdiff += sign * (step * (t > begin - 1e-6) + semi_gaussian(t, begin + 1e-9, TAU, height - shift))
        iin += triangle(t, begin, 2e-9, charge)
    write_record(path, {"time": t, "vdiff": vdiff, "iin": iin})


def test_train_of_equal_pulses_has_no_droop(tmp_path):
    train_record(tmp_path / "train_electrons.txt", -63e-15, [0.55] * 5)
    train_record(tmp_path / "train_holes.txt", 63e-15, [0.55] * 5)
    figures = post.train(tmp_path)
    assert figures["droop_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["baseline_shift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_train_of_known_droop_and_shift(tmp_path):
    train_record(tmp_path / "train_electrons.txt", -63e-15, [0.55, 0.54, 0.53, 0.51, 0.495], [0, 0.002, 0.004, 0.005, 0.006])
    train_record(tmp_path / "train_holes.txt", 63e-15, [0.55] * 5)
    figures = post.train(tmp_path)
    assert figures["droop_pct"] == pytest.approx(10.0, abs=0.02)
    assert figures["baseline_shift_mv"] == pytest.approx(6.0, abs=0.01)


def test_train_takes_the_worse_polarity_in_both_orders(tmp_path):
    rising = [0.50, 0.51, 0.52, 0.515, 0.51]
    falling = [0.50, 0.49, 0.485, 0.48, 0.465]
    for electrons, holes in ((rising, falling), (falling, rising)):
        train_record(tmp_path / "train_electrons.txt", -63e-15, electrons)
        train_record(tmp_path / "train_holes.txt", 63e-15, holes)
        assert post.train(tmp_path)["droop_pct"] == pytest.approx(7.0, abs=0.02)


def test_train_with_a_missing_pulse_or_swapped_records_fails(tmp_path):
    train_record(tmp_path / "train_electrons.txt", -63e-15, [0.55] * 4)
    train_record(tmp_path / "train_holes.txt", 63e-15, [0.55] * 5)
    with pytest.raises(MeasurementError, match="injections"):
        post.train(tmp_path)
    train_record(tmp_path / "train_electrons.txt", 63e-15, [0.55] * 5)
    train_record(tmp_path / "train_holes.txt", -63e-15, [0.55] * 5)
    with pytest.raises(MeasurementError, match="sign"):
        post.train(tmp_path)


def test_train_with_a_garbled_or_missing_record_fails(tmp_path):
    train_record(tmp_path / "train_holes.txt", 63e-15, [0.55] * 5)
    assert post.main(["train", str(tmp_path)]) == 1
    shutil.copy(CASES / "garbled_train.txt", tmp_path / "train_electrons.txt")
    with pytest.raises(MeasurementError, match="unparsed"):
        post.train(tmp_path)


def test_stability_of_known_loops(tmp_path):
    frequency = np.logspace(2, 10, 2001)
    s = 2j * np.pi * frequency
    loop = 1000 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e7)))
    # voltage-driven loop: the forward node draws no current
    for name in post.STABILITY_LOOPS:
        vb = np.ones_like(loop)
        write_record(tmp_path / f"loop_{name}_v.txt", {"frequency": frequency, "va": -loop.real, "va ": -loop.imag, "vb": vb.real, "vb ": vb.imag})
        ivt = np.full_like(loop, 1e6 / (1 + 1e6))
        write_record(tmp_path / f"loop_{name}_i.txt", {"frequency": frequency, "ivt": ivt.real, "ivt ": ivt.imag})
    figures = post.stability(tmp_path)
    assert figures["preamp_pm_deg"] == pytest.approx(51.9, abs=1.0)
    assert figures["biquad_pm_deg_25"] == pytest.approx(51.9, abs=1.0)
    assert len(figures) == 12


def test_missing_record_fails(tmp_path):
    assert post.main(["startup", str(tmp_path)]) == 1
    assert post.main(["nobench", str(tmp_path)]) == 2
