import pytest

from wiltune.fingers import NetlistError, merge, value_of

HEAD = [".subckt core a b g vdd vss\n"]
TAIL = [".ends core\n"]


def mos(name, d, g, s, b, model="sky130_fd_pr__nfet_01v8", w=2, l=1, ad=0.58, pd=4.58):
    return f"{name} {d} {g} {s} {b} {model} ad={ad} pd={pd} as={ad} ps={pd} w={w} l={l}\n"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def test_suffixes():
    assert value_of("1.2938k") == pytest.approx(1293.8)
    assert value_of("3meg") == pytest.approx(3e6)
    assert value_of("0.5u") == pytest.approx(5e-7)
    assert value_of("42") == 42


def test_parallel_fingers_in_either_orientation_become_one_device():
    lines = HEAD + [mos("X1", "a", "g", "b", "vss"), mos("X2", "b", "g", "a", "vss"),
                    mos("X3", "a", "g", "b", "vss")] + TAIL
    merged, counts = merge(lines)
    found = devices(merged)
    assert counts == (3, 0, 1)
    assert len(found) == 1
    p = params(found[0])
    assert float(p["w"]) == pytest.approx(6)
    assert float(p["nf"]) == 3
    assert float(p["ad"]) == pytest.approx(3 * 0.58)
    assert float(p["ps"]) == pytest.approx(3 * 4.58)
    assert found[0][1:5] == ["a", "g", "b", "vss"]


def test_devices_that_differ_stay_apart():
    lines = HEAD + [mos("X1", "a", "g", "b", "vss"), mos("X2", "a", "vdd", "b", "vss"),
                    mos("X3", "a", "g", "b", "vss", l=2), mos("X4", "a", "g", "b", "vss", w=4),
                    mos("X5", "a", "g", "b", "vss", model="sky130_fd_pr__nfet_01v8_lvt")] + TAIL
    merged, counts = merge(lines)
    assert counts == (5, 0, 5)
    assert len(devices(merged)) == 5


def test_dummy_on_one_net_is_left_out_and_a_dummy_over_another_bulk_is_kept():
    lines = HEAD + [mos("X1", "vss", "vss", "vss", "vss"), mos("X2", "a", "a", "a", "vss"),
                    mos("X3", "a", "g", "b", "vss")] + TAIL
    merged, counts = merge(lines)
    assert counts == (3, 1, 2)
    assert [d[0] for d in devices(merged)] == ["X2", "X3"]


def test_other_lines_are_kept():
    lines = HEAD + ["C1 a vss 1.5e-15\n", mos("X1", "a", "g", "b", "vss"),
                    "X9 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"] + TAIL
    merged, _ = merge(lines)
    assert "C1 a vss 1.5e-15\n" in merged
    assert "X9 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n" in merged
    assert merged[-1] == ".ends core\n"


@pytest.mark.parametrize("bad", [
    "X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=one\n",
    "X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l\n",
    "X1 a g b vss sky130_fd_pr__nfet_01v8 l=1\n",
])
def test_garbled_transistor_fails(bad):
    with pytest.raises(NetlistError):
        merge(HEAD + [bad] + TAIL)


def test_netlist_without_transistors_fails():
    with pytest.raises(NetlistError):
        merge(HEAD + ["C1 a vss 1f\n"] + TAIL)


def test_transistor_outside_a_subcircuit_end_fails():
    with pytest.raises(NetlistError):
        merge(HEAD + TAIL + [mos("X1", "a", "g", "b", "vss")])
