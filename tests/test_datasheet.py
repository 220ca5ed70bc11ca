import shutil

import pytest
from liberty.parser import parse_liberty

from kadelo import BuildError, datasheet, pulsereport

ROOT = datasheet.ROOT
VIEWS_LIB = ROOT / "views" / "lib"
VIEWS_LEF = ROOT / "views" / "lef"
CORNER = "ss_1p08V_125C"


def liberty_ps(corner, when, kind):
    """The table entry at the fourth slew and fourth load, in ps, read with liberty-parser alone."""
    library = parse_liberty((VIEWS_LIB / f"kadelo_{corner}.lib").read_text())
    pin = library.get_group("cell", "DLYP_X1").get_group("pin", "Y")
    [timing] = [group for group in pin.get_groups("timing") if group["when"] == when]
    return timing.get_group(kind).get_array("values")[3][3] * 1000


def row_of(text, corner, section="## Delay"):
    part = text.split(section)[1].split("\n## ")[0]
    [line] = [line for line in part.splitlines() if line.startswith(f"| {corner} |")]
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.fixture
def text():
    return datasheet.page("DLYP_X1", VIEWS_LIB, VIEWS_LEF)


def test_first_line(text):
    first = text.splitlines()[0]
    assert first.startswith("Written by `make datasheets` (python -m kadelo.datasheet DLYP_X1) from ")
    assert first.endswith("views/lef/DLYP_X1.lef, with the pulse bench's data rates from reports/pulse.md; "
                          "rebuilt, not edited.")
    assert first.count("views/lib/kadelo_") == 6


def test_delays_equal_liberty(text):
    row = row_of(text, CORNER)
    # columns: corner, four rise by code, four fall by code, least step
    assert float(row[3]) == round(liberty_ps(CORNER, "B1&!B0", "cell_rise"), 1)
    assert float(row[6]) == round(liberty_ps(CORNER, "!B1&B0", "cell_fall"), 1)
    assert "at 0.08 ns input slew and 8 fF load" in text


def test_least_step_equals_liberty(text):
    delays = {(when, kind): liberty_ps(CORNER, when, kind)
              for when in ("!B1&!B0", "!B1&B0", "B1&!B0", "B1&B0") for kind in ("cell_rise", "cell_fall")}
    whens = ["!B1&!B0", "!B1&B0", "B1&!B0", "B1&B0"]
    least = min(delays[first, kind] - delays[second, kind]
                for kind in ("cell_rise", "cell_fall") for first, second in zip(whens, whens[1:]))
    assert row_of(text, CORNER)[-1].startswith(f"{least:.2f} (")


def test_pins_and_size(text):
    library = parse_liberty((VIEWS_LIB / "kadelo_tt_1p20V_27C.lib").read_text())
    capacitance = float(library.get_group("cell", "DLYP_X1").get_group("pin", "A")["capacitance"]) * 1000
    assert f"| A | input | {capacitance:.2f} | data input |" in text
    assert "| Y | output | | Y = !A, delayed by the code |" in text
    assert "6.24 um wide and 5.46 um tall, 13 sites of 0.48 um, with an area of 34.07 um2" in text


def test_data_rates_equal_the_pulse_report(text):
    rates = pulsereport.read_rates(ROOT / "reports" / "pulse.md")
    assert len(rates) == 20
    for corner, (rate, codes) in rates.items():
        assert row_of(text, corner, "## Data rate") == [corner, pulsereport.format_rate(rate), ", ".join(codes) or "none"]
    assert row_of(text, "ss_1p08V_27C", "## Data rate")[2] == "none"


def test_a_missing_pulse_report_fails(tmp_path):
    with pytest.raises(BuildError, match="the pulse bench report can't be read"):
        datasheet.page("DLYP_X1", VIEWS_LIB, VIEWS_LEF, tmp_path / "pulse.md")


def test_a_pulse_report_with_a_garbled_rate_fails(tmp_path):
    path = tmp_path / "pulse.md"
    text = (ROOT / "reports" / "pulse.md").read_text()
    path.write_text(text.replace("| 7.73 |", "| 7.7.3 |"))
    with pytest.raises(BuildError, match="the rate of tt_1p20V_27C is not a number"):
        datasheet.page("DLYP_X1", VIEWS_LIB, VIEWS_LEF, path)


def test_reference_figures(text):
    assert "| Delay settings | 27, 30 and 38 | III-B |" in text
    assert "| Peaking durations | 80 and 115 | IV |" in text
    assert "no pass marks" in text


@pytest.mark.parametrize("delays, least", [
    ({("00", "cell_rise"): 9, ("01", "cell_rise"): 7, ("10", "cell_rise"): 6, ("11", "cell_rise"): 4,
      ("00", "cell_fall"): 9, ("01", "cell_fall"): 8.5, ("10", "cell_fall"): 6, ("11", "cell_fall"): 3},
     (0.5, "cell_fall", "00", "01")),
    ({("00", "cell_rise"): 9, ("01", "cell_rise"): 7, ("10", "cell_rise"): 6.8, ("11", "cell_rise"): 4,
      ("00", "cell_fall"): 9, ("01", "cell_fall"): 8, ("10", "cell_fall"): 6, ("11", "cell_fall"): 3},
     (pytest.approx(0.2), "cell_rise", "01", "10")),
])
def test_least_step_picks_the_least(delays, least):
    assert datasheet.least_step(delays) == least


# inputs that are missing or broken

def copy_views(tmp_path, skip=None):
    lib, lef = tmp_path / "lib", tmp_path / "lef"
    lib.mkdir()
    lef.mkdir()
    for path in VIEWS_LIB.glob("kadelo_*.lib"):
        if path.name != skip:
            shutil.copy(path, lib)
    if skip != "DLYP_X1.lef":
        shutil.copy(VIEWS_LEF / "DLYP_X1.lef", lef)
    return lib, lef


def test_missing_corner(tmp_path):
    lib, lef = copy_views(tmp_path, skip="kadelo_ss_1p08V_m40C.lib")
    with pytest.raises(BuildError, match=f"DLYP_X1: no Liberty file at {lib}/kadelo_ss_1p08V_m40C.lib$"):
        datasheet.page("DLYP_X1", lib, lef)


def test_missing_lef(tmp_path):
    lib, lef = copy_views(tmp_path, skip="DLYP_X1.lef")
    with pytest.raises(BuildError, match=f"DLYP_X1: no LEF at {lef}/DLYP_X1.lef"):
        datasheet.page("DLYP_X1", lib, lef)


@pytest.mark.parametrize("old, new, expected", [
    ("  SIZE 6.24 BY 5.46 ;\n", "", "must give exactly one SIZE"),
    ("SIZE 6.24 BY", "SIZE wide BY", "must give exactly one SIZE"),
    ("MACRO DLYP_X1", "MACRO DLYP_X2", "holds no MACRO DLYP_X1"),
])
def test_broken_lef(tmp_path, old, new, expected):
    lib, lef = copy_views(tmp_path)
    path = lef / "DLYP_X1.lef"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(BuildError, match=expected):
        datasheet.page("DLYP_X1", lib, lef)


@pytest.mark.parametrize("text, expected", [("", "can't be read as Liberty"),
                                            ("library (x) {\n  cell (y) {\n", "can't be read as Liberty")])
def test_broken_liberty(tmp_path, text, expected):
    lib, lef = copy_views(tmp_path)
    (lib / "kadelo_tt_1p20V_125C.lib").write_text(text)
    with pytest.raises(BuildError, match=f"kadelo_tt_1p20V_125C.lib {expected}"):
        datasheet.page("DLYP_X1", lib, lef)


def test_misnamed_liberty(tmp_path):
    lib, lef = copy_views(tmp_path)
    shutil.copy(lib / "kadelo_tt_1p20V_27C.lib", lib / "kadelo_tt_1p20V_125C.lib")
    with pytest.raises(BuildError, match="holds the library kadelo_tt_1p20V_27C, not kadelo_tt_1p20V_125C"):
        datasheet.page("DLYP_X1", lib, lef)


def test_other_cell():
    with pytest.raises(BuildError, match="INV_X1: the datasheet writer knows only DLYP_X1"):
        datasheet.page("INV_X1", VIEWS_LIB, VIEWS_LEF)


def test_main(tmp_path, capsys):
    out = tmp_path / "DLYP_X1.md"
    assert datasheet.main(["DLYP_X1", "--lib-dir", "views/lib", "--lef-dir", "views/lef", "--out", str(out)]) == 0
    assert out.read_text() == datasheet.page("DLYP_X1", VIEWS_LIB, VIEWS_LEF)
    lib, lef = copy_views(tmp_path, skip="DLYP_X1.lef")
    assert datasheet.main(["DLYP_X1", "--lib-dir", str(lib), "--lef-dir", str(lef), "--out", str(out)]) == 1
    assert "datasheet: DLYP_X1: no LEF at" in capsys.readouterr().err
    assert out.read_text() == datasheet.page("DLYP_X1", VIEWS_LIB, VIEWS_LEF)
    assert not out.with_name("DLYP_X1.md.partial").exists()
