#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet_rows.py : datasheet row tables from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import csv
import fnmatch
import math
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("signoff/pll.toml", "signoff/chargepump.toml")
SOURCES = "doc/datasheet_sources.toml"
PENDING = "signoff/pending"
OUTPUT = "doc/datasheet_rows.rst"

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("configured", "layout", "schematic")
RULE = ".. " + "-" * 75


class RowsError(Exception):
    pass


@dataclass
class Row:
    name: str
    config: str
    locked: bool
    bench: str = ""
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    no_corner: bool = False
    source: str = ""
    run: str = ""
    values: list = field(default_factory=list)
    pending: str = ""

    def margin(self, value):
        """Distance to the nearer limit, negative outside, as signoff takes it."""
        bars = [(1, self.minimum), (-1, self.maximum)]
        return min(sign * (value - bar) for sign, bar in bars if bar is not None)

    @property
    def worst(self):
        """(value, where, netlist) of least margin; the first of equals."""
        return min(self.values, key=lambda entry: self.margin(entry[0])) if self.values else None

    @property
    def status(self):
        if not self.values:
            word = "not measured"
        elif self.margin(self.worst[0]) >= 0:
            word = "met"
        else:
            word = "missed"
        if self.stretch:
            return f"{word}, stretch, gates nothing"
        return f"{word}, pending" if self.pending and word != "met" else word


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise RowsError(f"{path}: cannot read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise RowsError(f"{path}: not TOML ({error})") from error


def read_config(path, root=ROOT):
    """Rows and benches of one configuration with its includes; rows of a *.limits.toml are locked."""
    path = Path(path)
    name = read_toml(path).get("name", path.stem)
    rows, quiet = [], set()

    def walk(part, seen):
        if part.resolve() in seen:
            raise RowsError(f"{part}: included twice")
        seen = seen | {part.resolve()}
        text = read_toml(part)
        includes = text.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            walk(Path(root) / include, seen)
        for bench in text.get("bench", []):
            if bench.get("no_corners"):
                quiet.add(bench.get("name", ""))
        for entry in text.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise RowsError(f"{part}: a [[spec]] row has no name or figure")
            if "min" not in entry and "max" not in entry:
                raise RowsError(f"{part}: row {entry['name']} has no limit")
            rows.append(Row(entry["name"], name, part.name.endswith(".limits.toml"), entry["figure"].rpartition(".")[0],
                            entry.get("unit", ""), entry.get("min"), entry.get("max"), bool(entry.get("stretch", False))))

    walk(path, set())
    for row in rows:
        row.no_corner = row.bench in quiet
    return rows


def read_sources(path, rows):
    table = read_toml(path)
    known = {row.name for row in rows}
    if stale := sorted(set(table) - known):
        raise RowsError(f"{path}: no configuration has the rows {', '.join(stale)}")
    for row in rows:
        entry = table.get(row.name)
        if not isinstance(entry, dict) or set(entry) != {"source", "run"}:
            raise RowsError(f"{path}: row {row.name} needs a source and a run")
        if not all(isinstance(entry[key], str) and entry[key].strip() for key in entry):
            raise RowsError(f"{path}: row {row.name} has an empty source or run")
        row.source, row.run = entry["source"], entry["run"]


def read_pending(path):
    """(key, reason) of every item; comment and blank lines are skipped."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise RowsError(f"{path}: cannot read ({error.strerror})") from error
    items = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise RowsError(f"{path}: line {number} has a key and no reason")
        items.append((parts[0], parts[1].strip()))
    return items


def pending_reason(items, row):
    for key, reason in items:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(row.config, parts[0]) \
                and fnmatch.fnmatchcase(row.name, parts[2]):
            return reason
    return ""


def read_values(path):
    """(row, where, value, unit, netlist) of every line of a spec/values.csv."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise RowsError(f"{path}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise RowsError(f"{path}: not a text file") from error

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise RowsError(f"{path}: the first line is not {','.join(HEADER)}")

    found = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise RowsError(f"{path}: line {number} has {len(fields)} fields, not {len(HEADER)}")
        name, where, word, unit, netlist = fields
        try:
            value = float(word)
        except ValueError:
            raise RowsError(f"{path}: line {number} holds the value '{word[:20]}'") from None
        if not math.isfinite(value):
            raise RowsError(f"{path}: line {number} holds a value that is not finite")
        if not name or not where.strip():
            raise RowsError(f"{path}: line {number} has no row or no place")
        if netlist not in NETLISTS:
            raise RowsError(f"{path}: line {number} names the netlist '{netlist[:20]}'")
        found.append((name, where.strip(), value, unit, netlist))
    if not found:
        raise RowsError(f"{path}: holds no values")
    return found


def collect(values_paths, config_paths, sources_path, pending_path, partial=False, root=ROOT):
    """Every row with its values, source and pending reason; fails on anything it can't place."""
    rows = [row for path in config_paths for row in read_config(path, root)]
    names = [row.name for row in rows]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise RowsError(f"the configurations share the rows {', '.join(twice)}")
    by_name = {row.name: row for row in rows}
    read_sources(sources_path, rows)
    items = read_pending(pending_path)

    owner = {}
    for path in values_paths:
        for name, where, value, unit, netlist in read_values(path):
            row = by_name.get(name)
            if row is None:
                raise RowsError(f"{path}: row {name} is in no configuration")
            if owner.setdefault(name, path) != path:
                raise RowsError(f"row {name} is in both {owner[name]} and {path}")
            if unit != row.unit:
                raise RowsError(f"{path}: row {name} is in '{unit}', its configuration in '{row.unit}'")
            # A configuration with one extracted cell among schematics writes "schematic", so only a
            # wholly extracted source can be told from its run.
            if netlist == "schematic" and row.source == "extracted layout":
                raise RowsError(f"{path}: row {name} ran on the schematic, its source is {row.source}")
            row.values.append((value, where, netlist))

    for row in rows:
        row.pending = pending_reason(items, row)
        if row.stretch or row.values and row.margin(row.worst[0]) >= 0:
            continue
        if not row.values and not row.pending and not partial:
            raise RowsError(f"row {row.name} has no value in the run and is not in {pending_path}")
        if row.values and not row.pending:
            raise RowsError(f"row {row.name} is missed ({row.worst[0]:g}) and is not in {pending_path}")
    return rows


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def number(value, digits=4):
    return f"{value:.0f}" if abs(value) >= 10 ** digits else f"{value:.{digits}g}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit(row):
    low, high = (None if bar is None else number(bar) for bar in (row.minimum, row.maximum))
    if low is not None and high is not None:
        return with_unit(f"{low} to {high}", row.unit)
    return with_unit(f"at least {low}" if high is None else f"at most {high}", row.unit)


def place(row, where):
    """'slow temp=-40' as 'slow, -40 C'; rows of a bench that no corner bears on have no place."""
    if row.no_corner:
        return "no corner"
    words, tokens = [], where.split()
    while tokens:
        token = tokens.pop(0)
        if token == "sample" and tokens:
            words.append(f"sample {tokens.pop(0)}")
        elif token.startswith("temp="):
            words.append(f"{token[5:]} C")
        elif token.startswith("vdd="):
            words.append(f"{token[4:]} V")
        else:
            words.append(token)
    return ", ".join(words)


def cells(row, partial):
    worst = row.worst
    status = row.status
    if partial and not row.values and not row.pending and not row.stretch:
        status = "not in this run"
    if worst is None:
        return [row.name, limit(row), "none", "", "", row.source, row.run, status]
    value, where, _ = worst
    # Adding 0.0 prints a margin of -0.0 as 0.
    margin = row.margin(value) + 0.0
    return [row.name, limit(row), with_unit(number(value), row.unit), with_unit(f"{number(margin, 3)}", row.unit),
            place(row, where), row.source, row.run, status]


def simple_table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def line(fields):
        return "  ".join(cell.ljust(width) for cell, width in zip(fields, widths)).rstrip()

    return [rule, line(header), rule, *map(line, lines), rule]


def escaped(text):
    for mark in "\\*`|":
        text = text.replace(mark, "\\" + mark)
    return text


def render(rows, run, values_paths, command, partial=False):
    header = ["Row", "Limit", "Figure", "Margin", "Where", "Source", "Run", "Status"]
    out = [RULE, ".. datasheet_rows.rst : row tables of the datasheet", RULE,
           ".. Generated by doc/datasheet_rows.py from the values of the " + run + ":",
           *[f"..   {path}" for path in values_paths],
           ".. Made by the command below; do not edit.",
           f"..   {command}",
           "",
           f"The figures of the tables below come from the {run}."]
    if partial:
        out[-1] += " Rows that this run did not hold are marked as not in this run."

    for locked, words in ((True, "The rows of the specification"), (False, "The rows of the project")):
        chosen = [cells(row, partial) for row in rows if row.locked == locked]
        if chosen:
            out += ["", f"{words} are given in the table below.", "", *simple_table(header, chosen)]

    open_rows = [row for row in rows if row.pending and row.status != "met"]
    if open_rows:
        out += ["", "The rows not yet met stand in signoff/pending with the reasons listed below.", ""]
        out += [f"- {row.name}: {escaped(row.pending)}" for row in open_rows]
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", nargs="+", help="spec/values.csv of a signoff run, one for each configuration")
    parser.add_argument("--run", required=True, help='the run that made the values, e.g. "clean CI run of 85c4eed"')
    parser.add_argument("--output", default=str(ROOT / OUTPUT))
    parser.add_argument("--config", action="append", help="configuration, repeated (default: " + ", ".join(CONFIGS) + ")")
    parser.add_argument("--sources", default=str(ROOT / SOURCES))
    parser.add_argument("--pending", default=str(ROOT / PENDING))
    parser.add_argument("--partial", action="store_true", help="mark rows with no value and no pending item as not in this run")
    arguments = parser.parse_args(argv)
    if not arguments.run.strip() or "\n" in arguments.run:
        parser.error("--run needs a one-line label")

    configs = arguments.config or [str(ROOT / path) for path in CONFIGS]
    command = "python3 doc/datasheet_rows.py " + shlex.join(argv if argv is not None else sys.argv[1:])
    try:
        rows = collect(arguments.values, configs, arguments.sources, arguments.pending, arguments.partial)
        text = render(rows, arguments.run.strip(), arguments.values, command, arguments.partial)
    except RowsError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text, encoding="utf-8")
    print(f"{len(rows)} rows written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
