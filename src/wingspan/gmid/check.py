"""Table points against single operating points"""

import csv
import math
import re
import zlib
from pathlib import Path

import numpy as np

from wingspan import ROOT, kits, spice
from wingspan.gmid.sweep import model_lines
from wingspan.gmid.table import TableError, load

COMPARED = ("id", "gm", "gds")
# Share of the peak gm/ID at which each region is checked
REGIONS = (("weak", 0.85), ("moderate", 0.5), ("strong", 0.25))
LIMIT_PCT = 1.0
CHECK_L = 1.0
# Points a table at random L between grid values, and the seed they are drawn from
BETWEEN_POINTS = 10
SEED = 15
BETWEEN = "between"
REPORT = ROOT / "reports/tables"
FIELDS = ["kit", "corner", "device", "kind", "region", "l_um", "vgs", "vds", "vsb", "quantity", "table", "op", "error_pct",
          "verdict"]
PRINTED = re.compile(r"^(p\d+_\w+)\s*=\s*(\S+)", re.M)


def midpoint(grid, value):
    """The middle of the grid cell that holds value, the hardest place for interpolation."""
    grid = np.asarray(grid)
    index = int(np.clip(np.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2))
    return round(float(grid[index] + grid[index + 1]) / 2, 6)


def points(table):
    """The three biases at which a table is checked: L on its grid, VGS, VDS and VSB between grid points."""
    grids = table.grids
    length = float(grids["L"][np.argmin(abs(grids["L"] - CHECK_L))])
    vds = midpoint(grids["VDS"], grids["VDS"][-1] / 2)
    vsb = midpoint(grids["VSB"], 0.0)
    peak = table.peak_gm_id(length, vds, vsb)
    found = []
    for region, share in REGIONS:
        vgs = float(table.lookup("VGS", L=length, VDS=vds, VSB=vsb, GM_ID=share * peak))
        found.append({"kind": "grid", "region": region, "l_um": length, "vgs": midpoint(grids["VGS"], vgs), "vds": vds,
                      "vsb": vsb})
    return found


def between_points(table, count=BETWEEN_POINTS, seed=SEED):
    """Random biases at L between the grid's values, the same for the same table, count and seed.

    L is drawn evenly in log L over the grid, skipping grid values and refused ranges, and VGS, VDS and VSB
    evenly inside their grids. Values are rounded to what the .op deck writes, so both sides see the same bias.
    """
    header = table.header
    name = f"{header.get('kit')}:{header.get('corner')}:{header.get('device')}"
    generator = np.random.default_rng([seed, zlib.crc32(name.encode())])
    grids = table.grids
    lengths = grids["L"]
    found = []
    for _ in range(100 * count):
        if len(found) == count:
            break
        # Draw all four values every time, so that an L on a grid value or in a refused range does not shift later points
        draw = generator.uniform(size=4)
        length = float(f"{math.exp(math.log(lengths[0]) + draw[0] * math.log(lengths[-1] / lengths[0])):.5g}")
        vgs, vds, vsb = (round(float(grids[axis][0] + share * (grids[axis][-1] - grids[axis][0])), 4)
                         for axis, share in zip(("VGS", "VDS", "VSB"), draw[1:]))
        if np.any(np.isclose(lengths, length, rtol=1e-9, atol=0)):
            continue
        if any(entry.low < length < entry.high for entry in table.refused):
            continue
        found.append({"kind": BETWEEN, "region": f"{BETWEEN}_{len(found) + 1}", "l_um": length, "vgs": vgs, "vds": vds,
                      "vsb": vsb})
    if len(found) < count:
        raise TableError(f"{table}: found only {len(found)} of {count} points between grid L values")
    return found


def deck(kit, corner, cases):
    """One .op deck that biases one instance a case, each on nodes of its own."""
    lines = [f"* operating points of {len(cases)} table checks on {kit.name} at {corner}", *model_lines(kit, corner),
             f".temp {kit.corner(corner).temp}"]
    unit = kit.length_unit
    for index, case in enumerate(cases):
        device = kit.device(case["device_key"])
        sign = 1 if device.polarity == "n" else -1
        lines += [f"xc{index} d{index} g{index} 0 b{index} {device.name} w={case['w_um']:g}{unit} l={case['l_um']:g}{unit}",
                  f"vd{index} d{index} 0 {sign * case['vds']:.6g}",
                  f"vg{index} g{index} 0 {sign * case['vgs']:.6g}",
                  f"vb{index} b{index} 0 {-sign * case['vsb']:.6g}"]
    lines += [".control", "op"]
    names = kit.operating_point.names
    for index, case in enumerate(cases):
        for quantity in COMPARED:
            vector = kit.op_vector(case["device_key"], f"xc{index}", names[quantity])
            lines += [f"let p{index}_{quantity} = {vector}", f"print p{index}_{quantity}"]
    lines += ["echo check done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(kit, corner, cases, folder, environment=None):
    """The id, gm and gds of every case from one ngspice .op."""
    done = spice.run(kit, folder, "check", deck(kit, corner, cases), environment)
    if done.returncode != 0 or "check done" not in done.stdout:
        raise TableError(f"operating-point check on {kit.name} at {corner} failed in {folder}:\n{spice.tail(done.log)}")
    return read_values(done.log, len(cases))


def read_values(log, count):
    """The printed values of every case; a missing or unreadable one fails."""
    printed = {}
    for name, text in PRINTED.findall(log):
        try:
            printed[name] = float(text)
        except ValueError as error:
            raise TableError(f"operating-point check printed {name} = {text}, not a number") from error
    values = []
    for index in range(count):
        case = {}
        for quantity in COMPARED:
            key = f"p{index}_{quantity}"
            if key not in printed:
                raise TableError(f"operating-point check printed no {key}")
            case[quantity] = abs(printed[key])
        values.append(case)
    return values


def compare(table_value, op_value, limit=LIMIT_PCT):
    """The error in percent of the operating point and whether it stays within the limit."""
    if not np.isfinite(table_value) or not np.isfinite(op_value) or op_value == 0:
        return float("nan"), "fail"
    error = 100.0 * (table_value - op_value) / abs(op_value)
    return error, ("pass" if abs(error) <= limit else "fail")


def check_corner(kit, corner, device_keys=None, root=None, folder=None, environment=None, between=BETWEEN_POINTS):
    """Rows of the check of every table of a kit at one corner, at grid L and at random L between grid values."""
    corner = kit.table_corner(corner)
    cases = []
    for key in device_keys or kit.devices:
        table = load(kit.name, corner, key, root)
        for point in points(table) + (between_points(table, between) if between else []):
            cases.append({"device_key": key, "device": table.header["device"], "w_um": table.width, "table": table, **point})
    measured = simulate(kit, corner, cases, folder or ROOT / "build/tables/checks" / kit.name / corner, environment)
    rows = []
    for case, op in zip(cases, measured):
        table = case["table"]
        for quantity in COMPARED:
            predicted = float(table.lookup(quantity, L=case["l_um"], VDS=case["vds"], VSB=case["vsb"], VGS=case["vgs"]))
            error, verdict = compare(predicted, op[quantity])
            rows.append({"kit": kit.name, "corner": corner, "device": case["device"], "kind": case["kind"], "region": case["region"],
                         "l_um": case["l_um"], "vgs": case["vgs"], "vds": case["vds"], "vsb": case["vsb"],
                         "quantity": quantity, "table": f"{predicted:.6g}", "op": f"{op[quantity]:.6g}",
                         "error_pct": f"{error:.3f}", "verdict": verdict})
    return rows


def worst(rows):
    """The row whose error is the largest in size; a row without a number counts as the worst."""
    if not rows:
        raise TableError("no checked values to pick the worst from")

    def size(row):
        error = float(row["error_pct"])
        return float("inf") if error != error else abs(error)

    return max(rows, key=size)


def miss_key(row):
    return f"miss:tables:{row['kit']}:{row['corner']}:{kits.kit(row['kit']).device_key(row['device'])}:{row['region']}"


def listed_misses(pending=None):
    """The miss: keys of the pending list."""
    path = Path(pending or ROOT / "signoff/pending")
    keys = set()
    for line in path.read_text().splitlines():
        if line.startswith("miss:"):
            keys.add(line.split()[0])
    return keys


def write_report(kit_name, rows, out=None):
    path = Path(out or REPORT) / f"op_check_{kit_name}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# Generated by `wingspan tables --kit {kit_name}`: table points against single ngspice .op runs; do not edit.\n")
        writer = csv.DictWriter(stream, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return path
