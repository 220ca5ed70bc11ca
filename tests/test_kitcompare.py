import os
import re

import pytest

from kadelo import liberty, ROOT, BuildError, kitcompare as kc

SLEWS_NS = (0.01, 0.02, 0.04)
LOADS_PF = (0.001, 0.002)


def header(time='"1ns"', load="(1, pf)", leakage='"1pW"', lower=20, upper=80, derate=1):
    attributes = {"time_unit": time, "capacitive_load_unit": load, "leakage_power_unit": leakage,
                  "nom_voltage": 1.2, "nom_temperature": 25,
                  "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
                  "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
                  "slew_lower_threshold_pct_rise": lower, "slew_lower_threshold_pct_fall": lower,
                  "slew_upper_threshold_pct_rise": upper, "slew_upper_threshold_pct_fall": upper,
                  "slew_derate_from_library": derate}
    lines = []
    for key, value in attributes.items():
        lines.append(f"  {key} {value};" if key == "capacitive_load_unit" else f"  {key} : {value};")
    return "\n".join(lines)


def template(name, slews, loads, load_first=False):
    variables = ["input_net_transition", "total_output_net_capacitance"]
    indices = [slews, loads]
    if load_first:
        variables.reverse()
        indices.reverse()
    return (f"  lu_table_template ({name}) {{\n"
            f"    variable_1 : {variables[0]};\n    variable_2 : {variables[1]};\n"
            f"    index_1 (\"{', '.join(f'{value:.12g}' for value in indices[0])}\");\n"
            f"    index_2 (\"{', '.join(f'{value:.12g}' for value in indices[1])}\");\n  }}\n")


def rows(values):
    return ", ".join(f'"{", ".join(f"{value:.12g}" for value in line)}"' for line in values)


def inverter(name, tables, template_name="t3x2", cap=0.003, leaks=(40.0, 80.0), when=("!A", "A"),
             load_first=False):
    """An inverter whose tables are {kind: values[slew][load]} in the library's time unit."""
    groups = []
    for kind in kc.TIMING:
        values = tables[kind]
        if load_first:
            values = [list(line) for line in zip(*values)]
        groups.append(f"        {kind} ({template_name}) {{ values ({rows(values)}); }}")
    body = "\n".join(groups)
    return f"""  cell ({name}) {{
    area : 5.0;
    cell_leakage_power : {(leaks[0] + leaks[1]) / 2:g};
    leakage_power () {{ value : {leaks[0]:g}; when : "{when[0]}"; }}
    leakage_power () {{ value : {leaks[1]:g}; when : "{when[1]}"; }}
    pin (A) {{ direction : input; capacitance : {cap:g}; rise_capacitance : {cap * 1.02:g};
      fall_capacitance : {cap * 0.98:g}; }}
    pin (Y) {{
      direction : output;
      function : "!A";
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;
{body}
      }}
    }}
  }}
"""


def plane(scale=1.0, offset=0.0):
    """A table that is linear in slew and load, so bilinear interpolation is exact on it."""
    return [[scale * (10 * slew + 20 * load) + offset for load in LOADS_PF] for slew in SLEWS_NS]


def timing(scale=1.0):
    return {"cell_rise": plane(scale, 0.03), "cell_fall": plane(scale, 0.02),
            "rise_transition": plane(scale, 0.04), "fall_transition": plane(scale, 0.01)}


def write(path, cells, name="nokit_typ", **units):
    text = f"/* {name}, a made-up library for tests */\nlibrary ({name}) {{\n{header(**units)}\n"
    path.write_text(text + template("t3x2", SLEWS_NS, LOADS_PF) + cells + "}\n")
    return path


@pytest.fixture
def pair(tmp_path):
    """Our inverter and a made-up kit inverter with equal figures, both read back."""
    ours = write(tmp_path / "ours.lib", inverter("INV_X1", timing()), name="kadelo_test")
    kit = write(tmp_path / "kit.lib", inverter("nokit_inv_1", timing()))
    return kc.read_library(ours), kc.read_library(kit)


# interpolation

def table():
    return liberty.Table([10.0, 20.0, 40.0], [1.0, 3.0], [[1.0, 2.0], [3.0, 5.0], [4.0, 9.0]])


def test_grid_points_return_the_table():
    grid = table()
    for i, slew in enumerate(grid.slews):
        for j, load in enumerate(grid.loads):
            assert kc.bilinear(grid, slew, load) == grid.values[i][j]


def test_bilinear_by_hand():
    # midway between 1, 2, 3 and 5 is their mean; a quarter of the way in is
    # 0.75 x 0.75 x 1 + 0.25 x 0.75 x 3 + 0.75 x 0.25 x 2 + 0.25 x 0.25 x 5
    assert kc.bilinear(table(), 15.0, 2.0) == pytest.approx(2.75)
    assert kc.bilinear(table(), 12.5, 1.5) == pytest.approx(1.8125)
    assert kc.bilinear(table(), 30.0, 1.0) == pytest.approx(3.5)


@pytest.mark.parametrize("slew, load", [(40.001, 2.0), (9.999, 2.0), (15.0, 3.001), (15.0, 0.999)])
def test_point_just_outside_is_none(slew, load):
    assert kc.bilinear(table(), slew, load) is None


def test_kit_points_outside_our_tables_are_left_out(tmp_path):
    ours = write(tmp_path / "ours.lib", inverter("INV_X1", timing()), name="kadelo_test")
    wide = {kind: [[0.1, 0.2, 0.3]] * 3 for kind in kc.TIMING}
    kit_cell = inverter("nokit_inv_1", wide, template_name="wide")
    kit = tmp_path / "kit.lib"
    kit.write_text(f"library (nokit_typ) {{\n{header()}\n" + template("wide", (0.015, 0.04, 0.041), (0.001, 0.0015, 0.0021))
                   + kit_cell + "}\n")
    ours, kit = kc.read_library(ours), kc.read_library(kit)
    arc = kc.compare_arc(ours, kit, kc.cell_of(ours, "INV_X1"), kc.cell_of(kit, "nokit_inv_1"), "Y", "A")
    assert [point.slew for point in arc.points] == pytest.approx([15, 15, 40, 40])
    assert [point.load for point in arc.points] == pytest.approx([1, 1.5, 1, 1.5])
    assert arc.outside_slews == pytest.approx([41.0])
    assert arc.outside_loads == pytest.approx([2.1])
    assert arc.total == 9
    assert "its slews of 0.041 ns lie outside our 0.01 to 0.04 ns" in kc.outside_sentence(arc)
    assert "its loads of 2.1 fF lie outside our 1 to 2 fF" in kc.outside_sentence(arc)


def test_axes_in_either_order(tmp_path):
    ours = write(tmp_path / "ours.lib", inverter("INV_X1", timing()), name="kadelo_test")
    kit = tmp_path / "kit.lib"
    kit.write_text(f"library (nokit_typ) {{\n{header()}\n" + template("swapped", SLEWS_NS, LOADS_PF, load_first=True)
                   + inverter("nokit_inv_1", timing(), template_name="swapped", load_first=True) + "}\n")
    ours, kit = kc.read_library(ours), kc.read_library(kit)
    arc = kc.compare_arc(ours, kit, kc.cell_of(ours, "INV_X1"), kc.cell_of(kit, "nokit_inv_1"), "Y", "A")
    assert len(arc.points) == 6
    for point in arc.points:
        for mine, theirs in point.values.values():
            assert mine == pytest.approx(theirs)


# units and slews

def test_kit_in_other_units_reads_the_same(tmp_path):
    """The kit in ps, fF and nW against ours in ns, pF and pW, with equal figures."""
    ours = write(tmp_path / "ours.lib", inverter("INV_X1", timing(), leaks=(40.0, 80.0)), name="kadelo_test")
    kit_tables = {kind: [[value * 1000 for value in line] for line in values] for kind, values in timing().items()}
    kit = tmp_path / "kit.lib"
    units = header(time='"1ps"', load="(1, ff)", leakage='"1nW"')
    kit.write_text(f"library (nokit_typ) {{\n{units}\n"
                   + template("t3x2", [slew * 1000 for slew in SLEWS_NS], [load * 1000 for load in LOADS_PF])
                   + inverter("nokit_inv_1", kit_tables, cap=3.0, leaks=(0.04, 0.08)) + "}\n")
    lef = tmp_path / "lef"
    lef.mkdir()
    for cell, width in (("INV_X1", 1.92), ("nokit_inv_1", 1.44)):
        (lef / f"{cell}.lef").write_text(f"MACRO {cell}\n  SIZE {width} BY 5.46 ;\nEND {cell}\n")
    found = kc.compare(kc.read_library(ours), kc.read_library(kit), "INV_X1", "nokit_inv_1", lef,
                       lef / "nokit_inv_1.lef")
    assert found.caps[0] == ("A", "capacitance", pytest.approx(3.0), pytest.approx(3.0))
    assert found.leakage == [("!A", pytest.approx(40.0), pytest.approx(40.0)), ("A", pytest.approx(80.0), pytest.approx(80.0)),
                             ("cell_leakage_power", pytest.approx(60.0), pytest.approx(60.0))]
    [arc] = found.arcs
    assert len(arc.points) == 6
    for point in arc.points:
        for mine, theirs in point.values.values():
            assert mine == pytest.approx(theirs)
    assert found.sizes == ((1.92, 5.46), (1.44, 5.46))


def test_leakage_states_matched_through_the_output(tmp_path):
    ours = write(tmp_path / "ours.lib", inverter("INV_X1", timing(), leaks=(40.0, 80.0)), name="kadelo_test")
    kit = write(tmp_path / "kit.lib", inverter("nokit_inv_1", timing(), leaks=(80.0, 40.0), when=("A*!Y", "!A&Y")))
    ours, kit = kc.read_library(ours), kc.read_library(kit)
    cell = kc.cell_of(kit, "nokit_inv_1")
    assert kc.leakage_in(kit, cell, {"A": 1}) == 80.0
    assert kc.leakage_in(kit, cell, {"A": 0}) == 40.0


def test_slew_conversion_by_hand(tmp_path):
    ours = kc.read_library(write(tmp_path / "ours.lib", "", name="kadelo_test"))
    # a 10 ps slew at 10 to 90 % is a 12.5 ps ramp, which is 7.5 ps at 20 to 80 %
    wide = kc.read_library(write(tmp_path / "wide.lib", "", lower=10, upper=90))
    assert kc.slew_scale(wide, ours, "rise") == pytest.approx(0.75)
    assert kc.ramp_ps(wide, 10.0, "rise") == pytest.approx(12.5)
    # a derate of 0.6 at 20 to 80 % stores the full ramp, so a stored 10 ps is 6 ps for us
    derated = kc.read_library(write(tmp_path / "derated.lib", "", derate=0.6))
    assert kc.slew_scale(derated, ours, "fall") == pytest.approx(0.6)
    assert kc.slew_scale(ours, derated, "fall") == pytest.approx(1 / 0.6)
    assert kc.ramp_ps(derated, 10.0, "fall") == pytest.approx(10.0)
    # the same ramp in either definition
    for library in (wide, derated):
        assert kc.ramp_ps(library, 10.0, "rise") == pytest.approx(kc.ramp_ps(ours, 10.0 * kc.slew_scale(library, ours, "rise"), "rise"))
    assert kc.slew_scale(ours, ours, "rise") == 1.0


def test_kit_slews_converted_in_the_comparison(tmp_path):
    """A kit at 10 to 90 % whose tables hold the same ramps and edges as ours at 20 to 80 %."""
    ours = write(tmp_path / "ours.lib", inverter("INV_X1", timing()), name="kadelo_test")
    tables = timing()
    kit_tables = {kind: [[value / 0.75 for value in line] for line in values] if kind.endswith("transition") else values
                  for kind, values in tables.items()}
    kit = tmp_path / "kit.lib"
    kit.write_text(f"library (nokit_typ) {{\n{header(lower=10, upper=90)}\n"
                   + template("t3x2", [slew / 0.75 for slew in SLEWS_NS], LOADS_PF)
                   + inverter("nokit_inv_1", kit_tables) + "}\n")
    ours, kit = kc.read_library(ours), kc.read_library(kit)
    arc = kc.compare_arc(ours, kit, kc.cell_of(ours, "INV_X1"), kc.cell_of(kit, "nokit_inv_1"), "Y", "A")
    assert [point.slew for point in arc.points[::2]] == pytest.approx([10, 20, 40])
    for point in arc.points:
        for mine, theirs in point.values.values():
            assert mine == pytest.approx(theirs)


def test_other_delay_thresholds_refused(tmp_path):
    ours = kc.read_library(write(tmp_path / "ours.lib", "", name="kadelo_test"))
    kit_text = write(tmp_path / "kit.lib", "").read_text().replace("output_threshold_pct_fall : 50", "output_threshold_pct_fall : 40")
    (tmp_path / "kit.lib").write_text(kit_text)
    with pytest.raises(BuildError, match="output fall delays at 40 %"):
        kc.check_delays(ours, kc.read_library(tmp_path / "kit.lib"))


# bands

def test_band_edges():
    assert kc.within(1.059, 1.0, 0.06) and kc.within(1 / 1.059, 1.0, 0.06)
    assert not kc.within(1.061, 1.0, 0.06) and not kc.within(1 / 1.061, 1.0, 0.06)
    assert not kc.within(0.0, 1.0, 0.06) and not kc.within(1.0, 0.0, 0.06) and not kc.within(-1.0, -1.0, 0.06)


@pytest.mark.parametrize("kind", sorted(kc.TOLERANCES))
def test_every_band_catches_a_doubled_or_halved_figure(kind):
    tolerance = kc.TOLERANCES[kind]
    assert kc.within(1.0, 1.0, tolerance)
    for value, reference in ((2.0, 1.0), (1.0, 2.0), (0.5, 1.0), (1.0, 0.5)):
        assert not kc.within(value, reference, tolerance)


def test_capacitance_band_catches_a_doubled_kit_figure():
    # charge over the whole swing gives 3.75 fF against the kit's 2.87 fF
    assert kc.within(3.748, 2.867, kc.TOLERANCES["capacitance"])
    assert not kc.within(3.748, 2 * 2.867, kc.TOLERANCES["capacitance"])
    assert not kc.within(2 * 3.748, 2.867, kc.TOLERANCES["capacitance"])


# sg13g2_inv_1 at 0.0186 ns and 39 fF: simulated and in the kit's Liberty
RISE, FALL = 125.7, 102.8
LIBERTY_RISE, LIBERTY_FALL = 128.1, 106.6


def check(value, reference, other):
    return kc.Check("cell", "timing", "run", value, reference, "Liberty", "ps", other)


def test_true_edges_pass():
    assert check(RISE, LIBERTY_RISE, LIBERTY_FALL).problem is None
    assert check(FALL, LIBERTY_FALL, LIBERTY_RISE).problem is None


@pytest.mark.parametrize("value, reference, other", [
    (RISE, LIBERTY_FALL, LIBERTY_RISE),
    (FALL, LIBERTY_RISE, LIBERTY_FALL),
])
def test_swapped_edges_fail(value, reference, other):
    assert "outside" in check(value, reference, other).problem


@pytest.mark.parametrize("value, reference", [(2 * RISE, LIBERTY_RISE), (RISE, 2 * LIBERTY_RISE),
                                              (2 * FALL, LIBERTY_FALL), (FALL, 2 * LIBERTY_FALL)])
def test_doubled_figure_fails(value, reference):
    assert "outside" in check(value, reference, None).problem


@pytest.mark.parametrize("first, second", [(100.0, 103.0), (103.0, 100.0)])
def test_point_that_cannot_tell_the_edges_apart_fails(first, second):
    assert "a swap would pass" in check(first, first, second).problem


# inputs

def run(tmp_path, *options):
    return kc.main(["--out", str(tmp_path / "kit_comparison.md"), "--runs", str(tmp_path / "runs"), *options])


def needs_build():
    for path in (kc.OURS_LIB, kc.LEF_DIR / "INV_X1.lef", kc.spice.EXTRACTED_DIR / "INV_X1.spice"):
        if not path.is_file():
            pytest.fail(f"no {path}; run make lib first")


def test_missing_kit_liberty_fails(tmp_path, capsys):
    needs_build()
    assert run(tmp_path, "--kit-lib", str(tmp_path / "nokit.lib")) == 1
    assert "no Liberty file at" in capsys.readouterr().err
    assert not (tmp_path / "kit_comparison.md").exists()


def test_missing_kit_cell_fails(tmp_path, capsys):
    needs_build()
    assert run(tmp_path, "--kit-lib", str(kc.OURS_LIB)) == 1
    assert "holds 0 cells sg13g2_inv_1 where one must be" in capsys.readouterr().err


def test_garbled_kit_liberty_fails(tmp_path, capsys, cases):
    needs_build()
    assert run(tmp_path, "--kit-lib", str(cases / "liberty" / "garbled.lib")) == 1
    assert "garbled.lib can't be read as Liberty" in capsys.readouterr().err


def test_missing_extracted_netlist_fails(tmp_path, capsys):
    needs_build()
    assert run(tmp_path, "--extracted", str(tmp_path / "noextracted")) == 1
    assert "INV_X1: no extracted netlist at" in capsys.readouterr().err


def test_missing_lef_fails(tmp_path, capsys):
    needs_build()
    assert run(tmp_path, "--lef", str(tmp_path / "nolef")) == 1
    assert "INV_X1: no LEF at" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('  time_unit : "1ns";\n', ""), "gives 0 time_unit where one must be"),
    (lambda text: text.replace('"1pW"', '"1 furlong"'), "leakage_power_unit as '1 furlong'"),
    (lambda text: text.replace("slew_derate_from_library : 1;", ""), "0 slew_derate_from_library"),
    (lambda text: text.replace("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 10"),
     "rise slew from 20 to 10 %"),
])
def test_garbled_header_fails(tmp_path, change, message):
    path = write(tmp_path / "kit.lib", "")
    path.write_text(change(path.read_text()))
    with pytest.raises(BuildError, match=message):
        kc.read_library(path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("        fall_transition (t3x2)", "        fall_trans (t3x2)"), "0 fall_transition tables"),
    (lambda text: re.sub(r'values \("[^"]*", ', 'values (', text, count=1), "holds 2 rows for a 3 x 2 table"),
    (lambda text: re.sub(r'values \("[^,]+, ', 'values ("', text, count=1), "values of cell_rise can't be read"),
    (lambda text: text.replace('values ("', 'values ("x', 1), "values of cell_rise can't be read"),
    (lambda text: text.replace("cell_rise (t3x2)", "cell_rise (none)"), "names the template 'none'"),
    (lambda text: text.replace("related_pin", "related_pins"), "0 timing groups from A"),
    (lambda text: text.replace('values ("', 'values ("-', 1), "not a positive number"),
])
def test_garbled_table_fails(tmp_path, pair, change, message):
    ours, _ = pair
    path = write(tmp_path / "garbled.lib", inverter("nokit_inv_1", timing()))
    path.write_text(change(path.read_text()))
    kit = kc.read_library(path)
    with pytest.raises(BuildError, match=message):
        kc.compare_arc(ours, kit, kc.cell_of(ours, "INV_X1"), kc.cell_of(kit, "nokit_inv_1"), "Y", "A")


def test_empty_kit_liberty_fails(tmp_path):
    (tmp_path / "empty.lib").write_text("")
    with pytest.raises(BuildError, match="empty.lib can't be read as Liberty"):
        kc.read_library(tmp_path / "empty.lib")


def test_leakage_state_given_twice_fails(tmp_path):
    path = write(tmp_path / "kit.lib", inverter("nokit_inv_1", timing(), when=("A", "A")))
    kit = kc.read_library(path)
    with pytest.raises(BuildError, match="gives 2 leakage_power groups for A&!Y where one must be"):
        kc.leakage_in(kit, kc.cell_of(kit, "nokit_inv_1"), {"A": 1})
    with pytest.raises(BuildError, match="gives 0 leakage_power groups for !A&Y"):
        kc.leakage_in(kit, kc.cell_of(kit, "nokit_inv_1"), {"A": 0})


def test_missing_pin_fails(tmp_path, pair):
    ours, _ = pair
    path = write(tmp_path / "kit.lib", inverter("nokit_inv_1", timing()).replace("pin (A)", "pin (B)"))
    with pytest.raises(BuildError, match=r"INV_X1 has the pins \['A', 'Y'\] and nokit_inv_1 \['B', 'Y'\]"):
        kc.compare(ours, kc.read_library(path), "INV_X1", "nokit_inv_1", tmp_path, tmp_path / "kit.lef")


def test_kit_netlist_refused(tmp_path):
    with pytest.raises(BuildError, match="no kit netlist"):
        kc.subckt_ports(tmp_path / "nokit.spice", "sg13g2_inv_1")
    (tmp_path / "kit.spice").write_text(".subckt sg13g2_inv_2 Y A VDD VSS\n.ends\n")
    with pytest.raises(BuildError, match="holds 0 subcircuits sg13g2_inv_1"):
        kc.subckt_ports(tmp_path / "kit.spice", "sg13g2_inv_1")


# the whole generator, with ngspice

def test_generator_end_to_end(tmp_path):
    needs_build()
    assert run(tmp_path) == 0
    text = (tmp_path / "kit_comparison.md").read_text()
    assert text.startswith("# Kadelo cells against the kit's\n\nGenerated by `make kit-comparison`")
    assert "| Area (um2) | 10.4832 | 5.4432 | 1.93 | Liberty area |" in text
    assert "| Area (um2) | 13.1040 | 7.2576 | 1.81 | Liberty area |" in text
    assert "| Width (um) | 1.92 | 1.44 | 1.33 | LEF SIZE |" in text
    assert "| capacitive_load_unit | (1, pf) | (1, pf) |" in text
    assert "The 2 C difference is stated here and not corrected." in text
    assert text.count("Of the kit's 49 table points, 12 lie inside our tables") == 2
    for figure in ("INV_X1 cell_rise at 0.0186 ns, 39 fF", "sg13g2_inv_1 fall_transition at 0.0186 ns, 39 fF",
                   "sg13g2_inv_1 A capacitance", "sg13g2_inv_1 leakage at A", "sg13g2_nand2_1 area"):
        assert f"| {figure} |" in text
    for cell in ("INV_X1", "sg13g2_inv_1"):
        assert (tmp_path / "runs" / cell / ".spiceinit").read_text().splitlines()[-1] == "set num_threads=1"
    deck = (tmp_path / "runs" / "sg13g2_inv_1" / "deck.sp").read_text()
    assert f".include {os.environ['PDK_ROOT']}/{kc.KIT_SPICE}" in deck
    assert not (ROOT / "sg13g2_stdcell.spice").exists()


# second simulation runs, with an ngspice stand-in

@pytest.fixture
def benches(tmp_path):
    """Made-up libraries and netlists under the names of the simulated pair, at the simulated point."""
    slews, loads = (0.0186, 0.05), (0.001, 0.039)
    tables = {kind: [[0.1, 0.2], [0.15, 0.3]] for kind in kc.TIMING}
    ours = tmp_path / "ours.lib"
    ours.write_text("/* kadelo_test: made by a test */\nlibrary (kadelo_test) {\n"
                    + header().replace("nom_temperature : 25", "nom_temperature : 27")
                    + "\n  default_operating_conditions : tt_1p20V_27C;\n"
                    + template("t3x2", slews, loads) + inverter("INV_X1", tables) + "}\n")
    kit = tmp_path / "kit.lib"
    kit.write_text(f"library (nokit_typ) {{\n{header()}\n" + template("t3x2", slews, loads)
                   + inverter("sg13g2_inv_1", tables) + "}\n")
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt_1p20V_27C"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "INV_X1.spice").write_text(".subckt INV_X1 A Y VDD VSS\n.ends INV_X1\n")
    (tmp_path / "kit.spice").write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")

    def simulate(ngspice):
        return kc.second_simulation(kc.read_library(ours), kc.read_library(kit), [], tmp_path / "extracted",
                                    tmp_path / "kit.spice", os.environ["PDK_ROOT"], tmp_path / "runs",
                                    tmp_path / "limits.toml", ngspice=ngspice)
    return simulate


def test_failed_run_stops_the_generator(benches, fake_ngspice):
    with pytest.raises(BuildError, match="INV_X1 second simulation: ngspice stopped with exit 1"):
        benches(fake_ngspice("exit 1"))


def test_missing_measure_stops_the_generator(benches, fake_ngspice):
    with pytest.raises(BuildError, match="has no complete timing result; a simulation or a measure failed"):
        benches(fake_ngspice("echo timing 1e-10 1e-10 1e-10"))


def test_unread_measure_stops_the_generator(benches, fake_ngspice):
    with pytest.raises(BuildError, match="the timing result in .* can't be read"):
        benches(fake_ngspice("echo timing 1e-10 1e-10 1e-10 failed"))


def test_decks_at_the_simulated_point(benches, fake_ngspice, tmp_path):
    # each stand-in run prints a result for every measure the kit's run takes
    benches(fake_ngspice("echo timing 1e-10 1.5e-10 1.5e-10 2e-10\necho pin -3.6e-15 3.6e-15\necho leak -5e-11 -2e-11"))
    ours = (tmp_path / "runs" / "INV_X1" / "deck.sp").read_text()
    kit = (tmp_path / "runs" / "sg13g2_inv_1" / "deck.sp").read_text()
    assert ours.splitlines()[0] == "* INV_X1 at 0.0186 ns and 39 fF, written by kadelo/kitcompare.py"
    assert ".temp 27" in ours and ".temp 25" in kit
    assert "X1 a y vdd vss INV_X1" in ours and "X1 y a vdd vss sg13g2_inv_1" in kit
    # a 0.0186 ns slew from 20 to 80 % is a 31 ps ramp
    assert "alter @va[pulse] = [ 0 1.2 2e-11 3.100000e-11 3.100000e-11" in kit
    assert "meas tran s1 trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1" in kit
    assert "op" in kit.splitlines() and "op" not in ours.splitlines()


def test_figure_outside_its_band_stops_the_generator(tmp_path, capsys, monkeypatch):
    needs_build()
    doubled = kc.Check("sg13g2_inv_1 cell_rise", "timing", "run", 2 * RISE, LIBERTY_RISE, "the kit's Liberty", "ps")
    monkeypatch.setattr(kc, "second_simulation", lambda *args, **options: [doubled])
    assert run(tmp_path) == 1
    assert "the second simulation disagrees:\n  sg13g2_inv_1 cell_rise: run gives 251.4 ps" in capsys.readouterr().err
    assert not (tmp_path / "kit_comparison.md").exists()
