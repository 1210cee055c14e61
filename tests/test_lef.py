from pathlib import Path

import klayout.db as db
import pytest

from secalis import lef

CASES = Path(__file__).parent / "cases" / "floorplan"
LEF = CASES / "small.lef"
SPICE = CASES / "small.spice"


def make_gds(folder, width=20.0, height=12.0, left=0.0, name="small"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(189, 4)).insert(db.DBox(left, 0, left + width, height))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def edited(folder, old, new):
    text = LEF.read_text()
    assert old in text
    path = folder / "edited.lef"
    path.write_text(text.replace(old, new, 1))
    return path


def test_small_case_passes(tmp_path):
    macro = lef.read(LEF)["small"]
    assert (macro.width, macro.height) == (20.0, 12.0)
    assert sorted(macro.pins) == ["A", "B", "VDD", "VSS", "Y"]
    assert macro.pins["VSS"].use == "GROUND"
    assert macro.pins["B"].shapes == [("Metal3", 0.0, 6.0, 1.0, 6.4)]
    assert lef.check(LEF, make_gds(tmp_path), SPICE, "small") == []


def test_port_without_pin(tmp_path):
    text = LEF.read_text()
    start = text.index("  PIN Y")
    end = text.index("  END Y") + len("  END Y\n")
    path = tmp_path / "no_y.lef"
    path.write_text(text[:start] + text[end:])
    assert lef.check(path, make_gds(tmp_path), SPICE, "small") == ["port Y has no pin"]


def test_pin_off_the_edge(tmp_path):
    path = edited(tmp_path, "RECT 12.000 11.000 12.400 12.000", "RECT 12.000 10.900 12.400 11.900")
    problems = lef.check(path, make_gds(tmp_path), SPICE, "small")
    assert len(problems) == 1 and "pin Y" in problems[0] and "no edge" in problems[0]


def test_pin_outside(tmp_path):
    path = edited(tmp_path, "RECT 18.000 0.000 20.000 12.000", "RECT 19.000 0.000 21.000 12.000")
    problems = lef.check(path, make_gds(tmp_path), SPICE, "small")
    assert len(problems) == 1 and "outside" in problems[0]


def test_pin_of_no_port(tmp_path):
    path = edited(tmp_path, "PIN A\n", "PIN Z\n")
    path.write_text(path.read_text().replace("END A\n", "END Z\n"))
    problems = lef.check(path, make_gds(tmp_path), SPICE, "small")
    assert sorted(problems) == ["pin Z is no port of small", "port A has no pin"]


@pytest.mark.parametrize("width, height", [(10.0, 12.0), (20.0, 24.0), (20.01, 12.0)])
def test_size_against_gds(tmp_path, width, height):
    problems = lef.check(LEF, make_gds(tmp_path, width, height), SPICE, "small")
    assert len(problems) >= 1 and problems[0].startswith("SIZE 20.0 BY 12.0")


def test_gds_off_the_origin(tmp_path):
    problems = lef.check(LEF, make_gds(tmp_path, left=-2.0), SPICE, "small")
    assert problems == ["the GDS starts at (-2.0, 0.0), not at the origin"]


def test_class_must_be_block(tmp_path):
    path = edited(tmp_path, "CLASS BLOCK ;", "CLASS CORE ;")
    assert lef.check(path, make_gds(tmp_path), SPICE, "small") == ["CLASS is 'CORE', not BLOCK"]


@pytest.mark.parametrize("old, new", [
    ("SIZE 20.000 BY 12.000 ;", "SIZE 20.000 12.000 ;"),
    ("RECT 4.000 0.000 4.400 1.000 ;", "RECT 4.000 0.000 4.4OO 1.000 ;"),
    ("RECT 4.000 0.000 4.400 1.000 ;", "RECT 4.000 0.000 4.400 ;"),
    ("RECT 4.000 0.000 4.400 1.000 ;", "RECT 4.400 0.000 4.000 1.000 ;"),
    ("  END A\n", "  END B\n"),
    ("END small\n", "END big\n"),
    ("    USE POWER ;", "    ANTENNA 1 ;"),
])
def test_garbled_file_fails(tmp_path, old, new):
    with pytest.raises(lef.LefError):
        lef.check(edited(tmp_path, old, new), make_gds(tmp_path), SPICE, "small")


def test_truncated_file_fails(tmp_path):
    text = LEF.read_text()
    path = tmp_path / "cut.lef"
    path.write_text(text[: text.index("  PIN VDD")])
    with pytest.raises(lef.LefError):
        lef.check(path, make_gds(tmp_path), SPICE, "small")


def test_missing_inputs_fail(tmp_path):
    gds = make_gds(tmp_path)
    with pytest.raises(lef.LefError):
        lef.check(LEF, tmp_path / "none.gds", SPICE, "small")
    with pytest.raises(OSError):
        lef.check(tmp_path / "none.lef", gds, SPICE, "small")
    with pytest.raises(lef.LefError):
        lef.check(LEF, make_gds(tmp_path, name="other"), SPICE, "small")
    with pytest.raises(lef.LefError):
        lef.check(LEF, gds, SPICE, "big")
    empty = tmp_path / "empty.lef"
    empty.write_text("")
    with pytest.raises(lef.LefError):
        lef.check(empty, gds, SPICE, "small")


def test_command_exit_status(tmp_path, capsys):
    gds = make_gds(tmp_path)
    assert lef.main([str(LEF), str(gds), str(SPICE), "--name", "small"]) == 0
    bad = edited(tmp_path, "RECT 0.000 6.000 1.000 6.400", "RECT 0.500 6.000 1.000 6.400")
    assert lef.main([str(bad), str(gds), str(SPICE), "--name", "small"]) == 1
    assert lef.main([str(tmp_path / "none.lef"), str(gds), str(SPICE), "--name", "small"]) == 1
