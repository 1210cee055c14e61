import math

import numpy as np
import pytest

from secalis import snm
from secalis.macro import BadData

VDD = 1.2
SWEEP = np.linspace(0, VDD, 1201)


def inverter(threshold, gain=400.0):
    """A steep inverter that switches at threshold."""
    return VDD / 2 * (1 - np.tanh(gain * (SWEEP - threshold)))


def write(tmp_path, columns, header="v-sweep v(sweep) v(xleft.q) v(xright.qb)"):
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns))
    (tmp_path / snm.DATA_FILE).write_text(f" {header}\n{rows}\n")


def test_lobes_of_step_inverters():
    # Thresholds 0.5 V and 0.7 V leave squares of 0.5 V and 0.7 V, so the margin is 0.5 V.
    assert snm.read_snm(SWEEP, inverter(0.5), inverter(0.7)) == pytest.approx(0.5, abs=0.01)


def test_margin_of_each_state():
    # The right half's threshold of 0.7 V bounds the lobe where Q is low, the left half's 0.5 V
    # the lobe where Q is high.
    assert snm.state_margin(SWEEP, inverter(0.5), inverter(0.7), q_high=False) == pytest.approx(0.7, abs=0.01)
    assert snm.state_margin(SWEEP, inverter(0.5), inverter(0.7), q_high=True) == pytest.approx(0.5, abs=0.01)
    assert snm.state_margin(SWEEP, inverter(0.7), inverter(0.5), q_high=False) == pytest.approx(0.5, abs=0.01)


def test_state_without_a_lobe_has_no_margin():
    weak = VDD - SWEEP
    assert snm.state_margin(SWEEP, weak * 0.3 + 0.5, weak * 0.3 + 0.5, q_high=True) == 0.0


def test_smaller_lobe_in_both_orders():
    assert snm.read_snm(SWEEP, inverter(0.7), inverter(0.5)) == pytest.approx(0.5, abs=0.01)
    assert snm.read_snm(SWEEP, inverter(0.45), inverter(0.6)) == pytest.approx(0.45, abs=0.01)


def test_read_disturb_shrinks_the_margin():
    # A low node lifted to 0.2 V takes 0.2 V off the lobes, whose sides are then 0.4 V.
    lifted = 0.2 + inverter(0.6) * (VDD - 0.2) / VDD
    assert snm.read_snm(SWEEP, lifted, lifted) == pytest.approx(0.4, abs=0.02)


def test_single_crossing_has_no_margin():
    weak = VDD - SWEEP
    assert snm.read_snm(SWEEP, weak * 0.3 + 0.5, weak * 0.3 + 0.5) == 0.0


def test_figures_from_file(tmp_path, capsys):
    write(tmp_path, [SWEEP / VDD, SWEEP, inverter(0.5), inverter(0.7)])
    assert snm.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.split()
    assert printed[0] == "read_snm_mv"
    assert float(printed[2]) == pytest.approx(500, abs=10)


def test_missing_file_fails(tmp_path):
    assert snm.main([str(tmp_path)]) == 1


def test_missing_curve_fails(tmp_path):
    write(tmp_path, [SWEEP / VDD, SWEEP, inverter(0.5)], header="v-sweep v(sweep) v(xleft.q)")
    assert snm.main([str(tmp_path)]) == 1


def test_garbled_row_fails(tmp_path):
    write(tmp_path, [SWEEP / VDD, SWEEP, inverter(0.5), inverter(0.7)])
    path = tmp_path / snm.DATA_FILE
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    assert snm.main([str(tmp_path)]) == 1
    with pytest.raises(BadData):
        snm.figures({"sweep": SWEEP})
