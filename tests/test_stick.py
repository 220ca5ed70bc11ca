import pytest
import yaml

from kadelo import ROOT, BuildError, cdl, stick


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


# DLYP_X1 and its routes

def delay_cell(cases, b0_width=None):
    """The CDL of today's DLYP_X1 netlist, which test_pulsepath.py holds current, with the B0 NMOS resized."""
    text = (cases / "pulse_path" / "DLYP_X1.cdl").read_text()
    if b0_width is not None:
        text = text.replace("Mmn0 nf B0 VSS VSS sg13_lv_nmos W=0.3u", f"Mmn0 nf B0 VSS VSS sg13_lv_nmos W={b0_width}u")
    return cdl.parse(text, "DLYP_X1")


def delay_stick(**routes):
    data = yaml.safe_load((ROOT / "cells" / "DLYP_X1" / "stick.yaml").read_text())
    data["routes"].update(routes)
    return data


def test_delay_cell_reads(cases):
    found = stick.parse("DLYP_X1", delay_stick(), delay_cell(cases))
    assert found.rows["p"][7].pad == "^" and found.rows["n"][15].pad == ">"
    assert found.routes["B1"][1] == [stick.Point(2, "t2"), stick.Point(10, "t2", poly=True), stick.Point(10, "n")]


def test_b0_finger_wider_than_its_row(cases):
    with pytest.raises(BuildError, match="DLYP_X1: stick: device mn0 is 0.99 um wide, more than its row's 0.98 um"):
        stick.parse("DLYP_X1", delay_stick(), delay_cell(cases, 0.99))


def test_b0_finger_as_wide_as_its_row(cases):
    assert stick.parse("DLYP_X1", delay_stick(), delay_cell(cases, 0.98)).cell == "DLYP_X1"


@pytest.mark.parametrize("routes, message", [
    ({"VSS": ["0n 0p"]}, "route VSS is not a signal net of the netlist"),
    ({"Z": ["0n 0p"]}, "route Z is not a signal net"),
    ({"Y": "14n 14p"}, "route Y must be a list of paths"),
    ({"Y": []}, "route Y must be a list of paths"),
    ({"Y": ["14n 14q"]}, "route Y: 14q is not a point"),
    ({"Y": ["14n p"]}, "route Y: p is not a point"),
    ({"Y": ["14n 17p"]}, "route Y: column 17 is past the last column, 16"),
    ({"Y": ["14n"]}, "route Y: a path needs two points or more"),
    ({"Y": ["~14n 14p"]}, "route Y: a path needs two points or more and starts in Metal1"),
    ({"Y": ["14n 12p"]}, "route Y: 14n to 12p is neither straight up nor along one of"),
    ({"Y": ["14n 12n"]}, "route Y: 14n to 12n is neither straight up"),
    ({"Y": ["14t3 ~12t3"]}, "route Y: 14t3 to 12t3 is no run along t2, hp1, hp2 in poly"),
    ({"Y": ["14t2 ~14p"]}, "route Y: 14t2 to 14p is no run"),
    ({"Y": ["14t2 ~14t2"]}, "route Y: 14t2 to 14t2 is no run"),
    ({"Y": ["14n 14n"]}, "route Y: 14n to 14n goes nowhere"),
])
def test_routes_refused(cases, routes, message):
    with pytest.raises(BuildError, match=f"DLYP_X1: stick: {message}"):
        stick.parse("DLYP_X1", delay_stick(**routes), delay_cell(cases))


def test_routes_of_the_wrong_shape(cases):
    data = delay_stick()
    data["routes"] = ["Y"]
    with pytest.raises(BuildError, match="routes must be a mapping of nets to lists of paths"):
        stick.parse("DLYP_X1", data, delay_cell(cases))
