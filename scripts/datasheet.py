#!/usr/bin/env python3
"""Datasheet plots and table of the Secalis macro, from a finished signoff run."""

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from secalis import macro, model, pattern  # noqa: E402
from secalis.macro import BadData, crossings, level_at, need, read_waves  # noqa: E402
from secalis.snm import read_snm  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot", "sf_cold", "fs_hot"]
SPLIT_CORNERS = ["typical", "slow_cold"]
SNM_FOLDERS = ["typical_vdd_1.08_sample_1", "typical_sample_1", "typical"]
DRIFT_ROWS = ["drift_up", "drift_down", "steady_low", "steady_high"]
# Supply rows with a move, and the row of the same samples calibrated and read at their calibration supply
DRIFT_REFERENCES = {"drift_up": "steady_low", "drift_down": "steady_high"}
# Temperature rows: (row, signed figure in the command's log)
TEMPERATURE_ROWS = [("temperature_up", "residual_mv"), ("temperature_down", "residual_mv"),
                    ("steady_cold", "residual_cal_mv"), ("steady_hot", "residual_cal_mv")]
FIGURE_SIZE = (6.0, 4.0)     # inches at 100 dpi
DPI = 100
TABLE_FILE = "datasheet_table.md"
TIME_AFTER_SAE_NS = 0.5
DRIFT_CONFIG = "benches/drift.toml"


class Missing(Exception):
    pass


# INPUTS

def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise Missing(f"no {path}")
    return path


def read_config(path):
    """Rows of a signoff configuration and of the files it includes, by name."""
    path = need_file(path)
    with path.open("rb") as file:
        config = tomllib.load(file)
    rows = {}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows.update(read_config(name if Path(name).is_absolute() else ROOT / name))
    for row in config.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_values(run):
    """{row: [(where, value, unit, netlist)]} in the order of spec/values.csv."""
    values = {}
    with need_file(Path(run) / "spec" / "values.csv").open(newline="") as file:
        for entry in csv.DictReader(file):
            values.setdefault(entry["row"], []).append(
                (entry["where"], float(entry["value"]), entry["unit"], entry["netlist"]))
    return values


def read_status(run):
    """{about: (limit, status)} from spec/table.md."""
    found = {}
    lines = need_file(Path(run) / "spec" / "table.md").read_text().splitlines()
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for line in lines[2:]:
        if not line.startswith("|"):
            continue
        cells = dict(zip(header, (cell.strip() for cell in line.strip().strip("|").split("|"))))
        found[cells["Row"]] = (cells["Limit"], cells["Status"])
    return found


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def printed(log, name):
    """Values printed as 'name = number' in a run's log."""
    text = need_file(log).read_text()
    return [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", text, flags=re.MULTILINE)]


def one_printed(log, name):
    found = printed(log, name)
    if len(found) != 1:
        raise Missing(f"{log} prints {name} {len(found)} times, not once")
    return found[0]


# TABLE

def margin(value, row):
    """Distance of a figure inside its limits, negative outside them."""
    room = math.inf
    if "min" in row:
        room = min(room, value - row["min"])
    if "max" in row:
        room = min(room, row["max"] - value)
    return room


def worst(entries, row):
    """The entry with the least margin, the first of equals."""
    return min(entries, key=lambda entry: margin(entry[1], row)) if entries else None


def bench_netlist(run, bench):
    """What a bench simulated, from the cells file of its first run folder."""
    if bench == "model":
        return "model"
    folders = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not folders:
        return None
    drawn = re.findall(r"^\* (\w+), extracted", folders[0].read_text(), flags=re.MULTILINE)
    return f"extracted {', '.join(drawn)}" if drawn else "schematic"


def number(value):
    return f"{value:.4g}"


def table_rows(run, rows):
    values, status = read_values(run), read_status(run)
    lines = []
    for name, row in rows.items():
        about = row.get("about", name)
        if about not in status:
            raise Missing(f"{run}/spec/table.md has no row '{about}' ({name})")
        limit, verdict = status[about]
        verdict = re.sub(r" on the (schematic|layout)$", "", verdict)
        entries = values.get(name, [])
        unit = row.get("unit", entries[0][2] if entries else "")
        typical = worst([entry for entry in entries if corner_of(entry[0]) == "typical"], row)
        worst_entry = worst(entries, row)
        bench = row["figure"].split(".")[0]
        netlist = ""
        if entries:
            # signoff calls a run with no schematic left "configured": a bench of drawn cells alone,
            # or one that simulates RTL
            netlist = bench_netlist(run, bench) or entries[0][3]
            if entries[0][3] == "configured" and netlist in ("schematic", "configured"):
                netlist = "RTL"
        lines.append("| " + " | ".join([
            name, about, limit,
            number(typical[1]) if typical else "",
            f"{number(worst_entry[1])} ({worst_entry[0]})" if worst_entry else "",
            unit, netlist, bench if entries else "", verdict]) + " |")
    return lines


def trim_at(folder, condition):
    """(offset at code 15, step) of the nominal amplifier in V, from the drift run's trim bench."""
    log = Path(folder) / "spec" / "trim" / f"typical_{condition}" / "run.log"
    return one_printed(log, "offset15"), one_printed(log, "trim_step_mv") / 1000


def drift_line(name, calibrated, read, entries, signed, predicted=None):
    """A table line: worst and spread of the transistors' residual, and the model's where it has one."""
    largest = max(entries, key=lambda entry: entry[1])
    over = sum(entry[1] > 5 for entry in entries)
    if predicted is None:
        model_cells = "| | |"
    else:
        gap = max(abs(guess - value) for guess, value in zip(predicted, signed))
        model_cells = f"| {number(max(abs(guess) for guess in predicted))} | {number(gap)} |"
    return (f"| {name} | {calibrated} | {read} | {len(entries)} | {number(largest[1])} ({largest[0]}) | "
            f"{number(statistics.mean(signed))} | {number(statistics.stdev(signed))} | {over} {model_cells}")


# Bench of the drift run: (swept quantity, log of a run)
DRIFT_BENCHES = {"drift": ("vdd", "run.log"), "temperature": ("temp", "command.log")}


def row_logs(folder, values, name, bench):
    """A drift row's entries, calibration and read points, and {sample: log} in the entries' order."""
    quantity, log_name = DRIFT_BENCHES[bench]
    entries = values.get(name)
    if not entries:
        raise Missing(f"{folder}/spec/values.csv has no row {name}")
    match = re.match(rf"(\w+) {quantity}=(-?[\d.]+) {quantity}_read=(-?[\d.]+)", entries[0][0])
    if not match:
        raise Missing(f"{folder}: row {name} is not at a {quantity} and {quantity}_read, but at '{entries[0][0]}'")
    corner, calibrated, read = match.groups()
    logs = {}
    for entry in entries:
        sample = re.search(r"sample (\d+)", entry[0]).group(1)
        logs[sample] = (Path(folder) / "spec" / bench /
                        f"{corner}_{quantity}_{calibrated}_{quantity}_read_{read}_sample_{sample}" / log_name)
    return entries, calibrated, read, logs


def predicted_mv(residual_cal_mv, code, trim_cal, trim_read):
    return 1000 * model.drift_residual(residual_cal_mv / 1000, code, trim_cal, trim_read)


def drift_rows(folder):
    """One line per supply row: the worst and the spread of the residual over its samples, and for a
    move the model's prediction from the same sample's residual at the calibration supply."""
    values = read_values(folder)
    lines = []
    for name in DRIFT_ROWS:
        entries, calibrated, read, logs = row_logs(folder, values, name, "drift")
        signed = [one_printed(log, "residual_mv") for log in logs.values()]
        predicted = None
        if name in DRIFT_REFERENCES:
            _, _, _, reference = row_logs(folder, values, DRIFT_REFERENCES[name], "drift")
            trims = trim_at(folder, f"vdd_{calibrated}"), trim_at(folder, f"vdd_{read}")
            predicted = [predicted_mv(one_printed(reference[sample], "residual_mv"), one_printed(log, "trim_code"), *trims)
                         for sample, log in logs.items()]
        lines.append(drift_line(name, calibrated, read, entries, signed, predicted))
    return lines


def temperature_rows(folder):
    """As drift_rows for the temperature rows, whose runs print the residual at both points."""
    values = read_values(folder)
    lines = []
    for name, signed_figure in TEMPERATURE_ROWS:
        entries, calibrated, read, logs = row_logs(folder, values, name, "temperature")
        signed = [one_printed(log, signed_figure) for log in logs.values()]
        if signed_figure == "residual_cal_mv":
            lines.append(drift_line(name, calibrated, calibrated, entries, signed))
            continue
        trims = trim_at(folder, f"temp_{calibrated}"), trim_at(folder, f"temp_{read}")
        predicted = [predicted_mv(one_printed(log, "residual_cal_mv"), one_printed(log, "trim_code"), *trims)
                     for log in logs.values()]
        lines.append(drift_line(name, calibrated, read, entries, signed, predicted))
    return lines


ENERGY_CORNERS = ["typical", "slow_cold", "fast_hot", "sf_cold", "fs_hot"]


def energy_rows(run):
    """Energy a cycle of each supply branch over the pattern window, from the macro bench's log at
    each corner, in pJ."""
    lines = []
    for corner in ENERGY_CORNERS:
        log = Path(run) / "spec" / "macro" / corner / "command.log"
        cells = [one_printed(log, f"energy_{group}_pj") for group in macro.SUPPLY_GROUPS]
        lines.append("| " + " | ".join([corner, *(f"{value:.3f}" for value in cells),
                                         f"{one_printed(log, 'energy_pj'):.3f}"]) + " |")
    return lines


def write_table(run, rows, out, drift=None):
    text = [f"Generated by scripts/datasheet.py from the run folder {run}; do not edit.", "",
            "| Row | Figure | Limit | Typical | Worst (where) | Unit | Netlist | Bench | Status |",
            "|---|---|---|---|---|---|---|---|---|"]
    text += table_rows(run, rows)
    text += ["", "Energy a cycle over the read and write pattern at 50 MHz, in pJ, by supply branch (macro bench):", "",
             "| Corner | " + " | ".join(macro.SUPPLY_GROUPS) + " | Whole macro and pin loads |",
             "|---|" + "---|" * (len(macro.SUPPLY_GROUPS) + 1)]
    text += energy_rows(run)
    if drift is not None:
        text += ["", f"Supply drift, from the run folder {drift} ({DRIFT_CONFIG}), residual offset in mV:", "",
                 "| Row | Calibrated at (V) | Read at (V) | Samples | Worst abs (where) | Mean | Sigma | Over 5 mV | Model, worst abs | Model against transistors, largest gap |",
                 "|---|---|---|---|---|---|---|---|---|---|"]
        text += drift_rows(drift)
        text += ["", "Temperature drift, from the same run folder, residual offset in mV:", "",
                 "| Row | Calibrated at (C) | Read at (C) | Samples | Worst abs (where) | Mean | Sigma | Over 5 mV | Model, worst abs | Model against transistors, largest gap |",
                 "|---|---|---|---|---|---|---|---|---|---|"]
        text += temperature_rows(drift)
    Path(out).write_text("\n".join(text) + "\n")


# PLOTS

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    if Path(path).stat().st_size > 100_000:
        raise Missing(f"{path} is over 100 kB")


def macro_waves(run, corner):
    """Waveforms of a macro run at a corner: the first part's, or the single file of a run before the split."""
    folder = Path(run) / "spec" / "macro" / corner
    first_part = folder / next(iter(pattern.PARTS)) / "macro.dat"
    if first_part.is_file():
        return read_waves(first_part)
    if (folder / "macro.dat").is_file():
        return read_waves(folder / "macro.dat")
    raise Missing(f"no macro waveforms in {folder} (neither {first_part.relative_to(folder)} nor macro.dat)")


def first_read(waves, vdd):
    """Clock edge and SAE edge of the first read after calibration, and the bitline pair it selects.

    Every pair on the open row splits, so the selected pair is told by the data lines, which
    follow it through the open pass gates.
    """
    time, half = waves["time"], vdd / 2
    done = crossings(time, need(waves, "cal_done"), half, rising=True)
    if not done:
        raise BadData("CAL_DONE never rises")
    sae = [edge for edge in crossings(time, need(waves, "sae"), half, rising=True) if edge > done[0]]
    if not sae:
        raise BadData("no SAE edge after calibration")
    clock = max(edge for edge in crossings(time, need(waves, "clk"), half, rising=True) if edge < sae[0])
    data_line, data_line_b = level_at(time, need(waves, "dl0"), sae[0]), level_at(time, need(waves, "dlb0"), sae[0])
    distance = {pair: abs(level_at(time, need(waves, f"bl{pair}"), sae[0]) - data_line)
                + abs(level_at(time, need(waves, f"blb{pair}"), sae[0]) - data_line_b)
                for pair in range(pattern.COLUMNS_PER_BIT)}
    return clock, sae[0], min(distance, key=distance.get)


def split_curves(waves, vdd):
    """Time from the clock edge (ns) and the bitline and data-line splits (mV) through the first read."""
    clock, sae, pair = first_read(waves, vdd)
    time = waves["time"]
    inside = (time >= clock) & (time <= sae + TIME_AFTER_SAE_NS * 1e-9)
    bitline = need(waves, f"bl{pair}") - need(waves, f"blb{pair}")
    data_line = need(waves, "dl0") - need(waves, "dlb0")
    sign = 1 if level_at(time, bitline, sae) >= 0 else -1
    return {"time_ns": (time[inside] - clock) * 1e9, "bitline_mv": sign * bitline[inside] * 1e3,
            "data_line_mv": sign * data_line[inside] * 1e3, "sae_ns": (sae - clock) * 1e9, "pair": pair}


def plot_split(curves, path, model=None):
    """Splits against time at each corner of curves ({corner: split_curves}).

    model, when given, is {corner: (time_ns, split_mv)} from the Python model and is drawn dotted
    over the transistor curves.
    """
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    styles = {"typical": "-", "slow_cold": "--"}
    for corner, curve in curves.items():
        style = styles.get(corner, ":")
        axes.plot(curve["time_ns"], curve["bitline_mv"], style, color="tab:blue",
                  label=f"bitline pair {curve['pair']}, {corner}")
        axes.plot(curve["time_ns"], curve["data_line_mv"], style, color="tab:red", label=f"data lines, {corner}")
        axes.axvline(curve["sae_ns"], linestyle=style, color="grey", linewidth=0.8)
    for corner, (time_ns, split_mv) in (model or {}).items():
        axes.plot(time_ns, split_mv, ":", color="black", label=f"model, {corner}")
    axes.set_xlabel("time from the CLK edge (ns); grey lines at SAE")
    axes.set_ylabel("split (mV)")
    axes.set_title("Read split, first read after calibration")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


def offset_samples(run):
    """{corner: (before_mv, residual_mv)} over the samples of the offset bench at each corner's own supply."""
    found = {}
    for corner in CORNERS:
        folders = sorted((Path(run) / "spec" / "offset").glob(f"{corner}_sample_*"))
        if not folders:
            raise Missing(f"no offset samples at {corner} in {run}/spec/offset")
        before = [one_printed(folder / "run.log", "offset_before_mv") for folder in folders]
        after = [one_printed(folder / "run.log", "residual_mv") for folder in folders]
        found[corner] = (before, after)
    counts = {len(before) for before, _ in found.values()}
    if len(counts) != 1:
        raise Missing(f"the corners have different sample counts: {sorted(counts)}")
    return found


def plot_offsets(samples, path):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharex=True)
    for index, corner in enumerate(CORNERS):
        before, after = samples[corner]
        spread = [index + 0.25 * ((number % 9) - 4) / 4 for number in range(len(before))]
        left.plot(spread, before, ".", markersize=3, color="tab:grey")
        right.plot(spread, after, ".", markersize=3, color="tab:green")
    left.set_title("before calibration", fontsize=9)
    right.set_title("after calibration", fontsize=9)
    right.axhline(5, color="red", linewidth=0.8)
    right.axhline(-5, color="red", linewidth=0.8)
    left.set_ylabel("offset (mV)")
    for axes in (left, right):
        axes.set_xticks(range(len(CORNERS)), CORNERS, rotation=45, fontsize=7)
        axes.grid(alpha=0.3)
    count = len(samples[CORNERS[0]][0])
    figure.suptitle(f"Sense amplifier offset, {count} samples a corner", fontsize=10)
    save(figure, path)


def snm_curves(run):
    folder = Path(run) / "spec" / "snm"
    for name in SNM_FOLDERS:
        if (folder / name / "snm.dat").is_file():
            return name, read_waves(folder / name / "snm.dat", scale="v-sweep")
    raise Missing(f"no snm.dat in any of {', '.join(SNM_FOLDERS)} under {folder}")


def plot_butterfly(name, waves, path):
    plt = pyplot()
    sweep, q, qb = need(waves, "sweep"), need(waves, "q"), need(waves, "qb")
    margin_mv = read_snm(sweep, q, qb) * 1e3
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(sweep, q, color="tab:blue", label="Q against forced QB")
    axes.plot(qb, sweep, color="tab:red", label="QB against forced Q")
    axes.set_xlabel("QB (V)")
    axes.set_ylabel("Q (V)")
    axes.set_aspect("equal")
    axes.set_title(f"Read butterfly, {name.replace('_', ' ')}: SNM {margin_mv:.1f} mV", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)
    return margin_mv


def access_times(run):
    found = {}
    for corner in CORNERS:
        folder = Path(run) / "spec" / "macro" / corner
        # The split macro bench prints its figures in command.log; the one-part bench printed them in post.log
        logs = [log for log in (folder / "command.log", folder / "post.log") if log.is_file()]
        values = [value for log in logs for value in printed(log, "access_ns")]
        if len(values) != 1:
            raise Missing(f"{folder} prints access_ns {len(values)} times, not once")
        found[corner] = values[0]
    return found


def plot_access(access, path, limit_ns):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    bars = axes.bar(CORNERS, [access[corner] for corner in CORNERS], color="tab:blue")
    axes.bar_label(bars, fmt="%.2f", fontsize=8)
    axes.axhline(limit_ns, color="red", linewidth=0.8, label=f"limit {limit_ns:g} ns at slow_cold")
    axes.set_ylabel("CLK to DOUT (ns)")
    axes.set_title("Read access at the five corners", fontsize=10)
    axes.legend(fontsize=7)
    save(figure, path)


# MAIN

def corner_vdd(corner):
    with need_file(ROOT / "signoff" / "secalis.limits.toml").open("rb") as file:
        corners = {entry["name"]: entry for entry in tomllib.load(file)["corner"]}
    return corners[corner]["vdd"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/secalis", help="folder of a finished signoff run")
    parser.add_argument("--config", default="signoff/secalis.toml")
    parser.add_argument("--drift", help="folder of a finished drift run")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--table-only", action="store_true")
    options = parser.parse_args(argv)
    run, out = Path(options.run), Path(options.out)

    try:
        rows = read_config(options.config)
        write_table(run, rows, out / TABLE_FILE, Path(options.drift) if options.drift else None)
        if options.table_only:
            return 0

        curves = {corner: split_curves(macro_waves(run, corner), corner_vdd(corner))
                  for corner in SPLIT_CORNERS}
        plot_split(curves, out / "datasheet_split.png")
        plot_offsets(offset_samples(run), out / "datasheet_offset.png")
        plot_butterfly(*snm_curves(run), out / "datasheet_snm.png")
        plot_access(access_times(run), out / "datasheet_access.png", rows["read_access"]["max"])
    except (Missing, BadData, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
