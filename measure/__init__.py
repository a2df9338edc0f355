"""Measurements that the benches call after ngspice has run."""

import sys


class MeasureError(Exception):
    """An input that a measurement cannot use."""


def command(main):
    """Run a measurement's main on the command line; an unusable input exits with 2 and its reason."""
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(2)
