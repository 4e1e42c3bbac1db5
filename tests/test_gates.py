import pytest

from retrim import gates
from retrim.gates import NetlistError

KIT = """* two cells and a tap, as the kit writes them
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q CLK D VNB sky130_fd_pr__nfet_01v8
+ w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

NETLIST = """module top (clk,
    out,
    d);
 input clk;
 output out;
 input d;

 wire \\q[0] ;
 wire n1;

 sky130_fd_sc_hd__dfrtp_1 \\q[0]$_DFF_PN0_  (.D(d),
    .Q(\\q[0] ),
    .RESET_B(n1),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 _1_ (.A(\\q[0] ),
    .Y(n1));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 assign out = n1;
endmodule
"""


def subckt(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start:end + 1]


def test_ports_power_and_nets():
    text = gates.convert(NETLIST, KIT)
    top = subckt(text, "top")
    assert top[0] == ".subckt top clk out d vdd vss"
    # kit port order, power pins to the rails, the assign joins n1 to the port out
    assert "xq_0__DFF_PN0_ clk d out vss vss vdd vdd q_0 sky130_fd_sc_hd__dfrtp_1" in top
    assert "x_1_ q_0 vss vss vdd vdd out sky130_fd_sc_hd__inv_1" in top
    assert len(top) == 4


def test_port_order_can_be_set_and_must_match():
    assert subckt(gates.convert(NETLIST, KIT, order=["d", "clk", "out"]), "top")[0] == ".subckt top d clk out vdd vss"
    with pytest.raises(NetlistError):
        gates.convert(NETLIST, KIT, order=["d", "clk"])


def test_cells_without_devices_are_left_out_and_listed():
    text = gates.convert(NETLIST, KIT)
    assert "* left out, no devices in the kit's netlist: 1 x sky130_fd_sc_hd__tapvpwrvgnd_1" in text
    assert "TAP_1" not in text
    assert ".subckt sky130_fd_sc_hd__tapvpwrvgnd_1" not in text


def test_junction_areas_from_the_width():
    inverter = subckt(gates.convert(NETLIST, KIT), "sky130_fd_sc_hd__inv_1")
    # 0.65 um: 0.1885 um^2 and 1.88 um; 1.0 um: 0.29 um^2 and 2.58 um
    assert inverter[1].endswith("w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88")
    assert inverter[2].endswith("w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58")
    # a continuation line is read as part of its device
    flop = subckt(gates.convert(NETLIST, KIT), "sky130_fd_sc_hd__dfrtp_1")
    assert flop[1].endswith("w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42")


def test_a_cell_missing_from_the_kit_fails():
    with pytest.raises(NetlistError, match="not in the kit"):
        gates.convert(NETLIST.replace("inv_1 _1_", "inv_2 _1_"), KIT)


def test_a_statement_not_read_fails():
    with pytest.raises(NetlistError):
        gates.convert(NETLIST.replace(" assign out = n1;", " always @(posedge clk) x <= 1;"), KIT)


def test_a_constant_on_a_pin_fails():
    with pytest.raises(NetlistError, match="constant"):
        gates.convert(NETLIST.replace(".D(d)", ".D(1'b0)"), KIT)


def test_a_port_that_reaches_no_cell_fails():
    with pytest.raises(NetlistError, match="reaches no cell"):
        gates.convert(NETLIST.replace(".D(d)", ".D(n1)"), KIT)


def test_a_pin_the_cell_does_not_have_fails():
    with pytest.raises(NetlistError, match="not the cell's"):
        gates.convert(NETLIST.replace(".Y(n1)", ".Z(n1)"), KIT)


def test_the_command_fails_on_a_missing_file(tmp_path):
    assert gates.main([str(tmp_path / "none.v"), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_two_nets_with_one_spice_name_fail():
    with pytest.raises(NetlistError, match="share"):
        gates.convert(NETLIST.replace(".RESET_B(n1)", ".RESET_B(q_0)"), KIT)
