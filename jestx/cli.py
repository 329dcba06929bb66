"""Command line shared by the bench post scripts."""

import argparse
import math
import os
import sys

from . import F0_HZ, PERIODS, MeasureError, figure_lines


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.stderr.write("%s: error: %s\n" % (self.prog, message))
        sys.exit(2)


def parser(prog, rawname, description):
    result = _Parser(prog=prog, description=description)
    result.add_argument("rawfile", nargs="?",
                        help="raw file written by the bench (default $SIGNOFF_DIR/%s)" % rawname)
    result.add_argument("--f0", type=float, default=F0_HZ,
                        help="RF frequency in Hz (default %g)" % F0_HZ)
    result.add_argument("--periods", type=int, default=PERIODS,
                        help="number of whole RF periods measured (default %d)" % PERIODS)
    result.set_defaults(rawname=rawname)
    return result


def run(prog, arguments, measure):
    """Measure every figure, then print them all, or report one error line.

    Nothing is printed until every figure is known, so a failure part way
    leaves standard output empty.
    """
    try:
        if not (math.isfinite(arguments.f0) and arguments.f0 > 0):
            raise MeasureError("--f0 must be a positive frequency, not %g" % arguments.f0)
        if arguments.periods < 1:
            raise MeasureError("--periods must be at least 1, not %d" % arguments.periods)
        path = arguments.rawfile
        if path is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeasureError("no raw file given and SIGNOFF_DIR is not set")
            path = os.path.join(folder, arguments.rawname)

        figures = measure(path, arguments.f0, arguments.periods)
        lines = figure_lines(figures)
    except MeasureError as error:
        sys.stderr.write("%s: error: %s\n" % (prog, " ".join(str(error).split())))
        return 1

    for line in lines:
        print(line)
    return 0
