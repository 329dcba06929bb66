"""Worst value of one figure over corners or mismatch samples."""

import argparse
import csv
import math
import sys
from collections.abc import Mapping

SENSES = ("min", "max")


def worst(values, sense):
    """The (where, value) pair that is worst against a limit of the given sense.

    values is a mapping from where to value, or pairs of (where, value). With
    sense 'min' the lowest value is the worst and with 'max' the highest. On a
    tie the first pair wins. An empty input or a value that is not a number
    raises ValueError.
    """
    if sense not in SENSES:
        raise ValueError("sense must be 'min' or 'max', not %r" % (sense,))
    pairs = list(values.items()) if isinstance(values, Mapping) else list(values)
    if not pairs:
        raise ValueError("no values to choose from")

    chosen = None
    for where, value in pairs:
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError("value at %s is %r, not a number" % (where, value))
        if math.isnan(number):
            raise ValueError("value at %s is NaN" % (where,))
        if chosen is None:
            chosen = (where, number)
        elif (number < chosen[1]) if sense == "min" else (number > chosen[1]):
            chosen = (where, number)
    return chosen


def read_rows(path, row):
    """Pairs of (where, value) and the unit of one row of a results CSV."""
    with open(path, newline="") as handle:
        records = [record for record in csv.DictReader(handle) if record.get("row") == row]
    if not records:
        raise ValueError("row %s is not in %s" % (row, path))
    units = {record.get("unit") or "" for record in records}
    if len(units) > 1:
        raise ValueError("row %s mixes units %s" % (row, ", ".join(sorted(units))))
    return [(record["where"], record["value"]) for record in records], units.pop()


def main(argv=None):
    arguments = argparse.ArgumentParser(
        prog="jestx.worst",
        description="Worst value of one row of a CSV with columns row, where, value, unit.")
    arguments.add_argument("csv")
    arguments.add_argument("row")
    arguments.add_argument("sense", choices=SENSES,
                           help="min when the lowest value is the worst, max when the highest is")
    options = arguments.parse_args(argv)

    try:
        pairs, unit = read_rows(options.csv, options.row)
        where, value = worst(pairs, options.sense)
    except (OSError, ValueError) as error:
        sys.stderr.write("jestx.worst: error: %s\n" % error)
        return 1
    text = "%.6g %s" % (value, unit) if unit else "%.6g" % value
    print("%s = %s at %s" % (options.row, text, where))
    return 0


if __name__ == "__main__":
    sys.exit(main())
