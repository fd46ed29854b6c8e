"""Margin table of every row at ss and ss_wire2x, from a signoff run's spec/values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "saiga.limits.toml"
CORNERS = ("ss", "ss_wire2x")
ALL_CORNERS = ("tt", "ss", "ff", "ss_wire2x")


class TableError(ValueError):
    pass


def read_limits(path=LIMITS):
    """[[spec]] rows of the locked limits, in their order."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read the limits: {error}") from error
    for row in rows:
        if "name" not in row or ("min" in row) == ("max" in row):
            raise TableError(f"row {row.get('name')!r} needs a name and exactly one of min and max")
    return rows


def read_values(path):
    """{(row, corner): value} from spec/values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: no row, where and value columns")
            for line in reader:
                try:
                    values[(line["row"], line["where"])] = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise TableError(f"{path}: value {line['value']!r} of {line['row']} is not a number") from error
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def margin(row, value):
    """Distance from value to the row's limit, positive when the row is met."""
    return value - row["min"] if "min" in row else row["max"] - value


def fmt(value):
    return f"{value:.4g}"


def table(limits, values, run):
    lines = [f"Margins of every row at ss and at ss_wire2x (ss with every local wire load doubled), from {run}.",
             "A positive margin is met. A row whose specification names other corners has no figure here.", "",
             "| Row | Limit | ss | Margin at ss | ss_wire2x | Margin at ss_wire2x |",
             "|---|---|---|---|---|---|"]
    for row in limits:
        limit = f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}"
        limit += f" {row['unit']}" if row.get("unit") else ""
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        cells = []
        for corner in CORNERS:
            value = values.get((row["name"], corner))
            if value is not None:
                cells += [fmt(value), fmt(margin(row, value))]
            elif corner in row.get("corners", CORNERS):
                cells += ["not measured", ""]
            else:
                cells += [f"{', '.join(row['corners'])} only", ""]
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def source(row):
    """The bench of a row's figure and what its figure comes from."""
    bench = row.get("figure", "").split(".")[0]
    kind = {"model": "phase-domain model", "logic": "RTL in Icarus", "flow": "OpenROAD flow"}.get(bench, "schematic")
    return f"{bench} bench, {kind}"


def corner_table(limits, values, corners=ALL_CORNERS):
    """Every row at every corner, with the least margin over its corners."""
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Least margin | Run |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in limits:
        limit = f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}"
        limit += f" {row['unit']}" if row.get("unit") else ""
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        cells, margins = [], []
        for corner in corners:
            value = values.get((row["name"], corner))
            if value is not None:
                cells.append(fmt(value))
                margins.append(margin(row, value))
            elif corner in row.get("corners", corners):
                cells.append("not measured")
            else:
                cells.append("")
        least = fmt(min(margins)) if margins else ""
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + f" | {least} | {source(row)} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) == 3 and argv[1] == "--corners":
        try:
            print(corner_table(read_limits(), read_values(argv[2])), end="")
        except TableError as error:
            print(f"margins: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 3:
        print("usage: margins.py VALUES_CSV RUN_NAME, or margins.py --corners VALUES_CSV", file=sys.stderr)
        return 2
    try:
        print(table(read_limits(), read_values(argv[1]), argv[2]), end="")
    except TableError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
