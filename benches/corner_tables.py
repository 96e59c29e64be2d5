#!/usr/bin/env python3
"""Runs outside CI that move a corner: the doubled wire loads (make wires) and the crossings
(make crossings), and the tables that they write to doc/.

    corner_tables.py double SRC DEST          copy the project with every deck's cwire doubled
    corner_tables.py wires BASE RUN[,RUN...] CONFIG BASE_LABEL RUN_LABEL
                                              table of each row at 0.15 and 0.30 fF, from
                                              signoff values.csv files and the runs' names; a
                                              later part of the run replaces an earlier one
    corner_tables.py crossings CONFIG LABEL NAME=CSV...
                                              table of each row at each crossing; a name given
                                              twice takes the rows of both files

A row's margin is its distance inside the limit: the figure less the minimum, or the maximum less
the figure, the smaller of the two where a row has both. A negative margin is a missed row.
"""
import csv
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

WIRE = ".param cwire=0.15f"
DOUBLED = ".param cwire=0.30f"
# What the copy takes of the build: the netlists and the logic and model libraries, which do not
# depend on cwire, so that the copy's make has nothing to rebuild
BUILT = ("netlist", "logic", "model", "fw")


class TableError(RuntimeError):
    pass


def double_wires(source, destination):
    """Copy the project's tracked files and its built netlists and libraries, with every deck's
    cwire doubled. Returns the files changed; fails if none is or any 0.15 fF setting is left."""
    source, destination = Path(source).resolve(), Path(destination).resolve()
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=source, capture_output=True, check=True).stdout
    if destination.exists():
        shutil.rmtree(destination)
    changed = []
    for name in filter(None, listed.decode().split("\0")):
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if not (source / name).exists():
            continue
        shutil.copy2(source / name, target)
        if target.suffix in (".py", ".sp") and name.startswith("benches/"):
            text = target.read_text()
            if WIRE in text:
                target.write_text(text.replace(WIRE, DOUBLED))
                changed.append(name)
    for part in BUILT:
        if (source / "build" / part).is_dir():
            shutil.copytree(source / "build" / part, destination / "build" / part, symlinks=True)
    if not changed:
        raise TableError(f"no deck under {source / 'benches'} sets '{WIRE}'")
    left = [str(path.relative_to(destination)) for path in (destination / "benches").rglob("*")
            if path.is_file() and path.suffix in (".py", ".sp") and re.search(r"cwire\s*=\s*0\.15f", path.read_text())]
    if left:
        raise TableError(f"cwire still 0.15 fF in {', '.join(left)}")
    return changed


def limits_of(config):
    """Each row's figure, bounds and unit, from a signoff configuration and the file it includes."""
    config = Path(config)
    rows = {}
    files = [config]
    first = tomllib.loads(config.read_text())
    if "include" in first:
        # paths in a configuration are relative to the project's root, the folder above signoff/
        included = config.resolve().parent.parent / first["include"]
        if not included.exists():
            raise TableError(f"{config} includes {first['include']}, which is missing")
        files.insert(0, included)
    for path in files:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if "min" not in row and "max" not in row:
                raise TableError(f"row {row.get('name')} in {path} has no bound")
            rows[row["name"]] = {"min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", ""),
                                 "bench": row["figure"].split(".")[0]}
    return rows


def values_of(path):
    """{(row, where): value} from a signoff values.csv; a value that is not a number fails."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        values = {}
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: {line['row']} at {line['where']} reads '{line['value']}'") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: {line['row']} at {line['where']} is {value}")
            values[line["row"], line["where"]] = value
    return values


def margin(limit, value):
    """Distance inside the limit; negative where the row is missed."""
    distances = []
    if limit["min"] is not None:
        distances.append(value - limit["min"])
    if limit["max"] is not None:
        distances.append(limit["max"] - value)
    return min(distances)


def bound(limit):
    parts = []
    if limit["min"] is not None:
        parts.append(f">= {limit['min']:g}")
    if limit["max"] is not None:
        parts.append(f"<= {limit['max']:g}")
    return " and ".join(parts) + (f" {limit['unit']}" if limit["unit"] else "")


def number(value):
    return "no value" if value is None else f"{value:.4g}"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def wire_rows(base, run, limits, benches=None):
    """One line for each row and place in either run: the figure and margin at each load and the
    margin's move. A row that only one run has is shown with 'no value' on the other side. With
    benches given, rows of the base run from other benches are left out, since the run at 0.30 fF
    did not run them."""
    for name, _ in run:
        if name not in limits:
            raise TableError(f"row {name} is in a run but not in the configuration")
    if benches is not None:
        base = {key: value for key, value in base.items() if key[0] in limits and limits[key[0]]["bench"] in benches}
    rows = []
    for key in sorted(set(base) | set(run)):
        name, where = key
        if name not in limits:
            raise TableError(f"row {name} is in a run but not in the configuration")
        limit = limits[name]
        before, after = base.get(key), run.get(key)
        margins = [None if value is None else margin(limit, value) for value in (before, after)]
        move = None if None in margins else margins[1] - margins[0]
        flag = "missed" if margins[1] is not None and margins[1] < 0 else ""
        rows.append([name, where, bound(limit), number(before), number(after), number(margins[0]),
                     number(margins[1]), number(move), flag])
    return rows


def crossing_rows(runs, limits, benches=None):
    """One line for each row at each crossing. With benches given ({crossing: bench names}), a
    row of a bench that ran there but gave no figure is listed as 'no value'."""
    rows = []
    for crossing, values in runs.items():
        for (name, where), value in sorted(values.items()):
            if name not in limits:
                raise TableError(f"row {name} is in run {crossing} but not in the configuration")
            left = margin(limits[name], value)
            rows.append([crossing, name, where, bound(limits[name]), number(value), number(left),
                         "met" if left >= 0 else "missed"])
        seen = {name for name, _ in values}
        for name in sorted(limits):
            if benches and limits[name]["bench"] in benches.get(crossing, ()) and name not in seen:
                rows.append([crossing, name, "", bound(limits[name]), "no value", "no value", "not measured"])
    return rows


def run_benches(path):
    """The benches that a run ran: the bench folders beside its values.csv."""
    return {folder.name for folder in Path(path).parent.iterdir() if folder.is_dir() and not folder.name.startswith(".")}


def merged(paths):
    """Values of several runs, a later run's figure replacing an earlier one's, and their benches."""
    values, benches = {}, set()
    for path in paths:
        values.update(values_of(path))
        benches |= run_benches(path)
    return values, benches


def generated(mode, what):
    return ["..", f"   Generated by benches/corner_tables.py {mode} (make {mode}) from {what}.",
            "   Do not edit by hand.", ""]


def main(arguments):
    if not arguments:
        raise TableError(__doc__.strip().splitlines()[0] + "; give double, wires or crossings")
    mode, rest = arguments[0], arguments[1:]
    if mode == "double" and len(rest) == 2:
        for name in double_wires(*rest):
            print(f"cwire doubled in {name}")
    elif mode == "wires" and len(rest) == 5:
        base, runs, config, base_label, run_label = rest
        # the run at 0.30 fF may come in parts, given with commas, a later part replacing an earlier
        run, benches = merged(runs.split(","))
        rows = wire_rows(values_of(base), run, limits_of(config), benches)
        lines = generated("wires", f"{base_label} (0.15 fF) and {run_label} (0.30 fF)")
        lines += list_table(["Row", "Where", "Limit", "0.15 fF", "0.30 fF", "Margin at 0.15 fF",
                             "Margin at 0.30 fF", "Move", ""], rows)
        print("\n".join(lines))
    elif mode == "crossings" and len(rest) >= 3:
        config, label = rest[:2]
        runs, benches = {}, {}
        for item in rest[2:]:
            if "=" not in item:
                raise TableError(f"'{item}' is not NAME=values.csv")
            name, path = item.split("=", 1)
            runs.setdefault(name, {}).update(values_of(path))
            benches.setdefault(name, set()).update(run_benches(path))
        lines = generated("crossings", label)
        lines += list_table(["Crossing", "Row", "Where", "Limit", "Figure", "Margin", ""],
                            crossing_rows(runs, limits_of(config), benches))
        print("\n".join(lines))
    else:
        raise TableError(f"unknown arguments {arguments}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TableError, OSError, tomllib.TOMLDecodeError, subprocess.CalledProcessError) as error:
        print(f"corner_tables: {error}", file=sys.stderr)
        sys.exit(1)
