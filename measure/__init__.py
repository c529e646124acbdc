"""Measurements of the ovedsm benches."""


class MeasureError(Exception):
    """A measurement could not be made from the data given."""
