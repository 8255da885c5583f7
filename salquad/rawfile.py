import numpy as np


class RawFileError(ValueError):
    pass


_OPTIONAL_KEYS = ("date", "command", "option", "dimensions")


def read(path, plot=None, unique=True):
    """Return {vector name: array} of one plot of an ngspice raw file.

    The last plot is returned unless plot names one (case-insensitive).
    Complex plots give complex arrays, except that the scale vector
    (frequency) is returned real when its imaginary part is zero.
    """
    plots = read_plots(path, unique)
    if plot is None:
        return plots[-1][1]
    for name, vectors in reversed(plots):
        if name.lower() == plot.lower():
            return vectors
    names = ", ".join(name for name, _ in plots)
    raise RawFileError(f"{path}: no plot named {plot!r} (found: {names})")


def read_plots(path, unique=True):
    """Return every plot of a raw file as a list of (plot name, vectors).

    ngspice repeats some names in a noise summary. With unique=False a repeated
    name is kept as name#2, name#3 and so on, otherwise it is an error.
    """
    with open(path, "rb") as stream:
        data = stream.read()
    if not data:
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        try:
            header, position = _read_header(data, position, unique)
            if header["format"] == "binary":
                values, position = _read_binary(data, position, header)
            else:
                values, position = _read_ascii(data, position, header)
        except RawFileError as error:
            raise RawFileError(f"{path}: {error}") from None
        plots.append((header["plotname"], _vectors(header, values)))
    return plots


def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    try:
        line = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"non-text header line at byte {position}") from None
    return line, end + 1


def _read_header(data, position, unique=True):
    header = {}
    line, position = _next_line(data, position)
    if not line.lower().startswith("title:"):
        raise RawFileError(f"expected 'Title:', found {line[:40]!r}")

    while True:
        if position >= len(data):
            raise RawFileError("header ends before the data")
        line, position = _next_line(data, position)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if not colon:
            raise RawFileError(f"unexpected header line {line[:40]!r}")
        if key == "plotname":
            header["plotname"] = value
        elif key == "flags":
            header["complex"] = _parse_flags(value)
        elif key == "no. variables":
            header["nvars"] = _parse_count(line, value)
        elif key == "no. points":
            header["npoints"] = _parse_count(line, value)
        elif key == "variables":
            header["names"], position = _read_variables(data, position, header, value, unique)
        elif key in ("values", "binary"):
            header["format"] = "ascii" if key == "values" else "binary"
            break
        elif key not in _OPTIONAL_KEYS:
            raise RawFileError(f"unknown header line {line[:40]!r}")

    for key, label in (("plotname", "Plotname"), ("complex", "Flags"),
                       ("npoints", "No. Points"), ("names", "Variables")):
        if key not in header:
            raise RawFileError(f"header has no {label} line")
    return header, position


def _parse_flags(value):
    words = value.lower().split()
    if "unpadded" in words:
        raise RawFileError("unpadded raw files are not supported")
    kinds = [word for word in words if word in ("real", "complex")]
    unknown = [word for word in words if word not in ("real", "complex", "padded")]
    if len(kinds) != 1 or unknown:
        raise RawFileError(f"unknown flags {value!r}")
    return kinds[0] == "complex"


def _parse_count(line, value):
    try:
        count = int(value)
    except ValueError:
        raise RawFileError(f"bad count in {line!r}") from None
    if count < 0:
        raise RawFileError(f"negative count in {line!r}")
    return count


def _read_variables(data, position, header, first, unique=True):
    if "nvars" not in header:
        raise RawFileError("'Variables:' comes before 'No. Variables:'")
    nvars = header["nvars"]
    if nvars == 0:
        raise RawFileError("plot has no variables")

    # older writers put the first variable on the 'Variables:' line itself
    lines = [first] if first else []
    while len(lines) < nvars:
        if position >= len(data):
            raise RawFileError("file ends inside the variable list")
        line, position = _next_line(data, position)
        lines.append(line)

    names = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"bad variable line {line!r} (expected index {index})")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        if unique:
            raise RawFileError("duplicate vector names")
        seen = {}
        for index, name in enumerate(names):
            seen[name] = seen.get(name, 0) + 1
            if seen[name] > 1:
                names[index] = f"{name}#{seen[name]}"
    return names, position


def _read_binary(data, position, header):
    width = 2 if header["complex"] else 1
    count = header["npoints"] * header["nvars"] * width
    end = position + 8 * count
    if end > len(data):
        raise RawFileError(f"binary data truncated ({len(data) - position} of {8 * count} bytes)")
    values = np.frombuffer(data, dtype="<f8", count=count, offset=position)
    if header["complex"]:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(header["npoints"], header["nvars"]), end


def _read_ascii(data, position, header):
    lines = []
    while position < len(data):
        line, following = _next_line(data, position)
        if line.lower().startswith("title:"):
            break
        lines.append(line)
        position = following
    tokens = " ".join(lines).split()

    nvars = header["nvars"]
    npoints = header["npoints"]
    if len(tokens) != npoints * (nvars + 1):
        raise RawFileError(
            f"ascii data has {len(tokens)} fields, header implies {npoints * (nvars + 1)}")

    dtype = complex if header["complex"] else float
    values = np.empty((npoints, nvars), dtype=dtype)
    for point in range(npoints):
        row = tokens[point * (nvars + 1):(point + 1) * (nvars + 1)]
        if row[0] != str(point):
            raise RawFileError(f"point index {row[0]!r} where {point} was expected")
        for column, token in enumerate(row[1:]):
            values[point, column] = _parse_value(token, header["complex"])
    return values, position


def _parse_value(token, is_complex):
    try:
        if not is_complex:
            return float(token)
        real, comma, imag = token.partition(",")
        if not comma:
            raise ValueError
        return complex(float(real), float(imag))
    except ValueError:
        raise RawFileError(f"not a number: {token!r}") from None


def _vectors(header, values):
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"plot {header['plotname']!r} contains non-finite values")
    vectors = {}
    for column, name in enumerate(header["names"]):
        vectors[name] = np.array(values[:, column])
    scale = vectors[header["names"][0]]
    if np.iscomplexobj(scale) and not np.any(scale.imag):
        vectors[header["names"][0]] = scale.real.copy()
    return vectors
