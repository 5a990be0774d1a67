#!/usr/bin/env python3
"""Datasheet generator."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "doc" / "datasheet.in.rst"
CONFIG = ROOT / "signoff" / "ermdutysynth.toml"
PENDING = ROOT / "signoff" / "pending"
TOP_NETLIST = ROOT / "spice" / "ermdutysynth.sp"
REGISTER_HEADER = ROOT / "bringup" / "ermdutysynth_regs.h"
README = ROOT / "README.md"

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_RULE = "|---|---|---|---|---|---|---|---|"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
STATUS = re.compile(r"(?P<word>met|missed|measured|not measured)(?P<schematic> on the schematic)?(?P<stretch> \(stretch\))?")
WHERE = re.compile(r"(?P<corner>[A-Za-z]\w*)(?P<changes>(?: [\w.]+=\S+)*)(?: sample (?P<sample>\d+))?")
PLACEHOLDER = re.compile(r"\{\{\s*(?P<kind>\w+)(?P<arguments>(?:\s+[\w.-]+)*)\s*\}\}")
PENDING_LINE = re.compile(r"(?P<key>\S+)\s{2,}(?P<reason>\S.*)")
UNITS = {"us": "µs", "deg": "°"}
ROWS_START = re.compile(r"^<!-- binding rows:.*-->[ \t]*$", re.M)
ROWS_END = re.compile(r"^<!-- end of binding rows -->[ \t]*$", re.M)

# What each bench simulates, for the view column
VIEWS = {
    "vco": "extracted ring core, schematic bias",
    "band_order": "extracted ring core, schematic bias",
    "divider": "schematic",
    "pfd": "schematic",
    "cp": "schematic",
    "offset": "schematic",
    "preset": "schematic",
    "dcc": "extracted DCC core, schematic buffer, DACs and bias",
    "dcc_adjust": "extracted DCC core, schematic buffer, DACs and bias",
    "model": "model fitted to the blocks at the corner, extracted ring and DCC cores",
    "loop": "whole IP on transistors with the extracted ring and DCC cores, ten cycles",
    "logic": "logic and bring-up code against the model",
    "reset": "logic in Icarus",
    "flow": "logic after place and route",
    "quad_interp": "extracted ring and DCC cores, schematic Q path and bias, control from sources",
}

# The loop bench's settling run has a phase-domain oscillator and divider
FIGURE_VIEWS = {
    "loop.start_error_ps": "settling run, behavioural oscillator and divider",
    "loop.model_error_pct": "settling run against the edge model",
}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str = ""
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    corners: list = field(default_factory=list)
    reason: str = ""
    stretch: bool = False
    samples: int = 0

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limit_words(self):
        """The limit as signoff's table writes it."""
        bars = (("least", self.min), ("most", self.max))
        return ", ".join(f"at {word} {bar:.7g}" for word, bar in bars if bar is not None) or "no limit"

    def margin(self, value):
        bars = [sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]
        return min(bars, default=0.0)


@dataclass
class Value:
    row: str
    where: str
    corner: str
    sample: int
    number: float
    unit: str
    netlist: str


@dataclass
class Line:
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str


@dataclass
class Result:
    row: Row
    line: Line
    values: list
    no_corner: bool

    @property
    def worst(self):
        return min(self.values, key=lambda value: self.row.margin(value.number)) if self.values else None

    @property
    def status(self):
        if not self.values:
            return "not measured"
        if self.row.limit_words == "no limit":
            return "measured"
        return "met" if self.row.margin(self.worst.number) >= 0 else "missed"

    def at(self, corner):
        return [value for value in self.values if value.corner == corner]


# Inputs

def read_config(path):
    """Corner names, [[spec]] rows and [[bench]] entries of a configuration, its includes first as in signoff."""
    corners, rows, benches = _read_config(Path(path), ())
    if not corners or not rows:
        raise DatasheetError(f"{path}: no [[corner]] or no [[spec]] row")

    # Signoff runs the samples of a row without corners at the typical corner alone
    typical = [corner["name"] for corner in corners
               if corner.get("process") == "tt" and corner.get("res", "typ") == corner.get("cap", "typ") == "typ"]
    for row in rows:
        if row.samples and not row.corners and typical:
            row.corners = typical[:1]
            row.reason = row.reason or "its mismatch samples are run at the typical corner"
    return [corner["name"] for corner in corners], rows, benches


def _read_config(path, parents):
    if path.resolve() in parents:
        raise DatasheetError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners, rows, benches = [], [], {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more = _read_config(ROOT / name, (*parents, path.resolve()))
        corners += [corner for corner in more[0] if corner["name"] not in [known["name"] for known in corners]]
        rows += more[1]
        benches |= more[2]
    corners += [corner for corner in data.get("corner", []) if corner["name"] not in [known["name"] for known in corners]]
    benches |= {bench["name"]: bench for bench in data.get("bench", [])}
    for entry in data.get("spec", []):
        rows.append(Row(**{key: entry[key] for key in Row.__dataclass_fields__ if key in entry}))
    return corners, rows, benches


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """The rows of signoff's table.md, in order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    lines = text.splitlines()
    if len(lines) < 2 or lines[0].strip() != TABLE_HEADER or lines[1].strip() != TABLE_RULE:
        raise DatasheetError(f"{path}:1: the table does not start with signoff's header and rule")
    found = []
    for number, text_line in enumerate(lines[2:], start=3):
        if not text_line.strip():
            continue
        cells = split_cells(text_line)
        if cells is None or len(cells) != 8 or not STATUS.fullmatch(cells[7]):
            raise DatasheetError(f"{path}:{number}: unparsed line: {text_line!r}")
        for cell in (cells[2], cells[5], cells[6]):
            if cell and not _is_number(cell):
                raise DatasheetError(f"{path}:{number}: unparsed line: {cell!r} is not a number")
        found.append(Line(*cells))
    return found


def read_values(path, corners, rows):
    """values.csv rows, each with its corner and sample."""
    names = {row.name: row for row in rows}
    try:
        with open(path, newline="") as stream:
            records = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: the header is not {','.join(VALUES_HEADER)}")
    found = []
    for number, record in enumerate(records[1:], start=2):
        if not record:
            continue
        if len(record) != 5 or not _is_number(record[2]) or record[4] not in NETLISTS:
            raise DatasheetError(f"{path}:{number}: unparsed line: {','.join(record)!r}")
        name, where, figure, unit, netlist = record
        place = WHERE.fullmatch(where)
        if not place or place["corner"] not in corners:
            raise DatasheetError(f"{path}:{number}: unparsed place {where!r}; the corners are {', '.join(corners)}")
        if name not in names:
            raise DatasheetError(f"{path}:{number}: {name} is no [[spec]] row of the configuration")
        if unit != names[name].unit:
            raise DatasheetError(f"{path}:{number}: {name} is in {unit!r}, the row in {names[name].unit!r}")
        sample = int(place["sample"]) if place["sample"] else 0
        found.append(Value(name, where, place["corner"], sample, float(figure), unit, netlist))
    return found


def read_pending(path):
    """Groups of (key, reason) under the comment line above each."""
    groups, heading = [], None
    for number, text in enumerate(Path(path).read_text().splitlines(), start=1):
        if not text.strip():
            heading = None
            continue
        if text.startswith("#"):
            heading = text.lstrip("#").strip()
            continue
        entry = PENDING_LINE.fullmatch(text.rstrip())
        if not entry:
            raise DatasheetError(f"{path}:{number}: unparsed line: {text!r}")
        if heading is None or not groups or groups[-1][0] != heading:
            groups.append((heading or "", []))
        groups[-1][1].append((entry["key"], entry["reason"]))
    return groups


def read_ports(path, name="ermdutysynth"):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not found:
        raise DatasheetError(f"{path}: no .subckt {name}")
    return found[1].split()


def read_registers(path):
    return {name: int(address, 0) for name, address in
            re.findall(r"(?m)^#define\s+ESY_REG_(\w+)\s+(0x[0-9A-Fa-f]+|\d+)u?\b", Path(path).read_text())}


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


# Match the two tables with the configuration

def match(rows, lines, values, benches):
    """A Result for each row. Anything missing, extra or in disagreement is an error."""
    for index, row in enumerate(rows):
        if index >= len(lines):
            raise DatasheetError(f"row {row.name} ({row.about or row.name!r}) is missing from table.md")
        # Two rows may share a description, so the limit must match too
        if (lines[index].about, lines[index].limit) != (row.about or row.name, row.limit_words):
            raise DatasheetError(f"row {row.name} is missing from table.md: row {index + 1} of the table "
                                 f"reads {lines[index].about!r}, {lines[index].limit}")
    if len(lines) > len(rows):
        raise DatasheetError(f"table.md has {len(lines) - len(rows)} rows that the configuration does not hold, "
                             f"the first {lines[len(rows)].about!r}")

    results = []
    for row, line in zip(rows, lines):
        mine = [value for value in values if value.row == row.name]
        bench = benches.get(row.bench, {})
        result = Result(row, line, mine, not bench or "no_corners" in bench)
        _agree(result)
        results.append(result)
    return results


def _agree(result):
    row, line = result.row, result.line
    words = STATUS.fullmatch(line.status)
    if line.limit != row.limit_words:
        raise DatasheetError(f"row {row.name}: table.md gives the limit {line.limit!r}, the configuration {row.limit_words!r}")
    if bool(words["stretch"]) != row.stretch:
        raise DatasheetError(f"row {row.name}: table.md and the configuration disagree on whether it is a stretch row")
    if words["word"] != result.status:
        raise DatasheetError(f"row {row.name}: table.md says {words['word']!r}, values.csv gives {result.status!r}")
    if not result.values:
        if line.worst or line.where:
            raise DatasheetError(f"row {row.name}: table.md gives a worst figure but values.csv has none")
        return
    numbers = [value.number for value in result.values]
    expected = (f"{result.worst.number:.5g}", result.worst.where, f"{min(numbers):.5g}", f"{max(numbers):.5g}")
    if (line.worst, line.where, line.least, line.greatest) != expected:
        raise DatasheetError(f"row {row.name}: table.md gives worst {line.worst} at {line.where!r}, "
                             f"values.csv {expected[0]} at {expected[1]!r}")
    allowed = row.corners or None
    if allowed and (stray := [value.where for value in result.values if value.corner not in allowed]):
        raise DatasheetError(f"row {row.name} is limited to {', '.join(allowed)} but values.csv has {stray[0]}")


# Text

def number_text(number):
    text = f"{number + 0.0:.4g}"
    if "e" in text:
        text = f"{number:.3e}"
    return text.replace("-", "−")


def unit_text(unit):
    return UNITS.get(unit, unit)


def with_unit(text, unit):
    shown = unit_text(unit)
    if not shown:
        return text
    return f"{text}{shown}" if shown in ("°", "%") else f"{text} {shown}"


def limit_text(row):
    if row.min is not None and row.max is not None:
        return with_unit(f"{number_text(row.min)} to {number_text(row.max)}", row.unit)
    if row.min is not None:
        return "≥ " + with_unit(number_text(row.min), row.unit)
    if row.max is not None:
        return "≤ " + with_unit(number_text(row.max), row.unit)
    return "none"


def view_text(result):
    netlists = {value.netlist for value in result.values}
    if "layout" in netlists:
        return "extracted layout"
    if result.row.figure in FIGURE_VIEWS:
        return FIGURE_VIEWS[result.row.figure]
    return VIEWS.get(result.row.bench, "configured netlists" if netlists == {"configured"} else "schematic")


def status_text(result, pending_keys):
    words = result.status
    if words == "not measured" and _pending(result.row.name, pending_keys):
        words = "not measured, pending"
    elif words == "missed" and _pending(result.row.name, pending_keys):
        words = "missed, pending"
    return f"{words} (stretch)" if result.row.stretch else words


def _pending(name, keys):
    return any(re.fullmatch(r"[^:]+:spec:" + re.escape(name), key) for key in keys)


def corner_cell(result, corner):
    if result.row.corners and corner not in result.row.corners:
        return f"{', '.join(result.row.corners)} only"
    if not result.values:
        return "not measured"
    here = result.at(corner)
    if not here:
        raise DatasheetError(f"row {result.row.name} has values but none at {corner}")
    worst = min(here, key=lambda value: result.row.margin(value.number))
    text = number_text(worst.number)
    if len(here) > 1:
        text += f" (worst of {len(here)})"
    return text


def worst_cells(result):
    if not result.values:
        return "not measured", "none"
    worst = result.worst
    figure = with_unit(number_text(worst.number), result.row.unit) + f" ({worst.where})"
    if result.row.limit_words == "no limit":
        return figure, "none"
    return figure, with_unit(number_text(result.row.margin(worst.number)), result.row.unit)


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def row_cell(result):
    return f"``{result.row.name}``: {result.row.about or result.row.name}"


def corner_table(results, corners, pending_keys):
    header = ["Row", "Limit", *corners, "Worst", "Margin", "View", "Status"]
    body = [[row_cell(result), limit_text(result.row), *(corner_cell(result, corner) for corner in corners),
             *worst_cells(result), view_text(result), status_text(result, pending_keys)] for result in results]
    text = list_table(header, body, [24, 8, *[8] * len(corners), 12, 7, 12, 8])
    notes = {}
    for result in results:
        if result.row.corners and set(result.row.corners) != set(corners) and result.row.reason:
            notes.setdefault(result.row.reason, []).append(result.row.name)
    for reason, names in notes.items():
        text += (f"\n\n{_names(names)} {'is' if len(names) == 1 else 'are'} run at "
                 f"{', '.join(_corners_of(results, names))} only, because {reason}.")
    return text


def _corners_of(results, names):
    return next(result.row.corners for result in results if result.row.name == names[0])


def _names(names):
    quoted = [f"``{name}``" for name in names]
    return quoted[0] if len(quoted) == 1 else ", ".join(quoted[:-1]) + " and " + quoted[-1]


def no_corner_table(results, pending_keys):
    header = ["Row", "Limit", "Figure", "Margin", "View", "Status"]
    body = []
    for result in results:
        figure, margin = worst_cells(result)
        if result.values:
            figure = with_unit(number_text(result.worst.number), result.row.unit)
        body.append([row_cell(result), limit_text(result.row), figure if result.values else "not measured",
                     margin, view_text(result), status_text(result, pending_keys)])
    return list_table(header, body, [36, 10, 10, 10, 20, 14])


def pending_text(groups):
    parts = []
    for heading, entries in groups:
        if heading:
            parts.append(heading[0].upper() + heading[1:].rstrip(".:") + ".")
        parts.append("\n".join(f"- ``{key}``: {reason}" for key, reason in entries))
    return "\n\n".join(parts)


def figure_text(result):
    if not result.values:
        return "not measured in this run"
    worst = result.worst
    return with_unit(number_text(worst.number), result.row.unit) + f" at {worst.where}"


# README table of the binding rows

def markdown_row(cells):
    return "| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |"


def binding_table(results, run, commit):
    binding = [result for result in results if not result.row.stretch]
    if not binding:
        raise DatasheetError("the configuration holds no binding row for the README table")
    lines = [f"Binding rows of run {run} (commit {commit}), each at its worst corner and sample:", "",
             markdown_row(["Row", "Limit", "Worst", "Margin", "Bench", "View", "Run"]),
             "|---|---|---|---|---|---|---|"]
    for result in binding:
        lines.append(markdown_row([f"`{result.row.name}`", limit_text(result.row), *worst_cells(result),
                                   f"`{result.row.bench}`", view_text(result), run]))

    # List the stretch rows in one sentence
    stretch = [f"`{result.row.name}` {figure_text(result)} (limit {limit_text(result.row)})"
               for result in results if result.row.stretch]
    if stretch:
        listed = stretch[0] if len(stretch) == 1 else ", ".join(stretch[:-1]) + " and " + stretch[-1]
        lines += ["", f"The stretch rows gate nothing and read {listed}."]
    return "\n".join(lines)


def place_rows(text, table, run, commit, where="README.md"):
    """Put the table between the README's two markers, leaving the rest as it was."""
    starts, ends = list(ROWS_START.finditer(text)), list(ROWS_END.finditer(text))
    if len(starts) != 1 or len(ends) != 1:
        raise DatasheetError(f"{where}: needs exactly one line '<!-- binding rows: ... -->' and one line "
                             f"'<!-- end of binding rows -->', found {len(starts)} and {len(ends)}")
    start, end = starts[0], ends[0]
    if end.start() < start.end():
        raise DatasheetError(f"{where}: the end of the binding rows comes before their start")

    # An HTML comment may not hold "--", so a run or commit with it would break the marker
    if any("--" in name or "\n" in name for name in (run, commit)):
        raise DatasheetError(f"the run {run!r} or commit {commit!r} cannot go into an HTML comment")
    marker = f"<!-- binding rows: generated by doc/datasheet.py from run {run} (commit {commit}); do not edit -->"
    return f"{text[:start.start()]}{marker}\n\n{table}\n\n{text[end.start():]}"


# Fill the template

def fill(template, results, corners, run, commit, pending_groups, draft=""):
    by_name = {result.row.name: result for result in results}
    pending_keys = [key for _, entries in pending_groups for key, _ in entries]
    placed = []

    def replace(found):
        kind, arguments = found["kind"], found["arguments"].split()
        if kind == "run":
            return f"run {run} on commit {commit}"
        if kind == "pending":
            return pending_text(pending_groups)
        if kind == "figure" and len(arguments) == 1 and arguments[0] in by_name:
            return figure_text(by_name[arguments[0]])
        if kind == "limit" and len(arguments) == 1 and arguments[0] in by_name:
            return limit_text(by_name[arguments[0]].row)
        if kind == "rows" and arguments:
            chosen = [result for result in results if result.row.bench in arguments]
            if not chosen:
                raise DatasheetError(f"no row of bench {', '.join(arguments)} for {found[0]}")
            placed.extend(chosen)
            if all(result.no_corner for result in chosen):
                return no_corner_table(chosen, pending_keys)
            if any(result.no_corner for result in chosen):
                raise DatasheetError(f"{found[0]} mixes rows with and without corners")
            return corner_table(chosen, corners, pending_keys)
        raise DatasheetError(f"the template's placeholder {found[0]} is not known")

    text = PLACEHOLDER.sub(replace, template)
    if missing := [result.row.name for result in results if result not in placed]:
        raise DatasheetError(f"the template places no table for the rows {', '.join(missing)}")
    if twice := {result.row.name for result in placed if placed.count(result) > 1}:
        raise DatasheetError(f"the template places the rows {', '.join(sorted(twice))} more than once")
    if "{{" in text or "}}" in text:
        raise DatasheetError("the template holds an unparsed placeholder")
    header = (f".. This file is generated by doc/datasheet.py from doc/datasheet.in.rst and the sign-off tables\n"
              f".. of run {run} (commit {commit}). Edit the template or the generator, not this file.\n\n")
    if draft:
        text = text.replace("\n\n", f"\n\n.. note:: Draft. {draft}\n\n", 1)
    return header + text


def check_template(template, ports, registers):
    """The pin and register tables of the template against the netlist and the register header."""
    if absent := [port for port in ports if f"``{port}``" not in template]:
        raise DatasheetError(f"the template's pin table lacks {', '.join(absent)} of the top subcircuit")
    for name, address in registers.items():
        if not re.search(rf"\* - {address}\n\s+- {name}\b", template):
            raise DatasheetError(f"the template's register table lacks {name} at address {address}")


def generate(folder, run, commit, template=TEMPLATE, config=CONFIG, pending=PENDING,
             netlist=TOP_NETLIST, registers=REGISTER_HEADER, draft=""):
    corners, rows, benches = read_config(config)
    lines = read_table(Path(folder) / "spec" / "table.md")
    values = read_values(Path(folder) / "spec" / "values.csv", corners, rows)
    results = match(rows, lines, values, benches)
    text = Path(template).read_text()
    check_template(text, read_ports(netlist), read_registers(registers))
    return fill(text, results, corners, run, commit, read_pending(pending), draft), results


def main(arguments):
    parser = argparse.ArgumentParser(
        description="Write the datasheet and the README's binding rows from a whole sign-off run.")
    parser.add_argument("folder", help="the run's folder, e.g. build/signoff/ermdutysynth")
    parser.add_argument("--run", required=True, help="the run's name")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--output", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--template", default=str(TEMPLATE))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--readme", default=str(README), help="the README whose binding rows are rewritten")
    parser.add_argument("--draft", metavar="TEXT", default="", help="mark the datasheet as a draft, saying why")
    options = parser.parse_args(arguments)
    if not options.run.strip() or not options.commit.strip():
        parser.error("--run and --commit need a value")

    print(f"datasheet: reading {options.folder}")
    try:
        text, results = generate(options.folder, options.run, options.commit, options.template,
                                 options.config, options.pending, draft=options.draft)
        readme = place_rows(Path(options.readme).read_text(), binding_table(results, options.run, options.commit),
                            options.run, options.commit, options.readme)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    counts = {}
    for result in results:
        counts[result.status] = counts.get(result.status, 0) + 1
    Path(options.output).write_text(text)
    print(f"datasheet: {len(results)} rows ({', '.join(f'{n} {word}' for word, n in sorted(counts.items()))})")
    print(f"datasheet: wrote {options.output}")
    Path(options.readme).write_text(readme)
    print(f"datasheet: wrote {sum(not result.row.stretch for result in results)} binding rows into {options.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
