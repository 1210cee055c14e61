import numpy as np
import pytest

from secalis import macro, pattern

VDD = 1.2
NS = 1e-9
STEP = 0.02 * NS


def square(time, edges, start_level, edge=0.05 * NS):
    """A 0-to-VDD signal that toggles at each listed time."""
    points_t, points_v, level = [0.0], [start_level * VDD], start_level
    for when in sorted(edges):
        points_t += [when - edge / 2, when + edge / 2]
        points_v += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    points_t.append(time[-1])
    points_v.append(level * VDD)
    return np.interp(time, points_t, points_v)


def pulses(time, windows, depth):
    """VDD with a drop of depth inside each (start, stop) window."""
    level = np.full_like(time, VDD)
    for start, stop in windows:
        level[(time >= start) & (time < stop)] -= depth
    return level


def synthetic(part, access_ns=1.5, split_v=0.12, dead_bits=(), late=None, swap=None, codes=(15, 16, 15, 16),
              bitline_split_v=0.16, wide=None, dip=None):
    """Waves of one working part of the macro bench; the options break it in one way each."""
    time = np.arange(0, pattern.stop_ns(part) * NS, STEP)
    rises = [pattern.rise_ns(index) * NS for index in range(len(pattern.sequence(part)) + 1)]
    waves = {"time": time}
    waves["clk"] = square(time, [edge for rise in rises for edge in (rise, rise + 10 * NS)], 0)
    waves["rst_n"] = square(time, [pattern.RESET_RELEASE_NS * NS], 0)
    waves["cal_done"] = square(time, [171 * NS], 0)

    sae_edges, outputs = [], {bit: [] for bit in range(4)}
    level = {bit: 0 for bit in range(4)}
    for index, cycle in enumerate(pattern.sequence(part)):
        rise = rises[index]
        if not cycle.write or index < pattern.PATTERN_START_CYCLE:
            sae_edges += [rise + 0.8 * NS, rise + 10 * NS]
        if cycle.write:
            continue
        for bit in range(4):
            source = swap[bit] if swap else bit
            want = cycle.data >> source & 1
            delay = access_ns + (late[1] if late and late[0] == index else 0)
            if want != level[bit] and bit not in dead_bits:
                outputs[bit].append(rise + delay * NS)
                level[bit] = want
    waves["sae"] = square(time, sae_edges, 0)
    for bit in range(4):
        waves[f"dout{bit}"] = square(time, outputs[bit], 0)
        waves[f"dl{bit}"] = np.full_like(time, VDD)
        waves[f"dlb{bit}"] = np.full_like(time, VDD - split_v)
        if wide:
            waves[f"dlb{bit}"] -= pulses(time, [(rises[wide[0]], rises[wide[0]] + 10 * NS)], -wide[1]) - VDD

    # Only the selected pair splits, so a wrong column shows as no split
    windows = {pair: [] for pair in range(16)}
    dips = {pair: [] for pair in range(16)}
    for index, cycle in enumerate(pattern.sequence(part)):
        if cycle.write:
            continue
        for bit in range(4):
            pair = 4 * bit + cycle.column
            windows[pair].append((rises[index], rises[index] + 10 * NS))
            if dip and dip[0] == index:
                dips[pair].append((rises[index] + 1.0 * NS, rises[index] + 1.3 * NS))
    for pair in range(16):
        waves[f"bl{pair}"] = pulses(time, dips[pair], dip[1] if dip else 0)
        waves[f"blb{pair}"] = pulses(time, windows[pair], bitline_split_v)
    for amplifier, code in enumerate(codes):
        for bit in range(5):
            waves[f"trim{amplifier * 5 + bit}"] = np.full_like(time, VDD * (code >> bit & 1))
    waves["i(vdd)"] = np.full_like(time, -120e-6)
    for source, current in BRANCHES.items():
        waves[f"i({source})"] = np.full_like(time, current)
    return waves


# Unequal branch currents, so that a group read from another's branch shows
BRANCHES = {"vsupply_array": 4e-6, "vsupply_column": 11e-6, "vsupply_amp": 60e-6, "vsupply_periphery": 37e-6,
            "vsupply_controller": 2e-6}


def both(broken=None, **options):
    """Waves of both parts, with the options applied to the part named broken, or to both."""
    return {part: synthetic(part, **(options if broken in (None, part) else {})) for part in pattern.PARTS}


@pytest.fixture(scope="module")
def good():
    return macro.figures(both(), VDD)


def test_crossings_interpolate_and_pick_direction():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert macro.crossings(time, value, 0.25) == pytest.approx([0.25, 1.75])
    assert macro.crossings(time, value, 0.25, rising=True) == pytest.approx([0.25])
    assert macro.crossings(time, value, 0.25, rising=False) == pytest.approx([1.75])


def test_average_of_a_ramp():
    time = np.linspace(0, 4, 401)
    assert macro.average(time, time, 1.0, 3.0) == pytest.approx(2.0)
    assert macro.average(time, 2 * time, 1.0, 3.0) == pytest.approx(4.0)


def test_working_macro(good):
    assert good["bits_correct"] == 128
    assert good["walk_errors"] == 0
    assert good["access_ns"] == pytest.approx(1.5, abs=0.03)
    assert good["split_mv"] == pytest.approx(120, abs=1)
    assert good["supply_ua"] == pytest.approx(120, rel=1e-3)
    assert good["cal_cycles"] == 7
    assert good["cal_sae_missed"] == 0
    assert good["trim_off_mid"] == 0


def test_dead_read_path_fails_every_bit_it_holds():
    found = macro.figures(both(dead_bits=(2,)), VDD)
    assert found["checkerboard_errors"] == 32
    assert found["bits_correct"] < 128 - 32


@pytest.mark.parametrize("part", list(pattern.PARTS))
def test_swapped_data_bits_fail_the_walk_of_either_part(part):
    found = macro.figures(both(part, swap=(3, 1, 2, 0)), VDD)
    assert found["walk_errors"] > 0
    assert found["bits_correct"] < 128


@pytest.mark.parametrize("part", list(pattern.PARTS))
def test_access_is_the_worst_read_in_either_part(part):
    found = macro.figures(both(part, late=(30, 1.2)), VDD)
    assert found["access_ns"] == pytest.approx(2.7, abs=0.03)


def test_split_is_the_smallest():
    assert macro.figures(both(split_v=0.06), VDD)["split_mv"] == pytest.approx(60, abs=1)
    assert macro.figures(both("inverse", split_v=0.06), VDD)["split_mv"] == pytest.approx(60, abs=1)


def test_bitline_split_is_on_the_selected_pair():
    found = macro.figures(both(bitline_split_v=0.09), VDD)
    assert found["bl_split_mv"] == pytest.approx(90, abs=1)
    assert found["bl_split_max_mv"] == pytest.approx(90, abs=1)
    assert found["bl_dip_mv"] == pytest.approx(0, abs=1)


@pytest.mark.parametrize("part", list(pattern.PARTS))
def test_split_max_is_the_largest_in_either_part(part):
    found = macro.figures(both(part, wide=(30, 0.1)), VDD)
    assert found["split_max_mv"] == pytest.approx(220, abs=1)
    assert found["split_mv"] == pytest.approx(120, abs=1)


@pytest.mark.parametrize("part", list(pattern.PARTS))
def test_dip_of_the_high_bitline_after_sae(part):
    assert macro.figures(both(part, dip=(30, 0.3)), VDD)["bl_dip_mv"] == pytest.approx(300, abs=2)


def test_trim_far_from_mid_code():
    assert macro.figures(both(codes=(0, 16, 15, 31)), VDD)["trim_off_mid"] == 15
    assert macro.figures(both(codes=(15, 16, 12, 16)), VDD)["trim_off_mid"] == 3
    assert macro.figures(both("inverse", codes=(15, 16, 12, 16)), VDD)["trim_off_mid"] == 3


def test_codes_that_differ_between_the_parts_are_counted(good):
    assert good["trim_parts_differ"] == 0
    assert macro.figures(both("inverse", codes=(15, 16, 12, 17)), VDD)["trim_parts_differ"] == 2


def test_supply_branches_and_energy(good):
    assert good["energy_pj"] == pytest.approx(120e-6 * VDD * 20e-9 * 1e12)
    assert good["supply_array_ua"] == pytest.approx(4)
    assert good["supply_column_ua"] == pytest.approx(11)
    assert good["supply_amplifiers_ua"] == pytest.approx(60)
    assert good["supply_periphery_ua"] == pytest.approx(37)
    assert good["supply_controller_ua"] == pytest.approx(2)
    assert good["energy_amplifiers_pj"] == pytest.approx(60e-6 * VDD * 20e-9 * 1e12)
    assert good["energy_periphery_pj"] == pytest.approx(37e-6 * VDD * 20e-9 * 1e12)


def test_branch_current_inside_the_macro_keeps_its_source():
    assert macro._plain("i(v.xmacro.vsupply_amp)") == "i(vsupply_amp)"


def test_missing_branch_fails():
    parts = both()
    del parts["inverse"]["i(vsupply_column)"]
    with pytest.raises(macro.BadData):
        macro.figures(parts, VDD)


def test_read_waves_round_trip(tmp_path):
    path = tmp_path / "macro.dat"
    path.write_text("time v(clk) xmacro.xcore.dl0 i(vdd)\n0 0 1.2 -1e-6\n1e-9 1.2 1.1 -2e-6\n")
    waves = macro.read_waves(path)
    assert set(waves) == {"time", "clk", "dl0", "i(vdd)"}
    assert waves["dl0"][1] == pytest.approx(1.1)


@pytest.mark.parametrize("text", ["", "time clk\n", "time clk\n0 0\n1e-9 x\n", "time clk\n0 0\n1e-9\n",
                                  "clk time\n0 0\n1 1\n", "time clk\n1 0\n0 1\n", "time clk\n0 nan\n1 1\n"])
def test_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "macro.dat"
    path.write_text(text)
    with pytest.raises(macro.BadData):
        macro.read_waves(path)


def test_missing_file_part_and_vector_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert macro.main([str(tmp_path)]) == 1
    parts = both()
    del parts["inverse"]
    with pytest.raises(macro.BadData):
        macro.figures(parts, VDD)
    parts = both()
    del parts["checkerboard"]["sae"]
    with pytest.raises(macro.BadData):
        macro.figures(parts, VDD)


def test_each_part_is_read_from_its_own_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    names = ["clk", "rst_n", "cal_done", "sae", "i(vdd)"] + [f"{kind}{bit}" for bit in range(4) for kind in ("dout", "dl", "dlb")]
    names += [f"i({source})" for source in BRANCHES]
    names += [f"{kind}{pair}" for pair in range(16) for kind in ("bl", "blb")] + [f"trim{line}" for line in range(20)]
    for part, waves in both().items():
        (tmp_path / part).mkdir()
        rows = np.column_stack([waves["time"][::5]] + [waves[name][::5] for name in names])
        np.savetxt(tmp_path / part / macro.DATA_FILE, rows, header=" ".join(["time"] + names), comments="")
    assert macro.main([str(tmp_path)]) == 0
    assert "bits_correct = 128" in capsys.readouterr().out


@pytest.mark.parametrize("part", list(pattern.PARTS))
def test_pattern_flips_every_checked_read(part):
    previous = None
    for cycle in pattern.sequence(part):
        if not cycle.write and cycle.group == part:
            assert previous is not None and cycle.data == previous ^ 0b1111
        if not cycle.write:
            previous = cycle.data
    checked = [cycle for cycle in pattern.sequence(part) if cycle.group == part]
    assert {cycle.row for cycle in checked} == set(range(16))
    assert {cycle.column for cycle in checked} == set(range(4))


def test_parts_write_the_checkerboard_then_its_inverse_over_the_other():
    words = {part: {cycle.address: cycle.data for cycle in pattern.sequence(part) if cycle.group == part} for part in pattern.PARTS}
    assert len(words["checkerboard"]) == 16 and words["checkerboard"].keys() == words["inverse"].keys()
    assert all(words["checkerboard"][address] ^ words["inverse"][address] == 0b1111 for address in words["inverse"])
    for part in pattern.PARTS:
        written = pattern.written_cells(part)
        assert len(written) == 64
        for (row, column), value in written.items():
            assert pattern.initial_value(part, row, column) == 1 - value
        after = {(row, column): written.get((row, column), pattern.initial_value(part, row, column))
                 for row in range(pattern.ROWS) for column in range(pattern.COLUMNS)}
        inverse = part == "inverse"
        assert all(value == (row + column + inverse) % 2 for (row, column), value in after.items())
    walks = [sorted((cycle.row, cycle.column) for cycle in pattern.sequence(part) if cycle.group == "walk") for part in pattern.PARTS]
    assert walks[0] != walks[1] and len(walks[0]) == len(walks[1]) == 4


def test_storage_node_names_keep_their_cell():
    assert macro._plain("v(xmacro.xarray.xcell_5_2_q)") == "cell_5_2.q"
    assert macro._plain("xmacro.xarray.xcell_5_12_qb") == "cell_5_12.qb"
    assert macro._plain("v(xcell_0_0.q)") == "cell_0_0.q"
    assert macro._plain("xmacro.xcore.dl0") == "dl0"


def test_droop_of_the_selected_cells_high_node():
    parts = both()
    waves = parts["inverse"]
    time = waves["time"]
    reads = [index for index, cycle in enumerate(pattern.sequence("inverse")) if not cycle.write and cycle.row == 5]
    for column in range(16):
        waves[f"cell_5_{column}.q"] = np.full_like(time, VDD)
        waves[f"cell_5_{column}.qb"] = np.zeros_like(time)
    index = reads[-1]
    cycle = pattern.sequence("inverse")[index]
    start = pattern.rise_ns(index) * NS
    waves[f"cell_5_{4 + cycle.column}.q"] = pulses(time, [(start + 1.0 * NS, start + 1.2 * NS)], 0.04)
    assert macro.figures(parts, VDD)["cell_droop_mv"] == pytest.approx(40, abs=1)
    assert "cell_droop_mv" not in macro.figures(both(), VDD)


@pytest.mark.parametrize("part", list(pattern.PARTS))
def test_parts_without_the_walk_end_after_the_checked_reads(part):
    full, short = pattern.sequence(part), pattern.sequence(part, walk=False)
    assert full[:len(short)] == short
    assert short[-1].group == part
    assert not any(cycle.group == "walk" for cycle in short)
    assert pattern.stop_ns(part, walk=False) < pattern.stop_ns(part)
    assert "tstop=" in pattern.stimulus(part, walk=False)


def test_walk_only_at_typical():
    assert pattern.walks_at("typical")
    assert not any(pattern.walks_at(corner) for corner in ("slow_cold", "fast_hot", "sf_cold", "fs_hot"))


def test_figures_without_the_walk():
    parts = {part: synthetic(part) for part in pattern.PARTS}
    found = macro.figures(parts, VDD, walk=False)
    assert found["bits_correct"] == 128
    assert "walk_errors" not in found
    # A dead read path still fails every checked bit that it holds
    parts["checkerboard"] = synthetic("checkerboard", dead_bits=(2,))
    assert macro.figures(parts, VDD, walk=False)["bits_correct"] < 128
