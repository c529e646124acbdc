"""Measurements of the ovedsm benches."""

import os
import sys
from pathlib import Path


class MeasureError(Exception):
    """A measurement could not be made from the data given."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def simulation_setting():
    """Run folder, header, netlist and supply of a command bench, from sign-off's environment."""
    return (Path(environment("SIGNOFF_DIR")), environment("SIGNOFF_HEADER"),
            environment("SIGNOFF_NETLIST"), float(environment("SIGNOFF_VDD")))


def run_bench(name, work):
    """Print the figures that work returns, or its failure on stderr; the exit status."""
    try:
        figures = work()
    except (MeasureError, ValueError) as error:
        print(f"measure.{name}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
