"""Load of every phase line of the modulator, from the charge that its driver delivers.

Run by sign-off as a command bench (python3 -m measure.phase_loads) from the project root. It
runs the modulator bench's stimulus with a 0 V source between the clock generator and each phase
line, and prints for each line the largest charge of one edge after start-up over that edge's
swing, in fF (phi1_ff and so on). The clocks bench loads its phases with these figures.
"""

import sys
from pathlib import Path

import numpy as np

from . import MeasureError, run_bench, simulation_setting
from . import modulator
from .edges import crossings
from .waves import column, read_table

ROOT = Path(__file__).resolve().parent.parent
CLOCKGEN = "spice/ovedsm_clockgen.sp"
MODULATOR = "spice/ovedsm_modulator.sp"
LEVELS = ["spice/ovedsm_int1.sp", "spice/ovedsm_int2.sp"]

LINES = ["phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b", "phi2e", "phi2eb",
         "fb1", "fb1b", "fb0", "fb0b"]

STOP = 2.5e-6
SETTLED = 1.7e-6

# charge window about each edge
BEFORE = 3e-9
AFTER = 12e-9


def joined(text):
    """Netlist lines with their + continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def ports(text, name):
    for line in joined(text):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise MeasureError(f"no subcircuit {name}")


def sensed_level(text, clock_ports):
    """The modulator level with each phase output of the clock generator through a 0 V source."""
    lines = joined(text)
    found = [k for k, line in enumerate(lines)
             if line.split() and line.split()[0].lower().startswith("x")
             and line.split()[-1] == "ovedsm_clockgen"]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} instances of ovedsm_clockgen in the modulator, need one")
    index = found[0]
    fields = lines[index].split()
    pins = fields[1:-1]
    if len(pins) != len(clock_ports):
        raise MeasureError(f"the clock generator has {len(clock_ports)} ports, its instance {len(pins)}")
    sources = []
    for position, port in enumerate(clock_ports):
        if port in LINES:
            net = pins[position]
            pins[position] = f"{net}_drive"
            sources.append(f"vsense_{port} {net}_drive {net} 0")
    missing = set(LINES) - set(port for port in clock_ports if port in LINES)
    if missing:
        raise MeasureError(f"the clock generator has no port {', '.join(sorted(missing))}")
    lines[index] = " ".join([fields[0]] + pins + [fields[-1]])
    return "\n".join(lines[:index + 1] + sources + lines[index + 1:]) + "\n"


def edge_loads(times, volts, amperes, start):
    """Largest charge of one edge over its swing, for the edges after start, in farads."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    amperes = np.asarray(amperes, dtype=float)
    if not times.shape == volts.shape == amperes.shape:
        raise MeasureError("time, voltage and current differ in length")
    high, low = volts.max(), volts.min()
    middle = (high + low) / 2
    edges = np.concatenate([crossings(times, volts, middle, +1), crossings(times, volts, middle, -1)])
    edges = edges[(edges - BEFORE >= max(start, times[0])) & (edges + AFTER <= times[-1])]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edges after {start * 1e6:.3g} us, need two or more")
    loads = []
    for edge in edges:
        inside = (times >= edge - BEFORE) & (times <= edge + AFTER)
        charge = np.trapezoid(amperes[inside], times[inside])
        swing = np.interp(edge + AFTER, times, volts) - np.interp(edge - BEFORE, times, volts)
        if abs(swing) < 0.5 * (high - low):
            raise MeasureError(f"the edge at {edge * 1e9:.4g} ns swings only {abs(swing):.3g} V")
        loads.append(charge / swing)
    return max(loads)


def write_deck(folder, header, netlist, vdd):
    clock_ports = ports((ROOT / CLOCKGEN).read_text(), "ovedsm_clockgen")
    level = folder / "modulator_sensed.sp"
    level.write_text(sensed_level((ROOT / MODULATOR).read_text(), clock_ports))
    lines = [
        "* ovedsm modulator with its phase lines sensed",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [f".include {ROOT / name}" for name in LEVELS]
    lines += [f".include {level}", ""]
    lines += modulator.stimulus(vdd, STOP, modulator.INPUT_FS)
    names = [f"v.xdut.vsense_{line}#branch" for line in LINES]
    nets = [f"xdut.{line}" for line in LINES]
    lines += [""] + modulator.control(nets + names, STOP)
    lines += [
        "wrdata phase_loads.txt " + " ".join(nets + names),
        ".endc",
        ".end",
    ]
    path = folder / "phase_loads.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(table, path):
    times = column(table, "time", path)
    result = {}
    for line in LINES:
        volts = column(table, f"xdut.{line}", path)
        amperes = column(table, f"v.xdut.vsense_{line}#branch", path)
        result[f"{line}_ff"] = edge_loads(times, volts, amperes, SETTLED) * 1e15
    return result


def measure():
    folder, header, netlist, vdd = simulation_setting()
    deck = write_deck(folder, header, netlist, vdd)
    modulator.run_ngspice(deck, folder)
    path = folder / "phase_loads.txt"
    return figures(read_table(path), path)


def main():
    return run_bench("phase_loads", measure)


if __name__ == "__main__":
    sys.exit(main())
