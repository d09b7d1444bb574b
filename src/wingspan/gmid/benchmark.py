"""Table build benchmark"""

import datetime
import re
import subprocess
import tempfile
import time
from pathlib import Path

from wingspan import ROOT, kits, spice
from wingspan.gmid import sweep
from wingspan.gmid.table import TableError

REPORT = ROOT / "reports/tables/benchmark.md"


def describe_run():
    """The commit, the date and the machine of this run."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    commit = (commit or "unknown commit") + (" with uncommitted changes" if dirty else "")
    today = datetime.date.today().isoformat()
    return f"commit {commit}, {today}, {sweep.workers()} cores, {sweep.ngspice_version()}"


def reference_deck(plan, points):
    """One ngspice process that runs a single .op a point in a control loop."""
    kit = plan.kit
    device = plan.device
    names = kit.operating_point.names
    lines = [f"* reference loop of single .op runs, {device.name}", *kit.model_lines(plan.corner),
             f".temp {kit.corner(plan.corner).temp}",
             f"xl0 d g 0 b {device.name} w={plan.width:g}{kit.length_unit} l={plan.lengths[0]:g}{kit.length_unit}",
             "vd d 0 0", "vg g 0 0", "vb b 0 0", ".control"]
    for vgs, vds, vsb in points:
        lines += [f"alter vg dc = {plan.sign * vgs:.6g}", f"alter vd dc = {plan.sign * vds:.6g}",
                  f"alter vb dc = {-plan.sign * vsb:.6g}", "op"]
        lines += [f"print {kit.op_vector(plan.device_key, 'xl0', names[quantity])}" for quantity in ("id", "gm", "gds")]
        lines.append("destroy all")
    lines += ["echo loop done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def time_reference(plan, folder, points=None):
    """Seconds and points of the loop of single .op runs, by default over the whole grid at the first L."""
    if points is None:
        points = [(vgs, vds, vsb) for vsb in plan.vsb for vds in plan.vds for vgs in plan.vgs]
    done = spice.run(plan.kit, folder, "loop", reference_deck(plan, points))
    seconds = done.seconds
    printed = len(re.findall(r"\[gm\]\s*=", done.stdout))
    if done.returncode or "loop done" not in done.stdout or printed != len(points):
        raise TableError(f"reference loop failed in {folder}: exit {done.returncode}, {printed} of {len(points)} points printed")
    return seconds, len(points)


def time_lookups(path, count=10000):
    """Microseconds a point of three kinds of vectorised lookup, each the best of three calls."""
    import numpy as np

    from wingspan.gmid.table import Table

    table = Table.load(path)
    grids = table.grids
    rng = np.random.default_rng(1)
    middle = float(grids["VDS"][len(grids["VDS"]) // 2])
    lengths = rng.uniform(grids["L"][0], grids["L"][-1], count)
    vgs = rng.uniform(grids["VGS"][len(grids["VGS"]) // 3], grids["VGS"][-1], count)
    kinds = [
        ("gm/gds at a given VGS, every point its own L", lambda: table.lookup("GM_GDS", L=lengths, VDS=middle, VGS=vgs)),
        ("ID/W at a given gm/ID, one L and bias for all", lambda: table.lookup("ID_W", L=1.0, VDS=middle, GM_ID=np.linspace(5, 20, count))),
        ("ID/W at a given gm/ID, every point its own L", lambda: table.lookup("ID_W", L=lengths, VDS=middle, GM_ID=12.0)),
    ]
    found = []
    for name, call in kinds:
        best = float("inf")
        for _ in range(3):
            started = time.perf_counter()
            call()
            best = min(best, time.perf_counter() - started)
        found.append((name, 1e6 * best / count))
    return found


def run(kit_name, corner):
    kit = kits.kit(kit_name)
    corner = kit.table_corner(corner)
    run_name = describe_run()
    print(f"bench-tables: {kit.name} {corner}, {run_name}", flush=True)
    with tempfile.TemporaryDirectory(prefix="wingspan-bench-") as scratch:
        scratch = Path(scratch)
        # Time the whole kit and corner with every worker, then one device on one thread
        results, wall = sweep.build([kit.name], [corner], root=scratch / "tables", runs=scratch / "runs", force=True)
        points = sum(result["points"] for result in results)
        cpu = sum(result["seconds"] for result in results)
        first = sweep.Plan(kit, corner, next(iter(kit.devices)))
        single = next(result for result in results if result["plan"].device_key == first.device_key)
        print("bench-tables: timing the reference loop of single .op runs", flush=True)
        loop_seconds, loop_points = time_reference(first, scratch / "loop")
        # Take one point as the load alone, because ngspice in batch fails on a deck with no analysis
        load_seconds, _ = time_reference(first, scratch / "load", points=[(first.vgs[0], first.vds[0], 0.0)])
        lookups = time_lookups(single["path"])
    sweep_rate = single["points"] / single["seconds"]
    loop_rate = loop_points / loop_seconds
    ratio = sweep_rate / loop_rate
    sweep_net = single["points"] / max(single["seconds"] - load_seconds, 1e-9)
    loop_net = loop_points / max(loop_seconds - load_seconds, 1e-9)
    rows = [
        ("table build, every device, " + f"{sweep.workers()} workers", len(results), points, wall, points / wall),
        (f"nested .dc sweep, {first.device.name}, one thread", 1, single["points"], single["seconds"], sweep_rate),
        (f"loop of single .op runs, {first.device.name}, one thread", 1, loop_points, loop_seconds, loop_rate),
    ]
    lines = [
        "<!-- Generated by `make bench-tables` (wingspan bench-tables); do not edit. -->",
        "# Table build benchmark",
        "",
        f"Run: {run_name}. Kit {kit.name}, corner {corner}.",
        "",
        "The table build sweeps each device in one ngspice process: one instance an L, a nested `.dc` of VGS inside VDS, "
        "stepped over VSB. The reference runs a single `.op` a point in a control loop of one ngspice process, which "
        "is how a script that asks the simulator for one point at a time works.",
        "",
        "| method | runs | points | seconds | points per second |",
        "|---|---|---|---|---|",
        *[f"| {name} | {runs} | {count:,} | {seconds:.1f} | {rate:,.0f} |" for name, runs, count, seconds, rate in rows],
        "",
        f"The sweep gives {ratio:.0f} times the points per second of the loop of single `.op` runs on one thread, "
        f"where both times include the model load of their ngspice process. Loading the models alone took "
        f"{load_seconds:.1f} s. Without it the sweep gives {sweep_net:,.0f} points per second and the loop "
        f"{loop_net:,.0f}, a ratio of {sweep_net / loop_net:.0f}.",
        "",
        "## Lookup",
        "",
        f"Lookups in the {first.device.name} table, 10,000 points a call, best of three calls.",
        "",
        "| lookup | microseconds a point |",
        "|---|---|",
        *[f"| {name} | {micro:.1f} |" for name, micro in lookups],
        "",
        "## pygmid",
        "",
        "pygmid 1.2.12, the newest on the package index, sweeps through Spectre only. Its sweep writes a Spectre netlist "
        "and calls `spectre`, which this machine does not have, so run as shipped it stops with `FileNotFoundError` "
        "before any simulation. Its configuration also has no field for a model library section, a `.spiceinit` or a "
        "device inside a subcircuit. The comparison above therefore uses the loop of single `.op` runs, as the issue "
        "that asked for this benchmark allows. This benchmark does not import pygmid.",
        "",
    ]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines))
    for name, runs, count, seconds, rate in rows:
        print(f"bench-tables: {name}: {count:,} points in {seconds:.1f} s, {rate:,.0f} points/s")
    for name, micro in lookups:
        print(f"bench-tables: lookup {name}: {micro:.1f} us a point")
    print(f"bench-tables: ratio {ratio:.0f} with the model load, {sweep_net / loop_net:.0f} without; wrote {REPORT.relative_to(ROOT)}")
    return 0
