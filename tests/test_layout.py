import klayout.db as db
import pytest

from kadelo import BuildError, layout, template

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
    draw(tmp_path, cases, INV_X1.format(origin=0.36))


def test_device_just_past_the_post_limit(tmp_path, cases):
    with pytest.raises(BuildError, match="INV_X1: device mn comes within 0.21 um of the post at 0.00 um"):
        draw(tmp_path, cases, INV_X1.format(origin=0.355))


def test_device_past_the_right_post(tmp_path, cases):
    with pytest.raises(BuildError, match="device mn comes within 0.21 um of the post at 0.96 um"):
        draw(tmp_path, cases, INV_X1.format(origin=0.36).replace("sites: 4", "sites: 2"))


def test_net_in_two_columns(tmp_path, cases):
    with pytest.raises(BuildError, match="INV_X1: net A stands in more than one column"):
        draw(tmp_path, cases, "sites: 6\nrows:\n  n: VSS mn Y\n  p: . . VDD mp Y\n")


def test_pad_over_a_signal_net(tmp_path, cases):
    with pytest.raises(BuildError, match="INV_X1: the gate pad of A in row n stands over Y"):
        draw(tmp_path, cases, "sites: 4\nrows:\n  n: Y mn VSS\n  p: VDD mp Y\n")
