import shutil
import sys

import klayout.db as db
import pytest

from kadelo import ROOT, BuildError, ringlvs

ACTIV = (1, 0)
NWELL = (31, 0)


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder holding INV_X1 and TAP as built, with SIGNOFF_DIR cleared."""
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    folder = tmp_path / "build"
    for view in ("gds", "cdl"):
        (folder / view).mkdir(parents=True)
        for cell in ("INV_X1", "TAP"):
            shutil.copy(ROOT / "build" / view / f"{cell}.{view}", folder / view)
    return folder


def without_ring(gds, tie):
    """Deletes the Activ of the ptap ring (below the NWell) or the ntap ring (inside it)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    nwell = db.Region(top.shapes(layout.layer(*NWELL))).bbox()
    active = top.shapes(layout.layer(*ACTIV))

    # the rings are the Activ shapes that reach past the left edge, under the posts
    rings = [shape for shape in active.each() if shape.bbox().left < 0
             and nwell.contains(shape.bbox().center()) == (tie == "ntap")]
    assert len(rings) == 1
    active.erase(rings[0])
    layout.write(str(gds))


def bench(build, tmp_path, *cells, extra=()):
    return ringlvs.main(["--cells", *cells, "--build", str(build), "--out", str(tmp_path / "runs"), "--workers", "2", *extra])


def stand_in(tmp_path, body):
    """A stand-in for run_lvs.py; it sees its arguments as a dict named args."""
    deck = tmp_path / "run_lvs.py"
    deck.write_text("import shutil, sys, time\n"
                    "args = dict(word[2:].split('=', 1) for word in sys.argv[1:])\n" + body + "\n")
    return ["--deck", str(deck)]


# real runs of the kit's deck

def test_clean_cells(build, tmp_path, capsys):
    assert bench(build, tmp_path, "INV_X1", "TAP", extra=["--strict"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split()[:2] == ["INV_X1", "match"]
    assert lines[1].split()[:3] == ["TAP", "no", "MOS"]
    assert lines[-2:] == ["no_mos = 1", "mismatches = 0"]
    assert (tmp_path / "runs" / "INV_X1" / "INV_X1.lvsdb").is_file()


@pytest.mark.parametrize("tie, device", [("ptap", "/MN Mismatch"), ("ntap", "/MP Mismatch")])
def test_ring_deleted(build, tmp_path, capsys, tie, device):
    without_ring(build / "gds" / "INV_X1.gds", tie)
    assert bench(build, tmp_path, "INV_X1") == 0
    out = capsys.readouterr().out
    assert "INV_X1     MISMATCH circuit NoMatch" in out and device in out
    assert out.splitlines()[-1] == "mismatches = 1"


def test_devices_against_empty_cdl(build, tmp_path, capsys):
    (build / "cdl" / "INV_X1.cdl").write_text(".SUBCKT INV_X1 A Y VDD VSS\n.ENDS\n")
    assert bench(build, tmp_path, "INV_X1", "TAP", extra=["--strict"]) == 1
    captured = capsys.readouterr()
    assert "MISMATCH the CDL has no device, the database holds 2 layout" in captured.out
    assert captured.out.splitlines()[-2:] == ["no_mos = 1", "mismatches = 1"]
    assert captured.err.strip() == "error: cells that do not match in the kit's LVS: INV_X1"


# runs that can't complete

def test_no_deck(build, tmp_path, capsys):
    assert bench(build, tmp_path, "INV_X1", extra=["--deck", str(tmp_path / "nokit" / "run_lvs.py")]) == 1
    assert "no LVS deck at" in capsys.readouterr().err


def test_no_python(build, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE")
    assert bench(build, tmp_path, "INV_X1") == 1
    assert "PYTHON_EXE (not set) names no Python" in capsys.readouterr().err


def test_no_gds(build, tmp_path, capsys):
    (build / "gds" / "INV_X1.gds").unlink()
    assert bench(build, tmp_path, "INV_X1") == 1
    assert "INV_X1: no GDS at" in capsys.readouterr().err


def test_deck_fails(build, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    extra = stand_in(tmp_path, "sys.exit(1)")
    assert ringlvs.main(["--cells", "INV_X1", "--build", str(build), *extra]) == 1
    captured = capsys.readouterr()
    assert "mismatches" not in captured.out
    assert f"INV_X1: the kit's LVS stopped with exit 1; see {tmp_path}/signoff/INV_X1/ring_lvs.log" in captured.err


def test_timeout(build, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    extra = stand_in(tmp_path, "time.sleep(30)")
    assert bench(build, tmp_path, "INV_X1", extra=[*extra, "--timeout", "1"]) == 1
    assert f"INV_X1: the kit's LVS ran past 1 s and was stopped (run folder {tmp_path}/runs/INV_X1)" in capsys.readouterr().err


def test_no_report(build, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    assert bench(build, tmp_path, "INV_X1", extra=stand_in(tmp_path, "")) == 1
    assert "INV_X1: the kit's LVS wrote no database INV_X1.lvsdb" in capsys.readouterr().err


def test_garbled_report(build, tmp_path, capsys, monkeypatch, cases):
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    copy = f"shutil.copy({str(cases / 'lvsdb' / 'garbled.lvsdb')!r}, args['run_dir'] + '/INV_X1.lvsdb')"
    assert bench(build, tmp_path, "INV_X1", extra=stand_in(tmp_path, copy)) == 1
    assert "INV_X1: LVS database" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["--workers", "0"], ["--timeout", "0"], ["--cells", "NOCELL"]])
def test_bad_option(argv):
    with pytest.raises(SystemExit):
        ringlvs.main(argv)


# reports

@pytest.mark.parametrize("name, devices, message", [
    ("absent.lvsdb", 2, "no LVS database"),
    ("garbled.lvsdb", 2, "can't be read"),
    ("not_lvsdb.lvsdb", 2, "is no KLayout LVS database"),
    ("no_xref.lvsdb", 2, "lacks a netlist or the cross-reference"),
    ("no_xref.lvsdb", 0, "lacks a netlist or the cross-reference"),
    ("no_pair.lvsdb", 2, "has no circuit pair for INV_X1"),
    ("other_cell.lvsdb", 2, "is for TAP"),
])
def test_bad_report(cases, name, devices, message):
    with pytest.raises(BuildError, match=message):
        ringlvs.judge(cases / "lvsdb" / name, "INV_X1", devices)


def test_empty_report_is_no_mos_cell(cases):
    assert ringlvs.judge(cases / "lvsdb" / "no_pair.lvsdb", "INV_X1", 0)[0] == "no MOS"


# symmetric nets: the two stacks of a B A A B gate

def test_symmetric_nets_paired_by_choice_match(cases):
    assert ringlvs.judge(cases / "lvsdb" / "NAND2_X2_symmetric.lvsdb", "NAND2_X2", 6) == ("match", "6 devices")


def test_warning_that_is_no_ambiguity_is_a_mismatch(cases, tmp_path):
    # the same database without KLayout's note that $3 and X1 came from an ambiguous group
    text = (cases / "lvsdb" / "NAND2_X2_symmetric.lvsdb").read_text()
    line = "   M(W B('Matching nets $3 vs. X1 from an ambiguous group of nets'))\n"
    assert line in text
    (tmp_path / "NAND2_X2.lvsdb").write_text(text.replace(line, ""))
    verdict, reason = ringlvs.judge(tmp_path / "NAND2_X2.lvsdb", "NAND2_X2", 6)
    assert verdict == "MISMATCH" and "net $3/X1 MatchWithWarning" in reason
    assert "$4/X2" not in reason


def test_symmetric_gate_without_its_ptap_ring(build, tmp_path, capsys):
    for view in ("gds", "cdl"):
        shutil.copy(ROOT / "build" / view / f"NAND2_X2.{view}", build / view)
    assert bench(build, tmp_path, "NAND2_X2", extra=["--strict"]) == 0
    assert capsys.readouterr().out.splitlines()[0].split()[:2] == ["NAND2_X2", "match"]
    without_ring(build / "gds" / "NAND2_X2.gds", "ptap")
    assert bench(build, tmp_path, "NAND2_X2") == 0
    out = capsys.readouterr().out
    assert "NAND2_X2   MISMATCH circuit NoMatch" in out
    assert out.splitlines()[-1] == "mismatches = 1"
