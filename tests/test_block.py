import json

import klayout.db as db
import pytest

from kadelo import BuildError, block

LEF = """MACRO INV_X1
  SIZE 1.92 BY 5.46 ;
END INV_X1
MACRO FILL1
  SIZE 0.48 BY 5.46 ;
END FILL1
MACRO TAP
  SIZE 0.48 BY 5.46 ;
END TAP
END LIBRARY
"""

ROWS = ["ROW ROW_0 KadeloSite 4800 5460 N DO 10 BY 1 STEP 480 0 ;",
        "ROW ROW_1 KadeloSite 4800 10920 FS DO 10 BY 1 STEP 480 0 ;"]
COMPONENTS = [("u1", "INV_X1"), ("u2", "INV_X1"), ("tap_0", "TAP"), ("tap_1", "TAP"),
              ("fill_0", "FILL1"), ("fill_1", "FILL1"), ("fill_2", "FILL1")]

# two rows of ten sites: 4.8 x 10.92 um of core, 2 x 10.4832 + 2 x 2.6208 um2 placed
CORE_AREA = 4.8 * 10.92
PLACED = 2 * 1.92 * 5.46 + 2 * 0.48 * 5.46


# 100 um of Metal2 and 83 um of Metal3, a via and a patch, which add no length
NETS = """NETS 1 ;
    - a ( u1 Y ) ( u2 A ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 2000 0 ) ( * 102000 )
      NEW Metal3 ( 1000 102000 ) ( 84000 * )
      NEW Metal1 ( 1000 2000 ) Via1_XY
      NEW Metal2 ( 84000 102000 ) RECT ( -100 -570 100 0 )  ;
END NETS"""


def write_def(path, rows=ROWS, components=COMPONENTS, count=None, nets=NETS):
    lines = ["VERSION 5.8 ;", "DESIGN pe_edge ;", "UNITS DISTANCE MICRONS 1000 ;",
             "DIEAREA ( 0 0 ) ( 14400 21840 ) ;", *rows, f"COMPONENTS {count or len(components)} ;"]
    lines += [f"    - {name} {master} + PLACED ( 0 0 ) N ;" for name, master in components]
    lines += ["END COMPONENTS", nets, "END DESIGN", ""]
    path.write_text("\n".join(lines))


def write_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pe_edge")
    metal = top.shapes(layout.layer(*block.METAL2))
    for box in boxes:
        metal.insert(db.Box(*box))
    layout.write(str(path))


def flow(tmp_path, metal2=((0, 0, 360, 400), (1000, 0, 1360, 395), (2000, 0, 2200, 4000)), **changes):
    """A flow folder as OpenROAD-flow-scripts leaves it, with the figures that the report reads."""
    results, logs = tmp_path / "results" / block.RUN, tmp_path / "logs" / block.RUN
    results.mkdir(parents=True)
    logs.mkdir(parents=True)
    write_def(results / "6_final.def")
    write_gds(results / "6_final.gds", metal2)
    route = {"detailedroute__route__wirelength": 183, "detailedroute__route__drc_errors": 0}
    final = {"finish__design__die__area": 14.4 * 21.84, "finish__design__core__area": CORE_AREA,
             "finish__design__instance__area": PLACED, "finish__design__instance__count": 4}
    for key, value in changes.items():
        (route if key.startswith("detailedroute") else final)[key] = value
    (logs / "5_2_route.json").write_text(json.dumps({k: v for k, v in route.items() if v is not None}))
    (logs / "6_report.json").write_text(json.dumps({k: v for k, v in final.items() if v is not None}))
    (logs / "2_1_floorplan.log").write_text("OpenROAD 26Q2 \nFeatures included\n")
    (logs / "1_2_yosys.log").write_text("Yosys 0.69+post (git sha1 v0.69)\n")
    lef = tmp_path / "kadelo.lef"
    lef.write_text(LEF)
    return tmp_path, lef


def test_figures(tmp_path):
    found = block.figures(*flow(tmp_path))
    assert found["counts"] == {"INV_X1": 2, "TAP": 2, "FILL1": 3}
    assert found["core"] == pytest.approx((4.8, 10.92))
    assert found["rows"] == 2 and found["sites"] == 10
    assert found["utilisation"] == pytest.approx(PLACED / CORE_AREA)
    assert (found["wire_um"], found["violations"]) == (183, 0)
    assert (found["openroad"], found["yosys"]) == ("26Q2", "0.69+post")

    text = block.report(found)
    assert text.index("| INV_X1 | 2 |") < text.index("| FILL1 | 3 |") < text.index("| TAP | 2 |")
    assert "| utilisation, fill left out | 50.0 % |" in text


def test_core_width_from_the_row_step(tmp_path):
    # a row of ten 0.96 um steps is twice as wide, whatever the narrowest cell
    folder, lef = flow(tmp_path, finish__design__core__area=2 * CORE_AREA)
    write_def(folder / "results" / block.RUN / "6_final.def", rows=[row.replace("STEP 480", "STEP 960") for row in ROWS])
    assert block.figures(folder, lef)["core"] == pytest.approx((9.6, 10.92))


def test_rows_in_either_order(tmp_path):
    folder, lef = flow(tmp_path)
    write_def(folder / "results" / block.RUN / "6_final.def", rows=ROWS[::-1])
    assert block.figures(folder, lef)["core"] == pytest.approx((4.8, 10.92))


@pytest.mark.parametrize("routed, passes", [(185, True), (186, False), (181, True), (180, False)])
def test_wire_length_against_the_def(tmp_path, routed, passes):
    # the DEF holds 183 um, and the router's figure may stray by 1 um and 1 %
    folder = flow(tmp_path, detailedroute__route__wirelength=routed)
    if passes:
        assert block.figures(*folder)["wire_um"] == routed
    else:
        with pytest.raises(BuildError, match="the DEF's segments 183.00 um"):
            block.figures(*folder)


def test_def_without_nets(tmp_path):
    folder, lef = flow(tmp_path)
    write_def(folder / "results" / block.RUN / "6_final.def", nets="")
    with pytest.raises(BuildError, match="no NETS section"):
        block.figures(folder, lef)


def test_metal2_at_and_under_the_area(tmp_path):
    # 0.36 x 0.40 um is exactly M2.d's 0.144 um2, 0.36 x 0.395 um is 0.1422 um2
    assert block.figures(*flow(tmp_path))["small_metal2"] == 1


def test_metal2_islands_joined_are_one_shape(tmp_path):
    found = block.figures(*flow(tmp_path, metal2=((0, 0, 360, 200), (0, 200, 360, 395))))
    assert (found["small_metal2"], found["metal2"]) == (1, 1)


@pytest.mark.parametrize("change, message", [
    ({"detailedroute__route__drc_errors": None}, "gives no detailedroute__route__drc_errors"),
    ({"detailedroute__route__wirelength": "183"}, "not a number"),
    ({"finish__design__core__area": 2 * CORE_AREA}, "finish__design__core__area is"),
    ({"finish__design__instance__area": PLACED * 1.01}, "finish__design__instance__area is"),
    ({"finish__design__instance__count": 7}, "finish__design__instance__count is"),
    ({"finish__design__die__area": None}, "gives no finish__design__die__area"),
])
def test_flow_figures_refused(tmp_path, change, message):
    with pytest.raises(BuildError, match=message):
        block.figures(*flow(tmp_path, **change))


def test_def_refused(tmp_path):
    folder, lef = flow(tmp_path)
    path = folder / "results" / block.RUN / "6_final.def"
    write_def(path, count=8)
    with pytest.raises(BuildError, match="lists 7 components where its header says 8"):
        block.figures(folder, lef)
    write_def(path, components=COMPONENTS + [("u3", "NAND2_X1")])
    with pytest.raises(BuildError, match="places NAND2_X1, which the platform's LEF lacks"):
        block.figures(folder, lef)
    write_def(path, rows=[])
    with pytest.raises(BuildError, match="no ROW lines"):
        block.figures(folder, lef)
    write_def(path, rows=[row.replace(" STEP 480 0 ;", "") for row in ROWS])
    with pytest.raises(BuildError, match="no ROW lines"):
        block.figures(folder, lef)
    path.unlink()
    with pytest.raises(BuildError, match="can't be read"):
        block.figures(folder, lef)


def test_garbled_and_missing_logs(tmp_path):
    folder, lef = flow(tmp_path)
    logs = folder / "logs" / block.RUN
    (logs / "1_2_yosys.log").write_text("nothing here\n")
    with pytest.raises(BuildError, match="names no tool version"):
        block.figures(folder, lef)
    (logs / "5_2_route.json").write_text("{not json")
    with pytest.raises(BuildError, match="5_2_route.json can't be read"):
        block.figures(folder, lef)
    (logs / "5_2_route.json").unlink()
    with pytest.raises(BuildError, match="can't be read"):
        block.figures(folder, lef)


def test_missing_gds(tmp_path):
    folder, lef = flow(tmp_path)
    (folder / "results" / block.RUN / "6_final.gds").unlink()
    with pytest.raises(BuildError, match="pe_edge: no GDS at .*6_final.gds"):
        block.figures(folder, lef)
