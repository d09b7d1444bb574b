"""Transient run checks"""

import re
from pathlib import Path

FALLBACK = "Transient op started"
ESCAPE = re.compile(r"\x1b(?:\[[0-?]*[ -/]*[@-~]|[@-Z\\-_])")
# Columns that a deck writes as constants hold to rounding
EXACT_TOLERANCE = 1e-9


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


def constants(columns, keys, name, error, tolerance=EXACT_TOLERANCE):
    """The first row's value of each key, refusing a file where one moves on a later row."""
    first = {key: columns[key][0] for key in keys}
    for key, value in first.items():
        for number, row in zip(columns["line"], columns[key]):
            if not close(row, value, tolerance):
                raise error(f"{name} line {number}: {key} {row:.10g} differs from {value:.10g} of the first row")
    return first


def in_order(columns, name, error):
    """Refuse a file whose times run backwards."""
    # Allow equal times, because wrdata prints 11 digits and ngspice steps a few picoseconds near a breakpoint
    times = columns["time"]
    for number, before, after in zip(columns["line"][1:], times, times[1:]):
        if after < before:
            raise error(f"{name} line {number}: time {after:.10g} s comes before {before:.10g} s")


def edge(rows, time):
    """A row at `time`, interpolated between the solved rows on either side of it."""
    after = next(index for index, row in enumerate(rows) if row[0] >= time)
    if rows[after][0] == time or after == 0:
        return rows[after]
    before = rows[after - 1]
    weight = (time - before[0]) / (rows[after][0] - before[0])
    return tuple(low + weight * (high - low) for low, high in zip(before, rows[after]))


def at(columns, key, time, name, error):
    """The value of one column at `time`, interpolated between the solved points on either side of it."""
    times = columns["time"]
    if not times[0] <= time <= times[-1]:
        raise error(f"{name}: the run from {times[0]:.6g} s to {times[-1]:.6g} s does not reach {time:.6g} s")
    return edge(list(zip(times, columns[key])), time)[1]


def window(columns, keys, name, least, error):
    """The window that the columns start and stop give, and the rows of (time, *keys) inside it, closed with points
    interpolated at its edges, so that an average spans it exactly."""
    bounds = constants(columns, ("start", "stop"), name, error)
    start, stop = bounds["start"], bounds["stop"]
    if not 0 < start < stop:
        raise error(f"{name}: window from {start:.6g} s to {stop:.6g} s is not a span of time")
    in_order(columns, name, error)
    times = columns["time"]
    if times[-1] < stop * (1 - EXACT_TOLERANCE):
        raise error(f"{name}: the run ends at {times[-1]:.10g} s, before the window ends at {stop:.10g} s")
    every = list(zip(times, *(columns[key] for key in keys)))
    rows = [row for row in every if start < row[0] < stop]
    if len(rows) < least:
        raise error(f"{name}: {len(rows)} solved points in the window, fewer than {least}")
    return start, stop, [edge(every, start), *rows, edge(every, stop)]


def average(rows, index):
    """The time average of one column of the rows, by the trapezoid rule, since ngspice steps unevenly."""
    area = sum((after[0] - before[0]) * (after[index] + before[index]) / 2 for before, after in zip(rows, rows[1:]))
    return area / (rows[-1][0] - rows[0][0])


def steady_sources(rows, percent1, percent2, name, error, tolerance):
    """The two input sources of a selector deck's rows (time, source1, source2, ...), checked to stand at their
    percents of the tail and to hold still."""
    source1, source2 = rows[0][1], rows[0][2]
    if source1 <= 0 or not close(source2 * percent1, source1 * percent2, tolerance):
        raise error(f"{name}: sources {source1:.10g} A and {source2:.10g} A are not at {percent1} % and {percent2} %")
    for row in rows:
        if not (close(row[1], source1, tolerance) and close(row[2], source2, tolerance)):
            raise error(f"{name}: a source moves inside the window, at {row[0]:.10g} s")
    return source1, source2


def read_log(folder, log, echo, expected, case_of, error):
    """The log's lines after each echo line, one section a run in the order that `expected` gives. case_of turns an
    echo match into the case it names. A run that ngspice started only through its transient fallback is refused,
    because its operating point can land on a dead selector."""
    path = Path(folder) / log
    try:
        text = path.read_text(errors="replace")
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    sections = []
    for number, line in enumerate(ESCAPE.sub("", text).splitlines(), 1):
        match = echo.fullmatch(line.strip())
        if match:
            if len(sections) == len(expected):
                raise error(f"{log} line {number}: a run more than the deck makes, so the log is garbled")
            try:
                case = case_of(match)
            except ValueError:
                raise error(f"{log} line {number}: case {line.strip()!r} is garbled") from None
            if case != expected[len(sections)]:
                raise error(f"{log} line {number}: case {case} where the deck runs {expected[len(sections)]}")
            sections.append([])
        elif FALLBACK in line:
            if not sections:
                raise error(f"{log} line {number}: a transient operating point comes before the first run")
            raise error(f"{log} line {number}: ngspice solved an operating point only through its transient fallback")
        elif sections:
            sections[-1].append((number, line))
    if len(sections) != len(expected):
        raise error(f"{log} holds {len(sections)} of the {len(expected)} runs, so ngspice stopped early or the log "
                    "was cut short")
    return sections


def folder_of(argv, environment):
    """The run folder from the arguments, less --run, or from SIGNOFF_DIR, or None, and whether --run was given."""
    arguments = [argument for argument in argv[1:] if argument != "--run"]
    return (arguments[0] if arguments else environment.get("SIGNOFF_DIR")), "--run" in argv[1:]
