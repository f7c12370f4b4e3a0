import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit  # noqa: E402
from wrdata import DataError, read  # noqa: E402

TRUE = {
    "ca": 797e-15,
    "cpad": 5e-15,
    "cgate_side": 13.6e-15,
    "cshunt": 10.1e-12,
    "rshunt": 400.0,
    "cg_core": 17e-15,
    "cx": 35e-15,
    "gm": 150e-6,
    "rout": 112e3,
    "cout": 14e-15,
    "f1": 22e6,
    "f2": 240e6,
    "en": 19e-9,
    "fc": 420e3,
    "tn": 3e-9,
    "a2": -0.04,
    "tau2": -4e-9,
    "a3": -60.0,
    "vdd": 1.2,
    "output_level": 0.89,
    "supply_current": 37.5e-6,
}


def sweep(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def poles(freq, f1, f2):
    s = 2j * np.pi * freq
    return 1 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def write_complex(path, freq, columns):
    names = ["frequency"]
    values = [freq]
    for name, data in columns.items():
        names += [f"{name}_re", f"{name}_im"]
        values += [np.real(data), np.imag(data)]
    np.savetxt(path, np.column_stack(values), fmt="%.12e", header=" ".join(names), comments="")


def write_real(path, scale, columns, scale_name="frequency"):
    names = [scale_name] + list(columns)
    np.savetxt(path, np.column_stack([scale] + list(columns.values())), fmt="%.12e", header=" ".join(names),
               comments="")


def load(freq, rout=112e3, cload=39e-15):
    return 1 / (1 + 2j * np.pi * freq * rout * cload)


def tone_record(time, amplitude, a3, response, a2=0.0, tau2=0.0, phase=0.4, freq=7e6):
    """u = A cos(wt + phase), out = H(s)(u + a2 u^2 + tau2 d(u^2)/dt + a3 u^3), harmonic by harmonic."""
    drive = amplitude * np.cos(2 * np.pi * freq * time + phase)
    sizes = {
        1: amplitude + 0.75 * a3 * amplitude**3,
        2: (a2 + 4j * np.pi * freq * tau2) * amplitude**2 / 2,
        3: 0.25 * a3 * amplitude**3,
    }
    out = np.zeros_like(time)
    for order, size in sizes.items():
        value = response(np.array([order * freq]))[0] * size
        out += abs(value) * np.cos(order * (2 * np.pi * freq * time + phase) + np.angle(value))
    return drive, out


def pole_pair(f1=22e6, f2=240e6):
    return lambda freq: poles(freq, f1, f2)


def loaded(f1=22e6, f2=240e6, gain=17.0):
    return lambda freq: gain * poles(freq, f1, f2) * load(freq)


def at_harmonics(response, freq=7e6):
    return list(response(freq * np.arange(1, 4)))


def synthetic_folder(folder, true=TRUE):
    folder.mkdir(parents=True, exist_ok=True)
    output_level = true["output_level"]
    (folder / "core.log").write_text(
        "Circuit: model fit\n"
        f"core_ga_level = 0.3756\ncore_gb_level = 0.3756\ncore_vdd = {true['vdd']}\n"
        f"core_outp_level = {output_level}\ncore_outn_level = {output_level}\n"
        f"core_supply_current = {true['supply_current']}\n")

    # attenuator two-port, both settings
    freq = sweep(1e6, 20e6, 20)
    s = 2j * np.pi * freq
    branch = 1 / (true["rshunt"] + 1 / (s * true["cshunt"]))
    for setting in (0, 1):
        write_complex(folder / f"attenuator_{setting}", freq, {
            "pad": s * (true["ca"] + true["cpad"]),
            "through": s * true["ca"],
            "gate": s * (true["ca"] + true["cgate_side"]) + setting * branch,
        })

    # core transfer, gate admittances and output impedance
    freq = sweep(100e3, 300e6, 20)
    s = 2j * np.pi * freq
    impedance = true["rout"] / (1 + s * true["rout"] * true["cout"])
    gain = true["gm"] * impedance * poles(freq, true["f1"], true["f2"])
    write_complex(folder / "core_ac", freq, {
        "gain": gain,
        "gate": s * (true["cg_core"] + true["cx"]),
        "cross": -s * true["cx"],
    })
    write_complex(folder / "core_zout", freq, {"zout": impedance})

    # noise on its own grid, gain on the ac grid
    gain_freq = sweep(1e3, 20e6, 10)
    gain_u = np.full_like(gain_freq, 17.0)
    write_real(folder / "terminated_gain", gain_freq, {"gain_u": gain_u})
    noise_freq = gain_freq * np.linspace(1, 0.9976, len(gain_freq))
    density = true["en"] * np.sqrt(1 + true["fc"] / noise_freq + (2 * np.pi * noise_freq * true["tn"]) ** 2)
    write_real(folder / "terminated_noise", noise_freq, {"output_noise": 17.0 * density})

    # tone through the poles and the output load, and the deck's transfer at its harmonics
    response = loaded(true["f1"], true["f2"])
    time = np.arange(8 * 64) / (7e6 * 64)
    drive, out = tone_record(time, 0.0177, true["a3"], response, true["a2"], true["tau2"])
    write_real(folder / "terminated_tone", time, {"u": drive, "out": out}, scale_name="time")
    harmonic_freq = 7e6 * np.arange(1, 4)
    write_complex(folder / "terminated_response", harmonic_freq, {"response": response(harmonic_freq)})
    return folder


# whole fit on a synthetic folder

def test_fit_recovers_every_parameter(tmp_path):
    parameters, report = fit.fit(synthetic_folder(tmp_path / "run"))

    idc = (TRUE["vdd"] - TRUE["output_level"]) / TRUE["rout"]
    expected = {
        "ca": TRUE["ca"], "cpad": TRUE["cpad"], "cgate": TRUE["cgate_side"] + TRUE["cg_core"],
        "cx": TRUE["cx"], "cshunt": TRUE["cshunt"], "rshunt": TRUE["rshunt"], "gm": TRUE["gm"], "rout": TRUE["rout"],
        "cout": TRUE["cout"], "idc": idc, "iq": TRUE["supply_current"] - 2 * idc, "f1": TRUE["f1"],
        "f2": TRUE["f2"], "a2": TRUE["a2"], "tau2": TRUE["tau2"], "a3": TRUE["a3"], "en": TRUE["en"],
        "fc": TRUE["fc"], "tn": TRUE["tn"],
    }
    assert set(parameters) == set(expected)
    for name, value in expected.items():
        assert parameters[name] == pytest.approx(value, rel=2e-3), name
    assert report["fit_core_gain_db"] == pytest.approx(20 * math.log10(TRUE["gm"] * TRUE["rout"]), abs=0.01)


def test_model_card_names_every_parameter(tmp_path):
    parameters, _ = fit.fit(synthetic_folder(tmp_path / "run"))
    card = fit.model_card(parameters)

    assert card.startswith(".model lna_fit lna (")
    for name in parameters:
        assert f" {name}=" in card or f"({name}=" in card


# transfer and poles

@pytest.mark.parametrize("f1, f2", [(22e6, 240e6), (240e6, 22e6), (15e6, 60e6)])
def test_transfer_poles_in_either_order(f1, f2):
    freq = sweep(100e3, 300e6, 20)
    s = 2j * np.pi * freq
    impedance = 112e3 / (1 + s * 112e3 * 14e-15)
    found = fit.transfer(freq, 150e-6 * impedance * poles(freq, f1, f2), impedance)

    assert found["gm"] == pytest.approx(150e-6, rel=1e-3)
    assert found["f1"] == pytest.approx(min(f1, f2), rel=1e-3)
    assert found["f2"] == pytest.approx(max(f1, f2), rel=1e-3)


def test_transfer_refuses_an_inverted_gain():
    freq = sweep(100e3, 300e6, 20)
    impedance = np.full(freq.shape, 112e3, dtype=complex)

    with pytest.raises(fit.FitError, match="sign"):
        fit.transfer(freq, -150e-6 * impedance * poles(freq, 22e6, 240e6), impedance)


def test_transfer_refuses_a_right_half_plane_pole():
    freq = sweep(100e3, 300e6, 20)
    s = 2j * np.pi * freq
    impedance = np.full(freq.shape, 112e3, dtype=complex)
    growing = 1 / ((1 - s / (2 * np.pi * 22e6)) * (1 + s / (2 * np.pi * 240e6)))

    with pytest.raises(fit.FitError, match="poles"):
        fit.transfer(freq, 150e-6 * impedance * growing, impedance)


def test_output_impedance():
    freq = sweep(100e3, 300e6, 20)
    found = fit.output(freq, 112e3 / (1 + 2j * np.pi * freq * 112e3 * 14e-15))

    assert found["rout"] == pytest.approx(112e3, rel=1e-6)
    assert found["cout"] == pytest.approx(14e-15, rel=1e-6)


# capacitances

def test_core_input_parts_the_coupling():
    freq = sweep(1e6, 20e6, 20)
    s = 2j * np.pi * freq
    record = type("Record", (), {})()
    record.time = freq
    columns = {"gate_re": np.zeros_like(freq), "gate_im": np.imag(s * 52e-15),
               "cross_re": np.zeros_like(freq), "cross_im": np.imag(-s * 35e-15)}
    record.column = columns.__getitem__

    found = fit.core_input(record)
    assert found["cx"] == pytest.approx(35e-15, rel=1e-9)
    assert found["cg_core"] == pytest.approx(17e-15, rel=1e-9)


def test_core_input_refuses_a_coupling_larger_than_the_gate():
    freq = sweep(1e6, 20e6, 20)
    record = type("Record", (), {})()
    record.time = freq
    columns = {"gate_re": 0 * freq, "gate_im": 2 * np.pi * freq * 30e-15,
               "cross_re": 0 * freq, "cross_im": -2 * np.pi * freq * 35e-15}
    record.column = columns.__getitem__

    with pytest.raises(fit.FitError, match="coupling"):
        fit.core_input(record)


@pytest.mark.parametrize("resistance", [0.0, 100.0, 400.0, 1500.0])
def test_shunt_branch(resistance):
    freq = sweep(1e6, 20e6, 20)
    found = fit.series(freq, 1 / (resistance + 1 / (2j * np.pi * freq * 11e-12)))

    assert found["cshunt"] == pytest.approx(11e-12, rel=1e-9)
    assert found["rshunt"] == pytest.approx(resistance, abs=1e-6)


def test_shunt_branch_refuses_an_inductive_one():
    freq = sweep(1e6, 20e6, 20)

    with pytest.raises(fit.FitError, match="capacitive"):
        fit.series(freq, 1 / (100 + 2j * np.pi * freq * 1e-6))


# noise

@pytest.mark.parametrize("corner", [0.0, 50e3, 420e3, 3e6])
@pytest.mark.parametrize("rise", [0.0, 3e-9, 8e-9])
def test_noise_white_corner_and_rise(corner, rise):
    freq = sweep(1e3, 20e6, 10)
    found = fit.noise(freq, 19e-9 * np.sqrt(1 + corner / freq + (2 * np.pi * freq * rise) ** 2))

    assert found["en"] == pytest.approx(19e-9, rel=1e-6)
    assert found["fc"] == pytest.approx(corner, rel=1e-6, abs=1.0)
    assert found["tn"] == pytest.approx(rise, rel=1e-4, abs=1e-12)


def test_noise_at_the_tone_holds_with_a_steeper_flicker():
    freq = sweep(1e3, 20e6, 10)
    density = 19e-9 * np.sqrt(1 + (100e3 / freq) ** 1.5 + 200e3 / freq + (2 * np.pi * freq * 3e-9) ** 2)
    found = fit.noise(freq, density)

    model = found["en"] * math.sqrt(1 + found["fc"] / 7e6 + (2 * np.pi * 7e6 * found["tn"]) ** 2)
    assert model == pytest.approx(float(np.interp(7e6, freq, density)), rel=0.01)


# second and third order

@pytest.mark.parametrize("a3", [-60.0, 60.0, -5.0])
@pytest.mark.parametrize("a2, tau2", [(0.0, 0.0), (0.3, 0.0), (-0.04, -4e-9), (0.05, 4e-9)])
@pytest.mark.parametrize("phase", [0.0, 1.9])
def test_distortion_known_answer(a3, a2, tau2, phase):
    time = np.arange(8 * 64) / (7e6 * 64)
    response = loaded()
    drive, out = tone_record(time, 0.0177, a3, response, a2, tau2, phase=phase)
    found = fit.distortion(time, drive, out, 7e6, at_harmonics(response))

    assert found["a3"] == pytest.approx(a3, rel=1e-4)
    assert found["a2"] == pytest.approx(a2, abs=1e-4)
    assert found["tau2"] == pytest.approx(tau2, abs=1e-12)
    assert found["gate_peak_mv"] == pytest.approx(17.7, rel=1e-6)


def test_distortion_takes_the_load_pole_out():
    time = np.arange(8 * 64) / (7e6 * 64)
    full = lambda freq: poles(freq, 22.2e6, 238e6) * load(freq)  # noqa: E731
    drive, out = tone_record(time, 0.0177, -59.0, full)

    assert fit.distortion(time, drive, out, 7e6, at_harmonics(full))["a3"] == pytest.approx(-59.0, rel=1e-4)
    without_load = fit.distortion(time, drive, out, 7e6, at_harmonics(pole_pair(22.2e6, 238e6)))
    assert without_load["a3"] > -53


def test_distortion_needs_the_poles_taken_out():
    time = np.arange(8 * 64) / (7e6 * 64)
    drive, out = tone_record(time, 0.0177, -60.0, pole_pair())
    found = fit.distortion(time, drive, out, 7e6, [1.0, 1.0, 1.0])

    assert abs(found["a3"] + 60) > 5


def test_distortion_refuses_a_short_record():
    time = np.arange(3 * 64) / (7e6 * 64)
    drive, out = tone_record(time, 0.0177, -60.0, pole_pair())

    with pytest.raises(fit.FitError, match="periods"):
        fit.distortion(time, drive, out, 7e6, at_harmonics(pole_pair()))


@pytest.mark.parametrize("response", [[1.0, 1.0], [1.0, 0.0, 1.0], [1.0, float("nan"), 1.0]])
def test_distortion_refuses_an_unusable_transfer(response):
    time = np.arange(8 * 64) / (7e6 * 64)
    drive, out = tone_record(time, 0.0177, -60.0, pole_pair())

    with pytest.raises(fit.FitError, match="transfer"):
        fit.distortion(time, drive, out, 7e6, response)


def test_tone_response_needs_the_three_harmonics(tmp_path):
    freq = np.array([7e6, 14e6, 20e6])
    write_complex(tmp_path / "response", freq, {"response": np.ones(3, dtype=complex)})

    with pytest.raises(fit.FitError, match="harmonic"):
        fit.tone_response(read(tmp_path / "response"))


# model and path tones in the bench

def bench_tone(path, a3, a2=0.0, tau2=0.0, phase=0.4, periods=15):
    time = np.arange(periods * 64) / (7e6 * 64)
    response = loaded()
    pad, out = tone_record(time, 0.02, a3, response, a2, tau2, phase=phase)
    write_real(path, time, {"out": out, "pad": pad}, scale_name="time")
    return path


@pytest.mark.parametrize("a2, tau2", [(0.3, 0.0), (0.0, -4e-9)])
def test_bench_tone_known_answer(tmp_path, a2, tau2):
    found = bench.tone(tmp_path, bench_tone(tmp_path / "tone", -60.0, a2, tau2).name)

    response = at_harmonics(loaded())
    fundamental = abs(response[0]) * (0.02 + 0.75 * -60.0 * 0.02**3)
    second = abs(response[1] * (a2 + 4j * np.pi * 7e6 * tau2)) * 0.02**2 / 2
    third = abs(response[2]) * 60.0 * 0.02**3 / 4
    assert found["hd2_dbc"] == pytest.approx(20 * math.log10(second / fundamental), abs=0.01)
    assert found["hd3_dbc"] == pytest.approx(20 * math.log10(third / fundamental), abs=0.01)
    assert found["thd_dbc"] == pytest.approx(10 * math.log10((second**2 + third**2) / fundamental**2), abs=0.01)


@pytest.mark.parametrize("phase", [0.0, 0.4, 2.5])
def test_bench_tone_phase_follows_the_sign_of_a3(tmp_path, phase):
    compressive = bench.tone(tmp_path, bench_tone(tmp_path / "compressive", -60.0, phase=phase).name)
    expansive = bench.tone(tmp_path, bench_tone(tmp_path / "expansive", 60.0, phase=phase).name)

    response = at_harmonics(loaded())
    expected = math.degrees(np.angle(-response[2] / response[0] ** 3))
    assert compressive["hd3_phase_deg"] == pytest.approx(expected, abs=0.1)
    assert bench.phase_difference(compressive["hd3_phase_deg"], expansive["hd3_phase_deg"]) == pytest.approx(180, abs=0.1)
    # THD sees the sign only through the fundamental's compression
    compression = 0.75 * 60.0 * 0.02**2
    assert expansive["thd_dbc"] - compressive["thd_dbc"] == pytest.approx(
        -20 * math.log10((1 + compression) / (1 - compression)), abs=0.01)


def test_bench_tone_refuses_a_short_record(tmp_path):
    record = bench_tone(tmp_path / "tone", -60.0, periods=8)

    with pytest.raises(DataError, match="periods"):
        bench.tone(tmp_path, record.name)


@pytest.mark.parametrize("model, path, expected", [
    (-160.0, -170.0, 10.0),
    (-170.0, -160.0, 10.0),
    (170.0, -170.0, 20.0),
    (-170.0, 170.0, 20.0),
    (10.0, -170.0, 180.0),
    (0.0, 0.0, 0.0),
])
def test_phase_difference_in_either_order(model, path, expected):
    assert bench.phase_difference(model, path) == pytest.approx(expected)


@pytest.mark.parametrize("model, path, expected", [(4.44, 4.40, 0.04), (4.40, 4.44, 0.04), (-46.9, -46.6, 0.3)])
def test_difference_in_either_order(model, path, expected):
    assert bench.difference(model, path) == pytest.approx(expected)


@pytest.mark.parametrize("model, path", [(float("nan"), 1.0), (1.0, float("inf"))])
def test_difference_refuses_a_missing_figure(model, path):
    with pytest.raises(bench.BenchError):
        bench.difference(model, path)
    with pytest.raises(bench.BenchError):
        bench.phase_difference(model, path)


# worst of the two settings

@pytest.mark.parametrize("high, low, expected", [
    (0.10, -0.30, 0.30),
    (-0.30, 0.10, 0.30),
    (0.42, 0.07, 0.42),
    (0.07, 0.42, 0.42),
    (-0.05, -0.60, 0.60),
    (-0.60, -0.05, 0.60),
])
def test_worst_setting(high, low, expected):
    assert bench.worst(high, low) == pytest.approx(expected)


@pytest.mark.parametrize("errors", [(float("nan"), 0.1), (0.1, float("inf")), ()])
def test_worst_refuses_a_missing_error(errors):
    with pytest.raises(bench.BenchError):
        bench.worst(*errors)


# missing and garbled inputs

@pytest.mark.parametrize("name", ["core.log", "attenuator_1", "core_zout", "terminated_noise", "terminated_tone",
                                  "terminated_response"])
def test_missing_file_fails(tmp_path, name):
    folder = synthetic_folder(tmp_path / "run")
    (folder / name).unlink()

    with pytest.raises((DataError, fit.FitError, OSError)):
        fit.fit(folder)


@pytest.mark.parametrize("name, case", [
    ("attenuator_0", "model_attenuator_text.txt"),
    ("core_ac", "model_core_ac_no_cross.txt"),
    ("core.log", "model_core_log_no_supply.log"),
    ("core.log", "model_core_log_nan.log"),
    ("terminated_response", "model_response_two_rows.txt"),
    ("terminated_tone", "model_tone_no_out.txt"),
])
def test_garbled_file_fails(tmp_path, name, case):
    folder = synthetic_folder(tmp_path / "run")
    shutil.copy(CASES / case, folder / name)

    with pytest.raises((DataError, fit.FitError)):
        fit.fit(folder)


def test_fit_script_exits_non_zero_on_an_empty_folder(tmp_path, capsys):
    assert fit.main([str(tmp_path)]) != 0
    assert "fit.py:" in capsys.readouterr().err


def test_bench_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)

    assert bench.main() != 0


def test_bench_refuses_a_header_that_is_not_there(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))

    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.environment()


def test_broken_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    shutil.copy(CASES / "model_broken.sp", deck)

    with pytest.raises(bench.BenchError):
        bench.ngspice(deck)


def test_error_lines_are_found():
    text = "Circuit: x\nError: no such vector gain\n  error: bad syntax\nNote: fine\n"

    assert len(bench.failed_lines(text)) == 2
    assert bench.failed_lines("Circuit: x\nNo. of Data Rows : 70\n") == []


def test_placeholder_left_in_a_deck(tmp_path):
    with pytest.raises(bench.BenchError, match="@NETLIST@"):
        bench.write_deck("core", tmp_path, {"HEADER": "header.spice"})


def test_placeholder_with_an_underscore_left_in_a_deck(tmp_path):
    with pytest.raises(bench.BenchError, match="@NOISE_RUN@"):
        bench.write_deck("path", tmp_path, {"HEADER": "header.spice", "NETLIST": "cells.spice", "ROOT": ROOT,
                                            "GAIN_LO": 0})


def test_bench_include_writes_out_the_root(tmp_path):
    text = bench.bench_include("noise_run.inc", tmp_path).read_text()

    assert "$ROOT" not in text
    assert f"{ROOT}/bench/element_290k.inc" in text
