"""Figures of the macro bench, from the waveforms that each of its parts writes."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import command, pattern

DATA_FILE = "macro.dat"      # in the folder of each part
CHECKED_GROUPS = tuple(pattern.PARTS)
TRIM_BITS = 5
MID_CODE = 15.5          # a balanced amplifier lands on 15 or 16
DIP_WINDOW_NS = 1.0      # the wordline falls within this of SAE
# Supply branches of design/secalis.spice, by the name of their figure
SUPPLY_GROUPS = {"array": "vsupply_array", "column": "vsupply_column", "amplifiers": "vsupply_amp",
                 "periphery": "vsupply_periphery", "controller": "vsupply_controller"}


class BadData(Exception):
    pass


def read_waves(path, scale="time"):
    """{name: array} from ngspice's wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    names = [_plain(name) for name in lines[0].split()]
    if len(names) < 2 or names[0] != scale:
        raise BadData(f"{path}: the first line must name {scale} and the vectors, not {lines[0][:80]!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise BadData(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names):
            raise BadData(f"{path}:{number}: {len(values)} values for {len(names)} names")
        rows.append(values)
    if len(rows) < 2:
        raise BadData(f"{path}: no waveform rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise BadData(f"{path}: a value is not finite, or the {scale} runs backwards")
    return {name: table[:, column] for column, name in enumerate(names)}


def _plain(name):
    """v(xmacro.xcore.dl0) and xmacro.xcore.dl0 are both dl0; vdd#branch is i(vdd).

    A storage node keeps its cell, so xmacro.xarray.xcell_5_2_q of the extracted array, like
    xcell_5_2.q of a cell instance in a bench, is cell_5_2.q.
    """
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    if name.endswith("#branch"):
        name = f"i({name[:-7]})"
    if name.startswith("i(v.") and "." in name[4:]:
        return f"i({name[:-1].split('.')[-1]})"
    if name.startswith("i("):
        return name
    parts = name.split(".")
    if len(parts) >= 2 and parts[-2].startswith("xcell_"):
        return f"{parts[-2][1:]}.{parts[-1]}"
    storage = re.fullmatch(r"x(cell_\d+_\d+)_(qb?)", parts[-1])
    if storage:
        return f"{storage[1]}.{storage[2]}"
    return parts[-1]


def need(waves, name):
    if name not in waves:
        raise BadData(f"the waveforms hold no {name}")
    return waves[name]


def crossings(time, value, level, rising=None):
    """Times at which value crosses level, linearly interpolated; rising True or False picks one direction."""
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        going_up = bool(above[index + 1])
        if rising is not None and going_up != rising:
            continue
        share = (level - value[index]) / (value[index + 1] - value[index])
        found.append(time[index] + share * (time[index + 1] - time[index]))
    return found


def level_at(time, value, when):
    return float(np.interp(when, time, value))


def average(time, value, start, stop):
    inside = (time > start) & (time < stop)
    points_t = np.concatenate(([start], time[inside], [stop]))
    points_v = np.concatenate(([level_at(time, value, start)], value[inside], [level_at(time, value, stop)]))
    return float(np.sum((points_v[1:] + points_v[:-1]) / 2 * np.diff(points_t)) / (stop - start))


def clock_edges(waves, half):
    return crossings(waves["time"], need(waves, "clk"), half, rising=True)


def edge_near(edges, nominal, tolerance):
    near = [edge for edge in edges if abs(edge - nominal) < tolerance]
    if not near:
        raise BadData(f"no clock edge near {nominal * 1e9:.2f} ns")
    return near[0]


def reads(waves, vdd, part, walk=True):
    """One record per read bit of a part: group, whether it is right, the access time and the split at SAE."""
    return cycle_reads(waves, vdd, pattern.sequence(part, walk))


def cycle_reads(waves, vdd, cycles):
    """The records of reads for a sequence of cycles; each also names its cycle, row, column, bit and the
    level read."""
    time, half = waves["time"], vdd / 2
    ns, period = 1e-9, pattern.PERIOD_NS * 1e-9
    edges = clock_edges(waves, half)
    records, previous = [], None
    for index, cycle in enumerate(cycles):
        if cycle.write:
            continue
        start = edge_near(edges, pattern.rise_ns(index) * ns, period / 4)
        stop = start + period / 2
        sae = [edge for edge in crossings(time, need(waves, "sae"), half, rising=True) if start < edge < stop]
        for bit in range(pattern.BITS):
            dout = need(waves, f"dout{bit}")
            expected = cycle.data >> bit & 1
            moved = [edge for edge in crossings(time, dout, half) if start < edge < stop]
            toward = [edge for edge in crossings(time, dout, half, rising=bool(expected)) if start < edge < stop]
            settled = (level_at(time, dout, stop) > half) == bool(expected)
            if cycle.group in CHECKED_GROUPS or previous is None:
                right = settled and bool(toward)
            else:
                changes = expected != (previous >> bit & 1)
                right = settled and len(moved) == int(changes)
            split = bitline_split = dip = droop = None
            if sae:
                split = abs(level_at(time, need(waves, f"dl{bit}"), sae[0]) - level_at(time, need(waves, f"dlb{bit}"), sae[0]))
                pair = pattern.COLUMNS_PER_BIT * bit + cycle.column
                bitline, bitline_b = need(waves, f"bl{pair}"), need(waves, f"blb{pair}")
                bitline_split = abs(level_at(time, bitline, sae[0]) - level_at(time, bitline_b, sae[0]))
                dip = high_line_dip(time, bitline, bitline_b, sae[0])
                cell = f"cell_{cycle.row}_{pair}"
                if f"{cell}.q" in waves:
                    droop = high_line_dip(time, need(waves, f"{cell}.q"), need(waves, f"{cell}.qb"), sae[0])
            records.append({"cycle": index, "row": cycle.row, "column": cycle.column, "bit": bit, "read": int(level_at(time, dout, stop) > half),
                            "group": cycle.group, "right": right, "access": toward[0] - start if toward else None,
                            "split": split, "bitline_split": bitline_split, "dip": dip, "droop": droop})
        previous = cycle.data
    return records


def high_line_dip(time, bitline, bitline_b, sae):
    """Fall of the higher line of a pair, from its level at SAE over the next DIP_WINDOW_NS."""
    start_bl, start_blb = level_at(time, bitline, sae), level_at(time, bitline_b, sae)
    high, start = (bitline, start_bl) if start_bl > start_blb else (bitline_b, start_blb)
    inside = (time >= sae) & (time <= sae + DIP_WINDOW_NS * 1e-9)
    lowest = min(start, float(np.min(high[inside]))) if np.any(inside) else start
    return start - lowest


def calibration(waves, vdd):
    """Clock cycles from reset release to CAL_DONE, and the cycles among them in which SAE never fired."""
    time, half = waves["time"], vdd / 2
    released = crossings(time, need(waves, "rst_n"), half, rising=True)
    done = crossings(time, need(waves, "cal_done"), half, rising=True)
    if not released:
        raise BadData("RST_N never rises")
    if not done:
        return None, None
    edges = [edge for edge in clock_edges(waves, half) if released[0] < edge < done[0]]
    sae = crossings(time, need(waves, "sae"), half, rising=True)
    period = pattern.PERIOD_NS * 1e-9
    missed = sum(1 for edge in edges if not any(edge < pulse < edge + period / 2 for pulse in sae))
    return len(edges), missed


def trim_codes(waves, vdd):
    codes = []
    for amplifier in range(4):
        bits = [level_at(waves["time"], need(waves, f"trim{amplifier * TRIM_BITS + bit}"), waves["time"][-1]) > vdd / 2
                for bit in range(TRIM_BITS)]
        codes.append(sum(int(bit) << position for position, bit in enumerate(bits)))
    return codes


def figures(parts, vdd, walk=True):
    """Figures of the whole bench from {part: waves}: the reads of both parts count together, and
    calibration, whose figures each part repeats, counts at its worst. Without the walk, the parts
    end after their checked reads."""
    if sorted(parts) != sorted(pattern.PARTS):
        raise BadData(f"the parts are {', '.join(pattern.PARTS)}, not {', '.join(parts) or 'none'}")
    records, calibrations, codes, supplies = [], [], [], []
    groups = {group: [] for group in SUPPLY_GROUPS}
    for part in pattern.PARTS:
        waves = parts[part]
        records += reads(waves, vdd, part, walk)
        calibrations.append(calibration(waves, vdd))
        codes.append(trim_codes(waves, vdd))
        start, stop = (value * 1e-9 for value in pattern.pattern_window_ns(part))
        supplies.append(-average(waves["time"], need(waves, "i(vdd)"), start, stop) * 1e6)
        for group, source in SUPPLY_GROUPS.items():
            groups[group].append(average(waves["time"], need(waves, f"i({source})"), start, stop) * 1e6)

    checked = [record for record in records if record["group"] in CHECKED_GROUPS]
    walk = [record for record in records if record["group"] == "walk"]
    expected = len(pattern.PARTS) * pattern.WORDS * pattern.BITS
    if len(checked) != expected:
        raise BadData(f"{len(checked)} checked read bits, not {expected}")
    walk_errors = sum(not record["right"] for record in walk)
    correct = sum(record["right"] for record in checked)
    found = {"bits_correct": max(0, correct - walk_errors), "checkerboard_errors": expected - correct}
    if walk:
        found["walk_errors"] = walk_errors

    accesses = [record["access"] for record in checked if record["access"] is not None]
    if accesses:
        found["access_ns"] = max(accesses) * 1e9
    splits = [record["split"] for record in checked if record["split"] is not None]
    if splits:
        found["split_mv"] = min(splits) * 1e3
        found["split_max_mv"] = max(splits) * 1e3
    bitline_splits = [record["bitline_split"] for record in checked if record["bitline_split"] is not None]
    if bitline_splits:
        found["bl_split_mv"] = min(bitline_splits) * 1e3
        found["bl_split_max_mv"] = max(bitline_splits) * 1e3
        found["bl_dip_mv"] = max(record["dip"] for record in checked if record["dip"] is not None) * 1e3
    droops = [record["droop"] for record in records if record["droop"] is not None]
    if droops:
        found["cell_droop_mv"] = max(droops) * 1e3
    found["sae_missing"] = sum(record["split"] is None for record in checked)

    # A part whose calibration never ends has no cycle count, and then none is printed
    if all(cycles is not None for cycles, _ in calibrations):
        found["cal_cycles"] = max(cycles for cycles, _ in calibrations)
        found["cal_sae_missed"] = sum(missed for _, missed in calibrations)
    for amplifier in range(4):
        found[f"trim_code{amplifier}"] = codes[0][amplifier]
    found["trim_parts_differ"] = sum(first != other for part_codes in codes[1:] for first, other in zip(codes[0], part_codes))
    found["trim_off_mid"] = max(max(0.0, abs(code - MID_CODE) - 0.5) for part_codes in codes for code in part_codes)

    # Both parts' pattern windows are equally long
    found["supply_ua"] = sum(supplies) / len(supplies)
    cycle = pattern.PERIOD_NS * 1e-9
    found["energy_pj"] = found["supply_ua"] * 1e-6 * vdd * cycle * 1e12
    for group, currents in groups.items():
        current = sum(currents) / len(currents)
        found[f"supply_{group}_ua"] = current
        found[f"energy_{group}_pj"] = current * 1e-6 * vdd * cycle * 1e12
    return found


def read_parts(folder):
    """{part: waves} of a finished run, each part in its own folder."""
    return {part: read_waves(Path(folder) / part / DATA_FILE) for part in pattern.PARTS}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        found = figures(read_parts(folder), vdd, pattern.walks_at(os.environ.get("SIGNOFF_CORNER", "typical")))
    except (BadData, KeyError, ValueError) as error:
        print(f"macro figures: {error}", file=sys.stderr)
        return 1
    command.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
