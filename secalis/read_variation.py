"""The model bench's transistor read under mismatch, and its data-line split set beside the model's."""

import statistics
import sys
from pathlib import Path

from . import command, macro, model
from .model_bench import BenchFailed, reads, transistor_read

CORNERS = ("slow_cold", "fs_hot")
READS = (0, 1)                # the first read of row 0 (a stored 0) and of row 1 (a stored 1)


# BENCH
def figures(read_list):
    found = {
        "dl_split_mv": min(abs(read["dataline"]) for read in read_list) * 1e3,
        "bl_split_mv": min(abs(read["bitline"]) for read in read_list) * 1e3,
        "high_dl_fall_mv": max(read["high_dataline_fall"] for read in read_list) * 1e3,
    }
    for number, read in enumerate(read_list):
        found[f"read{number}_dl_mv"] = read["dataline"] * 1e3
    return found


def bench():
    try:
        folder, header, netlist, vdd = command.signoff_inputs()
        found = figures(reads(transistor_read(folder, header, netlist), vdd))
    except (BenchFailed, macro.BadData) as error:
        print(f"read bench: {error}", file=sys.stderr)
        return 1
    command.print_figures(found)
    return 0


# TABLE
def sample_logs(folder, corner):
    logs = sorted((Path(folder) / "spec" / "read").glob(f"{corner}_sample_*/command.log"))
    if len(logs) < 2:
        raise BenchFailed(f"{folder}: {len(logs)} samples of the read bench at {corner}")
    return logs


def model_log(folder, corner):
    log = Path(folder) / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        raise BenchFailed(f"no {log}")
    return log.read_text()


def table(folder):
    """Mean and sigma of each row's data-line split over the samples, beside the model's, and the
    model's read-failure probability with either."""
    lines = ["| Corner | Read | Samples | Transistors, mean (mV) | Transistors, sigma (mV) | Least (mV) "
             "| Model, mean (mV) | Model, sigma (mV) | P, model | P, samples' mean and sigma |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        logs = sample_logs(folder, corner)
        text = model_log(folder, corner)
        figure = (lambda name: command.printed(text, name, corner))
        others = (figure("trim_step_mv") * 1e-3, figure("trim_dnl_bound"), figure("noise_sigma_mv") * 1e-3,
                  figure("offset_before_model_mv") * 1e-3)
        drift = figure("drift_sigma_mv") * 1e-3
        for number in READS:
            found = [abs(command.printed(log.read_text(), f"read{number}_dl_mv", str(log))) for log in logs]
            mean, sigma = statistics.mean(found), statistics.stdev(found)
            model_mean = abs(figure(f"read{number}_model_dl_mv"))
            model_sigma = figure(f"read{number}_dl_sigma_mv")
            predicted = model.read_fail_probability(model_mean * 1e-3, *others, model_sigma * 1e-3, drift)
            sampled = model.read_fail_probability(mean * 1e-3, *others, sigma * 1e-3, drift)
            lines.append(f"| {corner} | {number} | {len(found)} | {mean:.1f} | {sigma:.2f} | {min(found):.1f} "
                         f"| {model_mean:.1f} | {model_sigma:.2f} | {predicted:.1e} | {sampled:.1e} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        return bench()
    if argv[0] != "table" or len(argv) != 2:
        print("usage: python3 -m secalis.read_variation [table RUN_FOLDER]", file=sys.stderr)
        return 2
    try:
        print(table(argv[1]))
    except (BenchFailed, model.ModelError) as error:
        print(f"read variation: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
