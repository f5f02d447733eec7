"""Tests of scripts/model.py: the model's parameters from the block decks' printed values."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402
import model_run  # noqa: E402


def block_values(**changes):
    """Printed values of the four decks, every one different so that a swapped name shows."""
    values = {
        "model_integ1": {"rin": 150e3, "rfb": 90e3, "c1": 22e-12},
        "model_integ2": {"r2": 500e3, "int2_ref_ratio": 0.498, "int2_cap_hz": 60e3},
        "model_carrier": {"rtri": 151e3, "ctri": 19e-12, "rdc": 1.5e6, "car_ref_ratio": 0.501},
        "model_pwm_stage": {"comp_vup": 0.022, "comp_vdown": -0.018, "dead_rise": 4.5e-9, "dead_fall": 3.8e-9,
                            "delay_rise": 22e-9, "delay_fall": 16e-9, "ron_p": 0.73, "ron_n": 0.70, "ifs": 0.0225},
    }
    # C2 12 pF and Cz 5.3 pF across R2 at 60 kHz
    ratio = bypass_ratio(500e3, 5.3e-12, 12e-12, 60e3)
    values["model_integ2"] |= {"int2_cap_re": ratio.real, "int2_cap_im": ratio.imag}
    for index, (ota, deck) in enumerate(model.OTAS.items()):
        values[deck] |= {f"{ota}_a0": 800.0 + index, f"{ota}_gbw": 3.5e6 + index, f"{ota}_ps_mag": 2.7e-3,
                         f"{ota}_ps_re": 4e-4 - index * 7e-4, f"{ota}_ps_deg": 81.0, f"{ota}_iout_source": 5e-4,
                         f"{ota}_iout_sink": 2e-5 + index * 1e-6, f"{ota}_vout_max": 1.18 - index * 0.01,
                         f"{ota}_vout_min": 0.001 * (index + 1), f"{ota}_vout_op": 0.6}
    for deck, names in changes.items():
        values[deck] |= names
    return values


def bypass_ratio(r2, cz, c2, frequency):
    """(sum - out)/(in - sum) of an ideal integ2: (1/R2 + j w Cz)/(j w C2)."""
    omega = 2 * math.pi * frequency
    return (1 / r2 + 1j * omega * cz) / (1j * omega * c2)


ELEMENTS = {"rsvcm1": 20e3, "rsvcm2": 20e3, "csvcm": 10e-12, "rsrec": 32.0, "lsrec": 100e-6}


def derived(**changes):
    params = model.parameters(block_values(**changes), 1.1, 1.26, "slow_hot", ELEMENTS)
    return {name: value for name, (value, _) in params.items()}


def test_every_parameter_of_the_interface_once():
    params = model.parameters(block_values(), 1.1, 1.26, "slow_hot", ELEMENTS)
    assert sorted(params) == sorted(model_run.PARAMETERS)
    assert sorted(model.UNITS) == sorted(model_run.PARAMETERS)
    assert params["rin"][1] == "model_integ1 .op"
    assert params["vbat"] == (1.1, "corner slow_hot")


def test_direct_parameters_and_rails():
    found = derived()
    assert (found["vbat"], found["vlogic"]) == (1.1, 1.26)
    assert (found["rin"], found["rfb"], found["c1"]) == (150e3, 90e3, 22e-12)
    assert (found["rtri"], found["rdc"], found["ctri"]) == (151e3, 1.5e6, 19e-12)
    assert (found["delay_rise"], found["delay_fall"]) == (22e-9, 16e-9)
    assert (found["dead_rise"], found["dead_fall"]) == (4.5e-9, 3.8e-9)
    assert (found["ron_p"], found["ron_n"]) == (0.73, 0.70)
    assert (found["int2_ref_ratio"], found["car_ref_ratio"]) == (0.498, 0.501)
    assert (found["vcm_r"], found["vcm_c"], found["r_load"], found["l_load"]) == (20e3, 10e-12, 32.0, 100e-6)
    assert (found["int1_a0"], found["int2_a0"], found["car_a0"]) == (800.0, 801.0, 802.0)
    assert (found["int1_vout_max"], found["car_vout_min"]) == (1.18, 0.003)


def test_integ2_capacitors_known_answer():
    c2, cz = model.integ2_capacitors(500e3, 60e3, bypass_ratio(500e3, 5.3e-12, 12e-12, 60e3))
    assert c2 == pytest.approx(12e-12) and cz == pytest.approx(5.3e-12)
    # Half the resistor doubles C2 for the same ratio
    c2, _ = model.integ2_capacitors(250e3, 60e3, bypass_ratio(500e3, 5.3e-12, 12e-12, 60e3))
    assert c2 == pytest.approx(24e-12)
    found = derived()
    assert (found["c2"], found["cz"]) == (pytest.approx(12e-12), pytest.approx(5.3e-12))


def test_integ2_capacitors_refuse_a_ratio_of_the_wrong_sign():
    ratio = bypass_ratio(500e3, 5.3e-12, 12e-12, 60e3)
    with pytest.raises(model.BenchFault):
        model.integ2_capacitors(500e3, 60e3, ratio.conjugate())
    with pytest.raises(model.BenchFault):
        model.integ2_capacitors(0, 60e3, ratio)


def test_comparator_offset_and_hysteresis():
    assert model.comparator(0.022, -0.018) == (pytest.approx(0.002), pytest.approx(0.040))
    assert model.comparator(-0.010, -0.030) == (pytest.approx(-0.020), pytest.approx(0.020))
    # Swapped thresholds are refused
    with pytest.raises(model.BenchFault):
        model.comparator(-0.018, 0.022)


@pytest.mark.parametrize("source, sink", [(5e-4, 2e-5), (2e-5, 5e-4)])
def test_output_current_is_the_lesser_either_way(source, sink):
    found = derived(model_integ1={"int1_iout_source": source, "int1_iout_sink": sink})
    assert found["int1_iout_max"] == 2e-5


def test_battery_sensitivity_is_the_signed_in_phase_part():
    found = derived()
    assert found["int1_ps"] == pytest.approx(4e-4)
    assert found["int2_ps"] == pytest.approx(-3e-4)
    assert found["car_ps"] == pytest.approx(-1e-3)


@pytest.mark.parametrize("deck, name", [("model_integ1", "rin"), ("model_carrier", "car_gbw"),
                                        ("model_pwm_stage", "ron_n")])
def test_a_missing_value_fails(deck, name):
    values = block_values()
    del values[deck][name]
    with pytest.raises(KeyError):
        model.parameters(values, 1.2, 1.2, "typ", ELEMENTS)


@pytest.mark.parametrize("changes", [
    {"model_integ1": {"rin": math.nan}},
    {"model_integ1": {"rfb": -90e3}},
    {"model_integ2": {"int2_a0": 0.0}},
    {"model_carrier": {"car_iout_sink": -1e-6}},
])
def test_a_value_out_of_its_range_fails(changes):
    with pytest.raises(model.BenchFault):
        model.parameters(block_values(**changes), 1.2, 1.2, "typ", ELEMENTS)


def test_read_block_output_refuses_missing_or_garbled_lines():
    names = model.BLOCKS["model_carrier"]
    text = "".join(f"{name} = 1.5\n" for name in names)
    assert model.ac_loop.read_values(text, names)["rtri"] == 1.5
    with pytest.raises(model.BenchFault):
        model.ac_loop.read_values(text.replace("rtri = 1.5\n", ""), names)
    with pytest.raises(model.BenchFault):
        model.ac_loop.read_values(text.replace("rtri = 1.5", "rtri = 1.5e"), names)


def test_spice_numbers():
    assert model.spice_number("20k") == 20e3
    assert model.spice_number("10p") == pytest.approx(10e-12)
    assert model.spice_number("100u") == pytest.approx(100e-6)
    assert model.spice_number("1meg") == 1e6
    assert model.spice_number("2.5m") == pytest.approx(2.5e-3)
    assert model.spice_number("32") == 32.0
    with pytest.raises(model.BenchFault):
        model.spice_number("k20")


def test_bench_elements_of_the_switching_deck():
    found = model.bench_elements((ROOT / model.BENCH_DECK).read_text())
    assert found["rsvcm1"] == 20e3 and found["rsrec"] == 32.0
    assert found["csvcm"] == pytest.approx(10e-12) and found["lsrec"] == pytest.approx(100e-6)


BENCH_TEXT = "rsvcm1 sbat svcm 20k\nrsvcm2 svcm 0 20k\ncsvcm svcm 0 10p\nrsrec srec srec_l 32\nlsrec srec_l soutn 100u\n"


@pytest.mark.parametrize("text", [
    BENCH_TEXT.replace("csvcm svcm 0 10p\n", ""),                   # missing
    BENCH_TEXT + "rsrec srec srec_l 32\n",                          # twice
    BENCH_TEXT.replace("100u", "x100"),                             # garbled
    BENCH_TEXT.replace("rsvcm2 svcm 0 20k", "rsvcm2 svcm 0 22k"),   # unequal halves
])
def test_bench_elements_refuse_a_missing_or_garbled_element(text):
    assert model.bench_elements(BENCH_TEXT)["lsrec"] == pytest.approx(100e-6)
    with pytest.raises(model.BenchFault):
        model.bench_elements(text)


def test_parameter_file_reads_back_through_the_model_runner(tmp_path):
    params = model.parameters(block_values(), 1.1, 1.26, "slow_hot", ELEMENTS)
    path = tmp_path / "model.params"
    model.write_params(params, path)
    read = model_run.read_params(str(path))
    assert read == {name: value for name, (value, _) in params.items()}


def test_rejection_error_in_both_orders():
    assert model.rejection_error(53.7, 52.2) == pytest.approx(1.5)
    assert model.rejection_error(52.2, 53.7) == pytest.approx(1.5)
