"""Writes the results tables of README.md and the datasheet from the last runs of both sign-off configurations.

Run from the project root as `python3 doc/results.py [BUILD_FOLDER]` (default build/signoff), which
holds the folders ovedsm and ovedsm_int1 that `signoff run` leaves. The tables between the results
markers of README.md and doc/datasheet.rst are generated; edit this script, not the tables.
"""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
TABLES = {
    "ovedsm": ("<!-- results: written by doc/results.py -->", "<!-- end of results -->",
               ("signoff/ovedsm.limits.toml", "signoff/ovedsm.toml")),
    "ovedsm_int1": ("<!-- core results: written by doc/results.py -->", "<!-- end of core results -->",
                    ("signoff/ovedsm_int1.limits.toml", "signoff/ovedsm_int1.toml")),
}


def rows(paths):
    found = []
    for path in paths:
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


def table(run, paths):
    values = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with open(run / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            values[record["row"]][corner].append(float(record["value"]))
            netlists[record["row"]].add(record["netlist"])

    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | From |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows(paths):
        name = row["name"]
        cells = []
        for corner in CORNERS:
            found = values[name].get(corner)
            cells.append(f"{worst(row, found):.4g}" if found else "")
        if not any(cells):
            source = "not measured yet"
        elif row["figure"].split(".")[0] in ("model", "sinc_rtl", "sinc_flow"):
            source = source_of(row, netlists[name])
        else:
            source = ", ".join(sorted(netlists[name]))
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {source} |")
    return "\n".join(lines)


SOURCES = {"configured": "extracted drawn cells, schematic levels", "schematic": "schematic",
           "layout": "extracted core"}
DATASHEET = ("..\n   rows: written by doc/results.py", "..\n   end of rows")


def source_of(row, netlists):
    if row["figure"].startswith("model."):
        return "model"
    if row["figure"].startswith("sinc_rtl."):
        return "RTL in Icarus"
    if row["figure"].startswith("sinc_flow."):
        return "routed layout"
    return ", ".join(SOURCES.get(netlist, netlist) for netlist in sorted(netlists))


def datasheet_table(runs):
    """Every row with its least-margin figure, the corner, the source and the bench."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit",
             "     - Figure (corner)", "     - Source", "     - Bench"]
    for name, (run, paths) in runs.items():
        values = defaultdict(list)
        netlists = defaultdict(set)
        with open(run / "spec" / "values.csv") as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0].rstrip(",")
                values[record["row"]].append((float(record["value"]), corner))
                netlists[record["row"]].add(record["netlist"])
        for row in rows(paths):
            found = values.get(row["name"])
            if found:
                value, corner = min(found, key=lambda item: min(item[0] - row.get("min", -float("inf")),
                                                                row.get("max", float("inf")) - item[0]))
                figure = f"{value:.4g} {row.get('unit', '')} ({corner})".replace("  ", " ")
                source = source_of(row, netlists[row["name"]])
            else:
                figure, source = "not measured", ""
            stretch = " (stretch)" if row.get("stretch") else ""
            lines += [f"   * - {row['name']}{stretch}", f"     - {limit(row)} {row.get('unit', '')}".rstrip(),
                      f"     - {figure}", f"     - {source}", f"     - {row['figure'].split('.')[0]} ({name})"]
    return "\n".join(lines)


def replace_between(text, begin, end, body, where):
    if begin not in text or end not in text:
        sys.exit(f"{where} has no markers for a generated table")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + body + "\n" + end + tail


def main():
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff")
    readme = Path("README.md")
    text = readme.read_text()
    for name, (begin, end, paths) in TABLES.items():
        if begin not in text or end not in text:
            sys.exit(f"README.md has no markers for the {name} table")
        head, rest = text.split(begin, 1)
        _, tail = rest.split(end, 1)
        text = head + begin + "\n" + table(build / name, paths) + "\n" + end + tail
    readme.write_text(text)

    datasheet = Path("doc/datasheet.rst")
    runs = {name: (build / name, paths) for name, (_, _, paths) in TABLES.items()}
    text = replace_between(datasheet.read_text(), *DATASHEET, "\n" + datasheet_table(runs) + "\n", "doc/datasheet.rst")
    datasheet.write_text(text)


if __name__ == "__main__":
    main()
