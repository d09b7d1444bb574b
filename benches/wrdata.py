"""Columns of a wrdata file"""

import math
from pathlib import Path


def read_columns(path, names, error):
    """Return the columns of one wrdata file as a dict of name to values, with "line" holding the line number
    of each row. The header must hold the names in this order. A fault raises error with the file and line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    if not text.strip():
        raise error(f"{path} is empty")
    # Refuse a file that stops mid-line, since a cut number still reads as a number.
    if not text.endswith("\n"):
        raise error(f"{path} ends mid-line, so it was cut short")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    header_number, header_line = lines[0]
    if tuple(header_line.split()) != tuple(names):
        raise error(f"{path} line {header_number}: expected columns {' '.join(names)}, found {header_line.strip()!r}")
    columns = {name: [] for name in (*names, "line")}
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise error(f"{path} line {number}: expected {len(names)} numbers, found {line.strip()!r}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise error(f"{path} line {number}: column {name} holds {field!r}, not a number") from None
            if not math.isfinite(value):
                raise error(f"{path} line {number}: column {name} holds {field!r}, not a finite number")
            columns[name].append(value)
        columns["line"].append(number)
    return columns
