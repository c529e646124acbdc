"""Power of the modulator by block, from its own supply current through each block.

Run by sign-off as a command bench (python3 -m measure.power_split) from the project root, through
runs/power_split.toml. It runs the modulator bench's stimulus with each block of BLOCKS on a
supply source of its own, which ramps exactly as vdd does, and prints each block's power from
vdd and each pin's power, averaged over the modulator bench's window, in mW. vdd_rest_mw is what
the bench's vdd source gives to no listed block (well junctions and the feedback switches'
n-wells), and total_mw matches the modulator bench's power_mw.
"""

import sys
from pathlib import Path

import numpy as np

from . import MeasureError, run_bench, simulation_setting
from . import modulator
from .edges import crossings
from .loop import average_power
from .phase_loads import joined, ports
from .waves import column, read_table

ROOT = Path(__file__).resolve().parent.parent
CELLS = {"ovedsm_int1": "spice/ovedsm_int1.sp", "ovedsm_int2": "spice/ovedsm_int2.sp",
         "ovedsm_modulator": "spice/ovedsm_modulator.sp"}

# block: level, instances in it
BLOCKS = {
    "ota1": ("ovedsm_int1", ["xota"]),
    "input_switches": ("ovedsm_int1", ["xs1p", "xs1n"]),
    "ota2": ("ovedsm_int2", ["xota"]),
    "second_switches": ("ovedsm_int2", ["xs2p", "xs2n"]),
    "comparator": ("ovedsm_modulator", ["xquant"]),
    "clock_generator": ("ovedsm_modulator", ["xclock"]),
}
PATHS = {"ovedsm_int1": "xdut.xint1.", "ovedsm_int2": "xdut.xint2.", "ovedsm_modulator": "xdut."}
PINS = ["vrefp", "vrefn", "vcm", "vcmi", "clk"]


def cell_ports(name, text=None):
    """Ports of a subcircuit, from its own file or from the given netlist text."""
    if text is None:
        text = (ROOT / CELLS[name]).read_text()
    return ports(text, name)


def split_supplies(text, level, blocks, netlist_text, supply):
    """The level with the vdd pin of each listed instance on a supply source of its block.

    Each block's source runs from ground with the bench's supply waveform. A 0 V source from vdd
    would carry the same current, but under KLU six of them hung off the one driven node stalled
    the time step in the supply ramp.
    """
    lines = joined(text)
    for block, instances in blocks.items():
        placed = []
        for index, line in enumerate(lines):
            fields = line.split()
            if not fields or fields[0] not in instances:
                continue
            cell = fields[-1]
            cell_text = (ROOT / CELLS[cell]).read_text() if cell in CELLS else netlist_text
            names = cell_ports(cell, cell_text)
            if len(fields) - 2 != len(names) or "vdd" not in names:
                raise MeasureError(f"{level}: {fields[0]} does not match the ports of {cell}")
            position = names.index("vdd") + 1
            fields[position] = f"vdd_{block}"
            lines[index] = " ".join(fields)
            placed.append(index)
        if len(placed) != len(instances):
            raise MeasureError(f"{level}: found {len(placed)} of the instances {', '.join(instances)}")
        lines.insert(max(placed) + 1, f"vsupply_{block} vdd_{block} 0 {supply}")
    return "\n".join(lines) + "\n"


def write_deck(folder, header, netlist, vdd, stop):
    netlist_text = Path(netlist).read_text()
    levels = []
    for level, path in CELLS.items():
        blocks = {block: instances for block, (where, instances) in BLOCKS.items() if where == level}
        split = folder / Path(path).name
        split.write_text(split_supplies((ROOT / path).read_text(), level, blocks, netlist_text,
                                        modulator.ramp(vdd)))
        levels.append(split)
    # the modulator level includes the core's loads by a relative name
    (folder / "ovedsm_int1_loads.sp").write_text((ROOT / "spice/ovedsm_int1_loads.sp").read_text())
    currents = [f"v.{PATHS[where]}vsupply_{block}#branch" for block, (where, _) in BLOCKS.items()]
    pins = [f"{source}#branch" for source in ("vvdd", "vvrefp", "vvrefn", "vvcm", "vvcmi", "vclk")]
    lines = ["* ovedsm modulator with each block's supply sensed", f".include {header}", f".include {netlist}"]
    lines += [f".include {level}" for level in levels]
    lines += [""] + modulator.stimulus(vdd, stop, modulator.INPUT_FS)
    saved = ["clk", "vdd", "vrefp", "vrefn", "vcm", "vcmi", "ibias1", "ibias2"] + currents + pins
    lines += [""] + modulator.control(saved, stop)
    lines += [
        "wrdata power_split.txt " + " ".join(saved),
        ".endc",
        ".end",
    ]
    path = folder / "power_split.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(table, vdd, path):
    times = column(table, "time", path)
    falls = crossings(times, column(table, "clk", path), vdd / 2, -1)
    window = falls[falls >= modulator.WINDOW_START]
    if window.size < modulator.WINDOW_CYCLES + 1:
        raise MeasureError(f"{path}: {window.size} cycles after the window opens, "
                           f"need {modulator.WINDOW_CYCLES + 1}")
    start, stop = window[0], window[modulator.WINDOW_CYCLES]
    supply = column(table, "vdd", path)

    def mean_mw(volts, amperes):
        return average_power(times, volts, amperes, start, stop) * 1e3

    # every source delivers current out of its positive node, so branch currents are negated
    result = {}
    listed = 0.0
    for block, (where, _) in BLOCKS.items():
        current = -column(table, f"v.{PATHS[where]}vsupply_{block}#branch", path)
        result[f"{block}_mw"] = mean_mw(supply, current)
        listed += result[f"{block}_mw"]
    rest = mean_mw(supply, -column(table, "vvdd#branch", path))
    result["vdd_mw"] = rest + listed
    result["vdd_rest_mw"] = rest
    pins = 0.0
    for pin, source in (("vrefp", "vvrefp"), ("vrefn", "vvrefn"), ("vcm", "vvcm"), ("vcmi", "vvcmi"),
                        ("clk", "vclk")):
        result[f"{pin}_mw"] = mean_mw(column(table, pin, path), -column(table, f"{source}#branch", path))
        pins += result[f"{pin}_mw"]
    bias = (column(table, "ibias1", path) + column(table, "ibias2", path)) * modulator.BIAS
    result["bias_mw"] = average_power(times, bias, np.ones_like(bias), start, stop) * 1e3
    result["total_mw"] = result["vdd_mw"] + pins + result["bias_mw"]
    return result


def measure():
    folder, header, netlist, vdd = simulation_setting()
    stop = modulator.WINDOW_START + (modulator.WINDOW_CYCLES + 2) * modulator.PERIOD
    deck = write_deck(folder, header, netlist, vdd, stop)
    modulator.run_ngspice(deck, folder)
    path = folder / "power_split.txt"
    return figures(read_table(path), vdd, path)


def main():
    return run_bench("power_split", measure)


if __name__ == "__main__":
    sys.exit(main())
