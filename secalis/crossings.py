"""Corner names, bench names and the table of results of the crossing runs."""

import re
import sys
import tomllib
from pathlib import Path

FIGURE_LINE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+): (?P<figures>.+)$")
ROW_LINE = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+):")


def names(config, table):
    with open(config, "rb") as file:
        return [entry["name"] for entry in tomllib.load(file).get(table, [])]


def read_run(folder, bench, corner):
    """Exit status, printed figures and row statuses of one run, from its log."""
    log = folder / bench / f"{corner}.log"
    status = folder / bench / f"{corner}.rc"
    if not log.is_file() or not status.is_file():
        return None, {}, {}
    code = int(status.read_text().split()[0])
    figures, rows = {}, {}
    for line in log.read_text().splitlines():
        found = FIGURE_LINE.match(line)
        if found and found["bench"] == bench and found["corner"] == corner:
            for pair in found["figures"].split(", "):
                name, _, value = pair.partition("=")
                figures[name] = value
        found = ROW_LINE.match(line)
        if found:
            rows[found["row"]] = found["status"]
    return code, figures, rows


def table(config, folder, benches):
    """Markdown table of every run, and whether each ran and met its rows."""
    folder = Path(folder)
    lines = ["| Bench | Crossing | Figures | Rows | Run |", "|---|---|---|---|---|"]
    clean = True
    for bench in benches:
        for corner in names(config, "corner"):
            code, figures, rows = read_run(folder, bench, corner)
            judged_all = rows and all(status.startswith(("met", "missed")) for status in rows.values())
            if code is None:
                run = "not run"
            elif code == 0 or judged_all:
                run = "ran"
            else:
                run = f"failed, exit {code}"
            shown = ", ".join(f"{name} = {value}" for name, value in figures.items()) or "none"
            judged = ", ".join(f"{row} {status}" for row, status in rows.items()) or "none"
            lines.append(f"| {bench} | {corner} | {shown} | {judged} | {run} |")
            missed = [status for status in rows.values() if not status.startswith("met")]
            if run != "ran" or missed or not rows:
                clean = False
    return "\n".join(lines), clean


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) >= 2 and argv[0] in ("corners", "benches"):
        print(" ".join(names(argv[1], "corner" if argv[0] == "corners" else "bench")))
        return 0
    if len(argv) >= 3 and argv[0] == "table":
        text, clean = table(argv[1], argv[2], argv[3:])
        Path(argv[2], "table.md").write_text(text + "\n")
        print(text)
        if not clean:
            print("crossings: a run failed, or a row was missed or not judged")
        return 0 if clean else 1
    print("usage: python3 -m secalis.crossings corners|benches CONFIG, or table CONFIG FOLDER BENCH...",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
