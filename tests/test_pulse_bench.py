import re
import subprocess

import pytest

from conftest import ROOT

DECK = ROOT / "benches" / "pulse.sp"
VDD = 1.2
CODES = ("00", "01", "10", "11")


def control():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def moment(time):
    """A PWL time in ps, or an expression in ps of the code bits b1 and b0."""
    return f"{time}p" if isinstance(time, (int, float)) else f"{{({time}) * 1e-12}}"


def source(name, node, points):
    return f"V{name} {node} 0 PWL(" + " ".join(f"{moment(time)} {volts}" for time, volts in points) + ")"


def run(tmp_path, rise_width, fall_width, dips, code_steps=(30.0, 10.0), end_of_rise=None):
    """The deck's own control section on made-up waveforms: rise_n and fall pulses whose widths
    fall by code_steps (B1, B0) from the given code-00 widths, and pattern dips given as
    {(net, pattern): level}. A width of None leaves that port without a pulse."""
    less = f"{code_steps[0]} * b1 - {code_steps[1]} * b0"
    rise = [(0, VDD)]
    if rise_width is not None:
        back = end_of_rise or f"480 + {rise_width} - {less}"
        rise += [(480, VDD), (500, 0), (back, 0), (f"{back} + 20", VDD)]
    rise += [(2780, VDD), (2800, dips["rise_n", "010"]), (2900, dips["rise_n", "010"]), (2920, VDD),
             (5280, VDD), (5300, dips["rise_n", "101"]), (5400, dips["rise_n", "101"]), (5420, VDD), (6300, VDD)]
    fall = [(0, 0)]
    if fall_width is not None:
        fall += [(1680, 0), (1700, VDD), (f"1680 + {fall_width} - {less}", VDD), (f"1700 + {fall_width} - {less}", 0)]
    fall += [(2930, 0), (2950, dips["fall", "010"]), (3050, dips["fall", "010"]), (3070, 0),
             (5130, 0), (5150, dips["fall", "101"]), (5250, dips["fall", "101"]), (5270, 0), (6300, 0)]
    lines = ["* the pulse bench's measures on made-up waveforms", ".param b1=0 b0=0", f"Vdd vdd 0 {VDD}",
             source("din", "din", [(0, 0), (300, 0), (340, VDD), (1500, VDD), (1540, 0), (6300, 0)]),
             source("rise", "rise_n", rise), source("fall", "fall", fall),
             "Rdin din 0 1k", "Rrise rise_n 0 1k", "Rfall fall 0 1k", control(), ".end"]
    (tmp_path / "pulse.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in found.items() if re.fullmatch(r"[-+.\deE]+", value)}


DIPS = {("rise_n", "010"): 0.0, ("rise_n", "101"): 0.06, ("fall", "010"): 1.14, ("fall", "101"): VDD}


def test_widths_of_every_code(tmp_path):
    result, found = run(tmp_path, 200.0, 190.0, DIPS)
    assert result.returncode == 0, result.stdout + result.stderr
    for code, less in zip(CODES, (0, 10, 30, 40)):
        assert found[f"width_rise_n_{code}_ps"] == pytest.approx(200.0 - less, abs=0.01)
        assert found[f"width_fall_{code}_ps"] == pytest.approx(190.0 - less, abs=0.01)
    assert found["width_min_ps"] == pytest.approx(150.0, abs=0.01)
    assert found["width_max_ps"] == pytest.approx(200.0, abs=0.01)


def test_fastest_is_the_wider_pulse_of_code_11_either_way_round(tmp_path):
    _, rise_wider = run(tmp_path, 200.0, 190.0, DIPS)
    assert rise_wider["width_fastest_max_ps"] == pytest.approx(160.0, abs=0.01)
    _, fall_wider = run(tmp_path, 190.0, 200.0, DIPS)
    assert fall_wider["width_fastest_max_ps"] == pytest.approx(160.0, abs=0.01)
    assert fall_wider["width_rise_n_11_ps"] == pytest.approx(150.0, abs=0.01)


def test_peaks_as_shares_of_vdd(tmp_path):
    _, found = run(tmp_path, 200.0, 190.0, DIPS)
    assert found["first_010_11_ratio"] == pytest.approx(1.0)
    assert found["second_010_11_ratio"] == pytest.approx(0.95)
    assert found["first_101_00_ratio"] == pytest.approx(1.0)
    assert found["second_101_00_ratio"] == pytest.approx(0.95)
    assert found["peak_min_ratio"] == pytest.approx(0.95)
    assert found["first_peak_min_ratio"] == pytest.approx(1.0)


def test_lowest_first_peak_on_either_pattern(tmp_path):
    low_010 = {**DIPS, ("rise_n", "010"): 0.12}
    _, found = run(tmp_path, 200.0, 190.0, low_010)
    assert found["first_peak_min_ratio"] == pytest.approx(0.9)
    low_101 = {**DIPS, ("fall", "101"): 1.08}
    _, found = run(tmp_path, 200.0, 190.0, low_101)
    assert found["first_peak_min_ratio"] == pytest.approx(0.9)
    assert found["peak_min_ratio"] == pytest.approx(0.9)


def test_a_second_pulse_lower_than_every_first_one(tmp_path):
    lost = {**DIPS, ("fall", "010"): 0.0}
    _, found = run(tmp_path, 200.0, 190.0, lost)
    assert found["peak_min_ratio"] == pytest.approx(0.0, abs=1e-6)
    assert found["first_peak_min_ratio"] == pytest.approx(1.0)


def test_a_port_without_a_pulse_is_0_ps_wide(tmp_path):
    result, found = run(tmp_path, 200.0, None, DIPS)
    assert result.returncode == 0, result.stdout + result.stderr
    assert found["width_fall_00_ps"] == 0.0
    assert found["width_min_ps"] == 0.0
    assert found["width_fastest_max_ps"] == pytest.approx(160.0, abs=0.01)


def test_a_pulse_that_does_not_end_in_its_window_fails(tmp_path):
    result, found = run(tmp_path, 200.0, 190.0, DIPS, end_of_rise="1600")
    assert result.returncode != 0
    assert "does not end inside its window" in result.stdout + result.stderr
    assert "width_min_ps" not in found
