"""The model bench: block runs, step searches, mismatch draws of cells and drivers and one transistor read at
the corner, then the model's figures."""

import re
import sys
from pathlib import Path

import numpy as np

from . import command, macro, model
from .macro import BadData, crossings, level_at, need

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STEP_SEARCH = ROOT / "build" / "rtl" / "step_search.so"
STEP_SEARCH_PATH = "$ROOT/build/rtl/step_search.so"
MOS_LIBRARY = re.compile(r"(?im)^(\.lib\s+\S*cornerMOSlv\.lib\s+mos_[a-z]+?)(_mismatch)?\s*$")
SEED = re.compile(r"(?i)\bseed=\d+")
DRAW_SEED = 1                 # mismatch seed of the DC draws at every corner
DRAWS = 40
DETECT_LEVELS = (-0.02, 0.02)  # V about the detect threshold, for the replica bitline's slope

LOAD_CURRENT = 2e-6           # A, drawn from BL or DL in the capacitance run
FALL_START, FALL_END = 0.02, 0.17   # V below the supply, about the split at SAE
WORDLINE_END = 7.5e-9         # s, end of the block run's wordline ramp
NOISE_WINDOW = 100e-12        # s, integration window assumed for the noise bandwidth

# Reads of the transistor run: clock edge, wordline, stored value. The model follows each
# read's wordline as the run drew it, because a straight edge through its 30% and 70% points
# overshoots the slow top of the edge and put the split 18% high at typical.
READS = [(10e-9, "wl0", 0), (30e-9, "wl1", 1), (50e-9, "wl0", 0), (70e-9, "wl1", 1)]
READ_WINDOW = 8e-9

# DRIVER DRAWS
# Nodes that each branch of timing_control drives from ACCESS_B, and the loads of the read slice:
# one wordline of 16 cells, three replica cells on RWL and the row driver of the unselected row
# on WLEN_N. The loads' other terminals sit where a read holds them, a stored 0 on Q.
WORDLINE_ENABLE = ("access", "access_p1", "wlen_n")
REPLICA_WORDLINE = ("replica_access", "replica_access_p1", "replica_enable_b", "replica_select",
                    "replica_select_p1", "replica_select_p2", "replica_select_b", "rwl")
CELL_LEVELS = {"bl": "vdd", "blb": "vdd", "q": "vss", "qb": "vdd", "vdd": "vdd", "vss": "vss"}
IDLE_ROW_LEVELS = {"select": "vss", "select_p1": "vss", "vdd": "vdd", "vss": "vss"}
COLUMNS, REPLICA_CELLS, IDLE_ROWS = 16, 3, 1
ACCESS_LEVELS = tuple(share / 20 for share in range(19, 0, -1))   # of the supply, on ACCESS_B's fall
ACCESS_LEAD = 20e-12          # s of ACCESS_B held high before its fall
DRIVER_MARGIN = 50e-12        # s that the driver run goes on past the read's wordline 50% point


BenchFailed = command.RunFailed


# RUNS
def run(name, body, folder, header, netlist, extra=()):
    """Run one deck in its own folder and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(command.deck(body, header, netlist, extra))
    return command.ngspice(name, folder)


def step_body():
    """benches/model_step.sp with its search read through a link.

    ngspice lowers the case of a path in sim_args, so the compiled search is linked in.
    """
    text = (BENCHES / "model_step.sp").read_text()
    if text.count(STEP_SEARCH_PATH) != 1:
        raise BenchFailed(f"benches/model_step.sp does not name the search as {STEP_SEARCH_PATH} once")
    return text.replace(STEP_SEARCH_PATH, "./step_search.so")


def mismatch_header(text, seed=DRAW_SEED):
    """The corner's header with the kit's mismatch section of its low-voltage MOS and a fixed seed."""
    if len(MOS_LIBRARY.findall(text)) != 1 or len(SEED.findall(text)) != 1:
        raise BenchFailed("the header does not hold one cornerMOSlv.lib line and one seed")
    text = MOS_LIBRARY.sub(lambda found: found[1] + "_mismatch", text)
    return SEED.sub(f"seed={seed}", text)


def detect_inverter(netlist):
    """A subcircuit of timing_control's devices that RBL drives, which make SAE.

    The draws need those devices alone, because a DC sweep of timing_control's latches took
    gmin steps at every point (148 CPU s for 40 copies).
    """
    found = re.search(r"(?ims)^\.subckt\s+timing_control\b.*?$(.*?)^\.ends\b", netlist)
    if not found:
        raise BenchFailed("the netlist holds no timing_control")
    lines = re.sub(r"\n\+", " ", found[1]).split("\n")
    devices = [line for line in lines if re.match(r"(?i)^[xm]\S*\s+\S+\s+rbl\s", line)]
    nodes = {word.lower() for line in devices for word in line.split()[1:5]}
    kinds = {word for line in devices for word in line.split() if word in ("sg13_lv_nmos", "sg13_lv_pmos")}
    if len(devices) < 2 or not nodes <= {"sae", "rbl", "vdd", "vss"} or len(kinds) != 2:
        raise BenchFailed("timing_control's replica detect is not an inverter from RBL to SAE")
    return "\n".join([".subckt detect_inverter RBL SAE VDD VSS", *devices, ".ends"])


def subcircuit_lines(netlist, name):
    """The element lines of one subcircuit of the netlist, continuation lines joined."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?$(.*?)^\.ends\b", netlist)
    if not found:
        raise BenchFailed(f"the netlist holds no {name}")
    return [line for line in re.sub(r"\n\+", " ", found[1]).split("\n") if re.match(r"(?i)^[xmc]", line)]


def timing_branch(netlist, name, nodes, ports):
    """A subcircuit of timing_control's devices and capacitors that drive the given nodes.

    Every other node of those devices must be one of the ports, so a branch that gains an input
    in the design fails here instead of floating in the draws.
    """
    nodes, ports = {node.lower() for node in nodes}, [port.lower() for port in ports]
    kept, touched = [], set()
    for line in subcircuit_lines(netlist, "timing_control"):
        words = [word.lower() for word in line.split()]
        terminals = words[1:3] if words[0].startswith("c") else words[1:5]
        ends = terminals if words[0].startswith("c") else terminals[0:3:2]
        if set(ends) & nodes:
            kept.append(line)
            touched.update(terminals)
    if not kept or not nodes <= touched or not touched <= nodes | set(ports):
        raise BenchFailed(f"timing_control's {name} is not a branch from {', '.join(ports)}")
    return "\n".join([f".subckt {name} {' '.join(ports)}", *kept, ".ends"])


def gate_load(netlist, cell, gate, levels, count, name):
    """A subcircuit that loads a line as the gates of count cells do, without mismatch.

    The devices of the cell whose gate is on the line keep their size, with m=count and mm_ok=0
    and their other terminals at the given levels ("vdd" or "vss"), and the cell's capacitors on
    the line are multiplied by count. The kit's own device passes m to its model, and with
    mm_ok=0 no copy draws a mismatch to share.
    """
    lines = []
    for line in subcircuit_lines(netlist, cell):
        words = line.split()
        if words[0].lower().startswith("c"):
            if gate in (words[1].lower(), words[2].lower()):
                other = words[2] if words[1].lower() == gate else words[1]
                if other.lower() not in levels:
                    raise BenchFailed(f"{cell}: no level for {other}")
                lines.append(f"{words[0]} {gate} {levels[other.lower()]} {words[3]} m={count}")
            continue
        if words[2].lower() != gate:
            continue
        terminals = []
        for node in (words[1], words[3], words[4]):
            if node.lower() not in levels:
                raise BenchFailed(f"{cell}: no level for {node}")
            terminals.append(levels[node.lower()])
        size = [word for word in words[6:] if not re.match(r"(?i)^(m|mm_ok)=", word)]
        lines.append(" ".join([words[0], terminals[0], gate, *terminals[1:], words[5], *size,
                               f"m={count}", "mm_ok=0"]))
    if not any(line.lower().startswith(("x", "m")) for line in lines):
        raise BenchFailed(f"{cell} has no device gated by {gate}")
    return "\n".join([f".subckt {name} {gate} vdd vss", *lines, ".ends"])


def driver_subcircuits(netlist):
    """The two driver branches of timing_control and the loads that the read puts on them."""
    return [
        timing_branch(netlist, "wordline_enable", WORDLINE_ENABLE, ["access_b", "cal_held", "wlen_n", "vdd", "vss"]),
        timing_branch(netlist, "replica_wordline", REPLICA_WORDLINE, ["access_b", "write_only", "rwl", "vdd", "vss"]),
        gate_load(netlist, "bitcell", "wl", CELL_LEVELS, COLUMNS, "wordline_load"),
        gate_load(netlist, "replica_cell", "wl", CELL_LEVELS, REPLICA_CELLS, "replica_wordline_load"),
        gate_load(netlist, "row_driver", "wlen_n", IDLE_ROW_LEVELS, IDLE_ROWS, "idle_row_load"),
    ]


def access_source(time, level, start, vdd):
    """A PWL source that repeats the read's fall of ACCESS_B after start, and its time zero.

    The source passes through the edge's crossings of every 5% of the supply, with its level
    before them from time zero, so that the read's dense time points do not become breakpoints.
    """
    edge = []
    for share in ACCESS_LEVELS:
        crossed = [t for t in crossings(time, level, share * vdd, rising=False) if t > start]
        if not crossed:
            raise BenchFailed(f"transistor read: ACCESS_B did not fall through {share:.2f} of the supply")
        edge.append(crossed[0])
    if np.any(np.diff(edge) <= 0):
        raise BenchFailed("transistor read: ACCESS_B fell through its levels out of order")
    zero = edge[0] - ACCESS_LEAD
    points = [(0.0, level_at(time, level, zero))] + [(t - zero, share * vdd) for t, share in zip(edge, ACCESS_LEVELS)]
    return "vaccess access_b 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")", zero


def driver_delays(waves, vdd, prefix, count=DRAWS):
    """Time at which each copy's line first rises through half the supply."""
    found = []
    for number in range(count):
        crossed = crossings(waves["time"], need(waves, f"{prefix}{number}"), vdd / 2, rising=True)
        if not crossed:
            raise BenchFailed(f"drivers: {prefix}{number} did not rise through half the supply")
        found.append(crossed[0])
    return np.array(found)


def swept_currents(waves, name, count=DRAWS):
    """Current of each draw against the swept wordline, one row a draw."""
    return np.array([-need(waves, f"i(v{name}{number})") for number in range(count)])


# BLOCK FIGURES
def fall_capacitance(time, voltage, vdd):
    """Capacitance from the time that LOAD_CURRENT takes to pull a line through the fall window."""
    start = crossings(time, voltage, vdd - FALL_START, rising=False)
    end = crossings(time, voltage, vdd - FALL_END, rising=False)
    if not start or not end or end[0] <= start[0]:
        raise BenchFailed("capacitance run: the line did not fall through its window")
    return LOAD_CURRENT * (end[0] - start[0]) / (FALL_END - FALL_START)


def blocks(waves, vdd, pass_current):
    time = waves["time"]
    ramp = (time > 0.5e-9) & (time <= WORDLINE_END)
    wordline = need(waves, "wl")[ramp]
    current = need(waves, "cell_current")[ramp]
    keep = [0] + [k for k in range(1, len(wordline)) if wordline[k] > wordline[k - 1]]
    table = model.current_table(wordline[keep], current[keep])
    if pass_current <= 0:
        raise BenchFailed(f"pass gate run: no current through the selected pass gate ({pass_current})")
    return {
        "table": table,
        "c_bitline": fall_capacitance(time, need(waves, "bl0_a"), vdd),
        "c_dataline": fall_capacitance(time, need(waves, "dl_b"), vdd),
        "r_mux": 0.01 / pass_current,
    }


# TRANSISTOR READS
def reads(waves, vdd):
    time, half = waves["time"], vdd / 2
    found = []
    for edge, line, data in READS:
        inside = (lambda times: [t for t in times if edge < t < edge + READ_WINDOW])
        rise = {share: inside(crossings(time, need(waves, line), share * vdd, rising=True)) for share in (0.3, 0.5, 0.7)}
        sense = inside(crossings(time, need(waves, "sae"), half, rising=True))
        if not all(rise.values()) or not sense:
            raise BenchFailed(f"read at {edge * 1e9:.0f} ns: {line} or SAE did not rise")
        at = sense[0]
        window = (time >= edge) & (time <= at + 0.1e-9)
        before = (time >= edge) & (time <= at)
        high_bitline, high_dataline = ("blb0", "dlb") if data == 0 else ("bl0", "dl")
        found.append({
            "data": data,
            "t_half": rise[0.5][0],
            "slope": 0.4 * vdd / (rise[0.7][0] - rise[0.3][0]),
            "wordline_time": time[window],
            "wordline": need(waves, line)[window],
            "t_sense": at,
            "bitline": level_at(time, need(waves, "blb0"), at) - level_at(time, need(waves, "bl0"), at),
            "dataline": level_at(time, need(waves, "dlb"), at) - level_at(time, need(waves, "dl"), at),
            "high_bitline_fall": high_fall(time, need(waves, high_bitline), before, at),
            "high_dataline_fall": high_fall(time, need(waves, high_dataline), before, at),
            "wordline_at_sense": level_at(time, need(waves, line), at),
            "replica_time": time[before],
            "replica": need(waves, "rbl")[before],
            "replica_wordline": need(waves, "rwl")[before],
        })
    return found


def high_fall(time, line, before, at):
    """Fall of the line on the cell's high side from its highest level after the clock edge to SAE."""
    if not np.any(before):
        raise BenchFailed("transistor read: no time point between the clock edge and SAE")
    return float(np.max(line[before])) - level_at(time, line, at)


def replica_slope(time, line, threshold):
    """Highest level of the replica bitline, its falling slope through the detect threshold and the
    time at which it crosses the threshold."""
    low, high = (threshold + offset for offset in DETECT_LEVELS)
    upper = crossings(time, line, high, rising=False)
    lower = crossings(time, line, low, rising=False)
    if not upper or not lower or lower[0] <= upper[0]:
        raise BenchFailed("transistor read: the replica bitline did not fall through the detect threshold")
    return float(np.max(line)), (high - low) / (lower[0] - upper[0]), crossings(time, line, threshold, rising=False)[0]


# MISMATCH DRAWS
def thresholds(waves, vdd, count=DRAWS):
    """RBL level at which each detect inverter's output falls through half the supply."""
    found = []
    for number in range(count):
        crossed = crossings(waves["v-sweep"], need(waves, f"sae{number}"), vdd / 2, rising=False)
        if len(crossed) != 1:
            raise BenchFailed(f"draws: detect inverter {number} crossed half the supply {len(crossed)} times")
        found.append(crossed[0])
    return np.array(found)


# FIGURES
def figures(block, read_list, noise, step, draws, vdd):
    errors, data_errors = [], []
    for read in read_list:
        line = (block["table"], read["wordline_time"], read["wordline"], block["c_bitline"], block["c_dataline"],
                block["r_mux"], read["t_sense"], read["data"])
        split, low_data = model.bitline_split(*line)
        read["model"], read["model_low_dataline"] = split, abs(low_data)
        read["model_dataline"] = model.with_high_side(low_data, read["high_dataline_fall"])
        read["rate"] = model.dataline_rate(*line)
        errors.append(model.split_error_pct(split, read["bitline"]))
        data_errors.append(model.split_error_pct(read["model_dataline"], read["dataline"]))

    # Spread of the split
    _, cell_spread = model.spread(draws["cell"])
    _, replica_spread = model.spread(draws["replica"])
    threshold, threshold_spread = model.spread(draws["threshold"])
    threshold_sigma = threshold * threshold_spread
    wordline_sigma = model.delay_sigma(draws["wordline"])
    replica_wordline_sigma = model.delay_sigma(draws["replica_wordline"])
    for read in read_list:
        top, slope, detect = replica_slope(read["replica_time"], read["replica"], threshold)
        read["replica_charge_spread"] = model.charge_spread(draws["replica_levels"], draws["replica_sweep"],
                                                            read["replica_time"], read["replica_wordline"], detect)
        read["time_sigma"] = model.sense_time_sigma(threshold_sigma, read["replica_charge_spread"], top - threshold,
                                                    slope)
        read["window_sigma"] = model.window_sigma(read["time_sigma"], wordline_sigma, replica_wordline_sigma)
        read["charge_spread"] = model.charge_spread(draws["levels"], draws["cell_sweep"], read["wordline_time"],
                                                    read["wordline"], read["t_sense"])
        read["high_share"] = model.high_side_share(read["high_dataline_fall"], read["model_low_dataline"])
        read["split_sigma"] = model.split_sigma(read["model_low_dataline"], read["charge_spread"], read["rate"],
                                                read["window_sigma"], read["high_share"])
    worst = min(read_list, key=lambda read: abs(read["model_dataline"]))

    step = step * 1e-3
    dnl = model.TRIM_DNL_BOUND
    overdrive = 2 * noise["ids"] / noise["gm"]
    offset = model.offset_sigma(overdrive)
    drift = model.drift_sigma(offset, model.allowed_step_change())
    found = {
        "split_error_pct": max(errors),
        "dl_split_error_pct": max(data_errors),
        "read_fail_probability": model.read_fail_probability(worst["model_dataline"], step, dnl, noise["inoise_total"],
                                                             offset, worst["split_sigma"], drift),
        "cell_current_ua": float(model.read_current(block["table"], vdd)) * 1e6,
        "c_bl_ff": block["c_bitline"] * 1e15,
        "c_dl_ff": block["c_dataline"] * 1e15,
        "r_mux_kohm": block["r_mux"] * 1e-3,
        "sae_delay_ns": max(read["t_sense"] - read["t_half"] for read in read_list) * 1e9,
        "wordline_slope_v_per_ns": min(read["slope"] for read in read_list) * 1e-9,
        "model_split_mv": min(abs(read["model"]) for read in read_list) * 1e3,
        "transistor_split_mv": min(abs(read["bitline"]) for read in read_list) * 1e3,
        "model_dl_split_mv": abs(worst["model_dataline"]) * 1e3,
        "transistor_dl_split_mv": min(abs(read["dataline"]) for read in read_list) * 1e3,
        "high_bl_fall_mv": max(read["high_bitline_fall"] for read in read_list) * 1e3,
        "high_dl_fall_mv": max(read["high_dataline_fall"] for read in read_list) * 1e3,
        "dl_split_sigma_mv": worst["split_sigma"] * 1e3,
        "dl_split_rate_mv_per_ps": worst["rate"] * 1e-9,
        "sae_time_sigma_ps": worst["time_sigma"] * 1e12,
        "wordline_delay_sigma_ps": wordline_sigma * 1e12,
        "replica_wordline_delay_sigma_ps": replica_wordline_sigma * 1e12,
        "window_sigma_ps": worst["window_sigma"] * 1e12,
        "high_side_share": worst["high_share"],
        "cell_current_spread_pct": cell_spread * 100,
        "cell_charge_spread_pct": worst["charge_spread"] * 100,
        "replica_current_spread_pct": replica_spread * 100,
        "replica_charge_spread_pct": worst["replica_charge_spread"] * 100,
        "detect_threshold_mv": threshold * 1e3,
        "detect_threshold_sigma_mv": threshold_sigma * 1e3,
        "offset_before_model_mv": offset * 1e3,
        "drift_sigma_mv": drift * 1e3,
        "residual_half_width_mv": model.residual_half_width(step, dnl) * 1e3,
        "trim_step_mv": step * 1e3,
        "trim_dnl_bound": dnl,
        "noise_sigma_mv": noise["inoise_total"] * 1e3,
        "overdrive_mv": overdrive * 1e3,
    }
    for number, read in enumerate(read_list):
        found[f"read{number}_model_mv"] = read["model"] * 1e3
        found[f"read{number}_transistor_mv"] = read["bitline"] * 1e3
        found[f"read{number}_model_dl_mv"] = read["model_dataline"] * 1e3
        found[f"read{number}_transistor_dl_mv"] = read["dataline"] * 1e3
        found[f"read{number}_dl_sigma_mv"] = read["split_sigma"] * 1e3
    return found


def transistor_read(folder, header, netlist):
    """The waveforms of benches/model_read.sp, run in folder/read."""
    (folder / "read" / "read.dat").unlink(missing_ok=True)
    run("read", (BENCHES / "model_read.sp").read_text(), folder / "read", header, netlist)
    return macro.read_waves(folder / "read" / "read.dat")


def main():
    try:
        folder, header, netlist, vdd = command.signoff_inputs()
        # Block runs
        (folder / "blocks" / "blocks.dat").unlink(missing_ok=True)
        text = run("blocks", (BENCHES / "model_blocks.sp").read_text(), folder / "blocks", header, netlist,
                   [f".param iload={LOAD_CURRENT}"])
        block = blocks(macro.read_waves(folder / "blocks" / "blocks.dat"), vdd, command.printed(text, "pass_current", "blocks"))

        text = run("noise", (BENCHES / "model_noise.sp").read_text(), folder / "noise", header, netlist,
                   [f".param noise_top={1 / (2 * NOISE_WINDOW)}"])
        noise = {name: command.printed(text, key, "noise") for name, key in
                 (("inoise_total", "inoise_total"), ("gm", "@n.xprobe.nsg13_lv_nmos[gm]"),
                  ("ids", "@n.xprobe.nsg13_lv_nmos[ids]"))}

        if not STEP_SEARCH.is_file():
            raise BenchFailed(f"no compiled search {STEP_SEARCH}; run make rtl")
        (folder / "step").mkdir(parents=True, exist_ok=True)
        command.link(folder / "step", "step_search.so", STEP_SEARCH)
        step = command.printed(run("step", step_body(), folder / "step", header, netlist), "trim_step_mv", "step")

        # Transistor read
        waves = transistor_read(folder, header, netlist)
        read_list = reads(waves, vdd)

        # Mismatch draws of the cells and the detect inverter
        draws_folder = folder / "draws"
        draws_folder.mkdir(parents=True, exist_ok=True)
        for name in ("detect.dat", "cells.dat"):
            (draws_folder / name).unlink(missing_ok=True)
        (draws_folder / "header.spice").write_text(mismatch_header(Path(header).read_text()))
        run("draws", (BENCHES / "model_draws.sp").read_text(), draws_folder, draws_folder / "header.spice",
            netlist, [detect_inverter(Path(netlist).read_text())])
        sweep = macro.read_waves(draws_folder / "cells.dat", scale="v-sweep")
        levels, cell_sweep, replica_sweep = sweep["v-sweep"], swept_currents(sweep, "cell"), swept_currents(sweep, "replica")
        wordline = min(read["wordline_at_sense"] for read in read_list)
        draws = {"cell": [np.interp(wordline, levels, row) for row in cell_sweep],
                 "replica": [np.interp(vdd, levels, row) for row in replica_sweep],
                 "threshold": thresholds(macro.read_waves(draws_folder / "detect.dat", scale="v-sweep"), vdd),
                 "levels": levels, "cell_sweep": cell_sweep, "replica_levels": levels, "replica_sweep": replica_sweep}

        # Mismatch draws of the two drivers, on the first read's access edge
        drivers_folder = folder / "drivers"
        drivers_folder.mkdir(parents=True, exist_ok=True)
        (drivers_folder / "drivers.dat").unlink(missing_ok=True)
        (drivers_folder / "header.spice").write_text(mismatch_header(Path(header).read_text()))
        access, zero = access_source(waves["time"], need(waves, "access_b"), READS[0][0], vdd)
        stop = read_list[0]["t_half"] - zero + DRIVER_MARGIN
        run("drivers", (BENCHES / "model_drivers.sp").read_text(), drivers_folder, drivers_folder / "header.spice",
            netlist, [access, f".tran 10p {stop:.6g}", *driver_subcircuits(Path(netlist).read_text())])
        delays = macro.read_waves(drivers_folder / "drivers.dat")
        draws["wordline"] = driver_delays(delays, vdd, "wl")
        draws["replica_wordline"] = driver_delays(delays, vdd, "rwl")

        found = figures(block, read_list, noise, step, draws, vdd)
    except (BenchFailed, BadData, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    print(f"model bench: {model.NOISE_CAVEAT}", file=sys.stderr)
    command.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
