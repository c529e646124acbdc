"""Figures that the bench decks leave to Python, printed as name = value.

Run from the project root as `python3 -m measure.post BENCH` after the deck, with SIGNOFF_DIR and
SIGNOFF_VDD set. Any missing or garbled input ends the run with a message and a non-zero exit.
"""

import sys
from pathlib import Path

import numpy as np

from . import MeasureError, environment, print_figures
from .edges import crossings, peak_after, sample
from .loop import ron_ratio
from .margin import phase_margin
from .noise import figures as noise_figures, read_spectra
from .settling import settle_time
from .thd import thd_dbc
from .waves import column, read_table

TONE_HZ = 20e3
FIT_SPAN_S = 1 / TONE_HZ
SAMPLE_DELAY_S = 0.2e-9
# the bench's own start (operating point, first precharge) is left out of the stress figures
STRESS_FROM_S = 1e-6
LOOPS = [f"{level}_{mode}_{phase}" for level in ("int1", "int2")
         for mode in ("dm", "cm") for phase in ("phi1", "phi2")]


def held_samples(folder, vdd):
    """Times and held values of the sampler's last period of the tone."""
    path = folder / "sampler.txt"
    table = read_table(path)
    times = column(table, "time", path)
    held = column(table, "vs", path)
    strobe = column(table, "strobe", path)
    edges = crossings(times, strobe, vdd / 2, -1) + SAMPLE_DELAY_S
    edges = edges[edges <= times[-1]]
    edges = edges[edges >= times[-1] - FIT_SPAN_S]
    if edges.size < 100:
        raise MeasureError(f"{path}: only {edges.size} strobe edges in the last {FIT_SPAN_S * 1e6:.0f} us")
    return edges, sample(times, held, edges)


def sampler(folder, vdd):
    edges, values = held_samples(folder, vdd)
    figures = {"thd_dbc": thd_dbc(edges, values, TONE_HZ), "samples": edges.size}

    path = folder / "junctions.txt"
    table = read_table(path)
    times = column(table, "time", path)
    figures["well_forward_v"] = peak_after(times, column(table, "forward", path), STRESS_FROM_S)
    figures["device_stress_v"] = peak_after(times, column(table, "stress", path), STRESS_FROM_S)
    return figures


def settle(folder, vdd):
    path = folder / "settle.txt"
    table = read_table(path)
    times = column(table, "time", path)
    starts = crossings(times, column(table, "phi2", path), vdd / 2, +1)
    if starts.size == 0:
        raise MeasureError(f"{path}: phi2 never rises")
    return {"settle_ns": settle_time(times, column(table, "v1", path), starts[-1]) * 1e9}


def loops(folder, vdd):
    figures = {}
    for name in LOOPS:
        path = folder / f"loop_{name}.txt"
        table = read_table(path)
        figures[f"{name}_pm_deg"] = phase_margin(column(table, "frequency", path), column(table, "L", path))
    for level in ("int1", "int2"):
        figures[f"{level}_pm_deg"] = min(value for key, value in figures.items() if key.startswith(level + "_"))
    return figures


def switch(folder, vdd):
    path = folder / "ron.txt"
    table = read_table(path)
    resistances = column(table, "ron", path)
    return {"ron_ratio": ron_ratio(resistances), "ron_max_ohm": resistances.max(),
            "ron_min_ohm": resistances.min()}


def noise(folder, vdd):
    frequencies, total, flicker = read_spectra(folder / "noise.txt")
    path = folder / "noise_load.txt"
    table = read_table(path)
    beta = column(table, "beta", path)
    cs1_pf = column(table, "cs1_pf", path)
    if beta.size != 1 or cs1_pf.size != 1:
        raise MeasureError(f"{path}: expected one row")
    temperature = float(environment("SIGNOFF_TEMP"))
    return noise_figures(frequencies, total, flicker, float(beta[0]), float(cs1_pf[0]) * 1e-12, temperature)


BENCHES = {"sampler": sampler, "settle": settle, "loops": loops, "switch": switch, "noise": noise}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        figures = BENCHES[arguments[0]](folder, vdd)
    except (MeasureError, ValueError) as error:
        print(f"measure.post {arguments[0]}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
