"""What the command benches share: signoff's inputs, one ngspice run in its folder, the printed figures."""

import os
import re
import subprocess
from pathlib import Path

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


def ngspice(name, folder):
    """Run folder/run.sp on one ngspice, its output in folder/run.log, and return that log."""
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or (found := FAILED.search(text)):
        what = f"exit code {done.returncode}" if done.returncode else found[0].strip()
        raise RunFailed(f"{name}: ngspice: {what}; see {folder / 'run.log'}")
    return text


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
