"""Recalibration in operation: the macro bench's circuit through a RST_N pulse in the middle of use.

A command bench of benches/recalibration.toml, outside CI. After power-up and calibration the
checkerboard is written and read back. RST_N then falls inside a write cycle and rises a cycle
later, writes of the inverse data are asked for at other addresses through the whole
recalibration, and every address is read back. The bench prints which words changed.
"""

import sys
from pathlib import Path

from . import command, macro, macro_bench, pattern
from .pattern import Cycle

# The write in whose high phase RST_N falls, and the addresses written while calibration runs
RESET_ADDRESS = 5
RESET_FALL_NS = 1.0            # after that cycle's rising edge, with its wordline up
RECALIBRATION_CYCLES = 8       # writes asked for from RST_N's release to the end of calibration
BLOCKED_ADDRESSES = [0, 2, 7, 9, 10, 12, 13, 15]


def sequence():
    """Every cycle of the bench, and the index of the cycle in which RST_N falls."""
    cycles = pattern.sequence("checkerboard")
    first_read = next(index for index, cycle in enumerate(cycles) if cycle.group == "checkerboard")
    # power-up calibration, the checkerboard written, the primer and the checked reads
    cycles = cycles[:first_read + pattern.WORDS]
    cycles = [Cycle(c.row, c.column, c.write, c.data, "before" if c.group else "") for c in cycles]

    reset_cycle = len(cycles)
    cycles.append(write(RESET_ADDRESS))
    cycles += [write(BLOCKED_ADDRESSES[index % len(BLOCKED_ADDRESSES)]) for index in range(RECALIBRATION_CYCLES)]

    primer = pattern.PRIMING_ADDRESS
    cycles.append(Cycle(primer, primer // 4, False, pattern.checkerboard_word(primer)))
    cycles += [Cycle(address, address // 4, False, pattern.checkerboard_word(address), "after")
               for address in pattern.ORDER]
    return cycles, reset_cycle


def write(address):
    """A write of the inverse word, which shows in a read if it got through."""
    return Cycle(address, address // 4, True, pattern.checkerboard_word(address, inverse=True))


def reset_points(reset_cycle):
    fall = pattern.rise_ns(reset_cycle) + RESET_FALL_NS
    release = pattern.rise_ns(reset_cycle + 1) + pattern.RESET_RELEASE_NS - pattern.FIRST_RISE_NS
    edge = pattern.EDGE_NS
    return [*pattern.power_up_reset(), (fall, 1), (fall + edge, 0), (release, 0), (release + edge, 1)]


def stimulus():
    cycles, reset_cycle = sequence()
    stop = pattern.rise_ns(len(cycles) + 1)
    return pattern.sources_text(pattern.cycle_pins(cycles, reset_points(reset_cycle)), stop,
                                "secalis/recalibration.py")


def states():
    """The array holds the inverse checkerboard, so that every write of the pattern flips its cell."""
    return pattern.states_text(lambda row, column: 1 - (row + column) % 2, "secalis/recalibration.py")


# FIGURES
def words(records):
    """{address: word} from the read records of one group; pattern address k is row k."""
    found = {}
    for record in records:
        found[record["row"]] = found.get(record["row"], 0) | record["read"] << record["bit"]
    return found


def recalibration_cycles(waves, vdd, reset_cycle):
    """Clock cycles from RST_N's second release to CAL_DONE's second rise."""
    time, half = waves["time"], vdd / 2
    released = [edge for edge in macro.crossings(time, macro.need(waves, "rst_n"), half, rising=True)
                if edge > pattern.rise_ns(reset_cycle) * 1e-9]
    done = [edge for edge in macro.crossings(time, macro.need(waves, "cal_done"), half, rising=True)
            if released and edge > released[0]]
    if not released or not done:
        return None
    return sum(1 for edge in macro.clock_edges(waves, half) if released[0] < edge < done[0])


def figures(waves, vdd):
    cycles, reset_cycle = sequence()
    records = macro.cycle_reads(waves, vdd, cycles)
    before = [record for record in records if record["group"] == "before"]
    after = [record for record in records if record["group"] == "after"]
    if len(before) != pattern.WORDS * pattern.BITS or len(after) != pattern.WORDS * pattern.BITS:
        raise macro.BadData(f"{len(before)} and {len(after)} read bits before and after, "
                            f"not {pattern.WORDS * pattern.BITS} each")
    read_after = words(after)
    changed = sorted(address for address in pattern.ORDER if address != RESET_ADDRESS
                     and read_after[address] != pattern.checkerboard_word(address))
    written = write(RESET_ADDRESS).data
    reset_word = read_after[RESET_ADDRESS]
    cycles_taken = recalibration_cycles(waves, vdd, reset_cycle)
    found = {
        "errors_before": sum(not record["right"] for record in before),
        "words_changed": len(changed),
        "reset_write_new_bits": bin(~(reset_word ^ written) & 0b1111).count("1"),
        "reset_write_old_bits": bin(~(reset_word ^ pattern.checkerboard_word(RESET_ADDRESS)) & 0b1111).count("1"),
    }
    if cycles_taken is not None:
        found["recalibration_cycles"] = cycles_taken
    for address in changed:
        print(f"recalibration: address {address} reads {read_after[address]:04b}, "
              f"holds {pattern.checkerboard_word(address):04b} before", file=sys.stderr)
    print(f"recalibration: address {RESET_ADDRESS}, written {written:04b} in the cycle where RST_N fell, "
          f"reads {reset_word:04b}", file=sys.stderr)
    return found


def main():
    try:
        folder, header, netlist, vdd = command.signoff_inputs()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "stimulus.spice").write_text(stimulus())
        (folder / "states.spice").write_text(states())
        macro_bench.run_part_or_fall_back("recalibration", folder / "run", header, netlist,
                                          folder / "stimulus.spice", folder / "states.spice")
        found = figures(macro.read_waves(folder / "run" / macro.DATA_FILE), vdd)
    except (command.RunFailed, macro.BadData) as error:
        print(f"recalibration bench: {error}", file=sys.stderr)
        return 1
    command.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
