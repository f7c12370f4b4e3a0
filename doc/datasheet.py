"""Fills the marked parts of doc/datasheet.md and of the README's results from the runs of signoff/lna.toml."""

import argparse
import csv
import math
import os
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "post"))

from wrdata import DataError, read as read_record  # noqa: E402

SCRIPT = "doc/datasheet.py"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LABEL_FILE = "made_by.txt"


class SheetError(Exception):
    pass


# Configuration

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    unit: str
    about: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    corners: tuple
    samples: int
    at: dict


def read_config(path):
    path = Path(path)
    specs, corners = [], []
    for part in config_files(path):
        try:
            data = tomllib.loads(part.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SheetError(f"{part}: cannot read ({error})") from None
        specs += data.get("spec", [])
        corners += data.get("corner", [])
    if not corners:
        raise SheetError(f"{path}: no corners")

    corner_table = {
        item["name"]: Corner(item["name"], item["process"], float(item["vdd"]), float(item["temp"]),
                             item.get("res", "typ"))
        for item in corners
    }
    rows = {}
    for item in specs:
        at = {key: list(value) if isinstance(value, list) else [value] for key, value in item.get("at", {}).items()}
        rows[item["name"]] = Row(
            name=item["name"],
            bench=item.get("figure", "").split(".")[0],
            unit=item.get("unit", ""),
            about=item.get("about", item["name"]),
            minimum=item.get("min"),
            maximum=item.get("max"),
            stretch=bool(item.get("stretch", False)),
            corners=tuple(item.get("corners", corner_table)),
            samples=int(item.get("samples", 0)),
            at=at,
        )
    return corner_table, rows


def config_files(path):
    files = [path]
    try:
        include = tomllib.loads(path.read_text()).get("include")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"{path}: cannot read ({error})") from None
    for name in [include] if isinstance(include, str) else include or []:
        files.append(ROOT / name)
    return files


def row_named(rows, name):
    if name not in rows:
        raise SheetError(f"the configuration has no row {name}")
    return rows[name]


# Runs and their labels

@dataclass
class Run:
    """A run's spec folder, and the label that the run wrote beside it when it was made."""
    folder: Path
    label: str
    cache: dict = field(default_factory=dict, repr=False)

    @property
    def values(self):
        if "values" not in self.cache:
            self.cache["values"] = read_values(self.folder / "values.csv")
        return self.cache["values"]

    @property
    def source(self):
        return str(self.folder / "values.csv")


def open_run(path, what):
    """The run at path, given as its own folder or as its spec folder, with the label from its made_by.txt."""
    path = Path(path)
    if (path / "spec").is_dir():
        folder, label_file = path / "spec", path / LABEL_FILE
    else:
        folder, label_file = path, path.parent / LABEL_FILE
    if not folder.is_dir():
        raise SheetError(f"{what}: no run at {path}")
    try:
        lines = [line.strip() for line in label_file.read_text().splitlines() if line.strip()]
    except OSError:
        raise SheetError(f"{what}: {label_file} is missing; the run writes it when it is made") from None
    if len(lines) != 1:
        raise SheetError(f"{what}: {label_file} must hold one line that names the run")
    return Run(folder, lines[0])


# Values of a run

@dataclass(frozen=True)
class Entry:
    where: str
    corner: str
    value: float
    unit: str


def read_values(path):
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            records = list(reader)
    except OSError as error:
        raise SheetError(f"{path}: cannot read ({error.strerror})") from None
    except csv.Error as error:
        raise SheetError(f"{path}: not CSV ({error})") from None

    if header != VALUES_HEADER:
        raise SheetError(f"{path}: header is {header}, not {VALUES_HEADER}")
    if not records:
        raise SheetError(f"{path}: no values")

    values = {}
    for number, record in enumerate(records, 2):
        if len(record) != len(VALUES_HEADER):
            raise SheetError(f"{path}: line {number} has {len(record)} fields")
        row, where, text, unit, _ = record
        if not row or not where:
            raise SheetError(f"{path}: line {number} names no row or corner")
        try:
            value = float(text)
        except ValueError:
            raise SheetError(f"{path}: line {number} value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise SheetError(f"{path}: line {number} value is {text}")
        values.setdefault(row, []).append(Entry(where, where.split()[0], value, unit))
    return values


def row_entries(values, row, source):
    """Entries of one row at the row's own corners, checked for completeness."""
    if row.name not in values:
        raise SheetError(f"{source}: no values for the row {row.name}")
    entries = [entry for entry in values[row.name] if entry.corner in row.corners]

    for entry in entries:
        if entry.unit != row.unit:
            raise SheetError(f"{source}: {row.name} at {entry.where} is in '{entry.unit}', not '{row.unit}'")
    for corner in row.corners:
        here = [entry for entry in entries if entry.corner == corner]
        if not here:
            raise SheetError(f"{source}: no value for {row.name} at {corner}")
        if row.samples and len(here) != row.samples:
            raise SheetError(f"{source}: {row.name} has {len(here)} samples at {corner}, not {row.samples}")
        for key, settings in row.at.items():
            for setting in settings:
                tag = f"{key}={setting}"
                if not any(tag in entry.where.split()[1:] for entry in here):
                    raise SheetError(f"{source}: no value for {row.name} at {corner} {tag}")
    return entries


def run_entries(run, row):
    return row_entries(run.values, row, run.source)


def lower_is_worse(row):
    if (row.minimum is None) == (row.maximum is None):
        raise SheetError(f"{row.name}: a row needs exactly one of min and max")
    return row.minimum is not None


@dataclass(frozen=True)
class Summary:
    least: float
    typical: float | None
    greatest: float
    worst: Entry


def summarize(row, entries):
    """Least and greatest over every entry, the tt figure, and the worst entry.

    At tt a sampled row gives the median of its samples and a row with settings its worst setting.
    """
    if not entries:
        raise SheetError(f"{row.name}: nothing to summarize")
    values = [entry.value for entry in entries]
    pick = min if lower_is_worse(row) else max
    worst = pick(entries, key=lambda entry: entry.value)

    typical_values = [entry.value for entry in entries if entry.corner == "tt"]
    if not typical_values:
        typical = None
    elif row.samples:
        typical = statistics.median(typical_values)
    else:
        typical = pick(typical_values)
    return Summary(min(values), typical, max(values), worst)


def worst_corner(row, entries):
    return summarize(row, entries).worst.corner


# Printed figures

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A measure adds 'at=', 'from=' or 'to=' fields after its value.
MEASURE_TAIL = r"(?:\s+[a-z]+=\s*\S+)*"


def read_figure(path, name):
    """The value printed as 'name = number' in a run's log, by echo or by a measure.

    A name printed more than once must give the same value each time, to within the digits printed.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SheetError(f"{path}: cannot read ({error.strerror})") from None
    line_pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+){MEASURE_TAIL}\s*$")
    found = []
    for line in text.splitlines():
        match = line_pattern.match(line)
        if not match:
            continue
        if not re.fullmatch(NUMBER, match.group(1)):
            raise SheetError(f"{path}: {name} = {match.group(1)} is not a number")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise SheetError(f"{path}: {name} = {match.group(1)}")
        found.append(value)
    if not found:
        raise SheetError(f"{path}: {name} is not printed")
    if max(found) - min(found) > 1e-5 * max(abs(value) for value in found):
        raise SheetError(f"{path}: {name} is printed with different values")
    return found[0]


def run_log(folder, bench, where):
    """A run's log, in the folder that signoff names after its corner, sample and setting."""
    return Path(folder) / bench / re.sub(r"[ =]", "_", where) / "run.log"


def printed(folder, bench, where, name):
    return read_figure(run_log(folder, bench, where), name)


# Verdicts of the sign-off run

def read_verdicts(path, rows):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SheetError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise SheetError(f"{path}: not a table of rows")
    by_about = {row.about: row.name for row in rows.values()}
    verdicts = {}
    for line in lines[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) != 8:
            raise SheetError(f"{path}: cannot read the line '{line}'")
        if cells[0] not in by_about:
            raise SheetError(f"{path}: row '{cells[0]}' is not in the configuration")
        verdicts[by_about[cells[0]]] = cells[7]
    return verdicts


def status_text(verdict):
    """The Status column from signoff's verdict: met or missed, and whether the row is a stretch row."""
    words = verdict.split()
    if not words or words[0] not in ("met", "missed"):
        raise SheetError(f"unexpected verdict '{verdict}'")
    return words[0] + (", stretch" if "(stretch)" in verdict else "")


def verdict_of(verdicts, name, source):
    if name not in verdicts:
        raise SheetError(f"{source}: no verdict for {name} in table.md")
    return status_text(verdicts[name])


# Numbers

def number(value):
    if value is None:
        return "–"
    if value == 0:
        return "0"
    text = f"{value:#.4g}"
    if "e" in text:
        return f"{value:.3g}"
    return text.rstrip(".")


def short(value):
    """A figure for the text in plain notation: three significant figures below 1000, whole
    numbers from 1000 up (1201.8 reads 1202, not 1.2e+03)."""
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.3g}"


def limit_text(row):
    if row.minimum is not None:
        text = f"≥ {row.minimum:g}"
    else:
        text = f"≤ {row.maximum:g}"
    return text + (" (stretch)" if row.stretch else "")


# Results tables

FRONT_END = "extracted front end"
CHANNEL = "extracted front end, routed sequencer"
WIRING = "schematic with the drawn wiring"
MODEL = "model against the extracted core"
# Benches that probe devices inside the core or break its loop build the front end from its schematic
# blocks with the drawn front end's wiring capacitance, in the sign-off run as in the schematic run.
NETLISTS = {
    "ac": FRONT_END,
    "noise": FRONT_END,
    "thd": FRONT_END,
    "reset": FRONT_END,
    "drift": FRONT_END,
    "reset_noise": FRONT_END,
    "function": CHANNEL,
    "wake": CHANNEL,
    "sleep": CHANNEL,
    "headroom": WIRING,
    "loop": WIRING,
    "noise_parts": WIRING,
    "model": MODEL,
}


def netlist_of(bench):
    if bench not in NETLISTS:
        raise SheetError(f"no sign-off netlist is known for the bench {bench}")
    return NETLISTS[bench]


@dataclass(frozen=True)
class Line:
    """A line of the results table: a row of the configuration, or a figure that a bench prints beside a row."""
    label: str
    row: str = ""
    figure: str = ""
    like: str = ""


SMALL_SIGNAL = [
    Line("Gain, pad to output, 2 to 12 MHz, high setting", "gain"),
    Line("Gain step at 7 MHz with gain_lo", "gain_step"),
    Line("Capacitance added at the pad, 7 MHz", "input_capacitance"),
    Line("Noise figure at 7 MHz, 290 K source", "noise_figure"),
    Line("Noise figure at 7 MHz, tt", "noise_figure_stretch"),
]
LARGE_SIGNAL = [
    Line("THD, 20 mV peak at 7 MHz", "thd"),
    Line("Output offset after reset, 30 samples a corner", "offset"),
    Line("Output drift over 120 us, 10 samples a corner", "drift"),
    Line("Wake, en to reset release, both gain settings", "wake"),
    Line("Whole channel, 7 MHz gain after ready", "function"),
    Line("Active power with the clock pin, tt", "power"),
    Line("Sleep current at 70 C, clock running", "sleep_current_stretch"),
]
STABILITY = [
    Line("Phase margin, reset switches open", "stability_receive"),
    Line("Phase margin, reset switches closed, worse shunt state", "stability_reset"),
    Line("Phase margin, reset switches closed, shunt open", figure="loop.pm_reset_shunt_open_deg",
         like="stability_reset"),
    Line("I1 margin at the signal peak", "i1_headroom"),
    Line("M1 margin at the signal peak", "m1_headroom"),
    Line("It margin at the signal peak", "it_headroom"),
    Line("Shunt line movement with gain_lo pulsed, tt", "gain_lo_hold"),
]
MODEL_ROWS = [
    Line("Model against the transistors, 7 MHz gain, worse setting", "model_gain"),
    Line("Model against the transistors, noise figure at 7 MHz", "model_noise_figure"),
    Line("Model against the transistors, pad capacitance at 7 MHz", "model_input_capacitance"),
    Line("Model against the transistors, THD of 20 mV at 7 MHz", "model_thd"),
    Line("Model against the transistors, third harmonic's phase", "model_hd3_phase"),
    Line("Model 7 MHz gain, high setting, tt", "model_gain_high"),
]
# function_typical is the function row at tt alone, which the function line shows
SHOWN_BY_ANOTHER = {"function_typical"}
GROUPS = [
    ("Small signal", SMALL_SIGNAL),
    ("Large signal, time and power", LARGE_SIGNAL),
    ("Stability and margins", STABILITY),
    ("Verilog-A model", MODEL_ROWS),
]
LOGIC = [
    Line("Sequencer bench and reset test, failures", "sequencer_bench"),
    Line("Routed sequencer, DRC and antenna violations", "flow_violations"),
    Line("Setup slack, slow corner, 5% derate", "flow_setup_slow"),
    Line("Hold slack, slow corner, 5% derate", "flow_hold_slow"),
    Line("Setup slack, fast corner, 5% derate", "flow_setup_fast"),
    Line("Hold slack, fast corner, 5% derate", "flow_hold_fast"),
]
# The whole-channel benches take tens of minutes a run, so the schematic run leaves them out, and the
# model is fitted on the core's extraction only.
SIGNOFF_ONLY = {"function", "wake", "model"}


def line_bench(line, rows):
    return line.figure.split(".")[0] if line.figure else row_named(rows, line.row).bench


def line_summary(line, rows, run):
    """Summary of a line in one run: its row's values, or its printed figure at its row's corners."""
    if line.row:
        row = row_named(rows, line.row)
        return summarize(row, run_entries(run, row))
    like = row_named(rows, line.like)
    bench, name = line.figure.split(".")
    entries = [Entry(corner, corner, printed(run.folder, bench, corner, name), like.unit) for corner in like.corners]
    return summarize(like, entries)


def cells(row, summary):
    if summary is None:
        return ["not run"] * 3
    texts = [number(summary.least), number(summary.typical), number(summary.greatest)]
    if len(row.corners) > 1:
        side = 0 if lower_is_worse(row) else 2
        texts[side] += f" ({summary.worst.corner})"
    else:
        texts[0] = texts[2] = "–"
    return texts


ELECTRICAL_HEAD = [
    "| Parameter | Limit | Unit | Schematic min | Schematic typ | Schematic max "
    "| Sign-off min | Sign-off typ | Sign-off max | Sign-off netlist | Status |",
    "|---|---|---|---|---|---|---|---|---|---|---|",
]


def electrical_table(groups, rows, signed, schematic, verdicts):
    lines = list(ELECTRICAL_HEAD)
    for heading, group in groups:
        lines.append(f"| **{heading}** | | | | | | | | | | |")
        for line in group:
            bench = line_bench(line, rows)
            row = row_named(rows, line.row or line.like)
            signed_summary = line_summary(line, rows, signed)
            schematic_summary = None if bench in SIGNOFF_ONLY else line_summary(line, rows, schematic)
            if line.row:
                limit, status = limit_text(row), verdict_of(verdicts, line.row, signed.source)
            else:
                limit, status = "–", "–"
            fields = [line.label, limit, row.unit, *cells(row, schematic_summary), *cells(row, signed_summary),
                      netlist_of(bench), status]
            lines.append("| " + " | ".join(fields) + " |")
    return lines


def logic_table(lines_wanted, rows, signed, verdicts):
    """The sequencer's rows, which have no process corner and no analog netlist."""
    lines = ["| Parameter | Limit | Unit | Figure | Status |", "|---|---|---|---|---|"]
    for line in lines_wanted:
        row = row_named(rows, line.row)
        summary = summarize(row, run_entries(signed, row))
        lines.append(f"| {line.label} | {limit_text(row)} | {row.unit} | {number(summary.typical)} "
                     f"| {verdict_of(verdicts, line.row, signed.source)} |")
    return lines


# Offset across an array

@dataclass(frozen=True)
class Spread:
    mean: float
    deviation: float
    worst: float


def offset_spread(samples):
    """Mean and standard deviation of signed samples, and the worst magnitude.

    The table gives no distance in standard deviations to the limit: 30 samples give the standard
    deviation to about 13%, and near four standard deviations one standard error moves the tail's
    share about tenfold.
    """
    if len(samples) < 2:
        raise SheetError("a spread needs two samples or more")
    mean = statistics.mean(samples)
    deviation = statistics.stdev(samples)
    if deviation <= 0:
        raise SheetError("the samples do not spread")
    return Spread(mean, deviation, max(abs(sample) for sample in samples))


def signed_offsets(run, row, name="offset_v"):
    """Signed offsets in mV at each corner, from each sample's measure, checked against the row's values."""
    by_corner = {}
    for entry in run_entries(run, row):
        path = run_log(run.folder, row.bench, entry.where)
        signed = 1000 * read_figure(path, name)
        if abs(abs(signed) - entry.value) > 1e-4 * max(entry.value, 1e-3):
            raise SheetError(f"{path}: {name} gives {abs(signed):.6g} mV, and the row {row.name} {entry.value:.6g}")
        by_corner.setdefault(entry.corner, []).append(signed)
    return by_corner


def offset_table(row, signed, reset_noise):
    lines = [
        "| Corner | Mean (mV) | Standard deviation (mV) | Worst sample (mV) | Reset noise, gates (uV rms) "
        "| Reset noise, output (mV rms) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, samples in signed_offsets(signed, row).items():
        spread = offset_spread(samples)
        gate = printed(reset_noise.folder, "reset_noise", corner, "gate_uv_rms")
        output = printed(reset_noise.folder, "reset_noise", corner, "output_mv_rms")
        lines.append(f"| {corner} | {number(spread.mean)} | {number(spread.deviation)} | {number(spread.worst)} "
                     f"| {number(gate)} | {number(output)} |")
    return lines


# Pad capacitance of the two extractions

def capacitance_table(row, schematic, signed, bracket):
    """Pad capacitance at each corner on the schematic and on both extractions, and a sentence on the order."""
    figures = {}
    for name, run in (("schematic", schematic), ("signed", signed), ("bracket", bracket)):
        entries = run_entries(run, row)
        for corner in row.corners:
            here = [entry.value for entry in entries if entry.corner == corner]
            if len(here) != 1:
                raise SheetError(f"{run.source}: {row.name} has {len(here)} values at {corner}, not one")
            figures.setdefault(corner, {})[name] = here[0]
    lines = [
        f"| Corner | Schematic ({row.unit}) | Project's extraction, signed off ({row.unit}) "
        f"| signoff's extraction ({row.unit}) |",
        "|---|---|---|---|",
    ]
    for corner, found in figures.items():
        lines.append(f"| {corner} | {number(found['schematic'])} | {number(found['signed'])} "
                     f"| {number(found['bracket'])} |")
    below = [corner for corner, found in figures.items() if found["signed"] < found["schematic"]]
    if below:
        order = f"The signed-off extraction reads below the schematic at {spoken(below)}."
    else:
        order = "The signed-off extraction reads at least the schematic's figure at every corner."
    return lines, order


# Plots

def plotting():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def frequency_axis(axes):
    axes.set_xscale("log")
    axes.set_xticks([1, 2, 5, 7, 10, 12, 20])
    axes.set_xticks([], minor=True)
    axes.get_xaxis().set_major_formatter("{x:g}")
    axes.set_xlabel("Frequency (MHz)")


def save(pyplot, figure, path, origin):
    figure.text(0.01, 0.01, origin, fontsize=6, color="0.4")
    figure.savefig(path, dpi=100, metadata={"Description": f"Generated by {SCRIPT} from {origin}"})
    pyplot.close(figure)


def record(folder, bench, corner, name):
    path = Path(folder) / bench / corner / name
    if not path.exists():
        return None
    try:
        return read_record(path)
    except DataError as error:
        raise SheetError(str(error)) from None


def plot_corners(wanted, folder, bench, name):
    found, missing = {}, []
    for corner in dict.fromkeys(wanted):
        data = record(folder, bench, corner, name)
        if data is None:
            missing.append(corner)
        else:
            found[corner] = data
    return found, missing


def plot_gain(pyplot, records, path, origin):
    figure, axes = pyplot.subplots(figsize=(6, 3.4))
    for corner, data in records.items():
        style = "-" if corner == "tt" else "--"
        frequency = data.time / 1e6
        axes.plot(frequency, data.column("gain_hi_sweep_db"), style, color="C0", label=f"high, {corner}")
        axes.plot(frequency, data.column("gain_lo_sweep_db"), style, color="C1", label=f"gain_lo, {corner}")
    axes.axvspan(2, 12, color="0.9", zorder=0)
    axes.axhline(20, color="0.3", linewidth=0.8, linestyle=":")
    frequency_axis(axes)
    axes.set_ylabel("Gain, pad to output (dB)")
    axes.legend(loc="center left", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(pyplot, figure, path, origin)


def plot_noise_figure(pyplot, records, path, origin):
    figure, axes = pyplot.subplots(figsize=(6, 3.4))
    for corner, data in records.items():
        style = "-" if corner == "tt" else "--"
        axes.plot(data.time / 1e6, data.column("nf_sweep_db"), style, label=corner)
    axes.axvline(7, color="0.3", linewidth=0.8, linestyle=":")
    axes.axhline(5.5, color="0.3", linewidth=0.8, linestyle=":")
    frequency_axis(axes)
    axes.set_ylabel("Noise figure, 290 K source (dB)")
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(pyplot, figure, path, origin)


def plot_wake(pyplot, data, ready_us, path, origin):
    time = data.time * 1e6
    figure, (logic, outputs) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4))
    logic.plot(time, data.column("en"), label="en")
    logic.plot(time, data.column("rst"), label="rst")
    logic.set_ylabel("Logic (V)")
    logic.legend(fontsize=7, loc="center right")
    outputs.plot(time, data.column("outp"), label="outp")
    outputs.plot(time, data.column("outn"), label="outn")
    outputs.set_ylabel("Outputs (V)")
    outputs.set_xlabel("Time (us)")
    outputs.legend(fontsize=7, loc="center right")
    for axes in (logic, outputs):
        axes.axvline(0.2 + ready_us, color="0.3", linewidth=0.8, linestyle=":")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(pyplot, figure, path, origin)


NOISE_PARTS = [
    ("n_element_nv", "element"),
    ("n_m1_nv", "M1 pair"),
    ("n_i1_nv", "I1 pair"),
    ("n_rdeg_nv", "R"),
    ("n_it_nv", "It pair"),
    ("n_m3_nv", "M3 pair"),
    ("n_m2_nv", "M2 pair"),
    ("n_rl_nv", "RL"),
]


def noise_budget(folder, corner):
    """Noise power density of each part at the element source in nV²/Hz, with the rest of the amplifier."""
    parts = {label: printed(folder, "noise_parts", corner, name) ** 2 for name, label in NOISE_PARTS}
    total = printed(folder, "noise_parts", corner, "n_total_nv") ** 2
    rest = total - sum(parts.values())
    if rest < -0.01 * total:
        raise SheetError(f"{folder}/noise_parts/{corner}: the parts add up to more than the total")
    element = parts.pop("element")
    ordered = {"element": element, **dict(sorted(parts.items(), key=lambda item: -item[1]))}
    ordered["rest"] = max(rest, 0.0)
    return ordered, total


def plot_noise_parts(pyplot, parts, path, origin):
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    labels = list(parts)
    colors = ["0.6"] + ["C0"] * (len(labels) - 1)
    bars = axes.bar(labels, [parts[label] for label in labels], color=colors)
    axes.bar_label(bars, fmt="%.0f", fontsize=7)
    axes.set_ylabel("nV²/Hz at the element source")
    axes.tick_params(axis="x", labelsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(pyplot, figure, path, origin)


# Model records and layout sizes

def record_paragraph(path):
    """The text of a model record's summary between its title and its first picture."""
    text = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("<!--") or line.startswith("# ") or not line.strip():
            if text and not line.strip():
                break
            continue
        if line.startswith("!") or line.startswith("|"):
            break
        text.append(line.strip())
    if not text:
        raise SheetError(f"{path}: no paragraph under the title")
    return " ".join(text)


SIZE_LINE = re.compile(r"^([0-9]+(?:\.[0-9]+)?) x ([0-9]+(?:\.[0-9]+)?) um$")


def layout_size(path):
    """Width and height in um from a size file that layout/picture.py writes beside a picture."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SheetError(f"{path}: cannot read ({error})") from None
    sizes = [SIZE_LINE.match(line.strip()) for line in lines if not line.startswith("Generated by")]
    if len(sizes) != 1 or sizes[0] is None:
        raise SheetError(f"{path}: no single 'W x H um' line")
    width, height = float(sizes[0].group(1)), float(sizes[0].group(2))
    if width <= 0 or height <= 0:
        raise SheetError(f"{path}: size is not positive")
    return width, height


def size_text(path):
    width, height = layout_size(path)
    return f"{width:g} x {height:g} um ({width * height:.0f} um²)"


def picture(path, title, output, width=""):
    """A layout picture for the datasheet, which must exist."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no picture (layout/picture.py draws it)")
    if width:
        return f'<img src="{relative(path, output)}" alt="{title}" width="{width}">'
    return f"![{title}]({relative(path, output)})"


def layout_block(args, output):
    """The front end beside its core, then the routed sequencer, each with its drawn size."""
    return [
        f"{picture(args.frontend_png, 'Layout of the front end', output, '49%')} "
        f"{picture(args.core_png, 'Layout of the core', output, '49%')}",
        "",
        f"Left, the drawn front end, {size_text(args.frontend_size)}: both attenuators, the bias and the core. "
        f"Right, the core, {size_text(args.core_size)}: transconductor, reset switches and loads.",
        "",
        picture(args.sequencer_png, "Routed sequencer", output),
        "",
        f"The sequencer routed by the OpenROAD flow, {size_text(args.sequencer_size)} with its own supply grid.",
    ]


def spoken(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def relative(path, output):
    return os.path.relpath(path, Path(output).parent)


# Marked parts of a document

MARKER = re.compile(r"^<!-- make datasheet: (end of )?([a-z]+) -->$")
README_START = "<!-- Results: generated by doc/datasheet.py (make datasheet); do not edit down to the end marker. -->"
README_END = "<!-- End of the generated results. -->"


def fill_marked(text, blocks, source):
    """text with each block put between its own start and end markers.

    Every block needs exactly one start marker and one end marker after it, and a marker that names no
    block, or a line that looks like a garbled marker, is an error.
    """
    lines = text.split("\n")
    starts, ends = {}, {}
    for index, line in enumerate(lines):
        match = MARKER.match(line.strip())
        if not match:
            if "make datasheet:" in line:
                raise SheetError(f"{source}: line {index + 1} is not a marker that the script reads")
            continue
        name = match.group(2)
        marks = ends if match.group(1) else starts
        if name not in blocks:
            raise SheetError(f"{source}: line {index + 1} marks '{name}', which the script does not write")
        if name in marks:
            raise SheetError(f"{source}: the marker of '{name}' stands twice")
        marks[name] = index
    for name in blocks:
        if name not in starts or name not in ends:
            raise SheetError(f"{source}: '{name}' needs a start and an end marker")
        if ends[name] < starts[name]:
            raise SheetError(f"{source}: the end marker of '{name}' comes before its start")
    spans = sorted((starts[name], ends[name]) for name in blocks)
    for (_, end), (start, _) in zip(spans, spans[1:]):
        if start < end:
            raise SheetError(f"{source}: marked parts overlap")

    for name in sorted(blocks, key=lambda name: -starts[name]):
        lines[starts[name] + 1:ends[name]] = ["", *blocks[name], ""]
    return "\n".join(lines)


def replace_section(text, block, source):
    """text with block between the README's two markers, which must each stand once, in order."""
    lines = text.split("\n")
    starts = [i for i, line in enumerate(lines) if line.strip() == README_START]
    ends = [i for i, line in enumerate(lines) if line.strip() == README_END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SheetError(f"{source}: needs one start and one end marker of the generated results, in that order")
    lines[starts[0] + 1:ends[0]] = ["", *block, ""]
    return "\n".join(lines)


# Document

def missing_text(missing, row_name):
    if not missing:
        return ""
    return f" The record at {spoken(missing)}, which the {row_name} row names as its worst corner, is not in that run."


BLOCKS = ("corners", "runs", "electrical", "offset", "logic", "capacitance", "gain", "noise", "parts", "wake",
          "thd", "echo", "layout", "clock", "sleep")


def write(args):
    output = Path(args.output)
    folder = output.parent
    try:
        template = output.read_text()
        readme_text = Path(args.readme).read_text() if args.readme else None
    except OSError as error:
        raise SheetError(f"cannot read {error.filename} ({error.strerror})") from None
    fill_marked(template, dict.fromkeys(BLOCKS, []), output)
    if readme_text is not None:
        replace_section(readme_text, [], args.readme)

    corners, rows = read_config(args.config)
    listed = {line.row for _, group in GROUPS for line in group} | {line.row for line in LOGIC} | SHOWN_BY_ANOTHER
    if unlisted := sorted(set(rows) - listed):
        raise SheetError(f"{args.config} has rows that no table lists: {', '.join(unlisted)}")
    signed = open_run(args.spec, "sign-off run")
    schematic = open_run(args.schematic, "schematic run")
    sweeps = open_run(args.sweeps or args.spec, "sweeps run")
    bracket = open_run(args.bracket, "signoff's extraction")
    reset_noise = open_run(args.reset_noise, "reset noise run")
    verdicts = read_verdicts(signed.folder / "table.md", rows)

    def entries(name):
        return run_entries(signed, row_named(rows, name))

    electrical = electrical_table(GROUPS, rows, signed, schematic, verdicts)
    logic = logic_table(LOGIC, rows, signed, verdicts)
    offsets = offset_table(row_named(rows, "offset"), signed, reset_noise)
    capacitance, capacitance_order = capacitance_table(row_named(rows, "input_capacitance"), schematic, signed,
                                                       bracket)
    capacitance_runs = (f"Schematic: {schematic.label}. Project's extraction: {signed.label}. "
                        f"signoff's extraction: {bracket.label}.")

    # figures quoted in the text
    gain_worst = worst_corner(row_named(rows, "gain"), entries("gain"))
    noise_worst = worst_corner(row_named(rows, "noise_figure"), entries("noise_figure"))
    wake = summarize(row_named(rows, "wake"), entries("wake"))
    power = summarize(row_named(rows, "power"), entries("power")).typical
    clock_uw = printed(signed.folder, "function", "tt", "clock_uw")
    sleep_corners = row_named(rows, "sleep_current_stretch").corners
    sleep = {corner: {name: printed(signed.folder, "sleep", corner, name)
                      for name in ("current_na", "clock_na", "bias_pin_na")} for corner in sleep_corners}
    typical_gain = summarize(row_named(rows, "gain"), entries("gain")).typical
    typical_step = summarize(row_named(rows, "gain_step"), entries("gain_step")).typical
    wake_tt = [entry.value for entry in entries("wake") if entry.where == "tt gain_lo=0"]
    if len(wake_tt) != 1:
        raise SheetError(f"{signed.source}: no single wake value at tt gain_lo=0")

    # records for the plots, which are drawn once every part of the text is known
    gains, gain_missing = plot_corners(["tt", gain_worst], sweeps.folder, "ac", "ac.txt")
    noises, noise_missing = plot_corners(["tt", noise_worst], sweeps.folder, "noise", "noise.txt")
    wake_record = record(signed.folder, "wake", "tt_gain_lo_0", "wake.txt")
    if wake_record is None:
        raise SheetError(f"{signed.folder}/wake/tt_gain_lo_0: no wake.txt")
    parts_run = signed if (signed.folder / "noise_parts" / "tt").exists() else schematic
    parts, parts_total = noise_budget(parts_run.folder, "tt")

    blocks = {}
    if gains:
        blocks["gain"] = [
            "![Gain against frequency](datasheet_gain.png)",
            "",
            f"Gain from the pad to the differential output in both settings at {' and '.join(gains)} "
            f"({netlist_of('ac')}, {sweeps.label}). At tt the gain in the band is {number(typical_gain)} dB "
            f"at least and the step at 7 MHz is {number(typical_step)} dB." + missing_text(gain_missing, "gain"),
        ]
    else:
        blocks["gain"] = [f"Not made: {sweeps.folder}/ac holds no ac.txt at tt or {gain_worst}."]
    if noises:
        blocks["noise"] = [
            "![Noise figure against frequency](datasheet_noise_figure.png)",
            "",
            f"Noise figure at {' and '.join(noises)} ({netlist_of('noise')}, {sweeps.label})."
            + missing_text(noise_missing, "noise figure"),
        ]
    else:
        blocks["noise"] = [f"Not made: {sweeps.folder}/noise holds no noise.txt at tt or {noise_worst}."]
    blocks["wake"] = [
        "![Wake waveform](datasheet_wake.png)",
        "",
        f"The whole channel from sleep at tt, gain_lo low ({netlist_of('wake')}, {signed.label}). en rises at "
        f"0.2 us and rst falls {number(wake_tt[0])} us later, at the dotted line. Over every corner and both "
        f"settings the wake takes {number(wake.least)} to {number(wake.greatest)} us.",
    ]
    blocks["parts"] = [
        "![Noise contributions at 7 MHz](datasheet_noise_parts.png)",
        "",
        f"At tt ({netlist_of('noise_parts')}, {parts_run.label}) the total is {parts_total:.0f} nV²/Hz, of which "
        f"the element gives {parts['element']:.0f} nV²/Hz.",
    ]

    for name, png, summary in (("thd", args.model_thd_png, args.model_thd_summary),
                               ("echo", args.model_echo_png, args.model_echo_summary)):
        png, summary = Path(png), Path(summary)
        title = "THD against level" if name == "thd" else "Receive window with echoes"
        if png.exists() and summary.exists():
            blocks[name] = [f"![{title} from the model]({relative(png, output)})", "",
                            record_paragraph(summary) + f" The table is in [{summary.name}]({relative(summary, output)})."]
        else:
            blocks[name] = [f"Not made: {png} or {summary} is missing (make model-thd and make model-echo write "
                            "them from the Verilog-A model)."]

    blocks["layout"] = layout_block(args, output)

    blocks["corners"] = [
        "| Corner | MOS | vdd (V) | Temperature (C) | Resistors, capacitors |",
        "|---|---|---|---|---|",
        *[f"| {c.name} | {c.process} | {c.vdd:g} | {c.temp:g} | {c.passives} |" for c in corners.values()],
    ]
    blocks["runs"] = [
        f"- Sign-off run: {signed.label}.",
        f"- Schematic run: {schematic.label}.",
    ]
    blocks["electrical"] = electrical
    blocks["offset"] = [f"From {signed.label} (offset samples, {netlist_of('reset')}) and {reset_noise.label} "
                        f"(reset noise, {netlist_of('reset_noise')}).", "", *offsets]
    blocks["logic"] = [f"From {signed.label}.", "", *logic]
    blocks["capacitance"] = [*capacitance, "", f"{capacitance_order} {capacitance_runs}"]
    blocks["clock"] = [
        f"In the sign-off run ({signed.label}) the wake took {short(wake.greatest)} us at most, and the clock pin "
        f"drew {short(clock_uw)} uW of the {short(power)} uW active power at tt."
    ]
    sleep_text = " and ".join(
        f"{short(sleep[corner]['current_na'])} nA at {corner} (clock pin {short(sleep[corner]['clock_na'])} nA, "
        f"bias pin {short(sleep[corner]['bias_pin_na'])} nA)" for corner in sleep_corners)
    blocks["sleep"] = [f"In sleep with the clock running the channel drew {sleep_text} ({netlist_of('sleep')}, "
                       f"{signed.label})."]
    datasheet_text = fill_marked(template, blocks, output)

    if readme_text is not None:
        readme = Path(args.readme)
        block = [
            f"The figures below come from {signed.label} (sign-off columns and status) and {schematic.label} "
            "(schematic columns). Min and max run over the row's corners, with the worst corner named, and typ is "
            "the figure at tt. The sign-off netlist is the flat extraction of the drawn front end, with the "
            "routed sequencer's extraction in the whole-channel rows, except for the rows whose benches probe "
            f"devices inside the core or break its loop ({WIRING}, in both runs) and the model rows. The "
            f"datasheet, [{relative(output, readme)}]({relative(output, readme)}), has the same table with its "
            "notes, the offset's spread, the plots and the integration notes.",
            "",
            *electrical,
            "",
            "The sequencer's rows, from the same sign-off run, have no process corner. The OpenROAD flow times the "
            "slow and fast Liberty corners itself.",
            "",
            *logic,
            "",
            "The pad capacitance (row input_capacitance) on the schematic and on both extractions of the drawn "
            "front end: the project's own, which is signed off, and signoff's own with the kit's pre_layout = 0.",
            "",
            *capacitance,
            "",
            f"{capacitance_order} {capacitance_runs}",
        ]
        if gains and noises:
            block += ["", f"![Gain against frequency]({relative(folder / 'datasheet_gain.png', readme)}) "
                      f"![Noise figure against frequency]({relative(folder / 'datasheet_noise_figure.png', readme)})"]
        readme_text = replace_section(readme_text, block, readme)

    # plots, then the text
    pyplot = plotting()
    if gains:
        plot_gain(pyplot, gains, folder / "datasheet_gain.png", f"{netlist_of('ac')}, {sweeps.label}")
    if noises:
        plot_noise_figure(pyplot, noises, folder / "datasheet_noise_figure.png",
                          f"{netlist_of('noise')}, {sweeps.label}")
    plot_wake(pyplot, wake_record, wake_tt[0], folder / "datasheet_wake.png",
              f"{netlist_of('wake')}, {signed.label}")
    plot_noise_parts(pyplot, parts, folder / "datasheet_noise_parts.png",
                     f"{netlist_of('noise_parts')}, {parts_run.label}")
    output.write_text(datasheet_text)
    if readme_text is not None:
        Path(args.readme).write_text(readme_text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", required=True, help="the sign-off run of signoff/lna.toml, or its spec folder")
    parser.add_argument("--schematic", required=True, help="the schematic run (signoff sim --schematic)")
    parser.add_argument("--bracket", required=True, help="the ac bench's run on signoff's own extraction")
    parser.add_argument("--reset-noise", required=True, help="the reset_noise bench's run at every corner")
    parser.add_argument("--sweeps", help="the run with ac.txt and noise.txt records, default the sign-off run")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "lna.toml"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "datasheet.md"),
                        help="the datasheet, whose marked parts are written")
    parser.add_argument("--model-thd-png", default=str(ROOT / "doc" / "model_thd.png"))
    parser.add_argument("--model-thd-summary", default=str(ROOT / "doc" / "model_thd.md"))
    parser.add_argument("--model-echo-png", default=str(ROOT / "doc" / "model_echo.png"))
    parser.add_argument("--model-echo-summary", default=str(ROOT / "doc" / "model_echo.md"))
    parser.add_argument("--frontend-png", default=str(ROOT / "doc" / "frontend.png"))
    parser.add_argument("--core-png", default=str(ROOT / "doc" / "core.png"))
    parser.add_argument("--sequencer-png", default=str(ROOT / "doc" / "sequencer.png"))
    parser.add_argument("--frontend-size", default=str(ROOT / "doc" / "frontend_size.txt"))
    parser.add_argument("--core-size", default=str(ROOT / "doc" / "core_size.txt"))
    parser.add_argument("--sequencer-size", default=str(ROOT / "doc" / "sequencer_size.txt"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"),
                        help="file whose marked results section gets the tables; empty for none")
    args = parser.parse_args(argv)
    try:
        write(args)
    except (SheetError, DataError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
