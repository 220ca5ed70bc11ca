import klayout.db as db
import pytest
import yaml

from kadelo import ROOT, BuildError, layout, template

INV_X1 = "sites: 4\norigin: {origin}\nrows:\n  n: VSS mn Y\n  p: VDD mp Y\n"


def draw(tmp_path, cases, stick, cell="INV_X1"):
    (tmp_path / cell).mkdir(exist_ok=True)
    (tmp_path / cell / "stick.yaml").write_text(stick)
    return layout.generate(cell, cases / "cdl" / f"{cell}.cdl", folder=tmp_path)


def region(drawn, cell, layer):
    return db.Region(drawn.cell(cell).begin_shapes_rec(drawn.layer(*layer))).merged()


def labels(drawn, cell):
    shapes = drawn.cell(cell).shapes(drawn.layer(8, 25))
    return {shape.text_string: shape.text_pos for shape in shapes.each() if shape.is_text()}


def test_inverter(tmp_path, cases):
    drawn = draw(tmp_path, cases, INV_X1.format(origin=0.54))
    assert set(labels(drawn, "INV_X1")) == {"A", "Y", "VDD", "VSS"}
    assert region(drawn, "INV_X1", (189, 4)).bbox() == db.Box(0, 0, 1920, 5460)
    gates = region(drawn, "INV_X1", (5, 0)) & region(drawn, "INV_X1", (1, 0))
    assert sorted(box.bbox().height() for box in gates.each()) == [740, 1120]


@pytest.mark.parametrize("pin", ["A", "Y"])
def test_signal_pins_take_a_via_on_a_metal2_track(tmp_path, cases, pin):
    drawn = draw(tmp_path, cases, INV_X1.format(origin=0.54))
    point = labels(drawn, "INV_X1")[pin]
    track = (point.x - template.nm(template.M2_OFFSET)) / template.nm(template.M2_PITCH)
    assert track == int(track)
    reach = template.nm(template.VIA1 / 2 + template.VIA1_ENCLOSURE)
    via = db.Box(point.x - reach, point.y - reach, point.x + reach, point.y + reach)
    assert (db.Region(via) - region(drawn, "INV_X1", (8, 2))).is_empty()


def test_device_at_the_post_limit(tmp_path, cases):
    # no signal pins, so that no Via1 landing pulls the straps together
    (tmp_path / "INV_X1.cdl").write_text((cases / "cdl" / "INV_X1.cdl").read_text().replace("INV_X1 A Y VDD VSS", "INV_X1 VDD VSS"))
    (tmp_path / "INV_X1").mkdir()
    (tmp_path / "INV_X1" / "stick.yaml").write_text(INV_X1.format(origin=0.36))
    layout.generate("INV_X1", tmp_path / "INV_X1.cdl", folder=tmp_path)


def test_device_just_past_the_post_limit(tmp_path, cases):
    with pytest.raises(BuildError, match="INV_X1: device mn comes within 0.21 um of the post at 0.00 um"):
        draw(tmp_path, cases, INV_X1.format(origin=0.355))


def test_device_past_the_right_post(tmp_path, cases):
    with pytest.raises(BuildError, match="device mn comes within 0.21 um of the post at 0.96 um"):
        draw(tmp_path, cases, INV_X1.format(origin=0.36).replace("sites: 4", "sites: 2"))


NAND2_X1 = "sites: 5\norigin: 0.57\nrows:\n  n: VSS mnb ~x mna{pad} Y\n  p: VDD mpb Y mpa> VDD\n"
TIEHL = "sites: 5\norigin: 0.57\nrows:\n  n: VSS mn L mnd> VSS\n  p: VDD mpd H mp> VDD\n"


def pieces(drawn, cell, net):
    """The merged Metal1 pieces that hold the label of net."""
    point = labels(drawn, cell)[net]
    mark = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return region(drawn, cell, (8, 0)).interacting(mark)


def contacts_under(drawn, cell, net):
    return region(drawn, cell, (6, 0)) & pieces(drawn, cell, net)


def test_series_stack(tmp_path, cases):
    drawn = draw(tmp_path, cases, NAND2_X1.format(pad=">"), "NAND2_X1")
    nmos = region(drawn, "NAND2_X1", (1, 0)) & db.Region(db.Box(300, 500, 2100, 1480))
    assert nmos.count() == 1
    gates = region(drawn, "NAND2_X1", (5, 0)) & nmos
    assert gates.count() == 2
    # the shared node between the gates has no contact
    between = db.Region(db.Box(gates.bbox().left, 500, gates.bbox().right, 1480)) - gates
    assert (region(drawn, "NAND2_X1", (6, 0)) & between).is_empty()


def test_net_in_two_columns(tmp_path, cases):
    drawn = draw(tmp_path, cases, NAND2_X1.format(pad=">"), "NAND2_X1")
    output = pieces(drawn, "NAND2_X1", "Y")
    assert output.count() == 1
    columns = {box.bbox().center().x for box in contacts_under(drawn, "NAND2_X1", "Y").each()}
    rows = {box.bbox().center().y < 2460 for box in contacts_under(drawn, "NAND2_X1", "Y").each()}
    assert len(columns) == 2 and rows == {True, False}
    assert pieces(drawn, "NAND2_X1", "A").count() == 1 and pieces(drawn, "NAND2_X1", "B").count() == 1


def test_net_joined_along_the_pad_band(tmp_path, cases):
    drawn = draw(tmp_path, cases, TIEHL, "TIEHL")
    for net in ("H", "L"):
        found = pieces(drawn, "TIEHL", net)
        assert found.count() == 1
        assert len({box.bbox().center().x for box in contacts_under(drawn, "TIEHL", net).each()}) == 2


def test_nets_that_would_cross(tmp_path, cases):
    with pytest.raises(BuildError, match="NAND2_X1: net A stands in columns 2 and 4, and none lets it cross the middle bars"):
        draw(tmp_path, cases, NAND2_X1.format(pad="<"), "NAND2_X1")


def test_join_blocked_inside_the_row(tmp_path):
    # the PMOS finger on the right has the gate pad over its drain, so Y must cross VDD inside the row
    (tmp_path / "INV_P2.cdl").write_text(".SUBCKT INV_P2 A Y VDD VSS\nMmn Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u\n"
                                         "Mmp1 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u\nMmp2 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u\n.ENDS\n")
    (tmp_path / "INV_P2").mkdir()
    (tmp_path / "INV_P2" / "stick.yaml").write_text("sites: 5\norigin: 0.57\nrows:\n  n: Y mn> VSS\n  p: Y mp1> VDD mp2> Y\n")
    with pytest.raises(BuildError, match="INV_P2: net Y can't be joined from column 4 to its strap in column 0 in row p"):
        layout.generate("INV_P2", tmp_path / "INV_P2.cdl", folder=tmp_path)


def test_pad_over_a_signal_net(tmp_path, cases):
    with pytest.raises(BuildError, match="INV_X1: net Y stands in columns 0 and 2, and none lets it cross"):
        draw(tmp_path, cases, "sites: 4\nrows:\n  n: Y mn VSS\n  p: VDD mp Y\n")


def test_pins_at_the_metal1_space(tmp_path, cases):
    # A and Y widened over their Metal2 tracks, exactly M1_SPACE apart
    drawn = draw(tmp_path, cases, INV_X1.format(origin=0.425))
    a, y = pieces(drawn, "INV_X1", "A"), pieces(drawn, "INV_X1", "Y")
    assert a.separation_check(y, template.nm(template.M1_SPACE)).is_empty()
    assert not a.separation_check(y, template.nm(template.M1_SPACE) + 1).is_empty()


def test_pins_just_under_the_metal1_space(tmp_path, cases):
    # A's nearer track brings it within M1_SPACE of Y, and the farther one of the VSS post strap
    with pytest.raises(BuildError, match="INV_X1: pin A at x = 0.570 um can't be widened over a Metal2 track"):
        draw(tmp_path, cases, INV_X1.format(origin=0.42))


def test_narrow_gate_beside_a_wider_device(tmp_path, cases):
    # TIEHL's diode-connected fingers are narrower than the fingers they share a drain with
    drawn = draw(tmp_path, cases, TIEHL, "TIEHL")
    # below mnd's Activ, where only its poly endcap and mn's wider Activ remain
    window = db.Region(db.Box(300, 800, 2100, 970))
    activ, poly = region(drawn, "TIEHL", (1, 0)), region(drawn, "TIEHL", (5, 0))
    field, activ = (poly - activ) & window, activ & window
    space = template.nm(template.POLY_TO_ACTIV)
    assert field.count() == 1 and activ.count() == 1
    assert field.separation_check(activ, space).is_empty()
    assert not field.separation_check(activ, space + 1).is_empty()


def test_read_cell(tmp_path):
    drawn = db.Layout()
    drawn.dbu = 0.001
    drawn.create_cell("INV_X1")
    drawn.write(str(tmp_path / "INV_X1.gds"))
    found, top = layout.read_cell("INV_X1", tmp_path / "INV_X1.gds")
    assert top.name == "INV_X1" and found.dbu == 0.001

    with pytest.raises(BuildError, match="TAP: .* holds no cell TAP"):
        layout.read_cell("TAP", tmp_path / "INV_X1.gds")
    with pytest.raises(BuildError, match="INV_X1: no GDS at"):
        layout.read_cell("INV_X1", tmp_path / "none.gds")
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file")
    with pytest.raises(BuildError, match="INV_X1: .*garbled.gds can't be read"):
        layout.read_cell("INV_X1", tmp_path / "garbled.gds")
    coarse = db.Layout()
    coarse.dbu = 0.005
    coarse.create_cell("INV_X1")
    coarse.write(str(tmp_path / "coarse.gds"))
    with pytest.raises(BuildError, match="database unit of 0.005 um, not 0.001"):
        layout.read_cell("INV_X1", tmp_path / "coarse.gds")


def test_pin_takes_the_farther_track_when_the_nearer_is_blocked(tmp_path, cases):
    # Y at 1.36 um: the track at 1.20 um brings it within M1_SPACE of A, so it takes 1.68 um
    drawn = draw(tmp_path, cases, INV_X1.format(origin=0.70).replace("sites: 4", "sites: 5"))
    assert labels(drawn, "INV_X1")["Y"].x == 1680
    assert pieces(drawn, "INV_X1", "Y").separation_check(pieces(drawn, "INV_X1", "A"),
                                                         template.nm(template.M1_SPACE)).is_empty()


@pytest.mark.parametrize("width, bottom", [(0.36, 500), (0.37, 1110)])
def test_narrow_nmos_sits_at_the_row_bottom(tmp_path, width, bottom):
    # under NMOS_TOP_MIN no contact fits below the strap of a gate pad over the source
    (tmp_path / "INV_X1.cdl").write_text(f".SUBCKT INV_X1 A Y VDD VSS\nMmn Y A VSS VSS sg13_lv_nmos W={width}u L=0.13u\n"
                                         "Mmp Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u\n.ENDS\n")
    (tmp_path / "INV_X1").mkdir()
    (tmp_path / "INV_X1" / "stick.yaml").write_text(INV_X1.format(origin=0.54))
    drawn = layout.generate("INV_X1", tmp_path / "INV_X1.cdl", folder=tmp_path)
    nmos = region(drawn, "INV_X1", (1, 0)) & db.Region(db.Box(300, 400, 1700, 1600))
    assert nmos.bbox().bottom == bottom
    assert not (region(drawn, "INV_X1", (6, 0)) & nmos).is_empty()


# DLYP_X1: routes, poly runs, pad-less gates

DLYP_CDL = "pulse_path/DLYP_X1.cdl"     # the CDL of today's netlist, which test_pulsepath.py holds current


def dlyp_stick(**routes):
    """The committed DLYP_X1 stick, with some routes replaced."""
    data = yaml.safe_load((ROOT / "cells" / "DLYP_X1" / "stick.yaml").read_text())
    data["routes"].update(routes)
    return yaml.safe_dump(data)


def draw_dlyp(tmp_path, cases, stick=None, cdl_text=None):
    (tmp_path / "DLYP_X1").mkdir(exist_ok=True)
    (tmp_path / "DLYP_X1" / "stick.yaml").write_text(stick or dlyp_stick())
    (tmp_path / "DLYP_X1.cdl").write_text(cdl_text or (cases / DLYP_CDL).read_text())
    return layout.generate("DLYP_X1", tmp_path / "DLYP_X1.cdl", folder=tmp_path)


def test_delay_cell(tmp_path, cases):
    drawn = draw_dlyp(tmp_path, cases)
    found = labels(drawn, "DLYP_X1")
    assert set(found) == {"A", "B0", "B1", "Y", "VDD", "VSS"}
    for pin in ("A", "B0", "B1", "Y"):
        assert (found[pin].x - template.nm(template.M2_OFFSET)) % template.nm(template.M2_PITCH) == 0
        assert pieces(drawn, "DLYP_X1", pin).count() == 1
    # the B1 jumper between the middle bars is contacted at both ends, and each run above
    # the PMOS at one end, where the other joins a gate
    poly, contacts = region(drawn, "DLYP_X1", (5, 0)), region(drawn, "DLYP_X1", (6, 0))
    for (low, high), count in ((template.JUMPER_POLY, 2), (template.HIGH_POLY["hp1"], 1), (template.HIGH_POLY["hp2"], 1)):
        band = poly & db.Region(db.Box(0, template.nm(low), 6240, template.nm(high)))
        runs = band.interacting(contacts)
        assert runs.count() == 1 and (contacts & runs).count() == count


def test_b0_finger_as_wide_as_its_row_draws(tmp_path, cases):
    # the planted fault dlyp_b0_finger must still build
    text = (cases / DLYP_CDL).read_text().replace("Mmn0 nf B0 VSS VSS sg13_lv_nmos W=0.3u", "Mmn0 nf B0 VSS VSS sg13_lv_nmos W=0.98u")
    drawn = draw_dlyp(tmp_path, cases, cdl_text=text)
    gates = region(drawn, "DLYP_X1", (5, 0)) & region(drawn, "DLYP_X1", (1, 0))
    assert 980 in {box.bbox().height() for box in gates.each()}


def test_gates_off_the_activ_that_a_neighbour_adds(tmp_path, cases):
    # nf between mn1b (0.30 um, at the row's bottom) and mnx (0.80 um, at its top): each gate's poly
    # keeps POLY_TO_ACTIV from the part of the column that only the other device's Activ covers
    drawn = draw_dlyp(tmp_path, cases)
    activ, poly = region(drawn, "DLYP_X1", (1, 0)), region(drawn, "DLYP_X1", (5, 0))
    space = template.nm(template.POLY_TO_ACTIV)
    # x windows from mn1b's gate to mnx's, in the strip under mnx's Activ and above mn1b's
    gates = (poly & activ & db.Region(db.Box(3800, 500, 5000, 1480))).each()
    left, right = sorted(box.bbox().center().x for box in gates if box.bbox().height() in (300, 800))[-2:]
    for window in (db.Box(left + 100, 400, right + 100, 670), db.Box(left - 100, 810, right - 100, 1480)):
        field, near = (poly - activ) & db.Region(window), activ & db.Region(window)
        assert not field.is_empty() and not near.is_empty()
        assert field.separation_check(near, space).is_empty()
        assert not field.separation_check(near, space + 1).is_empty()


@pytest.mark.parametrize("routes, message", [
    ({"Y": ["13n 13p"]}, "route Y reaches column 13 in row n, where Y has no contact or gate pad"),
    ({"B1": ["2n 2p"]}, "net B1 is drawn in 2 pieces that its Metal1 and poly do not join"),
    ({"B0N": ["4n 4p 4hp1 ~9hp1"]}, "route B0N ends its poly on the gate of mp1a, which is B1N"),
    ({"B0N": ["4n 4p 4hp2 ~7hp2"]}, "the poly of B0N and B1N come within 0.18 um of each other"),
    ({"hf": ["8p 8t3 12t3 12p"]}, "the Metal1 of hf and nf come within 0.18 um of each other near x = 3.755"),
    ({"B0N": ["4n 4p 4hp1 ~7hp1", "7p 7ppad"]}, "route B0N reaches column 7 in row p, where B0N has no"),
])
def test_routes_that_can_not_be_drawn(tmp_path, cases, routes, message):
    with pytest.raises(BuildError, match=message):
        draw_dlyp(tmp_path, cases, dlyp_stick(**routes))


def test_poly_run_near_activ(tmp_path, cases, monkeypatch):
    # hp1 lowered to 0.01 um above the 0.45 um PMOS
    monkeypatch.setitem(template.HIGH_POLY, "hp1", (3.90, 4.20))
    with pytest.raises(BuildError, match="DLYP_X1: a poly run comes within 0.07 um of Activ"):
        draw_dlyp(tmp_path, cases)


@pytest.mark.parametrize("width, bottom", [(0.67, True), (0.68, False)])
def test_strip_at_the_bottom_where_a_column_would_split(tmp_path, cases, width, bottom):
    # mn0 between two 0.30 um fingers at the row's bottom: under 0.68 um at the top it would not
    # meet their Activ, so the whole strip moves down and each column stays one piece
    text = (cases / DLYP_CDL).read_text().replace("Mmn0 nf B0 VSS VSS sg13_lv_nmos W=0.3u",
                                                  f"Mmn0 nf B0 VSS VSS sg13_lv_nmos W={width}u")
    drawn = draw_dlyp(tmp_path, cases, cdl_text=text)
    nmos = region(drawn, "DLYP_X1", (1, 0)) & db.Region(db.Box(1550, 400, 5900, 1600))
    assert nmos.count() == 1
    gates = region(drawn, "DLYP_X1", (5, 0)) & nmos
    finger = next(box.bbox() for box in gates.each() if box.bbox().height() == template.nm(width))
    assert (finger.bottom == 500) == bottom and (finger.top == 1480) != bottom


def test_port_without_a_pad_or_route(tmp_path, cases):
    with pytest.raises(BuildError, match="INV_X1: port A has no Metal1 strap to take its pin"):
        draw(tmp_path, cases, "sites: 4\norigin: 0.54\nrows:\n  n: VSS mn^ Y\n  p: VDD mp^ Y\n")


def boxes(**nets):
    return {net: db.Region(db.Box(*corners)) for net, corners in nets.items()}


@pytest.mark.parametrize("gap, close", [(180, False), (179, True), (0, True)])
def test_closest_nets_at_the_space(gap, close):
    found = layout.closest_nets(boxes(A=(0, 0, 160, 1000), Y=(160 + gap, 0, 320 + gap, 1000)), 0.18)
    assert (found is not None) == close
    if close:
        assert found[:2] == ("A", "Y")


@pytest.mark.parametrize("order", [("B", "A", "C"), ("C", "B", "A")])
def test_closest_nets_named_in_order(order):
    # A and B are 0.10 um apart, B and C 0.05 um: the first pair by name is reported either way
    corners = {"A": (0, 0, 160, 1000), "B": (260, 0, 420, 1000), "C": (470, 0, 630, 1000)}
    found = layout.closest_nets(boxes(**{net: corners[net] for net in order}), 0.18)
    assert found[:2] == ("A", "B")


# B A A B: the stacked input crosses the output in a poly jumper between the middle bars

def draw_committed(tmp_path, cases, cell, stick=None):
    (tmp_path / cell).mkdir(exist_ok=True)
    (tmp_path / cell / "stick.yaml").write_text(stick or (ROOT / "cells" / cell / "stick.yaml").read_text())
    return layout.generate(cell, cases / "pulse_path" / f"{cell}.cdl", folder=tmp_path)


@pytest.mark.parametrize("cell", ["NAND2_X2", "NOR2_X2"])
def test_stacked_input_crosses_the_output(tmp_path, cases, cell):
    drawn = draw_committed(tmp_path, cases, cell)
    assert set(labels(drawn, cell)) == {"A", "B", "Y", "VDD", "VSS"}
    poly, contacts = region(drawn, cell, (5, 0)), region(drawn, cell, (6, 0))
    low, high = (template.nm(value) for value in template.JUMPER_POLY)
    jumper = (poly & db.Region(db.Box(0, low, 3360, high))).interacting(contacts)
    assert jumper.count() == 1 and (contacts & jumper).count() == 3
    # Y's strap runs over the jumper without a contact, and B's Metal1 comes in three pieces
    # that only the jumper joins
    output = pieces(drawn, cell, "Y")
    assert not (output & jumper).is_empty() and (output & jumper & contacts).is_empty()
    metal = region(drawn, cell, (8, 0))
    assert metal.interacting(contacts & jumper).count() == 3


def test_pin_keeps_clear_of_its_own_jumper_landing(tmp_path, cases):
    # B's strap beside the landing at column 6 would leave 0.165 um of notch if widened into its pin
    drawn = draw_committed(tmp_path, cases, "NAND2_X2")
    assert labels(drawn, "NAND2_X2")["B"].x == 720
    metal = region(drawn, "NAND2_X2", (8, 0))
    assert metal.space_check(template.nm(template.M1_SPACE)).is_empty()


def test_jumper_without_room_for_its_contact(tmp_path, cases):
    stick = (ROOT / "cells" / "NAND2_X2" / "stick.yaml").read_text().replace("~6t2 ~8t2 8n, 6t2 6p", "~4t2 ~8t2 8n, 6t2 6p")
    with pytest.raises(BuildError, match="NAND2_X2: the poly jumper of B has no room for its contact at column 4 "
                                         "on t2: the Metal1 of Y comes within 0.18 um"):
        draw_committed(tmp_path, cases, "NAND2_X2", stick)


@pytest.mark.parametrize("gap, fails", [(180, False), (179, True)])
def test_jumper_landing_at_the_metal1_space(gap, fails):
    drawing = layout.Drawing("CELL")
    drawing.metal = boxes(B=(0, 2380, 260, 2540), Y=(260 + gap, 1500, 420 + gap, 3400))
    drawing.landings = [("B", 3, "t2", db.Box(0, 2380, 260, 2540))]
    stick = type("Stick", (), {"cell": "CELL"})
    if fails:
        with pytest.raises(BuildError, match="CELL: the poly jumper of B has no room for its contact at column 3"):
            layout.check_landings(drawing, stick)
    else:
        layout.check_landings(drawing, stick)


@pytest.mark.parametrize("gap, fails", [(180, False), (179, True)])
def test_notch_in_one_net(gap, fails):
    # two straps of Y joined at the top, with a notch of gap between them
    metal = db.Region(db.Box(0, 0, 160, 1000)) + db.Region(db.Box(160 + gap, 0, 320 + gap, 1000)) \
        + db.Region(db.Box(0, 1000, 320 + gap, 1160))
    stick = type("Stick", (), {"cell": "CELL"})
    if fails:
        with pytest.raises(BuildError, match="CELL: the Metal1 of Y comes within 0.18 um of itself"):
            layout.check_notches(stick, {"Y": metal}, 0.18, "Metal1")
    else:
        layout.check_notches(stick, {"Y": metal}, 0.18, "Metal1")
