import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import devices, equations, netlist, sensitivity, spice  # noqa: E402
from model.netlist import ModelError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"


# EQUATIONS

def test_pelgrom_of_input_device():
    assert equations.pelgrom(3.9, 4.0, 1.0) == pytest.approx(1.95)


def test_pair_is_root_two_of_device():
    assert equations.pair_sigma(1.95) == pytest.approx(2.7577, abs=1e-4)


def test_latch_attenuation_at_80_mv():
    # 10^(-0.08 / 0.15) = 10^-0.5333
    assert equations.latch_attenuation(0.08, 0.075) == pytest.approx(0.29286, abs=1e-5)
    assert equations.latch_attenuation(0.0, 0.075) == 1.0


def test_offset_term_takes_magnitude_of_sensitivity():
    assert equations.offset_term(-0.5, 2e-3) == pytest.approx(1.4142e-3, abs=1e-7)
    assert equations.offset_term(0.5, 2e-3) == equations.offset_term(-0.5, 2e-3)


def test_terms_add_in_power():
    assert equations.root_sum([3.0, 4.0]) == pytest.approx(5.0)


def test_current_factor_of_input_device():
    # 0.5 %um over 2 um, 4 nm over 4 um, 2 nm over 1 um
    expected = math.sqrt(0.0025 ** 2 + 0.001 ** 2 + 0.002 ** 2)
    assert equations.current_factor_sigma(0.005, 0.004, 0.002, 4.0, 1.0) == pytest.approx(expected)
    assert expected == pytest.approx(3.354e-3, abs=1e-6)


def test_untrimmed_read_failure_at_two_sigma():
    # 10 mV against 3 mV offset and 4 mV noise is two sigma of 5 mV
    assert equations.read_failure_untrimmed(0.010, 0.003, 0.004) == pytest.approx(0.02275, abs=1e-5)


def test_trimmed_read_failure():
    # A step of zero leaves the noise alone.
    assert equations.read_failure_trimmed(3e-3, 1e-9, 1e-3) == pytest.approx(equations.normal_tail(3.0), rel=1e-3)
    # Over a 2 mV step, the mean of Q(x) for x from 2 to 4, whose integral is x Q(x) - phi(x).
    def integral(x):
        return x * equations.normal_tail(x) - math.exp(-x * x / 2) / math.sqrt(2 * math.pi)
    hand = (integral(4.0) - integral(2.0)) / 2
    assert hand == pytest.approx(4.2418e-3, rel=1e-3)
    assert equations.read_failure_trimmed(3e-3, 2e-3, 1e-3) == pytest.approx(hand, rel=1e-3)
    assert equations.read_failure_trimmed(3e-3, 2e-3, 1e-3) > equations.normal_tail(3.0)


def test_trimmed_read_failure_needs_noise():
    with pytest.raises(ValueError):
        equations.read_failure_trimmed(3e-3, 2e-3, 0.0)


# NETLIST

def test_sizes_from_design_parameters():
    body = netlist.subcircuit((CASES / "amplifier.spice").read_text(), "sense_amp")[1]
    found = netlist.devices(body, netlist.design_parameters(CASES / "design.spice"))
    assert found["xtail"].width == pytest.approx(2e-6) and found["xtail"].length == pytest.approx(0.26e-6)
    assert found["xinp"].width == pytest.approx(4e-6) and found["xinp"].length == pytest.approx(1e-6)
    assert found["xlpp"].polarity == "pmos" and found["xinn"].polarity == "nmos"


def test_unknown_size_parameter_fails():
    with pytest.raises(ModelError):
        netlist.evaluate("{sa_wide}", {"sa_win": 4e-6})


def test_missing_subcircuit_fails():
    with pytest.raises(ModelError):
        netlist.subcircuit((CASES / "amplifier.spice").read_text(), "output_latch")


def test_probe_shifts_the_right_gate_the_right_way():
    text = netlist.probe((CASES / "amplifier.spice").read_text(), "sense_amp", ["xinp", "xlpp"],
                         netlist.design_parameters(CASES / "design.spice"))
    lines = text.splitlines()
    device_lines = [line for line in lines if line.startswith("x")]
    assert all(line.endswith("mm_ok=0") for line in device_lines)
    # An NMOS gets its gate lowered, a PMOS raised, and the partner is untouched.
    assert "vxinp_dv g_xinp inp {-dv_xinp}" in lines
    assert "vxlpp_dv g_xlpp outp {dv_xlpp}" in lines
    assert any(line.startswith("xinp xp g_xinp tail vss sg13_lv_nmos w={4.000000e-06*(1+db_xinp)}") for line in lines)
    assert any(line.startswith("xinn xn inn tail vss sg13_lv_nmos") for line in lines)


def test_probe_of_missing_device_fails():
    with pytest.raises(ModelError):
        netlist.probe((CASES / "amplifier.spice").read_text(), "sense_amp", ["xlnp"],
                      netlist.design_parameters(CASES / "design.spice"))


# LOGS

def test_good_log():
    assert spice.figures((CASES / "devices_good.log").read_text(), ["run_done"]) == {"run_done": 1.0}


@pytest.mark.parametrize("name", ["devices_error.log", "devices_garbled.log", "devices_truncated.log"])
def test_bad_log_fails(name):
    with pytest.raises(ModelError):
        spice.figures((CASES / name).read_text(), ["run_done"])


def test_table_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("0 1e-9 0 2e-9\n0.005 1.1e-9 0.005\n")
    with pytest.raises(ModelError):
        spice.table(path, 4)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("\n")
    with pytest.raises(ModelError):
        spice.table(path, 4)


# DEVICE SPREAD

def synthetic_sweep(device, offsets, slope):
    """Exponential currents whose threshold at 100 nA W/L sits at 0.3 V plus each offset."""
    level = devices.I_UNIT * device.width / device.length
    voltages = [k * devices.STEP for k in range(121)]
    rows = []
    for voltage in voltages:
        row = []
        for offset in offsets:
            row += [voltage, level * 10 ** ((voltage - 0.3 - offset) / slope)]
        rows.append(row)
    return rows


def test_threshold_spread_and_slope(monkeypatch):
    device = netlist.Device("xinp", ["xp", "inp", "tail", "vss"], "sg13_lv_nmos", 4e-6, 1e-6)
    monkeypatch.setattr(devices, "INSTANCES", 4)
    offsets = [0.0, 0.002, -0.002, 0.004, -0.004]     # instance 0 is the undrawn one
    found = devices.analyse(synthetic_sweep(device, offsets, 0.08), [device])
    size = found[devices.label(device)]
    assert size["sigma_vt"] == pytest.approx(0.003651, abs=1e-5)   # sample sigma of +-2, +-4 mV
    assert size["slope"] == pytest.approx(0.08, rel=1e-3)
    assert size["vt"] == pytest.approx(0.3, abs=1e-6)


def test_sweep_that_never_reaches_the_criterion_fails(monkeypatch):
    device = netlist.Device("xinp", ["xp", "inp", "tail", "vss"], "sg13_lv_nmos", 4e-6, 1e-6)
    monkeypatch.setattr(devices, "INSTANCES", 2)
    rows = synthetic_sweep(device, [0.0, 0.001, 0.9], 0.08)
    with pytest.raises(ModelError):
        devices.analyse(rows, [device])


# SENSITIVITY READ-OUT

SPREADS = {"xinp": (0.002, 0.0025), "xlnp": (0.004, 0.0), "xlpp": (0.0026, 0.0), "xrop": (0.008, 0.0),
           "xfp": (0.0035, 0.0), "xtpp": (0.006, 0.0)}


def growing_rows(equivalents, systematic=0.0002):
    """Output differences of every copy growing as its input-referred differential would."""
    rows = []
    for k in range(60):
        time = k * 1e-9
        gain = 3.0 * math.exp(k / 6)
        row = []
        for copy in sensitivity.copies(SPREADS):
            row += [time, gain * (equivalents.get(copy.name, 0.0) - systematic)]
        rows.append(row)
    return rows


def test_sensitivities_from_output_differences():
    # A device moved by +spread with sensitivity s acts as an input of -s times the spread.
    equivalents = {"ref_p": sensitivity.VIN, "ref_m": -sensitivity.VIN,
                   "vt_xinp_p": -0.8 * 0.002, "vt_xinp_m": 0.8 * 0.002,
                   "vt_xlnp_p": -0.4 * 0.004, "vt_xlnp_m": 0.4 * 0.004,
                   "vt_xtpp_p": 0.2 * 0.006, "vt_xtpp_m": -0.2 * 0.006,
                   "beta_xinp_p": 0.05 * 0.0025, "beta_xinp_m": -0.05 * 0.0025,
                   "trim_step": 0.0035}
    found = sensitivity.sensitivities(growing_rows(equivalents), 0.6, SPREADS)
    assert found["vt_xinp"] == pytest.approx(0.8)
    assert found["vt_xlnp"] == pytest.approx(0.4)
    assert found["vt_xtpp"] == pytest.approx(-0.2)
    assert found["beta_xinp"] == pytest.approx(-0.05)
    assert found["vt_xrop"] == pytest.approx(0.0, abs=1e-9)
    # The systematic offset of every copy cancels, and a positive code reads as a positive step.
    assert found["trim_step"] == pytest.approx(0.0035)


def test_every_copy_sits_on_the_read_column():
    amplifier = (ROOT / "cells" / "sense_amp.spice").read_text()
    loads = (CASES / "column_loads.spice").read_text()
    spreads = {device: (0.004, 0.01) for device in sensitivity.PAIRS}
    text = sensitivity.deck("* header", amplifier + loads, 0.6, 0.08, False, spreads, design=ROOT / "design" / "design.spice")
    assert "vvpre vpre 0 0.520000000" in text
    for copy in sensitivity.copies(spreads):
        n = copy.name
        # Column 0 selected, precharge and write enable off, and no lumped input capacitor.
        assert (f"xmux_{n} bl0_{n} blb0_{n} bl1_{n} blb1_{n} bl2_{n} blb2_{n} bl3_{n} blb3_{n} "
                f"vdd 0 0 0 0 vdd vdd vdd inp_{n} inn_{n} vdd vpre vdd 0 column_mux_nominal") in text
        assert f"xpre_{n} bl0_{n} blb0_{n} vdd vpre vdd precharge_nominal" in text
        assert f"xwrite_{n} inp_{n} inn_{n} 0 0 vdd 0 write_driver_nominal" in text
        assert f"cinp_{n}" not in text
    assert ".subckt column_mux_nominal" in text


def test_reference_that_never_parts_fails():
    rows = growing_rows({}, systematic=0.0)
    with pytest.raises(ModelError):
        sensitivity.sensitivities(rows, 0.6, SPREADS)


# COMPOSITION

def test_prediction_pairs_each_spread_with_its_own_sensitivity(monkeypatch, tmp_path):
    from model import amplifier
    netlist_text = (CASES / "amplifier.spice").read_text()
    sizes = {"nmos_4x1": 0.002, "pmos_1x1": 0.003}
    monkeypatch.setattr(sensitivity, "PAIRS", {"xinp": ("xinn", "input pair"), "xlpp": ("xlpn", "latch PMOS")})
    monkeypatch.setattr(sensitivity, "CURRENT_FACTOR", ())
    monkeypatch.setattr(amplifier.sensitivity, "PAIRS", sensitivity.PAIRS)
    monkeypatch.setattr(amplifier, "design_parameters", lambda design: netlist.design_parameters(CASES / "design.spice"))
    monkeypatch.setattr(amplifier.devices, "measure", lambda header, probed, vdd, folder: {
        devices.label(device): {"sigma_vt": sizes[devices.label(device)], "slope": 0.075, "vt": 0.3}
        for device in probed})
    monkeypatch.setattr(amplifier.sensitivity, "measure", lambda *args, **kwargs: {"vt_xinp": 0.8, "vt_xlpp": 0.1})
    monkeypatch.setattr(amplifier, "kit_statistics", lambda header: {"nmos": (0.005, 0.004, 0.002),
                                                                      "pmos": (0.0033, 0.004, 0.002)})
    found = amplifier.predict("", netlist_text, 0.6, 0.08, False, tmp_path, latch="xlpp")
    # 0.8 * sqrt(2) * 2 mV and 0.1 * sqrt(2) * 3 mV
    assert found.terms["vt_xinp"] == pytest.approx(2.2627e-3, abs=1e-7)
    assert found.terms["vt_xlpp"] == pytest.approx(0.4243e-3, abs=1e-7)
    assert found.sigma == pytest.approx(math.hypot(2.2627e-3, 0.4243e-3), abs=1e-7)
    assert found.attenuation == pytest.approx(0.29286, abs=1e-5)
