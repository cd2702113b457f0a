import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wiltune.measure import MeasurementError

_ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


@dataclass
class WrData:
    path: Path
    scale_name: str
    scale: np.ndarray
    vectors: dict = field(default_factory=dict)  # name to real or complex array
    values: dict = field(default_factory=dict)  # `name = number` lines above the header


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def _vector_columns(names, path):
    """A name written twice in a row in the header is one complex vector."""
    groups, i = [], 0
    while i < len(names):
        width = 2 if i + 1 < len(names) and names[i + 1] == names[i] else 1
        groups.append((names[i], i, width))
        i += width
    seen = [name for name, _, _ in groups]
    if len(set(seen)) != len(seen):
        raise MeasurementError(f"{path.name}: vector names repeat in the header")
    return groups


def read_wrdata(path, min_points=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise MeasurementError(f"{path.name}: empty")

    # HEADER
    values, names, number = {}, None, 0
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            continue
        assignment = _ASSIGNMENT.match(line)
        if assignment and _number(assignment.group(2)) is not None:
            values[assignment.group(1)] = _number(assignment.group(2))
            continue
        if all(_number(token) is not None for token in tokens):
            raise MeasurementError(f"{path.name}: line {number}: data before a header (set wr_vecnames)")
        names = tokens
        break
    if names is None:
        raise MeasurementError(f"{path.name}: no header line of vector names")
    if len(names) < 2:
        raise MeasurementError(f"{path.name}: header names no vector")
    if names[0] in names[1:]:
        raise MeasurementError(f"{path.name}: several scale columns (set wr_singlescale)")
    groups = _vector_columns(names[1:], path)

    # DATA
    rows = []
    for number, line in enumerate(lines[number:], start=number + 1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != len(names):
            raise MeasurementError(
                f"{path.name}: line {number}: {len(tokens)} fields, the header has {len(names)}")
        row = [_number(token) for token in tokens]
        if None in row:
            bad = tokens[row.index(None)]
            raise MeasurementError(f"{path.name}: line {number}: '{bad}' is not a number")
        if not all(np.isfinite(row)):
            raise MeasurementError(f"{path.name}: line {number}: value is not finite")
        rows.append(row)
    if len(rows) < min_points:
        raise MeasurementError(f"{path.name}: {len(rows)} data points, at least {min_points} are needed")

    table = np.array(rows)
    vectors = {}
    for name, start, width in groups:
        column = table[:, start + 1]
        vectors[name] = column + 1j * table[:, start + 2] if width == 2 else column
    return WrData(path=path, scale_name=names[0], scale=table[:, 0], vectors=vectors, values=values)


def read_values(path):
    """Read a file of 'name = number' lines, as a deck's echo writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name}: missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        assignment = _ASSIGNMENT.match(line)
        if not assignment:
            raise MeasurementError(f"{path.name}: line {number}: not 'name = number'")
        value = _number(assignment.group(2))
        if value is None:
            raise MeasurementError(f"{path.name}: line {number}: '{assignment.group(2)}' is not a number")
        if not np.isfinite(value):
            raise MeasurementError(f"{path.name}: line {number}: value is not finite")
        values[assignment.group(1)] = value
    return values


def _one_vector(data, name, scale_name):
    if data.scale_name != scale_name:
        raise MeasurementError(f"{data.path.name}: scale is '{data.scale_name}', expected '{scale_name}'")
    if name is None:
        if len(data.vectors) != 1:
            raise MeasurementError(
                f"{data.path.name}: {len(data.vectors)} vectors, expected one")
        return next(iter(data.vectors.values()))
    if name not in data.vectors:
        raise MeasurementError(f"{data.path.name}: no vector '{name}'")
    return data.vectors[name]


def read_ac(path, name=None, min_points=2):
    """Frequency and one complex vector of an AC wrdata file."""
    data = read_wrdata(path, min_points)
    h = _one_vector(data, name, "frequency")
    if not np.iscomplexobj(h):
        raise MeasurementError(f"{data.path.name}: vector is real, a complex response is needed")
    return data.scale, h


def read_ac_vectors(path, names, min_points=2):
    """Frequency and the named complex vectors of an AC wrdata file, in that order."""
    data = read_wrdata(path, min_points)
    vectors = [_one_vector(data, name, "frequency") for name in names]
    for name, vector in zip(names, vectors):
        if not np.iscomplexobj(vector):
            raise MeasurementError(f"{data.path.name}: vector '{name}' is real, a complex response is needed")
    return data.scale, vectors


def read_ac_per_volt(path, response, drive, min_points=2):
    """Frequency and an AC response of a wrdata file divided by the drive written beside
    it: the output per volt of the input that the drive names."""
    freq, (h, v) = read_ac_vectors(path, [response, drive], min_points)
    if np.any(v == 0):
        raise MeasurementError(f"{Path(path).name}: the drive '{drive}' is zero at some frequency")
    return freq, h / v


def read_tran(path, name=None, min_points=2):
    """Time and one real vector of a transient wrdata file, with its header values."""
    data = read_wrdata(path, min_points)
    v = _one_vector(data, name, "time")
    if np.iscomplexobj(v):
        raise MeasurementError(f"{data.path.name}: vector is complex, a real signal is needed")
    return data.scale, v, data.values


def read_spectrum(path, name=None, min_points=2):
    """Frequency and one real vector of a noise wrdata file."""
    data = read_wrdata(path, min_points)
    density = _one_vector(data, name, "frequency")
    if np.iscomplexobj(density):
        raise MeasurementError(f"{data.path.name}: vector is complex, a real density is needed")
    return data.scale, density


def read_noise_sources(path):
    """Integrated output noise per device from ngspice's `print all` of the noise2 plot.

    Returns (total, sources): the onoise_total value and a dict from each MOS
    or resistor path to its rms output noise. Lines of input-referred noise and
    the flicker and thermal parts of each source are skipped.
    """
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path.name}: missing")
    total, sources = None, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line.startswith("onoise_total"):
            continue
        name, separator, text = line.partition(" = ")
        value = _number(text)
        if not separator or value is None or not np.isfinite(value):
            raise MeasurementError(f"{path.name}:{number}: cannot read '{line}'")

        # MOS totals end in the kit's inner device; resistors carry "_r" or "_"
        if name == "onoise_total":
            total = value
            continue
        if name.startswith("onoise_total."):
            source = name[len("onoise_total."):]
            if not source.split(".")[-1].startswith("msky130_"):
                continue
        elif name.startswith("onoise_total_"):
            source = name[len("onoise_total_"):]
            if source.endswith(("_1overf", "_thermal")):
                continue
        else:
            raise MeasurementError(f"{path.name}:{number}: cannot read '{line}'")
        if source in sources:
            raise MeasurementError(f"{path.name}:{number}: {source} appears twice")
        sources[source] = value
    if total is None:
        raise MeasurementError(f"{path.name}: no onoise_total line")
    if not sources:
        raise MeasurementError(f"{path.name}: no noise source lines")
    return total, sources

