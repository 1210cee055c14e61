import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "reset"
SOURCES = ["benches/trim_calibrator_reset_tb.sv", "rtl/trim_calibrator.sv"]


def run_reset_test(folder, patch=None):
    # The reset test on its own copy of the RTL, with a deliberate test bug applied when given
    for source in SOURCES:
        (folder / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, folder / source)
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / patch)], cwd=folder, check=True)

    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "reset_tb.vvp", *SOURCES], cwd=folder, check=True)
    run = subprocess.run(["vvp", "-N", "reset_tb.vvp"], cwd=folder, capture_output=True, text=True)
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", run.stdout, re.M)}
    return run.returncode, figures, run.stdout + run.stderr


def test_clean_controller_has_no_unknown_output(tmp_path):
    status, figures, log = run_reset_test(tmp_path)
    assert status == 0, log
    assert figures["unknown_outputs"] == 0, log
    assert figures["output_samples"] == 22 * figures["sample_times"] > 0, log


@pytest.mark.parametrize("patch", ["cal_done_without_reset.patch", "trim_code_without_reset.patch"])
def test_register_without_reset_is_counted(tmp_path, patch):
    status, figures, log = run_reset_test(tmp_path, patch)
    assert status == 0, log
    assert figures["unknown_outputs"] > 0, log


def test_hidden_unknown_step_fails_the_run(tmp_path):
    # Icarus reads the unknown step as no match, so the outputs stay known and only the exit status tells
    status, figures, log = run_reset_test(tmp_path, "step_without_reset.patch")
    assert status != 0, log
    assert "never finished the search" in log
