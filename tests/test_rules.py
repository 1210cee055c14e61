import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from secalis import rules

CASES = Path(__file__).parent / "cases" / "rules"
ROOT = Path(__file__).parent.parent
KIT_LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / rules.KIT_LAYER_TABLE
DBU = 0.001


def case_path(case):
    return CASES / f"{case}.txt"


def summary(module, case):
    # Violation count and worst figure by rule, for the one cell of a text case
    (results,) = module.check(case_path(case)).values()
    return {result.rule: (len(result.violations), result.worst_um) for result in results}


def as_gds(case, folder, cell_name=None):
    layout = rules.read_text_layout(case_path(case))
    if cell_name:
        layout.rename_cell(layout.top_cell().cell_index(), cell_name)
    path = folder / f"{case}.gds"
    layout.write(str(path))
    return path


# EXPECTATIONS
# LU.b: case, violations, farthest N+ point from a tie in um
LATCHUP = [
    ("lub_tie_19p9", 0, 19.9),
    ("lub_tie_20p0", 0, 20.0),
    ("lub_tie_20p1", 1, 20.1),
    ("lub_in_nwell", 0, 5.0),
    ("lub_diagonal_19p8", 0, 14.0 * math.sqrt(2)),
    ("lub_diagonal_20p08", 1, 14.2 * math.sqrt(2)),
    ("lub_bar_middle", 1, 20.1),
    ("lub_uncontacted_tie", 1, 25.0),
    ("lub_tie_in_nwell", 1, 25.0),
    ("lub_butted_tie", 0, 8.9),
]

# Wide spacing: case, rules broken, smallest space measured by rule (rules left out measure nothing)
WIDE = [
    ("m1_space_0p21", ["M1.e"], {"M1.e": 0.21}),
    ("m1_space_0p22", [], {"M1.e": 0.22}),
    ("m1_vertical_0p21", ["M1.e"], {"M1.e": 0.21}),
    ("m1_narrow_0p21", [], {}),
    ("m1_just_wide_0p21", ["M1.e"], {"M1.e": 0.21}),
    ("m1_just_wide_0p301", ["M1.e"], {"M1.e": 0.21}),
    ("m1_run_0p9", [], {}),
    ("m1_run_1p0", [], {}),
    ("m1_run_1p001", ["M1.e"], {"M1.e": 0.21}),
    ("m1_notch", ["M1.e"], {"M1.e": 0.21}),
    ("m1_wide_part_short", [], {}),
    ("m1_10um_0p5", ["M1.f"], {"M1.f": 0.5}),
    ("m1_10um_0p6", [], {"M1.f": 0.6}),
    ("m1_10um_run_9p5", [], {}),
    ("m1_10um_run_10p0", [], {}),
    ("m1_10um_run_10p01", ["M1.f"], {"M1.f": 0.5}),
    ("m1_width_9p5", [], {}),
    ("m1_width_10p0", [], {}),
    ("m2_space_0p23", ["M2.e"], {"M2.e": 0.23}),
    ("m2_space_0p24", [], {"M2.e": 0.24}),
    ("m2_width_0p35", [], {}),
    ("m3_width_0p39", [], {}),
    ("m4_width_0p391", ["M4.e"], {"M4.e": 0.23}),
    ("m5_space_0p23", ["M5.e"], {"M5.e": 0.23}),
    ("m2_10um_0p5", ["M2.f"], {"M2.f": 0.5}),
    ("m2_10um_0p59", ["M2.f"], {"M2.f": 0.59}),
    ("tm2_space_4p9", ["TM2.bR"], {"TM2.bR": 4.9}),
    ("tm2_space_5p0", [], {"TM2.bR": 5.0}),
    ("tm2_run_45", [], {}),
    ("tm2_run_50", [], {}),
    ("tm2_run_50p01", ["TM2.bR"], {"TM2.bR": 4.9}),
    ("tm2_width_5p0", [], {}),
    ("tm2_width_5p001", ["TM2.bR"], {"TM2.bR": 4.9}),
]


def latchup_misses(module, case, count, worst):
    found_count, found_worst = summary(module, case)["LU.b"]
    misses = []
    if found_count != count:
        misses.append(f"{case}: LU.b {found_count} violations, {count} expected")
    if found_worst is None or abs(found_worst - worst) > 0.003:
        misses.append(f"{case}: LU.b worst {found_worst} um, {worst:.3f} expected")
    return misses


def wide_misses(module, case, broken, measured):
    misses = []
    for rule, (count, worst) in summary(module, case).items():
        if rule == "LU.b":
            continue
        if count != broken.count(rule):
            misses.append(f"{case}: {rule} {count} violations, {broken.count(rule)} expected")
        expected = measured.get(rule)
        if (worst is None) != (expected is None) or (worst is not None and abs(worst - expected) > 1e-6):
            misses.append(f"{case}: {rule} worst {worst} um, {expected} expected")
    return misses


def all_misses(module):
    misses = []
    for case, count, worst in LATCHUP:
        misses += latchup_misses(module, case, count, worst)
    for case, broken, measured in WIDE:
        misses += wide_misses(module, case, broken, measured)
    return misses


# LU.B
@pytest.mark.parametrize("case, count, worst", LATCHUP)
def test_latchup(case, count, worst):
    assert latchup_misses(rules, case, count, worst) == []


def test_latchup_places_the_far_part():
    (results,) = rules.check(case_path("lub_bar_middle")).values()
    box = results[0].violations[0].box
    assert box.left > 20.5 and box.right < 21.7
    assert (box.bottom, box.top) == pytest.approx((0, 1))


def test_no_tie_fails():
    (results,) = rules.check(case_path("lub_no_tie")).values()
    latchup = results[0]
    assert len(latchup.violations) == 1
    assert latchup.worst_um == math.inf
    assert "no contacted substrate tie" in latchup.violations[0].text


def test_nothing_to_judge_says_so():
    (results,) = rules.check(case_path("lub_nothing_to_judge")).values()
    latchup = results[0]
    assert latchup.violations == [] and latchup.worst_um is None
    assert "nothing to judge" in latchup.note


# WIDE SPACING
@pytest.mark.parametrize("case, broken, measured", WIDE)
def test_wide_spacing(case, broken, measured):
    assert wide_misses(rules, case, broken, measured) == []


def test_wide_spacing_places_the_gap():
    (results,) = rules.check(case_path("m1_space_0p21")).values()
    (violation,) = [violation for result in results for violation in result.violations]
    box = violation.box
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((1, 0.5, 2.5, 0.71))
    assert violation.layer == "Metal1"


def test_narrow_metal_has_nothing_to_judge():
    (results,) = rules.check(case_path("m1_narrow_0p21")).values()
    (metal1,) = [result for result in results if result.rule == "M1.e"]
    assert "nothing to judge" in metal1.note


# FACTOR-OF-2 SLIPS
# Each slip is planted in a copy of the script, never in the script itself, and the cases above
# must catch it.
SLIPS = {
    "wide width doubled": ("doubled.sized(-width, -width, 2).sized(width, width, 2)",
                           "doubled.sized(-2 * width, -2 * width, 2).sized(2 * width, 2 * width, 2)"),
    "wide width halved": ("doubled.sized(-width, -width, 2).sized(width, width, 2)",
                          "doubled.sized(-width // 2, -width // 2, 2).sized(width // 2, width // 2, 2)"),
    "no doubling before the opening": ("doubled = metal.transformed(db.ICplxTrans(2.0))",
                                       "doubled = metal.transformed(db.ICplxTrans(1.0))"),
    "space halved": ("required = to_dbu(layout, rule.space_um)",
                     "required = to_dbu(layout, rule.space_um / 2)"),
    "space doubled": ("required = to_dbu(layout, rule.space_um)",
                      "required = to_dbu(layout, 2 * rule.space_um)"),
    "run halved": ("if length > run:", "if length > run // 2:"),
    "run doubled": ("if length > run:", "if length > 2 * run:"),
    "tie reach halved": ("TIE_REACH_UM = 20.0", "TIE_REACH_UM = 10.0"),
    "tie reach doubled": ("TIE_REACH_UM = 20.0", "TIE_REACH_UM = 40.0"),
    "disc radius halved": ("round(radius * math.cos(2 * math.pi * k / count))",
                           "round(radius / 2 * math.cos(2 * math.pi * k / count))"),
}


def planted(name, folder):
    old, new = SLIPS[name]
    source = Path(rules.__file__).read_text()
    assert source.count(old) == 1, f"slip {name!r} no longer matches the script"
    copy = folder / "rules_with_slip.py"
    copy.write_text(f"# DELIBERATE TEST BUG, never to be used: {name}\n"
                    f"# {old!r} became {new!r}\n" + source.replace(old, new))
    spec = importlib.util.spec_from_file_location("rules_with_slip", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_cases_pass_the_script():
    assert all_misses(rules) == []


@pytest.mark.parametrize("name", SLIPS)
def test_slip_is_caught(tmp_path, name):
    assert all_misses(planted(name, tmp_path)) != []


# BAD INPUT
def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout " * 20)
    assert rules.main([str(path)]) == 2


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert rules.main([str(path)]) == 2


def test_truncated_file_fails(tmp_path):
    path = as_gds("m1_space_0p21", tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    assert rules.main([str(path)]) == 2


def test_other_format_fails(tmp_path):
    path = tmp_path / "layout.oas"
    path.write_text("Metal1 0 0 5 1\n")
    assert rules.main([str(path)]) == 2


@pytest.mark.parametrize("case", sorted(path.stem for path in (CASES / "bad").glob("*.txt")))
def test_garbled_text_fails(case):
    assert rules.main([str(CASES / "bad" / f"{case}.txt")]) == 2


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("TOP")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert rules.main([str(path)]) == 2


def test_unknown_layer_fails(tmp_path):
    layout = rules.read_text_layout(case_path("m1_space_0p22"))
    layout.top_cell().shapes(layout.layer(255, 0)).insert(db.Box(0, 0, 100, 100))
    path = tmp_path / "unknown.gds"
    layout.write(str(path))
    assert rules.main([str(path)]) == 2


def test_missing_kit_layer_table_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    assert rules.main([str(case_path("m1_space_0p22"))]) == 2


def test_one_bad_file_fails_the_run(tmp_path):
    assert rules.main([str(case_path("m1_space_0p22")), str(tmp_path / "absent.gds")]) == 2


def test_angled_metal_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("TOP")
    points = [db.Point(0, 0), db.Point(2000, 0), db.Point(3000, 1000), db.Point(0, 1000)]
    cell.shapes(layout.layer(*rules.LAYERS["Metal2"])).insert(db.Polygon(points))
    path = tmp_path / "angled.gds"
    layout.write(str(path))
    assert rules.main([str(path)]) == 2


# SEVERAL CELLS
def test_every_top_cell_is_checked(tmp_path):
    layout = db.Layout()
    layout.read(str(as_gds("m1_space_0p22", tmp_path, "FIRST")))
    layout.read(str(as_gds("m2_space_0p23", tmp_path, "SECOND")))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert sorted(rules.check(path)) == ["FIRST", "SECOND"]
    assert rules.main([str(path)]) == 1
    assert rules.main([str(path), "--cell", "FIRST"]) == 0
    assert rules.main([str(path), "--cell", "THIRD"]) == 2


def test_hierarchy_is_flattened(tmp_path):
    # The wide line and its neighbour sit in two child cells
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("TOP")
    metal2 = layout.layer(*rules.LAYERS["Metal2"])
    for name, box in (("WIDE", db.DBox(0, 0, 5, 0.5)), ("NARROW", db.DBox(1, 0.73, 3, 0.93))):
        child = layout.create_cell(name)
        child.shapes(metal2).insert(box)
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    (results,) = rules.check(path).values()
    assert [result.rule for result in results if result.violations] == ["M2.e"]


# COMMAND LINE
def run(*arguments):
    return subprocess.run([sys.executable, "-m", "secalis.rules", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


LINE = re.compile(r"^(\S+) (\S+) worst (\S+)(?: um)? \((at most|at least) ([\d.]+) um\) violations (\d+)",
                  re.MULTILINE)


def test_command_prints_one_line_per_rule(tmp_path):
    done = run(as_gds("lub_tie_19p9", tmp_path))
    assert done.returncode == 0, done.stderr
    lines = LINE.findall(done.stdout)
    assert [line[1] for line in lines] == ["LU.b"] + [rule.name for rule in rules.WIDE_RULES]
    assert {line[0] for line in lines} == {"lub_tie_19p9"}
    assert float(lines[0][2]) == pytest.approx(19.9, abs=0.003)
    assert all(line[5] == "0" for line in lines)


def test_command_fails_on_a_violation():
    done = run(case_path("m2_space_0p23"))
    assert done.returncode == 1
    assert re.search(r"^m2_space_0p23 M2\.e Metal2 at ", done.stdout, re.MULTILINE)
    assert re.search(r"^m2_space_0p23 M2\.e worst 0\.230 um \(at least 0\.24 um\) violations 1$",
                     done.stdout, re.MULTILINE)


def test_command_fails_on_a_missing_file(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "worst" not in done.stdout


def test_command_needs_a_layout():
    assert run().returncode != 0


# KIT LAYER NUMBERS
def test_layer_numbers_match_the_kit():
    text = KIT_LAYERS.read_text()
    kit = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text))
    for name, (number, purpose) in rules.LAYERS.items():
        kit_name = name if "." in name else f"{name}.drawing"
        assert kit[kit_name] == f"{number}/{purpose}", name
