import os
import re
import subprocess
from pathlib import Path

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
LIB = re.compile(r"^\s*\.lib\s+\S+\s+\S+\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|"
                        r"timestep too small|singular matrix|cannot find|unknown subckt|"
                        r"measurement .* failed", re.IGNORECASE)


class SessionError(Exception):
    pass


def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def _expand(path, root, supplied, depth=0):
    if depth > 8:
        raise SessionError(f"{path}: includes nest deeper than 8")
    try:
        text = (root / path).read_text()
    except OSError as error:
        raise SessionError(f"{path}: {error}")
    if subcircuits(text) & supplied:
        return f"* {path}: supplied by the sign-off netlist\n"
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        lines.append(_expand(match.group(1).strip("'\""), root, supplied, depth + 1) if match else line)
    return "\n".join(lines) + "\n"


def compose(deck, root, header, netlist):
    """A deck's text with its .lib line replaced by the sign-off header and netlist.

    Every .include is written out in place, except a file that defines a cell the
    netlist already holds, so that the drawn or schematic view signoff chose is
    the one simulated. A deck's own .param of a name the header sets (vdd) is
    dropped, because a later .param would override the corner's."""
    root, header, netlist = Path(root), Path(header), Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise SessionError(f"{path}: no such file")
    corner = {match.group(1).lower() for match in map(PARAM.match, header.read_text().splitlines())
              if match}
    supplied = subcircuits(netlist.read_text())
    if not supplied:
        raise SessionError(f"{netlist}: no subcircuit")

    try:
        text = (root / deck).read_text()
    except OSError as error:
        raise SessionError(f"{deck}: {error}")
    lines, libs = [], 0
    for line in text.splitlines():
        if LIB.match(line):
            libs += 1
            lines += [f".include {header}", f".include {netlist}"]
            continue
        param = PARAM.match(line)
        if param and param.group(1).lower() in corner:
            lines.append(f"* {line.strip()}: set by the sign-off header")
            continue
        match = INCLUDE.match(line)
        lines.append(_expand(match.group(1).strip("'\""), root, supplied) if match else line)
    if libs != 1:
        raise SessionError(f"{deck}: {libs} .lib lines, one expected")
    return "\n".join(lines) + "\n"


def signoff_paths():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not os.environ.get(name)]
    if missing:
        raise SessionError(f"{', '.join(missing)} not set; run through signoff")
    return tuple(Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))


def run(text, folder, name):
    """Run one deck in batch mode in folder; any error line or exit status fails."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SessionError("ngspice is not on PATH")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SessionError(f"{name}: ngspice exit status {result.returncode}; see {log}")
    bad = [line for line in (result.stdout + result.stderr).splitlines() if ERROR_LINE.search(line)]
    if bad:
        raise SessionError(f"{name}: {bad[0].strip()}; see {log}")
    return log
