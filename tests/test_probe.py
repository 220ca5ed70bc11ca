import pytest

from kadelo import BuildError, probe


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
