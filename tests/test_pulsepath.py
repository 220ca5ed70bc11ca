import json
import pytest

from kadelo import pulsepath as pp
from kadelo import spice

VDD = 1.2
CORNER = pp.CORNERS[1]


def square(edges, start_high=False, step=1.0, stop=pp.STOP_PS):
    """A wave on a 1 ps grid that switches at each time in edges, with 10 ps ramps."""
    time = [k * step for k in range(int(stop / step) + 1)]
    values = []
    for t in time:
        level = start_high
        value = VDD if level else 0.0
        for edge in edges:
            if t >= edge + 10:
                level = not level
                value = VDD if level else 0.0
            elif t > edge:
                share = (t - edge) / 10
                value = VDD * (1 - share) if level else VDD * share
                break
        values.append(value)
    return time, values


def path_waves(chain=90.0, stage=30.0, width=60.0, squash_fall=False, returns=False):
    """Waves of a path whose din follows EDGES, each stage inverting; with returns, each pattern's
    bit end fires the other port's pulse too."""
    din_edges = [pp.EDGES["rise"], pp.EDGES["fall"], pp.EDGES["p010"], pp.EDGES["p010"] + pp.UI_PS,
                 pp.EDGES["p101"] - pp.WINDOW_PS / 2, pp.EDGES["p101"], pp.EDGES["p101"] + pp.UI_PS]
    time, din = square(din_edges)
    waves = {"time": time, "din": din}
    delays = {"y1": stage, "y2": 2 * stage, "y3": chain}
    for net, delay in delays.items():
        waves[net] = square([edge + delay for edge in din_edges], start_high=net != "y2")[1]
    # one port pulse after each din edge of the right sense, cut at a unit interval by the patterns
    rise_edges = [pp.EDGES["rise"] + 20, pp.EDGES["rise"] + 20 + width,
                  pp.EDGES["p010"] + 20, pp.EDGES["p010"] + 20 + min(width, pp.UI_PS)]
    fall_edges = [pp.EDGES["fall"] + 20, pp.EDGES["fall"] + 20 + width,
                  pp.EDGES["p101"] + 20, pp.EDGES["p101"] + 20 + min(width, pp.UI_PS)]
    if returns:
        end = pp.UI_PS + 20
        fall_edges[2:2] = [pp.EDGES["p010"] + end, pp.EDGES["p010"] + end + width]
        rise_edges += [pp.EDGES["p101"] + end, pp.EDGES["p101"] + end + width]
    waves["rise_n"] = square(rise_edges, start_high=True)[1]
    waves["fall"] = square(fall_edges)[1]
    if squash_fall:
        waves["fall"] = [min(value, 0.4 * VDD) for value in waves["fall"]]
    return waves


def write_waves(path, waves, drop=None):
    names = ["time", *[net for net in pp.WAVES if net != drop]]
    lines = [" ".join(n if n == "time" else f"v({n})" for n in names)]
    for k in range(len(waves["time"])):
        lines.append(" ".join(f"{waves['time'][k] * 1e-12:.6e}" if n == "time" else f"{waves[n][k]:.6e}"
                              for n in names))
    path.write_text("\n".join(lines) + "\n")


def figures(**changes):
    base = {"chain_rise_ps": 100.0, "chain_fall_ps": 95.0, "middle_rise_ps": 30.0, "middle_fall_ps": 30.0,
            "width_rise_n_ps": 80.0, "width_fall_ps": 75.0, "peak_rise_n_ratio": 1.0, "peak_fall_ratio": 1.0,
            "return_rise_n_ratio": 1.0, "return_fall_ratio": 1.0}
    base.update(changes)
    return base


def results(changes=None):
    """Results at every corner where codes are 10 ps apart, with changes[(corner, code)] applied."""
    found = {}
    for corner in pp.CORNERS:
        for number, code in enumerate(pp.CODES):
            slower = 10.0 * (3 - number)
            entry = figures(chain_rise_ps=100 + slower, chain_fall_ps=95 + slower,
                            middle_rise_ps=30 + slower / 3, middle_fall_ps=30 + slower / 3,
                            width_rise_n_ps=80 + slower, width_fall_ps=75 + slower)
            entry.update((changes or {}).get((corner.name, code), {}))
            found.setdefault(corner.name, {})[code] = entry
    return found


# measures

def test_measure_reads_delays_widths_and_peaks():
    found = pp.measure(path_waves(chain=90, stage=30, width=60), VDD, "here")
    assert found["chain_rise_ps"] == pytest.approx(90, abs=0.01)
    assert found["chain_fall_ps"] == pytest.approx(90, abs=0.01)
    assert found["middle_rise_ps"] == pytest.approx(30, abs=0.01)
    assert found["width_rise_n_ps"] == pytest.approx(60, abs=0.01)
    assert found["width_fall_ps"] == pytest.approx(60, abs=0.01)
    assert found["peak_rise_n_ratio"] == pytest.approx(1.0)
    assert found["peak_fall_ratio"] == pytest.approx(1.0)


def test_swallowed_pulse_is_zero_wide_with_its_peak():
    found = pp.measure(path_waves(squash_fall=True), VDD, "here")
    assert found["width_fall_ps"] == 0.0
    assert found["peak_fall_ratio"] == pytest.approx(0.4)
    assert found["width_rise_n_ps"] > 0


def test_missing_chain_edge_names_the_run():
    waves = path_waves()
    waves["y3"] = [VDD] * len(waves["time"])
    with pytest.raises(pp.StudyError, match="tt_1p20V_27C code 01: the measure of y3 found no"):
        pp.measure(waves, VDD, "tt_1p20V_27C code 01")


# runs

def test_ngspice_without_waves_names_corner_and_code(tmp_path, fake_ngspice):
    ngspice = fake_ngspice("exit 0")
    with pytest.raises(spice.SpiceError, match="ss_1p08V_27C code 11: ngspice wrote no waveforms"):
        pp.run_one(tmp_path / "run", "* deck\n", "* init\n", 1.08, "ss_1p08V_27C code 11", ngspice)


def test_run_one_writes_figures(tmp_path, fake_ngspice):
    write_waves(tmp_path / "waves.ref", path_waves())
    ngspice = fake_ngspice(f"cp {tmp_path / 'waves.ref'} waves.txt")
    found = pp.run_one(tmp_path / "run", "* deck\n", "set num_threads=1\n", VDD, "here", ngspice)
    assert json.loads((tmp_path / "run" / "figures.json").read_text()) == pytest.approx(found)
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set num_threads=1\n"
    assert not (tmp_path / "run" / "waves.txt").exists()


def test_corner_without_result(tmp_path):
    for corner in pp.CORNERS[:-1]:
        for code in pp.CODES:
            folder = tmp_path / corner.name / code
            folder.mkdir(parents=True)
            (folder / "figures.json").write_text(json.dumps(figures()))
    last = pp.CORNERS[-1].name
    with pytest.raises(pp.StudyError, match=f"{last} code 00: no result"):
        pp.collect(tmp_path)


def test_garbled_result(tmp_path):
    for corner in pp.CORNERS:
        for code in pp.CODES:
            folder = tmp_path / corner.name / code
            folder.mkdir(parents=True)
            (folder / "figures.json").write_text(json.dumps(figures()))
    (tmp_path / "ss_1p08V_m40C" / "01" / "figures.json").write_text("{")
    with pytest.raises(pp.StudyError, match="ss_1p08V_m40C code 01: .* can't be read"):
        pp.collect(tmp_path)


# figures over the corners

def test_summary_of_an_even_path():
    per_corner, worst = pp.summary(results())
    assert worst["fastest_width_ps"]["value"] == 80.0
    assert worst["step_min_ps"]["value"] == pytest.approx(10 / 3)
    assert all(entry["met"] for entry in worst.values())
    assert per_corner["tt_1p20V_27C"]["width_max_ps"] == 110.0


def test_missing_figure_names_corner_and_code():
    found = results()
    del found["fs_1p20V_125C"]["10"]["width_fall_ps"]
    with pytest.raises(pp.StudyError, match="fs_1p20V_125C code 10: the measure width_fall_ps is missing"):
        pp.summary(found)


def test_missing_corner_names_corner_and_code():
    found = results()
    del found["sf_1p20V_m40C"]
    with pytest.raises(pp.StudyError, match="sf_1p20V_m40C code 00: no result"):
        pp.summary(found)


def test_missing_code_names_corner_and_code():
    found = results()
    del found["ss_1p08V_150C"]["11"]
    with pytest.raises(pp.StudyError, match="ss_1p08V_150C code 11: no result"):
        pp.summary(found)


@pytest.mark.parametrize("first, last", [(150.01, 149.0), (149.0, 150.01)])
def test_fastest_width_worst_in_either_order(first, last):
    found = results({(pp.CORNERS[0].name, "11"): {"width_fall_ps": first},
                     (pp.CORNERS[-1].name, "11"): {"width_fall_ps": last}})
    worst = pp.summary(found)[1]["fastest_width_ps"]
    assert worst["value"] == 150.01
    assert worst["corner"] == (pp.CORNERS[0] if first > last else pp.CORNERS[-1]).name
    assert not worst["met"]


@pytest.mark.parametrize("figure, name, value, met", [
    ("fastest_width_ps", "width_rise_n_ps", 150.0, True),
    ("width_min_ps", "width_rise_n_ps", 19.99, False),
    ("width_min_ps", "width_rise_n_ps", 20.0, True),
    ("peak_min_ratio", "peak_fall_ratio", 0.8999, False),
    ("peak_min_ratio", "peak_rise_n_ratio", 0.90, True),
    ("both_min_ratio", "return_fall_ratio", 0.8999, False),
    ("both_min_ratio", "return_rise_n_ratio", 0.90, True),
])
def test_limits(figure, name, value, met):
    worst = pp.summary(results({("ss_1p08V_27C", "11"): {name: value}}))[1][figure]
    assert worst["value"] == pytest.approx(value)
    assert worst["met"] is met


@pytest.mark.parametrize("first, last", [(0.89, 0.95), (0.95, 0.89)])
def test_lowest_peak_in_either_order(first, last):
    found = results({(pp.CORNERS[0].name, "00"): {"peak_fall_ratio": first},
                     (pp.CORNERS[-1].name, "00"): {"peak_fall_ratio": last}})
    worst = pp.summary(found)[1]["peak_min_ratio"]
    assert worst["value"] == 0.89
    assert worst["corner"] == (pp.CORNERS[0] if first < last else pp.CORNERS[-1]).name


@pytest.mark.parametrize("first, last", [(0.30, 0.95), (0.95, 0.30)])
def test_lowest_peak_of_both_pulses_in_either_order(first, last):
    found = results({(pp.CORNERS[0].name, "01"): {"return_fall_ratio": first},
                     (pp.CORNERS[-1].name, "01"): {"return_fall_ratio": last}})
    per_corner, worst = pp.summary(found)
    assert worst["both_min_ratio"]["value"] == 0.30
    assert worst["both_min_ratio"]["corner"] == (pp.CORNERS[0] if first < last else pp.CORNERS[-1]).name
    # the first pulses are whole, so only the new target misses
    assert worst["peak_min_ratio"]["met"]


def test_lost_second_pulse_is_a_miss():
    # the 010 bit's end fires no falling-edge pulse at all, as at ss
    waves = path_waves(returns=True)
    assert pp.measure(waves, VDD, "here")["return_fall_ratio"] == pytest.approx(1.0)
    start = pp.EDGES["p010"] + pp.UI_PS
    waves["fall"] = [0.0 if start <= t < pp.EDGES["p010"] + pp.WINDOW_PS else value
                     for t, value in zip(waves["time"], waves["fall"])]
    measured = pp.measure(waves, VDD, "here")
    assert measured["return_fall_ratio"] == 0.0
    assert measured["peak_rise_n_ratio"] == pytest.approx(1.0)
    found = results({("ss_1p08V_27C", "11"): measured})
    assert pp.summary(found)[1]["both_min_ratio"] == {"value": 0.0, "corner": "ss_1p08V_27C", "met": False}
    misses = pp.peak_misses(found)
    assert [miss[:3] for miss in misses] == [("ss_1p08V_27C", "11", "010")]
    assert misses[0][3] == pytest.approx(1.0) and misses[0][4] == 0.0
    table = pp.corner_table(pp.CORNERS[4], found["ss_1p08V_27C"])
    assert table[-1].endswith("| no, 010 |") and table[-2].endswith("| yes |")
    assert pp.misses_table(misses)[2] == "| ss_1p08V_27C | 11 | 010 | 1.000 | 0.000 |"


def test_no_misses_is_said():
    assert pp.peak_misses(results()) == []
    assert pp.misses_table([])[0].startswith("Both pulses of every pattern peak at 0.90")


@pytest.mark.parametrize("rise, fall", [(125.0, 100.0), (100.0, 125.0)])
def test_data_rate_from_the_wider_code_11_pulse(rise, fall):
    found = results({("tt_1p20V_27C", "11"): {"width_rise_n_ps": rise, "width_fall_ps": fall}})
    assert pp.summary(found)[0]["tt_1p20V_27C"]["rate_gbps"] == pytest.approx(8.0)


def test_data_rate_without_a_code_11_pulse():
    found = results({("tt_1p20V_27C", "11"): {"width_rise_n_ps": 0.0, "width_fall_ps": 0.0}})
    entry = pp.summary(found)[0]["tt_1p20V_27C"]
    assert entry["rate_gbps"] is None
    assert pp.format_rate(entry["rate_gbps"]) == "no pulse"


@pytest.mark.parametrize("rise, fall, fits", [
    (166.0, 100.0, True), (100.0, 166.0, True),
    (167.0, 100.0, False), (100.0, 167.0, False),
    (0.0, 100.0, False), (100.0, 0.0, False),
])
def test_codes_within_one_unit_interval(rise, fall, fits):
    # every code of the base results fits (at most 110 ps); code 00 is changed here
    found = results({("tt_1p20V_27C", "00"): {"width_rise_n_ps": rise, "width_fall_ps": fall}})
    codes = pp.summary(found)[0]["tt_1p20V_27C"]["fit_codes"]
    assert codes == (["11", "10", "01", "00"] if fits else ["11", "10", "01"])


def test_codes_within_one_unit_interval_none():
    slow = {(pp.CORNERS[0].name, code): {"width_rise_n_ps": 200.0} for code in pp.CODES}
    entry = pp.summary(results(slow))[0][pp.CORNERS[0].name]
    assert entry["fit_codes"] == []
    assert pp.format_codes(entry["fit_codes"]) == "none"


@pytest.mark.parametrize("step, met", [(1.19, False), (1.21, True)])
def test_middle_step_limit(step, met):
    # code 10 sits step above code 11 on the falling output edge only
    found = results({("ff_1p32V_m40C", "10"): {"middle_fall_ps": 30.0 + step}})
    worst = pp.summary(found)[1]["step_min_ps"]
    assert worst["value"] == pytest.approx(step)
    assert worst["corner"] == "ff_1p32V_m40C"
    assert worst["met"] is met


@pytest.mark.parametrize("slower, met", [(0.0, False), (0.01, True), (-0.5, False)])
def test_chain_order(slower, met):
    # code 01 against code 10 after a rising din
    found = results({("tt_1p20V_125C", "01"): {"chain_rise_ps": 110.0 + slower}})
    worst = pp.summary(found)[1]["chain_step_min_ps"]
    assert worst["value"] == pytest.approx(slower)
    assert worst["met"] is met


def test_planted_verdicts():
    shipped = results()
    planted = results({("tt_1p20V_m40C", "01"): {"chain_rise_ps": 109.0},
                       ("tt_1p20V_27C", "01"): {"chain_rise_ps": 119.0},
                       ("tt_1p20V_125C", "01"): {"chain_rise_ps": 121.0}})
    rows = {corner: (after, verdict) for corner, _, after, verdict, _ in pp.planted_swaps(shipped, planted)}
    assert rows["tt_1p20V_m40C"] == (pytest.approx(-1.0), "swap")
    assert rows["tt_1p20V_27C"] == (pytest.approx(9.0), "closer")
    assert rows["tt_1p20V_125C"] == (pytest.approx(11.0), "no closer")


# study file and deck

def test_study_file(tmp_path):
    (tmp_path / "study.toml").write_text('[shipped]\nname = "s"\ndata_delay = ["INV_X1", "INV_X1"]\n'
                                         '[[tried]]\nname = "t"\nsizes.NAND2_X2 = {n = 0.98}\n')
    shipped, tried = pp.load_study(tmp_path / "study.toml")
    assert shipped.data_delay == ("INV_X1", "INV_X1")
    assert tried[0].sizes == {"NAND2_X2": {"n": 0.98}}
    assert pp.planted(shipped).sizes == {"DLYP_X1": {"b0_n": 0.98}}


@pytest.mark.parametrize("text, message", [
    ('[[tried]]\nname = "t"\n', "no \\[shipped\\] table"),
    ('[shipped]\nname = "s"\nsizes.NAND2_X2 = {n = 0.98}\n', "takes its sizes from the cells' netlists"),
    ('[shipped]\nname = "s"\nwidth = 1\n', "unknown keys \\['width'\\]"),
    ('[shipped]\nname = "s"\nnand_delay = ["INV_X1"]\n', "inverts the data"),
    ('[shipped]\nname = "s"\ndata_delay = ["INV_X1"]\nnor_delay = ["INV_X1"]\n', "inverts the data"),
    ('[shipped]\nname = "s"\ndata_delay = ["DLYP_X1"]\n', "DLYP_X1 in data_delay"),
    ('[shipped]\nname = "s"\n[[tried]]\nname = "t"\nsizes.INV_X9 = {n = 1}\n', "not cells of the path"),
    ('[shipped\n', "can't be read"),
])
def test_study_file_refused(tmp_path, text, message):
    (tmp_path / "study.toml").write_text(text)
    with pytest.raises(pp.BuildError, match=message):
        pp.load_study(tmp_path / "study.toml")


def test_deck_connects_every_pin(cases):
    from kadelo import cdl

    netlists = {cell: cdl.parse((cases / "pulse_path" / f"{cell}.cdl").read_text(), cell)
                for cell in (*pp.PATH_CELLS, pp.DRIVER, "INV_X1")}
    design = pp.Design("d", nand_din="B", data_delay=("INV_X1", "INV_X1"))
    text = pp.deck(CORNER, "10", netlists, design)
    assert "VB1 b1 0 1.2\nVB0 b0 0 0\n" in text
    assert "Xs2 y1 b0 b1 y2 vdd 0 DLYP_X1" in text
    assert "Xnand y3 dd2 rise_g vdd 0 NAND2_X2" in text
    assert "Xnor dd2 y3 fall_g vdd 0 NOR2_X2" in text
    assert "Cp_fall fall 0 20f" in text and "Cw_din din 0 4f" in text
    with pytest.raises(pp.BuildError, match="NOR2_X2: the path study does not connect B"):
        pp.call("Xnor", netlists["NOR2_X2"], {"A": "din", "Y": "y", "VDD": "vdd", "VSS": "0"})
    with pytest.raises(pp.BuildError, match="pin A or B"):
        pp.deck(CORNER, "10", netlists, pp.Design("d", nand_din="C"))


def test_subckt_lines(cases):
    from kadelo import cdl

    netlist = cdl.parse((cases / "pulse_path" / "NAND2_X2.cdl").read_text(), "NAND2_X2")
    text = pp.subckt(netlist)
    assert text.splitlines()[0] == ".subckt NAND2_X2 A B Y VDD VSS"
    assert "Xmna2 Y A x2 VSS sg13_lv_nmos w=0.98u l=0.13u ng=1 m=1" in text


# the committed report

def test_report_inputs_read_back():
    text = "| Input | SHA-256 |\n| --- | --- |\n| kadelo/cdl.py | 0123456789abcdef |\n| other.py | ffff |\n"
    assert pp.read_inputs(text) == {"kadelo/cdl.py": "0123456789abcdef"}
    assert pp.read_inputs("no table here") == {}


def test_missing_input_file(tmp_path):
    with pytest.raises(pp.BuildError, match="the study's input kadelo/__init__.py is missing"):
        pp.fingerprints(tmp_path)


def test_committed_report_matches_its_inputs():
    # The study takes about two CPU hours, so CI does not rerun it; a change to any input
    # must come with a fresh make pulse-path.
    report = pp.ROOT / "reports" / "pulse_path.md"
    assert report.is_file(), "reports/pulse_path.md is missing; run make pulse-path"
    stale = {name: digest for name, digest in pp.fingerprints().items()
             if pp.read_inputs(report.read_text()).get(name) != digest}
    assert not stale, f"reports/pulse_path.md is older than {', '.join(sorted(stale))}; run make pulse-path"


# second measurement

def test_measures_agree_with_ngspice_meas(tmp_path, cases):
    """One run of the shipped path at tt 27 C, code 11, measured by ngspice's own meas as well."""
    import os
    import re
    import subprocess

    from kadelo import cdl

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    netlists = {cell: cdl.parse((cases / "pulse_path" / f"{cell}.cdl").read_text(), cell)
                for cell in (*pp.PATH_CELLS, pp.DRIVER)}
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "cells.sp").write_text("\n\n".join(pp.subckt(netlist) for netlist in netlists.values()) + "\n")
    half = CORNER.vdd / 2
    meas = [f"meas tran chain trig v(din) val={half} rise=1 targ v(y3) val={half} fall=1",
            f"meas tran middle trig v(y1) val={half} fall=1 targ v(y2) val={half} rise=1",
            f"meas tran rise_w trig v(rise_n) val={half} fall=1 targ v(rise_n) val={half} rise=1",
            f"meas tran fall_w trig v(fall) val={half} rise=1 targ v(fall) val={half} fall=1",
            f"meas tran rise_low min v(rise_n) from={pp.EDGES['p010']}p to={pp.EDGES['p010'] + pp.WINDOW_PS}p",
            f"meas tran fall_high max v(fall) from={pp.EDGES['p101']}p to={pp.EDGES['p101'] + pp.WINDOW_PS}p",
            f"meas tran fall_back max v(fall) from={pp.EDGES['p010']}p to={pp.EDGES['p010'] + pp.WINDOW_PS}p",
            f"meas tran rise_back min v(rise_n) from={pp.EDGES['p101']}p to={pp.EDGES['p101'] + pp.WINDOW_PS}p"]
    text = pp.deck(CORNER, "11", netlists, pp.Design("shipped")).replace("wrdata ", "\n".join(meas) + "\nwrdata ")
    found = pp.run_one(tmp_path / "run", text, spice.spiceinit(pdk_root), CORNER.vdd, "tt_1p20V_27C code 11")

    log = (tmp_path / "run" / "path.log").read_text()
    value = {name: float(number) for name, number in re.findall(r"^(\w+)\s+=\s+([-0-9.e+]+)", log, re.M)}
    assert value["chain"] * 1e12 == pytest.approx(found["chain_rise_ps"], abs=0.2)
    assert value["middle"] * 1e12 == pytest.approx(found["middle_rise_ps"], abs=0.2)
    assert value["rise_w"] * 1e12 == pytest.approx(found["width_rise_n_ps"], abs=0.2)
    assert value["fall_w"] * 1e12 == pytest.approx(found["width_fall_ps"], abs=0.2)
    assert (CORNER.vdd - value["rise_low"]) / CORNER.vdd == pytest.approx(found["peak_rise_n_ratio"], abs=0.005)
    assert value["fall_high"] / CORNER.vdd == pytest.approx(found["peak_fall_ratio"], abs=0.005)
    # the second pulse of each pattern, fired by the bit's end
    assert value["fall_back"] / CORNER.vdd == pytest.approx(found["return_fall_ratio"], abs=0.005)
    assert (CORNER.vdd - value["rise_back"]) / CORNER.vdd == pytest.approx(found["return_rise_n_ratio"], abs=0.005)


def test_middle_stage_in_a_deck_of_its_own(tmp_path, cases):
    """The middle stage's delay at tt 27 C, code 00, in a plain three-stage chain written here
    with an ideal ramp and the same wire loads. It must come within 10 % of the path run's."""
    import os
    import re
    import subprocess

    from kadelo import cdl

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    dlyp = cdl.parse((cases / "pulse_path" / "DLYP_X1.cdl").read_text(), "DLYP_X1")
    run = tmp_path / "chain"
    run.mkdir()
    (run / ".spiceinit").write_text(spice.spiceinit(pdk_root))
    (run / "chain.sp").write_text("\n".join([
        "* three DLYP_X1 with an ideal ramp, tt 1.20 V 27 C, code 00",
        ".lib cornerMOSlv.lib mos_tt",
        pp.subckt(dlyp),
        ".temp 27",
        "VDD vdd 0 1.2",
        "VIN a 0 PWL(0 0 300p 0 340p 1.2)",
        "X1 a 0 0 y1 vdd 0 DLYP_X1",
        "X2 y1 0 0 y2 vdd 0 DLYP_X1",
        "X3 y2 0 0 y3 vdd 0 DLYP_X1",
        "C1 y1 0 2f", "C2 y2 0 2f", "C3 y3 0 3f",
        ".control",
        "tran 1p 1000p 0 2p",
        "meas tran middle trig v(y1) val=0.6 fall=1 targ v(y2) val=0.6 rise=1",
        "quit", ".endc", ".end", ""]))
    log = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=run, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2"), check=True).stdout
    middle = float(re.search(r"^middle\s+=\s+([-0-9.e+]+)", log, re.M).group(1)) * 1e12

    report = (pp.ROOT / "reports" / "pulse_path.md").read_text()
    table = report.split("### tt_1p20V_27C", 1)[1]
    row = re.search(r"^\| 00 \| [0-9.]+ \| [0-9.]+ \| ([0-9.]+) \|", table, re.M)
    assert row, "no code 00 row at tt_1p20V_27C in reports/pulse_path.md"
    assert middle == pytest.approx(float(row.group(1)), rel=0.10)


@pytest.mark.parametrize("cell", [*pp.PATH_CELLS, pp.DRIVER, "INV_X1"])
def test_case_netlists_are_current(tmp_path, cases, write_cdl, cell):
    """The CDL cases of these tests must equal what the cells' netlists give now."""
    folder = pp.DRIVER_DIR if cell == pp.DRIVER else pp.ROOT / "cells"
    run = write_cdl(cell, tmp_path / f"{cell}.cdl", "--folder", folder)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / f"{cell}.cdl").read_text() == (cases / "pulse_path" / f"{cell}.cdl").read_text(), \
        f"tests/cases/pulse_path/{cell}.cdl is stale; write it again with kadelo/netlist.py"


@pytest.mark.parametrize("first, last", [(19.5, 25.0), (25.0, 19.5)])
def test_narrowest_pulse_in_either_order(first, last):
    found = results({(pp.CORNERS[0].name, "11"): {"width_rise_n_ps": first},
                     (pp.CORNERS[-1].name, "11"): {"width_fall_ps": last}})
    worst = pp.summary(found)[1]["width_min_ps"]
    assert worst["value"] == 19.5
    assert worst["corner"] == (pp.CORNERS[0] if first < last else pp.CORNERS[-1]).name
    assert not worst["met"]


@pytest.mark.parametrize("first, last", [(1.1, 1.4), (1.4, 1.1)])
def test_middle_step_in_either_order(first, last):
    # code 10 sits this far above code 11 on the rising output edge at the first and last corner
    found = results({(pp.CORNERS[0].name, "10"): {"middle_rise_ps": 30.0 + first},
                     (pp.CORNERS[-1].name, "10"): {"middle_rise_ps": 30.0 + last}})
    worst = pp.summary(found)[1]["step_min_ps"]
    assert worst["value"] == pytest.approx(1.1)
    assert worst["corner"] == (pp.CORNERS[0] if first < last else pp.CORNERS[-1]).name


def test_summary_table_has_every_corner():
    found = results()
    lines = pp.summary_table(found, pp.summary(found)[0])
    assert len(lines) == 2 + len(pp.CORNERS)
    assert lines[2] == ("| tt_1p20V_m40C | 100.0 | 130.0 | 80.0 | 75.0 | 110.0 | 1.000 | 1.000 | 3.33 | 10.00 "
                        "| 12.50 | 11, 10, 01, 00 |")


# extracted cells

def test_extracted_netlist_goes_in_as_written(cases):
    found = spice.read_extracted("DLYP_X1", cases / "pulse_path")
    assert found.ports == ["A", "B0", "B1", "Y", "VDD", "VSS"]
    assert pp.subckt(found) == (cases / "pulse_path" / "DLYP_X1.spice").read_text().strip()


def case_netlists(cases):
    from kadelo import cdl

    return {cell: cdl.parse((cases / "pulse_path" / f"{cell}.cdl").read_text(), cell)
            for cell in (*pp.PATH_CELLS, pp.DRIVER)}


def test_extracted_cell_replaces_its_cdl(tmp_path, cases):
    netlists = case_netlists(cases)
    pp.use_extracted(netlists, ("DLYP_X1",), tmp_path, cases / "pulse_path")
    assert isinstance(netlists["DLYP_X1"], spice.Extracted)
    assert not isinstance(netlists["NAND2_X2"], spice.Extracted)
    assert (tmp_path / "DLYP_X1.spice").read_text() == (cases / "pulse_path" / "DLYP_X1.spice").read_text()
    assert "Xs2 y1 b0 b1 y2 vdd 0 DLYP_X1" in pp.deck(CORNER, "10", netlists, pp.Design("d"))


def test_extracted_ports_must_be_the_cdls(tmp_path, cases):
    text = (cases / "pulse_path" / "DLYP_X1.spice").read_text().replace("A B0 B1 Y", "A B1 B0 Y")
    (tmp_path / "DLYP_X1.spice").write_text(text)
    with pytest.raises(pp.BuildError, match="DLYP_X1: the extracted netlist's ports .* are not the CDL's"):
        pp.use_extracted(case_netlists(cases), ("DLYP_X1",), tmp_path, tmp_path)


def test_study_file_extracted_table(tmp_path):
    (tmp_path / "study.toml").write_text('[shipped]\nname = "s"\nnand_din = "B"\n'
                                         '[[extracted]]\nname = "e"\ncells = ["DLYP_X1"]\nnote = "n"\n'
                                         '[[extracted]]\nname = "c"\ncells = ["BUF_X2"]\nfolder = "build/c"\n')
    shipped, _ = pp.load_study(tmp_path / "study.toml")
    first, second = pp.load_extracted(tmp_path / "study.toml", shipped)
    assert (first.name, first.extracted, first.nand_din, first.note) == ("e", ("DLYP_X1",), "B", "n")
    assert first.extracted_dir == "build/extracted"
    assert (second.name, second.extracted, second.extracted_dir) == ("c", ("BUF_X2",), "build/c")
    (tmp_path / "none.toml").write_text('[shipped]\nname = "s"\n')
    assert pp.load_extracted(tmp_path / "none.toml", shipped) == []


def test_study_file_single_extracted_table_refused(tmp_path):
    (tmp_path / "study.toml").write_text('[shipped]\nname = "s"\n[extracted]\nname = "e"\ncells = ["DLYP_X1"]\n')
    shipped, _ = pp.load_study(tmp_path / "study.toml")
    with pytest.raises(pp.BuildError, match="extracted must be an array of tables"):
        pp.load_extracted(tmp_path / "study.toml", shipped)


@pytest.mark.parametrize("table, message", [
    ('name = "e"\n', "needs a name and a list of cells"),
    ('name = "e"\ncells = []\n', "needs a name and a list of cells"),
    ('cells = ["DLYP_X1"]\n', "needs a name and a list of cells"),
    ('name = "e"\ncells = ["DLYP_X1"]\nsizes = 1\n', "no other keys than cells, folder, name, note \\(found \\['sizes'\\]\\)"),
    ('name = "e"\ncells = ["INV_X1"]\n', "names INV_X1, which is not a cell of the path"),
])
def test_study_file_extracted_table_refused(tmp_path, table, message):
    (tmp_path / "study.toml").write_text('[shipped]\nname = "s"\n[[extracted]]\n' + table)
    shipped, _ = pp.load_study(tmp_path / "study.toml")
    with pytest.raises(pp.BuildError, match=message):
        pp.load_extracted(tmp_path / "study.toml", shipped)


def test_schematic_and_extracted_side_by_side():
    schematic, extracted = results(), results({(pp.CORNERS[0].name, "11"): {"width_rise_n_ps": 70.0}})
    lines = pp.compare_table(pp.summary(schematic)[0], pp.summary(extracted)[0])
    assert len(lines) == 2 + len(pp.CORNERS)
    first = [cell.strip() for cell in lines[2].strip("|").split("|")]
    # the code-11 pulses are 80 and 75 ps wide at schematic level, 70 and 75 extracted
    assert first[:3] == [pp.CORNERS[0].name, "80.0", "75.0"]


def test_schematic_and_extracted_at_one_corner():
    schematic = results()
    slower = results({("ss_1p08V_27C", "11"): {"width_rise_n_ps": 125.0}})
    columns = [("Schematic", schematic, pp.summary(schematic)[0]), ("R and C", slower, pp.summary(slower)[0])]
    lines = pp.side_table(columns)
    assert lines[0] == "| Figure | Schematic | R and C |"
    assert len(lines) == 2 + len(pp.SIDE_ROWS)
    assert "| Wider code-11 pulse (ps) | 80.0 | 125.0 |" in lines
    assert "| Highest rate, code 11 (Gb/s) | 12.50 | 8.00 |" in lines


def test_extracted_inputs_name_each_folder(tmp_path):
    for folder in ("build/extracted", "build/c"):
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / "DLYP_X1.spice").write_text(folder)
    designs = [pp.Design("e", extracted=("DLYP_X1",)), pp.Design("c", extracted=("DLYP_X1",), extracted_dir="build/c")]
    found = {"extracted": [(design, None, None, None) for design in designs]}
    lines = pp.extracted_table(found, tmp_path)
    assert [line.split(" | ")[0] for line in lines[2:]] == ["| build/c/DLYP_X1.spice", "| build/extracted/DLYP_X1.spice"]
    (tmp_path / "build/c/DLYP_X1.spice").unlink()
    with pytest.raises(FileNotFoundError):
        pp.extracted_table(found, tmp_path)
