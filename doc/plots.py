"""Datasheet plots from the runs of the last `signoff run signoff/ovedsm.toml`.

Run from the project root as `python3 doc/plots.py [RUN_FOLDER [CORE_RUN_FOLDER]]`; it writes doc/plots/*.png, which are committed.
It needs matplotlib, which CI does not install.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.edges import crossings, sample  # noqa: E402
from measure.waves import read_table  # noqa: E402

RUNS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ovedsm") / "spec"
OUT = Path("doc/plots")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def switch_resistance():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        table = read_table(RUNS / "switch" / f"{corner}_vdd_1.6" / "ron.txt")
        axes.plot(table["level"], table["ron"], marker="o", markersize=3, label=corner)
    axes.set_xlabel("input level (V)")
    axes.set_ylabel("on-resistance (Ω)")
    axes.set_title("Bootstrapped switch at 1.6 V (extracted)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "switch_ron.png")


def modulator_startup():
    table = read_table(RUNS / "modulator" / "tt" / "modulator.txt")
    times = table["time"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    step = max(1, times.size // 20000)
    edges = np.sort(np.concatenate([crossings(times, table["clock"], 0.9, -1),
                                    crossings(times, table["clock"], 0.9, +1)]))
    top.plot(times[::step] * 1e6, table["supply"][::step], label="vdd")
    for name, label in (("v1", "OTA1 common mode"), ("v2", "OTA2 common mode")):
        common = (table[name + "p"] + table[name + "n"]) / 2
        top.plot(edges * 1e6, sample(times, common, edges), label=label + ", end of each phase")
    top.set_ylabel("V")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)

    falls = crossings(times, table["clock"], 0.9, -1)
    falls = falls[falls > 1e-6]
    v1 = sample(times, table["v1p"] - table["v1n"], falls)
    v2 = sample(times, table["v2p"] - table["v2n"], falls)
    bits = np.where(sample(times, table["level"], falls) > 0.9, 1, -1)
    bottom.step(falls * 1e6, v1, where="post", label="V1")
    bottom.step(falls * 1e6, v2, where="post", label="V2")
    bottom.step(falls * 1e6, 0.1 * bits - 0.8, where="post", label="bit (scaled)")
    bottom.set_xlabel("time (µs)")
    bottom.set_ylabel("V, end of phi1")
    bottom.legend(fontsize=8, ncol=3)
    bottom.grid(alpha=0.3)
    top.set_title("Modulator from the supply ramp, rst_n released at 2 µs, tt, 0.4725 of full scale\n(switch and OTA1 extracted, rest schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "modulator_tt.png")


def settling_step(core_runs):
    figure, (whole, tail) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100)
    for corner in ("ss_cold", "ss_hot"):
        table = read_table(core_runs / "settle" / corner / "settle.txt")
        times = table["time"]
        start = crossings(times, table["phi2"], 0.8, +1)[-1]
        after = (times >= start - 2e-9) & (times <= start + 60e-9)
        shown = (times[after] - start) * 1e9
        values = table["v1"][after]
        final = table["v1"][-20:].mean()
        whole.plot(shown, values, label=corner)
        tail.plot(shown, 1e3 * (values - final), label=corner)
    whole.set_ylabel("V1 (V)")
    whole.set_title("Half-scale step of the extracted first integrator, 1.6 V")
    whole.grid(alpha=0.3)
    whole.legend(fontsize=8)
    band = 5e-4 * 0.3e3
    for level in (-band, band):
        tail.axhline(level, color="grey", linewidth=0.8, linestyle="--")
    tail.set_ylim(-1, 1)
    tail.set_xlabel("time from phi2 rising (ns)")
    tail.set_ylabel("error (mV)")
    tail.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "settling.png")


def model_levels(folder=Path("build/model")):
    """SNDR against level from the files that make model-levels leaves."""
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in ("tt", "ff_hot"):
        path = folder / f"levels_{corner}.txt"
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        levels = [float(row[0]) for row in rows]
        sndr = [float(row[2]) for row in rows]
        axes.plot(levels, sndr, marker="o", markersize=3, label=corner)
    axes.axhline(88, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("tone level (dBFS)")
    axes.set_ylabel("SNDR in 24 kHz (dB)")
    axes.set_title("Model, 65536 samples, first noise seed")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "model_levels.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    switch_resistance()
    modulator_startup()
    model_levels()
    settling_step(Path(sys.argv[2] if len(sys.argv) > 2 else "build/signoff/ovedsm_int1") / "spec")
