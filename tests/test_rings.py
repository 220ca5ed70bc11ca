import concurrent.futures
import functools
import importlib.util
import os
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from kadelo import ROOT, cdl, layout, library, rdb, rings
from kadelo import stick as sticks
from kadelo import template as t


def load_cases():
    spec = importlib.util.spec_from_file_location("ring_cases", ROOT / "tests" / "cases" / "rings" / "cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ring_cases = load_cases()

# stand-in decks
FIVE = "".join(f'polygon_layer.output("{rule}", "stand-in")\n' for rule in rings.RULES)
FOUR = "".join(f'polygon_layer.output("{rule}", "stand-in")\n' for rule in rings.RULES[:-1])
HEAD = 'source($input, $topcell)\nreport("stand-in", $report)\n'
FINISHED = 'puts "rings.drc finished"\n'


def figures(nmos, pmos, chains=2):
    return (f'puts "RING.dist farthest NMOS {nmos} um"\n'
            f'puts "RING.dist farthest PMOS {pmos} um"\n'
            f'puts "DRAIN.space chain nets {chains}"\n')


DECKS = {
    "unreadable": "source($input, $topcell\nreport(\n",
    "unfinished": HEAD + FIVE + figures("0.500", "0.500"),
    "missing_rule": HEAD + FOUR + figures("0.500", "0.500") + FINISHED,
    "no_figures": HEAD + FIVE + FINISHED,
    "slow": "sleep 60\n",
    "nmos_larger": HEAD + FIVE + figures("0.700", "0.400") + FINISHED,
    "pmos_larger": HEAD + FIVE + figures("0.400", "0.700") + FINISHED,
}
SLOW = 5


def bench(folder, *options):
    command = [sys.executable, "-m", "kadelo.rings", "--build", str(folder / "build"), "--out", str(folder / "out"), *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def build_with(folder, gds_of):
    """A build folder under folder holding gds/CELL.gds for each cell."""
    gds = folder / "build" / "gds"
    gds.mkdir(parents=True)
    for cell, source in gds_of.items():
        shutil.copy(source, gds / f"{cell}.gds")
    return folder


def write_corner(path):
    """An ntap ring whose hole is an L, a corner of the ring jutting in at (5, 5) um, and a PMOS from
    (4.0, 4.0) to (4.2, 4.2) um. The PMOS lies at most 1.0 um from the corner along each axis but up to
    1.41 um from it diagonally, so a hole shrunk with square corners would miss it."""
    found = db.Layout()
    found.dbu = 0.001
    top = found.create_cell("CORNER")

    def draw(name, x1, y1, x2, y2):
        top.shapes(found.layer(*layout.LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))

    ring = db.Region(layout.box(0, 0, 10, 10)) - db.Region(layout.box(1, 1, 9, 9)) + db.Region(layout.box(5, 5, 9, 9))
    top.shapes(found.layer(*layout.LAYERS["Activ"])).insert(ring.merged())
    draw("NWell", -0.5, -0.5, 10.5, 10.5)
    draw("Activ", 4.0, 4.0, 4.2, 4.2)
    draw("pSD", 3.8, 3.8, 4.4, 4.4)
    draw("GatPoly", 4.035, 3.8, 4.165, 4.4)
    draw("Cont", 0.2, 0.2, 0.36, 0.36)
    draw("Metal1", 0.0, 0.0, 0.6, 0.6)
    draw("Metal1", 11.0, 0.0, 11.6, 0.6)
    text = found.layer(*layout.LAYERS["Metal1.text"])
    top.shapes(text).insert(db.DText("VDD", 0.3, 0.3))
    top.shapes(text).insert(db.DText("VSS", 11.3, 0.3))
    found.write(str(path))
    return path


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every klayout run of this file, as futures. Each klayout start costs about 3 s, so the runs are
    started together in threads, and each test waits for its own."""
    folder = tmp_path_factory.mktemp("rings")
    library_gds = {cell: ROOT / "build" / "gds" / f"{cell}.gds" for cell in library()}
    built = build_with(folder / "library", library_gds)
    gds, boxes = ring_cases.write_geometry(folder / "geometry")
    errors = ring_cases.write_errors(folder / "errors")
    broken = ring_cases.write_alone(gds, "ptap_post_removed", "INV_X1", folder / "ptap_post_removed.gds")
    decks = {}
    for name, text in DECKS.items():
        decks[name] = folder / "decks" / f"{name}.drc"
        decks[name].parent.mkdir(exist_ok=True)
        decks[name].write_text(text)

    def inverter(name, source=library_gds["INV_X1"]):
        return build_with(folder / name, {"INV_X1": source})

    built_gds = built / "build" / "gds"
    jobs = {
        "geometry": functools.partial(rings.run_deck, gds, ring_cases.TOP, folder / "geometry" / "run"),
        "DLYP_X1": functools.partial(rings.run_deck, built_gds / "DLYP_X1.gds", "DLYP_X1", folder / "alone" / "DLYP_X1"),
        "INV_X1": functools.partial(rings.run_deck, built_gds / "INV_X1.gds", "INV_X1", folder / "alone" / "INV_X1"),
        "library": functools.partial(bench, built),
        "missing_gds": functools.partial(bench, build_with(folder / "missing_gds", {}), "--cells", "INV_X1"),
        "no_y_label": functools.partial(bench, build_with(folder / "no_y_label", {"DLYP_X1": errors["no_y_label"]}),
                                        "--cells", "DLYP_X1"),
        "missing_deck": functools.partial(bench, inverter("missing_deck"), "--cells", "INV_X1",
                                          "--deck", str(folder / "absent.drc")),
        "strict": functools.partial(bench, inverter("strict", broken), "--cells", "INV_X1", "--strict"),
        "not_strict": functools.partial(bench, inverter("not_strict", broken), "--cells", "INV_X1"),
    }
    for name in ("garbled", "no_vss_label", "no_vdd_label"):
        jobs[name] = functools.partial(bench, inverter(name, errors[name]), "--cells", "INV_X1")
    for name in ("unreadable", "unfinished", "missing_rule", "no_figures"):
        jobs[f"{name}_deck"] = functools.partial(bench, inverter(f"{name}_deck"), "--cells", "INV_X1", "--deck", str(decks[name]))
    jobs["slow_deck"] = functools.partial(bench, inverter("slow_deck"), "--cells", "INV_X1", "--deck", str(decks["slow"]),
                                          "--timeout", str(SLOW))
    for name in ("nmos_larger", "pmos_larger"):
        jobs[name] = functools.partial(rings.run_deck, built_gds / "INV_X1.gds", "INV_X1", folder / name, decks[name])

    corner = write_corner(folder / "corner.gds")
    jobs["corner"] = functools.partial(rings.run_deck, corner, "CORNER", folder / "corner")

    # the worst over cells given in both orders, and a count of chain nets
    # each bench run gets a folder of its own, because its runs go under the folder's out/
    def whole(name):
        return build_with(folder / name, library_gds)

    jobs["inverter_first"] = functools.partial(bench, whole("inverter_first"), "--cells", "INV_X1", "DLYP_X1")
    jobs["dlyp_first"] = functools.partial(bench, whole("dlyp_first"), "--cells", "DLYP_X1", "INV_X1")
    jobs["dlyp_only"] = functools.partial(bench, whole("dlyp_only"), "--cells", "DLYP_X1")

    # a finished layout: the chain pair at 0.99 um, which holds two stages
    pair = ring_cases.write_alone(gds, "chain_drains_0p99", "PAIR", folder / "pair.gds")
    for name, stages, count in (("finished", "2", 1), ("wrong_stages", "3", 1), ("twice", "2", 2)):
        jobs[name] = functools.partial(bench, whole(name), "--cells", "TAP", *(["--layout", str(pair), "PAIR", stages] * count))

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        yield {name: pool.submit(job) for name, job in jobs.items()}, boxes


@pytest.fixture(scope="module")
def geometry(runs):
    """{case: {rule: count}} and the figures of the one deck run on every geometry case."""
    futures, boxes = runs
    report, found = futures["geometry"].result()
    return rdb.attribute(report, boxes, ring_cases.TOP, "rings cases"), found


# geometry cases

@pytest.mark.parametrize("case", ring_cases.CASES, ids=lambda case: case.name)
def test_case(geometry, case):
    fired = geometry[0][case.name]
    if case.rule:
        assert set(fired) == {case.rule} and fired[case.rule] >= 1, f"{case.description}: fired {fired or 'nothing'}"
    else:
        assert fired == {}, f"{case.description}: fired {fired}"


def test_every_chain_stage_found(geometry):
    # two DLYP_X1 in each of chain_drains_1p00, chain_drains_0p99 and wired_drains_0p99
    assert geometry[1]["chain_nets"] == 6


def test_far_from_a_jutting_corner(runs):
    report, _ = runs[0]["corner"].result()
    assert rdb.violations(report, "rings") == {"RING.dist": 1}


# RING.dist figures from the template

def test_farthest_point_of_dlyp_from_the_template(runs):
    # its holes are wider than high, so the bars bound the distance
    _, found = runs[0]["DLYP_X1"].result()
    assert found["farthest_nmos_um"] == round((t.PTAP_MIDDLE_BAR[0] - t.PTAP_BOTTOM_BAR[1]) / 2, 3)
    assert found["farthest_pmos_um"] == round((t.NTAP_TOP_BAR[0] - t.NTAP_MIDDLE_BAR[1]) / 2, 3)


def test_farthest_point_of_inverter_from_the_template(runs):
    # its holes are higher than wide, so the posts bound the distance
    stick = sticks.load("INV_X1", cdl.read(ROOT / "build" / "cdl" / "INV_X1.cdl", "INV_X1"))
    width = (stick.posts[1] - stick.posts[0]) * t.SITE_WIDTH - t.POST_WIDTH
    assert width < min(t.PTAP_MIDDLE_BAR[0] - t.PTAP_BOTTOM_BAR[1], t.NTAP_TOP_BAR[0] - t.NTAP_MIDDLE_BAR[1])
    _, found = runs[0]["INV_X1"].result()
    assert found["farthest_nmos_um"] == found["farthest_pmos_um"] == round(width / 2, 3)


# the bench

def test_library_passes(runs):
    result = runs[0]["library"].result()
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    pmos = (t.NTAP_TOP_BAR[0] - t.NTAP_MIDDLE_BAR[1]) / 2
    nmos = (t.PTAP_MIDDLE_BAR[0] - t.PTAP_BOTTOM_BAR[1]) / 2
    assert f"farthest_pmos_um = {pmos:.3f}" in lines and f"farthest_nmos_um = {nmos:.3f}" in lines
    assert lines[-1] == "violations = 0"
    count = len(library())
    assert f"arrangements = {count + 12 * count ** 2}" in lines


@pytest.mark.parametrize("job, message", [
    ("missing_gds", "error: INV_X1: no GDS at .*INV_X1.gds"),
    ("garbled", "error: INV_X1: .*INV_X1.gds can't be read"),
    ("no_vss_label", "error: INV_X1: no VSS label on Metal1"),
    ("no_vdd_label", "error: INV_X1: no VDD label on Metal1"),
    ("no_y_label", r"error: rings: the rule deck stopped \(exit 1\): ERROR: .*DLYP_X1 has no Y label"),
    ("missing_deck", "error: rings: no rule deck at .*absent.drc"),
    ("unreadable_deck", r"error: rings: the rule deck stopped \(exit 1\): ERROR: SyntaxError"),
    ("unfinished_deck", r"error: rings: the rule deck stopped \(exit 0\)"),
    ("missing_rule_deck", "error: rings: the report .* holds the rules RING.n RING.p RING.tie RING.dist, not .* DRAIN.space"),
    ("no_figures_deck", "error: rings: the log .* gives farthest_nmos_um 0 times, not once"),
    ("slow_deck", f"error: rings: the rule deck did not finish in {SLOW} s"),
])
def test_bench_refuses(runs, job, message):
    result = runs[0][job].result()
    assert result.returncode == 1
    assert re.search(message, result.stderr), result.stderr
    assert "violations =" not in result.stdout


def test_strict_run_with_a_violation(runs):
    result = runs[0]["strict"].result()
    assert result.returncode == 1
    assert re.search(r"^RING\.n +\d+  INV_X1$", result.stdout, re.M), result.stdout
    assert re.search(r"error: the rule deck finds \d+ violations", result.stderr)

    # the same run without --strict reports and passes
    result = runs[0]["not_strict"].result()
    assert result.returncode == 0 and re.search(r"^RING\.n +\d+  INV_X1$", result.stdout, re.M)


@pytest.mark.parametrize("job", ["inverter_first", "dlyp_first"])
def test_farthest_over_cells_in_either_order(runs, job):
    result = runs[0][job].result()
    assert result.returncode == 0, result.stderr
    pmos = (t.NTAP_TOP_BAR[0] - t.NTAP_MIDDLE_BAR[1]) / 2
    nmos = (t.PTAP_MIDDLE_BAR[0] - t.PTAP_BOTTOM_BAR[1]) / 2
    assert f"farthest_pmos_um = {pmos:.3f}" in result.stdout and f"farthest_nmos_um = {nmos:.3f}" in result.stdout


def test_chain_nets_of_dlyp_alone_and_in_its_pairs(runs):
    # one alone, and two in each of the twelve arrangements of DLYP_X1 with itself
    result = runs[0]["dlyp_only"].result()
    assert result.returncode == 0, result.stderr
    assert "chain_nets = 25" in result.stdout.splitlines()


def test_finished_layout(runs):
    result = runs[0]["finished"].result()
    assert result.returncode == 0, result.stderr
    assert re.search(r"^DRAIN\.space +1  layout PAIR$", result.stdout, re.M), result.stdout
    assert "chain_nets = 2" in result.stdout.splitlines() and "violations = 1" in result.stdout.splitlines()


@pytest.mark.parametrize("job, message", [
    ("wrong_stages", "error: rings: the deck finds 2 delay-chain nets in PAIR, not the 3 of its DLYP_X1 stages"),
    ("twice", "error: rings: the layout PAIR is given twice"),
])
def test_finished_layout_refused(runs, job, message):
    result = runs[0][job].result()
    assert result.returncode == 1 and message in result.stderr, result.stderr


def test_tally_counts_every_rule_in_the_deck_order():
    results = {"b": {"DRAIN.space": 2}, "a": {"RING.n": 1, "RING.dist": 3}, "c": {}}
    lines, count, rules = rings.tally(results)
    assert count == 6 and rules == ["RING.n", "RING.dist", "DRAIN.space"]
    assert [line.split()[0] for line in lines] == ["DRAIN.space", "RING.n", "RING.dist"]


@pytest.mark.parametrize("results", [{"a": {"RING.x": 1}}, {"a": {"RING.n": 1}, "b": {"Act.b": 1}}])
def test_tally_refuses_a_rule_the_deck_does_not_have(results):
    with pytest.raises(rings.BuildError, match="which is no rule of the deck"):
        rings.tally(results)


# the worst of unequal values

@pytest.mark.parametrize("values, worst", [
    ((0.4, 0.7), 0.7),
    ((0.7, 0.4), 0.7),
    ((None, 0.4), 0.4),
    ((0.4, None), 0.4),
    ((None, None), None),
])
def test_farthest_picks_the_largest(values, worst):
    assert rings.farthest(*values) == worst


@pytest.mark.parametrize("job, nmos, pmos", [("nmos_larger", 0.7, 0.4), ("pmos_larger", 0.4, 0.7)])
def test_figures_read_from_the_log(runs, job, nmos, pmos):
    _, found = runs[0][job].result()
    assert found == {"farthest_nmos_um": nmos, "farthest_pmos_um": pmos, "chain_nets": 2}


# arrangements and their frames

@pytest.mark.parametrize("count", [1, 2, 3])
def test_arrangement_count(count):
    found = rings.arrangements(["INV_X1", "NAND2_X1", "TAP"][:count])
    assert len(found) == count + 12 * count ** 2
    assert len({item.name for item in found}) == len(found)


def placed(combined, box):
    """(cell, frame, VSS y, VDD y, upright) of every instance inside box, in nm."""
    top = combined.cell(rings.TOP)
    boundary = combined.layer(*layout.LAYERS["prBoundary"])
    text = combined.layer(*layout.LAYERS["Metal1.text"])
    found = []
    for instance in top.each_inst():
        trans = instance.cplx_trans
        frame = db.Region(instance.cell.begin_shapes_rec(boundary)).bbox().transformed(trans)
        if not (box[0] <= frame.left and box[1] <= frame.bottom and frame.right <= box[2] and frame.top <= box[3]):
            continue
        rails = {shape.text_string: trans * shape.text.trans.disp.to_p() for shape in instance.cell.shapes(text).each()
                 if shape.is_text() and shape.text_string in rings.RAILS}
        upright = (trans * db.Vector(0, 1)).y > 0
        found.append((instance.cell.name, frame, rails["VSS"].y, rails["VDD"].y, upright))
    return found


def test_pairs_abut_exactly(tmp_path):
    cells = ["INV_X1", "NAND2_X1"]
    gds_of = {}
    for cell in cells:
        gds_of[cell] = tmp_path / f"{cell}.gds"
        shutil.copy(ROOT / "build" / "gds" / f"{cell}.gds", gds_of[cell])
    plan = rings.arrangements(cells)
    combined, boxes = rings.combine(gds_of, plan)
    height = t.nm(t.HEIGHT)

    for item in plan:
        found = placed(combined, boxes[item.name])
        assert len(found) == len(item.places), item.name
        if len(found) == 1:
            continue
        first, second = item.places[0][0], item.places[1][0]
        if " beside " in item.name:
            left, right = sorted(found, key=lambda place: place[1].left)
            assert (left[0], right[0]) == (first, second), item.name
            assert left[1].right == right[1].left and left[1].bottom == right[1].bottom, item.name
            assert left[2] == right[2] and left[3] == right[3], item.name
            continue

        # across a rail: the first cell stands upright, the second is flipped about the x axis
        (own, other), = [(place, found[1 - index]) for index, place in enumerate(found) if place[4]]
        assert not other[4] and (own[0], other[0]) == (first, second), item.name
        assert own[1].left == other[1].left and own[1].height() == other[1].height() == height, item.name
        if item.name.endswith(" on VSS"):
            assert other[1].top == own[1].bottom == own[2] == other[2], item.name
        else:
            assert other[1].bottom == own[1].top == own[3] == other[3], item.name
