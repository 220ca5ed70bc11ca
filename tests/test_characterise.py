import os
import subprocess

import pytest

from kadelo import ROOT, BuildError, characterise as ch

INV = ch.Logic("INV_X1", {"Y": "!A"})
CORNER = ch.Corner("tt_1p20V_27C", "tt", 1.2, 27.0)

# one typical corner, as a limits file gives it
LIMITS = (ROOT / "tests" / "cases" / "spice" / "tt.limits.toml").read_text()


# corners and logic

def test_ci_corners_are_the_six_of_the_lock():
    names = [corner.name for corner in ch.corners()]
    assert names == ["tt_1p20V_m40C", "tt_1p20V_27C", "tt_1p20V_125C",
                     "ss_1p08V_m40C", "ss_1p08V_27C", "ss_1p08V_125C"]


def test_corners_of_make_corners_are_apart_from_the_ci_ones():
    """Each corner's file is named by the corner, so make corners can't touch a CI corner's Liberty."""
    names = [corner.name for corner in ch.corners(ROOT / "signoff" / "kadelo_corners.limits.toml")]
    assert len(set(names)) == 14
    assert not set(names) & {corner.name for corner in ch.corners()}


def logic_file(tmp_path, text):
    (tmp_path / "X").mkdir()
    (tmp_path / "X" / "logic.yaml").write_text(text)
    return ch.read_logic("X", tmp_path)


def test_logic_read(tmp_path):
    logic = logic_file(tmp_path, 'drive: 2\noutputs:\n  Y: "!A"\ncodes: [B1, B0]\n')
    assert logic == ch.Logic("X", {"Y": "!A"}, ("B1", "B0"), 2)
    assert ch.read_logic("NONE", tmp_path) is None


@pytest.mark.parametrize("text, message", [
    ("outputs: {}\n", "gives no outputs"),
    ("drive: 1\n", "gives no outputs"),
    ("outputs: [", "can't be read"),
    ('outputs: {Y: "!A"}\nspeed: 2\n', "unknown keys"),
    ('outputs: {Y: "!A"}\ndrive: 0\n', "not a whole number"),
    ('outputs: {Y: "!A"}\ndrive: 1.5\n', "not a whole number"),
])
def test_logic_refused(tmp_path, text, message):
    with pytest.raises(BuildError, match=message):
        logic_file(tmp_path, text)


# arcs

def test_inverter_has_one_negative_arc():
    assert ch.arcs(INV, ["A"]) == [ch.Arc("A", "Y", False)]


def test_nand_arcs_hold_the_other_input_high():
    arcs = ch.arcs(ch.Logic("NAND2_X1", {"Y": "!(A & B)"}), ["A", "B"])
    assert arcs == [ch.Arc("A", "Y", False, (("B", 1),)), ch.Arc("B", "Y", False, (("A", 1),))]


def test_nor_arcs_hold_the_other_input_low():
    arcs = ch.arcs(ch.Logic("NOR2_X1", {"Y": "!(A | B)"}), ["B", "A"])
    assert arcs == [ch.Arc("B", "Y", False, (("A", 0),)), ch.Arc("A", "Y", False, (("B", 0),))]


def test_buffer_arc_is_positive():
    assert ch.arcs(ch.Logic("BUF_X2", {"Y": "A"}, drive=2), ["A"]) == [ch.Arc("A", "Y", True)]


def test_delay_cell_has_one_arc_for_each_code():
    logic = ch.Logic("DLYP_X1", {"Y": "!A"}, ("B1", "B0"))
    arcs = ch.arcs(logic, ["A", "B0", "B1"])
    assert [arc.when for arc in arcs] == [(("B1", 0), ("B0", 0)), (("B1", 0), ("B0", 1)),
                                          (("B1", 1), ("B0", 0)), (("B1", 1), ("B0", 1))]
    assert {(arc.pin, arc.output, arc.positive) for arc in arcs} == {("A", "Y", False)}
    assert arcs[1].name == "A_Y_B1=0_B0=1"


def test_ties_have_no_arcs():
    assert ch.arcs(ch.Logic("TIEHL", {"H": "1", "L": "0"}), []) == []


@pytest.mark.parametrize("logic, inputs, message", [
    (ch.Logic("XOR2", {"Y": "A ^ B"}), ["A", "B"], "A to Y is sensitised by 2 states"),
    (ch.Logic("D", {"Y": "!A & B1"}, ("B1",)), ["A", "B1"], "names the code pin B1"),
    (ch.Logic("D", {"Y": "!C"}), ["A"], "names C, which is no input"),
    (ch.Logic("D", {"Y": "!(A &"}), ["A"], "can't be read"),
])
def test_arcs_refused(logic, inputs, message):
    with pytest.raises(BuildError, match=message):
        ch.arcs(logic, inputs)


# areas

@pytest.mark.parametrize("text, message", [
    (None, "no LEF"),
    ("MACRO X\nEND X\n", "exactly one SIZE"),
    ("MACRO X\n  SIZE 1 BY 2 ;\n  SIZE 1 BY 2 ;\nEND X\n", "exactly one SIZE"),
])
def test_area_refused(tmp_path, text, message):
    if text is not None:
        (tmp_path / "X.lef").write_text(text)
    with pytest.raises(BuildError, match=message):
        ch.lef_area("X", tmp_path)


def test_area_from_size(tmp_path):
    (tmp_path / "X.lef").write_text("MACRO X\n  CLASS CORE ;\n  SIZE 1.92 BY 5.46 ;\nEND X\n")
    assert ch.lef_area("X", tmp_path) == pytest.approx(10.4832)


# runs with a stand-in ngspice

def inverter(tmp_path):
    netlist = tmp_path / "INV_X1.spice"
    netlist.write_text(".subckt INV_X1 A Y VDD VSS\n.ends INV_X1\n")
    return ch.Cell("INV_X1", ["A", "Y", "VDD", "VSS"], str(netlist), 10.48, INV)


def table_lines(cell, drop=None):
    lines = []
    for slew in ch.SLEWS_NS:
        for load in cell.loads_ff:
            values = ["1e-11", "2e-11", "3e-11", "4e-11", "1e-16", "-5e-15", "1e-9", "2e-9"]
            if (slew, load) == drop:
                values = values[:3] + values[4:]
            lines.append(f"point {slew:g}n {load:g}f {' '.join(values)}")
    return lines


PINS = ["leak 0 -3e-11 0", "leak 1 -5e-11 -2e-12", "pin A -4e-15 4e-15 5e-16 -1e-14 1e-9 2e-9"]


def stand_in(tmp_path, fake_ngspice, arc_lines, pins_lines=PINS, arc_exit=0):
    (tmp_path / "arc.txt").write_text("\n".join(arc_lines) + "\n")
    (tmp_path / "pins.txt").write_text("\n".join(pins_lines) + "\n")
    return fake_ngspice(f'case "$2" in\n*pins*) cat {tmp_path}/pins.txt ;;\n'
                        f'*) cat {tmp_path}/arc.txt; exit {arc_exit} ;;\nesac')


def test_run_reads_every_table_point(tmp_path, fake_ngspice):
    cell = inverter(tmp_path)
    ngspice = stand_in(tmp_path, fake_ngspice, table_lines(cell))
    results = ch.characterise([cell], [CORNER], 2, "/opt/pdk", tmp_path / "runs", ngspice)
    table = results[ch.Job("INV_X1", CORNER, ch.Arc("A", "Y", False))]
    assert len(table) == 49
    assert table[0.64, 64.0] == [1e-11, 2e-11, 3e-11, 4e-11, 1e-16, -5e-15, 1e-9, 2e-9]
    leakage, charges = results[ch.Job("INV_X1", CORNER)]
    assert leakage == {"0": [-3e-11, 0.0], "1": [-5e-11, -2e-12]}
    assert charges["A"][0] == -4e-15


def test_failed_simulation_stops_the_run(tmp_path, fake_ngspice):
    cell = inverter(tmp_path)
    ngspice = stand_in(tmp_path, fake_ngspice, table_lines(cell), arc_exit=1)
    with pytest.raises(ch.CharacterisationError, match="INV_X1 A_Y at tt_1p20V_27C: ngspice stopped with exit 1"):
        ch.characterise([cell], [CORNER], 1, "/opt/pdk", tmp_path / "runs", ngspice)


def test_missing_measure_stops_the_run(tmp_path, fake_ngspice):
    cell = inverter(tmp_path)
    ngspice = stand_in(tmp_path, fake_ngspice, table_lines(cell, drop=(0.08, 8.0)))
    with pytest.raises(ch.CharacterisationError,
                       match="INV_X1 A_Y at tt_1p20V_27C: the point at 0.08 ns and 8 fF has 7 of its 8 measures"):
        ch.characterise([cell], [CORNER], 1, "/opt/pdk", tmp_path / "runs", ngspice)


def test_empty_table_stops_the_run(tmp_path, fake_ngspice):
    cell = inverter(tmp_path)
    ngspice = stand_in(tmp_path, fake_ngspice, [])
    with pytest.raises(ch.CharacterisationError, match="INV_X1 A_Y at tt_1p20V_27C: ngspice gave 0 of the 49 table points"):
        ch.characterise([cell], [CORNER], 1, "/opt/pdk", tmp_path / "runs", ngspice)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "gave 48 of the 49"),
    (lambda lines: [lines[1], lines[0], *lines[2:]], "the point at 0.01 ns and 1 fF came back as 0.01n 2f"),
    (lambda lines: [lines[0].replace("1e-11", "-1e-11", 1), *lines[1:]], "a delay or slew that is not positive"),
    (lambda lines: [lines[0].replace("2e-11", "2e-1x", 1), *lines[1:]], "can't be read: "),
    (lambda lines: [lines[0].replace("1e-11", "nan", 1), *lines[1:]], "is not a finite number"),
    (lambda lines: [lines[0].replace("-5e-15", "inf", 1), *lines[1:]], "is not a finite number"),
])
def test_garbled_table_stops_the_run(tmp_path, fake_ngspice, change, message):
    cell = inverter(tmp_path)
    ngspice = stand_in(tmp_path, fake_ngspice, change(table_lines(cell)))
    with pytest.raises(ch.CharacterisationError, match=message):
        ch.characterise([cell], [CORNER], 1, "/opt/pdk", tmp_path / "runs", ngspice)


@pytest.mark.parametrize("pins, message", [
    (PINS[1:], "ngspice gave the leakage of 1 of the 2 input states"),
    (PINS[:2], "ngspice gave the charge of 0 of the 1 inputs"),
    (["leak 0 -3e-11 0", "leak 1 -5e-11", PINS[2]], "the leakage in state 1 has 1 of its 2 measures"),
])
def test_missing_pin_measure_stops_the_run(tmp_path, fake_ngspice, pins, message):
    cell = inverter(tmp_path)
    ngspice = stand_in(tmp_path, fake_ngspice, table_lines(cell), pins)
    with pytest.raises(ch.CharacterisationError, match="INV_X1 pins at tt_1p20V_27C: " + message):
        ch.characterise([cell], [CORNER], 1, "/opt/pdk", tmp_path / "runs", ngspice)


def test_a_failed_job_writes_no_liberty(tmp_path, fake_ngspice, monkeypatch, capsys):
    (tmp_path / "limits.toml").write_text(LIMITS)
    out = tmp_path / "lib"
    out.mkdir()
    (out / "kadelo_tt_1p20V_27C.lib").write_text("older\n")
    ngspice = fake_ngspice("exit 1")
    monkeypatch.setenv("PATH", f"{os.path.dirname(ngspice)}:{os.environ['PATH']}")
    assert ch.main(["--cells", "INV_X1", "--limits", str(tmp_path / "limits.toml"), "--out", str(out),
                    "--workers", "1"]) == 1
    assert "ngspice stopped with exit 1" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_a_run_leaves_other_corners_alone(tmp_path, fake_ngspice, monkeypatch):
    (tmp_path / "limits.toml").write_text(LIMITS.replace("tt_1p20V_27C", "ff_1p32V_m40C"))
    out = tmp_path / "lib"
    out.mkdir()
    (out / "kadelo_tt_1p20V_27C.lib").write_text("a CI corner\n")
    (out / "kadelo_ff_1p32V_m40C.lib").write_text("older\n")
    ngspice = fake_ngspice("exit 1")
    monkeypatch.setenv("PATH", f"{os.path.dirname(ngspice)}:{os.environ['PATH']}")
    assert ch.main(["--cells", "INV_X1", "--limits", str(tmp_path / "limits.toml"), "--out", str(out),
                    "--runs", str(tmp_path / "runs"), "--workers", "1"]) == 1
    assert [path.name for path in out.iterdir()] == ["kadelo_tt_1p20V_27C.lib"]
    assert (out / "kadelo_tt_1p20V_27C.lib").read_text() == "a CI corner\n"


# real runs

def tracked_tree():
    """Files of the work tree outside build/ that git lists, ignored ones too."""
    listed = subprocess.run(["git", "status", "--porcelain", "--ignored", "--untracked-files=all"],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return {line[3:] for line in listed.splitlines()
            if not line[3:].startswith(("build/", ".venv")) and "__pycache__" not in line}


def test_one_and_two_workers_give_the_same_liberty(tmp_path):
    """INV_X1 at the typical corner, on ngspice and the extracted netlist."""
    if not (ch.spice.EXTRACTED_DIR / "INV_X1.spice").is_file():
        pytest.fail("no extracted INV_X1; run make extract first")
    (tmp_path / "limits.toml").write_text(LIMITS)
    before = tracked_tree()
    texts = []
    for workers in (1, 2):
        out = tmp_path / f"workers{workers}"
        assert ch.main(["--cells", "INV_X1", "--limits", str(tmp_path / "limits.toml"), "--out", str(out),
                        "--workers", str(workers)]) == 0
        texts.append((out / "kadelo_tt_1p20V_27C.lib").read_text())
    assert texts[0] == texts[1]
    assert "cell (INV_X1)" in texts[0]
    assert tracked_tree() == before


def test_energy_split_matches_a_second_simulation(tmp_path):
    """INV_X1's rise_power and fall_power at 0.08 ns and 8 fF in the typical Liberty, against a
    plain transient of one rising and one falling input, integrated here from its waveforms."""
    from kadelo import liberty, spice

    lib = ROOT / "build" / "lib" / "kadelo_tt_1p20V_27C.lib"
    if not lib.is_file():
        pytest.fail(f"no typical Liberty at {lib}; run make lib first")
    power = liberty.read(lib).get_group("cell", "INV_X1").get_group("pin", "Y").get_group("internal_power")
    rise = power.get_group("rise_power").get_array("values")[3][3] * 1e-12
    fall = power.get_group("fall_power").get_array("values")[3][3] * 1e-12

    # input up at 0.1 ns and down at 2.2 ns, each ramp 0.08 ns from 20 % to 80 %
    ramp, vdd, load = 0.08e-9 / 0.6, 1.2, 8e-15
    down = 2.2e-9
    deck = "\n".join([
        "* INV_X1 energy, second simulation",
        f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".temp 27",
        f".include {ch.spice.EXTRACTED_DIR / 'INV_X1.spice'}",
        f"VDD vdd 0 {vdd}", "VSS vss 0 0",
        f"VA a 0 PWL(0 0 0.1n 0 {0.1e-9 + ramp:.6e} {vdd} {down:.6e} {vdd} {down + ramp:.6e} 0 4.3n 0)",
        "X1 a y vdd vss INV_X1", f"CL y 0 {load:g}",
        ".control", "tran 0.5p 4.3n 0 0.5p", "set wr_singlescale", "set wr_vecnames",
        "wrdata waves.txt v(a) v(y) i(vdd)", ".endc", ".end"])
    spice.run(tmp_path, deck + "\n", spice.spiceinit(os.environ["PDK_ROOT"]), "INV_X1 energy", outputs=("waves.txt",))
    waves = spice.read_waves(tmp_path / "waves.txt", "INV_X1 energy", {"supply": "i(vdd)"})

    def drawn(start, stop):
        time, current = waves["time"], waves["supply"]
        charge = sum((time[k] - time[k - 1]) * 1e-12 * (current[k] + current[k - 1]) / 2
                     for k in range(1, len(time)) if start <= time[k - 1] and time[k] <= stop)
        return -charge * vdd

    # output falls after the first edge and rises after the second, charging the load
    falling = drawn(0, down * 1e12)
    rising = drawn(down * 1e12, 4.3e3) - load * vdd * vdd
    assert fall == pytest.approx(falling, abs=0.1e-15)
    assert rise == pytest.approx(rising, rel=0.05)
