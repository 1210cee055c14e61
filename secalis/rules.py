import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# KIT LAYERS
# Drawing purposes as named in the kit's KLayout layer properties (libs.tech/klayout/tech/sg13g2.lyp).
# Pin, filler and text purposes are left out, so only the drawn mask shapes are judged.
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
KIT_LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
TEXT_DBU = 0.001

# LATCH-UP
TIE_REACH_UM = 20.0        # LU.b


# WIDE-METAL SPACING
@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float        # the line must be wider than this
    run_um: float          # and face its neighbour over more than this
    space_um: float        # to need at least this space


WIDE_RULES = [WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
              WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for _level in range(2, 6):
    WIDE_RULES += [WideRule(f"M{_level}.e", f"Metal{_level}", 0.39, 1.0, 0.24),
                   WideRule(f"M{_level}.f", f"Metal{_level}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

SEARCH_FACTOR = 2          # spaces up to twice the rule's are measured for the worst figure


class LayoutError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    layer: str
    box: db.DBox
    text: str

    def __str__(self):
        box = self.box
        return (f"{self.rule} {self.layer} at ({box.left:.3f}, {box.bottom:.3f}) to "
                f"({box.right:.3f}, {box.top:.3f}) um: {self.text}")


@dataclass
class Result:
    rule: str
    bound: str             # "at most" or "at least"
    limit_um: float
    worst_um: float = None # None where nothing was measured
    violations: list = field(default_factory=list)
    note: str = ""

    def line(self, cell_name):
        worst = "-" if self.worst_um is None else f"{self.worst_um:.3f} um"
        text = (f"{cell_name} {self.rule} worst {worst} ({self.bound} {self.limit_um:g} um) "
                f"violations {len(self.violations)}")
        return f"{text}, {self.note}" if self.note else text


# READING
def kit_layers():
    table = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LAYER_TABLE
    try:
        text = table.read_text()
    except OSError as error:
        raise LayoutError(f"the kit's layer table cannot be read: {error}") from None
    known = {(int(layer), int(purpose))
             for layer, purpose in re.findall(r"<source>\s*(\d+)/(\d+)", text)}
    if not known:
        raise LayoutError(f"the kit's layer table {table} lists no layers")
    return known


def read_text_layout(path):
    # One box a line, "LAYER x1 y1 x2 y2" in um with a kit layer name, and # comments
    layout = db.Layout()
    layout.dbu = TEXT_DBU
    cell = layout.create_cell(path.stem)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        place = f"{path}:{number}"
        if len(words) != 5:
            raise LayoutError(f"{place}: expected a layer and four coordinates, found {line.strip()!r}")
        if words[0] not in LAYERS:
            raise LayoutError(f"{place}: unknown layer {words[0]}")
        try:
            x1, y1, x2, y2 = (float(word) for word in words[1:])
        except ValueError:
            raise LayoutError(f"{place}: a coordinate is not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, (x1, y1, x2, y2))) or x1 >= x2 or y1 >= y2:
            raise LayoutError(f"{place}: the box needs x1 < x2 and y1 < y2")
        box = db.DBox(x1, y1, x2, y2)
        cell.shapes(layout.layer(*LAYERS[words[0]])).insert(box)
    return layout


def read_gds(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}") from None
    return layout


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout file {path}")
    if path.suffix == ".txt":
        return read_text_layout(path)
    if path.suffix.lower() in (".gds", ".gds2", ".gdsii"):
        return read_gds(path)
    raise LayoutError(f"{path} is neither a GDS file nor a text layout (.txt)")


def cells_to_check(layout, path, cell_name=None):
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
        cells = [cell]
    else:
        cells = list(layout.top_cells())
        if not cells:
            raise LayoutError(f"{path} has no top cell")

    known = kit_layers()
    for cell in cells:
        if cell.bbox().empty():
            raise LayoutError(f"cell {cell.name} of {path} is empty")
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if (info.layer, info.datatype) not in known and not cell.begin_shapes_rec(index).at_end():
                raise LayoutError(f"cell {cell.name} of {path} draws on layer {info.layer}/"
                                  f"{info.datatype}, which the kit does not have")
    return cells


def shapes(layout, cell, name):
    index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, length_um):
    return int(round(length_um / layout.dbu))


# LU.B
# N+ Activ is Activ under neither pSD nor nSD.block, since the kit implants N+ wherever pSD is
# absent. A substrate tie is pSD Activ outside NWell (a ptap) that holds at least one Cont: an
# island that nothing contacts ties nothing. The reach is the straight-line distance from any
# point of N+ to the nearest point of a tie.
def disc(radius):
    # Inscribed polygon, fine enough that it falls short of the circle by under half a grid step
    count = 64
    while radius * (1 - math.cos(math.pi / count)) > 0.5:
        count *= 2
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                       round(radius * math.sin(2 * math.pi * k / count))) for k in range(count)]
    return db.Polygon(points)


def beyond_reach(n_plus, ties, radius):
    if radius <= 0:
        return n_plus.dup()
    return n_plus - ties.minkowski_sum(disc(radius)).merged()


def farthest(n_plus, ties, upper):
    # Smallest reach in grid steps that covers every point, by bisection; upper must cover
    low, high = 0, upper
    while high - low > 1:
        middle = (low + high) // 2
        if beyond_reach(n_plus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, cell):
    activ = shapes(layout, cell, "Activ")
    psd = shapes(layout, cell, "pSD")
    nwell = shapes(layout, cell, "NWell")
    n_plus = activ - psd - shapes(layout, cell, "nSD.block") - nwell
    ties = ((activ & psd) - nwell).overlapping(shapes(layout, cell, "Cont"))
    dbu = layout.dbu
    result = Result("LU.b", "at most", TIE_REACH_UM)

    if n_plus.is_empty():
        result.note = "nothing to judge: no N+ Activ outside NWell"
        return result

    if ties.is_empty():
        result.worst_um = math.inf
        result.note = "no contacted substrate tie in the cell"
        for area in n_plus.each():
            result.violations.append(Violation("LU.b", "Activ (N+)", area.bbox().to_dtype(dbu),
                                               "no contacted substrate tie in the cell"))
        return result

    reach = to_dbu(layout, TIE_REACH_UM)
    span = n_plus.bbox() + ties.bbox()
    upper = math.ceil(math.hypot(span.width(), span.height())) + 1
    far = beyond_reach(n_plus, ties, reach)
    worst = 0
    for area in n_plus.each():
        part = db.Region(area) & far
        if part.is_empty():
            continue
        distance = farthest(db.Region(area), ties, upper) * dbu
        worst = max(worst, distance)
        result.violations.append(Violation(
            "LU.b", "Activ (N+)", part.bbox().to_dtype(dbu),
            f"{distance:.3f} um from the nearest substrate tie (limit {TIE_REACH_UM:g})"))

    if not result.violations:
        worst = farthest(n_plus, ties, reach) * dbu
    result.worst_um = worst
    return result


# WIDE SPACING
# A line is wider than w where a square of side w fits inside the metal with room to spare (the
# metal opened by that square keeps only such parts), so the width is taken locally, at the part
# that faces the neighbour. A space is the gap between two facing parallel edges, measured across
# the gap with nothing between them, and its parallel run is the length over which those two edges
# face each other at that space while one of them bounds the wide part. The neighbour may be
# narrow, or another part of the same shape (a notch).
def wide_part(metal, width):
    # Work at twice the scale, so that half the square's side is a whole number. A part exactly
    # w wide shrinks to nothing, so only parts wider than w survive.
    doubled = metal.transformed(db.ICplxTrans(2.0))
    opened = doubled.sized(-width, -width, 2).sized(width, width, 2)
    return opened.transformed(db.ICplxTrans(0.5))


def facing_gaps(metal, reach):
    # Gaps across x no wider than 2 * reach, as rectangles of one space each over their whole run
    gaps = metal.sized(reach, 0, 2).sized(-reach, 0, 2) - metal
    runs = {}
    for polygon in gaps.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            runs.setdefault((box.left, box.right), []).append((box.bottom, box.top))
    for (left, right), spans in runs.items():
        spans.sort()
        start, stop = spans[0]
        for bottom, top in spans[1:]:
            if bottom > stop:
                yield db.Box(left, start, right, stop)
                start = bottom
            stop = max(stop, top)
        yield db.Box(left, start, right, stop)


def runs_beside(gap, wide):
    # Lengths of the gap's two sides that bound the wide part
    for side in (db.Box(gap.left - 1, gap.bottom, gap.left, gap.top),
                 db.Box(gap.right, gap.bottom, gap.right + 1, gap.top)):
        for piece in (db.Region(side) & wide).each():
            yield piece.bbox().height()


def wide_gaps(layout, metal, rule):
    # Gaps across y are found as gaps across x of the metal mirrored about the diagonal
    width, run, space = (to_dbu(layout, value) for value in (rule.width_um, rule.run_um, rule.space_um))
    wide = wide_part(metal, width)
    if wide.is_empty():
        return None
    found = []
    for mirror in (db.Trans(), db.Trans(db.Trans.M45)):
        turned_wide = wide.transformed(mirror)
        for gap in facing_gaps(metal.transformed(mirror), SEARCH_FACTOR * space // 2 + 1):
            length = max(runs_beside(gap, turned_wide), default=0)
            if length > run:
                found.append((gap.width(), length, gap.transformed(mirror.inverted())))
    return found


def check_wide_spacing(layout, cell):
    dbu = layout.dbu
    metals = {}
    results = []

    for rule in WIDE_RULES:
        if rule.layer not in metals:
            metals[rule.layer] = shapes(layout, cell, rule.layer)
            for polygon in metals[rule.layer].each():
                if not polygon.is_rectilinear():
                    place = polygon.bbox().to_dtype(dbu)
                    raise LayoutError(f"{rule.layer} at {place} um in cell {cell.name} is not "
                                      "Manhattan, which this script cannot measure")
        result = Result(rule.name, "at least", rule.space_um)
        results.append(result)

        found = wide_gaps(layout, metals[rule.layer], rule)
        if found is None:
            result.note = f"nothing to judge: no {rule.layer} wider than {rule.width_um:g} um"
            continue
        if not found:
            result.note = (f"no line faces a wide one within {SEARCH_FACTOR * rule.space_um:g} um "
                           f"over more than {rule.run_um:g} um")
            continue

        required = to_dbu(layout, rule.space_um)
        result.worst_um = min(gap_space for gap_space, _, _ in found) * dbu
        for gap_space, length, place in found:
            if gap_space < required:
                result.violations.append(Violation(
                    rule.name, rule.layer, place.to_dtype(dbu),
                    f"space {gap_space * dbu:.3f} um beside a line wider than {rule.width_um:g} um "
                    f"over {length * dbu:.3f} um (limit {rule.space_um:g})"))
    return results


# COMMAND
def check_cell(layout, cell):
    return [check_latchup(layout, cell), *check_wide_spacing(layout, cell)]


def check(path, cell_name=None):
    # Results by cell name, every top cell unless one is named
    layout = load(path)
    return {cell.name: check_cell(layout, cell) for cell in cells_to_check(layout, path, cell_name)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m secalis.rules",
                                     description="LU.b and wide-metal spacing on IHP SG13G2 layouts")
    parser.add_argument("layouts", nargs="+", metavar="LAYOUT", help="GDS file or text layout (.txt)")
    parser.add_argument("--cell", help="check this cell instead of every top cell")
    arguments = parser.parse_args(argv)

    failed = broken = False
    for path in arguments.layouts:
        try:
            checked = check(path, arguments.cell)
        except LayoutError as error:
            print(f"rules: {error}", file=sys.stderr)
            broken = True
            continue
        for cell_name, results in checked.items():
            for result in results:
                for violation in result.violations:
                    print(f"{cell_name} {violation}")
                    failed = True
            for result in results:
                print(result.line(cell_name))

    if broken:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
