import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import MeasurementError
from .post import pulse_shape as pulse_figures
from .waveform import figure_line, read_table

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "addqfe_channel.osdi"
MODEL_CARD = "addqfe_channel.model"
PARAMETER_FILE = "addqfe_channel.json"

# fit bands; the pulse carries little above 50 MHz, and below 10 kHz the reference filters take over
FIT_BAND = (1e4, 5e7)
PRE_BAND = (2e5, 5e6)
LAW_RANGE = 0.2
FIT_ERROR_LIMIT = 0.08
LAW_ERROR_LIMIT = 0.05

# the pulse of the gain rows and the linearity row's largest
CHARGE = 10e-15
FULL_SCALE = 63e-15

# first guesses, near the typical corner's values of an earlier fit
START = {
    "cf": 0.62e-12,
    "fpre": 60e6,
    "qpre": 0.3,
    "tfol": 4e-9,
    "cpz": 4.9e-12,
    "npz": 8.0,
    "rs": 17.3e3,
    "cs": 1.8e-12,
    "tint": 2.3e-9,
    "zint": 3.2e-9,
    "kbq": 4.5,
    "fbq": 5.1e6,
    "qbq": 0.55,
    "zbq": 2.5e-9,
    "gbuf": 1.96,
    "tbuf": 25e-9,
    "zbuf": 9e-9,
    "fbuf": 40e6,
    "qbuf": 0.9,
}


# bounds keep every state of the model within a few decades of the pulse's own time scale, where
# ngspice can integrate it; a fit that ends on a bound is refused
BOUNDS = {
    "cf": (1e-13, 1e-11),
    "fpre": (5e6, 1e9),
    "qpre": (0.15, 5.0),
    "tfol": (0.1e-9, 100e-9),
    "cpz": (1e-13, 1e-10),
    "npz": (1.0, 30.0),
    "rs": (1e3, 1e6),
    "cs": (1e-13, 1e-10),
    "tint": (0.2e-9, 100e-9),
    "zint": (0.05e-9, 100e-9),
    "kbq": (0.5, 50.0),
    "fbq": (5e5, 5e7),
    "qbq": (0.2, 5.0),
    "zbq": (0.05e-9, 100e-9),
    "gbuf": (0.5, 10.0),
    "tbuf": (0.3e-9, 1e-6),
    "zbuf": (0.1e-9, 1e-6),
    "fbuf": (5e6, 1e9),
    "qbuf": (0.2, 5.0),
}


# transfer functions, written exactly as the Verilog-A model states them


def second_order(frequency, quality, s):
    """Unity-gain low pass of natural frequency `frequency` (Hz) and quality `quality`."""
    w = 2 * np.pi * frequency
    return w**2 / (s**2 + s * w / quality + w**2)


def preamp_response(p, s, conductance):
    """pre over the input current, Mf's small-signal conductance inside the loop."""
    rise = second_order(p["fpre"], p["qpre"], s)
    return -rise / (s * p["cf"] + conductance * rise)


def follower_response(p, s):
    """pref over pre: the follower that drives Cpz, a lag of tfol."""
    return 1 / (1 + s * p["tfol"])


def charge_gain(p, s, conductance):
    """Current into the integrator's virtual ground over the input current, with the sign of the chain.

    Cpz takes the rate of the follower's output pref, Mpz the current of Mf's copy on pre."""
    return -(s * p["cpz"] * follower_response(p, s) + p["npz"] * conductance) * preamp_response(p, s, conductance)


def integrator_response(p, s):
    return -p["rs"] / (1 + s * p["rs"] * p["cs"]) * (1 - s * p["zint"]) / (1 + s * p["tint"])


def biquad_response(p, s):
    return -p["kbq"] * second_order(p["fbq"], p["qbq"], s) * (1 - s * p["zbq"])


def buffer_response(p, s):
    lead = (1 + s * p["zbuf"]) ** 2 / (1 + s * p["tbuf"])
    return p["gbuf"] * lead * second_order(p["fbuf"], p["qbuf"], s)


def chain_response(p, s, conductance):
    """Differential output over the input current."""
    return -charge_gain(p, s, conductance) * integrator_response(p, s) * biquad_response(p, s) * buffer_response(p, s)


# feedback transistor


def softplus(z):
    z = np.asarray(z, dtype=float)
    return np.where(z > 30, z, np.log1p(np.exp(np.minimum(z, 30))))


def ekv(x):
    return softplus(x / 2) ** 2


def feedback_current(v, ispec, xpinch, uslope):
    """Current from pre to in through Mf against v = pre - in (EKV, source on in)."""
    return ispec * (ekv(xpinch) - ekv(xpinch - np.asarray(v, dtype=float) / uslope))


def feedback_conductance(ispec, xpinch, uslope):
    half = xpinch / 2
    slope = softplus(half) * (1 / (1 + np.exp(-half)))
    return float(ispec * slope / uslope)


def fit_feedback_law(v, current, limit=LAW_RANGE):
    """Fit Mf's law to DC points of v = pre - in against the current from pre to in.

    Only points with |v| below `limit` are used, which leaves out the electron
    side past saturation, where pre runs to the rail.
    """
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    if v.shape != current.shape or v.ndim != 1:
        raise MeasurementError("feedback law: voltages and currents do not pair")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(current))):
        raise MeasurementError("feedback law: a point is not finite")
    use = np.abs(v) < limit
    if np.count_nonzero(use & (v > 0.005)) < 3 or np.count_nonzero(use & (v < -0.005)) < 3:
        raise MeasurementError("feedback law: fewer than 3 points of each sign")
    v, current = v[use], current[use]
    if np.any(np.sign(current[np.abs(v) > 0.005]) != np.sign(v[np.abs(v) > 0.005])):
        raise MeasurementError("feedback law: current and voltage of opposite sign")
    scale = np.max(np.abs(current))

    def residual(x):
        model = feedback_current(v, np.exp(x[0]), x[1], np.exp(x[2]))
        return (model - current) / (np.abs(current) + 0.02 * scale)

    start = np.array([np.log(scale / 10), 0.0, np.log(0.03)])
    result = least_squares(residual, start)
    error = float(np.max(np.abs(result.fun)))
    if error > LAW_ERROR_LIMIT:
        raise MeasurementError(f"feedback law: fit error {error:.3g} above {LAW_ERROR_LIMIT}")
    return {"ispec": float(np.exp(result.x[0])), "xpinch": float(result.x[1]), "uslope": float(np.exp(result.x[2]))}


# output swing


def clamp(x, vhigh, vlow, vsoft, kquad=0.0):
    x = np.asarray(x, dtype=float)
    x = x + kquad * x**2
    return x - vsoft * softplus((x - vhigh) / vsoft) + vsoft * softplus((vlow - x) / vsoft)


def fit_swing(linear, output):
    """Swing limits, softness and second-order term from a DC transfer (linear prediction against output)."""
    linear = np.asarray(linear, dtype=float)
    output = np.asarray(output, dtype=float)
    if linear.shape != output.shape or linear.size < 10:
        raise MeasurementError("swing: at least 10 paired points are needed")
    if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(output))):
        raise MeasurementError("swing: a point is not finite")
    top, bottom = np.max(output), np.min(output)
    if top <= 0 or bottom >= 0:
        raise MeasurementError("swing: the sweep does not cross zero")
    # the limits must show, so the sweep must run well past them
    if np.max(linear) < 1.1 * top or np.min(linear) > 1.1 * bottom:
        raise MeasurementError("swing: the sweep does not reach the limits")

    def residual(x):
        return clamp(linear, x[0], x[1], np.exp(x[2]), x[3]) - output

    result = least_squares(residual, [top, bottom, np.log(0.05), 0.0])
    error = float(np.max(np.abs(result.fun)))
    if error > 0.03 * (top - bottom):
        raise MeasurementError(f"swing: fit error {error * 1e3:.3g} mV")
    return {"vhigh": float(result.x[0]), "vlow": float(result.x[1]), "vsoft": float(np.exp(result.x[2])), "kquad": float(result.x[3])}


# block responses


def fit_response(model, names, start, frequency, data, weight, band=FIT_BAND, fixed=None, label="response"):
    """Fit the parameters `names` of `model(p, s)` to a complex response, by relative error times `weight`."""
    frequency = np.asarray(frequency, dtype=float)
    data = np.asarray(data, dtype=complex)
    if frequency.shape != data.shape or frequency.size < 10:
        raise MeasurementError(f"{label}: at least 10 frequencies are needed")
    if not np.all(np.isfinite(data)) or np.any(data == 0):
        raise MeasurementError(f"{label}: a point is zero or not finite")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"{label}: fewer than 10 points in the fit band")
    s = 2j * np.pi * frequency[inside]
    base = dict(fixed or {})

    def parameters(x):
        p = dict(base)
        p.update({name: float(np.exp(value)) for name, value in zip(names, x)})
        return p

    def residual(x):
        error = (model(parameters(x), s) / data[inside] - 1) * weight[inside]
        return np.concatenate([error.real, error.imag])

    lower = np.log([BOUNDS[name][0] for name in names])
    upper = np.log([BOUNDS[name][1] for name in names])
    first = np.clip(np.log([start[name] for name in names]), lower + 1e-6, upper - 1e-6)
    result = least_squares(residual, first, bounds=(lower, upper))
    error = float(np.max(np.abs(result.fun)))
    if error > FIT_ERROR_LIMIT:
        raise MeasurementError(f"{label}: fit error {error:.3g} above {FIT_ERROR_LIMIT}")
    stuck = [name for name, value, low, high in zip(names, result.x, lower, upper) if min(value - low, high - value) < 1e-3]
    if stuck:
        raise MeasurementError(f"{label}: {', '.join(stuck)} ended on a bound")
    fitted = parameters(result.x)
    return {name: fitted[name] for name in names}


def importance(frequency, chain):
    """Weight of each frequency by the pulse's share there, on a logarithmic grid."""
    weight = (np.abs(chain) / np.max(np.abs(chain)) * np.sqrt(np.asarray(frequency) / 1e6)) ** 0.5
    return weight / np.max(weight)


def fit_blocks(frequency, from_input, from_sum, conductance, start=START):
    """Parameters of every linear block from the two AC runs.

    `from_input` holds pre, pref, integ and vdiff for a current into `in`, and `from_sum`
    integ, sh and vdiff for a current into `sum`, each per ampere.
    """
    weight = importance(frequency, from_input["vdiff"])
    integrator = from_sum["integ"]
    charge = -from_input["integ"] / integrator
    biquad = from_sum["sh"] / integrator
    buffer = from_sum["vdiff"] / from_sum["sh"]

    p = dict(start)
    gf = {"conductance": conductance}

    # the follower's own lag, from its output over its input, so that the charge gain's rise is the
    # preamplifier's alone; it is a lag in the pulse's band, and above 10 MHz its response dips and
    # recovers (to about 0.7 near 20 to 40 MHz), which one lag cannot follow
    follower = from_input["pref"] / from_input["pre"]
    p.update(fit_response(follower_response, ["tfol"], p, frequency, follower, weight, band=PRE_BAND, fixed=p, label="follower"))

    def pre_model(q, s):
        return preamp_response(q, s, gf["conductance"])

    def charge_model(q, s):
        return charge_gain(q, s, gf["conductance"])

    # the charge gain holds the rise and barely depends on Cf, and pre then gives Cf in the pulse's band;
    # lower down the gate of Mf follows pre and Cf looks up to 5% smaller
    charge_names = ["cpz", "npz", "fpre", "qpre"]
    p.update(fit_response(charge_model, charge_names, p, frequency, charge, weight, fixed=p, label="pole-zero network"))
    p.update(fit_response(pre_model, ["cf"], p, frequency, from_input["pre"], weight, band=PRE_BAND, fixed=p, label="preamplifier"))
    p.update(fit_response(charge_model, charge_names, p, frequency, charge, weight, fixed=p, label="pole-zero network"))
    p.update(fit_response(integrator_response, ["rs", "cs", "tint", "zint"], p, frequency, integrator, weight, fixed=p, label="integrator"))
    p.update(fit_response(biquad_response, ["kbq", "fbq", "qbq", "zbq"], p, frequency, biquad, weight, fixed=p, label="biquad"))
    p.update(fit_response(buffer_response, ["gbuf", "tbuf", "zbuf", "fbuf", "qbuf"], p, frequency, buffer, weight, fixed=p, label="buffer"))
    return p


# decks


def channel_subcircuit():
    """The hand-written level above the leaf cells, without its include of the core's schematic level."""
    lines = (ROOT / "spice" / "addqfe_channel.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


NODESET = ".nodeset v(xtb.xch.vmid)={vdd/2} v(xtb.xch.sh)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}"


def transistor_head(title, header, netlist):
    return f"""{title}
.include {header}
.include {netlist}
{channel_subcircuit()}
.include {ROOT / 'benches' / 'fixture.spice'}
vdd vdd 0 {{vdd}}
xtb in outp outn vdd 0 addqfe_testbench
cdet in 0 10p
.options method=gear reltol=1e-4
{NODESET}
"""


def blocks_ac_deck(header, netlist):
    return transistor_head("addqfe model fit: block responses to a current into in and into sum", header, netlist) + """
iin 0 in dc 0 ac 1
isum 0 xtb.xch.sum dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10k 200meg
let pre = v(xtb.xch.xcore.pre)
let pref = v(xtb.xch.xcore.pref)
let integ = v(xtb.xch.xshaper.int)
let vdiff = v(outp) - v(outn)
wrdata ac_input.txt pre pref integ vdiff

alter iin ac=0
alter isum ac=1
ac dec 20 10k 200meg
let integ = v(xtb.xch.xshaper.int)
let sh = v(xtb.xch.sh)
let vdiff = v(outp) - v(outn)
wrdata ac_sum.txt integ sh vdiff
.endc
.end
"""


def blocks_dc_deck(header, netlist):
    return transistor_head("addqfe model fit: feedback law, resting levels and output swing", header, netlist) + """
iin 0 in dc 0
isum 0 xtb.xch.sum dc 0

.control
set wr_singlescale
set wr_vecnames
dc iin 0 300n 10n
let vfb = v(xtb.xch.xcore.pre) - v(in)
let vin = v(in)
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata dc_holes.txt vfb vin vdiff vcm

dc iin 0 -150n -2.5n
let vfb = v(xtb.xch.xcore.pre) - v(in)
let vin = v(in)
let vdiff = v(outp) - v(outn)
wrdata dc_electrons.txt vfb vin vdiff

dc isum 0 12u 0.4u
let vdiff = v(outp) - v(outn)
wrdata dc_swing_up.txt vdiff

dc isum 0 -12u -0.4u
let vdiff = v(outp) - v(outn)
wrdata dc_swing_down.txt vdiff
.endc
.end
"""


PULSE_CONTROL = """
.param qin={charge}
iin 0 in pwl(0 0 100n 0 101n {{qin/1n}} 102n 0)

.control
save v(outp) v(outn) @iin[current]
set wr_singlescale
set wr_vecnames
tran 0.5n 1u 0 0.5n
linearize
let vdiff = v(outp) - v(outn)
let iin = @iin[current]
wrdata pulse_holes.txt vdiff iin

alterparam qin={negative}
reset
save v(outp) v(outn) @iin[current]
tran 0.5n 1u 0 0.5n
linearize
let vdiff = v(outp) - v(outn)
let iin = @iin[current]
wrdata pulse_electrons.txt vdiff iin
.endc
.end
"""


def channel_pulse_deck(header, netlist, charge=CHARGE):
    return transistor_head("addqfe model bench: transistor channel, one pulse of each polarity", header, netlist) + PULSE_CONTROL.format(
        charge=f"{charge:.6g}", negative=f"{-charge:.6g}"
    )


def model_head(title, header, card):
    return f"""{title}
.include {header}
.include {ROOT / 'benches' / 'fixture.spice'}
.include {card}
vdd vdd 0 {{vdd}}
nchannel in outp outn vdd 0 addqfe_channel_fit
xload outp outn 0 addqfe_discriminator
cdet in 0 10p
.options method=gear reltol=1e-4
"""


def model_pulse_deck(header, card, charge=CHARGE):
    return model_head("addqfe model bench: the model, one pulse of each polarity", header, card) + PULSE_CONTROL.format(
        charge=f"{charge:.6g}", negative=f"{-charge:.6g}"
    )


# runs


def spiceinit(folder, model=False):
    """ngspice start-up file for a run folder: the kit's compact models, one thread, and the channel model."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set ng_nomodcheck", "set num_threads=1"]
    lines += [f"osdi {kit / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    if model:
        if not OSDI.is_file():
            raise MeasurementError(f"{OSDI}: not built (make all)")
        lines.append(f"osdi {OSDI}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# ngspice goes on after some failures and exits 0, so its log is read as well
LOG_FAILURES = ("error", "simulation(s) aborted", "timestep too small", "singular matrix", "no such vector", "warning: can't find")


def run_deck(folder, name, text, model=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, model)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    words = log.read_text(errors="replace").lower()
    found = [word for word in LOG_FAILURES if word in words]
    if status != 0 or found:
        raise MeasurementError(f"{deck}: ngspice exit status {status}, log says {', '.join(found) or 'nothing'}")


def write_card(path, parameters):
    lines = [".model addqfe_channel_fit addqfe_channel"]
    lines += [f"+ {name}={value:.8g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_card(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no parameter set")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if number == 1:
            if line.split()[:3] != [".model", "addqfe_channel_fit", "addqfe_channel"]:
                raise MeasurementError(f"{path}:1: not a model card of addqfe_channel")
            continue
        words = line[1:].split("=") if line.startswith("+") else []
        try:
            parameters[words[0].strip()] = float(words[1])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}:{number}: unparsed line {line!r}") from None
    if not parameters:
        raise MeasurementError(f"{path}: no parameters")
    return parameters


# fit


def read_sweep(path, columns):
    """A DC sweep record in the order of its swept value; a sweep may run downwards."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 4:
        raise MeasurementError(f"{path}: record has {len(lines)} lines")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: rows do not match the header {names}, or hold nan")
    step = np.diff(data[:, 0])
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasurementError(f"{path}: {names[0]} is not monotonic")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    order = np.argsort(data[:, 0])
    table = {"sweep": data[order, 0]}
    table.update({name: data[order, names.index(name)] for name in columns})
    return table


def swing_points(folder, slope_window=1e-6):
    """Linear prediction and output of the differential swing sweep, both sides of zero."""
    up = read_sweep(Path(folder) / "dc_swing_up.txt", ("vdiff",))
    down = read_sweep(Path(folder) / "dc_swing_down.txt", ("vdiff",))
    current = np.concatenate([down["sweep"][:-1], up["sweep"]])
    output = np.concatenate([down["vdiff"][:-1], up["vdiff"]])
    small = np.abs(current) <= slope_window
    if np.count_nonzero(small) < 5:
        raise MeasurementError("swing: fewer than 5 points near zero")
    slope, offset = np.polyfit(current[small], output[small], 1)
    return slope * current, output - offset


def law_points(folder):
    holes = read_sweep(Path(folder) / "dc_holes.txt", ("vfb", "vin", "vdiff", "vcm"))
    electrons = read_sweep(Path(folder) / "dc_electrons.txt", ("vfb", "vin", "vdiff"))
    if holes["sweep"][0] != 0 or electrons["sweep"][-1] != 0:
        raise MeasurementError("feedback law: the sweeps must start at zero current")
    # the bench current enters in, so Mf carries it from in to pre; the law is from pre to in
    current = -np.concatenate([electrons["sweep"][:-1], holes["sweep"]])
    v = np.concatenate([electrons["vfb"][:-1], holes["vfb"]])
    rest = {"vin0": float(holes["vin"][0]), "voff": float(holes["vdiff"][0]), "vcm": float(holes["vcm"][0])}
    return v, current, rest


def ac_records(folder):
    first = read_table(Path(folder) / "ac_input.txt", ("pre", "pref", "integ", "vdiff"))
    second = read_table(Path(folder) / "ac_sum.txt", ("integ", "sh", "vdiff"))
    frequency = first["frequency"]
    if not np.allclose(frequency, second["frequency"]):
        raise MeasurementError("the two AC runs have different frequencies")
    for table in (first, second):
        for name, value in table.items():
            if name != "frequency" and not np.iscomplexobj(value):
                raise MeasurementError(f"AC record {name} is not complex")
    return frequency, first, second


def fit_channel(folder, vdd):
    v, current, rest = law_points(folder)
    law = fit_feedback_law(v, current)
    conductance = feedback_conductance(**law)
    frequency, first, second = ac_records(folder)
    blocks = fit_blocks(frequency, first, second, conductance)
    linear, output = swing_points(folder)
    swing = fit_swing(linear, output)
    parameters = {"vin0": rest["vin0"], **law, **blocks, **swing, "voff": rest["voff"], "kcm": rest["vcm"] / vdd}
    return parameters


# figures


def peak_error(model, channel):
    """Largest relative difference of the model's peak from the transistors', in percent, over the polarities."""
    if set(model) != set(channel) or not model:
        raise MeasurementError("model and transistors must give the same polarities")
    errors = []
    for polarity in channel:
        reference, value = float(channel[polarity]), float(model[polarity])
        if not (np.isfinite(reference) and np.isfinite(value)) or reference <= 0:
            raise MeasurementError(f"{polarity}: peak {reference} of the transistors is not a positive number")
        errors.append(abs(value - reference) / reference * 100)
    return max(errors)


def gain_error(model, channel):
    """peak_error over the two polarities of two pulse records measured by addqfe.post."""
    names = ("gain_pos_mv_per_fc", "gain_neg_mv_per_fc")
    missing = [name for name in names for record in (model, channel) if name not in record]
    if missing:
        raise MeasurementError(f"no figure {', '.join(sorted(set(missing)))}")
    return peak_error(
        {"pos": model["gain_pos_mv_per_fc"], "neg": model["gain_neg_mv_per_fc"]},
        {"pos": channel["gain_pos_mv_per_fc"], "neg": channel["gain_neg_mv_per_fc"]},
    )


def compare(folder, header, netlist, card, charge):
    """Model and transistors on one pulse of each polarity; the figures of both."""
    label = f"{charge * 1e15:.0f}fc"
    run_deck(folder / f"model_{label}", "model_pulse", model_pulse_deck(header, card, charge), model=True)
    run_deck(folder / f"channel_{label}", "channel_pulse", channel_pulse_deck(header, netlist, charge))
    return pulse_figures(folder / f"model_{label}"), pulse_figures(folder / f"channel_{label}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"addqfe.model: the sign-off environment is incomplete ({error})", file=sys.stderr)
        return 2
    if argv:
        print("usage: python3 -m addqfe.model (in a sign-off command bench)", file=sys.stderr)
        return 2
    try:
        blocks = folder / "blocks"
        run_deck(blocks, "blocks_dc", blocks_dc_deck(header, netlist))
        run_deck(blocks, "blocks_ac", blocks_ac_deck(header, netlist))
        parameters = fit_channel(blocks, vdd)
        card = folder / MODEL_CARD
        write_card(card, parameters)
        (folder / PARAMETER_FILE).write_text(json.dumps(parameters, indent=1) + "\n")

        model, channel = compare(folder, header, netlist, card, CHARGE)
        figures = {name: model[name] for name in ("gain_pos_mv_per_fc", "gain_neg_mv_per_fc", "peaking_pos_ns", "peaking_neg_ns")}
        figures["peak_error_pct"] = gain_error(model, channel)
        figures["peaking_error_ns"] = max(abs(model[name] - channel[name]) for name in ("peaking_pos_ns", "peaking_neg_ns"))

        # full scale, where the chain bends
        model, channel = compare(folder, header, netlist, card, FULL_SCALE)
        figures["peak_error_63fc_pct"] = gain_error(model, channel)
        lines = [figure_line(name, value) for name, value in figures.items()]
    except MeasurementError as error:
        print(f"addqfe.model: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"fitted {name} = {value:.6g}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
