import itertools

import pytest

from kadelo import ROOT, BuildError, liberty
from kadelo import characterise as ch

CORNER = ch.Corner("tt_1p20V_27C", "tt", 1.2, 27.0)
VDD = 1.2

INV = ch.Cell("INV_X1", ["A", "Y", "VDD", "VSS"], "INV_X1.spice", 1.81, ch.Logic("INV_X1", {"Y": "!A"}))
BUF = ch.Cell("BUF_X1", ["A", "Y", "VDD", "VSS"], "BUF_X1.spice", 2.72, ch.Logic("BUF_X1", {"Y": "A"}))
DLYP = ch.Cell("DLYP_X1", ["A", "B0", "B1", "Y", "VDD", "VSS"], "DLYP_X1.spice", 11.8,
               ch.Logic("DLYP_X1", {"Y": "!A"}, ("B1", "B0")))
TIEHL = ch.Cell("TIEHL", ["H", "L", "VDD", "VSS"], "TIEHL.spice", 2.72, ch.Logic("TIEHL", {"H": "1", "L": "0"}))
FILL = ch.Cell("FILL1", ["VDD", "VSS"], "FILL1.spice", 0.68)

# c1, c2, q1, q2, t2, tstop of every input pin
CHARGES = [-3.6e-15, 2.4e-15, -10e-15, -5e-15, 1e-9, 2.5e-9]

# every arc point: q1, q2, t2, tstop
Q1, Q2, T2, TSTOP = -100e-15, -50e-15, 1e-9, 2.5e-9


def step(i, j):
    """A delay in seconds that differs at every point and from its transpose."""
    return (10 * i + j + 1) * 1e-12


def points(cell):
    found = {}
    for i, slew in enumerate(ch.SLEWS_NS):
        for j, load in enumerate(cell.loads_ff):
            d = step(i, j)
            found[slew, load] = [d, 2 * d, 3 * d, 4 * d, Q1, Q2, T2, TSTOP]
    return found


def results(cells, leakage=None, charges=CHARGES):
    found = {}
    for cell in cells:
        if cell.logic is None:
            continue
        states = ["".join(bits) or "-" for bits in itertools.product("01", repeat=len(cell.inputs))]
        # a bare number is the VDD current alone, with no current from the inputs' sources
        currents = {state: value if isinstance(value, list) else [value] + [0.0] * len(cell.inputs)
                    for state, value in (leakage or {state: -1e-9 for state in states}).items()}
        found[ch.Job(cell.name, CORNER)] = (currents, {pin: charges for pin in cell.inputs})
        for arc in ch.arcs(cell.logic, cell.inputs):
            found[ch.Job(cell.name, CORNER, arc)] = points(cell)
    return found


def build(tmp_path, cells, found, command="make lib"):
    path = tmp_path / "kadelo_tt_1p20V_27C.lib"
    liberty.write(path, liberty.library(path.stem, CORNER, cells, found), command)
    return liberty.read(path)


def arc_table(library, cell, group, kind):
    """values[slew][load] of one table of the only arc, A to Y."""
    pin = library.get_group("cell", cell).get_group("pin", "Y")
    return pin.get_group(group).get_group(kind).get_array("values")


# read back

def test_library_reads_back(tmp_path):
    cells = [INV, DLYP, TIEHL, FILL]
    library = build(tmp_path, cells, results(cells), command="make lib (python -m kadelo.characterise)")
    assert (tmp_path / "kadelo_tt_1p20V_27C.lib").read_text().startswith(
        "/* kadelo_tt_1p20V_27C: Kadelo cells, characterised by make lib (python -m kadelo.characterise)\n")
    assert [cell.args[0] for cell in library.get_groups("cell")] == ["INV_X1", "DLYP_X1", "TIEHL", "FILL1"]

    dlyp = library.get_group("cell", "DLYP_X1")
    assert dlyp["area"] == pytest.approx(11.8)
    assert [(pin.args[0], pin["direction"]) for pin in dlyp.get_groups("pin")] == [
        ("A", "input"), ("B0", "input"), ("B1", "input"), ("Y", "output")]
    output = dlyp.get_group("pin", "Y")
    assert output["function"] == "!A"
    assert [timing["when"] for timing in output.get_groups("timing")] == ["!B1&!B0", "!B1&B0", "B1&!B0", "B1&B0"]
    assert [power["when"] for power in output.get_groups("internal_power")] == [
        "!B1&!B0", "!B1&B0", "B1&!B0", "B1&B0"]
    for timing in output.get_groups("timing") + output.get_groups("internal_power"):
        for table in timing.groups:
            assert table.get_array("values").shape == (7, 7)


def test_energy_template_indexes_the_input_transition(tmp_path):
    library = build(tmp_path, [INV], results([INV]))
    delay = library.get_group("lu_table_template", liberty.DELAY_TEMPLATE)
    energy = library.get_group("power_lut_template", liberty.ENERGY_TEMPLATE)
    assert [delay["variable_1"], delay["variable_2"]] == ["input_net_transition", "total_output_net_capacitance"]
    assert [energy["variable_1"], energy["variable_2"]] == ["input_transition_time", "total_output_net_capacitance"]


def test_constant_and_empty_cells(tmp_path):
    library = build(tmp_path, [TIEHL, FILL], results([TIEHL]))
    tie = library.get_group("cell", "TIEHL")
    assert [(pin.args[0], pin["direction"], pin["function"]) for pin in tie.get_groups("pin")] == [
        ("H", "output", "1"), ("L", "output", "0")]
    assert all(not pin.groups for pin in tie.get_groups("pin"))
    assert not tie.get_groups("leakage_power")
    assert tie["cell_leakage_power"] == pytest.approx(1200)

    fill = library.get_group("cell", "FILL1")
    assert not fill.get_groups("pin")
    assert (fill["area"], fill["dont_use"], fill["is_filler_cell"]) == (pytest.approx(0.68), "true", "true")


# delays

# d1, s1, d2 and s2 are one, two, three and four steps
@pytest.mark.parametrize("cell, steps", [
    (INV, {"cell_rise": 3, "rise_transition": 4, "cell_fall": 1, "fall_transition": 2}),
    (BUF, {"cell_rise": 1, "rise_transition": 2, "cell_fall": 3, "fall_transition": 4}),
])
def test_delays_in_ns(tmp_path, cell, steps):
    library = build(tmp_path, [cell], results([cell]))
    for kind, count in steps.items():
        expected = [count * step(i, j) / 1e-9 for i in range(7) for j in range(7)]
        found = arc_table(library, cell.name, "timing", kind).ravel().tolist()
        assert found == pytest.approx(expected, rel=1e-5), kind


# energy, worked by hand at 0.04 ns and 8 fF with 4.8 uW leakage with A low and 9.6 uW with A high
#   window [0, t2):     120 fJ from VDD less 9.6 fJ leakage = 110.4 fJ
#   window [t2, tstop):  60 fJ from VDD less 7.2 fJ leakage =  52.8 fJ
#   C V^2 of 8 fF at 1.2 V = 11.52 fJ

@pytest.mark.parametrize("cell, rise, fall", [(INV, 0.04128, 0.1104), (BUF, 0.09888, 0.0528)])
def test_energy_by_hand(tmp_path, cell, rise, fall):
    library = build(tmp_path, [cell], results([cell], leakage={"0": -4e-6, "1": -8e-6}))
    assert arc_table(library, cell.name, "internal_power", "rise_power")[2][3] == pytest.approx(rise, rel=1e-5)
    assert arc_table(library, cell.name, "internal_power", "fall_power")[2][3] == pytest.approx(fall, rel=1e-5)


def test_code_pin_energy(tmp_path):
    # B0 is ramped with A and B1 low, so it rises into state 010 and falls back to 000
    leakage = {f"{number:03b}": -1e-9 for number in range(8)} | {"000": -4e-6, "010": -8e-6}
    library = build(tmp_path, [DLYP], results([DLYP], leakage=leakage))
    power = library.get_group("cell", "DLYP_X1").get_group("pin", "B0").get_group("internal_power")
    assert power.get_group("rise_power").get_array("values")[0] == pytest.approx([0.0024], rel=1e-5)
    assert power.get_group("fall_power").get_array("values")[0] == pytest.approx([-0.0012], rel=1e-5)


# pins

@pytest.mark.parametrize("c1, c2, rise, fall", [(-3.6e-15, 2.4e-15, 0.003, 0.002), (-2.4e-15, 3.6e-15, 0.002, 0.003)])
def test_capacitance_from_charge(tmp_path, c1, c2, rise, fall):
    library = build(tmp_path, [INV], results([INV], charges=[c1, c2, *CHARGES[2:]]))
    pin = library.get_group("cell", "INV_X1").get_group("pin", "A")
    assert pin["rise_capacitance"] == pytest.approx(rise)
    assert pin["fall_capacitance"] == pytest.approx(fall)
    assert pin["capacitance"] == pytest.approx(0.0025)


# leakage

@pytest.mark.parametrize("low, high", [(-1e-9, -3e-9), (-3e-9, -1e-9)])
def test_leakage_per_state(tmp_path, low, high):
    library = build(tmp_path, [INV], results([INV], leakage={"0": low, "1": high}))
    cell = library.get_group("cell", "INV_X1")
    found = {group["when"].value: group["value"] for group in cell.get_groups("leakage_power")}
    assert found == {"!A": pytest.approx(-low * VDD / 1e-12), "A": pytest.approx(-high * VDD / 1e-12)}
    assert cell["cell_leakage_power"] == pytest.approx(2400)


def test_leakage_counts_the_high_inputs_sources(tmp_path):
    """A high input's gate leaks into its driver, and a low input's source carries nothing to count."""
    leakage = {"0": [-1e-9, -5e-12], "1": [-3e-9, -2e-12]}
    library = build(tmp_path, [INV], results([INV], leakage=leakage))
    found = {group["when"].value: group["value"]
             for group in library.get_group("cell", "INV_X1").get_groups("leakage_power")}
    assert found == {"!A": pytest.approx(1200), "A": pytest.approx(3600 + 2.4)}


def test_leakage_when_in_port_order(tmp_path):
    leakage = {f"{number:03b}": -(number + 1) * 1e-9 for number in range(8)}
    library = build(tmp_path, [DLYP], results([DLYP], leakage=leakage))
    found = {group["when"].value: group["value"]
             for group in library.get_group("cell", "DLYP_X1").get_groups("leakage_power")}
    assert found["A&!B0&!B1"] == pytest.approx(5 * 1200)
    assert found["!A&!B0&B1"] == pytest.approx(2 * 1200)
    assert len(found) == 8


# reading

def test_read_missing_file(tmp_path):
    with pytest.raises(BuildError, match="no Liberty file at .*/kadelo_ss_1p08V_125C.lib"):
        liberty.read(tmp_path / "kadelo_ss_1p08V_125C.lib")


def test_read_garbled_file(cases):
    with pytest.raises(BuildError, match="garbled.lib can't be read as Liberty"):
        liberty.read(cases / "liberty" / "garbled.lib")


# reading

@pytest.mark.parametrize("value, symbol, si", [
    ("1ns", "s", 1e-9), ("10ps", "s", 1e-11), ("1pW", "w", 1e-12), ("1nW", "w", 1e-9),
    ([1, "pf"], "f", 1e-12), ([1, "ff"], "f", 1e-15), ("100uW", "w", 1e-4)])
def test_units(value, symbol, si):
    assert liberty.unit(value, symbol, "unit", "here") == pytest.approx(si)


@pytest.mark.parametrize("value, symbol", [("1 parsec", "s"), ("ns", "s"), ("1nF", "w"), ([1], "f"), ("1kW", "w")])
def test_unit_refused(value, symbol):
    with pytest.raises(BuildError, match="here gives unit as"):
        liberty.unit(value, symbol, "unit", "here")


def test_unit_scale_in_ps_ff_and_pw():
    library = liberty.read(ROOT / "views" / "lib" / "kadelo_tt_1p20V_27C.lib")
    assert liberty.unit_scale(library, "time_unit", "here") == pytest.approx(1000.0)
    assert liberty.unit_scale(library, "capacitive_load_unit", "here") == pytest.approx(1000.0)
    assert liberty.unit_scale(library, "leakage_power_unit", "here") == pytest.approx(1.0)


def table_library(variables, values):
    return liberty.parse_liberty(
        "library (case) {\n"
        "  lu_table_template (t2x3) {\n"
        f"    variable_1 : {variables[0]};\n    variable_2 : {variables[1]};\n"
        "  }\n"
        "  cell (X) {\n    pin (Y) {\n      timing () {\n"
        "        cell_rise (t2x3) {\n"
        '          index_1 ("1, 2");\n          index_2 ("10, 20, 30");\n'
        f"          values ({values});\n"
        "        }\n      }\n    }\n  }\n}\n")


def timing_of(library):
    return library.get_group("cell", "X").get_group("pin", "Y").get_group("timing")


def test_table_slews_first():
    library = table_library((liberty.SLEW_AXIS, liberty.LOAD_AXIS), '"1, 2, 3", "4, 5, 6"')
    table = liberty.read_table(library, timing_of(library), "cell_rise", "case")
    assert (table.slews, table.loads, table.values) == ([1, 2], [10, 20, 30], [[1, 2, 3], [4, 5, 6]])


def test_table_with_loads_first_is_turned():
    library = table_library((liberty.LOAD_AXIS, liberty.SLEW_AXIS), '"1, 2, 3", "4, 5, 6"')
    table = liberty.read_table(library, timing_of(library), "cell_rise", "case")
    assert (table.slews, table.loads, table.values) == ([10, 20, 30], [1, 2], [[1, 4], [2, 5], [3, 6]])


@pytest.mark.parametrize("values, message", [
    ('"1, 2, 3"', "holds 1 rows for a 2 x 3 table"),
    ('"1, 2, 3", "4, nan, 6"', "not a finite number"),
    ('"1, 2, 3", "4, x, 6"', "values of cell_rise can't be read"),
])
def test_table_refused(values, message):
    library = table_library((liberty.SLEW_AXIS, liberty.LOAD_AXIS), values)
    with pytest.raises(BuildError, match=message):
        liberty.read_table(library, timing_of(library), "cell_rise", "case")


def test_table_on_other_axes_refused():
    library = table_library((liberty.SLEW_AXIS, "total_output_net_length"), '"1, 2, 3", "4, 5, 6"')
    with pytest.raises(BuildError, match="has the axes"):
        liberty.read_table(library, timing_of(library), "cell_rise", "case")


def test_table_without_its_template_refused():
    library = table_library((liberty.SLEW_AXIS, liberty.LOAD_AXIS), '"1, 2, 3", "4, 5, 6"')
    library.groups.remove(library.get_group("lu_table_template", "t2x3"))
    with pytest.raises(BuildError, match="names the template 't2x3', which its library doesn't define once"):
        liberty.read_table(library, timing_of(library), "cell_rise", "case")

