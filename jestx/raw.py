"""Reader for ngspice raw files, binary or ASCII."""

import re

import numpy as np

from . import MeasureError

_KEY = re.compile(r"^([A-Za-z][A-Za-z. ]*):\s*(.*)$")


class Plot:
    def __init__(self, header, names, kinds, data):
        self.title = header.get("title", "")
        self.plotname = header.get("plotname", "")
        self.names = names
        self.kinds = kinds
        self.data = data  # one row per point, one column per vector

    @property
    def scale(self):
        return self.data[:, 0]

    def find(self, name):
        """Column of a vector by name, ignoring case.

        ngspice wraps the name of a voltage or current vector made with let
        in v() or i() when it writes the file, so both spellings are accepted.
        """
        wanted = name.lower()
        lowered = [item.lower() for item in self.names]
        if wanted in lowered:
            return lowered.index(wanted)
        wrapped = [i for i, item in enumerate(lowered)
                   if item in ("v(%s)" % wanted, "i(%s)" % wanted)]
        if len(wrapped) == 1:
            return wrapped[0]
        if wrapped:
            raise MeasureError("vector %s is ambiguous (%s)"
                               % (name, ", ".join(self.names[i] for i in wrapped)))
        return None

    def has(self, name):
        return self.find(name) is not None

    def vector(self, name):
        column = self.find(name)
        if column is None:
            raise MeasureError("vector %s is missing from plot '%s' (has %s)"
                               % (name, self.plotname, ", ".join(self.names)))
        return self.data[:, column]


def read(path):
    """Every plot in a raw file, in file order."""
    try:
        with open(path, "rb") as handle:
            buffer = handle.read()
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error.strerror or error))
    if not buffer.strip():
        raise MeasureError("%s is empty" % path)

    plots = []
    position = 0
    while position < len(buffer):
        if not buffer[position:].strip():
            break
        try:
            plot, position = _read_plot(buffer, position)
        except MeasureError as error:
            raise MeasureError("%s: %s" % (path, error))
        plots.append(plot)
    return plots


def load(path, names, scale="time"):
    """Scale and named vectors of the first plot that holds them all.

    Every vector returned is real and finite, and the scale never decreases.
    """
    plots = read(path)
    chosen = None
    for plot in plots:
        if plot.names[0].lower() == scale and all(plot.has(name) for name in names):
            chosen = plot
            break
    if chosen is None:
        plot = plots[0]
        if plot.names[0].lower() != scale:
            raise MeasureError("%s: scale is %s, not %s" % (path, plot.names[0], scale))
        try:
            for name in names:
                plot.vector(name)
        except MeasureError as error:
            raise MeasureError("%s: %s" % (path, error))
        raise MeasureError("%s: no plot holds all of %s" % (path, ", ".join(names)))

    vectors = {}
    for name in [scale] + list(names):
        values = chosen.vector(name) if name != scale else chosen.scale
        if np.iscomplexobj(values):
            raise MeasureError("%s: vector %s is complex" % (path, name))
        bad = ~np.isfinite(values)
        if bad.any():
            raise MeasureError("%s: vector %s has %d non-finite values, first at point %d"
                               % (path, name, bad.sum(), np.argmax(bad)))
        vectors[name] = np.array(values, dtype=float)

    steps = np.diff(vectors[scale])
    if (steps < 0).any():
        raise MeasureError("%s: %s decreases at point %d"
                           % (path, scale, np.argmax(steps < 0) + 1))
    return vectors


# HEADER

def _next_line(buffer, position):
    end = buffer.find(b"\n", position)
    if end < 0:
        raise MeasureError("header ends before the data")
    return buffer[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(buffer, position):
    header = {}
    names, kinds = [], []
    line, position = _next_line(buffer, position)
    while not line.strip():
        line, position = _next_line(buffer, position)
    if not line.startswith("Title:"):
        raise MeasureError("expected 'Title:' but found %r" % line[:40])

    while True:
        match = _KEY.match(line)
        if match is None:
            raise MeasureError("garbled header line %r" % line[:40])
        key = match.group(1).strip().lower()
        header[key] = match.group(2).strip()

        if key == "variables":
            count = _count(header, "no. variables", minimum=1)
            for index in range(count):
                line, position = _next_line(buffer, position)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise MeasureError("garbled variable line %r" % line[:40])
                names.append(fields[1])
                kinds.append(fields[2])
        if key in ("binary", "values"):
            break
        line, position = _next_line(buffer, position)

    if not names:
        raise MeasureError("no variable list before the data")
    points = _count(header, "no. points", minimum=0)
    flags = header.get("flags", "").lower().split()
    if "unpadded" in flags:
        raise MeasureError("unpadded plots are not supported")
    complex_data = "complex" in flags
    if not complex_data and "real" not in flags:
        raise MeasureError("flags %r name neither real nor complex" % header.get("flags", ""))

    if key == "binary":
        data, position = _binary(buffer, position, points, len(names), complex_data)
    else:
        data, position = _ascii(buffer, position, points, len(names), complex_data)
    return Plot(header, names, kinds, data), position


def _count(header, key, minimum):
    if key not in header:
        raise MeasureError("header has no '%s' line" % key)
    try:
        value = int(header[key])
    except ValueError:
        raise MeasureError("'%s' is %r, not a count" % (key, header[key]))
    if value < minimum:
        raise MeasureError("'%s' is %d" % (key, value))
    return value


# DATA

def _binary(buffer, position, points, variables, complex_data):
    width = 2 if complex_data else 1
    count = points * variables * width
    available = (len(buffer) - position) // 8
    if available < count:
        raise MeasureError("binary data cut off: %d of %d values present"
                           % (available, count))
    values = np.frombuffer(buffer, dtype="<f8", count=count, offset=position)
    position += 8 * count
    rest = buffer[position:]
    if rest.strip() and not rest.lstrip().startswith(b"Title:"):
        raise MeasureError("%d bytes of unexpected data after %d points"
                           % (len(rest), points))
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, variables), position


def _ascii(buffer, position, points, variables, complex_data):
    following = re.compile(rb"^Title:", re.MULTILINE).search(buffer, position)
    end = following.start() if following else len(buffer)
    tokens = buffer[position:end].decode("latin-1").split()
    per_point = variables + 1
    if len(tokens) < points * per_point:
        raise MeasureError("ASCII data cut off: %d of %d points present"
                           % (len(tokens) // per_point, points))
    if len(tokens) > points * per_point:
        raise MeasureError("ASCII data has %d values more than %d points"
                           % (len(tokens) - points * per_point, points))
    table = np.array(tokens, dtype=object).reshape(points, per_point)
    try:
        index = table[:, 0].astype(int)
        if complex_data:
            pairs = [token.split(",") for token in table[:, 1:].ravel()]
            parts = np.array(pairs, dtype=float)
            values = (parts[:, 0] + 1j * parts[:, 1]).reshape(points, variables)
        else:
            values = table[:, 1:].astype(float)
    except ValueError as error:
        raise MeasureError("garbled ASCII data: %s" % error)
    if not np.array_equal(index, np.arange(points)):
        raise MeasureError("ASCII point numbers out of sequence at point %d"
                           % np.argmax(index != np.arange(points)))
    return values, end
