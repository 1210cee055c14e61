"""Wiring capacitance of named nets of an extracted cell, from the cells file that signoff gives a
command bench."""

import re
import sys
from pathlib import Path

from . import command

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"(?i)^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([afpnum]?)$")

RunFailed = command.RunFailed


def farads(token):
    found = VALUE.match(token)
    if not found:
        raise RunFailed(f"capacitor value {token!r} is not a number")
    return float(found[1]) * SCALE.get(found[2].lower(), 1.0)


def subckt_lines(text, cell):
    """The element lines of one subcircuit, continuation lines joined."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s[^\n]*\n(.*?)^\.ends", text)
    if not found:
        raise RunFailed(f"the cells file holds no {cell} subcircuit")
    lines = []
    for line in found[1].splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def net_wiring(lines, net):
    """Total capacitance of the net's capacitors, to ground and to every other net, in fF."""
    total, found = 0.0, False
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise RunFailed(f"capacitor line without a value: {line}")
        if net.lower() in (fields[1].lower(), fields[2].lower()):
            total += farads(fields[3])
            found = True
    if not found:
        raise RunFailed(f"no capacitor touches {net}")
    return total * 1e15


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m secalis.wiring CELL NET [NET ...]", file=sys.stderr)
        return 2
    cell, nets = argv[0], argv[1:]
    try:
        _, _, netlist, _ = command.signoff_inputs()
        lines = subckt_lines(Path(netlist).read_text(), cell)
        wiring = {net: net_wiring(lines, net) for net in nets}
    except (RunFailed, OSError) as error:
        print(f"wiring bench: {error}", file=sys.stderr)
        return 1
    for net, value in wiring.items():
        print(f"{net.lower()}_ff = {value:.4g}")
    if len(nets) == 2:
        low, high = sorted(wiring.values())
        print(f"imbalance_pct = {100 * (high - low) / low:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
