import pytest

from wiltune import ladder, model
from wiltune.model import ModelError, Parameters


# DECK TEXT

def test_capacitor_lines_read_every_mim_of_the_ladder():
    parsed = ladder.parse("design/ladder.spice")
    lines = model.capacitor_lines(parsed)
    assert len(lines) == 2 * len(parsed.mims)
    assert lines[0] == "let cap_0 = @c.xdut.xladder.xc1a.c1[capacitance]"
    assert lines[1].endswith("> ladder_caps.txt") and not lines[1].endswith(">> ladder_caps.txt")
    assert all(line.endswith(">> ladder_caps.txt") for line in lines[3::2])


def test_model_card_lists_every_parameter():
    names = [name for name in Parameters.__dataclass_fields__]
    card = Parameters(**{name: 1e-12 * (k + 1) for k, name in enumerate(names)}).card()
    assert card.startswith(".model ladder wiltune_ladder ")
    assert [word.split("=")[0] for word in card.split()[3:]] == names


# FIT FROM A RUN FOLDER

def test_fit_parameters_fails_on_a_folder_without_records(tmp_path):
    (tmp_path / "hold.txt").write_text("hold_error_mv = 0.01\n")
    with pytest.raises(Exception, match="ladder_caps.txt: missing"):
        model.fit_parameters(tmp_path, ladder.parse("design/ladder.spice"))


def test_fit_parameters_fails_when_the_hold_moved_vctrl(tmp_path):
    (tmp_path / "hold.txt").write_text("hold_error_mv = 5\n")
    with pytest.raises(ModelError, match="vctrl moved"):
        model.fit_parameters(tmp_path, ladder.parse("design/ladder.spice"))
