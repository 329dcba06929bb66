import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.44e9
PERIOD = 1 / F0


def write_raw(path, vectors, binary=True, points=None, kinds=None):
    """Write vectors (the scale first) as an ngspice raw file.

    points overrides the count in the header, so a file can claim more
    points than it holds.
    """
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    kinds = kinds or {}
    lines = [
        "Title: jestx test record",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45",
        "Plotname: Transient Analysis",
        "Flags: real",
        "No. Variables: %d" % len(names),
        "No. Points: %d" % (len(table) if points is None else points),
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else kinds.get(name, "voltage")
        lines.append("\t%d\t%s\t%s" % (index, name, kind))

    with open(path, "wb") as handle:
        if binary:
            lines.append("Binary:")
            handle.write(("\n".join(lines) + "\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            lines.append("Values:")
            for point, row in enumerate(table):
                lines.append(" %d\t%.15e" % (point, row[0]))
                lines.extend("\t%.15e" % value for value in row[1:])
                lines.append("")
            handle.write(("\n".join(lines) + "\n").encode())
    return path


def uneven_time(stop, max_step=4e-12, seed=1):
    """Sample times from 0 to exactly stop with random steps up to max_step."""
    rng = np.random.default_rng(seed)
    count = int(2 * stop / max_step) + 16
    steps = rng.uniform(0.05 * max_step, max_step, count)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < stop - 0.05 * max_step]
    return np.append(t, stop)


def tone(t, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * t + phase)


def run_module(module, *arguments, env=None):
    """Run python3 -m module and return the completed process."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment["PYTHONPATH"] = str(ROOT)
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def figures(stdout):
    """Figures printed as 'name = number', one per line."""
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, "not a figure line: %r" % line
        result[name] = float(value)
    return result


def assert_failed(process):
    assert process.returncode != 0
    assert process.stdout == ""
    message = process.stderr.strip()
    assert message and "\n" not in message, process.stderr
    return message
