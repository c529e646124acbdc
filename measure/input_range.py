"""The modulator from a supply ramp at a large DC input of each sign, converted in two halves.

Run by sign-off as a command bench (python3 -m measure.input_range) from the project root. The input
starts at +LEVEL of full scale (SIGNOFF_INPUT_FS when set), the loop converts 128 cycles, the
input steps through its source to -LEVEL in the middle of a phi2, and the loop converts 128 more.
Each half is judged by its own corrected estimate, which is exact for an ideal loop when the input
is held within each cycle, even while the second integrator is still coming off a rail. So the
first half opens at a fixed time, and start-up is judged as on the modulator bench but may end
inside it. No model is fitted.
"""

import sys

import numpy as np

from . import MeasureError, run_bench, simulation_setting
from .modulator import (EDGE, PERIOD, RAMP, Record, input_level, run_ngspice, startup_figures,
                        write_deck)
from .waves import read_table

LEVEL = 0.9
HALF_CYCLES = 128
WINDOW_START = 3.5e-6


def clock_fall(cycle):
    """Midpoint of the bench clock's fall in the given cycle, as modulator.clock_pwl draws it."""
    return 0.75 * PERIOD + cycle * PERIOD + EDGE / 2


def schedule():
    """The step's time, in the middle of the phi2 before the second half's first sample, and the stop."""
    first = int(np.ceil((WINDOW_START - clock_fall(0)) / PERIOD))
    step = clock_fall(first + HALF_CYCLES - 1) + PERIOD / 4
    stop = clock_fall(first + 2 * HALF_CYCLES) + PERIOD / 4
    return step, stop


def figures(table, vdd, path, level_fs, step):
    record = Record(table, vdd, path)
    first = record.window(WINDOW_START, HALF_CYCLES)
    second = record.window(step, HALF_CYCLES)
    if second[0] != first[-1]:
        raise MeasureError(f"{path}: the step at {step * 1e6:.4g} us does not fall between the halves")

    result = startup_figures(record, first, level_fs, path, before_window=False)
    for name, indices, target in (("positive", first, level_fs), ("negative", second, -level_fs)):
        _, v1, v2, half = record.conversion(indices, target)
        result[f"estimate_{name}"] = half["estimate"]
        result[f"error_{name}_fs"] = half["error_fs"]
        result[f"v1_peak_{name}"] = half["v1_peak"]
        result[f"v2_peak_{name}"] = half["v2_peak"]
    both = np.arange(first[0], second[-1] + 1)
    result.update(record.output_ranges(both))
    return result


def measure():
    folder, header, netlist, vdd = simulation_setting()
    level_fs = input_level(LEVEL, lowest=0)
    step, stop = schedule()
    if step <= RAMP:
        raise MeasureError("the step must come after the supply ramp")
    deck = write_deck(folder, header, netlist, vdd, stop, level_fs, steps=[(step, -level_fs)])
    run_ngspice(deck, folder)
    path = folder / "modulator.txt"
    return figures(read_table(path), vdd, path, level_fs, step)


def main():
    return run_bench("input_range", measure)


if __name__ == "__main__":
    sys.exit(main())
