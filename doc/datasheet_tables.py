#!/usr/bin/env python3
"""Writes the datasheet's table of rows from a sign-off run's spec/values.csv and spec/table.md."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("ss", "tt", "ff")

# Where each bench's figures come from
SOURCES = {
    "settle": "behavioural DCO and divider, rest schematic",
    "model": "model fitted to the schematic",
    "model_bands": "model fitted to the schematic",
    "agreement": "model against schematic",
    "noise": "estimate from schematic device noise",
    "logic": "RTL",
    "flow": "logic after the OpenROAD flow",
}


def rows_of(paths):
    """Every [[spec]] row of the configuration files, in their order."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    if not rows:
        raise SystemExit(f"no [[spec]] rows in {', '.join(map(str, paths))}")
    return rows


def values_of(path):
    """Values of each row at each place it was run, in the file's order."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise SystemExit(f"{path}: not a values table (row, where, value, unit)")
        for record in reader:
            float(record["value"])
            values.setdefault(record["row"], []).append((record["where"], record["value"]))
    return values


def statuses_of(path):
    """Status of each row by its description, from signoff's own table."""
    statuses = {}
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            statuses[cells[0]] = cells[7]
    if not statuses:
        raise SystemExit(f"{path}: no rows in signoff's table")
    return statuses


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "max" in row and "min" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return ""


def short(value):
    number = float(value)
    return f"{number:.4g}"


def cell(values, corner):
    found = [(where, value) for where, value in values if where.split()[0] == corner]
    if len(found) == 1:
        return short(found[0][1])
    return " / ".join(f"{short(value)} ({' '.join(where.split()[1:])})" for where, value in found)


def table(rows, values, statuses, pending=()):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - ss", "     - tt", "     - ff", "     - Run", "     - From",
             "     - Status"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        found = values.get(row["name"], [])
        status = statuses.get(row.get("about", ""), "no status in the run")
        if f"corvale:spec:{row['name']}" in pending:
            status += ", open (pending list)"
        lines += [f"   * - {row['name']}", f"     - {limit_text(row)}"]
        lines += [f"     - {cell(found, corner) or '-'}" for corner in CORNERS]
        lines += [f"     - {bench} bench", f"     - {SOURCES.get(bench, 'schematic')}", f"     - {status}"]
    return "\n".join(lines) + "\n"


def power_table(log):
    """Power of each analog block in the transistor run at tt, from its log."""
    parts = {}
    for line in Path(log).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name == "power_mw":
            parts["power"] = float(value)
        elif name.startswith("power_") and name.endswith("_mw"):
            parts[name[len("power_"):-len("_mw")]] = float(value)
    if "power" not in parts or len(parts) < 2:
        raise SystemExit(f"{log}: no power by block")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Part", "     - mW"]
    sums = {"analog": "analog blocks together", "logic": "logic, from its flow", "power": "total"}
    for name, value in parts.items():
        if name not in sums:
            lines += [f"   * - {name.replace('_', ' ')}", f"     - {value:.3f}"]
    for name, label in sums.items():
        if name in parts:
            lines += [f"   * - {label}", f"     - {parts[name]:.3f}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the run's spec folder, holding values.csv and table.md")
    parser.add_argument("run", help="the run the figures come from, as the datasheet names it")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet_rows.rst")
    arguments = parser.parse_args()
    rows = rows_of([ROOT / "signoff" / "corvale.limits.toml", ROOT / "signoff" / "corvale.toml"])
    values = values_of(arguments.spec / "values.csv")
    statuses = statuses_of(arguments.spec / "table.md")
    pending = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.strip() and not line.startswith("#")}
    header = (f"..\n   Generated by doc/datasheet_tables.py from {arguments.run}.\n   Do not edit by hand.\n\n")
    arguments.output.write_text(header + table(rows, values, statuses, pending))
    power = power_table(arguments.spec / "lock" / "tt" / "command.log")
    arguments.output.with_name("datasheet_power.rst").write_text(header + power)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet tables: {error}")
