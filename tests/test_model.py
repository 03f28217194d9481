from pathlib import Path

import numpy as np
import pytest

from addqfe import MeasurementError
from addqfe import model

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(4, np.log10(2e8), 93)
S = 2j * np.pi * FREQUENCY
FLAT = np.ones_like(FREQUENCY)

TRUE = dict(model.START)
TRUE.update(
    cf=0.7e-12, fpre=50e6, qpre=0.4, tfol=5e-9, cpz=5.6e-12, npz=8.0, rs=20e3, cs=1.5e-12, tint=2e-9, zint=3e-9,
    kbq=4.0, fbq=6e6, qbq=0.6, zbq=2e-9, gbuf=2.0, tbuf=20e-9, zbuf=8e-9, fbuf=45e6, qbuf=0.8,
)
CONDUCTANCE = 1e-6


def test_biquad_fit_recovers_gain_frequency_and_quality():
    data = model.biquad_response(TRUE, S)
    fitted = model.fit_response(model.biquad_response, ["kbq", "fbq", "qbq", "zbq"], model.START, FREQUENCY, data, FLAT)
    assert fitted["kbq"] == pytest.approx(4.0, rel=1e-3)
    assert fitted["fbq"] == pytest.approx(6e6, rel=1e-3)
    assert fitted["qbq"] == pytest.approx(0.6, rel=1e-3)


def test_biquad_fit_sees_a_doubled_gain():
    data = 2 * model.biquad_response(TRUE, S)
    fitted = model.fit_response(model.biquad_response, ["kbq", "fbq", "qbq", "zbq"], model.START, FREQUENCY, data, FLAT)
    assert fitted["kbq"] == pytest.approx(8.0, rel=1e-3)


def test_biquad_fit_refuses_a_non_inverting_response():
    data = -model.biquad_response(TRUE, S)
    with pytest.raises(MeasurementError):
        model.fit_response(model.biquad_response, ["kbq", "fbq", "qbq", "zbq"], model.START, FREQUENCY, data, FLAT)


def test_integrator_fit_recovers_time_constant():
    data = model.integrator_response(TRUE, S)
    fitted = model.fit_response(model.integrator_response, ["rs", "cs", "tint", "zint"], model.START, FREQUENCY, data, FLAT)
    assert fitted["rs"] == pytest.approx(20e3, rel=1e-3)
    assert fitted["rs"] * fitted["cs"] == pytest.approx(30e-9, rel=1e-3)


def chain_records(true):
    """The two AC records of the model bench for a channel that is the model with `true`."""
    # a current into the input reaches the integrator as the charge gain times it, with the chain's sign
    pre = model.preamp_response(true, S, CONDUCTANCE)
    from_input = {
        "pre": pre,
        "pref": pre * model.follower_response(true, S),
        "integ": -model.charge_gain(true, S, CONDUCTANCE) * model.integrator_response(true, S),
        "vdiff": model.chain_response(true, S, CONDUCTANCE),
    }
    sh = model.integrator_response(true, S) * model.biquad_response(true, S)
    from_sum = {"integ": model.integrator_response(true, S), "sh": sh, "vdiff": sh * model.buffer_response(true, S)}
    return from_input, from_sum


def test_whole_chain_fit_recovers_every_gain():
    fitted = model.fit_blocks(FREQUENCY, *chain_records(TRUE), CONDUCTANCE)
    for name, tolerance in (("cf", 0.01), ("cpz", 0.01), ("npz", 0.01), ("rs", 0.002), ("kbq", 0.002), ("gbuf", 0.002)):
        assert fitted[name] == pytest.approx(TRUE[name], rel=tolerance), name
    for name in ("tfol", "fpre", "qpre"):
        assert fitted[name] == pytest.approx(TRUE[name], rel=0.01), name


def test_follower_lag_stays_out_of_the_preamplifier_rise():
    # a follower twice as slow is seen as such, and the preamplifier's rise does not move
    slow = dict(TRUE, tfol=10e-9)
    fitted = model.fit_blocks(FREQUENCY, *chain_records(slow), CONDUCTANCE)
    assert fitted["tfol"] == pytest.approx(10e-9, rel=0.01)
    assert fitted["fpre"] == pytest.approx(50e6, rel=0.01)


def write_ac(path, frequency, columns):
    header = " frequency " + " ".join(f"{name} {name}" for name in columns)
    rows = [" ".join([f"{f:.6e}"] + [f"{part:.6e}" for value in values for part in (value.real, value.imag)])
            for f, values in zip(frequency, zip(*columns.values()))]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_ac_records_need_the_follower_output(tmp_path):
    from_input, from_sum = chain_records(TRUE)
    write_ac(tmp_path / "ac_sum.txt", FREQUENCY, from_sum)
    write_ac(tmp_path / "ac_input.txt", FREQUENCY, from_input)
    frequency, first, _ = model.ac_records(tmp_path)
    assert np.allclose(first["pref"] / first["pre"], model.follower_response(TRUE, S), rtol=1e-5)
    del from_input["pref"]
    write_ac(tmp_path / "ac_input.txt", FREQUENCY, from_input)
    with pytest.raises(MeasurementError, match="missing pref"):
        model.ac_records(tmp_path)


def weak_inversion(v, saturation=20e-9, slope=0.026):
    return saturation * (1 - np.exp(-v / slope))


def test_feedback_law_in_weak_inversion_saturates_for_electrons_only():
    v = np.linspace(-0.12, 0.15, 28)
    law = model.fit_feedback_law(v, weak_inversion(v))
    assert law["xpinch"] < -3
    assert model.feedback_current(0.4, **law) == pytest.approx(20e-9, rel=0.02)
    assert model.feedback_current(-0.1, **law) == pytest.approx(weak_inversion(-0.1), rel=0.02)
    assert model.feedback_conductance(**law) == pytest.approx(20e-9 / 0.026, rel=0.02)


def test_feedback_law_refuses_a_swapped_sign():
    v = np.linspace(-0.12, 0.15, 28)
    with pytest.raises(MeasurementError):
        model.fit_feedback_law(v, -weak_inversion(v))


def test_feedback_law_needs_both_signs():
    v = np.linspace(0.01, 0.15, 15)
    with pytest.raises(MeasurementError):
        model.fit_feedback_law(v, weak_inversion(v))


def test_swing_fit_recovers_limits():
    linear = np.linspace(-1.4, 1.4, 57)
    output = model.clamp(linear, 0.95, -0.9, 0.05, -0.01)
    swing = model.fit_swing(linear, output)
    assert swing["vhigh"] == pytest.approx(0.95, abs=2e-3)
    assert swing["vlow"] == pytest.approx(-0.9, abs=2e-3)
    assert swing["kquad"] == pytest.approx(-0.01, abs=1e-3)


def test_swing_fit_refuses_a_sweep_short_of_the_limits():
    linear = np.linspace(-0.5, 0.5, 41)
    with pytest.raises(MeasurementError):
        model.fit_swing(linear, model.clamp(linear, 0.95, -0.9, 0.05))


@pytest.mark.parametrize("first, second", [("pos", "neg"), ("neg", "pos")])
def test_peak_error_takes_the_worse_polarity_in_either_order(first, second):
    channel = {first: 10.0, second: 10.0}
    modelled = {first: 10.1, second: 9.7}
    assert model.peak_error(modelled, channel) == pytest.approx(3.0)
    assert model.peak_error(dict(reversed(list(modelled.items()))), channel) == pytest.approx(3.0)


def test_peak_error_needs_both_polarities():
    with pytest.raises(MeasurementError):
        model.peak_error({"pos": 10.0}, {"pos": 10.0, "neg": 10.0})


def test_peak_error_refuses_a_missing_transistor_peak():
    with pytest.raises(MeasurementError):
        model.peak_error({"pos": 10.0, "neg": 10.0}, {"pos": float("nan"), "neg": 10.0})


def pulse_record(pos, neg):
    return {"gain_pos_mv_per_fc": pos, "gain_neg_mv_per_fc": neg, "peaking_pos_ns": 70.0, "peaking_neg_ns": 70.0}


def test_full_scale_error_takes_the_worse_polarity():
    # holes 5% low, electrons 1% high, as the chain's bend at full scale would show
    assert model.gain_error(pulse_record(9.5, 10.1), pulse_record(10.0, 10.0)) == pytest.approx(5.0)


def test_full_scale_error_needs_both_polarities():
    with pytest.raises(MeasurementError):
        model.gain_error({"gain_pos_mv_per_fc": 9.5}, pulse_record(10.0, 10.0))


def test_garbled_sweep_fails():
    with pytest.raises(MeasurementError):
        model.read_sweep(CASES / "garbled_sweep.txt", ("vfb",))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_sweep(tmp_path / "dc_holes.txt", ("vfb",))


def test_garbled_card_fails():
    with pytest.raises(MeasurementError):
        model.read_card(CASES / "garbled_card.model")


def test_card_round_trip(tmp_path):
    model.write_card(tmp_path / "card.model", {"cf": 6.25e-13, "rs": 17300.0})
    assert model.read_card(tmp_path / "card.model") == {"cf": 6.25e-13, "rs": 17300.0}


def test_fit_ending_on_a_bound_is_refused():
    # a buffer with no bandwidth of its own drives fbuf to its upper bound
    data = 2.0 * np.ones_like(S)
    with pytest.raises(MeasurementError):
        model.fit_response(model.buffer_response, ["gbuf", "tbuf", "zbuf", "fbuf", "qbuf"], model.START, FREQUENCY, data, FLAT)


def test_downward_sweep_is_read_in_order(tmp_path):
    path = tmp_path / "dc_electrons.txt"
    path.write_text(" i-sweep vfb\n 0 0\n -1e-8 0.0125\n -2e-8 0.0271\n -3e-8 0.0453\n")
    table = model.read_sweep(path, ("vfb",))
    assert list(table["sweep"]) == [-3e-8, -2e-8, -1e-8, 0.0]
    assert list(table["vfb"]) == [0.0453, 0.0271, 0.0125, 0.0]
