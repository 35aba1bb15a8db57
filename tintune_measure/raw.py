"""Reader for the raw files that ngspice writes (binary and ascii)."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


@dataclass
class Plot:
    source: str
    title: str
    name: str
    flags: set
    variables: list
    data: np.ndarray

    @property
    def complex(self):
        return "complex" in self.flags

    @property
    def points(self):
        return self.data.shape[1]

    @property
    def scale_name(self):
        return self.variables[0][0]

    @property
    def scale(self):
        return self.data[0]

    def find(self, request):
        """Index of the variable that answers `request`, or None."""
        wanted, kind = split_name(request)
        ranked = []
        for index, (name, _) in enumerate(self.variables):
            base, own_kind = split_name(name)
            if base != wanted:
                continue
            if name.lower() == request.lower():
                ranked.append((0, index))
            elif own_kind == kind:
                ranked.append((1, index))
            elif own_kind is None or kind is None:
                ranked.append((2, index))
        return min(ranked)[1] if ranked else None

    def vector(self, request):
        index = self.find(request)
        if index is None:
            names = ", ".join(name for name, _ in self.variables)
            raise MeasureError(f"{self.source}: no vector {request} (the file holds {names})")
        return self.checked(index, request)

    def checked(self, index, label):
        values = self.data[index]
        bad = np.nonzero(~np.isfinite(values))[0]
        if bad.size:
            where = f"point {bad[0]}" if index == 0 else f"{self.scale_name} {self.scale[bad[0]]:g}"
            raise MeasureError(f"{self.source}: {label} holds a NaN or infinite value (first at {where})")
        return values


def split_name(name):
    """Base name and kind of a vector name: v(x), i(x), x#branch or bare x."""
    text = name.strip().lower()
    if text.endswith("#branch"):
        return text[:-len("#branch")], "current"
    match = re.fullmatch(r"([vi])\((.+)\)", text)
    if match:
        return match.group(2), "voltage" if match.group(1) == "v" else "current"
    return text, None


def read_raw(path):
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise MeasureError(f"{path.name}: no such file in {path.parent}") from None
    except OSError as error:
        raise MeasureError(f"{path.name}: cannot be read ({error.strerror})") from None

    plots = []
    position = 0
    while True:
        position = _skip_blank(blob, position)
        if position >= len(blob):
            break
        plot, position = _read_plot(blob, position, path.name)
        plots.append(plot)

    if not plots:
        raise MeasureError(f"{path.name}: the file is empty")
    return plots


def _skip_blank(blob, position):
    while position < len(blob) and blob[position] in b" \t\r\n":
        position += 1
    return position


def _next_line(blob, position, source):
    end = blob.find(b"\n", position)
    if end < 0:
        raise MeasureError(f"{source}: the header ends early (truncated file)")
    return blob[position:end].decode("latin-1").rstrip("\r"), end + 1


def _count(fields, key, source, smallest):
    text = fields.get(key)
    if text is None:
        raise MeasureError(f"{source}: the header has no '{key}:' line")
    try:
        value = int(text)
    except ValueError:
        raise MeasureError(f"{source}: '{key}: {text}' is not a count") from None
    if value < smallest:
        raise MeasureError(f"{source}: '{key}: {value}' is out of range")
    return value


def _read_plot(blob, position, source):
    # header
    fields = {}
    variables = []
    line, position = _next_line(blob, position, source)
    if not line.startswith("Title:"):
        raise MeasureError(f"{source}: not an ngspice raw file (no 'Title:' line where a plot starts)")
    fields["Title"] = line[len("Title:"):].strip()

    while True:
        line, position = _next_line(blob, position, source)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{source}: garbled header line '{line[:60]}'")
        key = key.strip()
        if key in ("Binary", "Values"):
            encoding = key
            break
        if key == "Variables":
            count = _count(fields, "No. Variables", source, 1)
            for index in range(count):
                line, position = _next_line(blob, position, source)
                parts = line.split()
                if len(parts) < 3 or parts[0] != str(index):
                    raise MeasureError(f"{source}: garbled variable line '{line[:60]}'")
                variables.append((parts[1], parts[2]))
            continue
        fields[key] = value.strip()

    for key in ("Plotname", "Flags"):
        if key not in fields:
            raise MeasureError(f"{source}: the header has no '{key}:' line")
    count = _count(fields, "No. Variables", source, 1)
    points = _count(fields, "No. Points", source, 0)
    if len(variables) != count:
        raise MeasureError(f"{source}: the header lists no variables")
    flags = set(fields["Flags"].lower().split())
    if ("real" in flags) == ("complex" in flags):
        raise MeasureError(f"{source}: 'Flags: {fields['Flags']}' is neither real nor complex")
    width = 2 if "complex" in flags else 1

    # data
    if encoding == "Binary":
        data, position = _binary(blob, position, source, count, points, width)
    else:
        data, position = _ascii(blob, position, source, count, points, width)

    plot = Plot(source=source, title=fields["Title"], name=fields["Plotname"],
                flags=flags, variables=variables, data=data)
    return plot, position


def _binary(blob, position, source, count, points, width):
    size = points * count * width * 8
    available = len(blob) - position
    if available < size:
        whole = available // (count * width * 8)
        raise MeasureError(f"{source}: declares {points} points but holds only {whole} (truncated file)")
    values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=position)
    end = position + size

    rest = _skip_blank(blob, end)
    if rest < len(blob) and not blob.startswith(b"Title:", rest):
        raise MeasureError(f"{source}: holds more data than its {points} declared points "
                           "(garbled, or ngspice stopped while writing it)")

    if width == 2:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count).T.copy(), end


def _ascii(blob, position, source, count, points, width):
    end = blob.find(b"\nTitle:", position)
    end = len(blob) if end < 0 else end + 1
    tokens = blob[position:end].decode("latin-1").split()

    stride = count + 1
    if len(tokens) < points * stride:
        raise MeasureError(
            f"{source}: declares {points} points but holds only {len(tokens) // stride} (truncated file)")
    if len(tokens) > points * stride:
        raise MeasureError(f"{source}: holds more data than its {points} declared points "
                           "(garbled, or ngspice stopped while writing it)")

    rows = [tokens[start:start + stride] for start in range(0, len(tokens), stride)]
    dtype = complex if width == 2 else float
    data = np.empty((count, points), dtype=dtype)
    for number, row in enumerate(rows):
        if row[0] != str(number):
            raise MeasureError(f"{source}: point {number} is numbered '{row[0][:20]}' (garbled file)")
        try:
            if width == 2:
                data[:, number] = [complex(*map(float, item.split(","))) for item in row[1:]]
            else:
                data[:, number] = [float(item) for item in row[1:]]
        except (ValueError, TypeError):
            raise MeasureError(f"{source}: point {number} holds a value that is not a number") from None
    return data, end
