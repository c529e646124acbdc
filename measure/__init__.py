"""Measurements of the ovedsm benches."""

import os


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
