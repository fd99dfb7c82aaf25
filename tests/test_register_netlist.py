import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import register_netlist  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def converted(verilog=None, spef=None):
    capacitance = register_netlist.parse_spef(spef) if spef is not None else None
    text = register_netlist.subcircuit(
        verilog if verilog is not None else case("register_small.v"), case("register_cells.spice"), "/kit/cells.spice",
        capacitance,
    )
    return text.splitlines()


def test_cells_in_the_kit_pin_order():
    lines = converted()
    assert lines[0] == ".include /kit/cells.spice"
    assert lines[2] == (
        ".subckt jt_code_reg rst_n we din7 din6 din5 din4 din3 din2 din1 din0 frame load en busy "
        "code7 code6 code5 code4 code3 code2 code1 code0 run connect VDD VSS"
    )
    assert "xholding_3___DFF_PN0_ holding_3_ we din3 rst_n VDD VSS flop_cell" in lines
    assert "xoutput1 code3 holding_3_ VDD VSS buf_cell" in lines
    assert "x_5_ run en VDD VSS buf_cell" in lines
    assert lines[-1] == ".ends jt_code_reg"


def test_assign_keeps_the_port_and_constants_reach_the_supply():
    lines = converted()
    assert "xtie busy VDD VDD VSS buf_cell" in lines
    assert "xspare xspare_Q_open load busy rst_n VDD VSS flop_cell" in lines


def test_net_capacitance_in_farads():
    lines = converted(spef=case("register_small.spef"))
    assert "cw0 code3 VSS 4e-16" in lines
    assert "cw1 holding_3_ VSS 2.5e-15" in lines


def test_femtofarad_unit_is_scaled():
    capacitance = register_netlist.parse_spef(case("register_small.spef").replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert capacitance["holding[3]"] == pytest.approx(2.5e-18)
    assert capacitance["code[3]"] == pytest.approx(4e-19)


@pytest.mark.parametrize(
    "change",
    [
        lambda text: text.replace("buf_cell _5_", "nand_cell _5_"),
        lambda text: text.replace(".A(en));", ".A(en))"),
        lambda text: text.replace(" input [7:0] din;", " input [7:1] din;"),
        lambda text: text.replace(" assign busy = net1;", " assign busy = run;"),
        lambda text: text.replace(".A(en))", ".B(en))"),
        lambda text: text.replace("module jt_code_reg", "module jt_code_register"),
        lambda text: text.replace("endmodule", ""),
    ],
)
def test_garbled_netlist_fails(change):
    with pytest.raises(register_netlist.NetlistError):
        converted(verilog=change(case("register_small.v")))


@pytest.mark.parametrize(
    "change",
    [
        lambda text: text.replace("*C_UNIT 1 PF\n", ""),
        lambda text: text.replace("*D_NET *2 0.0004", "*D_NET *2 0.4x"),
        lambda text: text.replace("*2 code[3]", "*2 code[9]"),
    ],
)
def test_garbled_parasitics_fail(change):
    with pytest.raises(register_netlist.NetlistError):
        converted(spef=change(case("register_small.spef")))


def test_missing_input_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert register_netlist.main([str(tmp_path / "absent.v"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
