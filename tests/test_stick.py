import pytest
import yaml

from kadelo import BuildError, cdl, stick


def inverter(cases, name="INV_X1"):
    return cdl.read(cases / "cdl" / f"{name}.cdl", name)


def parse(netlist, text, cell=None):
    return stick.parse(cell or netlist.cell, yaml.safe_load(text), netlist)


INV = """
sites: 4
rows:
  n: VSS mn Y
  p: VDD mp Y
"""


def test_inverter_reads(cases):
    found = parse(inverter(cases), INV)
    assert found.sites == 4 and found.posts == [0, 4]
    assert [column.kind for column in found.rows["n"]] == ["diffusion", "gate", "diffusion"]
    assert found.rows["p"][1].device == "mp" and found.rows["p"][1].net == "A"


def test_garbled_stick(cases, tmp_path):
    folder = tmp_path / "INV_X1"
    folder.mkdir()
    (folder / "stick.yaml").write_text((cases / "sticks" / "garbled.yaml").read_text())
    with pytest.raises(BuildError, match=r"INV_X1: stick: .* is not YAML"):
        stick.load("INV_X1", inverter(cases), tmp_path)


def test_missing_stick(cases, tmp_path):
    with pytest.raises(BuildError, match="INV_X1: stick: no stick"):
        stick.load("INV_X1", inverter(cases), tmp_path)


@pytest.mark.parametrize("text, message", [
    ("- 4", "must be a mapping"),
    ("sites: 4\nshape: ring", "unknown key shape"),
    ("sites: 4\nrows:\n  n: [VSS, mn, Y]", "row n must be a string"),
    ("sites: 4\nrows:\n  x: VSS mn Y", "rows must be a mapping of n and p"),
])
def test_stick_of_the_wrong_shape(cases, text, message):
    with pytest.raises(BuildError, match=message):
        parse(inverter(cases), text)


@pytest.mark.parametrize("rows, message", [
    ("n: VSS mn Y", "device mp of the netlist is not in the stick"),
    ("n: VSS mn Y\n  p: VDD mp Y | Y mq VDD", "row p column 5: mq is neither a device nor a net"),
    ("n: VSS mn Y\n  p: VDD mp Z", "Z is neither a device nor a net of the netlist"),
    ("n: VSS mn VSS\n  p: VDD mp Y", "device mn has drain Y and source VSS, but the stick puts VSS and VSS"),
    ("n: VSS mp Y\n  p: VDD mn Y", "device mp is pMOS but stands in row n"),
    ("n: VSS A Y\n  p: VDD mp Y", "gate column between VSS and A has no device"),
    ("n: VSS mn Y mn VSS\n  p: VDD mp Y", "device mn stands twice"),
    ("n: mn Y\n  p: VDD mp Y", "device mn needs diffusion on both sides"),
    ("n: VSS mn ~Y\n  p: VDD mp Y", "uncontacted diffusion Y must lie between two gates"),
    ('n: VSS mn Y\n  p: "| VDD mp Y"', "column 0 is break in one row and diffusion in the other"),
])
def test_stick_that_disagrees_with_its_netlist(cases, rows, message):
    with pytest.raises(BuildError, match=f"INV_X1: stick: .*{message}"):
        parse(inverter(cases), f"sites: 4\nrows:\n  {rows}\n")


def test_net_missing_from_the_stick(cases):
    netlist = inverter(cases)
    netlist.ports.append("B")
    with pytest.raises(BuildError, match="INV_X1: stick: net B of the netlist is not in the stick"):
        parse(netlist, INV)


def test_finger_wider_than_its_row(cases):
    with pytest.raises(BuildError, match=r"INV_WIDE: stick: device mn is 0.985 um wide, more than its row's 0.98 um"):
        parse(inverter(cases, "INV_WIDE"), INV)


def test_finger_as_wide_as_its_row(cases):
    assert parse(inverter(cases, "INV_FULL"), INV).cell == "INV_FULL"


@pytest.mark.parametrize("sites", [0, -1, 2.5, "four", True])
def test_width_of_no_whole_sites(cases, sites):
    with pytest.raises(BuildError, match="INV_X1: stick: sites must be a whole number of one or more"):
        parse(inverter(cases), f"sites: {sites}\n")


@pytest.mark.parametrize("posts, message", [
    ("[1, 4]", "posts must rise from 0 to 4"),
    ("[0, 3]", "posts must rise from 0 to 4"),
    ("[0, 2, 2, 4]", "posts must rise from 0 to 4"),
    ("[0, 1, 4]", "posts 0 and 1 leave a ring hole of 0.18 um, under 0.21 um"),
    ("0", "posts must be a list"),
])
def test_posts(cases, posts, message):
    with pytest.raises(BuildError, match=message):
        parse(inverter(cases), f"sites: 4\nposts: {posts}\n")


def test_posts_too_far_apart_for_the_ties(cases):
    netlist = cdl.parse(".SUBCKT WIDE VDD VSS\n.ENDS\n", "WIDE")
    assert parse(netlist, "sites: 25\n").posts == [0, 25]
    with pytest.raises(BuildError, match="posts 0 and 26 leave middle-bar points more than 6.0 um from a contact"):
        parse(netlist, "sites: 26\n")


def test_one_site_cell_has_no_devices(cases):
    with pytest.raises(BuildError, match="a one-site cell draws solid ties"):
        parse(inverter(cases), "sites: 1\nrows:\n  n: VSS mn Y\n  p: VDD mp Y\n")
