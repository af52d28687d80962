#!/usr/bin/env python3
"""Markdown tables for doc/corners.md from a sign-off run's spec/values.csv and spec/table.md.

Every value is listed under its condition with its row's limit, and the result is the run's own
status of that row (signoff judges the row over all its values).
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path


def limits(config):
    rows = {}
    for row in tomllib.loads(Path(config).read_text()).get("spec", []):
        bounds = []
        if "min" in row:
            bounds.append(f">= {row['min']:g}")
        if "max" in row:
            bounds.append(f"<= {row['max']:g}")
        rows[row["name"]] = ", ".join(bounds) or "printed"
    return rows


def statuses(table):
    """Row name (or its about text) to the run's status column."""
    found = {}
    for line in Path(table).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"unexpected line in {table}: {line}")
        found[cells[0]] = cells[7]
    if not found:
        raise ValueError(f"no rows in {table}")
    return found


def result(status):
    if status.startswith("met"):
        return "pass"
    if status.startswith("missed"):
        return "miss"
    if status.startswith("measured"):
        return "printed"
    raise ValueError(f"unknown status: {status}")


def crossing_table(values, table, config):
    settings = tomllib.loads(Path(config).read_text())
    bounds, status = limits(config), statuses(table)
    figures = {row["name"]: row["figure"] for row in settings.get("spec", [])}
    order = {corner["name"]: index for index, corner in enumerate(settings.get("corner", []))}
    with open(values, newline="") as source:
        entries = list(csv.DictReader(source))
    if not entries:
        raise ValueError(f"no values in {values}")
    entries.sort(key=lambda entry: order.get(entry["where"].split(" ")[0], len(order)))

    lines = ["| Condition | Bench | Figure | Value | Unit | Limit | Result |", "|---|---|---|---|---|---|---|"]
    for entry in entries:
        name = entry["row"]
        if name not in bounds or name not in status:
            raise ValueError(f"row {name} is not in both the configuration and the table")
        condition, _, point = entry["where"].partition(" ")
        bench, _, printed = figures[name].partition(".")
        label = f"{printed} ({point})" if point else printed
        lines.append(f"| {condition} | {bench} | {label} | {entry['value']} | {entry['unit']} | "
                     f"{bounds[name]} | {result(status[name])} |")
    return "\n".join(lines)


def row_table(table):
    lines = ["| Row | Limit | Worst | Unit | Where | Result |", "|---|---|---|---|---|---|"]
    for line in Path(table).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not cells[2]:
            continue
        lines.append(f"| {cells[0]} | {cells[1]} | {cells[2]} | {cells[3]} | {cells[4]} | {result(cells[7])} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run's spec folder, holding values.csv and table.md")
    parser.add_argument("--config", help="the configuration, for a table by condition")
    args = parser.parse_args(argv)
    folder = Path(args.run)
    try:
        if args.config:
            print(crossing_table(folder / "values.csv", folder / "table.md", args.config))
        else:
            print(row_table(folder / "table.md"))
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
