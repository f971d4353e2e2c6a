#!/usr/bin/env python3
# Row table of a signoff run

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path


# netlists that each bench runs
SOURCES = {
    "access": "schematic periphery, routed controller, extracted array",
    "wake": "schematic periphery, routed controller, extracted array",
    "leak": "schematic periphery, routed controller, extracted array",
    "pattern": "schematic periphery, routed controller, extracted array",
    "power": "schematic periphery, routed controller, extracted array",
    "read_mc": "schematic slice, extracted cells, tile wire loads",
    "column": "schematic slice, extracted cells, tile wire loads",
    "qcrit_active": "centre tile of the extracted 3 x 3 block",
    "qcrit_retention": "centre tile of the extracted 3 x 3 block",
    "snm": "centre tile of the extracted 3 x 3 block",
    "header": "schematic header, extracted array",
    "model": "model against the transistor access deck",
    "ctrl_tb": "controller RTL with the model, Icarus",
    "ctrl_reset": "controller RTL and gate netlist, Icarus",
    "flow": "routed controller, OpenROAD",
}


class TableError(Exception):
    pass


def read_limits(paths):
    """Limits of every [[spec]] row in the given configurations, by row name."""
    limits = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}") from error
        for row in data.get("spec", []):
            if "min" not in row and "max" not in row:
                raise TableError(f"row {row.get('name')} in {path} has no limit")
            limits[row["name"]] = row
    return limits


def read_values(path):
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if not records:
        raise TableError(f"{path} holds no figures")
    for record in records:
        if set(record) != {"row", "where", "value", "unit", "netlist"} or None in record.values():
            raise TableError(f"{path}: cannot read the record {record}")
        try:
            record["value"] = float(record["value"])
        except ValueError as error:
            raise TableError(f"{path}: row {record['row']} has no number") from error
    return records


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return " and ".join(parts)


def margin(row, value):
    """Distance to the nearer limit, negative when it is missed."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def source(row):
    bench = row.get("figure", "").split(".")[0]
    if bench not in SOURCES:
        raise TableError(f"row {row['name']}: no source is known for bench {bench or '(none)'}")
    return SOURCES[bench]


def worst_records(records, limits):
    """The record with the least margin of each row and corner, samples folded together."""
    worst = {}
    for record in records:
        row = limits.get(record["row"])
        if row is None:
            raise TableError(f"row {record['row']} has no limit in the configurations")
        corner = re.sub(r" sample \d+$", "", record["where"])
        key = (record["row"], corner)
        if key not in worst or margin(row, record["value"]) < margin(row, worst[key]["value"]):
            worst[key] = record
    return list(worst.values())


def table(records, limits):
    lines = ["| row | where | figure | limit | margin | source |", "|---|---|---|---|---|---|"]
    for record in worst_records(records, limits):
        row = limits[record["row"]]
        name = record["row"] + (" (stretch)" if row.get("stretch") else "")
        unit = record["unit"]
        lines.append(f"| {name} | {record['where']} | {number(record['value'])} {unit} | "
                     f"{limit_text(row)} {unit} | {number(margin(row, record['value']))} {unit} | "
                     f"{source(row)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="row table of a signoff run's values.csv")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("config", nargs="+", help="configurations and limits files that hold the rows")
    args = parser.parse_args(argv)
    try:
        print(f"reading {args.values}", file=sys.stderr)
        text = table(read_values(args.values), read_limits(args.config))
    except TableError as error:
        print(f"type_row_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
