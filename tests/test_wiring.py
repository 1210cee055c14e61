from pathlib import Path

import pytest

from secalis import wiring

CASE = Path(__file__).parent / "cases" / "wiring" / "pair.spice"


def lines(text=None):
    return wiring.subckt_lines(CASE.read_text() if text is None else text, "pair")


def test_known_totals_to_ground_and_to_other_nets():
    assert wiring.net_wiring(lines(), "INT") == pytest.approx(1.751)
    assert wiring.net_wiring(lines(), "intb") == pytest.approx(2.1)


def test_continuation_lines_join():
    text = CASE.read_text().replace("C0 INT VSS 1.5f", "C0 INT VSS\n+ 1.5f")
    assert wiring.net_wiring(lines(text), "INT") == pytest.approx(1.751)


@pytest.mark.parametrize("text", ["", CASE.read_text().replace("1.5f", "1.5ff"),
                                  CASE.read_text().replace("C0 INT VSS 1.5f", "C0 INT VSS")])
def test_missing_or_garbled_netlist_fails(text):
    with pytest.raises(wiring.RunFailed):
        wiring.net_wiring(lines(text), "INT")


def test_net_without_capacitors_fails():
    with pytest.raises(wiring.RunFailed):
        wiring.net_wiring(lines(), "TAIL")


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "h", "SIGNOFF_NETLIST": CASE,
                        "SIGNOFF_VDD": "1.2"}.items():
        monkeypatch.setenv(name, str(value))
    assert wiring.main(["pair", "INT", "INTB"]) == 0
    out = capsys.readouterr().out
    assert "int_ff = 1.751" in out and "intb_ff = 2.1" in out
    assert "imbalance_pct = 19.93" in out
