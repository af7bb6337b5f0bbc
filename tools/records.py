#!/usr/bin/env python3
"""Summaries of record runs made with `signoff sim` or `signoff run`.

yield FOLDER BENCH FIGURE LIMIT RAIL   counts mismatch samples within LIMIT and beyond RAIL
table VALUES_CSV TABLE_MD COMMIT        the crossing table of doc/corners.rst, in reStructuredText
"""

import csv
import io
import pathlib
import re
import sys

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")


class RecordError(ValueError):
    pass


def figure_in_log(text, name):
    """The value printed as 'name = number' in a run log; exactly one must be there."""
    found = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            try:
                found.append(float(match.group(2)))
            except ValueError:
                raise RecordError(f"{name} is printed as {match.group(2)!r}, not a number")
    if not found:
        raise RecordError(f"{name} is not printed")
    if len(found) > 1:
        raise RecordError(f"{name} is printed {len(found)} times")
    return found[0]


def sample_figures(folder, bench, name):
    """{sample number: value} from every sample run of BENCH under a signoff output folder."""
    runs = pathlib.Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise RecordError(f"{runs} does not exist")
    values = {}
    for run in sorted(runs.iterdir()):
        match = SAMPLE_FOLDER.search(run.name)
        if not match:
            continue
        log = run / "run.log"
        if not log.is_file():
            raise RecordError(f"{log} is missing")
        try:
            values[int(match.group(1))] = figure_in_log(log.read_text(errors="replace"), name)
        except RecordError as error:
            raise RecordError(f"{log}: {error}")
    if not values:
        raise RecordError(f"{runs} holds no sample runs")
    return values


def mismatch_yield(values, limit, rail):
    """Samples at most LIMIT, beyond RAIL, and between, with the worst sample."""
    if limit >= rail:
        raise RecordError("the limit must lie below the rail")
    within = sum(1 for value in values.values() if value <= limit)
    railed = sum(1 for value in values.values() if value > rail)
    worst = max(values, key=lambda sample: values[sample])
    return {"samples": len(values), "within": within, "railed": railed,
            "between": len(values) - within - railed, "worst_sample": worst,
            "worst": values[worst]}


def read_values(text):
    rows = list(csv.DictReader(io.StringIO(text)))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise RecordError("values.csv has no rows or not the columns row, where, value, unit, netlist")
    return rows


LIMIT_TEXT = re.compile(r"^(?:at least (?P<low>[-\d.e+]+))?(?:, )?(?:at most (?P<high>[-\d.e+]+))?$")


def margin_pct(limit, least, greatest):
    """Distance of the nearer extreme from its limit: share of the window, or of a one-sided limit."""
    match = LIMIT_TEXT.match(limit)
    if not match or not (match.group("low") or match.group("high")):
        raise RecordError(f"limit {limit!r} is not 'at least A', 'at most B' or both")
    low = float(match.group("low")) if match.group("low") else None
    high = float(match.group("high")) if match.group("high") else None
    if low is not None and high is not None:
        if high < low:
            raise RecordError(f"limit {limit!r} has an empty window")
        if high == low:
            return None
        return 100 * min(least - low, high - greatest) / (high - low)
    if high is not None:
        return 100 * (high - greatest) / abs(high) if high else None
    return 100 * (least - low) / abs(low) if low else None


def read_status(text):
    """{row description: (limit, least, greatest, status)} from signoff's table.md."""
    status = {}
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit |"):
        raise RecordError("table.md has no table of rows")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise RecordError(f"table.md line with {len(cells)} cells: {line}")
        status[cells[0]] = (cells[1], cells[5], cells[6], cells[7])
    return status


def corner_table(values_text, table_text, commit):
    """One line a row with every value at each corner, in the order signoff printed them."""
    rows = read_values(values_text)
    order, corners, cells, units = [], [], {}, {}
    for entry in rows:
        name = entry["row"]
        corner = entry["where"].split()[0]
        if name not in order:
            order.append(name)
        if corner not in corners:
            corners.append(corner)
        try:
            number = float(entry["value"])
        except (TypeError, ValueError):
            raise RecordError(f"values.csv gives {name} at {corner} as {entry['value']!r}")
        text = f"{number:.4g}"
        cells.setdefault((name, corner), [])
        if text not in cells[(name, corner)]:
            cells[(name, corner)].append(text)
        units[name] = entry["unit"]
    lines = [f"Generated by tools/records.py from the run on commit {commit}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Unit"]
    lines += [f"     - {corner}" for corner in corners]
    for name in order:
        lines.append(f"   * - {name}")
        lines.append(f"     - {units[name]}")
        for corner in corners:
            lines.append("     - " + ", ".join(cells.get((name, corner), [])))
    status = read_status(table_text)
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - Row", "     - Limit", "     - Least", "     - Greatest", "     - Margin %", "     - Status"]
    for description, (limit, least, greatest, state) in status.items():
        margin = ""
        if least and greatest:
            try:
                least_value, greatest_value = float(least), float(greatest)
            except ValueError:
                raise RecordError(f"table.md gives {description!r} as {least!r} to {greatest!r}")
            share = margin_pct(limit, least_value, greatest_value)
            margin = "" if share is None else f"{share:.1f}"
        lines += [f"   * - {description}", f"     - {limit}", f"     - {least}", f"     - {greatest}",
                  f"     - {margin}", f"     - {state}"]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) == 6 and arguments[0] == "yield":
        folder, bench, name, limit, rail = arguments[1:]
        summary = mismatch_yield(sample_figures(folder, bench, name), float(limit), float(rail))
        print(f"{summary['samples']} samples: {summary['within']} within {limit}, {summary['railed']} beyond {rail}, "
              f"{summary['between']} between; worst sample {summary['worst_sample']} at {summary['worst']:.4g}")
        return 0
    if len(arguments) == 4 and arguments[0] == "table":
        values = pathlib.Path(arguments[1]).read_text()
        table = pathlib.Path(arguments[2]).read_text()
        sys.stdout.write(corner_table(values, table, arguments[3]))
        return 0
    sys.stderr.write(__doc__)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RecordError, OSError) as error:
        sys.stderr.write(f"records: {error}\n")
        sys.exit(1)
