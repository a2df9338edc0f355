"""Measurements that the benches call after ngspice has run."""


class MeasureError(Exception):
    """An input that a measurement cannot use."""
