"""What the command benches share: signoff's inputs, their decks and links, one ngspice run in its
folder, the figures that a run printed and the ones that a bench prints."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CALIBRATOR = ROOT / "design" / "calibrator.spice"
CONTROLLER = ROOT / "build" / "rtl" / "trim_calibrator.vvp"
CONTROLLER_PATH = "$ROOT/build/rtl/trim_calibrator.vvp"

# What ngspice writes when a run goes wrong; any of these fails the run
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                    r"no simulations run|unable to open input file|undefined parameter|too (few|many) parameters")


class RunFailed(Exception):
    pass


def signoff_inputs():
    """The run folder, the header and cells files, and the supply that signoff gives a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise RunFailed(f"needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD ({error})") from None
    return folder, header, netlist, vdd


def deck(body, header, netlist, extra=()):
    """A deck's text with signoff's header and cells, and any extra lines, after its title."""
    title, *rest = body.split("\n")
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *extra, *rest])


def link(folder, name, target):
    """folder/name as a link to target, in place of what was there."""
    path = folder / name
    path.unlink(missing_ok=True)
    path.symlink_to(target)
    return path


def controller_in(folder, controller=CONTROLLER):
    """design/calibrator.spice in folder, with a compiled controller linked beside it.

    ngspice lowers the case of a path in sim_args, so the controller is read through a link.
    """
    if not Path(controller).is_file():
        raise RunFailed(f"no compiled controller {controller}; run make rtl")
    text = CALIBRATOR.read_text()
    if text.count(CONTROLLER_PATH) != 1:
        raise RunFailed(f"{CALIBRATOR} does not name the controller as {CONTROLLER_PATH} once")
    link(folder, "trim_calibrator.vvp", controller)
    (folder / "calibrator.spice").write_text(text.replace(CONTROLLER_PATH, "./trim_calibrator.vvp"))


def ngspice(name, folder):
    """Run folder/run.sp on one ngspice, its output in folder/run.log, and return that log."""
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or (found := FAILED.search(text)):
        what = f"exit code {done.returncode}" if done.returncode else found[0].strip()
        raise RunFailed(f"{name}: ngspice: {what}; see {folder / 'run.log'}")
    return text


def printed(text, name, where):
    """The value that ngspice printed once as 'name = value'."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise RunFailed(f"{where}: {name} printed {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise RunFailed(f"{where}: {name} = {found[0]!r} is not a number") from None


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
