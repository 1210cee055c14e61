"""The macro bench's access sequence and the stimulus that drives it.

The bench runs in two parts, each a simulation of its own from power-up: calibration, then one
pattern written and read back, then one half of the walk. Each part starts with the array holding
its pattern except in the cells that it writes, which hold the opposite, so every write flips its
cell and every read sees the whole pattern around it. The two parts together write and read the
checkerboard, then its inverse, at every address.
"""

import dataclasses
import sys

PERIOD_NS = 20.0
FIRST_RISE_NS = 20.0
HOLD_NS = 0.5
EDGE_NS = 0.1
RESET_RELEASE_NS = 35.0
# CAL_DONE rises in cycle 7, on the controller's seventh falling edge (170.6 ns at slow_cold in the
# CI run of commit c90d3d9), so the pattern starts at the next rising edge
PATTERN_START_CYCLE = 8
WORDS = 16
BITS = 4
COLUMNS_PER_BIT = 4
ROWS, COLUMNS = 16, BITS * COLUMNS_PER_BIT

# Every read of the checkerboard and of its inverse flips all four bits
ORDER = [0, 1, 2, 3, 5, 4, 7, 6, 8, 9, 10, 11, 13, 12, 15, 14]
PRIMING_ADDRESS = 14

# Calibration runs with a write asked for at a column away from 0
CALIBRATION_ROW, CALIBRATION_COLUMN, CALIBRATION_DATA = 9, 3, 0b0101
CALIBRATION_WRITE_CYCLES = PATTERN_START_CYCLE - 2

# One-hot words across the columns of row 5, and down column 2 of rows 0, 4, 8 and 12, so that a
# dead address bit or a swapped data bit shows (review case S2). Each part carries one of the two.
ROW_WALK = [(5, column, 1 << column) for column in range(4)]
COLUMN_WALK = [(row, 2, 1 << index) for index, row in enumerate((0, 4, 8, 12))]

# Part name: (pattern inverted, walk)
PARTS = {"checkerboard": (False, ROW_WALK), "inverse": (True, COLUMN_WALK)}

# The walks check the address and data wiring, which no corner changes, so they run at typical
# alone, where function_typical holds them. At the other corners each part ends after its
# checked reads, which saves about a sixth of the run.
WALK_CORNERS = {"typical"}


def walks_at(corner):
    return corner in WALK_CORNERS


@dataclasses.dataclass(frozen=True)
class Cycle:
    row: int
    column: int
    write: bool
    data: int              # written word, or the word a read must return
    group: str = ""        # checkerboard, inverse or walk for checked reads; empty otherwise

    @property
    def address(self):
        return self.row << 2 | self.column


def rise_ns(cycle):
    return FIRST_RISE_NS + cycle * PERIOD_NS


def checkerboard_word(address, inverse=False):
    """Address k is row k at column position k div 4; cell (r, c) holds (r + c) mod 2."""
    row, position = address, address // 4
    word = 0
    for bit in range(BITS):
        column = 4 * bit + position
        word |= ((row + column + inverse) % 2) << bit
    return word


def sequence(part, walk=True):
    """Every cycle of one part of the bench from the first clock edge on; without the walk, the
    part ends after its checked reads."""
    inverse, words = PARTS[part]
    cycles = []
    for index in range(PATTERN_START_CYCLE):
        write = index < CALIBRATION_WRITE_CYCLES
        cycles.append(Cycle(CALIBRATION_ROW, CALIBRATION_COLUMN, write, CALIBRATION_DATA))

    for address in ORDER:
        cycles.append(Cycle(address, address // 4, True, checkerboard_word(address, inverse)))
    primer = PRIMING_ADDRESS
    cycles.append(Cycle(primer, primer // 4, False, checkerboard_word(primer, inverse)))
    for address in ORDER:
        cycles.append(Cycle(address, address // 4, False, checkerboard_word(address, inverse), part))

    if walk:
        cycles += [Cycle(row, column, True, data) for row, column, data in words]
        cycles += [Cycle(row, column, False, data, "walk") for row, column, data in words]
    return cycles


def written_cells(part):
    """{(row, column): value} of every cell that the part's pattern writes."""
    inverse, _ = PARTS[part]
    cells = {}
    for address in ORDER:
        word = checkerboard_word(address, inverse)
        for bit in range(BITS):
            cells[address, COLUMNS_PER_BIT * bit + address // 4] = word >> bit & 1
    return cells


def initial_value(part, row, column):
    """A cell's value at power-up: the part's pattern, inverted where the pattern writes.

    Every write then flips its cell, and by the first read the whole array holds the pattern, so
    each read sees the opposite data in the columns beside it.
    """
    inverse, _ = PARTS[part]
    value = (row + column + inverse) % 2
    return 1 - value if (row, column) in written_cells(part) else value


def pattern_window_ns(part):
    """From the first write of the pattern to the end of its last read."""
    reads = [index for index, cycle in enumerate(sequence(part)) if cycle.group == part]
    return rise_ns(PATTERN_START_CYCLE), rise_ns(reads[-1] + 1)


def stop_ns(part, walk=True):
    return rise_ns(len(sequence(part, walk)) + 1)


# STIMULUS

def _pwl(points):
    """PWL text with levels given as fractions of vdd."""
    text = []
    for time, level in points:
        value = "0" if level == 0 else "{vdd}" if level == 1 else f"{{{level}*vdd}}"
        text.append(f"{time:.4f}n {value}")
    return "pwl(" + " ".join(text) + ")"


def _steps(levels):
    """Points of a pin that takes levels[k] from the hold time after edge k - 1 on, with real edges."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = rise_ns(index - 1) + HOLD_NS
            points += [(start, levels[index - 1]), (start + EDGE_NS, levels[index])]
    return points


def power_up_reset():
    return [(0.0, 0), (RESET_RELEASE_NS, 0), (RESET_RELEASE_NS + EDGE_NS, 1)]


def pins(part, walk=True):
    """{pin: points} for every input of the macro in one part."""
    return cycle_pins(sequence(part, walk), power_up_reset())


def cycle_pins(cycles, reset):
    """{pin: points} for every input of the macro through cycles, with RST_N at the points reset."""
    found = {"RST_N": reset, "WE": _steps([int(cycle.write) for cycle in cycles])}
    for bit in range(6):
        found[f"ADDR{bit}"] = _steps([cycle.address >> bit & 1 for cycle in cycles])
    for bit in range(BITS):
        found[f"DIN{bit}"] = _steps([cycle.data >> bit & 1 if cycle.write else 0 for cycle in cycles])
    return found


def stimulus(part, source_ohms=500, walk=True):
    generator = f"secalis/pattern.py (python3 -m secalis.pattern {part})" if walk else "secalis/pattern.py"
    return sources_text(pins(part, walk), stop_ns(part, walk), generator, source_ohms)


def sources_text(pin_points, stop, generator, source_ohms=500):
    """The clock and a source for each pin's points, each behind source_ohms, and tstop."""
    clock = (f"pulse(0 {{vdd}} {FIRST_RISE_NS - EDGE_NS / 2:.3f}n {EDGE_NS:.3f}n {EDGE_NS:.3f}n "
             f"{PERIOD_NS / 2 - EDGE_NS:.3f}n {PERIOD_NS:.3f}n)")
    sources = {"CLK": clock} | {pin: _pwl(points) for pin, points in pin_points.items()}
    lines = [f"* Generated by {generator}; do not edit.", f".param tstop={stop:.1f}n"]
    for pin, source in sources.items():
        name = pin.lower()
        words = source.split(" ")
        lines.append(f"v{name}_source {name}_source 0 " + " ".join(words[:9]))
        lines += ["+ " + " ".join(words[start:start + 8]) for start in range(9, len(words), 8)]
        lines.append(f"r{name}_source {name}_source {name} {source_ohms}")
    return "\n".join(lines) + "\n"


def states(part, instance="xmacro.xarray"):
    """Initial conditions of the array's storage nodes; a cell holds 1 with q high."""
    return states_text(lambda row, column: initial_value(part, row, column),
                       f"secalis/pattern.py (python3 -m secalis.pattern {part} --states)", instance)


def states_text(value, generator, instance="xmacro.xarray"):
    lines = [f"* Generated by {generator}; do not edit."]
    for row in range(ROWS):
        entries = []
        for column in range(COLUMNS):
            high, low = ("q", "qb") if value(row, column) else ("qb", "q")
            entries.append(f"v({instance}.xcell_{row}_{column}_{high})={{vdd}} v({instance}.xcell_{row}_{column}_{low})=0")
        lines += [".ic " + " ".join(entries[first:first + 4]) for first in range(0, len(entries), 4)]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in PARTS or sys.argv[2:] not in ([], ["--states"]):
        sys.exit(f"usage: python3 -m secalis.pattern {{{'|'.join(PARTS)}}} [--states]")
    sys.stdout.write(states(sys.argv[1]) if sys.argv[2:] else stimulus(sys.argv[1]))
