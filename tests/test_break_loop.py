import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import break_loop as bl  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_output_moves_to_new_port():
    lines = bl.break_loop(case("integ_small.spice")).splitlines()
    assert lines[0] == ".subckt integ_small_brk in vcm out ib vbat vss brk"
    assert lines[1] == "x1 vcm sum brk ib vbat vss ota"
    # The network keeps the old output net
    assert "XC1 sum out cap_cmim w=30u l=30u m=1" in lines
    assert "XCP1 out vss cparasitic C=100f" in lines
    assert lines[-1] == ".ends"
    assert not any(line.startswith(".subckt ota") for line in lines)


def test_output_port_found_by_name():
    # The same cell with an OTA whose output is its first port
    text = case("integ_small.spice").replace(".subckt ota inp inm out", ".subckt ota out inp inm")
    lines = bl.break_loop(text).splitlines()
    assert lines[1] == "x1 brk sum out ib vbat vss ota"


def test_two_amplifiers_fail():
    with pytest.raises(bl.BreakError):
        bl.break_loop(case("integ_two_otas.spice"))


def test_unclosed_subcircuit_fails():
    with pytest.raises(bl.BreakError):
        bl.break_loop(case("integ_unclosed.spice"))


def test_missing_amplifier_definition_fails():
    text = case("integ_small.spice").split(".subckt ota")[0]
    with pytest.raises(bl.BreakError):
        bl.break_loop(text)


def test_existing_break_net_fails():
    with pytest.raises(bl.BreakError):
        bl.break_loop(case("integ_small.spice").replace("XR1 in sum", "XR1 brk sum"))


def test_main(tmp_path):
    written = tmp_path / "integ_small_brk.spice"
    assert bl.main([os.path.join(CASES, "integ_small.spice"), str(written)]) == 0
    assert "x1 vcm sum brk ib vbat vss ota" in written.read_text()
    assert bl.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert bl.main([os.path.join(CASES, "tran_empty.dat"), str(tmp_path / "out.spice")]) == 1
