import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

GRID_UM = 0.001


class LefError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shapes: list = field(default_factory=list)     # (layer, x1, y1, x2, y2)


@dataclass
class Macro:
    name: str
    kind: str = ""
    width: float = None
    height: float = None
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


# READER
# Only the statements that the floorplan writes are read. Anything else inside a MACRO is an
# error, so a garbled file can't pass as a macro with fewer pins. MACRO, PIN, PORT, OBS and END
# take no semicolon, every other statement ends in one.
class Tokens:
    def __init__(self, text):
        text = re.sub(r"#[^\n]*", "", text)
        self.words = text.replace(";", " ; ").split()
        self.index = 0

    def next(self, what):
        if self.index >= len(self.words):
            raise LefError(f"the file ends where {what} should follow")
        word = self.words[self.index]
        self.index += 1
        return word

    def peek(self):
        return self.words[self.index] if self.index < len(self.words) else None

    def statement(self, keyword):
        words = []
        while True:
            word = self.next(f"the ';' of {keyword}")
            if word == ";":
                return words
            words.append(word)


def number(word, where):
    try:
        return float(word)
    except ValueError:
        raise LefError(f"{where}: '{word}' is no number") from None


def read_rect(tokens):
    words = tokens.statement("RECT")
    if len(words) != 4:
        raise LefError(f"RECT needs four numbers, got '{' '.join(words)}'")
    x1, y1, x2, y2 = (number(word, "RECT") for word in words)
    if x2 <= x1 or y2 <= y1:
        raise LefError(f"RECT {x1} {y1} {x2} {y2} is empty")
    return x1, y1, x2, y2


def read_shapes(tokens, owner):
    # LAYER and RECT statements up to a bare END
    shapes = []
    layer = None
    while True:
        keyword = tokens.next(f"END of {owner}")
        if keyword == "END":
            return shapes
        if keyword == "LAYER":
            words = tokens.statement("LAYER")
            if len(words) != 1:
                raise LefError(f"{owner}: LAYER '{' '.join(words)}'")
            layer = words[0]
        elif keyword == "RECT" and layer:
            shapes.append((layer, *read_rect(tokens)))
        else:
            raise LefError(f"{owner}: unexpected '{keyword}'")


def read_end(tokens, kind, name):
    closing = tokens.next(f"the name after END in {kind} {name}")
    if closing != name:
        raise LefError(f"{kind} {name} ends with END {closing}")


def read_pin(tokens, name):
    pin = Pin(name)
    while True:
        keyword = tokens.next(f"END {name}")
        if keyword == "END":
            read_end(tokens, "PIN", name)
            return pin
        if keyword == "PORT":
            pin.shapes += read_shapes(tokens, f"PORT of {name}")
        elif keyword in ("DIRECTION", "USE"):
            words = tokens.statement(keyword)
            if len(words) != 1:
                raise LefError(f"PIN {name}: {keyword} '{' '.join(words)}'")
            setattr(pin, keyword.lower(), words[0])
        else:
            raise LefError(f"PIN {name}: unexpected '{keyword}'")


def read_macro(tokens, name):
    macro = Macro(name)
    while True:
        keyword = tokens.next(f"END {name}")
        if keyword == "END":
            read_end(tokens, "MACRO", name)
            return macro
        if keyword == "PIN":
            pin_name = tokens.next("a pin name")
            if pin_name in macro.pins:
                raise LefError(f"pin {pin_name} given twice")
            macro.pins[pin_name] = read_pin(tokens, pin_name)
        elif keyword == "OBS":
            macro.obstructions += read_shapes(tokens, "OBS")
        elif keyword == "CLASS":
            macro.kind = " ".join(tokens.statement(keyword))
        elif keyword == "SIZE":
            words = tokens.statement(keyword)
            if len(words) != 3 or words[1] != "BY":
                raise LefError(f"SIZE '{' '.join(words)}'")
            macro.width = number(words[0], "SIZE")
            macro.height = number(words[2], "SIZE")
        elif keyword in ("ORIGIN", "FOREIGN", "SYMMETRY"):
            tokens.statement(keyword)
        else:
            raise LefError(f"MACRO {name}: unexpected '{keyword}'")


def parse(text):
    tokens = Tokens(text)
    macros = {}
    while tokens.peek() is not None:
        keyword = tokens.next("a statement")
        if keyword == "MACRO":
            name = tokens.next("a macro name")
            macros[name] = read_macro(tokens, name)
        elif keyword == "END":
            if tokens.next("LIBRARY") != "LIBRARY":
                raise LefError("END outside a MACRO")
            break
        elif keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            tokens.statement(keyword)
        else:
            raise LefError(f"unexpected '{keyword}' outside a MACRO")
    if not macros:
        raise LefError("no MACRO in the file")
    return macros


def read(path):
    return parse(Path(path).read_text())


# PORTS AND GDS
def subckt_ports(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise LefError(f"{path} has no .subckt {name}")
    ports = match.group(1).split()
    if not ports:
        raise LefError(f".subckt {name} in {path} has no ports")
    return ports


def gds_extent(path, cell_name):
    import klayout.db as db
    if not Path(path).is_file():
        raise LefError(f"{path} is missing")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{path} has no cell {cell_name}")
    box = cell.dbbox()
    if box.empty():
        raise LefError(f"cell {cell_name} in {path} is empty")
    return box.left, box.bottom, box.right, box.top


# CHECK
def on_edge(x1, y1, x2, y2, width, height, tolerance=GRID_UM / 2):
    return (abs(x1) < tolerance or abs(y1) < tolerance
            or abs(x2 - width) < tolerance or abs(y2 - height) < tolerance)


def check(lef_path, gds_path, spice_path, name):
    macros = read(lef_path)
    if name not in macros:
        raise LefError(f"{lef_path} has no MACRO {name}")
    macro = macros[name]
    problems = []
    if macro.kind != "BLOCK":
        problems.append(f"CLASS is '{macro.kind}', not BLOCK")
    if macro.width is None:
        raise LefError(f"MACRO {name} has no SIZE")

    left, bottom, right, top = gds_extent(gds_path, name)
    if abs(left) > GRID_UM / 2 or abs(bottom) > GRID_UM / 2:
        problems.append(f"the GDS starts at ({left}, {bottom}), not at the origin")
    if abs(right - left - macro.width) > GRID_UM / 2 or abs(top - bottom - macro.height) > GRID_UM / 2:
        problems.append(f"SIZE {macro.width} BY {macro.height} against {right - left:.3f} by "
                        f"{top - bottom:.3f} um in the GDS")

    ports = subckt_ports(spice_path, name)
    for port in ports:
        if port not in macro.pins:
            problems.append(f"port {port} has no pin")
    for pin in macro.pins.values():
        if pin.name not in ports:
            problems.append(f"pin {pin.name} is no port of {name}")
        if not pin.shapes:
            problems.append(f"pin {pin.name} has no shape")
        for layer, x1, y1, x2, y2 in pin.shapes:
            outside = x1 < -GRID_UM / 2 or y1 < -GRID_UM / 2 or x2 > macro.width + GRID_UM / 2 \
                or y2 > macro.height + GRID_UM / 2
            if outside:
                problems.append(f"pin {pin.name} on {layer} reaches outside the macro")
            elif not on_edge(x1, y1, x2, y2, macro.width, macro.height):
                problems.append(f"pin {pin.name} on {layer} at ({x1}, {y1}) lies on no edge")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check a macro's LEF against its GDS and netlist")
    parser.add_argument("lef")
    parser.add_argument("gds")
    parser.add_argument("spice")
    parser.add_argument("--name", default="secalis")
    args = parser.parse_args(argv)
    try:
        problems = check(args.lef, args.gds, args.spice, args.name)
    except (LefError, OSError) as error:
        print(f"lef check failed: {error}")
        return 1
    for problem in problems:
        print(f"lef: {problem}")
    print(f"lef check: {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
