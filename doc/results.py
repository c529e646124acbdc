"""Writes the results table of README.md from the last `signoff run signoff/ovedsm.toml`.

Run from the project root as `python3 doc/results.py [RUN_FOLDER]` (default build/signoff/ovedsm).
The table between the results markers of README.md is generated; edit this script, not the table.
"""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
BEGIN = "<!-- results: written by doc/results.py -->"
END = "<!-- end of results -->"


def rows():
    found = []
    for path in ("signoff/ovedsm.limits.toml", "signoff/ovedsm.toml"):
        found += tomllib.loads(Path(path).read_text()).get("spec", [])
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def worst(row, values):
    """The value with the least margin to the row's bounds."""
    def margin(value):
        return min(value - row.get("min", -float("inf")), row.get("max", float("inf")) - value)
    return min(values, key=margin)


def table(run):
    values = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with open(run / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values[record["row"]][corner].append(float(record["value"]))
            netlists[record["row"]].add(record["netlist"])

    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | From |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows():
        name = row["name"]
        cells = []
        for corner in CORNERS:
            found = values[name].get(corner)
            cells.append(f"{worst(row, found):.4g}" if found else "")
        if not any(cells):
            source = "not measured yet"
        elif row["figure"].startswith("model."):
            source = "model"
        else:
            source = ", ".join(sorted(netlists[name]))
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {source} |")
    return "\n".join(lines)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/ovedsm")
    readme = Path("README.md")
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + table(run) + "\n" + END + tail)


if __name__ == "__main__":
    main()
