import re

import pytest

from kadelo import ROOT, BuildError, platform
from kadelo import template as t

CASES = ROOT / "tests" / "cases" / "lef"
LEFS = sorted((ROOT / "views" / "lef").glob("*.lef"))

# the technology LEF's own Metal2 tracks, on the cell edges
TECH_TRACKS = "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"


def pin_lef(rects, use="SIGNAL", layer="Metal1"):
    """A LEF of one macro whose pin A has the given Metal1 boxes in um."""
    body = "".join("        RECT " + " ".join(str(value) for value in rect) + " ;\n" for rect in rects)
    return (f"MACRO CASE\n  SIZE 2.4 BY 5.46 ;\n  PIN A\n    USE {use} ;\n    PORT\n      LAYER {layer} ;\n"
            f"{body}    END\n  END A\nEND CASE\nEND LIBRARY\n")


def misses(text, tracks=None):
    offset, pitch = platform.read_tracks(tracks or platform.tracks_tcl())
    return platform.pin_misses(platform.read_pins(text), offset, pitch)


def test_tracks_follow_the_template():
    text = platform.tracks_tcl()
    assert platform.read_tracks(text) == (t.M2_OFFSET, t.M2_PITCH)
    assert platform.read_tracks(text, "Metal1")[1] == t.M2_PITCH
    assert re.search(rf"make_tracks Metal1 .*-y_offset {t.M1_OFFSET} -y_pitch {t.M1_PITCH}$", text, re.M)


def test_every_pin_of_every_lef_on_a_track():
    pins = {}
    for path in LEFS:
        pins.update(platform.read_pins(path.read_text(), str(path)))
    assert len(LEFS) == 11 and len(pins) == 22
    assert platform.check_lefs(LEFS, platform.tracks_tcl()) == []


def test_pin_moved_half_a_track():
    assert platform.check_lefs([CASES / "NAND2_X1_half_track.lef"], platform.tracks_tcl()) == ["NAND2_X1 A"]


def test_technology_lef_tracks_miss_the_pins():
    found = platform.check_lefs(LEFS, TECH_TRACKS)
    assert "NAND2_X1 A" in found and "DLYP_X1 A" in found and len(found) == 20


@pytest.mark.parametrize("rects, missed", [
    ([(0.135, 1.0, 0.345, 1.29)], False),        # the narrow landing exactly, on the track at 0.24
    ([(0.14, 1.0, 0.345, 1.29)], True),          # 5 nm narrower
    ([(0.135, 1.0, 0.345, 1.285)], True),        # 5 nm shorter, and too narrow for the wide landing
    ([(0.095, 1.0, 0.385, 1.21)], False),        # the wide landing exactly
    ([(0.095, 1.0, 0.385, 1.205)], True),
    ([(0.135, 1.0, 0.345, 1.15), (0.135, 1.15, 0.345, 1.29)], False),  # one landing over two boxes
    ([(0.375, 1.0, 0.585, 1.29)], True),         # between the tracks at 0.24 and 0.72
])
def test_landing_at_the_limits(rects, missed):
    assert misses(pin_lef(rects)) == (["CASE A"] if missed else [])


def test_pin_with_no_metal1_misses():
    assert misses(pin_lef([(0.135, 1.0, 0.345, 1.29)], layer="Metal2")) == ["CASE A"]


def test_supply_pins_left_out():
    assert misses(pin_lef([(0.375, 1.0, 0.585, 1.29)], use="POWER")) == []


@pytest.mark.parametrize("text, message", [
    (pin_lef([(0.135, 1.0, 0.345)]), "not four numbers"),
    (pin_lef([(0.135, 1.0, 0.345, "x")]), "not four numbers"),
    (pin_lef([(0.135, 1.0, 0.345, 1.29)]).replace("  END A\n", ""), "has no END"),
    (pin_lef([(0.135, 1.0, 0.345, 1.29)]).replace("END CASE\n", ""), "has no END"),
])
def test_garbled_lef(text, message):
    with pytest.raises(BuildError, match=message):
        platform.read_pins(text)


@pytest.mark.parametrize("text, message", [
    ("", "0 make_tracks lines for Metal2"),
    (TECH_TRACKS * 2, "2 make_tracks lines"),
    ("make_tracks Metal2 -x_offset 0.24\n", "no -x_offset and -x_pitch"),
    ("make_tracks Metal2 -x_offset a -x_pitch 0.48\n", "no -x_offset and -x_pitch"),
    ("make_tracks Metal2 -x_offset 0.24 -x_pitch 0\n", "a pitch of 0.0"),
    ("make_track Metal2 -x_offset 0.24 -x_pitch 0.48\n", "is not 'make_tracks"),
])
def test_garbled_tracks(text, message):
    with pytest.raises(BuildError, match=message):
        platform.read_tracks(text)


def test_missing_lef(tmp_path):
    with pytest.raises(BuildError, match="can't be read"):
        platform.check_lefs([tmp_path / "absent.lef"], platform.tracks_tcl())


def test_followpins_as_wide_as_the_rails():
    pdn = (ROOT / "block" / "platform" / "pdn.tcl").read_text()
    widths = re.findall(r"-layer \{Metal1\} -width \{([\d.]+)\} -followpins", pdn)
    assert [float(width) for width in widths] == [t.RAIL_WIDTH]


def test_core_on_the_tracks():
    config = (ROOT / "block" / "config.mk").read_text()
    core = [float(value) for value in re.search(r"^export CORE_AREA = (.*)$", config, re.M).group(1).split()]
    die = [float(value) for value in re.search(r"^export DIE_AREA = (.*)$", config, re.M).group(1).split()]
    assert die[:2] == [0, 0]
    for x in (core[0], core[2]):
        assert t.nm(x) % t.nm(t.SITE_WIDTH) == 0
    for y in (core[1], core[3]):
        assert t.nm(y) % t.nm(t.HEIGHT) == 0


def test_assembled_platform(tmp_path):
    build = ROOT / "build"
    cells = [path.stem for path in LEFS if path.stem != "kadelo_site"]
    lefs = [build / "lef" / "kadelo_site.lef"] + [build / "lef" / f"{cell}.lef" for cell in cells]
    gds = [build / "gds" / f"{cell}.gds" for cell in cells]
    platform.assemble(tmp_path / "platform", lefs, sorted((ROOT / "views" / "lib").glob("*.lib")), gds)
    folder = tmp_path / "platform"
    assert (folder / "make_tracks.tcl").read_text() == platform.tracks_tcl()
    assert f"<map-file>{folder.resolve() / 'sg13g2.map'}</map-file>" in (folder / "sg13g2.lyt").read_text()
    merged = (folder / "kadelo.lef").read_text()
    assert merged.count("END LIBRARY") == 1 and merged.count("\nMACRO ") == len(cells)

    # a view whose pin misses every track stops the platform
    with pytest.raises(BuildError, match="NAND2_X1 A"):
        platform.assemble(tmp_path / "moved", lefs + [CASES / "NAND2_X1_half_track.lef"],
                          [], gds)
