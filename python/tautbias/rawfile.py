"""Reader for ngspice raw files, binary and ascii, with one or more plots a file."""

import argparse
import re
import sys

import numpy as np

HEADER_KEYS = (
    "title", "date", "command", "option", "plotname", "flags",
    "no. variables", "no. points", "dimensions", "variables",
    "binary", "values",
)

KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}

WRAPPED_NAME = re.compile(r"^[vi]\((.*)\)$", re.IGNORECASE)


class RawFileError(ValueError):
    pass


class Plot:
    """One plot of a raw file; vectors are looked up by name, ignoring case."""

    def __init__(self, title, date, plotname, flags, variables, types, points, data):
        self.title = title
        self.date = date
        self.plotname = plotname
        self.flags = flags
        self.variables = variables
        self.types = types
        self.points = points
        self.is_complex = "complex" in flags
        self._data = dict(zip((name.lower() for name in variables), data))

    def __repr__(self):
        return f"Plot({self.plotname!r}, {len(self.variables)} vectors, {self.points} points)"

    def _key(self, name):
        # ngspice 45 writes a vector made by "let" as v(name) or i(name)
        # when it carries the voltage or current type, so a bare name also
        # finds its wrapped form and the other way round.
        key = name.lower()
        if key in self._data:
            return key
        wrapped = WRAPPED_NAME.match(key)
        if wrapped:
            candidates = [wrapped.group(1)]
        else:
            candidates = [f"v({key})", f"i({key})"]
        found = [candidate for candidate in candidates if candidate in self._data]
        if len(found) == 1:
            return found[0]
        if len(found) > 1:
            raise KeyError(f"vector name {name!r} is ambiguous: {', '.join(found)}")
        return None

    def __contains__(self, name):
        try:
            return self._key(name) is not None
        except KeyError:
            return False

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise KeyError(f"no vector {name!r} in plot {self.plotname!r}")
        return self._data[key]

    def get(self, name, default=None):
        return self[name] if name in self else default

    def keys(self):
        return list(self.variables)

    def real(self, name):
        """The vector as float64, taking the real part of a complex plot."""
        return np.real(self[name]).astype(float)


def read(path):
    """Return the list of plots in the raw file at path."""
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not content.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(content):
        if not content[position:].strip():
            break
        plot, position = _read_plot(path, content, position, len(plots) + 1)
        plots.append(plot)
    return plots


def _next_line(content, position):
    end = content.find(b"\n", position)
    if end < 0:
        end = len(content)
    return content[position:end].decode("latin-1").rstrip("\r"), end + 1


def _line_number(content, position):
    return content.count(b"\n", 0, position) + 1


def _parse_count(path, line_number, text, what):
    try:
        value = int(text.strip())
    except ValueError:
        raise RawFileError(f"{path}: line {line_number}: {what} is not an integer: {text.strip()!r}") from None
    if value < 0:
        raise RawFileError(f"{path}: line {line_number}: {what} is negative")
    return value


def _read_plot(path, content, position, plot_number):
    header = {"title": "", "date": "", "plotname": None, "flags": None,
              "no. variables": None, "no. points": None}
    where = f"{path}: plot {plot_number}"

    # Header lines
    while True:
        if position >= len(content):
            raise RawFileError(f"{where}: header ends before Binary: or Values:")
        line_number = _line_number(content, position)
        line, position = _next_line(content, position)
        if not line.strip():
            continue
        key, colon, rest = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            raise RawFileError(f"{where}: line {line_number}: header not parsable: {line[:60]!r}")
        if key == "variables":
            break
        if key in ("binary", "values"):
            raise RawFileError(f"{where}: line {line_number}: data section before Variables:")
        if key in ("no. variables", "no. points"):
            header[key] = _parse_count(path, line_number, rest, key)
        elif key in ("title", "date", "plotname", "flags", "dimensions"):
            header[key] = rest.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if header[key] is None:
            raise RawFileError(f"{where}: header has no {key.title()} line")
    nvars = header["no. variables"]
    npoints = header["no. points"]
    if nvars < 1:
        raise RawFileError(f"{where}: No. Variables must be at least 1")

    flags = tuple(flag.lower() for flag in header["flags"].split())
    unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
    if unknown:
        raise RawFileError(f"{where}: unknown flags: {' '.join(unknown)}")
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{where}: flags must name exactly one of real and complex: {header['flags']!r}")
    is_complex = "complex" in flags
    padded = "unpadded" not in flags

    # Variable lines
    names, types, lengths = [], [], []
    for index in range(nvars):
        line_number = _line_number(content, position)
        if position >= len(content):
            raise RawFileError(f"{where}: file ends inside the variable list")
        line, position = _next_line(content, position)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{where}: line {line_number}: bad variable line for index {index}: {line[:60]!r}")
        length = npoints
        for option in fields[3:]:
            if option.lower().startswith("dims="):
                try:
                    length = int(np.prod([int(size) for size in option[5:].split(",")]))
                except ValueError:
                    raise RawFileError(f"{where}: line {line_number}: bad dims option {option!r}") from None
        if length > npoints:
            raise RawFileError(f"{where}: line {line_number}: vector longer than No. Points")
        names.append(fields[1])
        types.append(fields[2])
        lengths.append(length)
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise RawFileError(f"{where}: duplicate vector names")

    line_number = _line_number(content, position)
    line, position = _next_line(content, position)
    section = line.strip().lower()
    if section not in ("binary:", "values:"):
        raise RawFileError(
            f"{where}: line {line_number}: expected Binary: or Values: after {nvars} variables, "
            f"found {line[:60]!r} (No. Variables does not match the list)")

    if section == "binary:":
        data, position = _read_binary(where, content, position, npoints, lengths, is_complex, padded)
    else:
        data, position = _read_ascii(where, content, position, npoints, lengths, is_complex, padded)

    plot = Plot(header["title"], header["date"], header["plotname"], flags,
                names, types, npoints, data)
    return plot, position


def _present(npoints, lengths, padded):
    """Boolean table [point, variable] of the values stored in the file."""
    present = np.arange(npoints)[:, None] < np.asarray(lengths)[None, :]
    if padded:
        present[:] = True
    return present


def _check_following(where, content, position, what):
    rest = content[position:]
    if not rest.strip():
        return len(content)
    start = rest.lstrip()
    if not start[:6].lower() == b"title:":
        raise RawFileError(
            f"{where}: the {what} does not end where No. Points says, the next plot header is missing or garbled")
    return position + (len(rest) - len(start))


def _read_binary(where, content, position, npoints, lengths, is_complex, padded):
    present = _present(npoints, lengths, padded)
    width = 2 if is_complex else 1
    count = int(present.sum()) * width
    needed = count * 8
    available = len(content) - position
    if available < needed:
        raise RawFileError(
            f"{where}: binary data truncated: {available} of {needed} bytes for {npoints} points")
    values = np.frombuffer(content, dtype="<f8", count=count, offset=position)
    position = _check_following(where, content, position + needed, "binary data")

    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    table = np.zeros(present.shape, dtype=values.dtype)
    table[present] = values
    data = [table[:length, column].copy() for column, length in enumerate(lengths)]
    return data, position


def _parse_value(where, text, is_complex):
    try:
        if is_complex:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{where}: bad value {text!r} in the Values: section") from None


def _read_ascii(where, content, position, npoints, lengths, is_complex, padded):
    # The section runs up to the next header line, which starts in column 0
    # with a letter; value lines start with a space or a tab.
    end = position
    while end < len(content):
        first = content[end:end + 1]
        if first.isalpha():
            break
        newline = content.find(b"\n", end)
        end = len(content) if newline < 0 else newline + 1
    tokens = content[position:end].decode("latin-1").split()
    present = _present(npoints, lengths, padded)

    table = np.zeros(present.shape, dtype=complex if is_complex else float)
    cursor = 0
    for point in range(npoints):
        if cursor >= len(tokens):
            raise RawFileError(f"{where}: ascii data truncated: {point} of {npoints} points")
        if tokens[cursor] != str(point):
            raise RawFileError(
                f"{where}: ascii data out of step at point {point} (found {tokens[cursor][:20]!r})")
        cursor += 1
        for column in np.flatnonzero(present[point]):
            if cursor >= len(tokens):
                raise RawFileError(f"{where}: ascii data truncated inside point {point} of {npoints}")
            table[point, column] = _parse_value(where, tokens[cursor], is_complex)
            cursor += 1
    if cursor != len(tokens):
        raise RawFileError(
            f"{where}: {len(tokens) - cursor} values left over after the {npoints} points that No. Points gives")
    if end < len(content):
        _check_following(where, content, end, "ascii data")
    data = [table[:length, column].copy() for column, length in enumerate(lengths)]
    return data, end


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tautbias.rawfile",
        description="List the plots and vectors of ngspice raw files.")
    parser.add_argument("raw", nargs="+", help="raw file")
    arguments = parser.parse_args(argv)
    try:
        for path in arguments.raw:
            for number, plot in enumerate(read(path), start=1):
                print(f"{path} plot {number}: {plot.plotname} ({' '.join(plot.flags)}, {plot.points} points)")
                for name, kind in zip(plot.variables, plot.types):
                    print(f"  {name} {kind}")
    except RawFileError as error:
        print(f"tautbias.rawfile: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
