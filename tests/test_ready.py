import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench" / "post"))

import ready  # noqa: E402
from wrdata import DataError, read  # noqa: E402

VDD = 1.2
TIME = np.linspace(0, 12e-6, 12001)

# en crosses vdd/2 at 1.1 us and rst falls through it at 3.65 us. The ramps
# differ in length, so a wrong threshold moves the release time.
T_ENABLE = 1.1e-6
T_RELEASE = 3.65e-6
ENABLE = np.interp(TIME, [1.0e-6, 1.2e-6], [0, VDD])
RESET = np.interp(TIME, [1.5e-6, 1.6e-6, 3.6e-6, 3.7e-6], [0, VDD, VDD, 0])
RELEASE_US = 2.55


def settling(level, step, tau):
    return level + step * np.exp(-np.maximum(TIME - T_ENABLE, 0) / tau)


def triangle(start, peak, end, height):
    return np.interp(TIME, [start, peak, end], [0, height, 0])


def write(path, columns, time=TIME):
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    np.savetxt(path, table, fmt="%.15e", header=" ".join(names), comments="")
    return path


HOLD = 5e-6


def measure(tmp_path, time=TIME, hold=HOLD, **columns):
    signals = {"en": ENABLE, "rst": RESET}
    signals.update(columns)
    signals = {name: values[: len(time)] for name, values in signals.items()}
    return ready.measure(read(write(tmp_path / "wake.txt", signals, time)), VDD, hold)


QUICK_P = settling(0.6, 0.3, 0.2e-6)
QUICK_N = settling(0.55, -0.2, 0.3e-6)


def test_release_stands_when_outputs_hold(tmp_path):
    figures = measure(tmp_path, outp=QUICK_P, outn=QUICK_N)

    assert figures["release_us"] == pytest.approx(RELEASE_US, abs=1e-6)
    assert figures["ready_us"] == pytest.approx(RELEASE_US, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(0.3 * math.log(20), abs=1e-3)


def test_late_dip_moves_ready(tmp_path):
    dip = triangle(T_RELEASE + 1.0e-6, T_RELEASE + 1.4e-6, T_RELEASE + 1.8e-6, -30e-3)
    figures = measure(tmp_path, outp=QUICK_P, outn=QUICK_N + dip)

    late = RELEASE_US + 1.4 + 0.4 * 2 / 3
    assert figures["release_us"] == pytest.approx(RELEASE_US, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(late, abs=1e-3)
    assert figures["ready_us"] == pytest.approx(late, abs=1e-3)


def test_dip_after_a_short_hold_is_not_seen(tmp_path):
    dip = triangle(T_RELEASE + 1.0e-6, T_RELEASE + 1.4e-6, T_RELEASE + 1.8e-6, -30e-3)
    figures = measure(tmp_path, hold=0.9e-6, outp=QUICK_P, outn=QUICK_N + dip)

    assert figures["ready_us"] == pytest.approx(RELEASE_US, abs=1e-6)


def test_step_inside_a_short_hold_moves_ready(tmp_path):
    step = 20e-3 * (TIME > T_RELEASE + 0.3e-6)
    figures = measure(tmp_path, hold=1e-6, outp=QUICK_P + step, outn=QUICK_N)

    assert figures["ready_us"] == pytest.approx(RELEASE_US + 0.3, abs=2e-3)


@pytest.mark.parametrize(
    "height, expected",
    [(7e-3, RELEASE_US), (15e-3, RELEASE_US + 1.4 + 0.4 / 3)],
)
def test_band_is_ten_millivolts(tmp_path, height, expected):
    bump = triangle(T_RELEASE + 1.0e-6, T_RELEASE + 1.4e-6, T_RELEASE + 1.8e-6, height)
    figures = measure(tmp_path, outp=QUICK_P + bump, outn=QUICK_N)

    assert figures["ready_us"] == pytest.approx(expected, abs=1e-3)


def settle_us(step, tau):
    hold = T_RELEASE + HOLD - T_ENABLE
    return -tau * math.log(0.01 / abs(step) + math.exp(-hold / tau)) * 1e6


@pytest.mark.parametrize("late", ["outp", "outn"])
def test_later_output_sets_ready(tmp_path, late):
    slow = settling(0.6, -0.1, 1.5e-6)
    fast = settling(0.6, 0.1, 1.3e-6)
    columns = {"outp": slow, "outn": fast} if late == "outp" else {"outp": fast, "outn": slow}
    figures = measure(tmp_path, **columns)

    expected = settle_us(-0.1, 1.5e-6)
    assert expected - settle_us(0.1, 1.3e-6) > 0.2
    assert expected > RELEASE_US
    assert figures["release_us"] == pytest.approx(RELEASE_US, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(expected, abs=1e-3)
    assert figures["ready_us"] == pytest.approx(expected, abs=1e-3)


def test_rst_rising_is_not_release(tmp_path):
    rising = np.interp(TIME, [3.6e-6, 3.7e-6], [0, VDD])
    with pytest.raises(DataError, match="rst never falls"):
        measure(tmp_path, rst=rising, outp=QUICK_P, outn=QUICK_N)


def test_rst_falling_before_en_is_not_release(tmp_path):
    early = np.interp(TIME, [0.5e-6, 0.6e-6], [VDD, 0])
    with pytest.raises(DataError, match="rst never falls"):
        measure(tmp_path, rst=early, outp=QUICK_P, outn=QUICK_N)


@pytest.mark.parametrize("enable", [np.zeros_like(TIME), VDD - ENABLE])
def test_en_must_rise(tmp_path, enable):
    with pytest.raises(DataError, match="en never rises"):
        measure(tmp_path, en=enable, outp=QUICK_P, outn=QUICK_N)


@pytest.mark.parametrize("hold", [5e-6, 1e-6])
def test_record_must_reach_the_hold(tmp_path, hold):
    short = TIME[TIME <= T_RELEASE + hold - 0.1e-6]
    with pytest.raises(DataError, match="record ends"):
        measure(tmp_path, time=short, hold=hold, outp=QUICK_P, outn=QUICK_N)

    enough = TIME[TIME <= T_RELEASE + hold + 0.1e-6]
    figures = measure(tmp_path, time=enough, hold=hold, outp=QUICK_P, outn=QUICK_N)
    assert figures["ready_us"] == pytest.approx(RELEASE_US, abs=1e-6)


def test_missing_output_fails(tmp_path):
    with pytest.raises(DataError, match="no column outn"):
        measure(tmp_path, outp=QUICK_P)


def test_vdd_from_environment(tmp_path, monkeypatch, capsys):
    path = write(tmp_path / "wake.txt", {"en": ENABLE, "rst": RESET, "outp": QUICK_P, "outn": QUICK_N})

    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert ready.main([str(path), "--hold", "5e-6"]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err

    # at 2.2 V the threshold sits near the top of both ramps
    monkeypatch.setenv("SIGNOFF_VDD", "2.2")
    assert ready.main([str(path), "--hold", "5e-6"]) == 0
    assert "release_us = 2.425\n" in capsys.readouterr().out


def test_garbled_file_exits_nonzero(capsys):
    assert ready.main([str(CASES / "wrdata_text.txt"), "--vdd", "1.2", "--hold", "5e-6"]) == 1
    assert "not numeric" in capsys.readouterr().err


@pytest.mark.parametrize("hold", ["0", "-1e-6"])
def test_hold_must_be_positive(tmp_path, hold, capsys):
    path = write(tmp_path / "wake.txt", {"en": ENABLE, "rst": RESET, "outp": QUICK_P, "outn": QUICK_N})
    assert ready.main([str(path), "--vdd", "1.2", f"--hold={hold}"]) == 1
    assert "not positive" in capsys.readouterr().err


def test_hold_is_required(tmp_path):
    path = write(tmp_path / "wake.txt", {"en": ENABLE, "rst": RESET, "outp": QUICK_P, "outn": QUICK_N})
    with pytest.raises(SystemExit):
        ready.main([str(path), "--vdd", "1.2"])


def test_script_prints_figures(tmp_path):
    write(tmp_path / "wake.txt", {"v(en)": ENABLE, "v(rst)": RESET, "v(outp)": QUICK_P, "v(outn)": QUICK_N})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "bench/post/ready.py", "wake.txt", "--vdd", "1.2", "--hold", "5e-6"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:2] == ["ready_us = 2.55", "release_us = 2.55"]
    assert lines[2].startswith("settle_us = 0.898")
