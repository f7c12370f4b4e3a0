"""Command bench of the model: block runs, fit, compile, and the check against the whole path."""

import cmath
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import fit as fitting
import thd
from wrdata import DataError, read

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
SOURCE = ROOT / "model" / "lna.va"

# peak of the THD row's tone at the pad, and the periods that its post-processing reads
PAD_PEAK = 0.02
TONE_PERIODS = 10
TONE_HARMONICS = 5

PLACEHOLDER = re.compile(r"@[A-Z_]+@")


class BenchError(Exception):
    pass


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        values[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[name].is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    values["SIGNOFF_DIR"].mkdir(parents=True, exist_ok=True)
    return values


def write_deck(name, folder, substitutions):
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = PLACEHOLDER.search(text)
    if leftover:
        raise BenchError(f"{name}.sp keeps the placeholder {leftover.group(0)}")
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def failed_lines(text):
    return [line for line in text.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))]


def ngspice(deck):
    log = deck.with_suffix(".log")
    # signoff's own time-out bounds the whole bench
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    errors = failed_lines(text)
    if errors:
        raise BenchError(f"{deck.name}: {errors[0].strip()}")
    return text


def simulate(name, folder, substitutions):
    return ngspice(write_deck(name, folder, substitutions))


def bench_include(name, folder):
    """A copy of a bench include with $ROOT written out, as signoff does for its own decks."""
    text = (ROOT / "bench" / name).read_text().replace("$ROOT", str(ROOT))
    path = folder / name
    path.write_text(text)
    return path


def tone(folder, name):
    """THD as the thd bench's post-processing reads it, and the third harmonic's phase.

    The phase is taken against the cube of the fundamental, so that it does not depend on
    where the record starts. A compressive third-order term sits near 180 degrees.
    """
    record = read(folder / name)
    figures = thd.measure(record, "out", fitting.TONE, TONE_PERIODS, TONE_HARMONICS)
    length = thd.window_length(record.time, fitting.TONE, TONE_PERIODS, TONE_HARMONICS)
    first, _, third = fitting.harmonics(record.time[-length:], record.column("out")[-length:], fitting.TONE, 3)
    figures["hd3_phase_deg"] = math.degrees(cmath.phase(third / first**3))
    return figures


def both_numbers(model, path):
    if not (math.isfinite(model) and math.isfinite(path)):
        raise BenchError(f"model {model} and path {path} are not both numbers")


def difference(model, path):
    both_numbers(model, path)
    return abs(model - path)


def phase_difference(model, path):
    """Angle between two phases in degrees, 0 to 180."""
    both_numbers(model, path)
    return abs((model - path + 180) % 360 - 180)


def compile_model(folder):
    target = folder / "lna.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {SOURCE.name}, see {folder / 'openvaf.log'}")
    return target


def worst(*errors):
    if not errors or not all(math.isfinite(error) for error in errors):
        raise BenchError(f"gain errors {errors} are not all numbers")
    return max(abs(error) for error in errors)


def parameter_lines(values):
    return "".join(f".param {name}={value:.9g}\n" for name, value in values.items())


def run():
    paths = environment()
    folder = paths["SIGNOFF_DIR"]
    common = {"HEADER": paths["SIGNOFF_HEADER"], "NETLIST": paths["SIGNOFF_NETLIST"], "ROOT": ROOT}
    levels = folder / "levels.inc"
    seconds = {}

    # core alone
    start = time.monotonic()
    core = fitting.figures(simulate("core", folder, common), ["core_ga_level", "core_gb_level"])
    levels.write_text(parameter_lines({"gate_level": core["core_ga_level"], "ga_level": core["core_ga_level"],
                                       "gb_level": core["core_gb_level"]}))

    # attenuator alone, then the core on its capacitance
    simulate("attenuator", folder, {**common, "LEVELS": levels.name})
    side = fitting.attenuator(read(folder / "attenuator_0"), read(folder / "attenuator_1"))
    with levels.open("a") as handle:
        handle.write(parameter_lines({"ca": side["ca"], "cgate_side": side["cgate_side"], "pad_peak": PAD_PEAK}))
    simulate("terminated", folder, {**common, "LEVELS": levels.name})
    seconds["blocks"] = time.monotonic() - start

    # fit and compile
    parameters, report = fitting.fit(folder)
    card = folder / "lna_fit.model"
    card.write_text(fitting.model_card(parameters))
    osdi = compile_model(folder)

    # model in the fixture
    start = time.monotonic()
    model = fitting.figures(simulate("check", folder, {**common, "PARAMETERS": card.name, "OSDI": osdi}),
                            ["model_gain_hi_db", "model_gain_lo_db", "model_cin_ff", "model_nf_db"])
    model_tone = tone(folder, "model_tone")
    seconds["model"] = time.monotonic() - start

    # whole path on transistors
    start = time.monotonic()
    noise_run = bench_include("noise_run.inc", folder)
    path = fitting.figures(simulate("path", folder, {**common, "NOISE_RUN": noise_run.name, "GAIN_LO": 0}),
                           ["path_gain_db", "path_gain_lo_db", "path_cin_ff", "path_nf_db"])
    path_tone = tone(folder, "path_tone")
    seconds["path"] = time.monotonic() - start

    error_hi = model["model_gain_hi_db"] - path["path_gain_db"]
    error_lo = model["model_gain_lo_db"] - path["path_gain_lo_db"]
    figures = {
        "gain_error_db": worst(error_hi, error_lo),
        "gain_error_hi_db": error_hi,
        "gain_error_lo_db": error_lo,
        "model_gain_db": model["model_gain_hi_db"],
        "model_gain_lo_db": model["model_gain_lo_db"],
        "path_gain_db": path["path_gain_db"],
        "path_gain_lo_db": path["path_gain_lo_db"],
        "nf_error_db": difference(model["model_nf_db"], path["path_nf_db"]),
        "model_nf_db": model["model_nf_db"],
        "path_nf_db": path["path_nf_db"],
        "cin_error_ff": difference(model["model_cin_ff"], path["path_cin_ff"]),
        "model_cin_ff": model["model_cin_ff"],
        "path_cin_ff": path["path_cin_ff"],
        "thd_error_db": difference(model_tone["thd_dbc"], path_tone["thd_dbc"]),
        "model_thd_dbc": model_tone["thd_dbc"],
        "path_thd_dbc": path_tone["thd_dbc"],
        "model_hd2_dbc": model_tone["hd2_dbc"],
        "path_hd2_dbc": path_tone["hd2_dbc"],
        "model_hd3_dbc": model_tone["hd3_dbc"],
        "path_hd3_dbc": path_tone["hd3_dbc"],
        "hd3_phase_error_deg": phase_difference(model_tone["hd3_phase_deg"], path_tone["hd3_phase_deg"]),
        "model_hd3_phase_deg": model_tone["hd3_phase_deg"],
        "path_hd3_phase_deg": path_tone["hd3_phase_deg"],
        **report,
    }
    print(", ".join(f"{name} {value:.1f} s" for name, value in seconds.items()), file=sys.stderr)
    return figures


def main():
    try:
        figures = run()
    except (BenchError, DataError, fitting.FitError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
