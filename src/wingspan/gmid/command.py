"""Table build and check commands"""

import csv
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from wingspan import kits, spice
from wingspan.gmid import check, sweep
from wingspan.gmid.table import TableError


def merge_report(kit_name, rows, out=None):
    """Replace the rows of the checked corners in the kit's report and keep the others."""
    path = (out or check.REPORT) / f"op_check_{kit_name}.csv"
    corners = {row["corner"] for row in rows}
    kept = []
    if path.is_file():
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
        kept = [row for row in csv.DictReader(lines) if row.get("corner") not in corners]
    order = list(kits.kit(kit_name).table_corners())
    regions = [name for name, _ in check.REGIONS]

    def region_place(region):
        # Put the grid regions first and the points between grid L values after them in their drawn order
        if region in regions:
            return regions.index(region)
        number = region.removeprefix(f"{check.BETWEEN}_")
        return len(regions) + (int(number) if number.isdigit() else 10 ** 6)

    def place(row):
        return (order.index(row["corner"]) if row["corner"] in order else len(order), row["device"],
                region_place(row["region"]),
                check.COMPARED.index(row["quantity"]) if row["quantity"] in check.COMPARED else len(check.COMPARED))

    merged = sorted(kept + rows, key=place)
    return check.write_report(kit_name, merged, out)


def run_checks(pairs, jobs, root=None):
    """Check every table of each (kit, corner) against one .op run; returns all rows."""
    rows = []

    def one(pair):
        kit, corner = pair
        folder = root / "checks" / kit.name / corner if root else None
        return check.check_corner(kit, corner, root=root, folder=folder)

    with ThreadPoolExecutor(jobs) as pool:
        for (kit, corner), found in zip(pairs, pool.map(one, pairs)):
            for kind in ("grid", check.BETWEEN):
                some = [row for row in found if row.get("kind", "grid") == kind]
                if not some:
                    continue
                worst = check.worst(some)
                print(f"tables: check {kit.name}/{corner} at {kind} L: {len(some)} values, worst {worst['device']} "
                      f"{worst['region']} L {worst['l_um']} {worst['quantity']} {float(worst['error_pct']):+.3f}% "
                      f"(limit {check.LIMIT_PCT}%)", flush=True)
            rows += found
    return rows


def summary(rows, listed):
    """One line a kit and kind of check: values within the limit, listed misses and the worst value."""
    lines = []
    for kit_name in sorted({row["kit"] for row in rows}):
        for kind in ("grid", check.BETWEEN):
            some = [row for row in rows if row["kit"] == kit_name and row.get("kind", "grid") == kind]
            if not some:
                continue
            passed = sum(row["verdict"] == "pass" for row in some)
            points = {(row["corner"], row["device"], row["region"]) for row in some}
            held = {(row["corner"], row["device"], row["region"]) for row in some if row["verdict"] != "pass"}
            worst = check.worst(some)
            lines.append(f"tables: {kit_name} at {kind} L: {passed} of {len(some)} values and {len(points) - len(held)} of "
                         f"{len(points)} points within {check.LIMIT_PCT}%, worst {worst['corner']} {worst['device']} "
                         f"L {worst['l_um']} {worst['quantity']} {float(worst['error_pct']):+.3f}%")
    return lines


def tables(kit_names, corners=None, devices=None, jobs=None, force=False, verify=True, pending=None, out=None, root=None):
    """Build the tables into root (default build/tables), check them and report; returns the exit code."""
    root = Path(root) if root else None
    try:
        results, _ = sweep.build(kit_names, corners, devices, jobs=jobs, root=root, runs=root / "runs" if root else None,
                                 force=force)
    except (TableError, kits.KitError) as error:
        print(f"tables: {error}")
        return 1
    if not verify:
        return 0
    pairs = []
    for result in results:
        pair = (result["plan"].kit, result["plan"].corner)
        if pair not in pairs:
            pairs.append(pair)
    try:
        rows = run_checks(pairs, jobs or sweep.workers(), root)
    except (TableError, spice.SpiceError) as error:
        print(f"tables: check failed: {error}")
        return 1
    for kit_name in sorted({row["kit"] for row in rows}):
        path = merge_report(kit_name, [row for row in rows if row["kit"] == kit_name], out)
        print(f"tables: wrote {path}")
    failed = [row for row in rows if row["verdict"] != "pass"]
    listed = check.listed_misses(pending)
    unlisted = [row for row in failed if check.miss_key(row) not in listed]
    for row in failed:
        state = "listed miss" if row not in unlisted else "not listed"
        print(f"tables: {row['kit']}/{row['corner']} {row['device']} {row['region']} L {row['l_um']} {row['quantity']} "
              f"off by {row['error_pct']}% ({state}: {check.miss_key(row)})")
    for line in summary(rows, listed):
        print(line)
    print(f"tables: {len(rows) - len(failed)} of {len(rows)} checked values within {check.LIMIT_PCT}% of .op, "
          f"{len(failed) - len(unlisted)} listed misses")
    return 1 if unlisted else 0
