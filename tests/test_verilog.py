import pytest
from liberty.types import EscapedString

from kadelo import BuildError, liberty, verilog


@pytest.fixture
def specify(cases):
    """The hand-made Liberty; entry KA.RC is table K of arc A at row R and column C."""
    return liberty.read(cases / "verilog" / "specify.lib")


def arcs_of(library, cell):
    return library.get_group("cell", cell).get_group("pin", "Y").get_groups("timing")


def specify_lines(text):
    lines = text.splitlines()
    return lines[lines.index("  specify") + 1:lines.index("  endspecify")]


# functions and conditions

@pytest.mark.parametrize("function, text", [
    ("!A", "~A"),
    ("!(A & B)", "~(A & B)"),
    ("(A | B) ^ C", "(A | B) ^ C"),
    ("1", "1'b1"),
    ("0", "1'b0"),
    (" 1 ", "1'b1"),
])
def test_expression(function, text):
    assert verilog.expression(function) == text


@pytest.mark.parametrize("function", ["A'", "A+B", "A*B", "A == B", ""])
def test_expression_refused(function):
    with pytest.raises(BuildError, match="can't map"):
        verilog.expression(function)


def test_expression_space_for_and():
    try:
        text = verilog.expression("A B")
    except BuildError:
        return
    assert text == "A & B"


@pytest.mark.parametrize("when, text", [
    ("!B1&!B0", "!B1 && !B0"),
    ("B1&!B0", "B1 && !B0"),
    ("!B1 & B0", "!B1 && B0"),
    ("A", "A"),
])
def test_condition(when, text):
    assert verilog.condition(when) == text


@pytest.mark.parametrize("when", ["A|B", "!(A&B)", "A&", "A B", ""])
def test_condition_refused(when):
    with pytest.raises(BuildError, match="not a product of pins"):
        verilog.condition(when)


# models

def test_specify_at_the_point(specify):
    text = verilog.model(specify.get_group("cell", "INV_X1"))
    assert "  assign Y = ~A;\n" in text
    assert specify_lines(text) == ["    (A => Y) = (10.33, 20.33);"]
    assert "at 0.08 ns input slew and 0.008 pF load" in text


def test_table_point(specify):
    timing = arcs_of(specify, "INV_X1")[0]
    assert verilog.table_point(timing, "cell_rise", "here") == ("10.33", "0.08", "0.008")
    assert verilog.table_point(timing, "fall_transition", "here") == ("40.33", "0.08", "0.008")


def test_conditional_arcs(specify):
    text = verilog.model(specify.get_group("cell", "DLYP_X1"))
    assert text.startswith("module DLYP_X1 (A, B0, B1, Y);\n")
    assert specify_lines(text) == ["    if (!B1 && !B0) (A => Y) = (11.33, 21.33);",
                                   "    if (!B1 && B0) (A => Y) = (12.33, 22.33);",
                                   "    if (B1 && !B0) (A => Y) = (13.33, 23.33);",
                                   "    if (B1 && B0) (A => Y) = (14.33, 24.33);"]


def test_constant_outputs(specify):
    text = verilog.model(specify.get_group("cell", "TIEHL"))
    assert "  assign H = 1'b1;\n  assign L = 1'b0;\n" in text
    assert "specify" not in text


def test_no_output_no_model(specify):
    assert verilog.model(specify.get_group("cell", "FILL1")) is None


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("rows", [
    ["10.00, 10.01, 10.02"] * 7,
    ["10.00, 10.01, 10.02, 10.03, 10.04, 10.05, 10.06"] * 3,
    ["10.00, 10.01, 10.02, , 10.04, 10.05, 10.06"] * 7,
    ["10.00, 10.01, 10.02, x, 10.04, 10.05, 10.06"] * 7,
])
def test_missing_entry_at_the_point(specify, kind, rows):
    arcs_of(specify, "INV_X1")[0].get_group(kind)["values"] = [EscapedString(row) for row in rows]
    with pytest.raises(BuildError, match=rf"INV_X1: A to Y: the {kind} table has no entry at \(3, 3\)"):
        verilog.model(specify.get_group("cell", "INV_X1"))


@pytest.mark.parametrize("cell, arc, kind, index", [
    ("INV_X1", 0, "cell_rise", "index_1"),
    ("INV_X1", 0, "cell_fall", "index_1"),
    ("INV_X1", 0, "cell_rise", "index_2"),
    ("INV_X1", 0, "cell_fall", "index_2"),
    ("DLYP_X1", 0, "cell_rise", "index_1"),
    ("DLYP_X1", 3, "cell_fall", "index_2"),
])
def test_tables_at_different_points(specify, cell, arc, kind, index):
    arcs_of(specify, cell)[arc].get_group(kind)[index] = [EscapedString("0.1, 0.2, 0.4, 0.9, 1.6, 3.2, 6.4")]
    with pytest.raises(BuildError, match=f"{cell}: its tables put the specify point at different slews or loads"):
        verilog.model(specify.get_group("cell", cell))


@pytest.mark.parametrize("entry", ["nan", "inf"])
def test_entry_that_is_no_delay(specify, entry):
    table = arcs_of(specify, "INV_X1")[0].get_group("cell_fall")
    table["values"][3] = EscapedString(f"20.30, 20.31, 20.32, {entry}, 20.34, 20.35, 20.36")
    with pytest.raises(BuildError, match="no entry at"):
        verilog.model(specify.get_group("cell", "INV_X1"))


def test_unquoted_related_pin(specify):
    arcs_of(specify, "INV_X1")[0]["related_pin"] = "A"
    try:
        text = verilog.model(specify.get_group("cell", "INV_X1"))
    except BuildError:
        return
    assert "(A => Y) = (10.33, 20.33);" in text


def test_function_of_a_stray_pin(specify):
    specify.get_group("cell", "INV_X1").get_group("pin", "Y")["function"] = EscapedString("!C")
    with pytest.raises(BuildError):
        verilog.model(specify.get_group("cell", "INV_X1"))


# whole files

def test_write(cases, tmp_path):
    paths = verilog.write(cases / "verilog" / "specify.lib", tmp_path)
    assert [path.name for path in paths] == ["INV_X1.v", "DLYP_X1.v", "TIEHL.v"]
    text = (tmp_path / "INV_X1.v").read_text()
    assert text.startswith("// INV_X1: written by make verilog (python -m kadelo.verilog) from specify.lib")
    assert "`timescale 1ns / 1ps\n`celldefine\nmodule INV_X1 (A, Y);\n" in text
    assert text.endswith("endmodule\n`endcelldefine\n")


def test_write_without_liberty(tmp_path):
    with pytest.raises(BuildError, match="no Liberty file at .*/kadelo_tt_1p20V_27C.lib"):
        verilog.write(tmp_path / "kadelo_tt_1p20V_27C.lib", tmp_path / "verilog")
    assert not (tmp_path / "verilog").exists()


def test_write_from_a_ps_library(cases, tmp_path):
    text = (cases / "verilog" / "specify.lib").read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    (tmp_path / "specify.lib").write_text(text)
    with pytest.raises(BuildError):
        verilog.write(tmp_path / "specify.lib", tmp_path / "verilog")


@pytest.mark.parametrize("text", ["library (kadelo_tt_1p20V_27C) {\n}\n", "cell (INV_X1) {\n  area : 1.81;\n}\n"])
def test_write_from_a_liberty_without_cells(tmp_path, text):
    (tmp_path / "empty.lib").write_text(text)
    with pytest.raises(BuildError):
        verilog.write(tmp_path / "empty.lib", tmp_path / "verilog")


def test_main_writes_outside_the_project(cases, tmp_path, capsys):
    assert verilog.main(["--lib", str(cases / "verilog" / "specify.lib"), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "INV_X1.v").is_file()
    assert f"wrote {tmp_path / 'INV_X1.v'}" in capsys.readouterr().out
