import shutil
from decimal import Decimal

import pytest
from liberty.types import EscapedString

from kadelo import BuildError, codeorder, liberty

ROOT = codeorder.ROOT
TYPICAL = "kadelo_tt_1p20V_27C.lib"


@pytest.fixture
def case(cases):
    return cases / "codeorder"


@pytest.fixture
def base(case):
    """The case Liberty; its least step is 1.0 ps on cell_rise, codes 10 > 11, at the first point."""
    return liberty.read(case / TYPICAL)


def table(library, code, edge):
    return codeorder.arcs(library, "case").get(code).get_group(edge)


def entry(library, code, edge, i, j):
    return Decimal(table(library, code, edge)["values"][i].value.split(",")[j])


def set_entry(library, code, edge, i, j, value):
    rows = table(library, code, edge)["values"]
    words = rows[i].value.split(", ")
    words[j] = str(value)
    rows[i] = EscapedString(", ".join(words))


def set_step(library, edge, slower, faster, i, j, ps):
    """Moves the slower code's entry to ps above the faster one's."""
    set_entry(library, slower, edge, i, j, entry(library, faster, edge, i, j) + Decimal(str(ps)) / 1000)


def save(library, folder, name=TYPICAL):
    path = folder / name
    path.write_text(str(library) + "\n")
    return path


def run(tmp_path, libs, verilog):
    return codeorder.run(libs, verilog, tmp_path / "codeorder.md")


def failure(tmp_path, libs, verilog):
    with pytest.raises(BuildError) as error:
        run(tmp_path, libs, verilog)
    assert not (tmp_path / "codeorder.md").exists()
    return str(error.value)


# the case as it stands

def test_case_passes(tmp_path, case):
    summary = run(tmp_path, [case / TYPICAL], case / "DLYP_X1.v")
    assert summary.startswith("1 Liberty files in code order, least step 1.00 ps in kadelo_tt_1p20V_27C.lib;")
    text = (tmp_path / "codeorder.md").read_text()
    assert text.startswith("Written by `make codeorder` (python -m kadelo.codeorder); rebuilt, not edited.\n")
    assert "| 1.00 | cell_rise | 10 > 11 | 0.01 | 0.001 |" in text
    assert "This check asks only for a step above 0 ps." in text
    assert "at 0.08 ns input slew and 0.008 pF load" in text


# steps around zero

@pytest.mark.parametrize("edge", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("ps", ["-0.001", "0"])
def test_step_not_above_zero(tmp_path, case, base, edge, ps):
    set_step(base, edge, "10", "11", 2, 1, ps)
    message = failure(tmp_path, [save(base, tmp_path)], case / "DLYP_X1.v")
    assert f"{TYPICAL}: {edge} of code 10 is not above code 11 at 0.04 ns, 0.002 pF (step {ps} ps)" in message


@pytest.mark.parametrize("edge", ["cell_rise", "cell_fall"])
def test_step_just_above_zero(tmp_path, case, base, edge):
    set_step(base, edge, "10", "11", 2, 1, "0.001")
    run(tmp_path, [save(base, tmp_path)], case / "DLYP_X1.v")
    assert f"| 0.00 | {edge} | 10 > 11 | 0.04 | 0.002 |" in (tmp_path / "codeorder.md").read_text()


# codes swapped

@pytest.mark.parametrize("edge", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("slower, faster", [("01", "10"), ("10", "11")])
def test_codes_swapped(tmp_path, case, base, edge, slower, faster):
    first, second = table(base, slower, edge), table(base, faster, edge)
    first["values"], second["values"] = second["values"], first["values"]
    message = failure(tmp_path, [save(base, tmp_path)], case / "DLYP_X1.v")
    assert f"{TYPICAL}: {edge} of code {slower} is not above code {faster} at 0.08 ns, 0.008 pF" in message
    assert "and 15 more points are out of order" in message
    other = "cell_fall" if edge == "cell_rise" else "cell_rise"
    assert other not in message


# the least step is really the least

@pytest.mark.parametrize("moves, row", [
    ([("cell_fall", "01", "10", 2, 1, 0.5)], "| 0.50 | cell_fall | 01 > 10 | 0.04 | 0.002 |"),
    ([("cell_fall", "01", "10", 2, 1, 0.5), ("cell_rise", "00", "01", 1, 3, 0.3)],
     "| 0.30 | cell_rise | 00 > 01 | 0.02 | 0.008 |"),
])
def test_least_step(tmp_path, case, base, moves, row):
    for move in moves:
        set_step(base, *move)
    run(tmp_path, [save(base, tmp_path)], case / "DLYP_X1.v")
    text = (tmp_path / "codeorder.md").read_text()
    assert row in text
    assert "Every least step lies at the smallest load" not in text


def test_least_step_per_file(tmp_path, case, base):
    set_step(base, "cell_fall", "00", "01", 3, 0, 0.7)
    other = save(base, tmp_path, "kadelo_ss_1p08V_125C.lib")
    run(tmp_path, [case / TYPICAL, other], case / "DLYP_X1.v")
    text = (tmp_path / "codeorder.md").read_text()
    assert f"| tests/cases/codeorder/{TYPICAL} | 1.00 | cell_rise | 10 > 11 | 0.01 | 0.001 |" in text
    assert f"| {other} | 0.70 | cell_fall | 00 > 01 | 0.08 | 0.001 |" in text
    assert "Every least step lies at the smallest load of its table" in text


# the Verilog model against the typical Liberty

def verilog_case(case, tmp_path, old=None, new=None):
    text = (case / "DLYP_X1.v").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "DLYP_X1.v"
    path.write_text(text)
    return path


@pytest.mark.parametrize("old, new, edge, code, line", [
    ("(0.0969, 0.0929)", "(0.0970, 0.0929)", "cell_rise", "10", 14),
    ("(0.0998, 0.0968)", "(0.0998, 0.0967)", "cell_fall", "01", 13),
])
def test_verilog_delay_differs(tmp_path, case, old, new, edge, code, line):
    verilog = verilog_case(case, tmp_path, old, new)
    message = failure(tmp_path, [case / TYPICAL], verilog)
    assert f"{verilog} line {line}: the {edge} of code {code} is" in message
    assert "at 0.08 ns, 0.008 pF" in message


@pytest.mark.parametrize("liberty_value, passes", [("0.10374", True), ("0.10376", False)])
def test_verilog_to_its_digits(tmp_path, case, base, liberty_value, passes):
    set_entry(base, "00", "cell_rise", 3, 3, liberty_value)
    libs = [save(base, tmp_path)]
    if passes:
        run(tmp_path, libs, case / "DLYP_X1.v")
    else:
        assert f"the cell_rise of code 00 is 0.1037, and {TYPICAL} gives {liberty_value}" in \
            failure(tmp_path, libs, case / "DLYP_X1.v").replace(str(tmp_path) + "/", "")


@pytest.mark.parametrize("old, new, expected", [
    ("    if (!B1 && B0) (A => Y) = (0.0998, 0.0968);\n", "", "module DLYP_X1 has no path for code 01"),
    ("    if (B1 && B0) (A => Y) = (0.095, 0.09);\n", "", "module DLYP_X1 has no path for code 11"),
    ("    if (B1 && B0)", "    if (B1 && !B0)", "line 15: a second path for code 10"),
    ("  endspecify", "    (A => Y) = (0.1, 0.1);\n  endspecify", "line 16: a path without a code condition"),
    ("  endspecify", "    if (B1 && B0) (B0 => Y) = (0.1, 0.1);\n  endspecify", "line 16: a path from B0 to Y"),
    ("if (B1 && B0)", "if (B1 && B0 && A)", "line 15: the condition (B1 && B0 && A) is no code"),
    ("= (0.095, 0.09);", "= 0.095;", "line 15: 'if (B1 && B0) (A => Y) = 0.095;' is not a conditional path"),
    ("(0.095, 0.09)", "(0.095, x)", "line 15: the delays of code 11 are not numbers"),
    ("`timescale 1ns / 1ps\n", "", "has no `timescale"),
    ("`timescale 1ns", "`timescale 1ps", "its timescale unit is 1 ps"),
    ("  specify\n", "", "module DLYP_X1 has no single specify block"),
    ("module DLYP_X1", "module DLYP_X2", "0 modules DLYP_X1"),
])
def test_verilog_faults(tmp_path, case, old, new, expected):
    verilog = verilog_case(case, tmp_path, old, new)
    assert expected in failure(tmp_path, [case / TYPICAL], verilog)


def test_verilog_missing(tmp_path, case):
    assert f"no Verilog model at {tmp_path}/DLYP_X1.v" in failure(tmp_path, [case / TYPICAL], tmp_path / "DLYP_X1.v")


@pytest.mark.parametrize("text, expected", [("", "DLYP_X1.v is empty"), ("not a model\n", "0 modules DLYP_X1")])
def test_verilog_garbled(tmp_path, case, text, expected):
    (tmp_path / "DLYP_X1.v").write_text(text)
    assert expected in failure(tmp_path, [case / TYPICAL], tmp_path / "DLYP_X1.v")


# Liberty files that can't be checked

def test_liberty_missing(tmp_path, case):
    message = failure(tmp_path, [case / TYPICAL, tmp_path / "kadelo_ss_1p08V_125C.lib"], case / "DLYP_X1.v")
    assert message == f"no Liberty file at {tmp_path}/kadelo_ss_1p08V_125C.lib"


@pytest.mark.parametrize("name, expected", [
    ("empty.lib", "tests/cases/codeorder/empty.lib is empty"),
    ("garbled.lib", f"{ROOT}/tests/cases/codeorder/garbled.lib can't be read as Liberty"),
    ("no_dlyp.lib", "tests/cases/codeorder/no_dlyp.lib: 0 cells DLYP_X1, where one must be"),
])
def test_liberty_unreadable(tmp_path, case, name, expected):
    message = failure(tmp_path, [case / TYPICAL, case / name], case / "DLYP_X1.v")
    assert message.startswith(expected)
    assert TYPICAL not in message


def test_liberty_not_text(tmp_path, case):
    (tmp_path / "kadelo_ss_1p08V_125C.lib").write_bytes(b"\x00\xff\xfe library")
    message = failure(tmp_path, [case / TYPICAL, tmp_path / "kadelo_ss_1p08V_125C.lib"], case / "DLYP_X1.v")
    assert message.startswith(f"{tmp_path}/kadelo_ss_1p08V_125C.lib can't be read as Liberty: UnicodeDecodeError")


def test_typical_unreadable(tmp_path, case):
    shutil.copy(case / "garbled.lib", tmp_path / TYPICAL)
    message = failure(tmp_path, [tmp_path / TYPICAL], case / "DLYP_X1.v")
    assert "can't be read as Liberty" in message
    assert f"DLYP_X1.v is not compared, because {tmp_path}/{TYPICAL} can't be read" in message


@pytest.mark.parametrize("differs", [False, True])
def test_typical_out_of_order_still_compared(tmp_path, case, base, differs):
    set_step(base, "cell_rise", "10", "11", 2, 1, "-0.001")
    verilog = verilog_case(case, tmp_path, "(0.095, 0.09)", "(0.095, 0.091)" if differs else "(0.095, 0.09)")
    message = failure(tmp_path, [save(base, tmp_path)], verilog)
    assert "cell_rise of code 10 is not above code 11" in message
    assert "not compared" not in message
    assert ("the cell_fall of code 11 is 0.091" in message) == differs


def test_no_typical(tmp_path, case):
    shutil.copy(case / TYPICAL, tmp_path / "kadelo_ss_1p08V_125C.lib")
    message = failure(tmp_path, [tmp_path / "kadelo_ss_1p08V_125C.lib"], case / "DLYP_X1.v")
    assert "0 typical Liberty files (name with tt_1p20V_27C)" in message


def remove_arc(library, code):
    pin = library.get_group("cell", "DLYP_X1").get_group("pin", "Y")
    pin.groups.remove(codeorder.arcs(library, "case")[code])


@pytest.mark.parametrize("change, expected", [
    (lambda library: remove_arc(library, "10"), "DLYP_X1 has no arc from A to Y for code 10"),
    (lambda library: remove_arc(library, "00"), "DLYP_X1 has no arc from A to Y for code 00"),
    (lambda library: codeorder.arcs(library, "case")["01"].__setitem__("when", EscapedString("B1&!B0")),
     "DLYP_X1 has two arcs from A to Y for code 10"),
    (lambda library: codeorder.arcs(library, "case")["01"].__setitem__("when", EscapedString("!B1&B2")),
     "the condition !B1 & B2 is not one code of B1, B0"),
    (lambda library: codeorder.arcs(library, "case")["01"].__setitem__("when", EscapedString("B0")),
     "the condition B0 does not set both B1 and B0"),
    (lambda library: codeorder.arcs(library, "case")["01"].__setitem__("related_pin", EscapedString("B0")),
     "DLYP_X1 has an arc from B0 to Y, where only A may have one"),
    (lambda library: codeorder.arcs(library, "case")["11"].groups.pop(1), "DLYP_X1 code 11 has 0 cell_fall tables where one must be"),
    (lambda library: table(library, "11", "cell_fall").__setitem__(
        "index_2", [EscapedString("0.001, 0.002, 0.004, 0.009")]),
     "the cell_fall index of DLYP_X1 code 11 differs from that of code 00"),
    (lambda library: table(library, "01", "cell_rise").__setitem__(
        "index_1", [EscapedString("0.01, 0.02, 0.04, 0.08, 0.16")]),
     "DLYP_X1 code 01: cell_rise holds 4 rows for a 5 x 4 table"),
    (lambda library: table(library, "01", "cell_rise")["values"].pop(),
     "DLYP_X1 code 01: cell_rise holds 3 rows for a 4 x 4 table"),
    (lambda library: set_entry(library, "10", "cell_fall", 1, 1, "nan"),
     "DLYP_X1 code 10: cell_fall holds a value that is not a finite number"),
    (lambda library: set_entry(library, "10", "cell_fall", 1, 1, "fast"),
     "DLYP_X1 code 10: the values of cell_fall can't be read"),
    (lambda library: library.__setitem__("time_unit", EscapedString("1 fortnight")),
     "gives time_unit as '1 fortnight', which can't be read as a unit"),
])
def test_liberty_faults(tmp_path, case, base, change, expected):
    change(base)
    message = failure(tmp_path, [save(base, tmp_path)], case / "DLYP_X1.v")
    assert message.startswith(f"{tmp_path}/{TYPICAL}")
    assert expected in message


# the command

def test_main_without_liberty(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(codeorder, "LIB_DIR", tmp_path)
    assert codeorder.main(["--out", str(tmp_path / "codeorder.md")]) == 1
    err = capsys.readouterr().err
    assert f"codeorder: no Liberty file at {tmp_path}/kadelo_tt_1p20V_27C.lib" in err
    assert f"codeorder: no Liberty file at {tmp_path}/kadelo_ss_1p08V_m40C.lib" in err


def test_main_reads_only_the_ci_corners(tmp_path, case, monkeypatch, capsys):
    """make corners leaves its own corners' files in build/lib, and CI never builds them."""
    for corner in codeorder.characterise.corners():
        shutil.copy(case / TYPICAL, tmp_path / f"kadelo_{corner.name}.lib")
    shutil.copy(case / "garbled.lib", tmp_path / "kadelo_ff_1p32V_m40C.lib")
    monkeypatch.setattr(codeorder, "LIB_DIR", tmp_path)
    out = tmp_path / "codeorder.md"
    assert codeorder.main(["--verilog", str(case / "DLYP_X1.v"), "--out", str(out)]) == 0
    assert capsys.readouterr().out.startswith("codeorder: 6 Liberty files in code order")
    assert "kadelo_ff_1p32V_m40C" not in out.read_text()


def test_main_removes_a_stale_report(tmp_path, case, capsys):
    (tmp_path / "codeorder.md").write_text("an earlier pass\n")
    assert codeorder.main(["--lib", str(case / "garbled.lib"), "--verilog", str(case / "DLYP_X1.v"),
                           "--out", str(tmp_path / "codeorder.md")]) == 1
    assert not (tmp_path / "codeorder.md").exists()
    assert f"codeorder: {case}/garbled.lib can't be read as Liberty" in capsys.readouterr().err


def test_committed_views_pass(tmp_path, capsys):
    libs = codeorder.ci_libraries(ROOT / "views" / "lib")
    assert len(libs) == 6
    out = tmp_path / "codeorder.md"
    assert codeorder.main(["--lib", *map(str, libs), "--verilog", "views/verilog/DLYP_X1.v", "--out", str(out)]) == 0
    summary = capsys.readouterr().out
    assert summary.startswith("codeorder: 6 Liberty files in code order, least step ")
    assert summary.count("\n") == 1
    rows = [line for line in out.read_text().splitlines() if line.startswith("| views/lib/")]
    assert len(rows) == 6
    assert "The Verilog model views/verilog/DLYP_X1.v gives each of the four codes" in out.read_text()


def test_committed_corner_views_pass(tmp_path, capsys):
    """The fourteen Liberty files of make corners, beside the typical one that the Verilog model follows."""
    corners = codeorder.characterise.corners(ROOT / "signoff" / "kadelo_corners.limits.toml")
    libs = [ROOT / "views" / "lib" / f"kadelo_{corner.name}.lib" for corner in corners]
    libs.append(ROOT / "views" / "lib" / "kadelo_tt_1p20V_27C.lib")
    out = tmp_path / "codeorder.md"
    assert codeorder.main(["--lib", *map(str, libs), "--verilog", "views/verilog/DLYP_X1.v", "--out", str(out)]) == 0
    assert capsys.readouterr().out.startswith("codeorder: 15 Liberty files in code order, least step ")
