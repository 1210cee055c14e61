import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
VDD = 1.08


def control_block(deck):
    text = (BENCHES / deck).read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def figures(folder, deck_text):
    (folder / "run.sp").write_text(deck_text)
    shown = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True).stdout
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", shown, re.MULTILINE)}


# SEARCH OF THE WRITE MARGIN BENCH
# A stand-in cell holds the new data once the wordline closes exactly when the low side's level is
# under a threshold, so the bench's own search must land within one step below it.
def margin(tmp_path, threshold, cell_nodes=True):
    cell = f"""
.subckt bitcell bl blb wl vdd vss
bq q 0 v = v(bl) < {threshold} ? {VDD} : 0
bqb qb 0 v = v(bl) < {threshold} ? 0 : {VDD}
rq q 0 1k
rqb qb 0 1k
.ends
xcell_0_0 low 0 0 vdd 0 bitcell
""" if cell_nodes else ""
    deck = f"""write margin search with a stand-in cell
vdd vdd 0 {VDD}
vlevel low 0 0
rlevel low 0 1k
{cell}
.csparam vdd={VDD} tstop=1n
{control_block("write_margin.sp")}
.end
"""
    return figures(tmp_path, deck).get("margin_mv")


STEP_MV = 1000 * VDD / 2 / 2**7


@pytest.mark.parametrize("threshold", [0.2, 0.35, 0.05])
def test_margin_lands_within_a_step_below_the_threshold(tmp_path, threshold):
    found = margin(tmp_path, threshold)
    assert 1000 * threshold - STEP_MV <= found < 1000 * threshold


def test_cell_written_only_at_ground(tmp_path):
    assert margin(tmp_path, 0.001) == 0


def test_cell_never_written_prints_nothing(tmp_path):
    assert margin(tmp_path, -0.1) is None


def test_missing_cell_prints_nothing(tmp_path):
    assert margin(tmp_path, 0.2, cell_nodes=False) is None


# SLACKS OF THE WRITE TIMING BENCH
# Straight-line edges with 50% points placed against the fixed set of write_edges.spice
def slacks(tmp_path, wsel_at=1.15e-9, close_at=4.9e-9, with_wsel=True):
    edges = (BENCHES / "write_edges.spice").read_text()

    def pulse(name, rise, fall=None):
        points = f"0 0 {rise - 5e-11} 0 {rise + 5e-11} {VDD}"
        if fall is not None:
            points += f" {fall - 5e-11} {VDD} {fall + 5e-11} 0"
        return f"v{name} {name} 0 pwl({points})\n"

    sources = pulse("pre_n", 0.65e-9) + pulse("wl", 1.0e-9, close_at) + pulse("wen", 0.9e-9, 4.8e-9)
    if with_wsel:
        sources += pulse("wsel0", wsel_at, 5.05e-9)
    deck = f"""write timing slacks with stand-in edges
{edges}
.param vdd={VDD}
{sources}
.tran 5p 7n
.csparam vdd={{vdd}} pre_gap={{pre_gap}} pulse_wl={{pulse_wl}} wen_lead={{wen_lead}}
+ wen_fall_lead={{wen_fall_lead}} wsel_lag={{wsel_lag}} wsel_fall_lag={{wsel_fall_lag}}
{control_block("write_timing.sp")}
.end
"""
    return figures(tmp_path, deck)


def test_slacks_of_known_edges(tmp_path):
    found = slacks(tmp_path)
    expected = {"pulse_slack_ps": 3900 - 3650, "pre_gap_slack_ps": 420 - 350, "wen_slack_ps": 100 - 60,
                "wen_fall_slack_ps": 150 - 100, "wsel_slack_ps": 185 - 150, "wsel_fall_slack_ps": 150 - 110,
                "worst_slack_ps": 185 - 150}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1), name
    assert found["pulse_ns"] == pytest.approx(3.9, abs=0.001)
    assert found["wl_edge_ps"] == pytest.approx(80, abs=1)


def test_late_write_select_gives_negative_slack(tmp_path):
    found = slacks(tmp_path, wsel_at=1.2e-9)
    assert found["wsel_slack_ps"] == pytest.approx(-15, abs=1)
    assert found["worst_slack_ps"] == pytest.approx(-15, abs=1)


def test_short_pulse_is_the_worst_slack(tmp_path):
    found = slacks(tmp_path, close_at=4.66e-9)
    assert found["pulse_slack_ps"] == pytest.approx(10, abs=1)
    assert found["worst_slack_ps"] == pytest.approx(10, abs=1)


def test_missing_edge_prints_no_worst_slack(tmp_path):
    assert "worst_slack_ps" not in slacks(tmp_path, with_wsel=False)
