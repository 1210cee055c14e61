"""The macro bench: benches/macro.sp once for each part of the access sequence, then the figures of both.

A command bench of signoff/secalis.toml. Each part (secalis/pattern.py) is a simulation of its own
from power-up, in its own folder under $SIGNOFF_DIR, so that no simulation takes more than 20 CPU
minutes. The deck of a part is the bench's title, the corner's header and cells from signoff, the
macro's hand-written levels, the part's stimulus and initial states, and then the rest of
benches/macro.sp. The parts run one after the other on one ngspice thread each.
"""

import os
import sys
from pathlib import Path

from . import command, macro, pattern

ROOT = Path(__file__).resolve().parents[1]
BODY = ROOT / "benches" / "macro.sp"
LEVELS = ["design/sense_core.spice", "design/secalis.spice"]

# Trapezoidal steps read the splits within 1.3% of a reference at reltol 1e-5, where Gear's at
# the same reltol read them 4.7% high, and take a quarter less CPU, but they stop on a time step
# too small in some parts (doc/runs.md). Such a part is run again with Gear's steps, and the
# bench prints how many were.
STEPS = ".option klu method=trap reltol=2e-4 noopiter"
FALLBACK_STEPS = ".option klu method=gear reltol=2e-4 noopiter"

PartFailed = command.RunFailed


def deck(part, header, netlist, stimulus=None, states=None):
    """The text of one part's deck, to run in that part's folder; a sequence of another bench
    brings its own stimulus and states files."""
    title, *rest = BODY.read_text().split("\n")
    stimulus = stimulus or ROOT / "benches" / f"macro_stimulus_{part}.spice"
    states = states or ROOT / "benches" / f"macro_states_{part}.spice"
    includes = [header, netlist, ROOT / LEVELS[0], "calibrator.spice", ROOT / LEVELS[1],
                stimulus, states]
    return "\n".join([title, *(f'.include "{path}"' for path in includes), *rest])


def run_part(part, folder, header, netlist, stimulus=None, states=None, fallback=False):
    folder.mkdir(parents=True, exist_ok=True)
    command.controller_in(folder)
    (folder / macro.DATA_FILE).unlink(missing_ok=True)
    text = deck(part, header, netlist, stimulus, states)
    if text.count(STEPS) != 1:
        raise PartFailed(f"{BODY} does not hold '{STEPS}' once")
    (folder / "run.sp").write_text(text.replace(STEPS, FALLBACK_STEPS) if fallback else text)
    command.ngspice(f"part {part}", folder)
    if not (folder / macro.DATA_FILE).is_file():
        raise PartFailed(f"part {part} wrote no {macro.DATA_FILE}; see {folder / 'run.log'}")


def run_part_or_fall_back(part, folder, header, netlist, stimulus=None, states=None):
    """Run a part with trapezoidal steps, and once more with Gear's where those stop on a time step
    too small; True where it fell back. The stopped run's log is kept beside the part's folder."""
    try:
        run_part(part, folder, header, netlist, stimulus, states)
        return False
    except PartFailed as error:
        log = folder / "run.log"
        if not log.is_file() or "timestep too small" not in log.read_text(errors="replace").lower():
            raise
        print(f"macro bench: {error}; running part {part} again with Gear's steps", file=sys.stderr)
        log.replace(folder.with_name(f"{folder.name}_trapezoidal.log"))
    run_part(part, folder, header, netlist, stimulus, states, fallback=True)
    return True


def main():
    try:
        folder, header, netlist, vdd = command.signoff_inputs()
        walk = pattern.walks_at(os.environ.get("SIGNOFF_CORNER"))
        fell_back = 0
        for part in pattern.PARTS:
            stimulus = None
            if not walk:
                stimulus = folder / f"stimulus_{part}.spice"
                folder.mkdir(parents=True, exist_ok=True)
                stimulus.write_text(pattern.stimulus(part, walk=False))
            fell_back += run_part_or_fall_back(part, folder / part, header, netlist, stimulus)
        found = macro.figures(macro.read_parts(folder), vdd, walk)
        found["gear_parts"] = fell_back
    except (PartFailed, macro.BadData) as error:
        print(f"macro bench: {error}", file=sys.stderr)
        return 1
    command.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
