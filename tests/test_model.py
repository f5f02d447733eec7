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
        "model_integ1": {"rin": 150e3, "rin_tap": 74e3, "cf": 2.8e-12, "rfb": 90e3, "c1": 22e-12},
        "model_integ2": {"r2": 500e3, "int2_ref_ratio": 0.498, "int2_cap_hz": 60e3},
        "model_carrier": {"rtri": 151e3, "ctri": 19e-12, "rdc": 1.5e6, "car_ref_ratio": 0.501},
        "model_pwm_stage": {"comp_vup": 0.022, "comp_vdown": -0.018, "dead_rise": 4.5e-9, "dead_fall": 3.8e-9,
                            "delay_rise": 22e-9, "delay_fall": 16e-9, "ron_p": 0.73, "ron_n": 0.70, "ifs": 0.0225},
        "model_offsets": {"int1_sum_p": 0.4e-3, "int1_out_p": 0.57, "int2_sum_p": -0.9e-3, "int2_out_p": 0.60,
                          "comp_vup_p": 0.025, "comp_vdown_p": -0.017,
                          "int1_sum_n": -0.2e-3, "int1_out_n": 0.56, "int2_sum_n": 1.3e-3, "int2_out_n": 0.61,
                          "comp_vup_n": 0.021, "comp_vdown_n": -0.019},
    }
    # C2 12 pF and Cz 5.3 pF across R2 at 60 kHz
    ratio = bypass_ratio(500e3, 5.3e-12, 12e-12, 60e3)
    values["model_integ2"] |= {"int2_cap_re": ratio.real, "int2_cap_im": ratio.imag}
    for index, (ota, deck) in enumerate(model.OTAS.items()):
        values[deck] |= {f"{ota}_a0": 800.0 + index, f"{ota}_gbw": 3.5e6 + index, f"{ota}_ps_mag": 2.7e-3,
                         f"{ota}_ps_re": 4e-4 - index * 7e-4, f"{ota}_ps_im": 2.6e-3 - index * 1e-4,
                         f"{ota}_ps_hz": 10172.5, f"{ota}_ps_deg": 81.0, f"{ota}_iout_source": 5e-4,
                         f"{ota}_iout_sink": 2e-5 + index * 1e-6, f"{ota}_vout_max": 1.18 - index * 0.01,
                         f"{ota}_vout_min": 0.001 * (index + 1), f"{ota}_vout_op": 0.6}
    for deck, names in changes.items():
        values[deck] |= names
    return values


def bypass_ratio(r2, cz, c2, frequency):
    """(sum - out)/(in - sum) of an ideal integ2: (1/R2 + j w Cz)/(j w C2)."""
    omega = 2 * math.pi * frequency
    return (1 / r2 + 1j * omega * cz) / (1j * omega * c2)


ELEMENTS = {"vavcm": 0.55, "ravcm": 10e3, "cavcm": 10e-12, "rarec": 32.0, "larec": 100e-6}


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
    assert (found["rin_tap"], found["cf"]) == (74e3, 2.8e-12)
    assert (found["rtri"], found["rdc"], found["ctri"]) == (151e3, 1.5e6, 19e-12)
    assert (found["delay_rise"], found["delay_fall"]) == (22e-9, 16e-9)
    assert (found["dead_rise"], found["dead_fall"]) == (4.5e-9, 3.8e-9)
    assert (found["ron_p"], found["ron_n"]) == (0.73, 0.70)
    assert (found["int2_ref_ratio"], found["car_ref_ratio"]) == (0.498, 0.501)
    assert (found["vcm_ref"], found["vcm_r"], found["vcm_c"]) == (0.55, 10e3, 10e-12)
    assert (found["r_load"], found["l_load"]) == (32.0, 100e-6)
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


def test_ota_offset_known_answer():
    # A follower at 0.57 V with a gain of 800 stands 0.71 mV under its input
    assert model.ota_offset(0.4e-3, 0.57, 800.0) == pytest.approx(0.4e-3 + 0.57 / 800)
    assert model.ota_offset(-0.4e-3, 0.57, 1600.0) == pytest.approx(-0.4e-3 + 0.57 / 1600)
    with pytest.raises(model.BenchFault):
        model.ota_offset(0.4e-3, 0.57, 0.0)


def test_each_leg_takes_its_own_offsets():
    found = derived()
    assert found["int1_offset_p"] == pytest.approx(0.4e-3 + 0.57 / 800.0)
    assert found["int1_offset_n"] == pytest.approx(-0.2e-3 + 0.56 / 800.0)
    assert found["int2_offset_p"] == pytest.approx(-0.9e-3 + 0.60 / 801.0)
    assert found["int2_offset_n"] == pytest.approx(1.3e-3 + 0.61 / 801.0)
    assert found["comp_offset_p"] == pytest.approx(0.004)
    assert found["comp_offset_n"] == pytest.approx(0.001)
    # The hysteresis stays model_pwm_stage's
    assert found["comp_hyst"] == pytest.approx(0.040)


def test_legs_swapped_swap_their_offsets():
    values = block_values()
    swapped = {name[:-1] + ("n" if name.endswith("p") else "p"): value
               for name, value in values["model_offsets"].items()}
    found = derived()
    other = derived(model_offsets=swapped)
    for name in ("int1_offset", "int2_offset", "comp_offset"):
        assert other[f"{name}_p"] == pytest.approx(found[f"{name}_n"])
        assert other[f"{name}_n"] == pytest.approx(found[f"{name}_p"])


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


def test_supply_rate_is_the_quadrature_part_over_omega():
    # 2.6e-3 at 10172.5 Hz is an offset of 40.68 ns times the battery's rate of change
    assert model.supply_rate(2.6e-3, 10172.5) == pytest.approx(4.0679e-8, rel=1e-4)
    assert model.supply_rate(-2.6e-3, 10172.5) == pytest.approx(-4.0679e-8, rel=1e-4)
    assert model.supply_rate(2.6e-3, 20345.0) == pytest.approx(2.0340e-8, rel=1e-4)
    found = derived()
    assert found["int1_ps_rate"] == pytest.approx(2.6e-3 / (2 * math.pi * 10172.5))
    assert found["car_ps_rate"] == pytest.approx(2.4e-3 / (2 * math.pi * 10172.5))


@pytest.mark.parametrize("frequency", [0.0, -10172.5, math.nan])
def test_supply_rate_refuses_a_frequency_that_is_not_positive(frequency):
    with pytest.raises(model.BenchFault):
        model.supply_rate(2.6e-3, frequency)


def test_input_filter_sources():
    params = model.parameters(block_values(), 1.1, 1.26, "slow_hot", ELEMENTS)
    assert params["rin_tap"][1].startswith("model_integ1 .op")
    assert params["cf"][1].startswith("model_integ1 .ac")


@pytest.mark.parametrize("rin, rin_tap", [(150e3, 151e3), (150e3, 150e3)])
def test_a_tap_outside_rin_fails(rin, rin_tap):
    # A tap beyond Rin or at its far end leaves no resistor to the summing node
    with pytest.raises(model.BenchFault, match="rin_tap"):
        model.parameters(block_values(model_integ1={"rin": rin, "rin_tap": rin_tap}), 1.2, 1.2, "typ", ELEMENTS)


def test_a_tap_inside_rin_is_kept():
    found = derived(model_integ1={"rin": 151e3, "rin_tap": 150e3})
    assert (found["rin"], found["rin_tap"]) == (151e3, 150e3)


@pytest.mark.parametrize("deck, name", [("model_integ1", "rin"), ("model_integ1", "cf"),
                                        ("model_integ1", "rin_tap"), ("model_carrier", "car_gbw"),
                                        ("model_pwm_stage", "ron_n"), ("model_offsets", "int1_sum_n"),
                                        ("model_offsets", "comp_vdown_p")])
def test_a_missing_value_fails(deck, name):
    values = block_values()
    del values[deck][name]
    with pytest.raises(KeyError):
        model.parameters(values, 1.2, 1.2, "typ", ELEMENTS)


@pytest.mark.parametrize("changes", [
    {"model_integ1": {"rin": math.nan}},
    {"model_integ1": {"rfb": -90e3}},
    {"model_integ1": {"cf": -2.8e-12}},
    {"model_integ1": {"rin_tap": 0.0}},
    {"model_integ1": {"cf": math.inf}},
    {"model_integ2": {"int2_a0": 0.0}},
    {"model_carrier": {"car_iout_sink": -1e-6}},
    {"model_offsets": {"int2_out_p": math.nan}},
    {"model_offsets": {"comp_vup_n": -0.03}},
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


def block_texts():
    return {deck: (ROOT / "benches" / f"{deck}.sp").read_text() for deck in ("model_integ1", "model_integ2")}


def test_bench_elements_of_the_averaged_deck():
    found = model.bench_elements((ROOT / model.BENCH_DECK).read_text(), block_texts())
    assert found["vavcm"] == pytest.approx(0.55) and found["ravcm"] == 10e3
    assert found["cavcm"] == pytest.approx(10e-12)
    assert found["rarec"] == 32.0 and found["larec"] == pytest.approx(100e-6)


BENCH_TEXT = ("vavcm avcm_src 0 0.55\nravcm avcm_src avcm 10k\ncavcm avcm 0 10p\n"
              "rarec aoutp arec_l 32\nlarec arec_l aoutn 100u\n")
BLOCK_TEXT = "vvcm vcm_src 0 0.55\nrvcm vcm_src vcm 10k\ncvcm vcm 0 10p\n"


@pytest.mark.parametrize("text", [
    BENCH_TEXT.replace("cavcm avcm 0 10p\n", ""),                  # missing
    BENCH_TEXT + "rarec aoutp arec_l 32\n",                        # twice
    BENCH_TEXT.replace("100u", "x100"),                             # garbled
    BENCH_TEXT.replace("vavcm avcm_src 0 0.55", "vavcm avcm_src 0 dc 0.55"),
])
def test_bench_elements_refuse_a_missing_or_garbled_element(text):
    blocks = {"model_integ1": BLOCK_TEXT, "model_integ2": BLOCK_TEXT}
    assert model.bench_elements(BENCH_TEXT, blocks)["larec"] == pytest.approx(100e-6)
    with pytest.raises(model.BenchFault):
        model.bench_elements(text, blocks)


@pytest.mark.parametrize("deck", ["model_integ1", "model_integ2"])
@pytest.mark.parametrize("change", [("0.55", "0.6"), ("10k", "20k"), ("10p", "20p"), ("cvcm vcm 0 10p\n", "")])
def test_a_block_deck_with_another_mid_rail_fails(deck, change):
    blocks = {"model_integ1": BLOCK_TEXT, "model_integ2": BLOCK_TEXT}
    blocks[deck] = BLOCK_TEXT.replace(*change)
    with pytest.raises(model.BenchFault, match=deck):
        model.bench_elements(BENCH_TEXT, blocks)


def test_parameter_file_reads_back_through_the_model_runner(tmp_path):
    params = model.parameters(block_values(), 1.1, 1.26, "slow_hot", ELEMENTS)
    path = tmp_path / "model.params"
    model.write_params(params, path)
    read = model_run.read_params(str(path))
    assert read == {name: value for name, (value, _) in params.items()}


def test_rejection_error_in_both_orders():
    assert model.rejection_error(53.7, 52.2) == pytest.approx(1.5)
    assert model.rejection_error(52.2, 53.7) == pytest.approx(1.5)


# COMPARISON WITH AC_LOOP
def model_figures(**changes):
    figures = {"thd_db": -83.4, "thd_duty_step_p": 0.024, "thd_duty_step_n": 0.025,
               "psrr_db": 51.7, "psrr_leg_p_db": 44.0, "psrr_leg_n_db": 41.4,
               "psrr_duty_p": 0.274, "psrr_duty_n": 0.592, "psrr_duty_step_p": 0.0015, "psrr_duty_step_n": 0.0033}
    figures |= {f"h{order}_db": -100.0 - order for order in range(2, 11)}
    for index, path in enumerate(model_run.RIPPLE_PATHS):
        figures |= {f"psrr_{path}_db": 50.0 + index, f"psrr_leg_p_{path}_db": 45.0 + index,
                    f"psrr_leg_n_{path}_db": 40.0 + index}
    return figures | changes


def loop_figures(**changes):
    figures = {"psrr_10k_db": 49.4, "psrr_leg_p_db": 43.9, "psrr_leg_n_db": 40.4,
               "duty_p_avg": 0.281, "duty_n_avg": 0.593}
    for index, path in enumerate(model.ac_loop.PATHS):
        figures |= {f"psrr_{path}_db": 60.0 + index, f"psrr_leg_p_{path}_db": 55.0 + index,
                    f"psrr_leg_n_{path}_db": 52.0 + index}
    return figures | changes


def test_comparison_known_answer():
    figures = model.comparison(model_figures(), loop_figures(), model_run.RIPPLE_PATHS)
    assert figures["psrr_error_db"] == pytest.approx(2.3)
    assert figures["psrr_error_leg_p_db"] == pytest.approx(0.1)
    assert figures["psrr_error_leg_n_db"] == pytest.approx(1.0)
    assert (figures["model_psrr_leg_p_db"], figures["ac_loop_psrr_leg_n_db"]) == (44.0, 40.4)
    assert (figures["model_psrr_leg_n_filters_db"], figures["ac_loop_psrr_leg_p_carrier_db"]) == (41.0, 57.0)
    assert figures["ac_loop_psrr_leg_n_bias_db"] == 55.0
    assert "model_psrr_bias_db" not in figures
    assert (figures["model_duty_p"], figures["ac_loop_duty_n"]) == (0.274, 0.593)
    assert figures["h3_db"] == -103.0


@pytest.mark.parametrize("model_db, loop_db", [(44.0, 41.5), (41.5, 44.0)])
def test_leg_errors_in_both_orders(model_db, loop_db):
    figures = model.comparison(model_figures(psrr_leg_n_db=model_db), loop_figures(psrr_leg_n_db=loop_db),
                               model_run.RIPPLE_PATHS)
    assert figures["psrr_error_leg_n_db"] == pytest.approx(2.5)
    assert figures["psrr_error_leg_p_db"] == pytest.approx(0.1)


@pytest.mark.parametrize("side, name", [("model", "psrr_leg_p_db"), ("model", "psrr_leg_n_pwm_db"),
                                        ("loop", "psrr_10k_db"), ("loop", "psrr_leg_n_bias_db")])
def test_comparison_refuses_a_missing_figure(side, name):
    model_side, loop_side = model_figures(), loop_figures()
    del (model_side if side == "model" else loop_side)[name]
    with pytest.raises(KeyError):
        model.comparison(model_side, loop_side, model_run.RIPPLE_PATHS)
