"""Reader for ngspice raw files.

A deck writes one with ``set filetype=ascii`` followed by ``write FILE.raw
vec1 vec2 ...`` in its ``.control`` block. A long record of many vectors is
better left in ngspice's default binary form, which is read the same way.
Vectors are looked up without regard to case, and a node voltage may be
named either ``v(node)`` or ``node``, a source current either ``i(vsrc)``
or ``vsrc#branch``.
"""

import re

import numpy as np

from titra import InputError


class RawFileError(InputError):
    pass


class Plot:
    def __init__(self, path, title, plotname, flags, names, kinds, arrays):
        self.path = path
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.kinds = kinds
        self._arrays = {name.lower(): array for name, array in zip(names, arrays)}

    @property
    def is_complex(self):
        return "complex" in self.flags.lower().split()

    @property
    def scale(self):
        return self._arrays[self.names[0].lower()]

    def _key(self, name):
        key = name.strip().lower()
        if key in self._arrays:
            return key
        branch = re.fullmatch(r"(\S+)#branch", key)
        if branch and f"i({branch.group(1)})" in self._arrays:
            return f"i({branch.group(1)})"
        current = re.fullmatch(r"i\((.+)\)", key)
        if current and f"{current.group(1)}#branch" in self._arrays:
            return f"{current.group(1)}#branch"
        voltage = re.fullmatch(r"v\((.+)\)", key)
        if voltage and voltage.group(1) in self._arrays:
            return voltage.group(1)
        if not voltage and f"v({key})" in self._arrays:
            return f"v({key})"
        return None

    def __contains__(self, name):
        return self._key(name) is not None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            shown = ", ".join(self.names[:12]) + (f" and {len(self.names) - 12} more" if len(self.names) > 12 else "")
            raise RawFileError(f"{self.path}: vector '{name}' is not in plot '{self.plotname}' (has {shown})")
        return self._arrays[key]


def _parse_number(token, is_complex, where):
    try:
        if is_complex:
            real, imag = token.split(",")
            return complex(float(real), float(imag))
        return float(token)
    except ValueError:
        raise RawFileError(f"{where}: non-numeric value '{token}'") from None


def _read_header(path, lines, start):
    header = {}
    index = start
    while index < len(lines):
        line = lines[index].strip()
        index += 1
        if not line:
            continue
        if line.lower().startswith("variables:"):
            break
        if ":" not in line:
            raise RawFileError(f"{path}:{index}: unexpected header line '{line}'")
        key, value = line.split(":", 1)
        header[key.strip().lower()] = value.strip()
    else:
        raise RawFileError(f"{path}: no 'Variables:' section")

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: garbled variable or point count in header") from None
    if count < 1 or points < 1:
        raise RawFileError(f"{path}: plot '{header['plotname']}' is empty ({count} variables, {points} points)")

    names, kinds = [], []
    for number in range(count):
        if index >= len(lines):
            raise RawFileError(f"{path}: variable list ends after {number} of {count}")
        fields = lines[index].split()
        index += 1
        if len(fields) < 3 or fields[0] != str(number):
            raise RawFileError(f"{path}:{index}: garbled variable line '{lines[index - 1].strip()}'")
        names.append(fields[1])
        kinds.append(fields[2])
    return header, count, points, names, kinds, index


def _read_plot(path, lines, start):
    header, count, points, names, kinds, index = _read_header(path, lines, start)
    while index < len(lines) and not lines[index].strip():
        index += 1
    if index < len(lines) and lines[index].strip().lower().startswith("binary:"):
        raise RawFileError(f"{path}: binary raw file; write it after 'set filetype=ascii'")
    if index >= len(lines) or not lines[index].strip().lower().startswith("values:"):
        raise RawFileError(f"{path}: no 'Values:' line after the variable list")
    index += 1

    end = index
    while end < len(lines) and not lines[end].lstrip().lower().startswith("title:"):
        end += 1
    tokens = " ".join(lines[index:end]).split()
    is_complex = "complex" in header["flags"].lower().split()
    per_point = count + 1
    wanted = points * per_point
    if len(tokens) < wanted:
        raise RawFileError(
            f"{path}: Values block is truncated: {len(tokens) // per_point} complete points "
            f"of {points} declared"
        )
    if len(tokens) > wanted:
        raise RawFileError(
            f"{path}: Values block holds more than the {points} declared points "
            f"({len(tokens)} fields for {wanted})"
        )

    table = np.array(tokens, dtype=object).reshape(points, per_point)
    expected = np.arange(points).astype(str)
    wrong = np.nonzero(table[:, 0].astype(str) != expected)[0]
    if wrong.size:
        raise RawFileError(
            f"{path}: expected point index {wrong[0]}, found '{table[wrong[0], 0]}'"
        )
    try:
        if is_complex:
            parts = np.char.partition(table[:, 1:].astype(str), ",")
            if np.any(parts[..., 1] != ","):
                raise ValueError
            data = parts[..., 0].astype(float) + 1j * parts[..., 2].astype(float)
        else:
            data = table[:, 1:].astype(str).astype(float)
    except ValueError:
        for point in range(points):
            for column in range(count):
                _parse_number(
                    table[point, column + 1], is_complex,
                    f"{path}: point {point}, vector {names[column]}",
                )
        raise RawFileError(f"{path}: garbled value in the Values block") from None
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        point, column = bad[0]
        raise RawFileError(f"{path}: point {point}, vector {names[column]}: value is not finite")
    index = end

    arrays = [data[:, column].copy() for column in range(count)]
    if is_complex and kinds[0].lower() in ("frequency", "time"):
        arrays[0] = arrays[0].real.copy()
    plot = Plot(path, header.get("title", ""), header["plotname"], header["flags"], names, kinds, arrays)
    return plot, index


def _binary_plots(path, data):
    plots = []
    position = 0
    while data[position:].strip():
        marker = data.find(b"\nBinary:", position)
        if marker < 0:
            raise RawFileError(f"{path}: plot at byte {position} of a binary raw file has no 'Binary:' line")
        lines = data[position:marker].decode("utf-8", errors="replace").splitlines()
        header, count, points, names, kinds, index = _read_header(path, lines, 0)
        extra = [line.strip() for line in lines[index:] if line.strip()]
        if extra:
            raise RawFileError(f"{path}: unexpected line '{extra[0]}' before 'Binary:'")
        start = data.find(b"\n", marker + 1) + 1 or len(data)
        is_complex = "complex" in header["flags"].lower().split()
        width = count * (2 if is_complex else 1)
        size = 8 * points * width
        if len(data) - start < size:
            raise RawFileError(
                f"{path}: binary Values block is truncated: {(len(data) - start) // (8 * width)} complete points "
                f"of {points} declared"
            )
        position = start + size
        following = data[position:].lstrip()
        if following and not following[:6].lower() == b"title:":
            raise RawFileError(
                f"{path}: binary Values block of {points} points is followed by bytes that start no plot; "
                "the point count or the data is garbled"
            )
        values = np.frombuffer(data, dtype="<f8", count=points * width, offset=start).reshape(points, width)
        if is_complex:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        bad = np.argwhere(~np.isfinite(values))
        if bad.size:
            point, column = bad[0]
            raise RawFileError(f"{path}: point {point}, vector {names[column]}: value is not finite")
        arrays = [values[:, column].copy() for column in range(count)]
        if is_complex and kinds[0].lower() in ("frequency", "time"):
            arrays[0] = arrays[0].real.copy()
        plots.append(Plot(path, header.get("title", ""), header["plotname"], header["flags"], names, kinds, arrays))
        position = len(data) - len(following)
    return plots


def read_plots(path):
    """Every plot of an ASCII raw file, or of a binary one as ngspice writes it by default."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except FileNotFoundError:
        raise RawFileError(f"{path}: raw file not found") from None
    except IsADirectoryError:
        raise RawFileError(f"{path}: is a directory, not a raw file") from None
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")
    # A long record of many nodes is written binary, because its ASCII form runs to gigabytes.
    if b"\nBinary:" in data:
        return _binary_plots(path, data)
    lines = data.decode("utf-8", errors="replace").splitlines()
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        plot, index = _read_plot(path, lines, index)
        plots.append(plot)
    return plots


def read(path, plotname=None):
    plots = read_plots(path)
    if plotname is None:
        return plots[0]
    for plot in plots:
        if plot.plotname.lower().startswith(plotname.lower()):
            return plot
    raise RawFileError(
        f"{path}: no plot named '{plotname}' (has {', '.join(p.plotname for p in plots)})"
    )


_TERM = re.compile(r"\s*([+-]?)\s*([A-Za-z_][^\s()+\-]*(?:\([^()]*\))?)\s*")


def evaluate(plot, expression):
    """Return the sum or difference of vectors, for example ``v(a)-v(b)``.

    Terms are vector names joined by ``+`` or ``-``, with an optional sign in
    front of the first one. Node names containing ``+`` or ``-`` must be
    written inside ``v(...)``.
    """
    text = expression.strip()
    if not text:
        raise RawFileError("empty vector expression")
    position = 0
    total = None
    while position < len(text):
        match = _TERM.match(text, position)
        if not match or match.end() == position:
            raise RawFileError(f"cannot parse vector expression '{expression}'")
        if total is not None and not match.group(1):
            raise RawFileError(f"missing '+' or '-' in vector expression '{expression}'")
        values = plot[match.group(2)]
        term = -values if match.group(1) == "-" else values
        total = term.copy() if total is None else total + term
        position = match.end()
    return total


def write(path, plotname, names, arrays, title="titra"):
    """Write vectors as an ngspice ASCII raw file; the first vector is the scale."""
    arrays = [np.asarray(array) for array in arrays]
    if len(names) != len(arrays) or not arrays:
        raise RawFileError("write needs one array per name")
    points = arrays[0].size
    if any(array.shape != (points,) for array in arrays):
        raise RawFileError("vectors to write differ in length")
    is_complex = any(np.iscomplexobj(array) for array in arrays)
    kinds = {"t": "time", "f": "frequency", "v": "voltage", "i": "current", "s": "s-param"}
    lines = [
        f"Title: {title}",
        "Date: -",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for number, name in enumerate(names):
        lines.append(f"\t{number}\t{name}\t{kinds.get(name[:1].lower(), 'notype')}")
    lines.append("Values:")
    for point in range(points):
        for column, array in enumerate(arrays):
            value = complex(array[point]) if is_complex else float(array[point])
            text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
            lines.append(f" {point}\t{text}" if column == 0 else f"\t{text}")
        lines.append("")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
