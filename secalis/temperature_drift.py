"""Temperature drift bench: the offset bench's slice calibrated at one temperature and read at another.

ngspice holds one temperature through a transient, so the bench makes two runs of benches/offset.sp
for each mismatch sample, in folders of their own under $SIGNOFF_DIR:

- calibrated: the deck as the offset bench runs it, at the corner's temperature (the row's temp).
  The controller calibrates the slice, and the search after calibration reads the residual there.
- read: the same deck and the same mismatch draw (the same instances, in the same order, and the
  same seed) at SIGNOFF_TEMP_READ, with the controller replaced by benches/trim_hold.sv, which
  holds the code that the first run ended on. Its search after calibration reads the residual
  that the move in temperature leaves.

It prints the code, the residual at the calibration temperature (residual_cal_mv) and the one at
the read temperature (residual_mv, residual_abs_mv).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from secalis import command

ROOT = command.ROOT
DECK = ROOT / "benches" / "offset.sp"
HOLD = ROOT / "benches" / "trim_hold.sv"
SEARCH = ROOT / "build" / "rtl" / "offset_search.so"
CALIBRATOR_INCLUDE = ".include ../design/calibrator.spice"
SEARCH_PATH = "$ROOT/build/rtl/offset_search.so"
TEMPERATURE = re.compile(r"(?m)^\.temp\s+\S+\s*$")
# A conductance of 1e-12 S from every node to ground. Without it, typical sample 1 calibrated at
# 85 C stopped on a time step too small in the first search (doc/failures.md).
SHUNT = ".option rshunt=1e12"

RunFailed = command.RunFailed


def deck_text(header, netlist):
    """benches/offset.sp with signoff's header and cells and the shunt, the calibrator and the
    search read from the run folder."""
    body = DECK.read_text()
    for old, new in ((CALIBRATOR_INCLUDE, ".include calibrator.spice"), (SEARCH_PATH, "./offset_search.so")):
        if body.count(old) != 1:
            raise RunFailed(f"{DECK} does not hold '{old}' once")
        body = body.replace(old, new)
    return command.deck(body, header, netlist, [SHUNT])


def at_temperature(header_text, temperature):
    """The header with its one .temp line set to another temperature."""
    if len(TEMPERATURE.findall(header_text)) != 1:
        raise RunFailed("the header does not hold exactly one .temp line")
    return TEMPERATURE.sub(f".temp {temperature:g}", header_text)


def run(folder, header, netlist, controller):
    """One run of the offset deck in folder, with controller as its compiled controller; its log."""
    folder.mkdir(parents=True, exist_ok=True)
    command.controller_in(folder, controller)
    command.link(folder, "offset_search.so", SEARCH)
    (folder / "run.sp").write_text(deck_text(header, netlist))
    return command.ngspice(folder.name, folder)


def main():
    try:
        folder, header, netlist, _ = command.signoff_inputs()
        try:
            temperature_read = float(os.environ["SIGNOFF_TEMP_READ"])
        except (KeyError, ValueError) as error:
            raise RunFailed(f"needs SIGNOFF_TEMP_READ ({error})") from None
        if not SEARCH.is_file():
            raise RunFailed(f"no {SEARCH}; run make rtl")

        calibrated = run(folder / "calibrated", header, netlist, command.CONTROLLER)
        code = command.printed(calibrated, "trim_code", "calibrated")
        residual_cal = command.printed(calibrated, "residual_mv", "calibrated")
        if code != int(code) or not 0 <= code <= 31:
            raise RunFailed(f"calibrated: trim code {code} is not one of 0 to 31")

        read = folder / "read"
        read.mkdir(parents=True, exist_ok=True)
        header_read = read / "header.spice"
        header_read.write_text(at_temperature(Path(header).read_text(), temperature_read))
        hold = (read / "trim_hold.vvp").resolve()
        compiled = subprocess.run(["iverilog", "-g2012", f"-Ptrim_hold_cosim.CODE={int(code)}", "-o", str(hold), str(HOLD)],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise RunFailed(f"iverilog: {compiled.stderr.strip()}")
        held = run(read, header_read, netlist, hold)
        residual = command.printed(held, "residual_mv", "read")
        if command.printed(held, "trim_code", "read") != code:
            raise RunFailed("read: the slice's trim code is not the one held")
    except RunFailed as error:
        sys.exit(f"temperature drift: {error}")

    command.print_figures({"trim_code": int(code), "residual_cal_mv": residual_cal, "residual_cal_abs_mv": abs(residual_cal),
                           "residual_mv": residual, "residual_abs_mv": abs(residual)})


if __name__ == "__main__":
    main()
