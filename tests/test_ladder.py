from pathlib import Path

import pytest

from wiltune import ladder
from wiltune.ladder import LadderError

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "design" / "ladder.spice"
SMALL = Path(__file__).parent / "cases" / "model"
PICO = 1e-12


def close(value, rel=1e-12):
    # pytest.approx adds a 1e-12 absolute tolerance unless abs is given, which swamps pF, fF and ns values.
    return pytest.approx(value, rel=rel, abs=0)


def variant(tmp_path, source, old, new):
    text = (SMALL / source).read_text()
    assert old in text
    path = tmp_path / source
    path.write_text(text.replace(old, new))
    return path


# DESIGN LADDER

def test_design_cells_and_amplifiers():
    parsed = ladder.parse(DESIGN)
    assert parsed.cells == [
        ("xota_in", "in", "in", "n1"),
        ("xota_1", "n1", "n2", "n1"),
        ("xota_2", "n1", "out", "n2"),
        ("xota_3", "n2", "out", "out"),
    ]
    assert parsed.amplifiers == [("xcmfb1", "n1"), ("xcmfb2", "n2"), ("xcmfb3", "out")]


def test_design_capacitors():
    parsed = ladder.parse(DESIGN)
    assert len(parsed.mims) == 16
    assert ("xcm2p", "n2p", "vcmfb2") in parsed.mims
    assert parsed.trims == {"vcmfb1", "vcmfb2", "vcmfb3"}
    assert ("xc2p", "n1p", "outp") in parsed.mims
    assert ("xcg3n", "outn", "vss") in parsed.mims
    wires = {name: (a, b, farads) for name, a, b, farads in parsed.capacitors}
    assert set(wires) == {"cw_n1p", "cw_n1n", "cw_n2p", "cw_n2n", "cw_outp", "cw_outn",
                          "cw_vcmfb1", "cw_vcmfb2", "cw_vcmfb3"}
    assert wires["cw_n1p"] == ("n1p", "vss", close(30e-15))
    assert wires["cw_outn"] == ("outn", "vss", close(25e-15))
    assert wires["cw_vcmfb3"] == ("vcmfb3", "vss", close(15e-15))


def test_design_capacitances_with_unit_mims():
    parsed = ladder.parse(DESIGN)
    matrix = ladder.capacitances(parsed, {name: PICO for name, _, _ in parsed.mims})

    # Two MIMs across, two CMFB MIMs and two wire capacitors to vss per node, and on
    # node 2 two Miller MIMs to the trim gates
    assert set(matrix) == {("n1", "n1"), ("n2", "n2"), ("out", "out"), ("n1", "out")}
    assert matrix["n1", "n1"] == close(2 * PICO + 2 * PICO / 4 + 2 * 30e-15 / 4)
    assert matrix["n2", "n2"] == close(2 * PICO + 4 * PICO / 4 + 2 * 25e-15 / 4)
    assert matrix["out", "out"] == close(2 * PICO + 2 * PICO / 4 + 2 * 25e-15 / 4)
    assert matrix["n1", "out"] == close(2 * PICO / 4)


def test_design_capacitances_follow_each_mim():
    parsed = ladder.parse(DESIGN)
    values = {name: PICO for name, _, _ in parsed.mims}
    values["xc1a"] = 3 * PICO
    values["xc2n"] = 2 * PICO
    matrix = ladder.capacitances(parsed, values)
    assert matrix["n1", "n1"] == close(4 * PICO + 2 * PICO / 4 + 2 * 30e-15 / 4)
    assert matrix["n1", "out"] == close(3 * PICO / 4)


def test_design_loads():
    assert ladder.loads(ladder.parse(DESIGN)) == {
        "in": {"outputs": 0, "inputs": 2, "amplifiers": 0},
        "n1": {"outputs": 2, "inputs": 2, "amplifiers": 1},
        "n2": {"outputs": 1, "inputs": 2, "amplifiers": 1},
        "out": {"outputs": 1, "inputs": 2, "amplifiers": 1},
    }


# CAPACITANCE RULES

def test_across_a_node_counts_whole():
    parsed = ladder.parse(SMALL / "across.spice")
    matrix = ladder.capacitances(parsed, {"xc1": PICO, "xc2": 2 * PICO})
    assert matrix == close({("n1", "n1"): PICO, ("n2", "n2"): 2 * PICO, ("out", "out"): 0.5 * PICO})


def test_side_to_rail_counts_a_quarter():
    parsed = ladder.parse(SMALL / "ground.spice")
    matrix = ladder.capacitances(parsed, {"xg1": PICO, "xg2": PICO})
    assert matrix == close({("n1", "n1"): 2 * PICO / 4, ("n2", "n2"): 2 * PICO / 4,
                                    ("out", "out"): 4 * PICO / 4})


def test_side_to_trim_gates_counts_a_quarter(tmp_path):
    path = variant(tmp_path, "across.spice", "cx outp outn 0.5p", "cx outp outn 0.5p\ncm n1p vcmfb 1p\ncn vcmfb n1n 1p")
    matrix = ladder.capacitances(ladder.parse(path), {"xc1": PICO, "xc2": 2 * PICO})
    assert matrix == close({("n1", "n1"): PICO + 2 * PICO / 4, ("n2", "n2"): 2 * PICO, ("out", "out"): 0.5 * PICO})


def test_trims_on_two_nets_are_not_quiet(tmp_path):
    path = variant(tmp_path, "across.spice", "xota_1 n1n n1p n2n n2p n1p n1n vctrl vdp vcmfb vcmfb",
                   "xota_1 n1n n1p n2n n2p n1p n1n vctrl vdp trimp trimn")
    path.write_text(path.read_text().replace("cx outp outn 0.5p", "cx outp outn 0.5p\ncm n1p trimp 1p"))
    parsed = ladder.parse(path)
    assert parsed.trims == {"vcmfb"}
    with pytest.raises(LadderError, match="cm: n1p trimp joins a ladder node to an inner net"):
        ladder.capacitances(parsed, {"xc1": PICO, "xc2": PICO})


def test_like_sides_of_two_nodes_count_a_quarter():
    parsed = ladder.parse(SMALL / "coupling.spice")
    matrix = ladder.capacitances(parsed, {"xk1": PICO, "xk2": PICO})
    assert matrix == close({("n1", "out"): 2 * PICO / 4, ("n1", "n2"): 2 * PICO / 4})


def test_small_ladder_loads():
    count = ladder.loads(ladder.parse(SMALL / "across.spice"))
    assert count["n1"] == {"outputs": 2, "inputs": 2, "amplifiers": 1}
    assert count["out"] == {"outputs": 1, "inputs": 2, "amplifiers": 0}


# GARBLED INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(LadderError, match="No such file"):
        ladder.parse(tmp_path / "absent.spice")


BAD_LADDERS = [
    (".subckt ladder", ".subckt filter", "no ladder subcircuit"),
    (".ends", "", "no ladder subcircuit"),
    ("cx outp outn 0.5p", "cx outp outn half", "'half' is not a number"),
    ("cx outp outn 0.5p", "cx outp outn", "is not 'name a b value'"),
    ("vbt vdd vss gm_cell\nxota_1", "vdd vss gm_cell\nxota_1", "xota_in: 15 gm_cell pins, 16 expected"),
    ("xota_1 n1n n1p", "xota_1 n1p n2n", "xota_1: n1p n2n is not one node's two sides"),
    ("xota_1 n1n n1p", "xota_1 n1p n1p", "xota_1: n1p n1p is not one node's two sides"),
    ("xota_1 n1n n1p", "xota_1 vdd vss", "xota_1: vdd vss is not a ladder node pair"),
    ("xcmfb n1p n1n", "xcmfb n1p outn", "xcmfb: n1p outn is not one node's two sides"),
    ("cx outp outn 0.5p", "cx outp outn 0.5p\nr1 n1p n1n 10k", "r1: an element the model does not know"),
    ("cx outp outn 0.5p", "cx outp outn 0.5p\nxbuf n1p n1n buffer", "xbuf: an element the model does not know"),
    ("xota_3 ", "* xota_3 ", "3 cells and 2 MIMs"),
]


@pytest.mark.parametrize("old, new, message", BAD_LADDERS)
def test_garbled_ladder_fails(tmp_path, old, new, message):
    with pytest.raises(LadderError, match=message):
        ladder.parse(variant(tmp_path, "across.spice", old, new))


def test_ladder_without_mims_fails(tmp_path):
    text = (SMALL / "across.spice").read_text()
    path = tmp_path / "across.spice"
    path.write_text("\n".join(line for line in text.splitlines() if "cap_mim" not in line) + "\n")
    with pytest.raises(LadderError, match="4 cells and 0 MIMs"):
        ladder.parse(path)


def test_value_with_two_dots_fails(tmp_path):
    with pytest.raises(LadderError, match="not a number"):
        ladder.parse(variant(tmp_path, "across.spice", "cx outp outn 0.5p", "cx outp outn 1.2.3p"))


def test_diode_is_unknown(tmp_path):
    path = variant(tmp_path, "across.spice", "cx outp outn 0.5p", "cx outp outn 0.5p\nd1 n1p vss dnode")
    with pytest.raises(LadderError, match="d1: an element the model does not know"):
        ladder.parse(path)


@pytest.mark.parametrize("line, message", [
    ("cbad n1p n2n 1p", "cbad: n1p n2n couples opposite sides of two nodes"),
    ("cbad outn n2p 1p", "cbad: outn n2p couples opposite sides of two nodes"),
    ("cbad n1p n1p 1p", "cbad: both plates on n1p"),
    ("cbad n1p vbn 1p", "cbad: n1p vbn joins a ladder node to an inner net"),
])
def test_bad_capacitor_fails(tmp_path, line, message):
    parsed = ladder.parse(variant(tmp_path, "across.spice", "cx outp outn 0.5p", f"cx outp outn 0.5p\n{line}"))
    with pytest.raises(LadderError, match=message):
        ladder.capacitances(parsed, {"xc1": PICO, "xc2": PICO})


def test_mim_without_value_fails():
    parsed = ladder.parse(SMALL / "across.spice")
    with pytest.raises(LadderError, match="xc2: no value"):
        ladder.capacitances(parsed, {"xc1": PICO})
