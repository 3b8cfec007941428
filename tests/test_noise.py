import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from model.netlist import ModelError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"
VDD = 0.6
VPRE = 0.52


# OPERATING POINT LOG

def test_operating_point_is_read():
    point = noise.operating_point((CASES / "noise_good.log").read_text(), VDD, VPRE)
    assert point["outp"] == pytest.approx(0.36912)
    assert point["xn"] == pytest.approx(0.248)
    assert point["sae"] == pytest.approx(0.5999999)


@pytest.mark.parametrize("name", ["noise_garbled.log", "noise_error.log", "noise_decided.log"])
def test_bad_operating_point_fails(name):
    with pytest.raises(ModelError):
        noise.operating_point((CASES / name).read_text(), VDD, VPRE)


def test_missing_value_fails():
    text = (CASES / "noise_good.log").read_text().replace("op_xp = 2.4800000000e-01\n", "")
    with pytest.raises(ModelError, match="op_xp"):
        noise.operating_point(text, VDD, VPRE)


def test_unfinished_run_fails():
    text = (CASES / "noise_good.log").read_text().replace("run_done = 1\n", "")
    with pytest.raises(ModelError, match="run_done"):
        noise.operating_point(text, VDD, VPRE)


def test_klu_run_fails():
    text = (CASES / "noise_good.log").read_text().replace("SPARSE 1.3", "KLU")
    with pytest.raises(ModelError, match="KLU"):
        noise.operating_point(text, VDD, VPRE)


def test_inputs_away_from_vpre_fail():
    with pytest.raises(ModelError, match="VPRE"):
        noise.operating_point((CASES / "noise_good.log").read_text(), VDD, VPRE + 0.01)


# SPECTRUM TABLE

def test_spectrum_is_read(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1.0e+00  2.0e-06  1.0e+00  1.0e-06 \n 1.0e+01  4.0e-07  1.0e+01  2.0e-07 \n")
    assert noise.spectrum(path) == [(1.0, 2e-6, 1e-6), (10.0, 4e-7, 2e-7)]


@pytest.mark.parametrize("text", [
    " 1.0e+00  2.0e-06  1.0e+00  1.0e-06 \n 1.0e+01  4.0e-07  2.0e+01  2.0e-07 \n",
    " 1.0e+00  2.0e-06  1.0e+00  1.0e-06 \n 1.0e+01  4.0e-07  1.0e+01  nan \n",
    " 1.0e+00  2.0e-06  1.0e+00  1.0e-06 \n 1.0e+01  4.0e-07  1.0e+01  2.0e-O7 \n",
    " 1.0e+00  2.0e-06  1.0e+00  1.0e-06 \n 1.0e+01  4.0e-07  1.0e+01 \n",
    "",
])
def test_bad_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        noise.spectrum(path)


# INTEGRATION WINDOW

def firing_rows(opened=1e-9, fall=1e-9):
    """The internal nodes fall linearly from VDD to 0 over FALL; the outputs stay at VDD."""
    rows = []
    for k in range(41):
        t = k * 0.1e-9
        internal = VDD * min(1.0, max(0.0, 1 - (t - opened) / fall))
        rows.append([t, VDD, t, internal, t, internal, t, VDD, t, VDD])
    return rows


def test_integration_window_of_a_linear_fall():
    # 90% at 1.1 ns and 10% at 1.9 ns, half of VDD at 1.5 ns.
    window, level = noise.integration_window(firing_rows(), VDD)
    assert window == pytest.approx(0.8e-9)
    assert level == pytest.approx(VDD / 2)


def test_nodes_that_never_fall_fail():
    rows = firing_rows(opened=10e-9)
    with pytest.raises(ModelError, match="90%"):
        noise.integration_window(rows, VDD)


# INTEGRATION

# Flicker noise of 1e-12 V^2/Hz at 1 Hz down to 100 Hz, then white at 1e-14 V^2/Hz.
FLICKER = 1e-12
TABLE = [(1.0, math.sqrt(FLICKER)), (10.0, math.sqrt(FLICKER / 10)), (100.0, math.sqrt(FLICKER / 100)),
         (1000.0, math.sqrt(FLICKER / 100)), (10000.0, math.sqrt(FLICKER / 100))]


def test_integral_of_flicker_and_white_noise():
    # 1e-12 ln(100) below the corner and 1e-14 (5000 - 100) above it.
    expected = FLICKER * math.log(100) + FLICKER / 100 * (5000 - 100)
    assert noise.integrate(TABLE, 5000.0) == pytest.approx(expected, rel=1e-9)


def test_integral_of_white_noise_alone():
    assert noise.integrate(TABLE[2:], 10000.0) == pytest.approx(1e-14 * 9900, rel=1e-9)


@pytest.mark.parametrize("high", [1.0, 20000.0])
def test_bandwidth_outside_the_sweep_fails(high):
    with pytest.raises(ModelError):
        noise.integrate(TABLE, high)
