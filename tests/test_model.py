import math

import numpy as np
import pytest

from secalis import model, model_bench

VDD = 1.2


def flat_table(current):
    return model.current_table([0.0, VDD], [current, current])


def step_wordline(t_end):
    return np.array([0.0, t_end]), np.array([VDD, VDD])


# SPLIT AGAINST TIME
def test_constant_current_gives_linear_ramp():
    time, wordline = step_wordline(2e-9)
    split, data_split = model.bitline_split(flat_table(20e-6), time, wordline, 10e-15, 0.0, 0.0, 1e-9)
    assert split == pytest.approx(20e-6 * 1e-9 / 10e-15, rel=1e-6)
    assert data_split == split


def test_doubled_capacitance_halves_split():
    time, wordline = step_wordline(2e-9)
    once, _ = model.bitline_split(flat_table(20e-6), time, wordline, 10e-15, 0.0, 0.0, 1e-9)
    twice, _ = model.bitline_split(flat_table(20e-6), time, wordline, 20e-15, 0.0, 0.0, 1e-9)
    assert twice == pytest.approx(once / 2, rel=1e-6)


def test_stored_one_pulls_the_other_line():
    time, wordline = step_wordline(2e-9)
    zero, _ = model.bitline_split(flat_table(20e-6), time, wordline, 10e-15, 5e-15, 3e3, 1e-9, data=0)
    one, _ = model.bitline_split(flat_table(20e-6), time, wordline, 10e-15, 5e-15, 3e3, 1e-9, data=1)
    assert zero > 0 and one == pytest.approx(-zero)


def test_swapped_sign_is_a_large_error():
    assert model.split_error_pct(-0.18, 0.18) == pytest.approx(200)
    assert model.split_error_pct(0.19, 0.18) == pytest.approx(100 / 18)


def test_data_line_lags_by_its_time_constant():
    # With a constant current the gap settles at I R C_DL / (C_BL + C_DL)
    current, c_bitline, c_dataline, resistance = 20e-6, 10e-15, 5e-15, 3e3
    time, wordline = step_wordline(3e-9)
    split, data_split = model.bitline_split(flat_table(current), time, wordline, c_bitline, c_dataline,
                                            resistance, 2e-9)
    total = current * 2e-9 / (c_bitline + c_dataline)
    gap = current * resistance * c_dataline / (c_bitline + c_dataline)
    assert split - data_split == pytest.approx(gap, rel=1e-3)
    assert (c_bitline * split + c_dataline * data_split) / (c_bitline + c_dataline) == pytest.approx(total, rel=1e-4)


def test_no_pass_gate_resistance_moves_both_lines_together():
    time, wordline = step_wordline(2e-9)
    split, data_split = model.bitline_split(flat_table(20e-6), time, wordline, 10e-15, 10e-15, 0.0, 1e-9)
    assert split == data_split == pytest.approx(20e-6 * 1e-9 / 20e-15, rel=1e-6)


def test_current_follows_the_wordline():
    table = model.current_table([0.0, 0.6, VDD], [0.0, 10e-6, 40e-6])
    assert model.read_current(table, 0.3) == pytest.approx(5e-6)
    assert model.read_current(table, 0.9) == pytest.approx(25e-6)
    ramp = model.wordline_ramp([0.0, 1e-9, 2e-9, 3e-9], 1.5e-9, 0.6e9, VDD)
    assert list(ramp) == pytest.approx([0.0, 0.3, 0.9, VDD])


def test_slower_wordline_gives_less_split():
    # Below its threshold the cell draws nothing, so a slower edge loses more of the window
    times = np.linspace(0, 2e-9, 201)
    table = model.current_table([0.0, 0.4, VDD], [0.0, 0.0, 40e-6])
    fast, _ = model.bitline_split(table, times, model.wordline_ramp(times, 0.2e-9, 12e9, VDD), 10e-15, 0, 0, 0.5e-9)
    slow, _ = model.bitline_split(table, times, model.wordline_ramp(times, 0.2e-9, 6e9, VDD), 10e-15, 0, 0, 0.5e-9)
    assert 0 < slow < fast


# OFFSET, TRIM AND FAILURE
def test_pelgrom_threshold_term_at_one_square_micron():
    sigma_vt, sigma_beta = model.pelgrom_sigma(1e-6, 1e-6, model.NMOS_VT_AREA, model.NMOS_BETA_AREA)
    assert sigma_vt == pytest.approx(3.9e-3)
    assert sigma_beta == pytest.approx(math.sqrt(0.005 ** 2 + 0.004 ** 2 + 0.002 ** 2))


def test_pelgrom_quarter_area_doubles_sigma():
    large, _ = model.pelgrom_sigma(2e-6, 2e-6, model.NMOS_VT_AREA, model.NMOS_BETA_AREA)
    small, _ = model.pelgrom_sigma(1e-6, 1e-6, model.NMOS_VT_AREA, model.NMOS_BETA_AREA)
    assert small == pytest.approx(2 * large)


def test_offset_grows_with_overdrive():
    assert model.offset_sigma(0.4) > model.offset_sigma(0.2) > 0


def test_offset_known_answer_at_small_overdrive():
    # Pair 2.4 um2 a side: 2.517 mV; NMOS cross pair 1.25 um2 a side: 3.488 mV times 0.9
    pair = 3.9e-3 / math.sqrt(2.4)
    latch = 0.9 * 3.9e-3 / math.sqrt(1.25)
    expected = math.sqrt(2 * pair ** 2 + 2 * latch ** 2 + 1.3e-3 ** 2)
    assert model.offset_sigma(1e-6) == pytest.approx(expected, rel=1e-3)
    assert model.offset_sigma(1e-6) == pytest.approx(5.86e-3, rel=0.01)


def test_offset_latch_term_halves_with_twice_the_area(monkeypatch):
    base = model.offset_sigma(1e-6) ** 2
    monkeypatch.setattr(model, "LATCH_NMOS", (10e-6, 0.25e-6))
    wider = model.offset_sigma(1e-6) ** 2
    assert base - wider == pytest.approx((0.9 * 3.9e-3) ** 2 / 1.25, rel=1e-3)


@pytest.mark.parametrize("overdrive", [0.0, -0.2, float("nan"), None])
def test_offset_bad_overdrive_raises(overdrive):
    with pytest.raises(model.ModelError):
        model.offset_sigma(overdrive)


def test_residual_is_half_a_step_plus_dnl():
    assert model.residual_half_width(4e-3, 0.0) == pytest.approx(2e-3)
    assert model.residual_half_width(4e-3, 0.25) == pytest.approx(3e-3)


def test_no_split_fails_half_the_reads():
    probability = model.read_fail_probability(0.0, 1e-6, 0.0, 1e-3, 1e-7)
    assert probability == pytest.approx(0.5, abs=1e-3)


def test_failure_known_tail_and_noise_order():
    # A split of 3 sigma with a vanishing residual fails 0.135% of the reads
    probability = model.read_fail_probability(3e-3, 1e-9, 0.0, 1e-3, 1e-11)
    assert probability == pytest.approx(1.3499e-3, rel=1e-3)
    assert model.read_fail_probability(3e-3, 1e-9, 0.0, 2e-3, 1e-11) > probability
    assert model.read_fail_probability(-3e-3, 1e-9, 0.0, 1e-3, 1e-11) == probability


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("wordline, current", [
    ([0.0, VDD], [0.0, float("nan")]),
    ([VDD, 0.0], [0.0, 1e-6]),
    ([0.0, VDD], [0.0, 0.0]),
    ([0.0], [1e-6]),
    ([0.0, 0.6, VDD], [0.0, 1e-6]),
])
def test_bad_current_table_raises(wordline, current):
    with pytest.raises(model.ModelError):
        model.current_table(wordline, current)


def test_bad_split_inputs_raise():
    time, wordline = step_wordline(2e-9)
    table = flat_table(20e-6)
    with pytest.raises(model.ModelError):
        model.bitline_split(table, time, wordline, -10e-15, 0.0, 0.0, 1e-9)
    with pytest.raises(model.ModelError):
        model.bitline_split(table, time, wordline, 10e-15, 0.0, 0.0, 3e-9)
    with pytest.raises(model.ModelError):
        model.bitline_split(table, time, wordline, 10e-15, 0.0, 0.0, 1e-9, data=2)
    with pytest.raises(model.ModelError):
        model.split_error_pct(0.1, 0.0)
    with pytest.raises(model.ModelError):
        model.residual_half_width(0.0, 0.1)


def test_capacitance_from_a_known_fall():
    time = np.linspace(0, 5e-9, 5001)
    voltage = VDD - np.clip(time - 1e-9, 0, None) * model_bench.LOAD_CURRENT / 15e-15
    assert model_bench.fall_capacitance(time, voltage, VDD) == pytest.approx(15e-15, rel=1e-3)
    with pytest.raises(model_bench.BenchFailed):
        model_bench.fall_capacitance(time, np.full_like(time, VDD), VDD)


def test_worst_error_in_both_orders():
    table = flat_table(20e-6)
    time, wordline = step_wordline(2e-9)
    block = {"table": table, "c_bitline": 10e-15, "c_dataline": 0.0, "r_mux": 0.0}
    exact = 20e-6 * 1e-9 / 10e-15
    reads = [dict(data=0, t_half=0.1e-9, slope=1e10, wordline_time=time, wordline=wordline, t_sense=1e-9,
                  bitline=exact * 1.05, dataline=exact),
             dict(data=1, t_half=0.1e-9, slope=1e10, wordline_time=time, wordline=wordline, t_sense=1e-9,
                  bitline=-exact * 1.25, dataline=-exact)]
    noise = {"inoise_total": 0.4e-3, "gm": 1e-3, "ids": 1e-4, "vth": 0.35}
    trim = {"trim_step_mv": 3.0, "trim_dnl": 0.05}
    forward = model_bench.figures(block, [dict(r) for r in reads], noise, trim, VDD)
    backward = model_bench.figures(block, [dict(r) for r in reversed(reads)], noise, trim, VDD)
    assert forward["split_error_pct"] == backward["split_error_pct"] == pytest.approx(20.0, rel=1e-3)
    assert forward["transistor_split_mv"] == backward["transistor_split_mv"] == pytest.approx(exact * 1.05e3)


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() != 0


def test_trim_deck_loses_column_zero_only():
    body = model_bench.trim_body()
    assert "./trim_search.so" in body and "$ROOT" not in body
    assert not any(model_bench.COLUMN_ZERO.match(line) for line in body.split("\n"))
    assert "xcell_0_1 bl1 blb1" in body and "xprecharge1 bl1 blb1" in body


# DRIFT
def test_drift_at_code_15_moves_only_by_the_reading_there():
    assert model.drift_residual(1e-3, 15, (0.4e-3, 2e-3), (0.4e-3, 3e-3)) == pytest.approx(1e-3)


def test_drift_grows_with_the_code_distance_and_the_step_change():
    once = model.drift_residual(0.0, 20, (0.0, 2e-3), (0.0, 3e-3))
    twice = model.drift_residual(0.0, 25, (0.0, 2e-3), (0.0, 3e-3))
    assert once == pytest.approx(5 * 1e-3) and twice == pytest.approx(2 * once)


def test_drift_below_code_15_has_the_other_sign():
    assert model.drift_residual(0.0, 10, (0.0, 2e-3), (0.0, 3e-3)) == pytest.approx(-5e-3)


@pytest.mark.parametrize("code, step", [(32, 2e-3), (-1, 2e-3), (float("nan"), 2e-3), (20, 0.0), (20, -2e-3)])
def test_drift_with_a_code_or_step_out_of_range_fails(code, step):
    with pytest.raises(model.ModelError):
        model.drift_residual(0.0, code, (0.0, 2e-3), (0.0, step))

