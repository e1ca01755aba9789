"""Reader for ngspice raw files."""

import re
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def canonical_name(name):
    # ngspice writes a node as v(x) or as x, a branch current as i(v1) or
    # v1#branch, and a device quantity as i(@q.x1.q1[ie]) or @q.x1.q1[ie],
    # depending on how the vector was saved, so lookups accept either form.
    name = name.strip().lower()
    match = re.fullmatch(r"v\(([^,()]+)\)|i\((@[^()]+)\)", name)
    if match:
        return match.group(1) or match.group(2)
    match = re.fullmatch(r"(\S+)#branch", name)
    if match:
        return f"i({match.group(1)})"
    return name


class Plot:
    def __init__(self, path, title, plotname, is_complex, names, arrays):
        self.path = str(path)
        self.title = title
        self.plotname = plotname
        self.is_complex = is_complex
        self.names = list(names)
        self._arrays = list(arrays)
        self._index = {}
        for position, name in enumerate(self.names):
            self._index.setdefault(canonical_name(name), []).append(position)

    def __contains__(self, name):
        return canonical_name(name) in self._index

    def __getitem__(self, name):
        positions = self._index.get(canonical_name(name))
        if not positions:
            shown = ", ".join(self.names[:40])
            if len(self.names) > 40:
                shown += f", ... ({len(self.names)} in all)"
            raise RawFileError(
                f"{self.path}: no vector {name} in plot '{self.plotname}' (it holds {shown})")
        if len(positions) > 1:
            raise RawFileError(f"{self.path}: vector {name} appears more than once")
        values = self._arrays[positions[0]]
        if not np.all(np.isfinite(values)):
            bad = int(np.count_nonzero(~np.isfinite(values)))
            raise RawFileError(f"{self.path}: vector {name} holds {bad} NaN or inf values")
        return values

    @property
    def scale(self):
        return self[self.names[0]]

    def find(self, suffix):
        """Name of the one vector whose name ends with suffix after a dot."""
        suffix = canonical_name(suffix)
        matches = [name for name in self.names
                   if canonical_name(name) == suffix or canonical_name(name).endswith("." + suffix)]
        if len(matches) != 1:
            found = ", ".join(matches) if matches else "none"
            raise RawFileError(
                f"{self.path}: expected one vector ending in {suffix}, found {found}")
        return matches[0]

    def window(self, start, stop):
        """The same plot cut to the samples with start <= scale <= stop."""
        scale = self.scale
        if start < scale[0] or stop > scale[-1] or stop <= start:
            raise RawFileError(
                f"{self.path}: window {start:.6g} to {stop:.6g} is outside the record "
                f"{scale[0]:.6g} to {scale[-1]:.6g}")
        keep = (scale >= start) & (scale <= stop)
        return Plot(self.path, self.title, self.plotname, self.is_complex, self.names,
                    [array[keep] for array in self._arrays])


def read_raw(path):
    """Every plot in a raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"missing or unreadable raw file {path}: {error.strerror}") from None
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(path, data, position)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in b" \t\r\n":
            position += 1
    return plots


def read_plot(path, holding=None):
    """The one plot of a file, or the one plot that holds vector `holding`."""
    plots = read_raw(path)
    if holding is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: expected one plot, found {len(plots)}")
        return plots[0]
    matches = [plot for plot in plots if holding in plot]
    if len(matches) != 1:
        raise RawFileError(
            f"{path}: expected one plot holding {holding}, found {len(matches)}")
    return matches[0]


def _next_line(path, data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: raw file ends inside its header")
    try:
        text = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled header (not text) at byte {position}") from None
    return text, end + 1


def _read_plot(path, data, position):
    header = {}
    names = []
    while True:
        line, position = _next_line(path, data, position)
        if line.strip() in ("Binary:", "Values:"):
            kind = line.strip()
            break
        if ":" not in line:
            raise RawFileError(f"{path}: garbled header line '{line[:60]}'")
        key, value = line.split(":", 1)
        key = key.strip().lower()
        if not re.fullmatch(r"[a-z][a-z. ]*", key):
            raise RawFileError(f"{path}: garbled header line '{line[:60]}'")
        if key in header:
            raise RawFileError(f"{path}: header repeats '{key}' before its data")
        header[key] = value.strip()
        if key == "variables":
            count = _header_int(path, header, "no. variables")
            for index in range(count):
                line, position = _next_line(path, data, position)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(f"{path}: garbled variable line '{line[:60]}'")
                names.append(fields[1])

    for key in ("plotname", "flags", "no. variables", "no. points", "variables"):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}' line")
    count = _header_int(path, header, "no. variables")
    points = _header_int(path, header, "no. points")
    if count < 1 or points < 1:
        raise RawFileError(f"{path}: plot '{header['plotname']}' holds no data")
    flags = header["flags"].lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: flags '{header['flags']}' are neither real nor complex")
    is_complex = "complex" in flags

    if kind == "Binary:":
        width = 16 if is_complex else 8
        size = points * count * width
        if position + size > len(data):
            raise RawFileError(
                f"{path}: truncated, plot '{header['plotname']}' needs {size} bytes of data "
                f"and {len(data) - position} remain")
        table = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
        position += size
        if is_complex:
            table = table[0::2] + 1j * table[1::2]
        table = table.reshape(points, count)
    else:
        table, position = _read_values(path, data, position, points, count, is_complex)

    arrays = [np.array(table[:, column]) for column in range(count)]
    if is_complex and not np.any(arrays[0].imag):
        arrays[0] = arrays[0].real
    plot = Plot(path, header.get("title", ""), header["plotname"], is_complex, names, arrays)
    return plot, position


def _header_int(path, header, key):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: garbled or missing '{key}' in header") from None


def _read_values(path, data, position, points, count, is_complex):
    # The values end at the next plot's header, which starts with a letter.
    match = re.compile(rb"^[A-Za-z]", re.MULTILINE).search(data, position)
    end = match.start() if match else len(data)
    try:
        tokens = data[position:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled values (not text)") from None
    if len(tokens) != points * (count + 1):
        raise RawFileError(
            f"{path}: truncated or garbled values, expected {points * (count + 1)} fields "
            f"and found {len(tokens)}")

    table = np.empty((points, count), dtype=complex if is_complex else float)
    try:
        for point in range(points):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise ValueError
            for column, field in enumerate(row[1:]):
                if is_complex:
                    real, imaginary = field.split(",")
                    table[point, column] = complex(float(real), float(imaginary))
                else:
                    table[point, column] = float(field)
    except ValueError:
        raise RawFileError(f"{path}: garbled value in point {point}") from None
    return table, end
