import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from layout_png import LAYERS, render

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from secalis import lef  # noqa: E402

# KIT LAYERS
BOUNDARY = (189, 4)                  # prBoundary
MARKER = (63, 0)                     # TEXT, no mask
METALS = {"Metal3": 30, "Metal5": 67}
PIN, LABEL = 2, 25                   # purposes
OBSTRUCTED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# GEOMETRY
COLUMN_PITCH = 2.6
GROUPS = 4
SLICE = 4 * COLUMN_PITCH
MARGIN = 3.0                         # ring for pins and the supply straps
STRAP = 2.0                          # VDD and VSS on Metal5 at the left and right edges
PIN_SIZE = (0.4, 1.0)
PIN_PITCH = 2.0

SLICE_BLOCKS = ["column_mux", "write_driver", "sense_amp"]     # top to bottom under the array
# The row drivers stand beside the array's wordlines and the rest of the strip below them. Timing
# control stands on the controller, next to the column slices.
UNDRAWN = [
    ("row drivers", {"row_driver": 16}, "strip"),
    ("decoders", {"predecoder": 2, "column_decoder": 1}, "strip"),
    ("input latches", {"input_latch": 11}, "strip"),
    ("timing control", {"timing_control": 1}, "controller"),
]
CONTROLLER_CONFIG = ROOT / "flow" / "config.mk"

INPUTS = ["CLK", "RST_N", "WE"] + [f"ADDR{k}" for k in range(6)] + [f"DIN{k}" for k in range(4)]
OUTPUTS = [f"DOUT{k}" for k in range(4)] + ["CAL_DONE"]


class FloorplanError(Exception):
    pass


def grid(value):
    return round(value / 0.005) * 0.005


# BLOCK SIZES
def read_block(path):
    if not path.exists():
        raise FloorplanError(f"{path} is missing")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FloorplanError(f"{path} has {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty():
        raise FloorplanError(f"{path} is empty")
    return layout, tops[0], box


def device_count(cell):
    path = ROOT / "build" / f"{cell}.spice"
    if not path.exists():
        raise FloorplanError(f"{path} is missing; run make netlists first")
    count = sum(1 for line in path.read_text().splitlines()
                if re.match(r"^x\S*\s.*\bsg13_lv_[np]mos\b", line, re.IGNORECASE))
    if count == 0:
        raise FloorplanError(f"{path} has no sg13_lv device")
    return count


def controller_size():
    match = re.search(r"^export DIE_AREA\s*=\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$",
                      CONTROLLER_CONFIG.read_text(), re.MULTILINE)
    if not match:
        raise FloorplanError(f"{CONTROLLER_CONFIG} sets no DIE_AREA")
    x1, y1, x2, y2 = (float(value) for value in match.groups())
    return x2 - x1, y2 - y1


def column_offset(layout, cell, box):
    # Data columns from the array's own BL and BLB labels, so that the slices sit under them
    # whichever side the replica column is on
    wanted = {f"{side}{k}" for side in ("BL", "BLB") for k in range(16)}
    found = {}
    for layer in layout.layer_indexes():
        for shape in cell.shapes(layer).each():
            if shape.is_text() and shape.text_string in wanted:
                found.setdefault(shape.text_string, shape.text_dpos.x)
    missing = sorted(wanted - set(found))
    if missing:
        raise FloorplanError(f"array.gds has no label for {', '.join(missing[:4])}"
                             f"{' and more' if len(missing) > 4 else ''}")
    centre = sum(found.values()) / len(found)
    offset = grid(centre - box.left - GROUPS * SLICE / 2)
    if offset < -0.01 or offset + GROUPS * SLICE > box.width() + 0.01:
        raise FloorplanError(f"the array's data columns start {offset} um into a {box.width()} um block")
    return offset


# PLACEMENT
class Floorplan:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("secalis")
        self.rows = []               # block, count, width, height, source
        self.frames = {}
        self.array_area = None

    def layer(self, spec):
        return self.layout.layer(*spec)

    # A block abuts on its own prBoundary where it has one, else on its geometry
    def import_block(self, name):
        layout, cell, box = read_block(ROOT / "build" / "layout" / f"{name}.gds")
        target = self.layout.create_cell(name)
        target.copy_tree(cell)
        frames = [shape.dbbox() for shape in target.shapes(self.layer(BOUNDARY)).each()]
        if len(frames) > 1:
            raise FloorplanError(f"{name}.gds has {len(frames)} prBoundary shapes in its top cell")
        if frames:
            box = frames[0]
        self.frames[name] = "prBoundary" if frames else "extent"
        return target, box

    def place(self, cell, box, x, y):
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, y - box.bottom)
        self.top.insert(db.DCellInstArray(cell.cell_index(), shift))

    def mark(self, label, x, y, width, height):
        layer = self.layer(MARKER)
        edge = 0.2
        for frame in (db.DBox(x, y, x + width, y + edge), db.DBox(x, y + height - edge, x + width, y + height),
                      db.DBox(x, y, x + edge, y + height), db.DBox(x + width - edge, y, x + width, y + height)):
            self.top.shapes(layer).insert(frame)
        text = db.DText(label, db.DTrans(db.DVector(x + width / 2, y + height / 2)))
        text.halign = db.HAlign.HAlignCenter
        text.valign = db.VAlign.VAlignCenter
        self.top.shapes(layer).insert(text)

    def build(self):
        slices = {}
        for name in SLICE_BLOCKS:
            slices[name] = self.import_block(name)
            box = slices[name][1]
            if abs(box.width() - SLICE) > 0.01:
                raise FloorplanError(f"{name} is {box.width()} um wide, not the {SLICE} um slice")
            self.rows.append((name, GROUPS, box.width(), box.height(), f"drawn, {self.frames[name]}"))

        array_cell, array_box = self.import_block("array")
        offset = column_offset(self.layout, array_cell, array_box)
        self.rows.insert(0, ("array with replica column", 1, array_box.width(), array_box.height(),
                             f"drawn, {self.frames['array']}"))
        self.array_area = array_box.width() * array_box.height()

        # devices per um2 of the drawn slices, for the blocks not yet drawn
        drawn_area = sum(box.width() * box.height() for _, box in slices.values())
        drawn_devices = sum(device_count(name) for name in SLICE_BLOCKS)
        self.density = drawn_area / drawn_devices

        estimates = []
        for label, cells, where in UNDRAWN:
            devices = sum(device_count(cell) * count for cell, count in cells.items())
            contents = ", ".join(f"{count} {cell}" for cell, count in cells.items())
            estimates.append((label, devices, devices * self.density, where, contents))

        # left strip: row drivers beside the array, the rest below them
        array_height = array_box.height()
        strip_width = grid(estimates[0][2] / array_height)
        stack_x = MARGIN + strip_width
        top = 0.0
        array_bottom = top - array_height
        self.place(array_cell, array_box, stack_x, array_bottom)

        y = array_bottom
        slice_x = [grid(stack_x + offset + group * SLICE) for group in range(GROUPS)]
        for name in SLICE_BLOCKS:
            cell, box = slices[name]
            y -= box.height()
            for x in slice_x:
                self.place(cell, box, x, y)
        column_bottom = y

        areas = [(estimates[0][0], MARGIN, array_bottom, strip_width, array_height)]
        y = array_bottom
        for label, devices, area, where, _ in estimates[1:]:
            if where == "strip":
                height = grid(area / strip_width)
                y -= height
                areas.append((label, MARGIN, y, strip_width, height))
        bottom = min(y, column_bottom)

        controller_width, controller_height = controller_size()
        controller_x = grid(stack_x + array_box.width())
        y = bottom + controller_height
        for label, devices, area, where, _ in estimates:
            if where == "controller":
                height = grid(area / controller_width)
                areas.append((label, controller_x, y, controller_width, height))
                y += height
        controller_top = y
        by_label = {area[0]: area for area in areas}
        for label, devices, area, where, contents in estimates:
            width, height = by_label[label][3:]
            self.rows.append((label, 1, width, height, f"estimate, {devices} devices ({contents})"))
        areas.append(("trim controller", controller_x, bottom, controller_width, controller_height))
        self.rows.append(("trim controller", 1, controller_width, controller_height,
                          "flow die area, flow/config.mk"))

        # shift so the ring starts at the origin
        shift = MARGIN - bottom
        self.top.transform(db.DTrans(db.DVector(0, shift)))
        for label, x, y_area, width, height in areas:
            self.mark(label, x, y_area + shift, width, height)
        self.width = grid(controller_x + controller_width + MARGIN)
        self.height = grid(max(top, controller_top) + shift + MARGIN)
        self.slice_x = slice_x
        self.controller_x = controller_x
        self.top.shapes(self.layer(BOUNDARY)).insert(db.DBox(0, 0, self.width, self.height))

    # PINS
    def pins(self):
        width, depth = PIN_SIZE
        spots = {}
        for index, name in enumerate(["CLK", "WE"] + [f"ADDR{k}" for k in range(6)]):
            spots[name] = MARGIN + 1.0 + index * PIN_PITCH
        if spots["ADDR5"] + width > MARGIN + self.rows_by_name()["row drivers"][2]:
            raise FloorplanError("the address pins don't fit under the left strip")
        for group, x in enumerate(self.slice_x):
            spots[f"DIN{group}"] = x + 2.0
            spots[f"DOUT{group}"] = x + SLICE - 2.0 - width
        spots["RST_N"] = self.controller_x + 4.0
        spots["CAL_DONE"] = self.controller_x + 4.0 + PIN_PITCH
        shapes = {name: [("Metal3", grid(x), 0.0, grid(x + width), depth)] for name, x in spots.items()}
        shapes["VDD"] = [("Metal5", 0.0, 0.0, STRAP, self.height)]
        shapes["VSS"] = [("Metal5", self.width - STRAP, 0.0, self.width, self.height)]
        for name, rects in shapes.items():
            for layer, x1, y1, x2, y2 in rects:
                number = METALS[layer]
                for purpose in (0, PIN):
                    self.top.shapes(self.layer((number, purpose))).insert(db.DBox(x1, y1, x2, y2))
                self.top.shapes(self.layer((number, LABEL))).insert(
                    db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))
        return shapes

    def rows_by_name(self):
        return {row[0]: row for row in self.rows}

    def lef(self, ports, shapes):
        lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                 "MACRO secalis", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN secalis 0 0 ;",
                 f"  SIZE {self.width:.3f} BY {self.height:.3f} ;", "  SYMMETRY X Y ;"]
        for port in ports:
            if port in ("VDD", "VSS"):
                direction, use = "INOUT", "POWER" if port == "VDD" else "GROUND"
            elif port in INPUTS:
                direction, use = "INPUT", "SIGNAL"
            elif port in OUTPUTS:
                direction, use = "OUTPUT", "SIGNAL"
            else:
                raise FloorplanError(f"port {port} has no direction here")
            if port not in shapes:
                raise FloorplanError(f"port {port} has no pin place")
            lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
            for layer, x1, y1, x2, y2 in shapes[port]:
                lines += [f"      LAYER {layer} ;", f"        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;"]
            lines += ["    END", f"  END {port}"]
        lines.append("  OBS")
        for layer in OBSTRUCTED:
            lines += [f"    LAYER {layer} ;",
                      f"      RECT {MARGIN:.3f} {MARGIN:.3f} {self.width - MARGIN:.3f} {self.height - MARGIN:.3f} ;"]
        lines += ["  END", "END secalis", "", "END LIBRARY", ""]
        return "\n".join(lines)

    def table(self):
        macro_area = self.width * self.height
        lines = ["| Block | Count | Width (um) | Height (um) | Area (um2) | Total (um2) | Source |",
                 "| --- | --- | --- | --- | --- | --- | --- |"]
        for name, count, width, height, source in self.rows:
            lines.append(f"| {name} | {count} | {width:.2f} | {height:.2f} | {width * height:.0f} | "
                         f"{count * width * height:.0f} | {source} |")
        lines.append(f"| macro | 1 | {self.width:.2f} | {self.height:.2f} | {macro_area:.0f} | {macro_area:.0f} | |")
        lines.append("")
        lines.append(f"array share of the macro: {100 * self.array_area / macro_area:.1f}%")
        lines.append(f"density of the drawn slices: {self.density:.2f} um2 a device")
        return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place the drawn blocks of the macro and write its GDS and LEF")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--png")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    gds = out / "secalis.gds"
    lef_path = out / "secalis.lef"
    spice = ROOT / "design" / "secalis.spice"
    try:
        plan = Floorplan()
        plan.build()
        shapes = plan.pins()
        ports = lef.subckt_ports(spice, "secalis")
        plan.layout.write(str(gds))
        lef_path.write_text(plan.lef(ports, shapes))
        problems = lef.check(lef_path, gds, spice, "secalis")
    except (FloorplanError, lef.LefError, OSError) as error:
        print(f"floorplan failed: {error}")
        return 1
    print(plan.table())
    for problem in problems:
        print(f"lef: {problem}")
    if problems:
        return 1
    print(f"wrote {gds} and {lef_path}")
    if args.png:
        layers = LAYERS + [(MARKER, 0x606060, 1), ((67, 0), 0xc0c000, 6), (BOUNDARY, 0x000000, 1)]
        render(gds, args.png, 900, layers=layers, texts=True)
        print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
