import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import crossings  # noqa: E402


def spec_folder(tmp_path, values=None, table=None):
    folder = tmp_path / "spec"
    folder.mkdir()
    shutil.copy(CASES / "crossings_values.csv", folder / "values.csv")
    shutil.copy(CASES / "crossings_table.md", folder / "table.md")
    if values is not None:
        (folder / "values.csv").write_text(values)
    if table is not None:
        (folder / "table.md").write_text(table)
    return folder


def row_cells(text, row):
    lines = text.splitlines()
    start = lines.index(f"   * - {row}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 4 + len(crossings.CORNERS)]]


# known answer

def test_table_puts_each_value_under_its_corner(tmp_path):
    output = tmp_path / "crossings.rst"
    crossings.main(spec_folder(tmp_path), output, "a test run")
    text = output.read_text()
    assert "from a test run." in text
    gain = row_cells(text, "gain")
    assert gain[:2] == ["at least 20", "dB"]
    assert gain[2:-1] == [f"{21 + 0.1 * i:.4g}" for i in range(len(crossings.CORNERS))]
    assert gain[-1] == "met on the schematic"
    headroom = row_cells(text, "i1_headroom")
    assert headroom[2:-1] == [str(30 + 10 * i) for i in range(len(crossings.CORNERS))]


def test_corner_header_follows_the_corner_order(tmp_path):
    output = tmp_path / "crossings.rst"
    crossings.main(spec_folder(tmp_path), output, "a test run")
    lines = output.read_text().splitlines()
    header = lines[lines.index("     - Unit") + 1:lines.index("     - Status")]
    assert header == [f"     - {name}" for name in crossings.CORNERS]
    assert "- sf_hot_wcs_low: sf (slow NMOS, fast PMOS), 1.08 V, 70 C, wcs" in lines


# missing or garbled input

def test_missing_corner_fails(tmp_path):
    values = (CASES / "crossings_values.csv").read_text().replace("gain,sf_hot_wcs_high,21.3,dB,schematic\n", "")
    with pytest.raises(SystemExit, match="no value for gain at sf_hot_wcs_high"):
        crossings.main(spec_folder(tmp_path, values=values), tmp_path / "out.rst", "a test run")


def test_unknown_corner_fails(tmp_path):
    values = (CASES / "crossings_values.csv").read_text() + "gain,tt,22.0,dB,schematic\n"
    with pytest.raises(SystemExit, match="unknown corner tt"):
        crossings.main(spec_folder(tmp_path, values=values), tmp_path / "out.rst", "a test run")


def test_extracted_value_fails(tmp_path):
    values = (CASES / "crossings_values.csv").read_text().replace("21.0,dB,schematic", "21.0,dB,extracted")
    with pytest.raises(SystemExit, match="not from the schematic"):
        crossings.main(spec_folder(tmp_path, values=values), tmp_path / "out.rst", "a test run")


def test_empty_values_fail(tmp_path):
    with pytest.raises(SystemExit, match="holds no values"):
        crossings.main(spec_folder(tmp_path, values="row,where,value,unit,netlist\n"), tmp_path / "out.rst", "a test run")


def test_garbled_verdict_line_fails(tmp_path):
    table = (CASES / "crossings_table.md").read_text().replace("| dB | ss_cold |", "| dB ss_cold |")
    with pytest.raises(SystemExit, match="cannot read the line"):
        crossings.main(spec_folder(tmp_path, table=table), tmp_path / "out.rst", "a test run")


def test_row_without_verdict_fails(tmp_path):
    table = "\n".join((CASES / "crossings_table.md").read_text().splitlines()[:3]) + "\n"
    with pytest.raises(SystemExit, match="no verdict for i1_headroom"):
        crossings.main(spec_folder(tmp_path, table=table), tmp_path / "out.rst", "a test run")


def test_missing_values_file_fails(tmp_path):
    folder = spec_folder(tmp_path)
    (folder / "values.csv").unlink()
    with pytest.raises(FileNotFoundError):
        crossings.main(folder, tmp_path / "out.rst", "a test run")
