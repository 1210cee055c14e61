import subprocess

import pytest

from secalis import temperature_drift
from secalis.command import RunFailed

HEADER = """* run at tt, 1.2 V, -20 C
.option seed=3 method=gear reltol=1e-4
.temp -20
.param vdd=1.2
"""


# HEADER AT THE READ TEMPERATURE
def test_read_header_takes_the_read_temperature_and_keeps_the_rest():
    text = temperature_drift.at_temperature(HEADER, 85.0)
    assert ".temp 85\n" in text and ".temp -20" not in text
    assert ".option seed=3 method=gear reltol=1e-4" in text and ".param vdd=1.2" in text


def test_header_without_a_temperature_fails():
    with pytest.raises(RunFailed):
        temperature_drift.at_temperature(HEADER.replace(".temp -20\n", ""), 85.0)


def test_header_with_two_temperatures_fails():
    with pytest.raises(RunFailed):
        temperature_drift.at_temperature(HEADER + ".temp 27\n", 85.0)


# DECK
def test_deck_reads_calibrator_and_search_from_the_run_folder(tmp_path):
    text = temperature_drift.deck_text(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert f'.include "{tmp_path / "header.spice"}"' in text
    assert ".include calibrator.spice" in text and "../design/calibrator.spice" not in text
    assert 'simulation="./offset_search.so"' in text and "$ROOT" not in text


def test_deck_that_moved_its_calibrator_fails(tmp_path, monkeypatch):
    deck = tmp_path / "offset.sp"
    deck.write_text("title\n.include ../design/other.spice\n")
    monkeypatch.setattr(temperature_drift, "DECK", deck)
    with pytest.raises(RunFailed):
        temperature_drift.deck_text(tmp_path / "header.spice", tmp_path / "cells.spice")


# HELD CODE
def test_hold_module_gives_the_code_to_every_amplifier(tmp_path):
    bench = tmp_path / "hold_tb.sv"
    bench.write_text("""`timescale 1ps/1ps
module hold_tb;
  logic [5:0] inputs = '0;
  logic [21:0] outputs;
  trim_hold_cosim #(.CODE(13)) dut (.inputs(inputs), .outputs(outputs));
  initial begin
    #1 $display("outputs = %b", outputs);
    inputs[0] = 1'b1;
    #1 inputs[0] = 1'b0;
    #1 $display("outputs = %b", outputs);
    $finish;
  end
endmodule
""")
    image = tmp_path / "hold.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(temperature_drift.HOLD)], check=True)
    shown = subprocess.run(["vvp", str(image)], capture_output=True, text=True, check=True).stdout
    assert shown.count("outputs = 10" + "01101" * 4) == 2
