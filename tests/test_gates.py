import pytest

from sevrow.gates import GateError, kit_subcircuits, main, subcircuit

KIT = """\
* cells
.subckt cell_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB nfet w=1 l=0.15
X1 Y A VPWR VPB pfet w=2 l=0.15
.ends

.subckt cell_tie VGND VNB VPB VPWR HI
+ LO
XR0 VGND LO res w=1 l=1
XR1 HI VPWR res w=1 l=1
.ends

.subckt cell_fill VGND VNB VPB VPWR
.ends
"""

NETLIST = """\
module ctrl (clk, q, VDD, VSS);
 input clk;
 output [1:0] q;
 inout VDD;
 inout VSS;

 wire net1;
 // a comment
 cell_inv \\first$inv  (.A(clk), .Y(net1), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
 cell_inv second (.A(net1),
    .Y(q[0]),
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
 cell_tie tie (.HI(q[1]), .LO(), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
 cell_fill filler (.VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
endmodule
"""

PINS = ["clk", "q0", "q1", "VDD", "VSS"]


def test_kit_subcircuits_read_pins_and_devices():
    cells = kit_subcircuits(KIT)
    assert cells["cell_inv"] == (["A", "VGND", "VNB", "VPB", "VPWR", "Y"], 2)
    assert cells["cell_tie"] == (["VGND", "VNB", "VPB", "VPWR", "HI", "LO"], 2)
    assert cells["cell_fill"] == (["VGND", "VNB", "VPB", "VPWR"], 0)


def test_cells_follow_the_kit_pin_order():
    lines = subcircuit(NETLIST, KIT, PINS).splitlines()
    assert ".subckt ctrl clk q0 q1 VDD VSS" in lines
    assert "xfirst_inv clk VSS VSS VDD VDD net1 cell_inv" in lines
    assert "xsecond net1 VSS VSS VDD VDD q0 cell_inv" in lines
    assert "xtie VSS VSS VDD VDD q1 tie_LO_open cell_tie" in lines
    assert lines[-1] == ".ends"


def test_cells_without_devices_are_listed_not_placed():
    text = subcircuit(NETLIST, KIT, PINS)
    assert "xfiller" not in text
    assert "1 cell_fill" in text.splitlines()[2]
    assert "3 cells" in text.splitlines()[1]


def test_pin_order_is_the_callers():
    text = subcircuit(NETLIST, KIT, ["q1", "q0", "clk", "VSS", "VDD"], name="ctrl_cells")
    assert ".subckt ctrl_cells q1 q0 clk VSS VDD" in text


def test_pins_must_match_the_ports():
    with pytest.raises(GateError, match="missing \\['q1'\\]"):
        subcircuit(NETLIST, KIT, ["clk", "q0", "VDD", "VSS"])


def test_unknown_cell_fails():
    with pytest.raises(GateError, match="cell_nand"):
        subcircuit(NETLIST.replace("cell_inv second", "cell_nand second"), KIT, PINS)


def test_unknown_pin_fails():
    with pytest.raises(GateError, match="no pin Z"):
        subcircuit(NETLIST.replace(".Y(q[0])", ".Z(q[0])"), KIT, PINS)


def test_assign_fails():
    text = NETLIST.replace("endmodule", " assign q[1] = net1;\nendmodule")
    with pytest.raises(GateError, match="assign"):
        subcircuit(text, KIT, PINS)


def test_constant_connection_fails():
    with pytest.raises(GateError, match="1'b0"):
        subcircuit(NETLIST.replace(".A(net1)", ".A(1'b0)"), KIT, PINS)


def test_nets_that_fold_together_fail():
    text = NETLIST.replace(".Y(net1), .VGND", ".Y(NET1), .VGND")
    with pytest.raises(GateError, match="both become"):
        subcircuit(text, KIT, PINS)


def test_net_named_ground_fails():
    with pytest.raises(GateError, match="global ground"):
        subcircuit(NETLIST.replace("net1", "gnd"), KIT, PINS)


def test_truncated_netlist_fails():
    with pytest.raises(GateError, match="unterminated"):
        subcircuit(NETLIST[:NETLIST.index("cell_fill")] + "cell_fill filler (.VGND(VSS)", KIT, PINS)


def test_command_writes_the_subcircuit(tmp_path):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "ctrl.v").write_text(NETLIST)
    main([str(tmp_path / "ctrl.v"), str(tmp_path / "ctrl.spice"), "--pins", " ".join(PINS),
          "--cells", str(tmp_path / "kit.spice")])
    assert "xsecond net1 VSS VSS VDD VDD q0 cell_inv" in (tmp_path / "ctrl.spice").read_text()


def test_command_fails_on_a_missing_netlist(tmp_path):
    (tmp_path / "kit.spice").write_text(KIT)
    with pytest.raises(SystemExit) as exit_info:
        main([str(tmp_path / "none.v"), str(tmp_path / "ctrl.spice"), "--pins", " ".join(PINS),
              "--cells", str(tmp_path / "kit.spice")])
    assert exit_info.value.code == 1
    assert not (tmp_path / "ctrl.spice").exists()
