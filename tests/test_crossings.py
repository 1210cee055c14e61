from secalis import crossings

CONFIG = """
kind = "models"

[[corner]]
name = "slow_hot"

[[corner]]
name = "fast_low"

[[bench]]
name = "standby"
"""


def write_run(folder, corner, code, lines):
    (folder / "standby").mkdir(exist_ok=True)
    (folder / "standby" / f"{corner}.log").write_text("\n".join(lines) + "\n")
    (folder / "standby" / f"{corner}.rc").write_text(f"{code}\n")


def test_names(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    assert crossings.names(config, "corner") == ["slow_hot", "fast_low"]
    assert crossings.names(config, "bench") == ["standby"]


def test_met_rows_are_clean(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    for corner in ("slow_hot", "fast_low"):
        write_run(tmp_path, corner, 0, [f"standby {corner}: supply=-1e-07, array_ua=0.1",
                                        "row standby_current, met on the schematic: 0.1 uA"])
    text, clean = crossings.table(config, tmp_path, ["standby"])
    assert clean
    assert "| standby | fast_low | supply = -1e-07, array_ua = 0.1 |" in text


def test_missed_row_and_failed_run(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    write_run(tmp_path, "slow_hot", 0, ["standby slow_hot: array_ua=0.9",
                                        "row standby_current, missed on the schematic: 0.9 uA"])
    text, clean = crossings.table(config, tmp_path, ["standby"])
    assert not clean
    assert "standby_current missed on the schematic | ran |" in text
    write_run(tmp_path, "fast_low", 1, ["standby fast_low: array_ua=0.0001",
                                        "row standby_current, not measured: array_ua is 0.0001"])
    text, clean = crossings.table(config, tmp_path, ["standby"])
    assert not clean
    assert "failed, exit 1" in text


def test_run_without_log(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    text, clean = crossings.table(config, tmp_path, ["standby"])
    assert not clean
    assert text.count("not run") == 2
