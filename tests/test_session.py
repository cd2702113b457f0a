import os
from pathlib import Path

import pytest

from wiltune import session
from wiltune.session import SessionError

LIB = ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"


def write(root, path, text):
    path = root / path
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def tree(root, deck_lines):
    """A bench, its includes and the two sign-off files, all under root."""
    write(root, "benches/bench.sp", "\n".join(deck_lines) + "\n")
    write(root, "design/gm_cell.spice", ".subckt gm_cell inp inn outp outn\nrdrawn outp outn 1k\n.ends\n")
    write(root, "benches/harness.spice",
          "* HARNESS\n.subckt drive in out\nrdrive in out 50\n.ends\n.include 'benches/source.spice'\n"
          "xdrive src in drive\n")
    write(root, "benches/source.spice", "vsrc src 0 dc 0.9 ac 1\n")
    header = write(root, "signoff/header.spice", f"{LIB}\n")
    netlist = write(root, "signoff/netlist.spice",
                    ".subckt WILTUNE inp inn outp outn\n.ends\n.subckt GM_CELL inp inn outp outn\n.ends\n")
    return header, netlist


BENCH = ["* transistor bench", LIB, ".include design/gm_cell.spice", ".include benches/harness.spice",
         "xdut in 0 out outn gm_cell", ".end"]


# COMPOSE

def test_compose_replaces_lib_and_inlines_includes(tmp_path):
    header, netlist = tree(tmp_path, BENCH)
    text = session.compose("benches/bench.sp", tmp_path, header, netlist)
    assert [line for line in text.splitlines() if line.strip()] == [
        "* transistor bench",
        f".include {header}",
        f".include {netlist}",
        "* design/gm_cell.spice: supplied by the sign-off netlist",
        "* HARNESS",
        ".subckt drive in out",
        "rdrive in out 50",
        ".ends",
        "vsrc src 0 dc 0.9 ac 1",
        "xdrive src in drive",
        "xdut in 0 out outn gm_cell",
        ".end",
    ]


def test_compose_drops_a_nested_cell_the_netlist_holds(tmp_path):
    header, netlist = tree(tmp_path, BENCH)
    write(tmp_path, "benches/source.spice", ".include design/gm_cell.spice\nvsrc src 0 dc 0.9 ac 1\n")
    text = session.compose("benches/bench.sp", tmp_path, header, netlist)
    assert "rdrawn" not in text
    assert text.count("supplied by the sign-off netlist") == 2
    assert "vsrc src 0 dc 0.9 ac 1" in text
    assert ".include design" not in text and ".include benches" not in text


def test_compose_drops_a_parameter_the_header_sets(tmp_path):
    header, netlist = tree(tmp_path, BENCH[:2] + [".param vdd=1.8", ".param supply_start=0", ".end"])
    header.write_text(".param vdd=1.62\n.temp 85\n")
    text = session.compose("benches/bench.sp", tmp_path, header, netlist)
    assert ".param vdd=1.8" not in text.replace("* .param vdd=1.8", "")
    assert ".param supply_start=0" in text


def test_compose_keeps_lines_that_only_mention_include(tmp_path):
    header, netlist = tree(tmp_path, BENCH[:2] + ["* .include is written out in place", ".end"])
    text = session.compose("benches/bench.sp", tmp_path, header, netlist)
    assert "* .include is written out in place" in text.splitlines()


@pytest.mark.parametrize("lines, message", [
    (["* bench", ".include benches/harness.spice", ".end"], "0 .lib lines, one expected"),
    (["* bench", LIB, LIB, ".end"], "2 .lib lines, one expected"),
])
def test_compose_needs_exactly_one_lib_line(tmp_path, lines, message):
    header, netlist = tree(tmp_path, lines)
    with pytest.raises(SessionError, match=message):
        session.compose("benches/bench.sp", tmp_path, header, netlist)


def test_compose_missing_include_fails(tmp_path):
    header, netlist = tree(tmp_path, BENCH[:2] + [".include design/absent.spice", ".end"])
    with pytest.raises(SessionError, match="design/absent.spice"):
        session.compose("benches/bench.sp", tmp_path, header, netlist)


def test_compose_missing_nested_include_fails(tmp_path):
    header, netlist = tree(tmp_path, BENCH)
    (tmp_path / "benches/source.spice").unlink()
    with pytest.raises(SessionError, match="benches/source.spice"):
        session.compose("benches/bench.sp", tmp_path, header, netlist)


def test_compose_include_loop_fails(tmp_path):
    header, netlist = tree(tmp_path, BENCH)
    write(tmp_path, "benches/source.spice", ".include benches/source.spice\n")
    with pytest.raises(SessionError, match="deeper than 8"):
        session.compose("benches/bench.sp", tmp_path, header, netlist)


def test_compose_missing_deck_fails(tmp_path):
    header, netlist = tree(tmp_path, BENCH)
    with pytest.raises(SessionError, match="benches/absent.sp"):
        session.compose("benches/absent.sp", tmp_path, header, netlist)


@pytest.mark.parametrize("missing", ["header", "netlist"])
def test_compose_missing_signoff_file_fails(tmp_path, missing):
    header, netlist = tree(tmp_path, BENCH)
    paths = {"header": header, "netlist": netlist}
    paths[missing].unlink()
    with pytest.raises(SessionError, match=f"{paths[missing]}: no such file"):
        session.compose("benches/bench.sp", tmp_path, paths["header"], paths["netlist"])


def test_compose_netlist_without_subcircuit_fails(tmp_path):
    header, netlist = tree(tmp_path, BENCH)
    netlist.write_text("* flat netlist\nr1 a b 1k\n")
    with pytest.raises(SessionError, match="no subcircuit"):
        session.compose("benches/bench.sp", tmp_path, header, netlist)


def test_subcircuits_are_lower_case():
    text = ".SUBCKT Ladder a b\n.ends\n  .subckt gm_cell a b\n.ends ladder\n* .subckt comment a\n"
    assert session.subcircuits(text) == {"ladder", "gm_cell"}
    assert session.subcircuits("r1 a b 1k\n") == set()


# SIGN-OFF PATHS

SIGNOFF = {"SIGNOFF_DIR": "build/signoff", "SIGNOFF_HEADER": "build/signoff/header.spice",
           "SIGNOFF_NETLIST": "build/signoff/wiltune.spice"}


def test_signoff_paths_from_environment(monkeypatch):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    assert session.signoff_paths() == tuple(Path(value) for value in SIGNOFF.values())


@pytest.mark.parametrize("name", list(SIGNOFF))
@pytest.mark.parametrize("unset", ["absent", "empty"])
def test_signoff_paths_unset_fails(monkeypatch, name, unset):
    for other, value in SIGNOFF.items():
        monkeypatch.setenv(other, value)
    if unset == "absent":
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, "")
    with pytest.raises(SessionError, match=f"^{name} not set"):
        session.signoff_paths()


def test_signoff_paths_lists_every_unset_name(monkeypatch):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SessionError, match="SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST not set"):
        session.signoff_paths()


# RUN

def fake_ngspice(tmp_path, monkeypatch, stdout, stderr="", status=0):
    """An ngspice first on PATH that checks its arguments, prints the given text and exits with status."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "stdout.txt").write_text(stdout)
    (folder / "stderr.txt").write_text(stderr)
    script = folder / "ngspice"
    script.write_text(
        "#!/bin/sh\n"
        '[ "$#" -eq 2 ] && [ "$1" = "-b" ] && [ -f "$2" ] || { echo "Error: bad arguments $*"; exit 99; }\n'
        f'cat "{folder}/stdout.txt"\n'
        f'cat "{folder}/stderr.txt" >&2\n'
        f"exit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    return work


CLEAN = "Circuit: * transistor bench\n\nNo. of Data Rows : 301\ngm = 1.000000e-04\n"
DECK = "* transistor bench\nr1 a 0 1k\n.end\n"


def test_clean_run_writes_deck_and_log(tmp_path, monkeypatch):
    work = fake_ngspice(tmp_path, monkeypatch, CLEAN, "Note: no compatibility mode selected\n")
    log = session.run(DECK, work, "transistors")
    assert log == work / "transistors.log"
    assert (work / "transistors.sp").read_text() == DECK
    assert log.read_text() == CLEAN + "Note: no compatibility mode selected\n"


def test_non_zero_exit_fails(tmp_path, monkeypatch):
    work = fake_ngspice(tmp_path, monkeypatch, CLEAN, status=1)
    with pytest.raises(SessionError, match="transistors: ngspice exit status 1"):
        session.run(DECK, work, "transistors")
    assert (work / "transistors.log").read_text() == CLEAN


@pytest.mark.parametrize("stdout, stderr, message", [
    (CLEAN + "Error: unknown subckt: xdut gm_cell\n", "", "Error: unknown subckt"),
    (CLEAN, "Error: no such parameter\n", "Error: no such parameter"),
    (CLEAN, "  fatal: out of memory\n", "fatal: out of memory"),
    (CLEAN + "vout: no such vector.\n", "", "vout: no such vector"),
    ("doAnalyses: TRAN:  Timestep too small\n", "", "Timestep too small"),
    ("ngspice.exe: simulation(s) aborted\n", "", "aborted"),
    ("meas_ac: measurement gm failed!\n", "", "measurement gm failed"),
], ids=["error", "error_on_stderr", "fatal", "vector", "timestep", "aborted", "measurement"])
def test_error_line_fails(tmp_path, monkeypatch, stdout, stderr, message):
    work = fake_ngspice(tmp_path, monkeypatch, stdout, stderr)
    with pytest.raises(SessionError, match=message):
        session.run(DECK, work, "transistors")
    assert (work / "transistors.log").is_file()


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SessionError, match="ngspice is not on PATH"):
        session.run(DECK, tmp_path, "transistors")
