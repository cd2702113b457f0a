import math

import pytest

from wiltune import ladder, model
from wiltune.model import ModelError, Parameters


def rising(crossing, slope=2.0):
    """IM3 in dBc rising slope dB per dB of level, at -40 dBc at the crossing level."""
    return lambda level: -40 + slope * 20 * math.log10(level / crossing)


# LEVEL SEARCH

@pytest.mark.parametrize("start", [0.01, 0.025, 0.2, 0.5])
def test_level_search_finds_the_crossing_from_either_side(start):
    level, runs, bounded = model.level_search(rising(0.1), start, 1.0)
    assert not bounded
    assert level == pytest.approx(0.1, rel=2e-3, abs=0)
    assert runs <= model.LEVEL_STEPS + model.LEVEL_BISECTIONS + 1


def test_level_search_takes_the_lowest_of_two_crossings():
    def notch(level):
        return max(rising(0.1, 3)(level), -60) if level < 0.2 else rising(0.3)(level)
    level, _, _ = model.level_search(notch, 0.025, 1.0)
    assert level == pytest.approx(0.1, rel=2e-3, abs=0)


def test_level_search_stops_at_the_limit_as_a_bound():
    level, _, bounded = model.level_search(rising(1.0), 0.025, 0.2)
    assert bounded
    assert level <= 0.2


def test_level_search_fails_when_every_level_is_above_target():
    with pytest.raises(ModelError, match="at or above"):
        model.level_search(lambda level: -10.0, 0.025, 1.0)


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
