import numpy as np
import pytest

from secalis import macro, pattern, recalibration
from test_macro_figures import square

VDD = 1.2
NS = 1e-9
STEP = 0.05 * NS


def synthetic(cycles, reset_cycle, changed=(), reset_word=None, recalibrated=True):
    """Waves in which each read drives DOUT to the word that the array holds; changed lists
    addresses whose word reads inverted after the reset."""
    stop = pattern.rise_ns(len(cycles) + 1) * NS
    time = np.arange(0, stop, STEP)
    rises = [pattern.rise_ns(index) * NS for index in range(len(cycles) + 1)]
    waves = {"time": time, "clk": square(time, [edge for rise in rises for edge in (rise, rise + 10 * NS)], 0)}

    points = recalibration.reset_points(reset_cycle)
    waves["rst_n"] = np.interp(time, [when * NS for when, _ in points], [level * VDD for _, level in points])
    fall = pattern.rise_ns(reset_cycle) + recalibration.RESET_FALL_NS + 0.2
    done = [pattern.rise_ns(7) * NS + 5 * NS, fall * NS]
    if recalibrated:
        done.append(pattern.rise_ns(reset_cycle + 8) * NS + 5 * NS)
    waves["cal_done"] = square(time, done, 0)

    sae_edges, levels = [], {bit: [] for bit in range(4)}
    for index, cycle in enumerate(cycles):
        if cycle.write:
            continue
        word = cycle.data
        if cycle.group == "after" and cycle.row in changed:
            word ^= 0b1111
        if cycle.group == "after" and cycle.row == recalibration.RESET_ADDRESS and reset_word is not None:
            word = reset_word
        sae_edges += [rises[index] + 0.8 * NS, rises[index] + 3 * NS]
        for bit in range(4):
            levels[bit].append((rises[index] + 1.5 * NS, word >> bit & 1))
    waves["sae"] = square(time, sae_edges, 0)
    for bit in range(4):
        dout = np.zeros_like(time)
        for when, level in levels[bit]:
            dout[time >= when] = level * VDD
        waves[f"dout{bit}"] = dout
        waves[f"dl{bit}"] = np.full_like(time, VDD)
        waves[f"dlb{bit}"] = np.full_like(time, VDD - 0.1)
    for pair in range(16):
        waves[f"bl{pair}"] = np.full_like(time, VDD)
        waves[f"blb{pair}"] = np.full_like(time, VDD - 0.2)
    return waves


@pytest.fixture(scope="module")
def plan():
    return recalibration.sequence()


def test_reset_falls_inside_a_write_and_rises_a_cycle_later(plan):
    cycles, reset_cycle = plan
    assert cycles[reset_cycle].write
    points = recalibration.reset_points(reset_cycle)
    fall = [when for (when, level), (_, before) in zip(points[1:], points) if level == 0 and before == 1]
    rise = [when for (when, level), (_, before) in zip(points[1:], points) if level == 1 and before == 0]
    assert pattern.rise_ns(reset_cycle) < fall[0] < pattern.rise_ns(reset_cycle) + pattern.PERIOD_NS / 2
    assert pattern.rise_ns(reset_cycle + 1) < rise[-1] < pattern.rise_ns(reset_cycle + 2)


def test_writes_are_asked_for_through_the_recalibration(plan):
    cycles, reset_cycle = plan
    asked = cycles[reset_cycle + 1:reset_cycle + 1 + recalibration.RECALIBRATION_CYCLES]
    assert all(cycle.write and cycle.row != recalibration.RESET_ADDRESS for cycle in asked)
    assert all(cycle.data == pattern.checkerboard_word(cycle.row, inverse=True) for cycle in asked)
    after = [cycle.row for cycle in cycles if cycle.group == "after"]
    assert sorted(after) == list(range(pattern.WORDS))


def test_words_from_bits():
    records = [{"row": 3, "bit": 0, "read": 1}, {"row": 3, "bit": 2, "read": 1},
               {"row": 7, "bit": 3, "read": 1}, {"row": 7, "bit": 1, "read": 0}]
    assert recalibration.words(records) == {3: 0b0101, 7: 0b1000}


def test_array_kept(plan):
    found = recalibration.figures(synthetic(*plan), VDD)
    assert found["errors_before"] == 0
    assert found["words_changed"] == 0
    assert found["reset_write_old_bits"] == 4
    assert found["reset_write_new_bits"] == 0
    assert found["recalibration_cycles"] == 7


def test_changed_words_and_a_completed_reset_write_are_counted(plan):
    written = recalibration.write(recalibration.RESET_ADDRESS).data
    found = recalibration.figures(synthetic(*plan, changed=(2, 9), reset_word=written), VDD)
    assert found["words_changed"] == 2
    assert found["reset_write_new_bits"] == 4


def test_half_written_reset_word(plan):
    old = pattern.checkerboard_word(recalibration.RESET_ADDRESS)
    found = recalibration.figures(synthetic(*plan, reset_word=old ^ 0b0011), VDD)
    assert (found["reset_write_new_bits"], found["reset_write_old_bits"]) == (2, 2)


def test_no_recalibration_prints_no_cycles(plan):
    assert "recalibration_cycles" not in recalibration.figures(synthetic(*plan, recalibrated=False), VDD)


def test_missing_vector_fails(plan):
    waves = synthetic(*plan)
    del waves["dout2"]
    with pytest.raises(macro.BadData):
        recalibration.figures(waves, VDD)


def test_stimulus_and_states_are_decks():
    text = recalibration.stimulus()
    assert text.count("vrst_n_source") == 1 and ".param tstop=" in text
    assert recalibration.states().count(".ic ") == 64
