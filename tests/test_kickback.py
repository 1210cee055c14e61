import math

import numpy as np
import pytest

from secalis import kickback
from secalis.macro import BadData

VDD = 1.32
NS = 1e-9

CELLS = """* bitcell
.subckt bitcell BL BLB WL VDD VSS
XM5 BL WL Q VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XM6 BLB WL QB VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XM3 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XM1 Q QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XM4 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XM2 QB Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
C1 BL VSS 0.25f m=1
.ends bitcell
"""


def test_cell_devices_and_sizes():
    ports, devices, others = kickback.cell_netlist(CELLS)
    assert ports == ["BL", "BLB", "WL", "VDD", "VSS"]
    assert [device["name"] for device in devices] == ["access_q", "access_qb", "pullup_q", "pulldown_q", "pullup_qb", "pulldown_qb"]
    assert devices[3]["w"] == pytest.approx(0.4e-6) and devices[3]["l"] == pytest.approx(0.13e-6)
    assert others == ["C1 BL VSS 0.25f m=1"]


EXTRACTED = """.subckt bitcell BL BLB WL VDD VSS
X0 q qb VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.3u pre_layout=0
X1 q qb VSS VSS sg13_lv_nmos ad=0.104p pd=1.1u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X2 VDD q qb VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.3u pre_layout=0
X3 q WL BL VSS sg13_lv_nmos ad=0.104p pd=1.1u as=0.104p ps=1.34u w=0.2u l=0.13u pre_layout=0
X4 qb WL BLB VSS sg13_lv_nmos ad=0.104p pd=1.1u as=0.104p ps=1.34u w=0.2u l=0.13u pre_layout=0
X5 VSS q qb VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.104p ps=1.1u w=0.4u l=0.13u pre_layout=0
C0 q VSS 0.41f
.ends
"""


def test_extracted_cell_devices_by_place():
    _, devices, others = kickback.cell_netlist(EXTRACTED)
    names = {device["name"]: (device["drain"], device["gate"], device["source"]) for device in devices}
    assert names == {"pullup_q": ("q", "qb", "VDD"), "pulldown_q": ("q", "qb", "VSS"),
                     "pullup_qb": ("VDD", "q", "qb"), "access_q": ("q", "WL", "BL"),
                     "access_qb": ("qb", "WL", "BLB"), "pulldown_qb": ("VSS", "q", "qb")}
    assert others == ["C0 q VSS 0.41f"]


def test_cell_with_two_devices_in_one_place_fails():
    with pytest.raises(kickback.RunFailed):
        kickback.cell_netlist(EXTRACTED.replace("X2 VDD q qb VDD", "X2 VDD qb q VDD"))


@pytest.mark.parametrize("text", ["", CELLS.replace("XM2 QB Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1\n", ""),
                                  CELLS.replace("l=0.3u", "l=0.3")])
def test_missing_or_garbled_cell_fails(text):
    with pytest.raises(kickback.RunFailed):
        kickback.cell_netlist(text)


def test_threshold_sigma_from_the_area_term():
    _, devices, _ = kickback.cell_netlist(CELLS)
    sigma = {device["name"]: kickback.threshold_sigma(device) for device in devices}
    assert sigma["access_q"] == pytest.approx(3.9e-3 / math.sqrt(0.2 * 0.13), rel=1e-6)
    assert sigma["pullup_q"] == pytest.approx(2.2e-3 / math.sqrt(0.15 * 0.3), rel=1e-6)


def test_a_positive_shift_weakens_nmos_and_pmos():
    cell = kickback.shifted_cell(*kickback.cell_netlist(CELLS)).split("\n")
    # NMOS gate sits the shift below its node, PMOS gate the shift above it
    assert "vpulldown_q QB gate_pulldown_q {shift_pulldown_q}" in cell
    assert "vpullup_q gate_pullup_q QB {shift_pullup_q}" in cell
    assert "xpulldown_q Q gate_pulldown_q VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1" in cell
    assert cell[0].startswith(".subckt shifted_bitcell BL BLB WL VDD VSS shift_access_q=0")


def test_failure_point_follows_the_sensitivities():
    sigmas = {"a": 0.02, "b": 0.01}
    # a one sigma weaker takes 3 mV off the lobe, b adds 4 mV
    shifts, spread = kickback.failure_point(sigmas, 0.150, {"a": 0.147, "b": 0.154})
    assert spread == pytest.approx(0.005)
    assert shifts["a"] / sigmas["a"] == pytest.approx(kickback.BETA * 0.6)
    assert shifts["b"] / sigmas["b"] == pytest.approx(-kickback.BETA * 0.8)


def test_no_sensitivity_fails():
    with pytest.raises(BadData):
        kickback.failure_point({"a": 0.02}, 0.15, {"a": 0.15})


def waves(flip_at=None, sae=True):
    time = np.arange(0, 76 * NS, 0.01 * NS)
    q = np.zeros_like(time)
    qb = np.full_like(time, VDD)
    for edge in kickback.READS:
        dip = (time > edge + 1.0 * NS) & (time < edge + 1.3 * NS)
        qb[dip] = VDD - 0.08
    if flip_at is not None:
        q[time > flip_at] = VDD
        qb[time > flip_at] = 0
    pulse = np.zeros_like(time)
    if sae:
        for edge in kickback.READS:
            pulse[(time > edge + 0.9 * NS) & (time < edge + 3 * NS)] = VDD
    return {"time": time, "cell_0_0.q": q, "cell_0_0.qb": qb, "sae": pulse}


def test_read_without_a_flip():
    found = kickback.read_figures(waves(), VDD)
    assert found["flips"] == 0
    assert found["droop_mv"] == pytest.approx(80, abs=0.5)


def test_a_flip_in_the_second_read_is_counted():
    assert kickback.read_figures(waves(flip_at=52 * NS), VDD)["flips"] == 1
    assert kickback.read_figures(waves(flip_at=12 * NS), VDD)["flips"] == 2


def test_missing_sae_or_node_fails():
    with pytest.raises(BadData):
        kickback.read_figures(waves(sae=False), VDD)
    broken = waves()
    del broken["cell_0_0.qb"]
    with pytest.raises(BadData):
        kickback.read_figures(broken, VDD)


def test_read_deck_swaps_the_cell_and_saves_its_nodes():
    body = kickback.READ_DECK.read_text()
    text = kickback.read_deck(body, {"access_q": -0.05, "pulldown_q": 0.03})
    assert "xcell_0_0 bl0 blb0 wl0 vdd 0 shifted_bitcell shift_access_q=-0.05 shift_pulldown_q=0.03" in text
    lines = [line for line in text.split("\n") if line.startswith((".save", "wrdata read.dat"))]
    assert len(lines) == 2 and all(line.endswith(" v(xcell_0_0.q) v(xcell_0_0.qb)") for line in lines)
    with pytest.raises(kickback.RunFailed):
        kickback.read_deck(body.replace(kickback.CELL_LINE, ""), {})
