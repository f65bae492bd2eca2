# ------------------------------------------------------------------------------
# test_sensor.py  The bench sensor's leakage noise against 2qI_L
# ------------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHARGE = 1.602176634e-19
LEAKAGE = 20e-9
TAU = 500e-9

DECK = """* sensor noise known answer
.include {sensor}
.temp {temp}
Xsensor in 0 sensor il={leakage}
Vin in 0 0 ac 1
* unity transimpedance for the spectrum
Hsense spec 0 Vin 1
* ideal charge amplifier (1 pF) and CR-RC of tau, unity buffers between, its
* resistors noiseless
Fint 0 x Vin 1
Cint x 0 1p
Rint x 0 1e15 noisy=0
Ebuf1 x1 0 x 0 1
Cdiff x1 x2 1p
Rdiff x2 0 {resistor} noisy=0
Ebuf2 x3 0 x2 0 1
Rint2 x3 x4 {resistor} noisy=0
Cint2 x4 0 1p
Ebuf3 shaped 0 x4 0 1
.control
noise v(spec) vin lin 3 100k 300k
setplot noise1
let density = onoise_spectrum[1]^2
print density
noise v(shaped) vin dec 50 1 1g
setplot noise4
print onoise_total
.endc
.end
"""


def run(tmp_path, temp):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / f"sensor_{temp}.sp"
    deck.write_text(DECK.format(sensor=ROOT / "benches" / "sensor.spice", temp=temp, leakage=LEAKAGE,
                                resistor=TAU / 1e-12))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    values = dict(re.findall(r"(?m)^(density|onoise_total) = (\S+)", done.stdout))
    if done.returncode or len(values) != 2:
        pytest.fail(f"ngspice failed: {done.stdout[-600:]} {done.stderr[-600:]}")
    return float(values["density"]), float(values["onoise_total"])


@pytest.mark.parametrize("temp", [27, 70])
def test_leakage_noise_is_shot_noise(tmp_path, temp):
    density, _ = run(tmp_path, temp)
    assert density == pytest.approx(2 * CHARGE * LEAKAGE, rel=1e-3)


@pytest.mark.parametrize("temp", [27, 70])
def test_enc_through_an_ideal_crrc_is_340_electrons(tmp_path, temp):
    _, output = run(tmp_path, temp)
    # the CR-RC's peak for a step of q/Cint is q/(Cint e)
    enc = output * 1e-12 * math.e / CHARGE
    expected = math.sqrt(2 * CHARGE * LEAKAGE * TAU * math.e ** 2 / 8) / CHARGE
    assert expected == pytest.approx(339.6, abs=0.5)
    assert enc == pytest.approx(expected, rel=0.01)
