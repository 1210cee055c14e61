"""The model bench: block runs and one transistor read at the corner, then the model's figures."""

import re
import sys
from pathlib import Path

from . import command, macro, model
from .macro import BadData, crossings, level_at, need

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
TRIM_SEARCH = ROOT / "build" / "rtl" / "trim_search.so"
TRIM_SEARCH_PATH = "$ROOT/build/rtl/trim_search.so"
COLUMN_ZERO = re.compile(r"(?i)^(xcell_\d+_0|xprecharge0)\s+bl0\s+blb0\s")

LOAD_CURRENT = 2e-6           # A, drawn from BL or DL in the capacitance run
FALL_START, FALL_END = 0.02, 0.17   # V below the supply, about the split at SAE
WORDLINE_END = 7.5e-9         # s, end of the block run's wordline ramp
NOISE_WINDOW = 100e-12        # s, integration window assumed for the noise bandwidth

# Reads of the transistor run: clock edge, wordline, stored value. The model follows each
# read's wordline as the run drew it, because a straight edge through its 30% and 70% points
# overshoots the slow top of the edge and put the split 18% high at typical.
READS = [(10e-9, "wl0", 0), (30e-9, "wl1", 1), (50e-9, "wl0", 0), (70e-9, "wl1", 1)]
READ_WINDOW = 8e-9


BenchFailed = command.RunFailed


# RUNS
def run(name, body, folder, header, netlist, extra=()):
    """Run one deck in its own folder and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(command.deck(body, header, netlist, extra))
    return command.ngspice(name, folder)


def trim_body():
    """benches/trim.sp with its search read through a link, and column 0 without cells or precharge.

    ngspice lowers the case of a path in sim_args, so the compiled search is linked in. The model
    needs the amplifier's own step, so the input source alone drives BL0 and BLB0. A fault in the
    column's cells or precharge then leaves the step as it is and cannot pin the search.
    """
    text = (BENCHES / "trim.sp").read_text()
    if text.count(TRIM_SEARCH_PATH) != 1:
        raise BenchFailed(f"benches/trim.sp does not name the search as {TRIM_SEARCH_PATH} once")
    lines = text.replace(TRIM_SEARCH_PATH, "./trim_search.so").split("\n")
    kept = [line for line in lines if not COLUMN_ZERO.match(line)]
    if len(lines) - len(kept) != 17:
        raise BenchFailed("benches/trim.sp does not hold column 0 as 16 cells and one precharge")
    return "\n".join(kept)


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
        found.append({
            "data": data,
            "t_half": rise[0.5][0],
            "slope": 0.4 * vdd / (rise[0.7][0] - rise[0.3][0]),
            "wordline_time": time[window],
            "wordline": need(waves, line)[window],
            "t_sense": at,
            "bitline": level_at(time, need(waves, "blb0"), at) - level_at(time, need(waves, "bl0"), at),
            "dataline": level_at(time, need(waves, "dlb"), at) - level_at(time, need(waves, "dl"), at),
        })
    return found


# FIGURES
def figures(block, read_list, noise, trim, vdd):
    errors, model_splits, model_data_splits = [], [], []
    for read in read_list:
        split, data_split = model.bitline_split(block["table"], read["wordline_time"], read["wordline"], block["c_bitline"],
                                                block["c_dataline"], block["r_mux"], read["t_sense"], read["data"])
        read["model"], read["model_dataline"] = split, data_split
        errors.append(model.split_error_pct(split, read["bitline"]))
        model_splits.append(abs(split))
        model_data_splits.append(abs(data_split))

    step, dnl = trim["trim_step_mv"] * 1e-3, trim["trim_dnl"]
    overdrive = 2 * noise["ids"] / noise["gm"]
    offset = model.offset_sigma(overdrive)
    found = {
        "split_error_pct": max(errors),
        "read_fail_probability": model.read_fail_probability(min(model_data_splits), step, dnl,
                                                             noise["inoise_total"], offset),
        "cell_current_ua": float(model.read_current(block["table"], vdd)) * 1e6,
        "c_bl_ff": block["c_bitline"] * 1e15,
        "c_dl_ff": block["c_dataline"] * 1e15,
        "r_mux_kohm": block["r_mux"] * 1e-3,
        "sae_delay_ns": max(read["t_sense"] - read["t_half"] for read in read_list) * 1e9,
        "wordline_slope_v_per_ns": min(read["slope"] for read in read_list) * 1e-9,
        "model_split_mv": min(model_splits) * 1e3,
        "transistor_split_mv": min(abs(read["bitline"]) for read in read_list) * 1e3,
        "model_dl_split_mv": min(model_data_splits) * 1e3,
        "transistor_dl_split_mv": min(abs(read["dataline"]) for read in read_list) * 1e3,
        "offset_before_model_mv": offset * 1e3,
        "residual_half_width_mv": model.residual_half_width(step, dnl) * 1e3,
        "trim_step_mv": trim["trim_step_mv"],
        "trim_dnl": dnl,
        "noise_sigma_mv": noise["inoise_total"] * 1e3,
        "overdrive_mv": overdrive * 1e3,
    }
    for number, read in enumerate(read_list):
        found[f"read{number}_model_mv"] = read["model"] * 1e3
        found[f"read{number}_transistor_mv"] = read["bitline"] * 1e3
    return found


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
                  ("ids", "@n.xprobe.nsg13_lv_nmos[ids]"), ("vth", "@n.xprobe.nsg13_lv_nmos[vth]"))}

        if not TRIM_SEARCH.is_file():
            raise BenchFailed(f"no compiled search {TRIM_SEARCH}; run make rtl")
        (folder / "trim").mkdir(parents=True, exist_ok=True)
        command.link(folder / "trim", "trim_search.so", TRIM_SEARCH)
        text = run("trim", trim_body(), folder / "trim", header, netlist)
        trim = {name: command.printed(text, name, "trim") for name in ("trim_step_mv", "trim_dnl")}

        # Transistor read
        (folder / "read" / "read.dat").unlink(missing_ok=True)
        run("read", (BENCHES / "model_read.sp").read_text(), folder / "read", header, netlist)
        read_list = reads(macro.read_waves(folder / "read" / "read.dat"), vdd)

        found = figures(block, read_list, noise, trim, vdd)
    except (BenchFailed, BadData, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    print(f"model bench: {model.NOISE_CAVEAT}", file=sys.stderr)
    command.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
