"""Reader for ngspice binary raw files of real analyses (transient, dc, op)."""

from pathlib import Path

import numpy


class RawFileError(ValueError):
    pass


def read(path):
    """{vector name in lower case: numpy array} of the first plot in the file."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: no 'Binary:' section (is it an ASCII or empty raw file?)")
    header = data[:marker].decode("ascii", errors="replace").split("\n")
    fields, names, index = {}, [], 0
    while index < len(header):
        line = header[index]
        key, _, value = line.partition(":")
        if key.strip() == "Variables":
            index += 1
            while index < len(header) and header[index].startswith(("\t", " ")) and header[index].strip():
                parts = header[index].split()
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    raise RawFileError(f"{path}: unreadable variable line {header[index]!r}")
                names.append(parts[1].lower())
                index += 1
            continue
        fields[key.strip().lower()] = value.strip()
        index += 1
    if "complex" in fields.get("flags", ""):
        raise RawFileError(f"{path}: complex data is not read here")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: the header lacks the number of variables or points") from None
    if count != len(names) or count == 0:
        raise RawFileError(f"{path}: the header names {len(names)} variables and counts {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise RawFileError(f"{path}: {points} points of {count} variables need {8 * count * points} bytes, found {len(body)}")
    values = numpy.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    return {name: values[:, column].copy() for column, name in enumerate(names)}
