import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "bench" / "element_290k.inc"

BOLTZMANN = 1.380649e-23
RESISTANCE = 32e3
# the 27 K error reads 4.5% high in noise voltage, so 1% separates it
TOLERANCE = 0.01

DECK = """lone element resistor
.temp {temp}
Vsig sig 0 dc 0 ac 1
Rel sig out 32k {instance}
Cload out 0 1p
.control
set num_threads=1
op
{include}
noise v(out) Vsig lin 1 1e3 1e3 1
setplot noise1
echo "element_noise = $&onoise_rel"
.endc
.end
"""


def element_noise(tmp_path, temp, include=INCLUDE, instance=""):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    line = f".include {include}" if include else ""
    deck = tmp_path / "element.sp"
    deck.write_text(DECK.format(temp=temp, include=line, instance=instance))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = re.findall(r"^element_noise = (\S+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1 or re.search(r"error", run.stdout + run.stderr, re.I):
        raise RuntimeError(f"ngspice run failed:\n{run.stdout}\n{run.stderr}")
    return float(found[0])


def thermal(kelvin):
    return math.sqrt(4 * BOLTZMANN * kelvin * RESISTANCE)


@pytest.mark.parametrize("temp", [0, 27, 70])
def test_element_at_290k(tmp_path, temp):
    assert element_noise(tmp_path, temp) == pytest.approx(thermal(290), rel=TOLERANCE)


def test_without_the_move_reads_die_temperature(tmp_path):
    noise = element_noise(tmp_path, 70, include=None)
    assert noise == pytest.approx(thermal(343.15), rel=TOLERANCE)
    assert abs(noise / thermal(290) - 1) > 4 * TOLERANCE


def test_instance_temp_reads_27k_hot(tmp_path):
    noise = element_noise(tmp_path, 70, include=None, instance="temp=16.85")
    assert abs(noise / thermal(290) - 1) > 4 * TOLERANCE


def test_missing_include_fails(tmp_path):
    with pytest.raises(RuntimeError):
        element_noise(tmp_path, 70, include=tmp_path / "absent.inc")
