"""ngspice raw file reader."""

import os
import re
from dataclasses import dataclass

import numpy as np

from model import MissingVectorError, RawFileError

_HEADER_LINE = re.compile(r"^([A-Za-z][A-Za-z. ]*):(.*)$")
_PLOT_START = re.compile(rb"\n(?=[A-Za-z])")
_WRAPPED = re.compile(r"^([vi])\((.+)\)$")
_MAX_HEADER_LINES = 200


@dataclass
class _Plot:
    name: str
    flags: str
    names: list
    values: np.ndarray | None


class RawData(dict):
    """Vectors of one plot, keyed by lower-case name, with ngspice spellings as aliases."""

    def __init__(self, vectors, plotname, path):
        super().__init__(vectors)
        self.plotname = plotname
        self.path = path
        self._aliases = {}
        for name in vectors:
            for alias in _aliases_of(name):
                if alias not in vectors:
                    self._aliases.setdefault(alias, name)

    def _resolve(self, key):
        if not isinstance(key, str):
            return None
        key = key.strip().lower()
        if dict.__contains__(self, key):
            return key
        return self._aliases.get(key)

    def __missing__(self, key):
        name = self._resolve(key)
        if name is None:
            raise MissingVectorError(
                f"{self.path}: plot '{self.plotname}' has no vector {key!r} "
                f"(it holds {', '.join(sorted(self))})")
        return dict.__getitem__(self, name)

    def __contains__(self, key):
        return self._resolve(key) is not None

    def get(self, key, default=None):
        return self[key] if key in self else default


def _aliases_of(name):
    wrapped = _WRAPPED.match(name)
    if wrapped:
        kind, inner = wrapped.groups()
        if kind == "v":
            return [inner]
        return [inner + "#branch"]
    if name.endswith("#branch"):
        return ["i(" + name[:-len("#branch")] + ")"]
    if name == "time":
        return []
    return ["v(" + name + ")"]


def read_raw(path, plot=None):
    """Read one real transient plot of an ngspice raw file, binary or ascii.

    The result maps lower-case vector names to float arrays. A node voltage
    can be looked up as ``v(out)`` or ``out`` whichever way ngspice wrote it,
    and a branch current as ``i(vdd)`` or ``vdd#branch``.

    By default the last transient plot of the file is read. ``plot`` picks
    another one, either by its index among all plots of the file or by a
    case-insensitive part of its plot name.

    Raises RawFileError for a missing, empty, truncated or garbled file, a
    file without a transient plot, a plot without a ``time`` vector and any
    non-finite value. Binary data is read as little-endian doubles.
    """
    path = os.fspath(path)
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = _parse_plots(data, path)
    chosen = _choose_plot(plots, plot, path)
    return _vectors_of(chosen, path)


def _parse_plots(data, path):
    plots = []
    position = _skip_blank(data, 0)
    while position < len(data):
        plot, position = _parse_plot(data, position, path)
        plots.append(plot)
        position = _skip_blank(data, position)
    return plots


def _skip_blank(data, position):
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return position


def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: raw file header ends without a data section")
    line = data[position:end].decode("latin-1").rstrip("\r")
    return line, end + 1


def _parse_plot(data, position, path):
    header = {}
    names = []
    kinds = []

    # read key lines up to the variable list
    for _ in range(_MAX_HEADER_LINES):
        line, position = _next_line(data, position, path)
        match = _HEADER_LINE.match(line)
        if not match:
            raise RawFileError(f"{path}: bad raw file header line {line[:60]!r}")
        key = match.group(1).strip().lower()
        if key == "variables":
            break
        header[key] = match.group(2).strip()
    else:
        raise RawFileError(f"{path}: raw file header has no variable list")

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: raw file header lacks '{key}'")
    try:
        variable_count = int(header["no. variables"])
        point_count = int(header["no. points"])
    except ValueError as error:
        raise RawFileError(f"{path}: bad variable or point count in raw file header") from error
    if variable_count < 1 or point_count < 0:
        raise RawFileError(f"{path}: raw file header declares {variable_count} variables "
                           f"and {point_count} points")

    # read the variable list
    for index in range(variable_count):
        line, position = _next_line(data, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: bad variable line {line[:60]!r} in raw file header")
        names.append(fields[1].lower())
        kinds.append(fields[2].lower())

    line, position = _next_line(data, position, path)
    section = line.strip().lower()
    complex_data = "complex" in header["flags"].lower()
    plot = _Plot(header["plotname"], header["flags"], names, None)

    if section == "binary:":
        width = 2 if complex_data else 1
        count = point_count * variable_count * width
        available = (len(data) - position) // 8
        if available < count:
            raise RawFileError(
                f"{path}: raw file is truncated, plot '{plot.name}' declares {point_count} "
                f"points but holds {available // (variable_count * width)}")
        if point_count == 0 and len(data) > position:
            raise RawFileError(f"{path}: plot '{plot.name}' declares 0 points but data follows, "
                               "which an interrupted run leaves behind")
        values = np.frombuffer(data, dtype="<f8", count=count, offset=position)
        position += 8 * count
        if not complex_data:
            plot.values = values.reshape(point_count, variable_count)
        return plot, position

    if section == "values:":
        following = _PLOT_START.search(data, position)
        end = following.start() + 1 if following else len(data)
        tokens = data[position:end].split()
        expected = point_count * (variable_count + 1)
        if len(tokens) < expected:
            raise RawFileError(
                f"{path}: raw file is truncated, plot '{plot.name}' declares {point_count} "
                f"points but holds {len(tokens) // (variable_count + 1)}")
        if len(tokens) > expected:
            raise RawFileError(f"{path}: plot '{plot.name}' holds more values than its "
                               f"{point_count} declared points, the file is garbled")
        table = np.array(tokens, dtype=object).reshape(point_count, variable_count + 1)
        indices = [token.decode("latin-1") for token in table[:, 0]]
        if indices != [str(index) for index in range(point_count)]:
            raise RawFileError(f"{path}: point numbers of plot '{plot.name}' are out of "
                               "sequence, the file is garbled")
        if not complex_data:
            try:
                plot.values = table[:, 1:].astype(np.float64)
            except ValueError as error:
                raise RawFileError(f"{path}: unreadable number in plot '{plot.name}'") from error
        return plot, end

    raise RawFileError(f"{path}: expected 'Binary:' or 'Values:' after the variable list, "
                       f"found {line[:60]!r}")


def _choose_plot(plots, plot, path):
    listing = ", ".join(f"{index}: '{item.name}'" for index, item in enumerate(plots))
    if plot is None:
        transient = [item for item in plots if item.name.lower().startswith("transient")]
        if not transient:
            raise RawFileError(f"{path}: raw file holds no transient plot ({listing})")
        return transient[-1]
    if isinstance(plot, (int, np.integer)) and not isinstance(plot, bool):
        if not -len(plots) <= plot < len(plots):
            raise RawFileError(f"{path}: raw file has no plot {plot} ({listing})")
        return plots[plot]
    if isinstance(plot, str):
        matching = [item for item in plots if plot.lower() in item.name.lower()]
        if not matching:
            raise RawFileError(f"{path}: raw file has no plot named like {plot!r} ({listing})")
        return matching[-1]
    raise RawFileError(f"{path}: plot must be an index or part of a plot name, not {plot!r}")


def _vectors_of(plot, path):
    if plot.values is None:
        raise RawFileError(f"{path}: plot '{plot.name}' holds complex data "
                           f"(flags '{plot.flags}'), only real transient data is read")
    if "time" not in plot.names:
        raise RawFileError(f"{path}: plot '{plot.name}' has no time vector")
    if plot.values.shape[0] < 2:
        raise RawFileError(f"{path}: plot '{plot.name}' holds {plot.values.shape[0]} points, "
                           "a transient needs at least 2")

    # reject non-finite samples
    finite = np.isfinite(plot.values)
    if not finite.all():
        point, column = np.argwhere(~finite)[0]
        raise RawFileError(f"{path}: vector '{plot.names[column]}' of plot '{plot.name}' is "
                           f"not finite at point {point}")

    vectors = {}
    for column, name in enumerate(plot.names):
        if name in vectors:
            raise RawFileError(f"{path}: vector '{name}' appears twice in plot '{plot.name}'")
        vectors[name] = np.array(plot.values[:, column], dtype=np.float64)

    # check the time axis
    if np.any(np.diff(vectors["time"]) < 0):
        raise RawFileError(f"{path}: time of plot '{plot.name}' runs backwards, "
                           "the file is garbled")
    return RawData(vectors, plot.name, path)
