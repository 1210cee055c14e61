import pytest

from secalis import read_variation
from secalis.model_bench import BenchFailed


def fake_read(dataline, bitline, high_fall=0.02):
    return {"dataline": dataline, "bitline": bitline, "high_dataline_fall": high_fall}


def test_figures_take_the_least_split_of_either_sign():
    found = read_variation.figures([fake_read(0.07, 0.19), fake_read(-0.065, -0.18, 0.025)])
    assert found["dl_split_mv"] == pytest.approx(65.0)
    assert found["bl_split_mv"] == pytest.approx(180.0)
    assert found["high_dl_fall_mv"] == pytest.approx(25.0)
    assert found["read1_dl_mv"] == pytest.approx(-65.0)


def write_run(folder, corner, splits):
    for sample, (first, second) in enumerate(splits, 1):
        log = folder / "spec" / "read" / f"{corner}_sample_{sample}" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"read0_dl_mv = {first}\nread1_dl_mv = {second}\n")
    model = folder / "spec" / "model" / corner / "command.log"
    model.parent.mkdir(parents=True)
    model.write_text("read0_model_dl_mv = 80\nread0_dl_sigma_mv = 8\nread1_model_dl_mv = -78\nread1_dl_sigma_mv = 7\n"
                     "trim_step_mv = 2\ntrim_dnl_bound = 0.25\nnoise_sigma_mv = 0.4\noffset_before_model_mv = 5\n"
                     "drift_sigma_mv = 1\n")


def test_table_sets_the_samples_beside_the_model(tmp_path):
    write_run(tmp_path, "slow_cold", [(70, -60), (90, -80)])
    write_run(tmp_path, "fs_hot", [(60, -50), (62, -52), (64, -54)])
    lines = read_variation.table(tmp_path).split("\n")
    assert lines[2].startswith("| slow_cold | 0 | 2 | 80.0 | 14.14 | 70.0 | 80.0 | 8.00 | ")
    assert lines[3].startswith("| slow_cold | 1 | 2 | 70.0 | 14.14 | 60.0 | 78.0 | 7.00 | ")
    assert lines[4].startswith("| fs_hot | 0 | 3 | 62.0 | 2.00 | 60.0 | 80.0 | 8.00 | ")


def test_table_probability_follows_the_spread(tmp_path):
    # Both corners' row 0 have a model mean of 80 mV; the samples' sigma of 14.14 mV at slow_cold
    # puts its mean 5.6 sigma from zero, which fails far more often than the model's 10 sigma
    write_run(tmp_path, "slow_cold", [(70, -60), (90, -80)])
    write_run(tmp_path, "fs_hot", [(60, -50), (62, -52), (64, -54)])
    cells = read_variation.table(tmp_path).split("\n")[2].strip("|").split("|")
    predicted, sampled = float(cells[8]), float(cells[9])
    assert 1e-30 < predicted < 1e-20 and 1e-9 < sampled < 1e-7


def test_table_without_a_corner_or_a_figure_fails(tmp_path):
    write_run(tmp_path, "slow_cold", [(70, -60), (90, -80)])
    with pytest.raises(BenchFailed):
        read_variation.table(tmp_path)
    write_run(tmp_path, "fs_hot", [(60, -50), (62, -52)])
    (tmp_path / "spec" / "read" / "fs_hot_sample_2" / "command.log").write_text("read0_dl_mv = 62\n")
    with pytest.raises(BenchFailed):
        read_variation.table(tmp_path)


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert read_variation.main([]) != 0
    assert read_variation.main(["table"]) == 2
