import pytest

from kadelo import BuildError, cdl


def test_reads_an_inverter(cases):
    netlist = cdl.read(cases / "cdl" / "INV_X1.cdl", "INV_X1")
    assert netlist.ports == ["A", "Y", "VDD", "VSS"]
    assert netlist.directions == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    assert netlist.devices["mn"] == cdl.Device("mn", "n", "Y", "A", "VSS", "VSS", 0.74, 0.13)
    assert netlist.nets == {"A", "Y", "VDD", "VSS"}


@pytest.mark.parametrize("text, message", [
    ("", "does not begin with .SUBCKT"),
    (".SUBCKT INV_X2 A Y VDD VSS\n.ENDS\n", "holds INV_X2, not INV_X1"),
    (".SUBCKT INV_X1 A Y VDD VSS\n", "does not end with .ENDS"),
    (".SUBCKT INV_X1 A Y VDD VSS\nR1 A Y 1k\n.ENDS\n", "no kit MOS device"),
    (".SUBCKT INV_X1 A Y VDD VSS\nMmn Y A VSS VSS nokit_nmos W=0.74u L=0.13u\n.ENDS\n", "no kit MOS device"),
    (".SUBCKT INV_X1 A Y VDD VSS\nMmn Y A VSS VSS sg13_lv_nmos W=0.74 L=0.13u\n.ENDS\n", "size it can't read"),
    (".SUBCKT INV_X1 A Y VDD VSS\nMmn Y A VSS VSS sg13_lv_nmos W=1u L=0.13u\nMmn Y A VSS VSS sg13_lv_nmos W=1u L=0.13u\n.ENDS\n",
     "device mn twice"),
])
def test_refuses(text, message):
    with pytest.raises(BuildError, match=f"INV_X1: .*{message}"):
        cdl.parse(text, "INV_X1")


def test_garbled_file(cases):
    with pytest.raises(BuildError, match="no kit MOS device"):
        cdl.read(cases / "cdl" / "garbled.cdl", "INV_X1")


def test_missing_file(tmp_path):
    with pytest.raises(BuildError, match="INV_X1: no CDL"):
        cdl.read(tmp_path / "INV_X1.cdl", "INV_X1")
