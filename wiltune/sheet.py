import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wiltune import measure
from wiltune.measure import MeasurementError
from wiltune.spicedata import read_ac_per_volt, read_spectrum, read_tran

CORNERS = ("tt", "slow_cold", "fast_hot", "fast_hot_1v62", "fast_cold_1v62")
TYPICAL = "tt"
START_LEVELS = (0, 1)
EDGE_LIMITS_MHZ = (3.68, 4.32)
RESPONSE_BAND = (10e3, 200e6)
FIGURE_SIZE = (5, 3.5)
DPI = 100
NOT_RUN = "not run"

# Whole-filter benches simulate the tuning core from its extraction, and core_settle
# simulates the extracted core alone.
SOURCES = {
    "model": "model",
    "core_settle": "extracted layout",
    "tune_ac": "extracted layout",
    "im3": "extracted layout",
    "noise": "extracted layout",
    "settle": "extracted layout",
    "startup": "extracted layout",
    "integrator": "extracted layout",
    "ladder_cmfb_loop": "extracted layout",
    "cmfb_loop": "schematic",
    "rgc_loop": "schematic",
    "replica_loop": "schematic",
    "rectifier_pair": "schematic",
    "vtoi_sweep": "schematic",
}


class SheetError(Exception):
    pass


# RUN FOLDERS

def run_folder(root, bench, point):
    """The one folder of a bench at a point (signoff's OUT/spec/BENCH/POINT), below root or one level down."""
    root = Path(root)
    matches = sorted(path for pattern in (f"spec/{bench}/{point}", f"*/spec/{bench}/{point}")
                     for path in root.glob(pattern) if path.is_dir())
    if not matches:
        raise SheetError(f"{bench} {point}: no run folder {root}/*/spec/{bench}/{point}")
    if len(matches) > 1:
        listed = ", ".join(str(path) for path in matches)
        raise SheetError(f"{bench} {point}: {len(matches)} run folders ({listed}); keep one")
    return matches[0]


def sample_folders(root, bench, corner=TYPICAL, least=2):
    """Sample folders numbered 1 to N without a gap, as signoff sim --samples N writes them."""
    root = Path(root)
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {}
    for glob in (f"spec/{bench}/{corner}_sample_*", f"*/spec/{bench}/{corner}_sample_*"):
        for path in sorted(root.glob(glob)):
            match = pattern.fullmatch(path.name)
            if not match or not path.is_dir():
                continue
            number = int(match.group(1))
            if number in found:
                raise SheetError(f"{bench} {corner} sample {number}: two run folders ({found[number]}, {path}); keep one")
            found[number] = path
    if len(found) < least:
        raise SheetError(
            f"{bench} {corner}: {len(found)} sample folders {root}/*/spec/{bench}/{corner}_sample_N, "
            f"at least {least} are needed")
    gaps = sorted(set(range(1, max(found) + 1)) - set(found))
    if gaps:
        raise SheetError(f"{bench} {corner}: samples 1 to {max(found)} expected, no folder for sample {gaps[0]}")
    return [found[number] for number in sorted(found)]


def settle_folders(root, corner=TYPICAL):
    return {level: run_folder(root, "settle", f"{corner}_start_level_{level}") for level in START_LEVELS}


def _read(reader, folder, *args, **options):
    try:
        return reader(*args, **options)
    except (MeasurementError, OSError) as error:
        raise SheetError(f"{folder}: {error}") from None


def _measured(function, folder, name, *args):
    try:
        return function(*args)
    except MeasurementError as error:
        raise SheetError(f"{folder / name}: {error}") from None


# CURVES

def corner_responses(root, corners=CORNERS):
    """(corner, frequency, response, edge) of tune_ac's ac_dm.txt at each corner."""
    curves = []
    for corner in corners:
        folder = run_folder(root, "tune_ac", corner)
        freq, h = _read(read_ac_per_volt, folder, folder / "ac_dm.txt", "h", "drive")
        edge = _measured(measure.f3db, folder, "ac_dm.txt", freq, h)
        curves.append((corner, freq, h, edge))
    return curves


def sample_edges(root, corner=TYPICAL):
    edges = []
    for folder in sample_folders(root, "tune_ac", corner):
        freq, h = _read(read_ac_per_volt, folder, folder / "ac_dm.txt", "h", "drive")
        edges.append(_measured(measure.f3db, folder, "ac_dm.txt", freq, h))
    return np.array(edges)


def noise_density(root, corner=TYPICAL):
    """Frequency, input-referred density and its rms over the noise band."""
    folder = run_folder(root, "noise", corner)
    freq, density = _read(read_spectrum, folder, folder / "noise_density.txt", "inoise_spectrum")
    rms = _measured(measure.input_noise_rms, folder, "noise_density.txt", freq, density)
    return freq, density, rms


def settle_records(root, corner=TYPICAL):
    """(start level, time, vctrl, settling) from settle.txt of each start level."""
    records = []
    for level, folder in settle_folders(root, corner).items():
        time, vctrl, _ = _read(read_tran, folder, folder / "settle.txt", "vctrl")
        result = _measured(measure.settling, folder, "settle.txt", time, vctrl, measure.REFERENCE_PERIOD)
        records.append((level, time, vctrl, result))
    return records


# PLOTS

def _figure():
    from matplotlib import pyplot
    figure, axis = pyplot.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axis.grid(True, which="both", linewidth=0.3)
    return figure, axis


def _save(figure, path):
    from matplotlib import pyplot
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    return path


def plot_responses(curves, path):
    figure, axis = _figure()
    low, high = RESPONSE_BAND
    for corner, freq, h, edge in curves:
        inside = (freq >= low) & (freq <= high)
        axis.semilogx(freq[inside] / 1e6, measure.gain_db(h[inside]), linewidth=0.9,
                      label=f"{corner}, {edge / 1e6:.3f} MHz")
    axis.set_xlim(low / 1e6, high / 1e6)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("|H| (dB)")
    axis.set_title("differential response after power-up tuning", fontsize=10)
    axis.legend(title="corner, -3 dB edge", fontsize=7, title_fontsize=7, loc="lower left")
    return _save(figure, path)


def plot_edge_histogram(edges, path):
    figure, axis = _figure()
    edges_mhz = edges / 1e6
    low, high = EDGE_LIMITS_MHZ
    span = max(high - low, edges_mhz.max() - edges_mhz.min())
    axis.hist(edges_mhz, bins=np.linspace(low - 0.1 * span, high + 0.1 * span, 25), color="tab:blue",
              edgecolor="white")
    for index, limit in enumerate(EDGE_LIMITS_MHZ):
        axis.axvline(limit, color="tab:red", linestyle="--", linewidth=1.0,
                     label=f"limits, {low:g} and {high:g} MHz" if index == 0 else None)
    axis.set_xlim(min(low, edges_mhz.min()) - 0.1 * span, max(high, edges_mhz.max()) + 0.1 * span)
    axis.set_xlabel("-3 dB edge (MHz)")
    axis.set_ylabel("samples")
    mean = edges_mhz.mean()
    sigma = edges_mhz.std(ddof=1)
    axis.set_title(f"edge over {len(edges)} mismatch samples at tt, mean {mean:.3f} MHz, "
                   f"sigma {100 * sigma / mean:.2f}%", fontsize=9)
    axis.grid(False, axis="x")
    axis.legend(fontsize=7, loc="upper right")
    return _save(figure, path)


def plot_noise(freq, density, rms, path):
    figure, axis = _figure()
    axis.semilogx(freq, density * 1e9, linewidth=1.0)
    for edge in measure.NOISE_BAND:
        axis.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_ylim(bottom=0)
    low, high = measure.NOISE_BAND
    axis.set_title(f"input-referred noise at tt, {rms * 1e6:.1f} uV rms "
                   f"from {low / 1e3:g} kHz to {high / 1e6:g} MHz", fontsize=9)
    return _save(figure, path)


def plot_settling(records, path):
    figure, axis = _figure()
    for level, time, vctrl, result in records:
        line, = axis.plot(time * 1e6, vctrl, linewidth=0.8,
                          label=f"vtune from {'vdd' if level else '0 V'}, settled at {result.settle_time * 1e6:.1f} us")
        axis.plot(result.settle_time * 1e6, result.final_v, "o", markersize=4, color=line.get_color())
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vctrl (V)")
    axis.set_title("vctrl settling from either rail at tt", fontsize=10)
    axis.legend(fontsize=7, loc="best")
    return _save(figure, path)


def plots(root, out):
    """Read every curve first, so that a missing run stops the command before any file is written."""
    curves = corner_responses(root)
    edges = sample_edges(root)
    freq, density, rms = noise_density(root)
    records = settle_records(root)

    import matplotlib
    matplotlib.use("Agg")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    return [
        plot_responses(curves, out / "response_corners.png"),
        plot_edge_histogram(edges, out / "edge_histogram.png"),
        plot_noise(freq, density, rms, out / "noise_density.png"),
        plot_settling(records, out / "vctrl_settling.png"),
    ]


# SPECIFICATION ROWS

@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    samples: int = 0
    statistic: str = "worst"
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limits(self):
        """The limit as signoff words it in its report."""
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.min), ("most", self.max)) if bar is not None]
        return ", ".join(words) or "no limit"

    def within(self, value):
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)


def _load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SheetError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from None


def spec_rows(config, root="."):
    """[[spec]] rows of a configuration, those of its included files first, as signoff orders them."""
    root = Path(root)

    def entries(path, seen):
        if path in seen:
            raise SheetError(f"{path}: included twice")
        seen.add(path)
        data = _load_toml(path)
        included = data.get("include", [])
        found = []
        for name in [included] if isinstance(included, str) else included:
            found += entries(root / name, seen)
        return found + data.get("spec", [])

    rows = []
    for entry in entries(Path(config), set()):
        if "name" not in entry or "figure" not in entry:
            raise SheetError(f"{config}: a [[spec]] row without a name or figure")
        row = Row(**{key: entry[key] for key in Row.__dataclass_fields__ if key in entry})
        if row.name in [other.name for other in rows]:
            raise SheetError(f"{config}: the row {row.name} is written twice")
        if row.bench not in SOURCES:
            raise SheetError(f"{config}: row {row.name} reads bench '{row.bench}', whose netlist source is not known")
        rows.append(row)
    if not rows:
        raise SheetError(f"{config}: no [[spec]] row")
    return rows


# REPORT

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan"
SPREAD = re.compile(rf"; (\d+) values from ({NUMBER}) to ({NUMBER})(?:, (\d+) outside)?$")
STRETCH_NOTE = re.compile(r"stretch row (\S+), ([^:]+): (.*)$", re.S)


@dataclass
class Figure:
    """A row as the report judged it, with its (where, value) pairs from spec/values.csv."""

    row: Row
    ran: bool = False
    passed: bool = False
    pending: str = ""
    values: list = field(default_factory=list)


def _parse_result(row, text):
    """(worst, count, low, high) of a measured row's text, or None for a fault."""
    prefix = re.compile(rf"({NUMBER})" + (rf" {re.escape(row.unit)}" if row.unit else "") + r" \(([^)]*)\) at ")
    match = prefix.match(text)
    if not match:
        return None
    if match.group(2) != row.limits:
        raise SheetError(f"report judged {row.name} '{match.group(2)}', the configuration says '{row.limits}'")
    worst = float(match.group(1))
    rest = text[match.end():]
    spread = SPREAD.search(rest)
    if spread:
        return worst, int(spread.group(1)), float(spread.group(2)), float(spread.group(3))
    return worst, 1, worst, worst


def _read_values(path):
    if not path.is_file():
        raise SheetError(f"{path}: missing; signoff writes it beside report.json in the same run")
    values = {}
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        header = next(table, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise SheetError(f"{path}: header is {header}, not row,where,value,unit,netlist")
        for number, line in enumerate(table, start=2):
            if len(line) != 5:
                raise SheetError(f"{path}: line {number}: {len(line)} fields, 5 are needed")
            try:
                value = float(line[2])
            except ValueError:
                raise SheetError(f"{path}: line {number}: '{line[2]}' is not a number") from None
            if not math.isfinite(value):
                raise SheetError(f"{path}: line {number}: value is not finite")
            values.setdefault(line[0], []).append((line[1], value, line[3]))
    return values


def _close(a, b, digits):
    return abs(a - b) <= 10 ** (1 - digits) * max(abs(a), abs(b))


def load_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise SheetError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise SheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise SheetError(f"{path}: no 'checks' table, not a signoff report")
    return report


def read_report(path, rows):
    """A Figure for each row. A row that the report lacks or holds no value for is left not run."""
    path = Path(path)
    report = load_report(path)
    figures = {row.name: Figure(row) for row in rows}
    spec = report["checks"].get("spec")
    if spec is None:
        return list(figures.values())
    try:
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec["notes"])
        report_figures = report.get("figures", {})
    except (KeyError, TypeError) as error:
        raise SheetError(f"{path}: the spec check lacks its items or notes ({error})") from None

    # RESULTS BY ROW
    texts = {}
    for name, item in items.items():
        if name in ("corners", "run") or "/" in name:
            continue
        if name not in figures:
            raise SheetError(f"{path}: the report judged a row {name}, which the configuration lacks")
        texts[name] = (item.get("text", ""), item.get("status"), item.get("pending", ""))
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match and match.group(1) in figures:
            texts[match.group(1)] = (match.group(3), None, "")

    values = None
    for name, (text, status, pending) in texts.items():
        figure = figures[name]
        row = figure.row
        parsed = _parse_result(row, text)
        if parsed is None:
            continue
        if values is None:
            values = _read_values(path.parent / "spec" / "values.csv")
        worst, count, low, high = parsed
        listed = values.get(name, [])
        numbers = [value for _, value, _ in listed]
        if len(listed) != count or not (_close(min(numbers), low, 5) and _close(max(numbers), high, 5)):
            raise SheetError(f"{path}: {name} has {count} values from {low:g} to {high:g}, "
                             f"spec/values.csv holds {len(listed)} that disagree")
        if any(unit != row.unit for _, _, unit in listed):
            raise SheetError(f"{path}: spec/values.csv gives {name} in another unit than {row.unit}")
        if f"spec.{name}" in report_figures and not _close(report_figures[f"spec.{name}"], worst, 7):
            raise SheetError(f"{path}: figure spec.{name} differs from the worst value in its item")
        within = all(row.within(value) for value in numbers)
        if status is not None and within != (status == "pass"):
            raise SheetError(f"{path}: {name} is '{status}', but its values are {'inside' if within else 'outside'} "
                             f"its limit")
        figure.ran, figure.passed, figure.pending = True, within, pending
        figure.values = [(place, value) for place, value, _ in listed]
    return list(figures.values())


# TABLE

def _number(value):
    return f"{value:.4g}"


def _limit(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g}{unit}"
    if row.min is not None:
        return f"at least {row.min:g}{unit}"
    if row.max is not None:
        return f"at most {row.max:g}{unit}"
    return "none"


def _corner(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def _conditions(values):
    """Corners and conditions that the values span, in the order they ran."""
    corners, changes = {}, {}
    for where, _ in values:
        corners[_corner(where)] = None
        for name, value in re.findall(r"(\w+)=(\S+)", where):
            changes.setdefault(name, {})[value] = None
    words = [", ".join(corners)]
    words += [f"{name} {', '.join(levels)}" for name, levels in changes.items()]
    return "; ".join(words)


def columns(figure):
    """Min, typical, max and what they span, as the table prints them."""
    if not figure.ran:
        return NOT_RUN, NOT_RUN, NOT_RUN, NOT_RUN
    row, values = figure.row, figure.values
    numbers = [value for _, value in values]
    corner = _corner(values[0][0])
    expected = {"worst": len(numbers), "3sigma": 2}.get(row.statistic, 1) if row.samples else len(numbers)
    if len(numbers) != expected:
        raise SheetError(f"{row.name}: {len(numbers)} values for the statistic {row.statistic}, {expected} expected")
    if row.samples and row.statistic == "3sigma":
        low, high = sorted(numbers)
        return (_number(low), _number((low + high) / 2), _number(high),
                f"{row.samples} samples at {corner}, mean and 3 sigma")
    if row.samples and row.statistic != "worst":
        (value,) = numbers
        return "—", _number(value), "—", f"{row.statistic} of {row.samples} samples at {corner}"
    if row.samples:
        return (_number(min(numbers)), _number(statistics.fmean(numbers)), _number(max(numbers)),
                f"{len(numbers)} samples at {corner}, typical is their mean")
    typical = [value for where, value in values if _corner(where) == TYPICAL]
    if not typical:
        middle = NOT_RUN
    elif len(typical) == 1 or min(typical) == max(typical):
        middle = _number(typical[0])
    else:
        middle = f"{_number(min(typical))} to {_number(max(typical))}"
    return _number(min(numbers)), middle, _number(max(numbers)), _conditions(values)


def verdict(figure):
    if not figure.ran:
        return NOT_RUN
    word = "met" if figure.passed else "missed, open" if figure.pending else "missed"
    return word + " (stretch)" * figure.row.stretch


def _escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    text = re.sub(r"_(?=\W|$)", r"\\_", text)
    return "\\" + text if re.match(r"([-+*]|#\.|\d+[.)])(\s|$)", text) else text


HEADER = ("Row", "Characteristic", "Limit", "Min", "Typ", "Max", "Conditions", "Result", "Source")


def table(report_path, figures, report):
    lines = [
        f".. Generated by python3 -m wiltune.sheet table from {report_path} "
        f"(signoff {report.get('version', '?')}, verdict {report.get('verdict', '?')}).",
        "",
        ".. list-table:: Electrical characteristics",
        "   :header-rows: 1",
        "",
    ]
    body = [HEADER]
    for figure in figures:
        row = figure.row
        low, typical, high, over = columns(figure)
        body.append((f"``{row.name}``", row.about or row.name, _limit(row), low, typical, high, over,
                     verdict(figure), SOURCES[row.bench]))
    for cells in body:
        for index, cell in enumerate(cells):
            text = cell if cell.startswith("``") else _escape(cell)
            lines.append(f"   {'* -' if index == 0 else '  -'} {text}")
    return "\n".join(lines) + "\n"


def write_table(report_path, out, config=None, root="."):
    report = load_report(report_path)
    if config is None:
        if not isinstance(report.get("name"), str) or not report["name"]:
            raise SheetError(f"{report_path}: no configuration name; give --config")
        config = Path(root) / "signoff" / f"{report['name']}.toml"
    figures = read_report(report_path, spec_rows(config, root))
    text = table(report_path, figures, report)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return figures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wiltune.sheet")
    commands = parser.add_subparsers(dest="command", required=True)
    drawn = commands.add_parser("plots", help="typical curves from signoff sim run folders")
    drawn.add_argument("runs", type=Path, help="folder holding the signoff sim --out folders")
    drawn.add_argument("out", type=Path, help="folder for the PNG files")
    written = commands.add_parser("table", help="electrical characteristics from a signoff report")
    written.add_argument("report", type=Path, help="report.json of signoff run")
    written.add_argument("out", type=Path, help="reStructuredText file")
    written.add_argument("--config", type=Path, help="configuration (default signoff/NAME.toml of the report)")
    written.add_argument("--root", type=Path, default=Path("."), help="project root for included files")
    options = parser.parse_args(argv)

    try:
        if options.command == "plots":
            for path in plots(options.runs, options.out):
                print(path)
        else:
            figures = write_table(options.report, options.out, options.config, options.root)
            missing = sum(not figure.ran for figure in figures)
            print(f"{options.out}: {len(figures)} rows, {missing} not run")
    except SheetError as error:
        print(f"wiltune.sheet {options.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
