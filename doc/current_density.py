"""Current density and IR drop of the drawn paths that the layout script sized for their current.

Run from the project root as `$PYTHON_EXE doc/current_density.py [build/gds/sized_paths.json]`
after `make layout`. It measures each path in the GDS next to the JSON file and prints an RST
table; it exits with 1 when a path is over its limit at 125 C and with 2 when it cannot measure.
"""

import json
import math
import os
import sys

import klayout.db as db

# the kit's GDS layers of the metals and their cuts
LAYERS = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20),
          "mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44)}
METALS = ("met1", "met2", "met3", "met4")
DEFAULT = os.path.join("build", "gds", "sized_paths.json")


class MeasureError(Exception):
    pass


def number(value, what, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{what} is not a number: {value!r}")
    if positive and value <= 0:
        raise MeasureError(f"{what} must be positive: {value!r}")
    return float(value)


def load(path):
    """The sized paths, checked field by field."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    except ValueError as error:
        raise MeasureError(f"{path}: not JSON ({error})")
    if not isinstance(data, dict):
        raise MeasureError(f"{path}: not an object")
    for key in ("derate_125c", "limits_90c", "sheet_ohms", "paths"):
        if key not in data:
            raise MeasureError(f"{path}: no {key}")
    derate = number(data["derate_125c"], "derate_125c")
    limits, sheets = data["limits_90c"], data["sheet_ohms"]
    if not isinstance(limits, dict) or not isinstance(sheets, dict):
        raise MeasureError(f"{path}: limits_90c and sheet_ohms must be objects")
    if not isinstance(data["paths"], list) or not data["paths"]:
        raise MeasureError(f"{path}: no paths to measure")

    paths = []
    for index, entry in enumerate(data["paths"]):
        where = f"{path}: path {index}"
        if not isinstance(entry, dict):
            raise MeasureError(f"{where} is not an object")
        for key in ("cell", "path", "net", "layer", "current_ma", "window"):
            if key not in entry:
                raise MeasureError(f"{where} has no {key}")
        layer = entry["layer"]
        if layer not in LAYERS or layer not in limits:
            raise MeasureError(f"{where}: no limit or GDS layer for {layer!r}")
        window = entry["window"]
        if not isinstance(window, list) or len(window) != 4:
            raise MeasureError(f"{where}: window must be four numbers")
        left, bottom, right, top = (number(value, f"{where} window", positive=False) for value in window)
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        if right == left or top == bottom:
            raise MeasureError(f"{where}: window has no area")
        length = entry.get("length_um")
        if length is not None:
            length = number(length, f"{where} length_um")
            if layer not in METALS or layer not in sheets:
                raise MeasureError(f"{where}: a length needs a metal with a sheet resistance")
        paths.append({"cell": str(entry["cell"]), "path": str(entry["path"]), "net": str(entry["net"]),
                      "layer": layer, "current": number(entry["current_ma"], f"{where} current_ma"),
                      "window": (left, bottom, right, top), "length": length,
                      "limit": number(limits[layer], f"{layer} limit") * derate,
                      "sheet": number(sheets[layer], f"{layer} sheet resistance") if length else None})
    return paths


class Shapes:
    """Flattened, merged shapes of each cell and layer, read once."""

    def __init__(self, folder):
        self.folder = folder
        self.layouts = {}
        self.regions = {}

    def cell(self, name):
        if name not in self.layouts:
            path = os.path.join(self.folder, f"{name}.gds")
            if not os.path.isfile(path):
                raise MeasureError(f"{path}: no such file")
            layout = db.Layout()
            layout.read(path)
            if not layout.has_cell(name):
                raise MeasureError(f"{path}: no cell {name}")
            self.layouts[name] = layout
        layout = self.layouts[name]
        return layout, layout.cell(name)

    def region(self, name, layer):
        if (name, layer) not in self.regions:
            layout, cell = self.cell(name)
            index = layout.find_layer(*LAYERS[layer])
            shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            self.regions[name, layer] = (shapes.merged(), layout.dbu)
        return self.regions[name, layer]


def measure(shapes, path):
    """Drawn width (um) of a metal across its window, or the cuts wholly inside it."""
    region, dbu = shapes.region(path["cell"], path["layer"])
    left, bottom, right, top = path["window"]
    window = db.Region(db.DBox(left, bottom, right, top).to_itype(dbu))
    if path["layer"] in METALS:
        area = (region & window).area() * dbu * dbu
        drawn = area / min(right - left, top - bottom)
    else:
        drawn = region.inside(window).count()
    if drawn <= 0:
        raise MeasureError(f"{path['path']}: the window {path['window']} holds no {path['layer']}")
    return drawn


def rows_of(paths, shapes):
    rows, over = [], []
    for path in paths:
        drawn = measure(shapes, path)
        carries = drawn * path["limit"]
        use = 100 * path["current"] / carries
        metal = path["layer"] in METALS
        drop = path["current"] * path["sheet"] * path["length"] / drawn if path["length"] else None
        rows.append([path["path"], path["net"], path["layer"], f"{path['current']:.3f}",
                     f"{drawn:.2f} um" if metal else f"{drawn} cuts", f"{carries:.3f}", f"{use:.0f}",
                     "" if drop is None else f"{drop:.2f}"])
        if use > 100:
            over.append(f"{path['path']}: {path['current']:.3f} mA on {rows[-1][4]} of {path['layer']}, "
                        f"{use:.0f}% of what it carries at 125 C")
    return rows, over


def table(rows):
    header = ["Path", "Net", "Layer", "Current (mA)", "Drawn", "Carries at 125 C (mA)", "Use (%)", "IR drop (mV)"]
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def main(argv):
    source = argv[1] if len(argv) > 1 else DEFAULT
    try:
        paths = load(source)
        rows, over = rows_of(paths, Shapes(os.path.dirname(source) or "."))
    except MeasureError as error:
        print(f"current_density: {error}", file=sys.stderr)
        return 2
    print(".. written by doc/current_density.py from the GDS of make layout\n")
    print(table(rows))
    for line in over:
        print(f"over the limit: {line}", file=sys.stderr)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
