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


# HIGH SIDE AND VARIATION
def test_high_side_comes_off_either_sign():
    assert model.with_high_side(0.09, 0.02) == pytest.approx(0.07)
    assert model.with_high_side(-0.09, 0.02) == pytest.approx(-0.07)
    with pytest.raises(model.ModelError):
        model.with_high_side(float("nan"), 0.02)


def test_dataline_rate_of_a_constant_current():
    time, wordline = step_wordline(3e-9)
    rate = model.dataline_rate(flat_table(20e-6), time, wordline, 10e-15, 10e-15, 0.0, 2e-9, data=1)
    assert rate == pytest.approx(20e-6 / 20e-15, rel=1e-6)
    assert model.dataline_rate(flat_table(20e-6), time, wordline, 10e-15, 10e-15, 0.0, 2e-9, data=0) == rate
    with pytest.raises(model.ModelError):
        model.dataline_rate(flat_table(20e-6), time, wordline, 10e-15, 10e-15, 0.0, 2e-9, interval=0.0)


def test_spread_of_known_draws():
    mean, relative = model.spread([0.9, 1.0, 1.1])
    assert mean == pytest.approx(1.0) and relative == pytest.approx(0.1)
    for draws in ([1.0], [1.0, float("nan")], [-1.0, -2.0]):
        with pytest.raises(model.ModelError):
            model.spread(draws)


def test_sense_time_sigma_adds_threshold_and_replica():
    # 3 mV of threshold and 4 mV of replica swing (1% of 0.4 V) at 5 V/ns: 1 ps
    assert model.sense_time_sigma(3e-3, 0.01, 0.4, 5e9) == pytest.approx(1e-12)
    assert model.sense_time_sigma(3e-3, 0.01, 0.4, -5e9) == pytest.approx(1e-12)
    assert model.sense_time_sigma(6e-3, 0.0, 0.4, 5e9) == pytest.approx(1.2e-12)
    with pytest.raises(model.ModelError):
        model.sense_time_sigma(3e-3, -0.01, 0.4, 5e9)
    with pytest.raises(model.ModelError):
        model.sense_time_sigma(3e-3, 0.01, 0.4, 0.0)


def test_split_sigma_adds_cell_and_timing():
    # 5% of 60 mV is 3 mV, 2 mV/ps times 2 ps is 4 mV
    assert model.split_sigma(0.06, 0.05, 2e9, 2e-12) == pytest.approx(5e-3)
    assert model.split_sigma(0.12, 0.05, 0.0, 2e-12) == pytest.approx(6e-3)
    with pytest.raises(model.ModelError):
        model.split_sigma(-0.06, 0.05, 2e9, 2e-12)


def test_split_sigma_takes_the_high_side_off_the_timing_term():
    # A quarter of the timing term's 4 mV goes with the high side: hypot(3, 3) mV
    assert model.split_sigma(0.06, 0.05, 2e9, 2e-12, 0.25) == pytest.approx(3e-3 * math.sqrt(2))
    assert model.split_sigma(0.06, 0.0, 2e9, 2e-12, 0.5) == pytest.approx(2e-3)
    for share in (1.0, -0.1, float("nan")):
        with pytest.raises(model.ModelError):
            model.split_sigma(0.06, 0.05, 2e9, 2e-12, share)


def test_high_side_share_of_the_low_fall():
    assert model.high_side_share(0.02, 0.08) == pytest.approx(0.25)
    assert model.high_side_share(0.0, 0.08) == 0.0
    for high, low in ((0.08, 0.08), (-0.01, 0.08), (0.02, 0.0), (float("nan"), 0.08)):
        with pytest.raises(model.ModelError):
            model.high_side_share(high, low)


def test_window_sigma_adds_the_drivers():
    assert model.window_sigma(3e-12, 4e-12, 12e-12) == pytest.approx(13e-12)
    assert model.window_sigma(5e-12, 0.0, 0.0) == pytest.approx(5e-12)
    for values in ((-1e-12, 4e-12, 12e-12), (3e-12, float("nan"), 12e-12), (3e-12, 4e-12, float("inf"))):
        with pytest.raises(model.ModelError):
            model.window_sigma(*values)


def test_delay_sigma_of_known_times():
    assert model.delay_sigma([1e-9, 1.002e-9, 1.004e-9]) == pytest.approx(2e-12)
    for times in ([1e-9], [1e-9, float("nan")], [[1e-9, 2e-9]]):
        with pytest.raises(model.ModelError):
            model.delay_sigma(times)


def scaled_draws(levels, factors):
    # Each draw a scaled copy of a current that grows with the wordline above 0.4 V
    base = np.clip(np.asarray(levels) - 0.4, 0, None) * 50e-6
    return np.array([factor * (base + 1e-9) for factor in factors])


def test_charge_spread_of_scaled_draws():
    levels = np.linspace(-0.1, 1.4, 76)
    time = np.linspace(0, 1e-9, 101)
    ramp = np.clip(time * 2e9, 0, VDD)
    assert model.charge_spread(levels, scaled_draws(levels, [0.9, 1.0, 1.1]), time, ramp, 0.8e-9) == pytest.approx(0.1)


def test_charge_spread_weighs_the_low_part_of_the_edge():
    # Draws whose current is shifted along the wordline, as by a threshold: the same shift counts
    # for more of a charge taken on a slow edge than of one taken at the full level
    levels = np.linspace(-0.1, 1.4, 151)
    currents = np.array([np.clip(levels - 0.4 - shift, 0, None) * 50e-6 + 1e-9 for shift in (-0.02, 0.0, 0.02)])
    time = np.linspace(0, 1e-9, 1001)
    full = model.charge_spread(levels, currents, time, np.full_like(time, VDD), 1e-9)
    ramp = model.charge_spread(levels, currents, time, np.clip(time * 1.5e9, 0, VDD), 1e-9)
    assert full == pytest.approx(0.02 / 0.8, rel=1e-3)
    assert ramp > 1.5 * full


def test_bad_charge_spread_inputs_raise():
    levels = np.linspace(-0.1, 1.4, 76)
    draws = scaled_draws(levels, [0.9, 1.1])
    time = np.linspace(0, 1e-9, 101)
    ramp = np.clip(time * 2e9, 0, VDD)
    with pytest.raises(model.ModelError):
        model.charge_spread(levels, draws[:, :-1], time, ramp, 0.8e-9)
    with pytest.raises(model.ModelError):
        model.charge_spread(levels, draws, time, ramp, 2e-9)
    with pytest.raises(model.ModelError):
        model.charge_spread(levels, draws, time, ramp + 0.5, 0.8e-9)
    with pytest.raises(model.ModelError):
        model.charge_spread(levels, draws * np.nan, time, ramp, 0.8e-9)


def test_allowed_step_change_from_the_recorded_steps():
    assert model.allowed_step_change() == pytest.approx((3.65 / 2.13 - 1) / 48 + (2.90 / 2.13 - 1) * 4 / 105)


def test_drift_sigma_matches_drift_residual_over_codes():
    step, changed, offsets = 3e-3, 3.3e-3, np.linspace(-15, 15, 31) * 3e-3
    residuals = [model.drift_residual(0.0, 15 + o / step, (0.0, step), (0.0, changed)) for o in offsets]
    assert model.drift_sigma(1.0, 0.1) == pytest.approx(0.1)
    assert max(abs(r) for r in residuals) == pytest.approx(max(abs(offsets)) * 0.1)
    assert model.drift_sigma(5e-3, -0.1) == pytest.approx(0.5e-3)
    with pytest.raises(model.ModelError):
        model.drift_sigma(0.0, 0.1)


def test_split_spread_dominates_failure():
    # A split 3 sigma away, the sigma all from the split's spread, fails 0.135% of the reads
    probability = model.read_fail_probability(3e-3, 1e-9, 0.0, 1e-9, 1e-11, split_sigma=1e-3)
    assert probability == pytest.approx(1.3499e-3, rel=1e-3)
    assert model.read_fail_probability(3e-3, 1e-9, 0.0, 1e-9, 1e-11, 1e-3, drift_sigma=1e-3) > 2 * probability
    with pytest.raises(model.ModelError):
        model.read_fail_probability(3e-3, 1e-9, 0.0, 1e-9, 1e-11, split_sigma=-1e-3)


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


def bench_read(data, split, dataline, high_fall):
    time, wordline = step_wordline(2e-9)
    replica_time = np.linspace(0, 1e-9, 1001)
    return dict(data=data, t_half=0.1e-9, slope=1e10, wordline_time=time, wordline=wordline, t_sense=1e-9,
                bitline=split, dataline=dataline, high_bitline_fall=high_fall, high_dataline_fall=high_fall,
                wordline_at_sense=VDD, replica_time=replica_time, replica=VDD - 1e9 * replica_time,
                replica_wordline=np.full_like(replica_time, VDD))


def bench_draws():
    levels = np.array([-0.1, 1.4])
    return {"cell": [0.9, 1.1], "replica": [0.95, 1.05], "threshold": [0.6, 0.6],
            "levels": levels, "cell_sweep": np.array([[18e-6, 18e-6], [22e-6, 22e-6]]),
            "replica_levels": levels, "replica_sweep": np.array([[0.95e-6, 0.95e-6], [1.05e-6, 1.05e-6]]),
            "wordline": [1e-9, 1.004e-9], "replica_wordline": [0.5e-9, 0.5e-9]}


def test_worst_error_in_both_orders():
    table = flat_table(20e-6)
    block = {"table": table, "c_bitline": 10e-15, "c_dataline": 0.0, "r_mux": 0.0}
    exact = 20e-6 * 1e-9 / 10e-15
    reads = [bench_read(0, exact * 1.05, exact - 0.01, 0.01), bench_read(1, -exact * 1.25, -exact, 0.0)]
    noise = {"inoise_total": 0.4e-3, "gm": 1e-3, "ids": 1e-4, "vth": 0.35}
    forward = model_bench.figures(block, [dict(r) for r in reads], noise, 3.0, bench_draws(), VDD)
    backward = model_bench.figures(block, [dict(r) for r in reversed(reads)], noise, 3.0, bench_draws(), VDD)
    assert forward["split_error_pct"] == backward["split_error_pct"] == pytest.approx(20.0, rel=1e-3)
    assert forward["transistor_split_mv"] == backward["transistor_split_mv"] == pytest.approx(exact * 1.05e3)
    # The high side's 10 mV comes off the model's data-line split, so both reads agree
    assert forward["dl_split_error_pct"] == backward["dl_split_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert forward["model_dl_split_mv"] == pytest.approx((exact - 0.01) * 1e3)
    assert forward["trim_dnl_bound"] == 0.25


def test_split_sigma_of_the_bench_from_known_draws():
    # Two cells 10% either side in charge on a 2 V/ns fall, no replica or threshold spread, and
    # wordlines 4 ps apart (sigma 2.83 ps). The high side takes 10 mV of the low line's fall.
    block = {"table": flat_table(20e-6), "c_bitline": 10e-15, "c_dataline": 0.0, "r_mux": 0.0}
    fall = 20e-6 * 1e-9 / 10e-15
    noise = {"inoise_total": 0.4e-3, "gm": 1e-3, "ids": 1e-4, "vth": 0.35}
    draws = bench_draws()
    draws["replica_sweep"] = np.array([[1e-6, 1e-6], [1e-6, 1e-6]])
    draws["wordline"] = [1e-9, 1.004e-9]
    found = model_bench.figures(block, [bench_read(0, fall, fall - 0.01, 0.01)], noise, 3.0, draws, VDD)
    window = 4e-12 / math.sqrt(2)
    share = 0.01 / fall
    assert found["window_sigma_ps"] == pytest.approx(window * 1e12)
    assert found["cell_charge_spread_pct"] == pytest.approx(100 * 2e-6 * math.sqrt(2) / 20e-6)
    expected = math.hypot(fall * 0.1 * math.sqrt(2), (1 - share) * 20e-6 / 10e-15 * window)
    assert found["dl_split_sigma_mv"] == pytest.approx(expected * 1e3, rel=1e-3)


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() != 0


def test_step_deck_reads_its_search_through_a_link():
    body = model_bench.step_body()
    assert "./step_search.so" in body and "$ROOT" not in body
    assert not any(line.startswith(("xcell", "xprecharge")) for line in body.split("\n"))


HEADER = """* typical
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.option seed=7 method=gear reltol=1e-4
"""


def test_mismatch_header_takes_the_kit_section_and_a_fixed_seed():
    text = model_bench.mismatch_header(HEADER, seed=3)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in text and "cornerMOShv.lib mos_tt\n" in text
    assert "seed=3 " in text and "seed=7" not in text
    assert model_bench.mismatch_header(text, seed=3) == text


@pytest.mark.parametrize("header", [HEADER.replace("cornerMOSlv", "cornerMOS"), HEADER.replace("seed=7 ", "")])
def test_mismatch_header_without_its_lines_fails(header):
    with pytest.raises(model_bench.BenchFailed):
        model_bench.mismatch_header(header)


TIMING = """.subckt timing_control CLK CAL WE RBL PRE_N RPRE_N WLEN_N RWL SAE WEN CAL_CLK VDD VSS
XM1 clk_b CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM63 SAE RBL VDD VDD sg13_lv_pmos w=6u l=0.13u
+ ng=2 m=1
XM64 SAE RBL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_detect_inverter_keeps_the_devices_on_rbl():
    text = model_bench.detect_inverter(TIMING)
    lines = text.split("\n")
    assert lines[0] == ".subckt detect_inverter RBL SAE VDD VSS" and lines[-1] == ".ends"
    assert len(lines) == 4 and "ng=2" in lines[1] and "clk_b" not in text


@pytest.mark.parametrize("netlist", ["", TIMING.replace("XM64 SAE", "XM64 other"),
                                     TIMING.replace("sg13_lv_nmos", "sg13_lv_pmos")])
def test_detect_inverter_that_is_not_there_fails(netlist):
    with pytest.raises(model_bench.BenchFailed):
        model_bench.detect_inverter(netlist)


TIMING_BRANCHES = """.subckt timing_control CLK CAL WE RBL PRE_N RPRE_N WLEN_N RWL SAE WEN CAL_CLK VDD VSS
XM25 access_b clk_i VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM29 access access_b access_p1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM30 access_p1 cal_held VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM31 access access_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM32 access cal_held VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM33 WLEN_N access VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XM34 WLEN_N access VSS VSS sg13_lv_nmos
+ w=2u l=0.13u ng=1 m=1
C3 WLEN_N VSS 8f m=1
.ends
"""


def test_timing_branch_keeps_the_devices_from_access_b_to_wlen_n():
    text = model_bench.timing_branch(TIMING_BRANCHES, "wordline_enable", model_bench.WORDLINE_ENABLE,
                                     ["access_b", "cal_held", "wlen_n", "vdd", "vss"])
    lines = text.split("\n")
    assert lines[0] == ".subckt wordline_enable access_b cal_held wlen_n vdd vss" and lines[-1] == ".ends"
    assert [line.split()[0] for line in lines[1:-1]] == ["XM29", "XM30", "XM31", "XM32", "XM33", "XM34", "C3"]
    assert "w=2u" in lines[6]


@pytest.mark.parametrize("netlist", ["", TIMING_BRANCHES.replace("XM30 access_p1 cal_held", "XM30 access_p1 we"),
                                     TIMING_BRANCHES.replace("XM33 WLEN_N", "XM33 other").replace("XM34 WLEN_N", "XM34 other")
                                     .replace("C3 WLEN_N", "C3 other")])
def test_timing_branch_with_another_input_or_without_its_output_fails(netlist):
    with pytest.raises(model_bench.BenchFailed):
        model_bench.timing_branch(netlist, "wordline_enable", model_bench.WORDLINE_ENABLE,
                                  ["access_b", "cal_held", "wlen_n", "vdd", "vss"])


CELL = """.subckt bitcell BL BLB WL VDD VSS
XM5 BL WL Q VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XM6 BLB WL QB VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XM1 Q QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
C3 WL VSS 0.4f m=1
.ends
"""


def test_gate_load_multiplies_the_gated_devices_without_mismatch():
    text = model_bench.gate_load(CELL, "bitcell", "wl", model_bench.CELL_LEVELS, 16, "wordline_load")
    assert text.split("\n") == [
        ".subckt wordline_load wl vdd vss",
        "XM5 vdd wl vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16 mm_ok=0",
        "XM6 vdd wl vdd vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16 mm_ok=0",
        "C3 wl vss 0.4f m=16",
        ".ends"]


@pytest.mark.parametrize("netlist", ["", CELL.replace("WL Q VSS", "WL X VSS"), CELL.replace(" WL ", " WLX ")])
def test_gate_load_with_a_node_left_open_or_no_device_fails(netlist):
    with pytest.raises(model_bench.BenchFailed):
        model_bench.gate_load(netlist, "bitcell", "wl", model_bench.CELL_LEVELS, 16, "wordline_load")


def test_access_source_follows_the_fall():
    # A fall from 1.2 V to 0 between 2.0 and 2.1 ns, after a start at 1 ns
    time = np.linspace(0, 4e-9, 4001)
    level = np.clip(VDD - (time - 2e-9) * VDD / 0.1e-9, 0, VDD)
    line, zero = model_bench.access_source(time, level, 1e-9, VDD)
    assert zero == pytest.approx(2e-9 + 0.05 * 0.1e-9 - model_bench.ACCESS_LEAD, abs=1e-14)
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    assert values[:2] == pytest.approx([0.0, VDD])
    assert values[2:4] == pytest.approx([model_bench.ACCESS_LEAD, 0.95 * VDD])
    assert values[-2:] == pytest.approx([model_bench.ACCESS_LEAD + 0.09e-9, 0.05 * VDD], abs=1e-13)
    with pytest.raises(model_bench.BenchFailed):
        model_bench.access_source(time, level, 3e-9, VDD)


def test_driver_delays_from_known_edges():
    time = np.linspace(0, 1e-9, 1001)
    waves = {"time": time, "wl0": np.clip((time - 0.4e-9) * 12e9, 0, VDD), "wl1": np.clip((time - 0.41e-9) * 12e9, 0, VDD)}
    assert list(model_bench.driver_delays(waves, VDD, "wl", count=2)) == pytest.approx([0.45e-9, 0.46e-9])
    waves["wl1"] = np.zeros_like(time)
    with pytest.raises(model_bench.BenchFailed):
        model_bench.driver_delays(waves, VDD, "wl", count=2)


def test_swept_currents_are_drawn_from_the_source():
    waves = {"i(vcell0)": np.array([-1e-6, -2e-6]), "i(vcell1)": np.array([-3e-6, -4e-6])}
    assert model_bench.swept_currents(waves, "cell", count=2).tolist() == [[1e-6, 2e-6], [3e-6, 4e-6]]
    with pytest.raises(model_bench.BadData):
        model_bench.swept_currents(waves, "cell", count=3)


def test_thresholds_from_a_known_sweep():
    sweep = np.linspace(0.2, 1.1, 91)
    waves = {"v-sweep": sweep, "sae0": np.interp(sweep, [0.2, 0.63, 0.64, 1.1], [VDD, VDD, 0, 0]),
             "sae1": np.clip(VDD / 2 - 10 * (sweep - 0.6), 0, VDD)}
    assert list(model_bench.thresholds(waves, VDD, count=2)) == pytest.approx([0.635, 0.6], abs=1e-6)
    waves["sae1"] = np.full_like(sweep, VDD)
    with pytest.raises(model_bench.BenchFailed):
        model_bench.thresholds(waves, VDD, count=2)


def test_replica_slope_and_top_of_a_known_ramp():
    time = np.linspace(0, 1e-9, 1001)
    line = np.minimum(1.25, 1.6 - 8e9 * time)
    top, slope, detect = model_bench.replica_slope(time, line, 0.67)
    assert top == pytest.approx(1.25) and slope == pytest.approx(8e9, rel=1e-6)
    assert detect == pytest.approx((1.6 - 0.67) / 8e9, rel=1e-6)
    with pytest.raises(model_bench.BenchFailed):
        model_bench.replica_slope(time, np.full_like(time, VDD), 0.67)


def test_high_side_fall_from_its_peak():
    time = np.linspace(0, 1e-9, 101)
    line = VDD + np.interp(time, [0, 0.3e-9, 1e-9], [0.0, 0.048, 0.024])
    assert model_bench.high_fall(time, line, time <= 1e-9, 1e-9) == pytest.approx(0.024)
    with pytest.raises(model_bench.BenchFailed):
        model_bench.high_fall(time, line, time < 0, 1e-9)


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

