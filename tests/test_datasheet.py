import argparse
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import Entry, Line, Run, SheetError  # noqa: E402


@pytest.fixture(scope="module")
def config():
    return datasheet.read_config(CASES / "datasheet_config.toml")


@pytest.fixture(scope="module")
def values():
    return datasheet.read_values(CASES / "datasheet_values.csv")


def summary_of(config, values, name):
    corners, rows = config
    row = rows[name]
    return datasheet.summarize(row, datasheet.row_entries(values, row, "case"))


def make_run(folder, values_case=None, logs=None, label="test run on commit 0000000"):
    """A run folder as signoff leaves it: spec/values.csv, spec/table.md, run logs, and the label beside spec."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    if values_case:
        shutil.copy(CASES / values_case, spec / "values.csv")
    for (bench, where), text in (logs or {}).items():
        log = datasheet.run_log(spec, bench, where)
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(text)
    if label is not None:
        (folder / "made_by.txt").write_text(label + "\n")
    return datasheet.open_run(folder, "test")


# known answers

def test_min_row(config, values):
    summary = summary_of(config, values, "gain")
    assert summary.least == pytest.approx(21.0, abs=1e-9)
    assert summary.typical == pytest.approx(22.0, abs=1e-9)
    assert summary.greatest == pytest.approx(23.5, abs=1e-9)
    assert summary.worst.corner == "slow"


def test_max_row(config, values):
    summary = summary_of(config, values, "noise_figure")
    assert (summary.least, summary.typical, summary.greatest) == pytest.approx((4.4, 4.4, 5.0), abs=1e-9)
    assert summary.worst.corner == "slow"


def test_samples_give_median_at_tt(config, values):
    summary = summary_of(config, values, "offset")
    assert summary.typical == pytest.approx(2.0, abs=1e-9)
    assert summary.least == pytest.approx(0.5, abs=1e-9)
    assert summary.greatest == pytest.approx(14.0, abs=1e-9)
    assert summary.worst.where == "slow sample 2"


def test_settings_give_worst_at_tt(config, values):
    summary = summary_of(config, values, "wake")
    assert summary.typical == pytest.approx(2.6, abs=1e-9)
    assert summary.greatest == pytest.approx(2.7, abs=1e-9)
    assert summary.worst.where == "slow gain_lo=0"


def test_one_corner_row(config, values):
    summary = summary_of(config, values, "power")
    assert summary.typical == pytest.approx(45.2, abs=1e-9)


def test_other_corners_are_left_out(config, values):
    corners, rows = config
    extra = dict(values)
    extra["power"] = values["power"] + [Entry("slow", "slow", 90.0, "uW")]
    summary = datasheet.summarize(rows["power"], datasheet.row_entries(extra, rows["power"], "case"))
    assert summary.greatest == pytest.approx(45.2, abs=1e-9)


def test_config_reads_limits(config):
    corners, rows = config
    assert list(corners) == ["tt", "slow", "fast"]
    assert corners["slow"].passives == "wcs"
    assert rows["gain"].minimum == 20 and rows["gain"].maximum is None
    assert rows["gain"].bench == "ac"
    assert rows["offset"].samples == 3
    assert rows["power"].corners == ("tt",)
    assert rows["noise_figure_stretch"].stretch


# worst in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_min_row(config, order):
    corners, rows = config
    entries = [Entry("tt", "tt", 22.0, "dB"), Entry("slow", "slow", 20.5, "dB"), Entry("fast", "fast", 21.5, "dB")]
    summary = datasheet.summarize(rows["gain"], entries[::order])
    assert summary.worst.corner == "slow"
    assert (summary.least, summary.greatest) == (20.5, 22.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_max_row(config, order):
    corners, rows = config
    entries = [Entry("tt", "tt", 4.4, "dB"), Entry("slow", "slow", 5.0, "dB"), Entry("fast", "fast", 4.9, "dB")]
    summary = datasheet.summarize(rows["noise_figure"], entries[::order])
    assert summary.worst.corner == "slow"
    assert (summary.least, summary.greatest) == (4.4, 5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_setting_at_tt(config, order):
    corners, rows = config
    entries = [Entry("tt gain_lo=0", "tt", 2.5, "us"), Entry("tt gain_lo=1", "tt", 2.6, "us")]
    assert datasheet.summarize(rows["wake"], entries[::order]).typical == 2.6
    flipped = [Entry("tt gain_lo=0", "tt", 22.0, "dB"), Entry("tt gain_lo=1", "tt", 21.0, "dB")]
    assert datasheet.summarize(rows["gain"], flipped[::order]).typical == 21.0


# missing or garbled values

@pytest.mark.parametrize("name", [
    "datasheet_values_letter.csv",
    "datasheet_values_short_line.csv",
    "datasheet_values_header.csv",
    "datasheet_values_nan.csv",
    "datasheet_values_header_only.csv",
    "datasheet_values_empty.csv",
    "datasheet_values_absent.csv",
])
def test_bad_values_file(name):
    with pytest.raises(SheetError):
        datasheet.read_values(CASES / name)


@pytest.mark.parametrize("name, row", [
    ("datasheet_values_no_row.csv", "noise_figure"),
    ("datasheet_values_no_corner.csv", "gain"),
    ("datasheet_values_short_samples.csv", "offset"),
    ("datasheet_values_no_setting.csv", "wake"),
    ("datasheet_values_unit.csv", "noise_figure"),
])
def test_incomplete_row(config, name, row):
    corners, rows = config
    values = datasheet.read_values(CASES / name)
    with pytest.raises(SheetError):
        datasheet.row_entries(values, rows[row], name)


def test_missing_config():
    with pytest.raises(SheetError):
        datasheet.read_config(CASES / "datasheet_absent.toml")


# Status and Limit columns

@pytest.fixture
def runs(tmp_path):
    loop = {("loop", corner): f"pm_reset_shunt_open_deg = {value}\n"
            for corner, value in (("tt", 110.0), ("slow", 104.5), ("fast", 121.0))}
    loop_schematic = {("loop", corner): f"pm_reset_shunt_open_deg = {value}\n"
                      for corner, value in (("tt", 111.0), ("slow", 105.0), ("fast", 120.0))}
    signed = make_run(tmp_path / "signed", "datasheet_values.csv", loop)
    schematic = make_run(tmp_path / "schematic", "datasheet_values_schematic.csv", loop_schematic)
    shutil.copy(CASES / "datasheet_table.md", signed.folder / "table.md")
    return signed, schematic


TABLE_GROUPS = [
    ("Group", [
        Line("Gain", "gain"),
        Line("THD", "thd"),
        Line("Stretch noise", "noise_figure_stretch"),
        Line("Power", "power"),
        Line("Reset margin", "stability_reset"),
        Line("Reset margin, shunt open", figure="loop.pm_reset_shunt_open_deg", like="stability_reset"),
        Line("Model gain", "model_gain"),
    ]),
]


def test_electrical_table_known_answer(config, runs):
    corners, rows = config
    signed, schematic = runs
    verdicts = datasheet.read_verdicts(signed.folder / "table.md", rows)
    lines = datasheet.electrical_table(TABLE_GROUPS, rows, signed, schematic, verdicts)
    assert lines[:2] == datasheet.ELECTRICAL_HEAD
    assert lines[2:] == [
        "| **Group** | | | | | | | | | | |",
        "| Gain | ≥ 20 | dB | 21.50 (slow) | 22.50 | 23.00 | 21.00 (slow) | 22.00 | 23.50 "
        "| extracted front end | met |",
        "| THD | ≤ -40 | dBc | -48.00 | -47.00 | -41.00 (slow) | -46.00 | -45.00 | -38.00 (slow) "
        "| extracted front end | missed |",
        "| Stretch noise | ≤ 4 (stretch) | dB | – | 4.500 | – | – | 4.400 | – | extracted front end "
        "| missed, stretch |",
        "| Power | ≤ 48 | uW | not run | not run | not run | – | 45.20 | – "
        "| extracted front end, routed sequencer | met |",
        "| Reset margin | ≥ 45 | deg | 107.0 (slow) | 108.5 | 119.0 | 106.5 (slow) | 108.0 | 119.5 "
        "| schematic with the drawn wiring | met |",
        "| Reset margin, shunt open | – | deg | 105.0 (slow) | 111.0 | 120.0 | 104.5 (slow) | 110.0 | 121.0 "
        "| schematic with the drawn wiring | – |",
        "| Model gain | ≤ 0.5 | dB | not run | not run | not run | 0.04000 | 0.06000 | 0.1400 (fast) "
        "| model against the extracted core | met |",
    ]


def test_status_follows_the_verdict(config, runs, tmp_path):
    corners, rows = config
    signed, schematic = runs
    table = (CASES / "datasheet_table.md").read_text()
    flipped = table.replace("| -46 | -38 | missed on the schematic |", "| -46 | -38 | met on the schematic |")
    flipped = flipped.replace("| 21 | 23.5 | met on the schematic |", "| 21 | 23.5 | missed on the schematic |")
    assert flipped != table
    (tmp_path / "table.md").write_text(flipped)
    verdicts = datasheet.read_verdicts(tmp_path / "table.md", rows)
    lines = datasheet.electrical_table(TABLE_GROUPS, rows, signed, schematic, verdicts)
    assert lines[3].endswith("| extracted front end | missed |")
    assert lines[4].endswith("| extracted front end | met |")


def test_logic_table_known_answer(config, runs):
    corners, rows = config
    signed, schematic = runs
    verdicts = datasheet.read_verdicts(signed.folder / "table.md", rows)
    lines = datasheet.logic_table([Line("Failures", "sequencer_bench"), Line("Setup", "flow_setup_slow"),
                                   Line("Hold", "flow_hold_slow")], rows, signed, verdicts)
    assert lines == [
        "| Parameter | Limit | Unit | Figure | Status |",
        "|---|---|---|---|---|",
        "| Failures | ≤ 0 |  | 0 | met |",
        "| Setup | ≥ 0 | ns | -0.2500 | missed |",
        "| Hold | ≥ 0 | ns | 0.3000 | met |",
    ]


@pytest.mark.parametrize("bench, netlist", [
    ("ac", "extracted front end"),
    ("noise", "extracted front end"),
    ("thd", "extracted front end"),
    ("reset", "extracted front end"),
    ("drift", "extracted front end"),
    ("reset_noise", "extracted front end"),
    ("function", "extracted front end, routed sequencer"),
    ("wake", "extracted front end, routed sequencer"),
    ("sleep", "extracted front end, routed sequencer"),
    ("headroom", "schematic with the drawn wiring"),
    ("loop", "schematic with the drawn wiring"),
    ("noise_parts", "schematic with the drawn wiring"),
    ("model", "model against the extracted core"),
])
def test_netlist_of_each_bench(bench, netlist):
    assert datasheet.netlist_of(bench) == netlist


@pytest.mark.parametrize("bench", ["sequencer", "flow", "timing", ""])
def test_netlist_of_an_unknown_bench_fails(bench):
    with pytest.raises(SheetError):
        datasheet.netlist_of(bench)


@pytest.mark.parametrize("verdict, text", [
    ("met", "met"),
    ("missed", "missed"),
    ("met on the schematic", "met"),
    ("missed on the schematic", "missed"),
    ("met (stretch)", "met, stretch"),
    ("missed on the schematic (stretch)", "missed, stretch"),
])
def test_status_text(verdict, text):
    assert datasheet.status_text(verdict) == text


@pytest.mark.parametrize("verdict", ["not measured", "measured", "", "passed"])
def test_status_text_refuses_other_verdicts(verdict):
    with pytest.raises(SheetError):
        datasheet.status_text(verdict)


@pytest.mark.parametrize("value, text", [
    (1201.84, "1202"), (-1201.84, "-1202"), (543.52, "544"), (2.573, "2.57"), (0.705, "0.705"), (45.86, "45.9"),
])
def test_short_figures(value, text):
    assert datasheet.short(value) == text


def test_limit_text(config):
    corners, rows = config
    assert datasheet.limit_text(rows["gain"]) == "≥ 20"
    assert datasheet.limit_text(rows["thd"]) == "≤ -40"
    assert datasheet.limit_text(rows["noise_figure_stretch"]) == "≤ 4 (stretch)"


def test_row_without_verdict_fails(config, runs, tmp_path):
    corners, rows = config
    signed, schematic = runs
    table = (CASES / "datasheet_table.md").read_text().splitlines()
    (tmp_path / "table.md").write_text("\n".join(line for line in table if not line.startswith("| THD |")))
    verdicts = datasheet.read_verdicts(tmp_path / "table.md", rows)
    with pytest.raises(SheetError):
        datasheet.electrical_table(TABLE_GROUPS, rows, signed, schematic, verdicts)


@pytest.mark.parametrize("text", [
    "",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n| Gain | at least 20 | met |\n",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n| Unknown | 1 | 2 | 3 | 4 | 5 | 6 | met |\n",
])
def test_bad_verdicts(config, tmp_path, text):
    corners, rows = config
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(SheetError):
        datasheet.read_verdicts(tmp_path / "table.md", rows)


# offset across an array

@pytest.mark.parametrize("samples, mean", [([-2.0, 0.0, 2.0, 4.0, 6.0], 2.0), ([2.0, 0.0, -2.0, -4.0, -6.0], -2.0),
                                           ([6.0, 4.0, 2.0, 0.0, -2.0], 2.0)])
def test_offset_spread(samples, mean):
    spread = datasheet.offset_spread(samples)
    assert spread.mean == pytest.approx(mean, abs=1e-12)
    assert spread.deviation == pytest.approx(math.sqrt(10.0), rel=1e-12)
    assert spread.worst == 6.0


@pytest.mark.parametrize("samples", [[3.0], [2.0, 2.0, 2.0], []])
def test_offset_spread_refuses_too_few_samples(samples):
    with pytest.raises(SheetError):
        datasheet.offset_spread(samples)


OFFSET_SIGNED = {"tt": [1.0, -9.0, 2.0], "slow": [0.5, 14.0, -3.0], "fast": [-6.0, -7.0, -8.0]}


def offset_logs(signed=OFFSET_SIGNED):
    return {("reset", f"{corner} sample {index}"):
            f"offset_v            =  {value / 1000:.6e} from=  3.700000e-06 to=  4.200000e-06\noffset_mv = {abs(value)}\n"
            for corner, samples in signed.items() for index, value in enumerate(samples, 1)}


def noise_logs(outputs=(("tt", 1.0), ("slow", 2.0), ("fast", 0.5))):
    return {("reset_noise", corner): f"gate_uv_rms = {output * 70}\noutput_mv_rms = {output}\n"
            for corner, output in outputs}


def test_signed_offsets(config, tmp_path):
    corners, rows = config
    run = make_run(tmp_path / "signed", "datasheet_values.csv", offset_logs())
    assert datasheet.signed_offsets(run, rows["offset"]) == {
        corner: pytest.approx(samples, abs=1e-9) for corner, samples in OFFSET_SIGNED.items()}


def test_offset_table_known_answer(config, tmp_path):
    corners, rows = config
    run = make_run(tmp_path / "signed", "datasheet_values.csv", offset_logs())
    noise = make_run(tmp_path / "noise", logs=noise_logs())
    lines = datasheet.offset_table(rows["offset"], run, noise)
    # tt: mean -2, deviation sqrt(37); slow: mean 23/6, deviation sqrt(80.58333); fast: mean -7, deviation 1
    assert lines[2:] == [
        "| tt | -2.000 | 6.083 | 9.000 | 70.00 | 1.000 |",
        "| slow | 3.833 | 8.977 | 14.00 | 140.0 | 2.000 |",
        "| fast | -7.000 | 1.000 | 8.000 | 35.00 | 0.5000 |",
    ]
    assert all(line.count("|") == lines[0].count("|") for line in lines)


def test_offset_that_disagrees_with_the_row_fails(config, tmp_path):
    corners, rows = config
    logs = offset_logs({**OFFSET_SIGNED, "tt": [1.0, -4.5, 2.0]})
    run = make_run(tmp_path / "signed", "datasheet_values.csv", logs)
    with pytest.raises(SheetError):
        datasheet.signed_offsets(run, rows["offset"])


def test_offset_without_its_measure_fails(config, tmp_path):
    corners, rows = config
    logs = offset_logs()
    logs[("reset", "fast sample 2")] = "offset_mv = 7.0\n"
    run = make_run(tmp_path / "signed", "datasheet_values.csv", logs)
    with pytest.raises(SheetError):
        datasheet.signed_offsets(run, rows["offset"])


def test_offset_table_without_reset_noise_fails(config, tmp_path):
    corners, rows = config
    run = make_run(tmp_path / "signed", "datasheet_values.csv", offset_logs())
    noise = make_run(tmp_path / "noise", logs=noise_logs((("tt", 1.0), ("slow", 2.0))))
    with pytest.raises(SheetError):
        datasheet.offset_table(rows["offset"], run, noise)


# pad capacitance of the two extractions

def test_capacitance_table_known_answer(config, tmp_path):
    corners, rows = config
    schematic = make_run(tmp_path / "schematic", "datasheet_values_schematic.csv")
    signed = make_run(tmp_path / "signed", "datasheet_values.csv")
    bracket = make_run(tmp_path / "bracket", "datasheet_values_bracket.csv")
    lines, order = datasheet.capacitance_table(rows["input_capacitance"], schematic, signed, bracket)
    assert lines[2:] == ["| tt | 71.00 | 65.70 | 60.50 |", "| slow | 66.00 | 66.20 | 61.00 |",
                         "| fast | 73.40 | 67.50 | 62.25 |"]
    assert order == "The signed-off extraction reads below the schematic at tt and fast."


def test_capacitance_at_least_the_schematic(config, tmp_path):
    corners, rows = config
    schematic = make_run(tmp_path / "schematic", "datasheet_values_bracket.csv")
    signed = make_run(tmp_path / "signed", "datasheet_values.csv")
    lines, order = datasheet.capacitance_table(rows["input_capacitance"], schematic, signed, schematic)
    assert order == "The signed-off extraction reads at least the schematic's figure at every corner."


def test_capacitance_without_the_bracket_row_fails(config, tmp_path):
    corners, rows = config
    schematic = make_run(tmp_path / "schematic", "datasheet_values_schematic.csv")
    signed = make_run(tmp_path / "signed", "datasheet_values.csv")
    bracket = make_run(tmp_path / "bracket", "datasheet_values_no_row.csv")
    with pytest.raises(SheetError):
        datasheet.capacitance_table(rows["input_capacitance"], schematic, signed, bracket)


# run labels

def test_label_beside_the_spec_folder(tmp_path):
    run = make_run(tmp_path / "run", label="signoff run signoff/lna.toml on commit abc1234")
    assert run.label == "signoff run signoff/lna.toml on commit abc1234"
    assert run.folder == tmp_path / "run" / "spec"
    assert datasheet.open_run(tmp_path / "run" / "spec", "test").label == run.label


@pytest.mark.parametrize("label", [None, "", "first line\nsecond line"])
def test_run_without_a_label_fails(tmp_path, label):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    if label is not None:
        (tmp_path / "run" / "made_by.txt").write_text(label)
    with pytest.raises(SheetError):
        datasheet.open_run(tmp_path / "run", "test")


def test_absent_run_fails(tmp_path):
    with pytest.raises(SheetError):
        datasheet.open_run(tmp_path / "absent", "test")


# printed figures

@pytest.mark.parametrize("name, value", [("nf_db", 4.41086), ("n_total_nv", 31.7797), ("ga_wake", 0.3704969)])
def test_printed_figures(name, value):
    assert datasheet.read_figure(CASES / "datasheet_run.log", name) == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("name, figure", [("datasheet_run_garbled.log", "n_total_nv"),
                                          ("datasheet_run_twice.log", "nf_db"),
                                          ("datasheet_absent.log", "nf_db"),
                                          ("datasheet_run.log", "n_m1_nv"),
                                          ("datasheet_run.log", "nf")])
def test_bad_printed_figures(name, figure):
    with pytest.raises(SheetError):
        datasheet.read_figure(CASES / name, figure)


def test_measure_and_echo_of_one_figure_agree(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cin_ff              =  6.573409e+01\ncin_ff = 65.7341\ngain_min_db = 2.2e+01 at=  1.19e+07\n")
    assert datasheet.read_figure(log, "cin_ff") == pytest.approx(65.73409, rel=1e-9)
    assert datasheet.read_figure(log, "gain_min_db") == 22.0
    log.write_text("x = nan\n")
    with pytest.raises(SheetError):
        datasheet.read_figure(log, "x")


def test_run_log_folders():
    assert datasheet.run_log("spec", "reset", "tt sample 12") == Path("spec/reset/tt_sample_12/run.log")
    assert datasheet.run_log("spec", "wake", "ss_cold gain_lo=1") == Path("spec/wake/ss_cold_gain_lo_1/run.log")


# numbers

@pytest.mark.parametrize("value, text", [
    (21.2, "21.20"), (564.161, "564.2"), (0.00105119, "0.001051"), (-45.58, "-45.58"), (0, "0"), (None, "–"),
])
def test_number(value, text):
    assert datasheet.number(value) == text


# model record summaries

def test_record_paragraph_joins_the_text_under_the_title():
    assert datasheet.record_paragraph(CASES / "datasheet_record.md") == "THD of a 7 MHz tone, first line, second line."


@pytest.mark.parametrize("name", ["datasheet_record_no_text.md", "datasheet_values_empty.csv", "no_such_record.md"])
def test_record_paragraph_refuses_a_summary_without_text(name):
    with pytest.raises((datasheet.SheetError, OSError)):
        datasheet.record_paragraph(CASES / name)


# marked parts

def marked(*names):
    return "".join(f"text\n<!-- make datasheet: {name} -->\nold\n<!-- make datasheet: end of {name} -->\n"
                   for name in names)


def test_marked_parts_filled():
    text = "# top\n" + marked("one", "two") + "after\n"
    filled = datasheet.fill_marked(text, {"one": ["a"], "two": ["b", "c"]}, "case")
    assert filled == ("# top\ntext\n<!-- make datasheet: one -->\n\na\n\n<!-- make datasheet: end of one -->\n"
                      "text\n<!-- make datasheet: two -->\n\nb\nc\n\n<!-- make datasheet: end of two -->\nafter\n")
    assert datasheet.fill_marked(filled, {"one": ["a"], "two": ["b", "c"]}, "case") == filled


@pytest.mark.parametrize("text", [
    marked("one"),
    marked("one", "two", "two"),
    marked("one", "two", "three"),
    "<!-- make datasheet: end of one -->\n<!-- make datasheet: one -->\n" + marked("two"),
    "<!-- make datasheet: one -->\n<!-- make datasheet: two -->\n<!-- make datasheet: end of one -->\n"
    "<!-- make datasheet: end of two -->\n",
    marked("one", "two").replace("make datasheet: two -->", "make datasheet: Two -->"),
    marked("one") + "<!-- make datasheet: end of two -->\n",
])
def test_bad_markers_fail(text):
    with pytest.raises(SheetError):
        datasheet.fill_marked(text, {"one": ["a"], "two": ["b"]}, "case")


def test_datasheet_holds_every_marked_part():
    datasheet.fill_marked((ROOT / "doc" / "datasheet.md").read_text(), dict.fromkeys(datasheet.BLOCKS, []),
                          "doc/datasheet.md")


def test_readme_section_replaced_between_markers():
    text = f"# top\n\n{datasheet.README_START}\nold table\n{datasheet.README_END}\n\nafter\n"
    assert datasheet.replace_section(text, ["| a | b |", "|---|---|"], "case") == (
        f"# top\n\n{datasheet.README_START}\n\n| a | b |\n|---|---|\n\n{datasheet.README_END}\n\nafter\n")


@pytest.mark.parametrize("text", [
    "# no markers\n",
    f"{datasheet.README_START}\nonly the start\n",
    f"{datasheet.README_END}\nend first\n{datasheet.README_START}\n",
    f"{datasheet.README_START}\n{datasheet.README_START}\n{datasheet.README_END}\n",
])
def test_readme_section_refuses_bad_markers(text):
    with pytest.raises(SheetError):
        datasheet.replace_section(text, ["table"], "case")


# layout sizes from the picture script's size files

def test_layout_size_reads_width_then_height():
    assert datasheet.layout_size(CASES / "datasheet_size.txt") == (75.2, 80.47)
    assert datasheet.size_text(CASES / "datasheet_size.txt") == "75.2 x 80.47 um (6051 um²)"


def layout_arguments(folder, **sizes):
    pictures = {}
    for name in ("frontend", "core", "sequencer"):
        pictures[name] = folder / f"{name}.png"
        pictures[name].write_bytes(b"picture")
    return argparse.Namespace(
        frontend_png=pictures["frontend"], core_png=pictures["core"], sequencer_png=pictures["sequencer"],
        frontend_size=CASES / sizes.get("frontend", "datasheet_size_frontend.txt"),
        core_size=CASES / sizes.get("core", "datasheet_size.txt"),
        sequencer_size=CASES / sizes.get("sequencer", "datasheet_size_sequencer.txt"))


def test_layout_block_known_answer(tmp_path):
    arguments = layout_arguments(tmp_path)
    assert datasheet.layout_block(arguments, tmp_path / "datasheet.md") == [
        '<img src="frontend.png" alt="Layout of the front end" width="49%"> '
        '<img src="core.png" alt="Layout of the core" width="49%">',
        "",
        "Left, the drawn front end, 168.28 x 169.12 um (28460 um²): both attenuators, the bias and the core. "
        "Right, the core, 75.2 x 80.47 um (6051 um²): transconductor, reset switches and loads.",
        "",
        "![Routed sequencer](sequencer.png)",
        "",
        "The sequencer routed by the OpenROAD flow, 49.92 x 52.92 um (2642 um²) with its own supply grid.",
    ]


@pytest.mark.parametrize("picture", ["frontend_png", "core_png", "sequencer_png"])
def test_layout_block_without_a_picture_fails(tmp_path, picture):
    arguments = layout_arguments(tmp_path)
    getattr(arguments, picture).unlink()
    with pytest.raises(SheetError):
        datasheet.layout_block(arguments, tmp_path / "datasheet.md")


def test_layout_block_with_a_garbled_size_fails(tmp_path):
    with pytest.raises(SheetError):
        datasheet.layout_block(layout_arguments(tmp_path, frontend="datasheet_size_garbled.txt"),
                               tmp_path / "datasheet.md")


@pytest.mark.parametrize("name", ["datasheet_size_garbled.txt", "datasheet_size_two.txt",
                                  "datasheet_size_zero.txt", "datasheet_values_empty.csv", "no_such_size.txt"])
def test_layout_size_refuses_a_bad_file(name):
    with pytest.raises(SheetError):
        datasheet.layout_size(CASES / name)


# the whole document from a made-up set of runs

def typical_value(row, index):
    """A value inside the row's limit, worst at the first corner; stretch rows are missed."""
    if row.stretch:
        return row.maximum + 1.0
    if row.minimum is not None:
        return row.minimum + 10.0 + index
    if row.maximum == 0:
        return 0.0
    return row.maximum - 0.1 * abs(row.maximum) - 0.01 * (3 - index) - 0.01


def record_text(names, rows):
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n"


def whole_runs(folder, rows):
    """The sign-off, schematic, bracket and reset noise runs, as their benches and signoff would leave them."""
    signed_values, schematic_values, signed_logs, schematic_logs, table = [], [], {}, {}, []
    for row in rows.values():
        for index, corner in enumerate(row.corners):
            value = typical_value(row, index)
            if row.samples:
                for sample in range(1, row.samples + 1):
                    signed = (-1) ** sample * (0.5 + 0.4 * sample)
                    where = f"{corner} sample {sample}"
                    signed_values.append((row.name, where, abs(signed), row.unit))
                    signed_logs[(row.bench, where)] = f"offset_v = {signed / 1000:.6e} from= 1e-06 to= 2e-06\n"
            elif row.at:
                for key, settings in row.at.items():
                    for setting in settings:
                        signed_values.append((row.name, f"{corner} {key}={setting}", value, row.unit))
            else:
                signed_values.append((row.name, corner, value, row.unit))
        status = "missed on the schematic (stretch)" if row.stretch else "met on the schematic"
        table.append(f"| {row.about} | limit | 1 | {row.unit} | tt | 1 | 1 | {status} |")
        if row.bench not in datasheet.SIGNOFF_ONLY:
            schematic_values += [(name, where, value + 0.25, unit) for name, where, value, unit in signed_values
                                 if name == row.name]

    for run_logs in (signed_logs, schematic_logs):
        for corner in rows["stability_reset"].corners:
            run_logs[("loop", corner)] = "pm_reset_shunt_open_deg = 99.5\n"
    signed_logs[("function", "tt")] = "clock_uw = 0.152\n"
    for corner in rows["sleep_current_stretch"].corners:
        signed_logs[("sleep", corner)] = "current_na = 105\nclock_na = 95\nbias_pin_na = 0.04\n"
    parts = {"n_element_nv": 19.1, "n_m1_nv": 10, "n_i1_nv": 9, "n_rdeg_nv": 8, "n_it_nv": 5, "n_m3_nv": 4,
             "n_m2_nv": 3, "n_rl_nv": 2}
    total = math.sqrt(sum(value ** 2 for value in parts.values()) + 30)
    schematic_logs[("noise_parts", "tt")] = "".join(f"{name} = {value}\n" for name, value in parts.items()) + \
        f"n_total_nv = {total}\n"
    noise_run = {("reset_noise", corner): "gate_uv_rms = 60\noutput_mv_rms = 0.8\n" for corner in rows["offset"].corners}

    def write_run(name, values, logs):
        spec = folder / name / "spec"
        spec.mkdir(parents=True)
        lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value!r},{unit},schematic"
                                                    for row, where, value, unit in values]
        (spec / "values.csv").write_text("\n".join(lines) + "\n")
        for (bench, where), text in logs.items():
            log = datasheet.run_log(spec, bench, where)
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(text)
        (folder / name / "made_by.txt").write_text(f"{name} run on commit 0000000\n")
        return spec

    signed_spec = write_run("signed", signed_values, signed_logs)
    (signed_spec / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                          "|---|---|---|---|---|---|---|---|\n" + "\n".join(table) + "\n")
    frequencies = [1e6, 2e6, 7e6, 12e6]
    for corner in ("tt", rows["gain"].corners[0]):
        (signed_spec / "ac" / corner).mkdir(parents=True, exist_ok=True)
        (signed_spec / "ac" / corner / "ac.txt").write_text(record_text(
            ["frequency", "gain_hi_sweep_db", "gain_lo_sweep_db"], [[f, 22.0, 1.0] for f in frequencies]))
        (signed_spec / "noise" / corner).mkdir(parents=True, exist_ok=True)
        (signed_spec / "noise" / corner / "noise.txt").write_text(record_text(
            ["frequency", "nf_sweep_db"], [[f, 4.4] for f in frequencies]))
    (signed_spec / "wake" / "tt_gain_lo_0").mkdir(parents=True)
    (signed_spec / "wake" / "tt_gain_lo_0" / "wake.txt").write_text(record_text(
        ["time", "en", "rst", "outp", "outn"], [[t * 1e-6, 0.0, 1.2, 0.6, 0.6] for t in (0.0, 1.0, 2.0, 3.0)]))
    write_run("schematic", schematic_values, schematic_logs)
    write_run("bracket", [entry for entry in signed_values if entry[0] == "input_capacitance"], {})
    write_run("noise", [], noise_run)
    return folder


@pytest.fixture
def whole(tmp_path):
    corners, rows = datasheet.read_config(CASES / "datasheet_lna.toml")
    runs = whole_runs(tmp_path / "runs", rows)
    out = tmp_path / "doc"
    out.mkdir()
    shutil.copy(ROOT / "doc" / "datasheet.md", out / "datasheet.md")
    shutil.copy(ROOT / "README.md", tmp_path / "README.md")
    arguments = ["--config", str(CASES / "datasheet_lna.toml"), "--spec", str(runs / "signed" / "spec"),
                 "--schematic", str(runs / "schematic"), "--bracket", str(runs / "bracket" / "spec"),
                 "--reset-noise", str(runs / "noise"), "--output", str(out / "datasheet.md"),
                 "--readme", str(tmp_path / "README.md")]
    return tmp_path, runs, out, arguments


def test_whole_datasheet(whole):
    tmp_path, runs, out, arguments = whole
    assert datasheet.main(arguments) == 0
    text = (out / "datasheet.md").read_text()
    assert "Not written yet" not in text
    assert datasheet.ELECTRICAL_HEAD[0] in text
    assert "- Sign-off run: signed run on commit 0000000." in text
    assert "| I1 margin at the signal peak | ≥ 20 | mV |" in text
    assert "| schematic with the drawn wiring | met |" in text
    assert "| Model against the transistors, THD of 20 mV at 7 MHz | ≤ 1 | dB | not run | not run | not run |" in text
    assert "| Noise figure at 7 MHz, tt | ≤ 4 (stretch) | dB |" in text and "missed, stretch |" in text
    assert "signoff's extraction: bracket run on commit 0000000." in text
    assert "both settings at tt (extracted front end, signed run on commit 0000000)." in text
    assert "Noise figure at tt (extracted front end, signed run on commit 0000000)." in text
    assert "gain_lo low (extracted front end, routed sequencer, signed run on commit 0000000)." in text
    assert "(extracted front end, routed sequencer, signed run on commit 0000000).\n" in text
    assert ("From signed run on commit 0000000 (offset samples, extracted front end) and noise run on commit "
            "0000000 (reset noise, extracted front end).") in text
    assert "At tt (schematic with the drawn wiring, schematic run on commit 0000000)" in text
    assert "Left, the drawn front end, " in text and "Right, the core, " in text
    assert text.count("extracted core") == text.count("model against the extracted core") > 0
    for png in ("datasheet_gain.png", "datasheet_noise_figure.png", "datasheet_wake.png", "datasheet_noise_parts.png"):
        assert (out / png).exists()
    readme = (tmp_path / "README.md").read_text()
    assert datasheet.ELECTRICAL_HEAD[0] in readme
    assert "The sign-off netlist is the flat extraction of the drawn front end, with the routed sequencer's" in readme
    assert "on both extractions of the drawn front end" in readme
    generated = readme.split(datasheet.README_START)[1].split(datasheet.README_END)[0]
    assert generated.count("extracted core") == generated.count("model against the extracted core") > 0
    assert "The signed-off extraction reads at least the schematic's figure at every corner." not in readme
    assert "The signed-off extraction reads below the schematic at tt, ss_cold, ss_hot and ff_hot." in readme

    assert datasheet.main(arguments) == 0
    assert (out / "datasheet.md").read_text() == text


@pytest.mark.parametrize("spoil", ["label", "marker", "reset noise"])
def test_whole_datasheet_refuses_a_spoilt_input(whole, spoil):
    tmp_path, runs, out, arguments = whole
    if spoil == "label":
        (runs / "bracket" / "made_by.txt").unlink()
    elif spoil == "marker":
        text = (out / "datasheet.md").read_text()
        (out / "datasheet.md").write_text(text.replace("<!-- make datasheet: end of logic -->\n",
                                                       "<!-- make datasheet: end of logic -->\n" * 2))
    else:
        shutil.rmtree(runs / "noise" / "spec" / "reset_noise" / "ss_hot")
    before = (out / "datasheet.md").read_text(), (tmp_path / "README.md").read_text()
    assert datasheet.main(arguments) == 1
    assert ((out / "datasheet.md").read_text(), (tmp_path / "README.md").read_text()) == before
    assert not (out / "datasheet_gain.png").exists()


def test_whole_datasheet_refuses_a_row_that_no_table_lists(whole, capsys):
    tmp_path, runs, out, arguments = whole
    config = tmp_path / "lna.toml"
    config.write_text((CASES / "datasheet_lna.toml").read_text()
                      + '\n[[spec]]\nname = "extra_row"\nfigure = "ac.cin_ff"\nmax = 1\nunit = "fF"\n')
    arguments = [str(config) if value == str(CASES / "datasheet_lna.toml") else value for value in arguments]
    assert datasheet.main(arguments) == 1
    assert "extra_row" in capsys.readouterr().err
