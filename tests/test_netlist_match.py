# ============================================================================
# test_netlist_match.py    top-level netlist parser and comparison
# ============================================================================

import pytest

from analysis import netlist_match
from analysis.netlist_match import NetlistError

PORTS = {
    "bottom_switch": ["vin", "vref", "bot", "s_bot", "s_conv", "d", "vdd", "vss"],
    "vcm_decap": ["vcm", "vdd", "vss"],
}

REFERENCE = """\
* reference
.subckt bidrel vdda vss vin vref vcm
xbot7 vin vref b7 s_bot s_conv d7  vdda vss bottom_switch weight=128
xdecap vcm vdda vss vcm_decap
.ends bidrel
"""

# same circuit: other order, case, continuation, spaces around '='
DRAWN = """\
** sch_path: bidrel.sch
.subckt bidrel vdda vss
+ vin vref vcm
*.PININFO vdda:B vss:B
XDECAP vcm vdda vss VCM_DECAP
xbot7 vin vref b7 s_bot
+ s_conv d7 vdda vss bottom_switch weight = 128
.ends
.end
"""


def compared(drawn, reference=REFERENCE):
    return netlist_match.compare(netlist_match.read_subckt(reference),
                                 netlist_match.read_subckt(drawn), PORTS)


def test_same_circuit_matches():
    drawn = netlist_match.read_subckt(DRAWN)
    assert drawn.ports == ["vdda", "vss", "vin", "vref", "vcm"]
    assert drawn.instances["xbot7"].nets == ["vin", "vref", "b7", "s_bot", "s_conv", "d7", "vdda", "vss"]
    assert drawn.instances["xbot7"].parameters == {"weight": "128"}
    assert compared(DRAWN) == []


def test_swapped_nets_name_instance_and_pin():
    drawn = DRAWN.replace("xbot7 vin vref b7 s_bot", "xbot7 vref vin b7 s_bot")
    assert compared(drawn) == [
        "xbot7 pin vin: net vin in the reference, vref in the schematic",
        "xbot7 pin vref: net vref in the reference, vin in the schematic",
    ]


def test_halved_weight_fails():
    drawn = DRAWN.replace("weight = 128", "weight=64")
    assert compared(drawn) == ["xbot7 parameter weight: 128 in the reference, 64 in the schematic"]


def test_missing_parameter_fails():
    drawn = DRAWN.replace(" weight = 128", "")
    assert compared(drawn) == ["xbot7 parameter weight: 128 in the reference, absent in the schematic"]


def test_instance_and_subcircuit_differences():
    drawn = DRAWN.replace("XDECAP", "xdecap2")
    assert compared(drawn) == ["xdecap: missing from the schematic", "xdecap2: not in the reference"]
    drawn = DRAWN.replace("VCM_DECAP", "bottom_switch")
    assert compared(drawn) == ["xdecap: subcircuit vcm_decap in the reference, bottom_switch in the schematic"]


def test_pin_count_and_ports_fail():
    drawn = DRAWN.replace("XDECAP vcm vdda vss", "XDECAP vcm vdda")
    assert compared(drawn) == ["xdecap: 2 nets in the schematic, vcm_decap has 3 ports"]
    drawn = DRAWN.replace("+ vin vref vcm", "+ vref vin vcm")
    assert compared(drawn) == ["bidrel ports: reference vdda vss vin vref vcm, schematic vdda vss vref vin vcm"]


def test_unknown_subcircuit_fails():
    with pytest.raises(NetlistError, match="no port list for subcircuit vcm_decap"):
        netlist_match.compare(netlist_match.read_subckt(REFERENCE), netlist_match.read_subckt(DRAWN),
                              {"bottom_switch": PORTS["bottom_switch"]})


@pytest.mark.parametrize("text, message", [
    ("", "empty netlist"),
    ("* comments only\n\n", "empty netlist"),
    (DRAWN.replace(".ends\n.end\n", ""), "cut off"),
    (DRAWN.replace("xbot7 vin", "r1 a b 1k\nxbot7 vin"), "not a subcircuit instance"),
    ("+ vin\n" + DRAWN, "continuation with no line before it"),
    (DRAWN.replace(".subckt bidrel", ".subckt other"), "not bidrel"),
    (DRAWN + ".subckt vcm_decap vcm vdd vss\n.ends\n", "a second .subckt"),
    (DRAWN.replace(".end\n", ".param step=1\n"), "outside .subckt bidrel"),
    (DRAWN.replace("weight = 128", "weight=128 s_bot"), "follows the parameters"),
    (DRAWN.replace("XDECAP vcm vdda vss VCM_DECAP", "XDECAP"), "has no subcircuit"),
    (DRAWN.replace(".subckt bidrel vdda vss\n+ vin vref vcm\n", ".subckt bidrel\n")
     .replace("XDECAP vcm vdda vss VCM_DECAP\nxbot7 vin vref b7 s_bot\n+ s_conv d7 vdda vss bottom_switch weight = 128\n", ""),
     "holds no instance"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        netlist_match.read_subckt(text)


def test_read_ports_drops_parameters():
    text = ".subckt bottom_switch vin vref bot s_bot s_conv d vdd vss weight=1\n.ends\n" \
           ".SUBCKT sky130_fd_sc_hd__buf_2 A VGND VNB\n+ VPB VPWR X\n.ENDS\n"
    assert netlist_match.read_ports(text) == {
        "bottom_switch": PORTS["bottom_switch"],
        "sky130_fd_sc_hd__buf_2": ["a", "vgnd", "vnb", "vpb", "vpwr", "x"],
    }


def test_main_reports_and_fails(tmp_path, capsys):
    reference = tmp_path / "reference.spice"
    reference.write_text(REFERENCE)
    ports = tmp_path / "ports.spice"
    ports.write_text(".subckt bottom_switch vin vref bot s_bot s_conv d vdd vss weight=1\n.ends\n"
                     ".subckt vcm_decap vcm vdd vss\n.ends\n")
    drawn = tmp_path / "drawn.spice"

    drawn.write_text(DRAWN)
    arguments = [str(drawn), "--reference", str(reference), "--ports", str(ports)]
    assert netlist_match.main(arguments) == 0
    assert "2 instances, 0 differences" in capsys.readouterr().out

    drawn.write_text(DRAWN.replace("b7 s_bot", "b6 s_bot"))
    assert netlist_match.main(arguments) == 1
    output = capsys.readouterr().out
    assert "xbot7 pin bot: net b7 in the reference, b6 in the schematic" in output
    assert "2 instances, 1 differences" in output


def test_main_missing_files_fail(tmp_path, capsys):
    ports = tmp_path / "ports.spice"
    ports.write_text(".subckt vcm_decap vcm vdd vss\n.ends\n")
    assert netlist_match.main([str(tmp_path / "absent.spice"), "--reference", str(ports),
                               "--ports", str(ports)]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert netlist_match.main([str(ports), "--ports", str(tmp_path / "absent.spice")]) == 1
    assert "no such port file" in capsys.readouterr().err
