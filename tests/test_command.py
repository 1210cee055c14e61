import pytest

from secalis import command


# PRINTED FIGURES
def test_printed_figure_is_read():
    assert command.printed("pass_current = 3.2e-06\n", "pass_current", "blocks") == pytest.approx(3.2e-6)
    assert command.printed("trim_code = 1.3e+01\nresidual_mv = -1.575\n", "residual_mv", "x") == -1.575


def test_printed_figure_with_brackets_in_its_name_is_read():
    assert command.printed("@n.xprobe.nsg13_lv_nmos[gm] = 1e-4\n", "@n.xprobe.nsg13_lv_nmos[gm]", "noise") == 1e-4


@pytest.mark.parametrize("log", ["nothing here\n",
                                 "offset search out of range or calibration unfinished\n",
                                 "pass_current = 1\npass_current = 2\n",
                                 "pass_current = nan(x)\n"])
def test_missing_doubled_or_garbled_figure_fails(log):
    with pytest.raises(command.RunFailed):
        command.printed(log, "pass_current", "blocks")


# DECK AND CONTROLLER
def test_deck_puts_header_cells_and_extra_lines_after_the_title():
    text = command.deck("title\n.tran 1n 2n\n.end", "/h.spice", "/c.spice", [".option x"])
    assert text.split("\n") == ["title", '.include "/h.spice"', '.include "/c.spice"', ".option x", ".tran 1n 2n", ".end"]


def test_controller_is_linked_and_read_through_the_link(tmp_path):
    image = tmp_path / "controller.vvp"
    image.write_text("")
    command.controller_in(tmp_path, image)
    assert (tmp_path / "trim_calibrator.vvp").resolve() == image.resolve()
    text = (tmp_path / "calibrator.spice").read_text()
    assert "./trim_calibrator.vvp" in text and "$ROOT" not in text


def test_missing_controller_fails(tmp_path):
    with pytest.raises(command.RunFailed):
        command.controller_in(tmp_path, tmp_path / "none.vvp")
