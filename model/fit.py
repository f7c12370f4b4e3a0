"""Parameters of model/lna.va from the block simulations of one corner."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "post"))
from wrdata import DataError, read  # noqa: E402

# the band that the gain row covers
BAND = (2e6, 12e6)

# The transfer is fitted up to 100 MHz, where the second pole shows. The noise is fitted from
# 100 kHz, because the flicker points below it do not follow 1/f exactly and would pull the
# white level away from its value in the band, and up to 20 MHz for its rise.
TRANSFER_TOP = 100e6
NOISE_BAND = (100e3, 20e6)
NOISE_SCALE = 10e6
TONE = 7e6
TONE_PERIODS = 4

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FitError(Exception):
    pass


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"no {', '.join(missing)} in the log")
    for name in names:
        if not math.isfinite(found[name]):
            raise FitError(f"{name} is {found[name]}")
    return {name: found[name] for name in names}


def complex_column(record, name):
    return record.column(f"{name}_re") + 1j * record.column(f"{name}_im")


def in_band(freq, band):
    mask = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(mask) < 3:
        raise FitError(f"fewer than three points from {band[0]:g} to {band[1]:g} Hz")
    return mask


# capacitance

def capacitance(freq, admittance, band=BAND):
    mask = in_band(freq, band)
    omega = 2 * np.pi * freq[mask]
    return float(np.dot(omega, np.imag(admittance[mask])) / np.dot(omega, omega))


def attenuator(open_record, closed_record):
    values = {}
    for name, record in (("open", open_record), ("closed", closed_record)):
        freq = record.time
        values[name] = {
            "pad": capacitance(freq, complex_column(record, "pad")),
            "through": capacitance(freq, complex_column(record, "through")),
            "gate": capacitance(freq, complex_column(record, "gate")),
        }
    coupling = values["open"]["through"]
    if not coupling > 0:
        raise FitError(f"coupling capacitance {coupling:g} F is not positive")
    parameters = {
        "ca": coupling,
        "cpad": values["open"]["pad"] - coupling,
        "cgate_side": values["open"]["gate"] - coupling,
        **series(closed_record.time, complex_column(closed_record, "gate") - complex_column(open_record, "gate")),
    }
    for name, value in parameters.items():
        if not value >= 0:
            raise FitError(f"{name} = {value:g} F is negative")
    return parameters


def series(freq, admittance, band=BAND):
    """Shunt branch as the switch's resistance in series with the capacitor.

    At ss_cold the switch has about 400 Ohm, which with 11 pF is a fifth of a radian at 7 MHz.
    A plain capacitance fitted over the band then reads 0.3 dB too little step.
    """
    mask = in_band(freq, band)
    impedance = 1 / admittance[mask]
    omega = 2 * np.pi * freq[mask]
    resistance = float(np.mean(np.real(impedance)))
    elastance = float(np.dot(-np.imag(impedance), 1 / omega) / np.dot(1 / omega, 1 / omega))
    if not elastance > 0:
        raise FitError(f"the shunt branch is not capacitive ({elastance:g} 1/F)")
    return {"cshunt": 1 / elastance, "rshunt": resistance}


def core_input(record):
    freq = record.time
    total = capacitance(freq, complex_column(record, "gate"))
    cross = -capacitance(freq, complex_column(record, "cross"))
    if not 0 <= cross <= total:
        raise FitError(f"gate coupling {cross:g} F lies outside 0 to {total:g} F")
    return {"cg_core": total - cross, "cx": cross}


# output and transfer

def output(freq, impedance, band=(1e6, 50e6)):
    mask = in_band(freq, band)
    admittance = 1 / impedance
    conductance = float(np.mean(np.real(admittance[mask])))
    if not conductance > 0:
        raise FitError(f"output conductance {conductance:g} S is not positive")
    return {"rout": 1 / conductance, "cout": capacitance(freq, admittance, band)}


def transfer(freq, gain, impedance, top=TRANSFER_TOP):
    """gm and two real poles, from gain = gm*Z/((1 + s/w1)(1 + s/w2)).

    Z/gain is a quadratic in s, so the fit is linear. s is taken in units of 10 MHz to keep
    the columns of the same order.
    """
    mask = freq <= top
    if np.count_nonzero(mask) < 5:
        raise FitError("fewer than five points in the transfer")
    scale = 2 * np.pi * 10e6
    s = 2j * np.pi * freq[mask] / scale
    target = impedance[mask] / gain[mask]
    columns = np.column_stack([np.ones_like(s), s, s * s])
    weights = 1 / np.abs(target)
    solution, *_ = np.linalg.lstsq(columns * weights[:, None], target * weights, rcond=None)
    c0, c1, c2 = np.real(solution)
    if not c0 > 0:
        raise FitError(f"low-frequency gain has the wrong sign ({c0:g})")
    b1, b2 = c1 / c0, c2 / c0
    discriminant = b1 * b1 - 4 * b2
    if not (b1 > 0 and b2 > 0 and discriminant >= 0):
        raise FitError(f"the poles are not two real poles in the left half-plane (b1 {b1:g}, b2 {b2:g})")
    root = math.sqrt(discriminant)
    low = 2 / (b1 + root) * scale / (2 * np.pi)
    high = (b1 + root) / (2 * b2) * scale / (2 * np.pi)
    return {"gm": 1 / c0, "f1": low, "f2": high}


def response(freq, gm, f1, f2, rout, cout):
    s = 2j * np.pi * freq
    return gm * rout / (1 + s * rout * cout) / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


# noise

def along(freq, values, wanted):
    """values at the frequencies wanted, interpolated on a log scale.

    ngspice spreads the points of an ac and a noise sweep over the same decades slightly
    differently, by up to 0.3% at the top.
    """
    if wanted[0] < freq[0] * 0.99 or wanted[-1] > freq[-1] * 1.01:
        raise FitError(f"{wanted[0]:g} to {wanted[-1]:g} Hz reaches outside the sweep of {freq[0]:g} to {freq[-1]:g} Hz")
    return np.interp(np.log(wanted), np.log(freq), values)


def noise(freq, density, band=NOISE_BAND):
    """White level, flicker corner and rise, from density^2 = en^2 (1 + fc/f + (2 pi f tn)^2).

    The rise is the output side's noise, referred to the gate through the falling gain. Each
    point is weighted by its own level, so that the white floor is not lost under the large
    flicker points at low frequency.
    """
    mask = in_band(freq, band)
    power = density[mask] ** 2
    if not np.all(power > 0):
        raise FitError("noise density is not positive")
    scaled = freq[mask] / NOISE_SCALE
    columns = np.column_stack([np.ones_like(scaled), 1 / scaled, scaled**2]) / power[:, None]
    (white, flicker, rise), *_ = np.linalg.lstsq(columns, np.ones_like(power), rcond=None)
    if not white > 0:
        raise FitError(f"white noise power {white:g} is not positive")
    corner = max(flicker / white, 0.0) * NOISE_SCALE
    time_constant = math.sqrt(max(rise / white, 0.0)) / (2 * np.pi * NOISE_SCALE)
    return {"en": math.sqrt(white), "fc": corner, "tn": time_constant}


# second and third order

def harmonics(time, values, freq, count):
    columns = [np.ones_like(time)]
    for order in range(1, count + 1):
        columns += [np.cos(2 * np.pi * order * freq * time), np.sin(2 * np.pi * order * freq * time)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return [complex(solution[2 * order - 1], -solution[2 * order]) for order in range(1, count + 1)]


def distortion(time, drive, out, freq, response, periods=TONE_PERIODS):
    """Second and third order of out = H(s)(u + a2 u^2 + tau2 d(u^2)/dt + a3 u^3).

    The tone at freq, 2 freq and 3 freq is divided by response, the deck's own linear transfer
    from u to out at those frequencies, so that the poles and the output load both come out. A
    cosine of amplitude A gives A + 3/4 a3 A^3 at freq, (a2 + 2j w tau2) A^2/2 at 2 freq and
    a3 A^3/4 at 3 freq.
    """
    if len(response) != 3 or not all(np.isfinite(value) and value != 0 for value in response):
        raise FitError(f"the linear transfer at the three harmonics is not usable: {response}")
    span = time[-1] - time[0]
    if span < periods / freq * (1 - 1e-6):
        raise FitError(f"the tone record holds {span * freq:.2f} periods, fewer than {periods}")
    keep = time >= time[-1] - periods / freq
    time, drive, out = time[keep], drive[keep], out[keep]

    first = harmonics(time, drive, freq, 1)[0]
    amplitude = abs(first)
    if not amplitude > 1e-6:
        raise FitError(f"no tone at the gate ({amplitude:g} V)")
    tones = harmonics(time, out, freq, 3)

    phase = first / amplitude
    fundamental = tones[0] / phase / response[0]
    second = tones[1] / phase**2 / response[1]
    third = tones[2] / phase**3 / response[2]
    linear = fundamental - 3 * third
    if not abs(linear) > 0:
        raise FitError("no fundamental at the output")
    second_ratio = 2 * second / (amplitude * linear)
    third_ratio = 4 * third / (amplitude**2 * linear)
    return {
        "a2": float(np.real(second_ratio)),
        "tau2": float(np.imag(second_ratio)) / (4 * np.pi * freq),
        "a3": float(np.real(third_ratio)),
        "a3_phase_deg": math.degrees(np.angle(third_ratio)),
        "gate_peak_mv": 1e3 * amplitude,
    }


def tone_response(record, freq=TONE):
    """Linear transfer from u to out at freq, 2 freq and 3 freq, from the deck's ac run."""
    wanted = freq * np.arange(1, 4)
    if record.time.shape != wanted.shape or not np.allclose(record.time, wanted, rtol=1e-6):
        raise FitError(f"the harmonic transfer is at {record.time} Hz, not at {wanted} Hz")
    return list(complex_column(record, "response"))


# whole fit

def fit(folder):
    folder = Path(folder)
    core_log = (folder / "core.log").read_text() if (folder / "core.log").exists() else ""
    levels = figures(core_log, ["core_vdd", "core_outp_level", "core_outn_level", "core_supply_current"])

    side = attenuator(read(folder / "attenuator_0"), read(folder / "attenuator_1"))
    core = read(folder / "core_ac")
    zout = read(folder / "core_zout")
    if core.values.shape[0] != zout.values.shape[0] or not np.allclose(core.time, zout.time):
        raise FitError("core_ac and core_zout are not on the same frequency grid")
    gain = complex_column(core, "gain")
    impedance = complex_column(zout, "zout")

    inputs = core_input(core)
    loads = output(core.time, impedance)
    poles = transfer(core.time, gain, impedance)

    noise_gain = read(folder / "terminated_gain")
    noise_record = read(folder / "terminated_noise")
    density = noise_record.column("output_noise") / along(noise_gain.time, noise_gain.column("gain_u"), noise_record.time)
    input_noise = noise(noise_record.time, density)

    tone = read(folder / "terminated_tone")
    response = tone_response(read(folder / "terminated_response"))
    terms = distortion(tone.time, tone.column("u"), tone.column("out"), TONE, response)

    output_level = (levels["core_outp_level"] + levels["core_outn_level"]) / 2
    idc = (levels["core_vdd"] - output_level) / loads["rout"]
    parameters = {
        "ca": side["ca"],
        "cpad": side["cpad"],
        "cgate": side["cgate_side"] + inputs["cg_core"],
        "cx": inputs["cx"],
        "cshunt": side["cshunt"],
        "rshunt": side["rshunt"],
        "gm": poles["gm"],
        "rout": loads["rout"],
        "cout": loads["cout"],
        "idc": idc,
        "iq": levels["core_supply_current"] - 2 * idc,
        "f1": poles["f1"],
        "f2": poles["f2"],
        "a2": terms["a2"],
        "tau2": terms["tau2"],
        "a3": terms["a3"],
        "en": input_noise["en"],
        "fc": input_noise["fc"],
        "tn": input_noise["tn"],
    }
    core_db = 20 * math.log10(poles["gm"] * loads["rout"])
    report = {
        "fit_core_gain_db": core_db,
        "fit_pole_mhz": poles["f1"] / 1e6,
        "fit_pole2_mhz": poles["f2"] / 1e6,
        "fit_noise_nv": input_noise["en"] * 1e9,
        "fit_flicker_khz": input_noise["fc"] / 1e3,
        "fit_noise_tn_ns": input_noise["tn"] * 1e9,
        "fit_a2": terms["a2"],
        "fit_tau2_ns": terms["tau2"] * 1e9,
        "fit_a3": terms["a3"],
        "fit_a3_phase_deg": terms["a3_phase_deg"],
        "fit_tone_gate_mv": terms["gate_peak_mv"],
        "fit_ca_ff": side["ca"] * 1e15,
        "fit_cgate_ff": parameters["cgate"] * 1e15,
        "fit_cx_ff": inputs["cx"] * 1e15,
        "fit_cshunt_pf": side["cshunt"] * 1e12,
        "fit_rshunt_ohm": side["rshunt"],
        "fit_rout_kohm": loads["rout"] / 1e3,
        "fit_cout_ff": loads["cout"] * 1e15,
    }
    return parameters, report


def model_card(parameters, name="lna_fit"):
    values = " ".join(f"{key}={value:.6e}" for key, value in parameters.items())
    return f".model {name} lna ({values})\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fit.py")
    parser.add_argument("folder", help="run folder with the block simulations")
    parser.add_argument("--card", help="write the .model card here")
    args = parser.parse_args(argv)

    try:
        parameters, report = fit(args.folder)
    except (DataError, FitError, OSError) as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1

    if args.card:
        Path(args.card).write_text(model_card(parameters))
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
