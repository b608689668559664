# Shared parts of the generated tables
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lna.modes import FINE, LABELS, MODES, SPECIFIED, UNITS  # noqa: E402

RECORDS = ROOT / "doc" / "records.rst"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
NOT_RUN = "not run"
NO_FIGURE = "no figure"

# A printed figure, with the window that meas appends
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+([-+0-9.eE]+)(\s+from=.*)?$")

# Modes in the order of every table, the specified ones first
ORDER = list(SPECIFIED) + list(FINE)

# Full-power modes from the highest gain down
FULL_POWER = sorted((mode for mode in ORDER if UNITS[mode][0] == 4), key=lambda mode: -UNITS[mode][1])


# Printed figures
def printed_values(spec_folder, bench, corner):
    """Every value that a bench, its post script or its command printed at one corner, by name."""
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        path = Path(spec_folder) / bench / corner / log
        if path.exists():
            for line in path.read_text().splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def printed_figures(spec_folder, bench, corner):
    """Figures that a bench printed at one corner, the last value of a name printed more than once."""
    return {name: values[-1] for name, values in printed_values(spec_folder, bench, corner).items()}


def bench_folder(spec_folders, bench, corner):
    """The first spec folder that holds a bench at a corner, or None."""
    for folder in spec_folders:
        if (Path(folder) / bench / corner).is_dir():
            return Path(folder)
    return None


def row_values(values_csvs):
    """Every value of each row at each corner, from signoff's values.csv files."""
    figures = defaultdict(lambda: defaultdict(list))
    for values_csv in values_csvs:
        with open(values_csv, newline="") as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].replace(",", " ").split()[0]
                figures[record["row"]][corner].append(float(record["value"]))
    return figures


class Run:
    """Printed figures of a signoff run folder, or of signoff sim folders."""

    def __init__(self, folders, name, sim=False):
        self.folders = [Path(folder) for folder in folders]
        self.name = name
        self.missing = []
        self.verdicts = []
        for folder in self.folders:
            if not (folder / "spec").is_dir():
                raise ValueError(f"{folder} holds no spec folder, so it is no signoff run")
            report = folder / "report.json"
            if report.exists():
                self.verdicts.append(read_verdict(report))
            elif not sim:
                raise ValueError(f"{folder} has no report.json, so its run did not finish")

    def values(self, bench, corner):
        """Every value that a bench printed at one corner, by name, from the first folder that ran it."""
        spec = bench_folder([folder / "spec" for folder in self.folders], bench, corner)
        if spec is None:
            return None
        values = printed_values(spec, bench, corner)
        for name, found in values.items():
            if not all(math.isfinite(value) for value in found):
                raise ValueError(f"{bench} at {corner}: {name} is not finite")
        return values

    def figures(self, bench, corner):
        """Figures that a bench printed at one corner, the last value of a repeated name."""
        values = self.values(bench, corner)
        return None if values is None else {name: found[-1] for name, found in values.items()}

    def figure(self, bench, corner, name):
        """One printed figure, or None with the gap noted."""
        figures = self.figures(bench, corner)
        if figures is None:
            self.note(f"{bench} bench: not run at {corner}")
            return None
        if name not in figures:
            self.note(f"{bench} bench at {corner}: no figure {name}")
            return None
        return figures[name]

    def largest(self, bench, corner, name):
        """Largest of the values printed under one name, such as one a form, or None."""
        if self.figure(bench, corner, name) is None:
            return None
        return max(self.values(bench, corner)[name])

    def note(self, text):
        if text not in self.missing:
            self.missing.append(text)

    def footer(self):
        verdict = f" (verdict {', '.join(self.verdicts)})" if self.verdicts else ""
        return f"From {self.name}{verdict}."


def read_verdict(report):
    try:
        data = json.loads(Path(report).read_text())
        return f"SIGNOFF {data['verdict']}"
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{report}: unreadable report ({error})") from error


def run_arguments(description):
    """Parser with the arguments that name and locate the run."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run_name", help="the run, as the datasheet names it")
    parser.add_argument("folders", nargs="*", default=["build/signoff/lna"],
                        help="a finished signoff run's folder (default build/signoff/lna)")
    parser.add_argument("--sim", action="store_true",
                        help="the folders are signoff sim folders, with no report.json")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    return parser


# Configurations
def load_rows(config):
    """Spec rows of a configuration and its includes, in file order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in data:
        rows += load_rows(data["include"])
    rows += data.get("spec", [])
    return rows


def load_corners(config):
    """Corners of a configuration and its includes, by name."""
    data = tomllib.loads(Path(config).read_text())
    corners = load_corners(data["include"]) if "include" in data else {}
    corners.update({corner["name"]: corner for corner in data.get("corner", [])})
    return corners


def netlist_source(config):
    """Which netlists the configuration simulates: extracted where a cell has a layout."""
    data = tomllib.loads(Path(config).read_text())
    while "library" not in data and "include" in data:
        data = tomllib.loads(Path(data["include"]).read_text())
    library = data.get("library", {})
    drawn = [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    if library.get("layout"):
        drawn += [name for name in library.get("cells", []) if name not in drawn]
    if not drawn:
        return "schematic"
    others = [name for name in library.get("cells", []) if name not in drawn]
    return "extracted " + ", ".join(drawn) + (", other blocks schematic" if others else "")


# Limits
def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    return text


def worst(row, values):
    """The value nearest to failing among those printed at one corner."""
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row and "min" not in row:
        return max(values)
    middle = (row["min"] + row["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def holds(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


# Numbers
def significant(value, digits=4):
    """A figure to four significant digits, a large whole number in full."""
    if value is None:
        return NO_FIGURE
    if value == int(value) and abs(value) >= 10 ** digits:
        return str(int(value))
    return f"{value:.{digits}g}"


def fixed(value, digits=2):
    return NOT_RUN if value is None else f"{value:.{digits}f}"


# Table markup
def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


# Generated blocks
def write_between(path, begin, end, text):
    """Replace what lies between two marker lines of a file."""
    content = Path(path).read_text()
    if begin not in content or end not in content:
        raise ValueError(f"{path}: no markers {begin!r} and {end!r}")
    head, rest = content.split(begin, 1)
    _, tail = rest.split(end, 1)
    Path(path).write_text(head + begin + "\n" + text + "\n" + end + tail)


def record_begin(run):
    return f".. begin {run}: generated by scripts/records.py, do not edit by hand"


def record_end(run):
    return f".. end {run}"


# First line of a run's block
RUN_LINE = re.compile(r"Run with ``(?P<target>[^`]+)`` on commit (?P<commit>[^,]+), (?P<date>[^,]+), "
                      r"(?P<seconds>\d+) s, (?P<outcome>[^.]+)\. (?:Core netlist|Netlists): (?P<netlists>[^.]+)\.")


def read_block(run, text=None):
    """The run line and the list-tables of a run's block in doc/records.rst.

    Returns the run line's fields and a list of tables, each a list of rows whose
    first row is the header. A block that is missing or does not parse raises ValueError.
    """
    text = RECORDS.read_text() if text is None else text
    begin, end = record_begin(run), record_end(run)
    if begin not in text or end not in text:
        raise ValueError(f"records: no block for {run}")
    block = text.split(begin, 1)[1].split(end, 1)[0]
    match = RUN_LINE.search(" ".join(block.split()))
    if not match:
        raise ValueError(f"records: the block of {run} has no run line")

    # Collect the rows of each list-table
    tables = []
    for line in block.splitlines():
        if line.strip() == ".. list-table::":
            tables.append([])
        elif line.startswith("   * - ") and tables:
            tables[-1].append([line[len("   * - "):].strip()])
        elif line.startswith("     - ") and tables and tables[-1]:
            tables[-1][-1].append(line[len("     - "):].strip())
    if not tables:
        raise ValueError(f"records: the block of {run} has no table")
    for table in tables:
        if len(table) < 2 or any(len(row) != len(table[0]) for row in table):
            raise ValueError(f"records: a table of {run} has rows of unequal length")
    return match.groupdict(), tables


def records_row(tables, name, gaps=False):
    """Cells of the first row, in any of a block's tables, whose first cell names a figure, by corner.

    Every cell must read as a number. With gaps, a cell may read 'no figure' and a
    missing row gives None. Otherwise either raises ValueError.
    """
    for header, *rows in tables:
        for row in rows:
            if row[0].split()[0] != name:
                continue
            cells = {corner: row[header.index(corner)] for corner in CORNERS if corner in header}
            for corner, cell in cells.items():
                if gaps and cell == NO_FIGURE:
                    continue
                try:
                    float(cell)
                except ValueError:
                    raise ValueError(f"records: {name} at {corner} reads '{cell}'") from None
            return cells
    if gaps:
        return None
    raise ValueError(f"records: no row {name}")


# Largest input
LARGEST_INPUT_CORNERS = ["tt", "ff_cold"]
LIMITED = re.compile(r"^largest_input: (\w+) is limited by code (\d{6}) with ([-+0-9.e]+) V at (\w+)")
UNDER = re.compile(r"^largest_input_(\w+)_dbm is under -30 dBm: code (\d{6}) already reaches "
                   r"([-+0-9.e]+) V at (\w+)")
ABOVE = re.compile(r"^largest_input_(\w+)_dbm is above 0 dBm: .* at most ([-+0-9.e]+) V at (\w+) "
                   r"in code (\d{6})")
START = re.compile(r"^largest_input: (\w+) at -20 dBm reaches ([-+0-9.e]+) V at (\w+) in code (\d{6})")


def device_pair(text):
    device, pair = text.split("_")
    return f"{device.upper()} V{pair}"


def largest_input_limits(spec):
    """Each mode's largest input, limiting device and stress at -20 dBm, as text or None,
    {mode: {corner: (limit, by, start)}}, from the spec folder of a largest_input run."""
    limits = {mode: {} for mode in MODES}
    for corner in LARGEST_INPUT_CORNERS:
        figures = printed_figures(spec, "largest_input", corner)
        log = Path(spec) / "largest_input" / corner / "run.log"
        lines = log.read_text().splitlines() if log.exists() else []
        for mode in MODES:
            limit = by = start = None
            for line in lines:
                line = line.strip()
                if (match := LIMITED.match(line)) and match[1] == mode:
                    limit = f"{figures.get(f'largest_input_{mode}_dbm', float('nan')):.0f}"
                    by = f"{device_pair(match[4])} {float(match[3]):.3f} V (code {match[2]})"
                elif (match := UNDER.match(line)) and match[1] == mode:
                    limit = "under -30"
                    by = f"{device_pair(match[4])} {float(match[3]):.3f} V at -30 dBm (code {match[2]})"
                elif (match := ABOVE.match(line)) and match[1] == mode:
                    limit = "above 0"
                    by = f"none, at most {float(match[2]):.3f} V at 0 dBm"
                elif (match := START.match(line)) and match[1] == mode:
                    start = f"{float(match[2]):.3f} V, {device_pair(match[3])} (code {match[4]})"
            limits[mode][corner] = (limit, by, start)
    return limits


def largest_input_from_records(table):
    """{mode: {corner: (limit, by, None)}} from the first table of the records' block."""
    header, *rows = table
    columns = {}
    for corner in LARGEST_INPUT_CORNERS:
        for key, title in (("limit", f"largest input at {corner} (dBm)"), ("by", f"limited by at {corner}")):
            if title not in header:
                raise ValueError(f"records: largest input table has no column '{title}'")
            columns[corner, key] = header.index(title)
    by_label = {row[0]: row for row in rows}
    limits = {}
    for mode in ORDER:
        if LABELS[mode] in by_label:
            row = by_label[LABELS[mode]]
            limits[mode] = {corner: (row[columns[corner, "limit"]], row[columns[corner, "by"]], None)
                            for corner in LARGEST_INPUT_CORNERS}
        elif mode in SPECIFIED:
            raise ValueError(f"records: largest input table has no row {LABELS[mode]}")
        else:
            limits[mode] = {corner: (None, None, None) for corner in LARGEST_INPUT_CORNERS}

    # Check every cell, where a new mode may read 'no figure' as records.py writes it
    for mode, corners in limits.items():
        for corner, (limit, by, _) in corners.items():
            if mode in FINE and NO_FIGURE in (limit, by):
                corners[corner] = (None, None, None)
            elif limit is not None and limit not in ("under -30", "above 0"):
                try:
                    float(limit)
                except ValueError:
                    raise ValueError(f"records: largest input of {LABELS[mode]} at {corner} "
                                     f"reads '{limit}'") from None
    return limits


# Gain steps between full-power modes
def step_between_db(upper, lower):
    """Largest gain step (dB) from one full-power mode down to the next, over the forms of both.

    upper and lower hold the S21 of each form against HG-FP (dB).
    """
    if not (upper and lower):
        raise ValueError("a step needs a form of each mode")
    if not all(math.isfinite(value) for value in list(upper) + list(lower)):
        raise ValueError("a form's step is not finite")
    return max(upper) - min(lower)


def full_power_steps(sp_values):
    """{(upper, lower): largest step (dB) or None} from the sp bench's printed step of each form."""
    forms = {"hgfp": [0.0]}
    forms.update({mode: sp_values[f"step_{mode}_db"] for mode in FULL_POWER[1:]
                  if sp_values.get(f"step_{mode}_db")})
    return {(upper, lower): step_between_db(forms[upper], forms[lower])
            if upper in forms and lower in forms else None
            for upper, lower in zip(FULL_POWER, FULL_POWER[1:])}
