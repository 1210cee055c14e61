import pytest

from secalis import command, macro_bench


@pytest.fixture
def fake(monkeypatch, tmp_path):
    """ngspice stand-in: each call takes the next outcome, writes a log, and a waveform file where
    it succeeds."""
    outcomes, decks = [], []

    def ngspice(name, folder):
        decks.append((folder / "run.sp").read_text())
        outcome = outcomes.pop(0)
        (folder / "run.log").write_text(f"run {len(decks)}\n{outcome or ''}\n")
        if outcome:
            # ngspice exits with 1 after a stop, and the bench reports the exit code
            raise command.RunFailed(f"{name}: ngspice: exit code 1")
        (folder / "macro.dat").write_text("time v(clk)\n0 0\n1 1\n")

    monkeypatch.setattr(command, "ngspice", ngspice)
    monkeypatch.setattr(command, "controller_in", lambda folder: None)
    return outcomes, decks, tmp_path / "checkerboard"


def run(folder):
    return macro_bench.run_part_or_fall_back("checkerboard", folder, "header.spice", "cells.spice")


def test_trapezoidal_part_that_runs(fake):
    outcomes, decks, folder = fake
    outcomes += [None]
    assert run(folder) is False
    assert len(decks) == 1 and macro_bench.STEPS in decks[0]


def test_stopped_part_runs_again_with_gear(fake):
    outcomes, decks, folder = fake
    outcomes += ["doAnalyses: TRAN:  Timestep too small; time = 1.6e-07", None]
    assert run(folder) is True
    assert macro_bench.STEPS in decks[0] and macro_bench.STEPS not in decks[1]
    assert macro_bench.FALLBACK_STEPS in decks[1]
    assert folder.with_name("checkerboard_trapezoidal.log").read_text().startswith("run 1\n")


def test_other_failures_do_not_fall_back(fake):
    outcomes, decks, folder = fake
    outcomes += ["Error: unknown subckt"]
    with pytest.raises(command.RunFailed):
        run(folder)
    assert len(decks) == 1


def test_a_stop_with_gear_as_well_fails(fake):
    outcomes, decks, folder = fake
    outcomes += ["timestep too small", "timestep too small"]
    with pytest.raises(command.RunFailed):
        run(folder)
    assert len(decks) == 2
