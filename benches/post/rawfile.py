#!/usr/bin/env python3
# ngspice ASCII raw reader

import os
import re
import sys

import numpy as np


HEADER = re.compile(r"^([A-Za-z][A-Za-z. ]*):\s*(.*)$")
HEADER_START = re.compile(r"^[A-Za-z][A-Za-z. ]*:", re.MULTILINE)
BLANK = re.compile(r"\s*")
REQUIRED = ("plotname", "flags", "no. variables", "no. points")


class RawFileError(Exception):
    pass


class PostError(Exception):
    pass


def run_folder(option):
    folder = option or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("no run folder, set SIGNOFF_DIR or pass --dir")
    if not os.path.isdir(folder):
        raise PostError(f"run folder {folder} does not exist")
    return folder


class Plot:
    def __init__(self, title, name, flags, vectors):
        self.title = title
        self.name = name
        self.flags = flags
        self.vectors = vectors

    @property
    def points(self):
        return len(next(iter(self.vectors.values())))


class Cursor:
    def __init__(self, text):
        self.text = text
        self.position = 0

    def done(self):
        return self.position >= len(self.text)

    def line(self):
        end = self.text.find("\n", self.position)
        if end < 0:
            end = len(self.text)
        line = self.text[self.position:end].rstrip("\r")
        self.position = end + 1
        return line

    def number(self):
        return self.text.count("\n", 0, self.position)


def read_plots(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: file is empty")

    # Refuse binary files early, their payload would parse as noise
    if b"\nBinary:" in data or data.startswith(b"Binary:"):
        raise RawFileError(f"{path}: binary raw file, write it after 'set filetype=ascii'")

    cursor = Cursor(data.decode("latin-1"))
    plots = []
    while True:
        cursor.position = BLANK.match(cursor.text, cursor.position).end()
        if cursor.done():
            return plots
        plots.append(parse_plot(path, cursor))


def parse_plot(path, cursor):
    start = cursor.number() + 1

    # Collect header lines up to the variable list
    header = {}
    while True:
        if cursor.done():
            raise RawFileError(f"{path}: header starting at line {start} has no 'Variables:' line")
        line = cursor.line()
        if not line.strip():
            continue
        match = HEADER.match(line)
        if not match:
            raise RawFileError(f"{path}:{cursor.number()}: expected a header line, found {line.strip()[:60]!r}")
        key = match.group(1).strip().lower()
        if key == "variables":
            break
        if key == "values":
            raise RawFileError(f"{path}:{cursor.number()}: 'Values:' before 'Variables:'")
        header[key] = match.group(2).strip()

    for key in REQUIRED:
        if key not in header:
            raise RawFileError(f"{path}: plot at line {start} has no '{key}' header")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: plot at line {start} has a non-integer variable or point count") from None
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: plot at line {start} declares {count} variables and {points} points")
    plotname = header["plotname"]
    flags = header["flags"].lower().split()

    # Read variable names
    names = []
    while len(names) < count:
        if cursor.done():
            raise RawFileError(f"{path}: variable list ends after {len(names)} of {count} names")
        line = cursor.line()
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise RawFileError(f"{path}:{cursor.number()}: bad variable line {line.strip()[:60]!r}")
        names.append(fields[1].lower())

    line = ""
    while not cursor.done() and not line.strip():
        line = cursor.line()
    if line.strip().lower() != "values:":
        raise RawFileError(f"{path}:{cursor.number()}: expected 'Values:' after the variable list")

    # Take value tokens up to the next header or the end of the file
    match = HEADER_START.search(cursor.text, cursor.position)
    end = match.start() if match else len(cursor.text)
    tokens = cursor.text[cursor.position:end].split()
    cursor.position = end

    stride = count + 1
    expected = points * stride
    if len(tokens) < expected:
        complete = len(tokens) // stride
        raise RawFileError(f"{path}: plot '{plotname}' is truncated, {complete} of {points} points complete")
    if len(tokens) > expected:
        raise RawFileError(f"{path}: plot '{plotname}' holds more values than its {points} points")

    table = np.array(tokens, dtype=object).reshape(points, stride)

    # Check the point index column
    for index, token in enumerate(table[:, 0]):
        if token != str(index):
            raise RawFileError(f"{path}: plot '{plotname}' point {index} is labelled {token[:30]!r}")

    values = convert(path, plotname, table[:, 1:], "complex" in flags)
    vectors = {}
    for column, name in enumerate(names):
        vectors.setdefault(name, values[:, column])
    return Plot(header.get("title", ""), plotname, flags, vectors)


def convert(path, plotname, table, is_complex):
    flat = table.ravel()
    if is_complex:
        pairs = [token.split(",") for token in flat]
        try:
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError
            real = np.array([pair[0] for pair in pairs], dtype=np.float64)
            imaginary = np.array([pair[1] for pair in pairs], dtype=np.float64)
        except ValueError:
            raise RawFileError(f"{path}: plot '{plotname}' holds a value that is not 're,im'") from None
        result = real + 1j * imaginary
    else:
        try:
            result = flat.astype(np.float64)
        except ValueError:
            bad = next(token for token in flat if not is_number(token))
            raise RawFileError(f"{path}: plot '{plotname}' holds a value that is not a number: {bad[:30]!r}") from None
    if not np.all(np.isfinite(result)):
        raise RawFileError(f"{path}: plot '{plotname}' holds NaN or infinite values")
    return result.reshape(table.shape)


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read(path, plotname=None, vector=None):
    """Return {name: array} of the last plot matching plotname and holding vector."""
    plots = read_plots(path)
    if not plots:
        raise RawFileError(f"{path}: no plot found")
    chosen = [
        plot for plot in plots
        if (plotname is None or plot.name.lower() == plotname.lower())
        and (vector is None or vector.lower() in plot.vectors)
    ]
    if not chosen:
        found = ", ".join(repr(plot.name) for plot in plots)
        wanted = []
        if plotname is not None:
            wanted.append(f"named {plotname!r}")
        if vector is not None:
            wanted.append(f"holding {vector!r}")
        raise RawFileError(f"{path}: no plot {' and '.join(wanted)} (plots: {found})")
    return chosen[-1].vectors


def main(arguments):
    if len(arguments) != 1:
        print("usage: rawfile.py FILE", file=sys.stderr)
        return 2
    try:
        plots = read_plots(arguments[0])
    except RawFileError as error:
        print(f"rawfile: error: {error}", file=sys.stderr)
        return 1
    for plot in plots:
        print(f"{plot.name}: {plot.points} points, {' '.join(plot.vectors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
