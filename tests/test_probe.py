import itertools

import pytest

from kadelo import BuildError, probe

# two probe boxes in nm, 25 um apart
NEAR = (0, 0, 4000, 6000)
FAR = (29000, 0, 33000, 6000)


def test_counts_each_rule(cases):
    assert probe.violations(cases / "lyrdb" / "two_rules.lyrdb") == {"Act.b": 2, "pSD.d": 1}


def test_clean_report(cases):
    assert probe.violations(cases / "lyrdb" / "clean.lyrdb") == {}


@pytest.mark.parametrize("name, message", [
    ("absent.lyrdb", "no DRC report"),
    ("garbled.lyrdb", "can't be read"),
    ("no_items.lyrdb", "has no categories or items"),
    ("no_rule.lyrdb", "an item with no rule"),
])
def test_bad_report(cases, name, message):
    with pytest.raises(BuildError, match=message):
        probe.violations(cases / "lyrdb" / name)


def clean_results(**changes):
    results = {item.name: {} for item in probe.CLEAN}
    results.update({item.name: {rule: 1 for rule in item.rules} for item in probe.PROBES})
    results.update(changes)
    return results


def test_every_probe_as_expected():
    rows, misses = probe.judge(clean_results())
    assert misses == 0 and len(rows) == len(probe.CLEAN) + len(probe.PROBES)


@pytest.mark.parametrize("changes", [
    {"base": {"M1.b": 1}},
    {"tie_reach_limit": {"LU.d1": 1}},
    {"nwell_down": {}},
    {"nmos_row_up": {"Gat.d": 1}},
    {"nmos_row_up": {"Cnt.e": 1, "M1.b": 3}},
])
def test_a_probe_that_misses(changes):
    rows, misses = probe.judge(clean_results(**changes))
    assert misses == 1
    assert [row[0] for row in rows if row[-1] == "MISS"] == list(changes)


def test_probe_changes_only_its_own_number():
    before = probe.draw(probe.CLEAN[0])
    probe.draw(probe.PROBES[0])
    after = probe.draw(probe.CLEAN[0])
    assert before.cell(probe.CELL).dbbox() == after.cell(probe.CELL).dbbox()
    assert probe.t.PTAP_BOTTOM_BAR == (-0.15, 0.15)


def test_template_restored_when_drawing_fails(monkeypatch):
    def fail(*args, **kwargs):
        raise RuntimeError("no rings")
    monkeypatch.setattr(probe.layout, "draw_rings", fail)
    with pytest.raises(RuntimeError, match="no rings"):
        probe.draw(probe.PROBES[0])
    assert probe.t.PTAP_BOTTOM_BAR == probe.t.NUMBERS["PTAP_BOTTOM_BAR"]


def test_probes_stand_apart_in_one_flat_cell():
    combined, boxes = probe.combine(probe.CLEAN + probe.PROBES)
    assert list(boxes) == [item.name for item in probe.CLEAN + probe.PROBES]
    assert combined.cells() == 1 and combined.cell(probe.CELL).child_instances() == 0
    for first, second in itertools.combinations(boxes.values(), 2):
        apart = max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])
        assert apart >= probe.t.nm(probe.GAP)
    assert {name: getattr(probe.t, name) for name in probe.t.NUMBERS} == probe.t.NUMBERS


def test_an_empty_drawing_has_no_box(monkeypatch):
    def empty(item):
        drawn = probe.db.Layout()
        drawn.create_cell(probe.CELL)
        return drawn
    monkeypatch.setattr(probe, "draw", empty)
    with pytest.raises(BuildError, match="probe base: the drawing is empty"):
        probe.combine(probe.CLEAN)


# near.lyrdb holds one item of each value form, all in NEAR
@pytest.mark.parametrize("boxes, holder", [
    ({"a": NEAR, "b": FAR}, "a"),
    ({"b": FAR, "a": NEAR}, "a"),
    ({"a": FAR, "b": NEAR}, "b"),
    ({"b": NEAR, "a": FAR}, "b"),
])
def test_violations_go_to_the_box_that_holds_them(cases, boxes, holder):
    fired = {"Act.b": 1, "Cnt.c": 1, "NW.e": 2, "pSD.d": 1}
    found = probe.attribute(cases / "lyrdb" / "near.lyrdb", boxes)
    assert found == {name: fired if name == holder else {} for name in boxes}


@pytest.mark.parametrize("name, boxes, message", [
    ("across.lyrdb", {"a": NEAR, "b": FAR}, r"item 1 \(Act.b\) .* crosses the edge of the box of a"),
    ("across.lyrdb", {"b": FAR, "a": NEAR}, r"item 1 \(Act.b\) .* crosses the edge of the box of a"),
    ("outside.lyrdb", {"a": NEAR, "b": FAR}, r"item 1 \(Act.b\) .* lies in no box"),
    ("near.lyrdb", {"a": NEAR, "b": None}, "probe b: no box"),
    ("near.lyrdb", {"a": NEAR, "b": NEAR}, "lies in the boxes of a and b"),
    ("no_value.lyrdb", {"a": NEAR}, r"item 2 \(Act.b\) .* has no value"),
    ("bad_value.lyrdb", {"a": NEAR}, r"item 2 \(Act.b\) .* has a value that can't be read"),
    ("other_cell.lyrdb", {"a": NEAR}, r"item 1 \(Act.b\) .* is not in the top cell PROBE"),
])
def test_a_violation_that_cant_be_placed(cases, name, boxes, message):
    with pytest.raises(BuildError, match=message):
        probe.attribute(cases / "lyrdb" / name, boxes)


def fake_drc(tmp_path, monkeypatch, script):
    """Stands a Python script in for the kit's run_drc.py, with a one-second time-out."""
    path = tmp_path / "run_drc.py"
    path.write_text(script + "\n")
    monkeypatch.setattr(probe, "DRC", path)
    monkeypatch.setattr(probe, "TIMEOUT", 1)


def finishing(cases, code):
    report = cases / "lyrdb" / "two_rules.lyrdb"
    return (f"import shutil\nshutil.copy({str(report)!r}, 'PROBE_PROBE_full.lyrdb')\n"
            f"print('Total DRC Run time: 1.00 seconds')\nraise SystemExit({code})")


def test_one_drc_run(cases, tmp_path, monkeypatch):
    fake_drc(tmp_path, monkeypatch, finishing(cases, 1))
    assert probe.run_drc(tmp_path / "PROBE.gds", tmp_path) == tmp_path / "PROBE_PROBE_full.lyrdb"


@pytest.mark.parametrize("script, message", [
    ("import time\ntime.sleep(30)", "did not finish in 1 s"),
    ("print('no run time')", r"stopped \(exit 0\)"),
    ("print('Total DRC Run time: 1.00 seconds')\nraise SystemExit(2)", r"stopped \(exit 2\)"),
    (None, "exit 0 disagrees with its report of 3 violations"),
])
def test_a_drc_run_that_fails(cases, tmp_path, monkeypatch, script, message):
    fake_drc(tmp_path, monkeypatch, script or finishing(cases, 0))
    with pytest.raises(BuildError, match=message):
        probe.run_drc(tmp_path / "PROBE.gds", tmp_path)


def test_margin_edge(cases):
    assert probe.attribute(cases / "lyrdb" / "at_margin.lyrdb", {"a": NEAR, "b": FAR}) == {"a": {"Act.b": 1}, "b": {}}
    with pytest.raises(BuildError, match="crosses the edge of the box of a"):
        probe.attribute(cases / "lyrdb" / "past_margin.lyrdb", {"a": NEAR, "b": FAR})
