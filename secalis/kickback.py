"""Kickback bench: a weak cell read through the dip that the amplifier's decision puts on its bitline.

A command bench of signoff/secalis.toml. The selected cell of the model bench's transistor read
(benches/model_read.sp, row 0 of column 0, holding Q low) is replaced by a copy of the bitcell
whose devices are moved to the read-stability point of a 1e-6 failure probability. Each device's
threshold moves through a source in series with its gate, sized from the kit's threshold
mismatch term. The move of each device is found from the cell's own butterfly at the corner:

    a_i = change of the Q-low lobe for device i one sigma weaker
    s   = sqrt(sum a_i^2)                  spread of the lobe
    x_i = -BETA * a_i / s                  sigmas of device i at the 1e-6 point

so the cell sits BETA sigmas from the nominal along the direction in which its margin falls
fastest. The bench then reads that cell twice at 50 MHz with the column's own precharge, mux,
amplifier, replica and timing, and prints whether it flipped and how far its high node drooped.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import command, model, snm
from .macro import BadData, crossings, high_line_dip, need, read_waves

ROOT = Path(__file__).resolve().parents[1]
READ_DECK = ROOT / "benches" / "model_read.sp"
BETA = 4.753                  # one-sided normal quantile of 1e-6
CELL = "xcell_0_0"
CELL_LINE = "xcell_0_0 bl0 blb0 wl0 vdd 0 bitcell"
READS = [10e-9, 50e-9]        # clock edges of the reads of row 0
CYCLE = 20e-9

DEVICE = re.compile(r"(?i)^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
SIZE = re.compile(r"(?i)\b([wl])\s*=\s*([\d.]+)u\b")

RunFailed = command.RunFailed


# THE CELL
def cell_netlist(text):
    """(ports, devices, other lines) of the bitcell subcircuit in a cells file.

    Each device is a dict with name, drain, gate, source, bulk, model, w and l (in m), and the
    rest of its line. A device is named by its place in the cell (access_q, pulldown_qb, ...),
    because the schematic and the extracted cell name their instances differently.
    """
    found = re.search(r"(?ims)^\.subckt\s+bitcell\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise RunFailed("the cells file holds no bitcell subcircuit")
    ports = found.group(1).split()
    devices, others = [], []
    for line in found.group(2).splitlines():
        match = DEVICE.match(line.strip())
        if match:
            name, drain, gate, source, bulk, kind, rest = match.groups()
            sizes = {key.lower(): float(value) * 1e-6 for key, value in SIZE.findall(rest)}
            if set(sizes) != {"w", "l"}:
                raise RunFailed(f"bitcell device {name} has no w and l in um: {line.strip()}")
            devices.append({"name": name.lower(), "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                            "model": kind.lower(), "w": sizes["w"], "l": sizes["l"], "rest": rest})
        elif line.strip() and not line.lstrip().startswith("*"):
            others.append(line)
    if len(devices) != 6:
        raise RunFailed(f"the bitcell holds {len(devices)} MOS devices, not 6")
    for device in devices:
        device["name"] = role(device)
    if sorted(device["name"] for device in devices) != sorted(ROLES):
        raise RunFailed("the bitcell's devices are not two access, two pull-down and two pull-up devices "
                        f"on Q and QB: {', '.join(device['name'] for device in devices)}")
    return ports, devices, others


ROLES = [f"{kind}_{side}" for kind in ("access", "pulldown", "pullup") for side in ("q", "qb")]


def role(device):
    """access, pulldown or pullup, and the storage node that the device drives."""
    sides = [node.lower() for node in (device["drain"], device["source"]) if node.lower() in ("q", "qb")]
    side = sides[0] if len(sides) == 1 else "unknown"
    if device["gate"].lower() == "wl":
        kind = "access"
    else:
        kind = "pulldown" if device["model"] == "sg13_lv_nmos" else "pullup"
    return f"{kind}_{side}"


def threshold_sigma(device):
    """One sigma of the device's threshold from the kit's area term, in V."""
    area = NMOS_OR_PMOS[device["model"]]
    return area / math.sqrt(device["w"] * device["l"])


NMOS_OR_PMOS = {"sg13_lv_nmos": model.NMOS_VT_AREA, "sg13_lv_pmos": model.PMOS_VT_AREA}


def shifted_cell(ports, devices, others, name="shifted_bitcell"):
    """The bitcell with a parameter for each device, in V, that moves its threshold; a positive
    move weakens the device, NMOS and PMOS alike."""
    parameters = " ".join(f"shift_{device['name']}=0" for device in devices)
    lines = [f".subckt {name} {' '.join(ports)} {parameters}"]
    for device in devices:
        inner = f"gate_{device['name']}"
        if device["model"] == "sg13_lv_nmos":
            lines.append(f"v{device['name']} {device['gate']} {inner} {{shift_{device['name']}}}")
        else:
            lines.append(f"v{device['name']} {inner} {device['gate']} {{shift_{device['name']}}}")
        lines.append(f"x{device['name']} {device['drain']} {inner} {device['source']} {device['bulk']} "
                     f"{device['model']} {device['rest']}")
    return "\n".join(lines + others + [f".ends {name}"])


def shifts_text(shifts):
    return " ".join(f"shift_{name}={value:.6g}" for name, value in shifts.items())


# BUTTERFLY
def butterfly_deck(cases, vdd_name="vdd"):
    """DC deck lines: one butterfly (two forced copies in read condition) for each case of shifts."""
    lines = [f"v{vdd_name} vdd 0 {{vdd}}", "vwl wl_source 0 {vdd}", "rwl wl_source wl 100",
             "vbl bl_source 0 {vdd}", "rbl bl_source bl 100", "rblb bl_source blb 100",
             "vunit unit 0 0", "esweep sweep 0 unit 0 {vdd}"]
    saved, named = ["v(sweep)"], []
    for index, shifts in enumerate(cases):
        lines += [f"xleft{index} bl blb wl vdd 0 shifted_bitcell {shifts_text(shifts)}",
                  f"xright{index} bl blb wl vdd 0 shifted_bitcell {shifts_text(shifts)}",
                  f"rleft{index} sweep xleft{index}.qb 1", f"rright{index} sweep xright{index}.q 1"]
        named += [f"let left{index}_q = v(xleft{index}.q)", f"let right{index}_qb = v(xright{index}.qb)"]
        saved += [f"left{index}_q", f"right{index}_qb"]
    lines += [".dc vunit 0 1 2m", ".control", "run", *named, "set wr_singlescale", "set wr_vecnames",
              f"wrdata butterfly.dat {' '.join(saved)}", ".endc", ".end"]
    return lines


def margins(waves, count):
    """Q-low lobe of each case's butterfly, in V."""
    sweep = need(waves, "sweep")
    return [snm.state_margin(sweep, need(waves, f"left{index}_q"), need(waves, f"right{index}_qb"), q_high=False)
            for index in range(count)]


def failure_point(sigmas, nominal, weakened):
    """Threshold moves, in V, of the 1e-6 read-stability point, and the lobe's spread in V.

    sigmas: {device: sigma in V}; weakened: {device: lobe with that device one sigma weaker}.
    """
    change = {name: weakened[name] - nominal for name in sigmas}
    spread = math.sqrt(sum(value ** 2 for value in change.values()))
    if spread <= 0:
        raise BadData("no device moves the cell's margin")
    return {name: -BETA * change[name] / spread * sigmas[name] for name in sigmas}, spread


# READ THROUGH THE DIP
def read_deck(body, shifts):
    if body.count(CELL_LINE) != 1:
        raise RunFailed(f"{READ_DECK.name} does not hold '{CELL_LINE}' once")
    body = body.replace(CELL_LINE, f"{CELL} bl0 blb0 wl0 vdd 0 shifted_bitcell {shifts_text(shifts)}")
    saves = re.findall(r"(?m)^\.save .*$", body)
    writes = re.findall(r"(?m)^wrdata read\.dat .*$", body)
    if len(saves) != 1 or len(writes) != 1:
        raise RunFailed(f"{READ_DECK.name} does not hold one .save line and one wrdata of read.dat")
    nodes = f" v({CELL}.q) v({CELL}.qb)"
    return body.replace(saves[0], saves[0] + nodes).replace(writes[0], writes[0] + nodes)


def read_figures(waves, vdd):
    """Flips of the weak cell over its reads, and the droop of its high node after SAE."""
    # read_waves names a storage node by its cell without the x
    time, q, qb = waves["time"], need(waves, f"{CELL[1:]}.q"), need(waves, f"{CELL[1:]}.qb")
    sae = crossings(time, need(waves, "sae"), vdd / 2, rising=True)
    flips, droops = 0, []
    holds_low = bool(q[0] < qb[0])
    if not holds_low:
        raise BadData("the weak cell does not start with Q low")
    for edge in READS:
        fired = [when for when in sae if edge < when < edge + CYCLE / 2]
        if not fired:
            raise BadData(f"no SAE in the read at {edge * 1e9:.0f} ns")
        droops.append(high_line_dip(time, q, qb, fired[0]))
        after = np.searchsorted(time, edge + CYCLE)
        if after >= len(time):
            raise BadData(f"the run ends inside the read at {edge * 1e9:.0f} ns")
        flips += int(bool(q[after] < qb[after]) != holds_low)
    return {"flips": flips, "droop_mv": max(droops) * 1e3}


def run(name, lines, folder, header, netlist, extra):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(command.deck("\n".join(lines), header, netlist, extra))
    return command.ngspice(name, folder)


def main():
    try:
        folder, header, netlist, vdd = command.signoff_inputs()
        ports, devices, others = cell_netlist(Path(netlist).read_text())
        cell = shifted_cell(ports, devices, others).split("\n")
        sigmas = {device["name"]: threshold_sigma(device) for device in devices}

        # Sensitivity of the Q-low lobe
        cases = [{name: 0.0 for name in sigmas}] + [{name: (sigma if name == moved else 0.0)
                                                      for name in sigmas} for moved, sigma in sigmas.items()]
        run("sensitivity", ["Secalis kickback bench, butterflies of the bitcell with one device weaker", *cell,
                            *butterfly_deck(cases)], folder / "sensitivity", header, netlist, [])
        lobes = margins(read_waves(folder / "sensitivity" / "butterfly.dat", scale="v-sweep"), len(cases))
        shifts, spread = failure_point(sigmas, lobes[0], dict(zip(sigmas, lobes[1:])))

        # The cell at the 1e-6 point, alone and in the read
        run("weak cell", ["Secalis kickback bench, butterfly of the cell at the 1e-6 point", *cell,
                          *butterfly_deck([shifts])], folder / "weak", header, netlist, [])
        weak = margins(read_waves(folder / "weak" / "butterfly.dat", scale="v-sweep"), 1)[0]

        (folder / "read" / "read.dat").unlink(missing_ok=True)
        run("read", read_deck(READ_DECK.read_text(), shifts).split("\n"), folder / "read", header, netlist, cell)
        found = read_figures(read_waves(folder / "read" / "read.dat"), vdd)
    except (RunFailed, BadData) as error:
        print(f"kickback bench: {error}", file=sys.stderr)
        return 1
    found |= {"margin_nominal_mv": lobes[0] * 1e3, "margin_spread_mv": spread * 1e3, "margin_weak_mv": weak * 1e3}
    found |= {f"shift_{name}_sigma": value / sigmas[name] for name, value in shifts.items()}
    command.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
