import pytest

from kadelo import ROOT, spice

VECTORS = {"a": "v(a)", "y": "v(y)"}


def write_waves(path, rows, header="time v(a) v(y)"):
    path.write_text("\n".join([header, *(" ".join(f"{value:.6e}" for value in row) for row in rows)]) + "\n")


# runs

def test_run_writes_deck_and_init(tmp_path, fake_ngspice):
    ngspice = fake_ngspice('test "$1 $2" = "-b chain.sp" && echo $PDK > out.txt')
    spice.run(tmp_path / "run", "* deck\n", "set num_threads=1\n", "here", name="chain", ngspice=ngspice)
    assert (tmp_path / "run" / "chain.sp").read_text() == "* deck\n"
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set num_threads=1\n"
    assert (tmp_path / "run" / "out.txt").read_text() == "ihp-sg13g2\n"


def test_failed_ngspice_names_the_run(tmp_path, fake_ngspice):
    ngspice = fake_ngspice("echo 'Error: no such model'; exit 1")
    with pytest.raises(spice.SpiceError, match="ss_1p08V_27C code 10: ngspice stopped with exit 1; see .*/deck.log"):
        spice.run(tmp_path / "run", "* deck\n", "* init\n", "ss_1p08V_27C code 10", ngspice=ngspice)
    assert "no such model" in (tmp_path / "run" / "deck.log").read_text()


def test_missing_ngspice_names_the_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="tt_1p20V_27C code 00: ngspice can't be started"):
        spice.run(tmp_path / "run", "* deck\n", "* init\n", "tt_1p20V_27C code 00", ngspice=str(tmp_path / "nongspice"))


def test_older_outputs_are_deleted_first(tmp_path, fake_ngspice):
    (tmp_path / "run").mkdir()
    write_waves(tmp_path / "run" / "waves.txt", [(0, 0, 1.2), (1e-12, 0.1, 1.1)])
    spice.run(tmp_path / "run", "* deck\n", "* init\n", "here", outputs=("waves.txt",), ngspice=fake_ngspice("exit 0"))
    with pytest.raises(spice.SpiceError, match="here: ngspice wrote no waveforms"):
        spice.read_waves(tmp_path / "run" / "waves.txt", "here", VECTORS)


def test_spiceinit_keeps_one_thread(tmp_path):
    kit = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* kit\n")
    assert spice.spiceinit(tmp_path).splitlines()[-1] == "set num_threads=1"
    with pytest.raises(spice.BuildError, match="no ngspice set-up"):
        spice.spiceinit(tmp_path / "nokit")


# extracted netlists

@pytest.mark.parametrize("text, message", [
    (None, "no extracted netlist at .*; run signoff extract signoff/kadelo.toml DLYP_X1"),
    (".subckt INV_X1 A Y VDD VSS\n.ends INV_X1\n", "must hold exactly one subcircuit, DLYP_X1"),
    (".subckt DLYP_X1 A Y\n.ends\n.subckt DLYP_X1 A Y\n.ends\n", "must hold exactly one subcircuit"),
    (".subckt DLYP_X1 A B0 B1 Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", "exactly one subcircuit"),
])
def test_extracted_netlist_refused(tmp_path, text, message):
    if text is not None:
        (tmp_path / "DLYP_X1.spice").write_text(text)
    with pytest.raises(spice.BuildError, match=message):
        spice.read_extracted("DLYP_X1", tmp_path)


# waveforms

def test_read_waves_by_key(tmp_path):
    write_waves(tmp_path / "waves.txt", [(0, 0, 1.2), (2e-12, 0.6, 0.6), (4e-12, 1.2, 0)])
    waves = spice.read_waves(tmp_path / "waves.txt", "here", {"y": "v(y)"})
    assert waves["time"] == pytest.approx([0, 2, 4])
    assert waves["y"] == [1.2, 0.6, 0.0]
    assert set(waves) == {"time", "y"}


def test_missing_column(tmp_path):
    write_waves(tmp_path / "waves.txt", [(0, 0), (1e-12, 0.1)], header="time v(a)")
    with pytest.raises(spice.SpiceError, match="ss_1p08V_125C code 10: the measure of y is missing"):
        spice.read_waves(tmp_path / "waves.txt", "ss_1p08V_125C code 10", VECTORS)


def test_garbled_waves(cases):
    with pytest.raises(spice.SpiceError, match="tt_1p20V_m40C code 11: line 3 of garbled_waves.txt can't be read"):
        spice.read_waves(cases / "spice" / "garbled_waves.txt", "tt_1p20V_m40C code 11", {"din": "v(din)"})


def test_short_line(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(a) v(y)\n0 0 1.2\n1e-12 0.1\n")
    with pytest.raises(spice.SpiceError, match="line 3 of waves.txt has 2 values for 3 columns"):
        spice.read_waves(tmp_path / "waves.txt", "here", VECTORS)


@pytest.mark.parametrize("text", ["time v(a) v(y)\n0 0 1.2\n", "v(a) v(y)\n0 1.2\n0.1 1.1\n", ""])
def test_no_transient(tmp_path, text):
    (tmp_path / "waves.txt").write_text(text)
    with pytest.raises(spice.SpiceError, match="holds no transient"):
        spice.read_waves(tmp_path / "waves.txt", "here", VECTORS)


def test_no_waves(tmp_path):
    with pytest.raises(spice.SpiceError, match="ff_1p32V_m40C code 00: ngspice wrote no waveforms"):
        spice.read_waves(tmp_path / "waves.txt", "ff_1p32V_m40C code 00", VECTORS)


# measures

TIME = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0]
PULSE = [0.0, 0.4, 1.2, 1.2, 0.0, 0.0]


def test_crossing_in_each_sense():
    assert spice.crossing(TIME, PULSE, 0.6, True, 0, 100) == pytest.approx(12.5)
    assert spice.crossing(TIME, PULSE, 0.6, False, 0, 100) == pytest.approx(35.0)


def test_crossing_inside_its_window_only():
    assert spice.crossing(TIME, PULSE, 0.6, True, 13, 100) is None
    assert spice.crossing(TIME, PULSE, 0.6, True, 0, 12.5) is None
    assert spice.crossing(TIME, PULSE, 0.6, False, 0, 35.01) == pytest.approx(35.0)
    assert spice.crossing(TIME, PULSE, 1.5, True, 0, 100) is None


@pytest.mark.parametrize("values", [[0.2, 0.9, 0.5], [0.5, 0.9, 0.2]])
def test_extreme_in_either_order(values):
    time = [0.0, 1.0, 2.0]
    assert spice.extreme(time, values, 0, 3, greatest=True) == 0.9
    assert spice.extreme(time, values, 0, 3, greatest=False) == 0.2


def test_extreme_window():
    assert spice.extreme(TIME, PULSE, 25, 45, greatest=False) == 0.0
    assert spice.extreme(TIME, PULSE, 0, 20, greatest=True) == 0.4
    assert spice.extreme(TIME, PULSE, 51, 60, greatest=True) is None


def test_run_past_its_time_out(tmp_path, fake_ngspice):
    with pytest.raises(spice.SpiceError, match="here: ngspice ran past 1 s and was stopped"):
        spice.run(tmp_path / "run", "* deck\n", "* init\n", "here", ngspice=fake_ngspice("sleep 30"), timeout=1)


# corners of a limits file

# one typical corner, as a limits file gives it
LIMITS = (ROOT / "tests" / "cases" / "spice" / "tt.limits.toml").read_text()


def test_corners_in_their_order(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS + LIMITS.split("\n", 1)[1].replace("tt_1p20V_27C", "ss_1p08V_125C")
                    .replace('"tt"', '"ss"').replace("1.2", "1.08").replace("27", "125"))
    assert [corner.name for corner in spice.corners(path)] == ["tt_1p20V_27C", "ss_1p08V_125C"]
    assert spice.corners(path)[1] == spice.Corner("ss_1p08V_125C", "ss", 1.08, 125.0)


@pytest.mark.parametrize("text, message", [
    (None, "can't be read"),
    ("kind = \n", "can't be read"),
    ('kind = "cells"\n', "names no corner"),
    (LIMITS.replace("temp = 27\n", ""), "has no temp"),
])
def test_corners_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.BuildError, match=message):
        spice.corners(path)
