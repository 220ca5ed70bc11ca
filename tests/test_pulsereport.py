import pytest

from conftest import ROOT
from kadelo import pulsereport as pr
from kadelo.spice import Corner

CODES = pr.CODES
TT = Corner("tt_1p20V_27C", "tt", 1.2, 27)
SS = Corner("ss_1p08V_27C", "ss", 1.08, 27)

# the path study's extracted figures at tt 1.20 V 27 C (reports/pulse_path.md)
STUDY_TT = {
    "00": (197.0, 193.7, 1.029, 1.031, 1.027, 1.025),
    "01": (153.3, 151.9, 1.029, 1.028, 1.025, 1.025),
    "10": (137.6, 134.8, 1.028, 1.022, 1.020, 1.024),
    "11": (129.4, 125.5, 1.026, 1.017, 1.014, 1.023),
}
# the study's column order: rise_n width, fall width, rise_n peak 010, fall peak 101, fall return 010,
# rise_n return 101
ORDER = ("width_rise_n", "width_fall", "first_010", "first_101", "second_010", "second_101")


def figures(table=STUDY_TT):
    return {(kind, code): values[k] for code, values in table.items() for k, kind in enumerate(ORDER)}


def log_text(found, extra=()):
    lines = ["width_min_ps = 125.5", *extra]
    lines += [f"{pr.figure_name(kind, code)} = {value}" for (kind, code), value in found.items()]
    return "\n".join(lines) + "\n"


def write_log(folder, corner, found, extra=()):
    path = folder / corner / "run.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(log_text(found, extra))
    return path


# the bench's log

def test_log_gives_every_figure_of_every_code(tmp_path):
    path = write_log(tmp_path, TT.name, figures())
    found = pr.read_log(path, TT.name)
    assert found["width_fall", "11"] == 125.5
    assert found["second_101", "00"] == 1.025
    assert len(found) == len(pr.PER_CODE) * len(CODES)


def test_a_missing_figure_fails(tmp_path):
    found = figures()
    del found["first_101", "10"]
    path = write_log(tmp_path, TT.name, found)
    with pytest.raises(pr.ReportError, match=r"run.log: tt_1p20V_27C: the bench printed no first_101_10_ratio"):
        pr.read_log(path, TT.name)


def test_a_garbled_figure_fails(tmp_path):
    path = write_log(tmp_path, TT.name, figures())
    path.write_text(path.read_text().replace("width_rise_n_01_ps = 153.3", "width_rise_n_01_ps = 15x3"))
    with pytest.raises(pr.ReportError, match="width_rise_n_01_ps is not a number: 15x3"):
        pr.read_log(path, TT.name)


def test_a_figure_printed_twice_fails(tmp_path):
    path = write_log(tmp_path, TT.name, figures(), extra=["width_fall_11_ps = 125.5"])
    with pytest.raises(pr.ReportError, match="width_fall_11_ps is printed twice"):
        pr.read_log(path, TT.name)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(pr.ReportError, match=r"ss_1p08V_27C/run.log: ss_1p08V_27C: the bench's log can't be read"):
        pr.read_runs([(tmp_path, [SS])])


def test_a_corner_in_two_runs_fails(tmp_path):
    write_log(tmp_path, TT.name, figures())
    with pytest.raises(pr.ReportError, match="tt_1p20V_27C is in two configurations"):
        pr.read_runs([(tmp_path, [TT]), (tmp_path, [TT])])


# a corner's summary

def widths(rise, fall):
    found = figures()
    for code, (up, down) in zip(CODES, zip(rise, fall)):
        found["width_rise_n", code] = up
        found["width_fall", code] = down
    return found


def test_wider_pulse_of_each_code_either_way_round():
    entry = pr.corner_entry(widths((200.0, 160.0, 140.0, 130.0), (190.0, 150.0, 135.0, 125.0)))
    assert entry["wider"]["11"] == 130.0
    assert entry["rate_gbps"] == pytest.approx(1000 / 130)
    entry = pr.corner_entry(widths((190.0, 150.0, 135.0, 125.0), (200.0, 160.0, 140.0, 130.0)))
    assert entry["wider"]["11"] == 130.0
    assert entry["wider"]["00"] == 200.0


def test_codes_within_one_unit_interval_either_side_of_it():
    inside = pr.corner_entry(widths((200.0, 166.6, 140.0, 130.0), (190.0, 150.0, 135.0, 125.0)))
    assert inside["fit_codes"] == ["11", "10", "01"]
    outside = pr.corner_entry(widths((200.0, 166.7, 140.0, 130.0), (190.0, 150.0, 135.0, 125.0)))
    assert outside["fit_codes"] == ["11", "10"]


def test_a_code_without_a_pulse_serves_no_rate():
    entry = pr.corner_entry(widths((200.0, 160.0, 140.0, 130.0), (190.0, 150.0, 135.0, 0.0)))
    assert "11" not in entry["fit_codes"]
    assert entry["rate_gbps"] is None
    assert pr.format_rate(entry["rate_gbps"]) == "no pulse"


def test_lowest_peaks_on_either_pattern():
    found = figures()
    found["first_010", "01"] = 0.91
    found["second_101", "10"] = 0.42
    entry = pr.corner_entry(found)
    assert entry["first_peak"] == 0.91
    assert entry["both_peak"] == 0.42
    found["first_101", "00"] = 0.88
    assert pr.corner_entry(found)["first_peak"] == 0.88


# the path study

def test_study_tables_of_the_committed_report():
    study = pr.study_tables(ROOT / "reports" / "pulse_path.md")
    assert len(study) == 10
    assert study[TT.name] == figures()


def study_file(tmp_path, row):
    text = (ROOT / "reports" / "pulse_path.md").read_text()
    good = "| 11 | 119.1 | 117.3 | 35.72 | 34.60 | 129.4 | 125.5 | 1.026 | 1.017 | 1.014 | 1.023 | yes |"
    assert good in text
    path = tmp_path / "pulse_path.md"
    path.write_text(text.replace(good, row))
    return path


def test_a_garbled_study_row_fails(tmp_path):
    path = study_file(tmp_path, "| 11 | 119.1 | 117.3 | 35.72 | 34.60 | 129.4 | 12x.5 | 1.026 | 1.017 | 1.014 | 1.023 | yes |")
    with pytest.raises(pr.ReportError, match="a figure of the tt_1p20V_27C table is not a number"):
        pr.study_tables(path)


def test_a_study_row_with_a_column_missing_fails(tmp_path):
    path = study_file(tmp_path, "| 11 | 119.1 | 117.3 | 35.72 | 129.4 | 125.5 | 1.026 | 1.017 | 1.014 | 1.023 | yes |")
    with pytest.raises(pr.ReportError, match="a row of the tt_1p20V_27C table can.t be read"):
        pr.study_tables(path)


def test_a_study_without_tables_fails(tmp_path):
    path = tmp_path / "pulse_path.md"
    path.write_text("# Pre-emphasis path study\n")
    with pytest.raises(pr.ReportError, match="no extracted corner table"):
        pr.study_tables(path)
    with pytest.raises(pr.ReportError, match="the path study's report can't be read"):
        pr.study_tables(tmp_path / "none.md")


# the bench against the study

def test_agreement_just_inside_the_tolerances():
    bench = figures()
    bench["width_fall", "11"] += 0.49
    bench["second_010", "00"] -= 0.0049
    shared, largest = pr.compare({TT.name: bench}, {TT.name: figures()})
    assert shared == [TT.name]
    assert largest["width_fall"] == (pytest.approx(0.49), TT.name, "11")
    assert largest["second_010"][0] == pytest.approx(-0.0049)


def test_a_width_just_outside_its_tolerance_fails():
    bench = figures()
    bench["width_rise_n", "00"] -= 0.51
    with pytest.raises(pr.ReportError, match="width_rise_n of code 00 at tt_1p20V_27C is 196.49 ps in the bench and "
                                             "197 ps in the path study"):
        pr.compare({TT.name: bench}, {TT.name: figures()})


def test_a_peak_just_outside_its_tolerance_fails():
    bench = figures()
    bench["first_101", "10"] += 0.0051
    with pytest.raises(pr.ReportError, match="first_101 of code 10"):
        pr.compare({TT.name: bench}, {TT.name: figures()})


def test_swapped_edges_fail():
    bench = figures()
    for code in CODES:
        bench["width_rise_n", code], bench["width_fall", code] = bench["width_fall", code], bench["width_rise_n", code]
    with pytest.raises(pr.ReportError, match="width_rise_n of code 00"):
        pr.compare({TT.name: bench}, {TT.name: figures()})


def test_swapped_pulses_of_a_pattern_fail():
    table = {code: (*values[:2], 1.0, values[3], 0.0, values[5]) for code, values in STUDY_TT.items()}
    bench = figures(table)
    bench["first_010", "11"], bench["second_010", "11"] = 0.0, 1.0
    with pytest.raises(pr.ReportError, match="first_010 of code 11"):
        pr.compare({TT.name: bench}, {TT.name: figures(table)})


def test_a_factor_of_two_fails():
    bench = {key: value * 2 if key[0].startswith("width") else value for key, value in figures().items()}
    with pytest.raises(pr.ReportError, match="more than 0.5 ps apart"):
        pr.compare({TT.name: bench}, {TT.name: figures()})


def test_the_largest_difference_either_way_round():
    bench = figures()
    bench["width_fall", "00"] += 0.3
    bench["width_fall", "11"] -= 0.4
    assert pr.compare({TT.name: bench}, {TT.name: figures()})[1]["width_fall"][1:] == (TT.name, "11")
    bench["width_fall", "00"] += 0.15
    assert pr.compare({TT.name: bench}, {TT.name: figures()})[1]["width_fall"][1:] == (TT.name, "00")


def test_no_shared_corner_fails():
    with pytest.raises(pr.ReportError, match="share no corner"):
        pr.compare({SS.name: figures()}, {TT.name: figures()})


# the written report

def written(tmp_path):
    bench = {TT.name: figures(), SS.name: widths((320.0, 250.0, 225.0, 210.0), (310.0, 245.0, 220.0, 205.0))}
    shared, largest = pr.compare(bench, {TT.name: figures()})
    text = pr.report(bench, [TT.name, SS.name], shared, largest, {"benches/pulse.sp": "0123456789abcdef"}, "a run")
    path = tmp_path / "pulse.md"
    path.write_text(text)
    return path


def test_rates_read_back_from_the_report(tmp_path):
    rates = pr.read_rates(written(tmp_path))
    assert rates[TT.name] == (pytest.approx(7.73), ["11", "10", "01"])
    assert rates[SS.name] == (pytest.approx(4.76), [])


def test_a_garbled_rate_fails(tmp_path):
    path = written(tmp_path)
    path.write_text(path.read_text().replace("| 7.73 |", "| 7,73 |"))
    with pytest.raises(pr.ReportError, match="the rate of tt_1p20V_27C is not a number"):
        pr.read_rates(path)


def test_garbled_codes_fail(tmp_path):
    path = written(tmp_path)
    path.write_text(path.read_text().replace("| 11, 10, 01 |", "| 11, 10, 02 |"))
    with pytest.raises(pr.ReportError, match="the codes of tt_1p20V_27C can't be read"):
        pr.read_rates(path)


def test_a_report_without_rates_fails(tmp_path):
    path = tmp_path / "pulse.md"
    path.write_text("# Pulse bench at every corner\n")
    with pytest.raises(pr.ReportError, match="no data rate table"):
        pr.read_rates(path)


def test_a_failed_run_leaves_the_old_report(tmp_path, capsys):
    out = tmp_path / "pulse.md"
    out.write_text("the old report\n")
    assert pr.main(["--out", str(out), "--runs", str(tmp_path / "none")]) == 1
    assert "pulsereport: " in capsys.readouterr().err
    assert out.read_text() == "the old report\n"


# the committed report

def test_committed_report_is_from_the_current_inputs():
    """make pulse-report writes the report again after any change to these files."""
    path = ROOT / "reports" / "pulse.md"
    assert path.is_file(), "no reports/pulse.md; run make pulse-report"
    written_from = pr.read_inputs(path.read_text())
    assert set(written_from) == set(pr.INPUTS), "the report's input table is not the current list; run make pulse-report"
    changed = [name for name, value in pr.fingerprints().items() if written_from[name] != value]
    assert not changed, f"changed since reports/pulse.md was written: {', '.join(changed)}; run make pulse-report"


def test_committed_report_gives_a_rate_at_every_corner():
    rates = pr.read_rates(ROOT / "reports" / "pulse.md")
    names = [corner.name for _, limits in pr.CONFIGS for corner in pr.spice.corners(ROOT / limits)]
    assert list(rates) == names
