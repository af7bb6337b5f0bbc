#!/usr/bin/env python3
"""The figure table of doc/datasheet.rst, from the spec/values.csv of one sign-off run.

datasheet.py VALUES_CSV --run COMMAND --commit HASH [--config signoff/channel.toml] [--pending signoff/pending]
"""

import argparse
import csv
import fnmatch
import io
import itertools
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "configured", "layout"}
WHERE = re.compile(r"^(?P<corner>[^\s,]+)(?P<at>(?: [A-Za-z_]\w*=[^\s,]+)*)"
                   r"(?:, (?P<statistic>\S+) of (?P<count>\d+) samples| sample (?P<sample>\d+))?$")


class DatasheetError(ValueError):
    pass


def spoken(value):
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    return str(value)


def number_text(value):
    if value != 0 and abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def read_config(path, root=ROOT):
    """Name, corners, rows and drawn cells of a configuration, its includes first."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}")
    corners, rows, drawn = [], [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        _, inner_corners, inner_rows, inner_drawn = read_config(root / include, root)
        corners += inner_corners
        rows += inner_rows
        drawn += inner_drawn
    corners += data.get("corner", [])
    rows += data.get("spec", [])
    drawn += [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{path}: a row without its name or figure")
    return data.get("name", path.stem), corners, rows, drawn


def read_pending(text, config_name):
    """Row patterns of the configuration's pending keys NAME:spec:ROW; NAME:spec alone covers every row."""
    patterns = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split()[0].split(":", 2)
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(config_name, parts[0]):
            continue
        patterns.append(parts[2] if len(parts) == 3 else "*")
    return patterns


def is_open(row, patterns):
    return any(fnmatch.fnmatchcase(row, pattern) for pattern in patterns)


def at_points(row):
    """Every combination of the row's at-values, as frozensets of 'name=value'."""
    at = row.get("at", {})
    lists = [[f"{name}={spoken(value)}" for value in (values if isinstance(values, list) else [values])]
             for name, values in at.items()]
    return [frozenset(combination) for combination in itertools.product(*lists)]


def row_corners(row, corners):
    if "corners" in row:
        return list(row["corners"])
    if row.get("samples"):
        typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
        return typical[:1]
    return [corner["name"] for corner in corners]


def read_values(text, rows, corners):
    """{row: [(corner, at, sample, statistic, count, value, netlist)]}; every line must parse."""
    table = list(csv.reader(io.StringIO(text)))
    if not table or table[0] != COLUMNS:
        raise DatasheetError(f"values.csv does not begin with the columns {','.join(COLUMNS)}")
    known = {row["name"]: row for row in rows}
    names = {corner["name"] for corner in corners}
    values = {}
    for number, line in enumerate(table[1:], start=2):
        if len(line) != len(COLUMNS):
            raise DatasheetError(f"values.csv line {number} has {len(line)} fields")
        name, where, text_value, unit, netlist = line
        row = known.get(name)
        if row is None:
            raise DatasheetError(f"values.csv line {number}: no row {name!r} in the configuration")
        match = WHERE.match(where)
        if not match:
            raise DatasheetError(f"values.csv line {number}: {where!r} is no corner, at-value or sample")
        if match["corner"] not in names:
            raise DatasheetError(f"values.csv line {number}: {match['corner']!r} is no corner of the configuration")
        try:
            value = float(text_value)
        except ValueError:
            raise DatasheetError(f"values.csv line {number}: {name} is {text_value!r}, not a number")
        if not math.isfinite(value):
            raise DatasheetError(f"values.csv line {number}: {name} is {text_value}")
        if unit != row.get("unit", ""):
            raise DatasheetError(f"values.csv line {number}: {name} in {unit!r}, where the row says {row.get('unit', '')!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"values.csv line {number}: netlist {netlist!r}")
        at = frozenset(match["at"].split())
        if at not in at_points(row):
            raise DatasheetError(f"values.csv line {number}: {where!r} is none of the at-values of {name}")
        statistic = row.get("statistic")
        samples = row.get("samples")
        if statistic and statistic != "worst":
            if match["statistic"] != statistic or int(match["count"]) != samples:
                raise DatasheetError(f"values.csv line {number}: {name} must give the {statistic} of {samples} samples")
        elif samples:
            if not match["sample"] or not 1 <= int(match["sample"]) <= samples:
                raise DatasheetError(f"values.csv line {number}: {name} must give one of its {samples} samples")
        elif match["statistic"] or match["sample"]:
            raise DatasheetError(f"values.csv line {number}: {name} has no samples")
        sample = int(match["sample"]) if match["sample"] else None
        values.setdefault(name, []).append((match["corner"], at, sample, value, netlist))
    return values


def lacking(row, entries, corners):
    """The corners, at-values and samples of the row that have no value."""
    have = {(corner, at, sample) for corner, at, sample, _, _ in entries}
    samples = row.get("samples") if row.get("statistic", "worst") == "worst" else None
    wanted = [(corner, at, sample) for corner in row_corners(row, corners) for at in at_points(row)
              for sample in (range(1, samples + 1) if samples else [None])]
    return [" ".join([corner, *sorted(at), *([f"sample {sample}"] if sample else [])])
            for corner, at, sample in wanted if (corner, at, sample) not in have]


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"exactly {spoken(low)}" if low == high else f"{spoken(low)} to {spoken(high)}"
    elif high is not None:
        text = f"at most {spoken(high)}"
    elif low is not None:
        text = f"at least {spoken(low)}"
    else:
        text = "none"
    return text + " (stretch)" * bool(row.get("stretch"))


def conditions(row, corners):
    every = [corner["name"] for corner in corners]
    own = row_corners(row, corners)
    parts = [f"{len(own)} corners" if own == every else ", ".join(own)]
    for name, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        parts.append(f"{name} " + ", ".join(spoken(value) for value in values))
    if row.get("samples"):
        statistic = row.get("statistic", "worst")
        parts.append(f"each of {row['samples']} samples" if statistic == "worst"
                     else f"{statistic} of {row['samples']} samples")
    return "; ".join(parts)


def source(row, entries, drawn):
    if row["figure"].split(".")[0] == "model":
        return "model"
    netlists = {netlist for *_, netlist in entries}
    if netlists == {"layout"}:
        return "extracted"
    return "extracted " + ", ".join(drawn) if drawn else "schematic"


def spread(numbers):
    texts = sorted({number_text(number) for number in numbers}, key=float)
    return texts[0] if len(texts) == 1 else f"{texts[0]} to {texts[-1]}"


def figure_table(values_text, config, pending_text, run, commit, values_name, pending_name):
    config_name, corners, rows, drawn = read_config(config)
    patterns = read_pending(pending_text, config_name)
    values = read_values(values_text, rows, corners)
    typical = [corner["name"] for corner in corners if corner.get("process") == "tt"][:1]
    lines = [f"Generated by tools/datasheet.py from {values_name} of ``{run}`` on commit {commit}, "
             f"with the open rows of {pending_name}; do not edit.",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Figure", "     - Conditions", "     - Limit",
             "     - Min", "     - Typ", "     - Max", "     - Unit", "     - Source"]
    for row in rows:
        name = row["name"]
        entries = values.get(name, [])
        missing = lacking(row, entries, corners)
        pending = is_open(name, patterns)
        if missing and not pending:
            raise DatasheetError(f"{name} has no value at {', '.join(missing[:4])}"
                                 + f" and {len(missing) - 4} more" * (len(missing) > 4))
        numbers = [value for *_, value, _ in entries]
        at_typical = [value for corner, _, _, value, _ in entries if corner in typical]
        low = number_text(min(numbers)) if numbers else "open"
        high = number_text(max(numbers)) if numbers else "open"
        middle = spread(at_typical) if at_typical else "open" if pending else ""
        limit = limit_text(row) + " (open)" * (pending and bool(numbers))
        cells = [f"``{name}``", row.get("about", ""), conditions(row, corners), limit,
                 low, middle, high, row.get("unit", ""), source(row, entries, drawn)]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("values")
    parser.add_argument("--run", required=True, help="the command that made the values")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--config", default="signoff/channel.toml")
    parser.add_argument("--pending", default="signoff/pending")
    options = parser.parse_args(arguments)
    text = figure_table(pathlib.Path(options.values).read_text(), options.config,
                        pathlib.Path(options.pending).read_text(), options.run, options.commit, options.values,
                        options.pending)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (DatasheetError, OSError) as error:
        sys.stderr.write(f"datasheet: {error}\n")
        sys.exit(1)
