#!/usr/bin/env python3
"""Compares the worst figure of every spec row in two signoff report.json files.

Each row of the configuration (with its included files) is looked up in both
reports: its worst figure from the spec check's figures, and where it occurs
from the row's item or, for a stretch row, its note. The figures are held to
the tolerance of the row's unit: times within 1 % or 5 ps, whichever is
looser; voltages within 2 mV; powers, energies and ratios within 1 %; counts
and every other unit equal. A row missing from either report, or a figure in
one report and not the other, fails, and so does a report that cannot be read.
Prints a Markdown table; exits 0 when every row agrees, 1 when one does not,
and 2 when an input cannot be read.
"""
import argparse
import json
import math
import pathlib
import re
import sys
import tomllib

POWER_UNITS = {"W", "mW", "uW", "nW", "pW", "fW"}
ENERGY_UNITS = {"J", "pJ", "fJ", "aJ"}


class Garbled(Exception):
    pass


def config_rows(path):
    """(name, unit, figure) of every [[spec]] row, the included files first."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Garbled(f"{path}: {error}") from error
    rows = []
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    root = pathlib.Path(path).resolve().parent.parent
    for include in includes:
        rows.extend(config_rows(root / include))
    for row in config.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise Garbled(f"{path}: a [[spec]] row without a name or a figure")
        rows.append((row["name"], row.get("unit", ""), row["figure"]))
    return rows


def kind(unit, figure):
    if unit == "ns":
        return "time"
    if unit in ("V", "mV"):
        return "voltage"
    if unit in POWER_UNITS:
        return "power"
    if unit in ENERGY_UNITS:
        return "energy"
    if unit == "" and "ratio" in figure:
        return "ratio"
    if unit == "":
        return "count"
    return "other"


def within(kind_, unit, before, after):
    """Whether AFTER lies within the tolerance of BEFORE for the kind."""
    difference = abs(after - before)
    if kind_ == "time":
        return difference <= max(0.01 * abs(before), 0.005) + 1e-12
    if kind_ == "voltage":
        return difference <= (0.002 if unit == "V" else 2.0) + 1e-12
    if kind_ in ("power", "energy", "ratio"):
        return difference <= 0.01 * abs(before) + 1e-15
    return after == before


def read_report(path):
    """{row: (value or None, where or None)} of the report's spec check."""
    try:
        report = json.loads(pathlib.Path(path).read_text())
        spec = report["checks"]["spec"]
        figures = spec["figures"]
        items = spec["items"]
        notes = spec.get("notes", [])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise Garbled(f"{path}: no spec check with figures and items ({error})") from error
    if not isinstance(figures, dict) or not isinstance(items, list) or not isinstance(notes, list):
        raise Garbled(f"{path}: the spec check's figures, items or notes are not of their kind")
    rows = {}
    for item in items:
        if not isinstance(item, dict) or "name" not in item or "text" not in item:
            raise Garbled(f"{path}: a spec item without a name or a text")
        rows[item["name"]] = [None, where(item["text"])]
    for note in notes:
        match = re.match(r"stretch row (\w+), ", str(note))
        if match:
            rows[match.group(1)] = [None, where(note)]
    for key, entry in figures.items():
        if not key.startswith("spec."):
            continue
        value = entry.get("value") if isinstance(entry, dict) else entry
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise Garbled(f"{path}: {key} = {value!r} is not a number")
        rows.setdefault(key[5:], [None, None])[0] = float(value)
    return {name: tuple(entry) for name, entry in rows.items()}


def where(text):
    """The place of the worst figure: the words after ' at ' up to ';'."""
    match = re.search(r"\) at ([^;]+)", text)
    return match.group(1).strip() if match else None


def number(value):
    return "" if value is None else f"{value:.6g}"


def compare(rows, before, after):
    """Table lines, the count of rows that do not agree and of rows with no figure in either."""
    lines = [
        "| Row | Before | Where | After | Where | Change | Agrees |",
        "|---|---|---|---|---|---|---|",
    ]
    failed = 0
    empty = 0
    for name, unit, figure in rows:
        if name not in before or name not in after:
            missing = " and ".join(side for side, report in (("before", before), ("after", after)) if name not in report)
            lines.append(f"| `{name}` | | | | | | no: missing from the report {missing} |")
            failed += 1
            continue
        (old, old_where), (new, new_where) = before[name], after[name]
        unit_text = f" {unit}" if unit else ""
        if old is None and new is None:
            lines.append(f"| `{name}` | no figure | | no figure | | | no figure in either |")
            empty += 1
            continue
        if old is None or new is None:
            lines.append(f"| `{name}` | {number(old)}{unit_text} | {old_where or ''} | {number(new)}{unit_text} | "
                         f"{new_where or ''} | | no: a figure in one report only |")
            failed += 1
            continue
        kind_ = kind(unit, figure)
        change = new - old
        relative = f" ({100 * change / old:+.2f} %)" if old else ""
        agrees = within(kind_, unit, old, new)
        failed += not agrees
        lines.append(f"| `{name}` | {number(old)}{unit_text} | {old_where or ''} | {number(new)}{unit_text} | "
                     f"{new_where or ''} | {change:+.6g}{relative} | {'yes' if agrees else 'no'} ({kind_}) |")
    return lines, failed, empty


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("before", help="report.json of the earlier run")
    parser.add_argument("after", help="report.json of the later run")
    parser.add_argument("--config", default="signoff/lcsram.toml", help="configuration whose rows are compared")
    args = parser.parse_args(argv)
    try:
        rows = config_rows(args.config)
        if not rows:
            raise Garbled(f"{args.config}: no [[spec]] row")
        before = read_report(args.before)
        after = read_report(args.after)
    except Garbled as error:
        print(f"compare_reports: {error}", file=sys.stderr)
        return 2
    lines, failed, empty = compare(rows, before, after)
    print("\n".join(lines))
    print(f"compare_reports: {len(rows) - failed - empty} rows agree, {failed} do not, {empty} have no figure in either")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
