"""Sizing proofs in batch ngspice"""

import csv
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from wingspan import ROOT, kits, netlist, spice
from wingspan.gmid import check
from wingspan.sizing import miller, square_law

BENCH = ROOT / "benches/miller_loop.spice"
SECOND_BENCH = ROOT / "benches/miller_loop_lc.spice"
INSTANCE = "xamp"
FIGURES = ("gain_db", "ugf_mhz", "pm_deg", "iq_ua")
# Bench nodes of the cell's nets
NODES = {"INP": "inp", "INN": "inn", "OUT": "out", "VDD": "vdd", "IBIAS": "ibias", "N1": f"{INSTANCE}.n1",
         "N2": f"{INSTANCE}.n2", "TAIL": f"{INSTANCE}.tail"}
WIRING = {"M1": ("N1", "INN", "TAIL"), "M2": ("N2", "INP", "TAIL"), "M3": ("N1", "N1", "VDD"), "M4": ("N2", "N1", "VDD"),
          "M5": ("TAIL", "IBIAS", "VSS"), "M6": ("OUT", "N2", "VDD"), "M7": ("OUT", "IBIAS", "VSS"), "M8": ("IBIAS", "IBIAS", "VSS")}
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
FIELDS = ["figure", "unit", "predicted", "simulated", "error", "bound", "target", "verdict", "square_law", "square_law_error"]
CORNER_FIELDS = ["corner", *FIELDS]


class ProofError(RuntimeError):
    pass


@dataclass
class Simulated:
    corner: str
    figures: dict
    devices: dict
    nodes: dict
    folder: Path
    seconds: float
    loop: list = field(default_factory=list)


def init_lines():
    """Extra .spiceinit lines: put the project's root on the source path, as signoff does, so benches find their includes."""
    return [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]


def deck(sizing, corner, cell, bench=BENCH):
    kit = kits.kit(sizing.targets.kit)
    vdd = kit.corner(corner).vdd
    lines = [f"* proof of miller on {kit.name} at {corner}", *kit.header_lines(corner), f".temp {kit.corner(corner).temp}",
             f".param vdd={vdd:g} cm={sizing.targets.cm:g} cl={sizing.targets.cl:.6g} ibias={sizing.ibias:.6g}",
             f".include {cell}", Path(bench).read_text().rstrip(), *op_block(sizing), ".end"]
    return "\n".join(lines) + "\n"


def op_block(sizing):
    """A control block that prints every device's gm, gds and drain current and every net's voltage."""
    kit = kits.kit(sizing.targets.kit)
    names = kit.operating_point.names
    lines = [".control", "op"]
    for name, device in sizing.devices.items():
        for quantity in ("gm", "gds", "id"):
            vector = kit.op_vector(device.key, f"{INSTANCE}.x{name.lower()}", names[quantity])
            lines += [f"let {name.lower()}_{quantity} = {vector}", f"print {name.lower()}_{quantity}"]
    for net, node in NODES.items():
        lines += [f"let net_{net.lower()} = v({node})", f"print net_{net.lower()}"]
    lines += ["echo proof done", ".endc"]
    return lines


def read_printed(log, names, folder):
    """The named values that a run printed; a missing or unreadable one fails."""
    printed = {}
    for name, text in PRINTED.findall(log):
        try:
            printed[name.lower()] = float(text)
        except ValueError:
            printed[name.lower()] = math.nan
    found = {}
    for name in names:
        value = printed.get(name)
        if value is None or not math.isfinite(value):
            raise ProofError(f"the run in {folder} printed no number for {name}")
        found[name] = value
    return found


def simulate(sizing, corner, folder, cell, bench=BENCH):
    """One corner's run: the loop figures, every device's operating point and the net voltages."""
    kit = kits.kit(sizing.targets.kit)
    folder = Path(folder)
    done = spice.run(kit, folder, "proof", deck(sizing, corner, cell, bench), init=init_lines())
    if done.returncode != 0 or "proof done" not in done.stdout:
        raise ProofError(f"the proof run at {corner} failed in {folder}:\n{spice.tail(done.log)}")
    names = list(FIGURES) + [f"{name.lower()}_{quantity}" for name in sizing.devices for quantity in ("gm", "gds", "id")]
    names += [f"net_{net.lower()}" for net in NODES]
    values = read_printed(done.stdout, names, folder)
    nodes = {net: values[f"net_{net.lower()}"] for net in NODES}
    nodes["VSS"] = 0.0
    devices = {}
    for name in sizing.devices:
        drain, gate, source = WIRING[name]
        devices[name] = {"gm": values[f"{name.lower()}_gm"], "gds": values[f"{name.lower()}_gds"],
                         "id": abs(values[f"{name.lower()}_id"]), "vgs": abs(nodes[gate] - nodes[source]),
                         "vds": abs(nodes[drain] - nodes[source])}
    figures = {name: values[name] for name in FIGURES}
    return Simulated(corner, figures, devices, nodes, folder, done.seconds, read_loop(folder / "loop.txt"))


def read_loop(path):
    """The loop gain that the bench wrote: (frequency, dB, degrees) rows."""
    rows = []
    if not path.is_file():
        raise ProofError(f"no loop gain file {path}")
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        try:
            rows.append(tuple(float(words[index]) for index in (0, 1, 2)))
        except (IndexError, ValueError) as error:
            raise ProofError(f"{path}: cannot read the line {line!r}") from error
    if not rows:
        raise ProofError(f"{path} holds no loop gain")
    return rows


# Comparison

def _error_pct(predicted, simulated):
    return 100 * (predicted - simulated) / simulated


def compare(sizing, predicted, simulated):
    """Rows of predicted beside simulated for one corner, with bounds, targets and the square-law figures."""
    targets = sizing.targets
    bounds = targets.bounds
    rows = []

    def add(figure, unit, value, sim=None, error=None, bound=None, target=None, square=None, square_error=None):
        rows.append({"figure": figure, "unit": unit, "predicted": _text(value), "simulated": _text(sim),
                     "error": _text(error), "bound": _text(bound), "target": _text(target),
                     "verdict": verdict(error, bound, sim, target),
                     "square_law": _text(square), "square_law_error": _text(square_error)})

    sim = simulated.figures
    add("gbw", "MHz", predicted["gbw"] / 1e6, sim["ugf_mhz"], _error_pct(predicted["gbw"] / 1e6, sim["ugf_mhz"]),
        bounds["gbw_pct"], targets.gbw / 1e6)
    add("pm", "deg", predicted["pm"], sim["pm_deg"], predicted["pm"] - sim["pm_deg"], bounds["pm_deg"], targets.pm)
    add("gain", "dB", predicted["gain_db"], sim["gain_db"], predicted["gain_db"] - sim["gain_db"], bounds["gain_db"],
        targets.gain_db)
    add("iq", "uA", predicted["iq"] * 1e6, sim["iq_ua"], _error_pct(predicted["iq"] * 1e6, sim["iq_ua"]))
    add("gbw_hand", "MHz", predicted["gbw_hand"] / 1e6)
    add("ibias", "uA", sizing.ibias * 1e6)
    add("second_pole", "MHz", predicted["second_pole"] / 1e6)
    add("zero", "MHz", predicted["zero"] / 1e6)
    add("mirror_pole", "MHz", predicted["mirror_pole"] / 1e6)
    add("slew", "V/us", predicted["slew"] / 1e6)
    add("swing_low", "V", predicted["swing_low"])
    add("swing_high", "V", predicted["swing_high"])
    add("cc", "pF", predicted["cc"] * 1e12)
    add("rz", "kohm", predicted["rz"] / 1e3)
    for name, device in sizing.devices.items():
        table = predicted["devices"][name]
        measured = simulated.devices[name]
        square_gm, _, square_vgs = square_law.predict(targets.kit, device.key, device.w, device.l, table["id"],
                                                      corner=simulated.corner)
        add(f"{name}.gm", "uS", table["gm"] * 1e6, measured["gm"] * 1e6, _error_pct(table["gm"], measured["gm"]),
            bounds["gm_pct"], square=square_gm * 1e6, square_error=_error_pct(square_gm, measured["gm"]))
        add(f"{name}.gds", "uS", table["gds"] * 1e6, measured["gds"] * 1e6, _error_pct(table["gds"], measured["gds"]),
            bounds["gds_pct"])
        add(f"{name}.id", "uA", table["id"] * 1e6, measured["id"] * 1e6, _error_pct(table["id"], measured["id"]))
        add(f"{name}.vgs", "mV", table["vgs"] * 1e3, measured["vgs"] * 1e3, (table["vgs"] - measured["vgs"]) * 1e3,
            square=square_vgs * 1e3, square_error=(square_vgs - measured["vgs"]) * 1e3)
        add(f"{name}.vds", "mV", table["vds"] * 1e3, measured["vds"] * 1e3, (table["vds"] - measured["vds"]) * 1e3)
    return rows


def verdict(error, bound, simulated, target):
    """pass when the error is inside its bound and the simulation meets its target, miss otherwise, recorded without either."""
    if bound is None and target is None:
        return "recorded"
    within = bound is None or (error is not None and math.isfinite(error) and abs(error) <= bound)
    meets = target is None or (simulated is not None and math.isfinite(simulated) and simulated >= target)
    return "pass" if within and meets else "miss"


def _text(value):
    if value is None:
        return ""
    if isinstance(value, float) and not math.isfinite(value):
        return "inf" if value > 0 else "-inf"
    return f"{value:.5g}"


def miss_key(kit_name, corner, figure):
    return f"miss:sizing:miller_{kit_name}:{corner}:{figure}"


def write_report(path, rows, fields, title):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# {title}\n")
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return path


def run_corners(sizing, corners, folder, cell, jobs=None, progress=print):
    """Simulate the sizing at each corner, one ngspice run a worker; returns {corner: Simulated}."""
    jobs = jobs or os.cpu_count() or 1
    found = {}

    def one(corner):
        return simulate(sizing, corner, Path(folder) / corner, cell)

    with ThreadPoolExecutor(max_workers=min(jobs, len(corners))) as pool:
        futures = {corner: pool.submit(one, corner) for corner in corners}
        for corner in corners:
            found[corner] = futures[corner].result()
            progress(f"prove: {corner} ran in {found[corner].seconds:.1f} s: GBW {found[corner].figures['ugf_mhz']:.3g} MHz, "
                     f"PM {found[corner].figures['pm_deg']:.1f} deg, gain {found[corner].figures['gain_db']:.1f} dB, "
                     f"Iq {found[corner].figures['iq_ua']:.1f} uA")
    return found


# Whole proof of a block

REPORTS = ROOT / "reports/sizing"
PLOTS = ROOT / "build/plots"


def sizing_record(sizing):
    """The sizing as TOML lines: devices, bias current, Cc and Rz, and the choice behind them."""
    choice = sizing.choice
    lines = [f"# Sizing of the Miller amplifier on {sizing.targets.kit} from {sizing.targets.source}", "",
             f"kit = \"{sizing.targets.kit}\"", f"ibias_ua = {sizing.ibias * 1e6:.6g}", f"cc_pf = {sizing.cc * 1e12:.6g}",
             f"cc_side_um = {sizing.cc_side:g}", f"rz_kohm = {sizing.rz / 1e3:.6g}", f"rz_length_um = {sizing.rz_length:g}", "",
             "[choice]", f"pair_gm_id = {choice.pair_gm_id:g}", f"pair_l_um = {choice.pair_l:g}",
             f"load_gm_id = {choice.load_gm_id:g}", f"load_l_um = {choice.load_l:g}", f"sink_gm_id = {choice.sink_gm_id:g}",
             f"sink_l_um = {choice.sink_l:g}", "", "[device]"]
    for name, device in sizing.devices.items():
        lines.append(f"{name} = {{ type = \"{device.key}\", w = {device.w:g}, l = {device.l:g}, units = {device.units} }}")
    return "\n".join(lines) + "\n"


def body(text):
    """A netlist without its first line, which names the command that wrote it."""
    return text.split("\n", 1)[1] if "\n" in text else ""


def plot_loops(sizing, simulated, path):
    """Loop gain magnitude and phase of every corner in one figure."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(8, 6.5), sharex=True)
    for corner, run in simulated.items():
        frequency = [row[0] for row in run.loop]
        upper.semilogx(frequency, [row[1] for row in run.loop], label=corner)
        lower.semilogx(frequency, [row[2] for row in run.loop], label=corner)
    upper.axhline(0, color="grey", linewidth=0.5)
    lower.axhline(-180, color="grey", linewidth=0.5)
    upper.set(ylabel="|T| (dB)", title=f"Miller loop gain on {sizing.targets.kit}, Tian probe")
    lower.set(xlabel="frequency (Hz)", ylabel="phase of T (deg)")
    upper.legend(fontsize=7)
    upper.grid(True, which="both", linewidth=0.3)
    lower.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path


def prove_block(targets, corners, out, command, cell=None, reports=None, plots=PLOTS, jobs=None, pending=None,
                progress=print, tables_root=None):
    """Size, write the netlist and the record into out, simulate each corner and compare. Returns the exit code.

    cell names the committed netlist that must match the sizing. reports, when given, is the folder that gets
    the kit's report files. A row that misses its bound or target fails the command unless signoff/pending lists it.
    """
    # Read the pending list before the search, so that a missing list fails in a moment
    try:
        listed = check.listed_misses(pending)
    except FileNotFoundError as error:
        raise ProofError(f"no pending list {error.filename}") from None
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sizing = miller.size(targets, tables_root=tables_root, progress=progress)
    netlist_path = out / "miller.spice"
    netlist_path.write_text(netlist.render_miller(sizing, f"Generated by `{command}`; do not edit."))
    (out / "sizing.toml").write_text(sizing_record(sizing))
    progress(f"prove: wrote {netlist_path} and {out / 'sizing.toml'}")
    if cell is not None:
        cell = Path(cell)
        if not cell.is_file():
            raise ProofError(f"no netlist {cell}; write it with `make netlist`")
        if body(cell.read_text()) != body(netlist_path.read_text()):
            raise ProofError(f"{cell} differs from the sizing of {targets.source}; write it again with `make netlist`")
    missing = [corner for corner in corners if corner not in sizing.corners]
    if missing:
        raise ProofError(f"corner {missing[0]} is not in the corner set of {targets.source}")
    simulated = run_corners(sizing, corners, out / "runs", netlist_path, jobs, progress)
    kit = sizing.targets.kit
    rows = {corner: compare(sizing, sizing.corners[corner], simulated[corner]) for corner in corners}
    source = targets.source
    written = [write_report(out / "record.csv", rows[corners[0]], FIELDS,
                            f"Miller on {kit} at {corners[0]}, predicted beside simulated; written by `{command}` from {source}")]
    if len(corners) > 1:
        every = [{"corner": corner, **row} for corner in corners for row in rows[corner]]
        written.append(write_report(out / "corners.csv", every, CORNER_FIELDS,
                                    f"Miller on {kit} at every corner of the set; written by `{command}` from {source}"))
    if reports is not None:
        reports = Path(reports)
        written.append(write_report(reports / f"miller_{kit}.csv", rows[corners[0]], FIELDS,
                                    f"Miller on {kit} at {corners[0]}, predicted beside simulated; written by `{command}` from {source}"))
        if len(corners) > 1:
            written.append(write_report(reports / f"miller_{kit}_corners.csv", every, CORNER_FIELDS,
                                        f"Miller on {kit} at every corner of the set; written by `{command}` from {source}"))
    # Draw a block file's proof into build/plots and any other sizing beside its record
    written.append(plot_loops(sizing, simulated, Path(plots if reports is not None else out) / f"miller_{kit}_loop.png"))
    for path in written:
        progress(f"prove: wrote {path}")
    unlisted = []
    for corner in corners:
        for row in rows[corner]:
            if row["verdict"] != "miss":
                continue
            key = miss_key(kit, corner, row["figure"])
            state = "listed miss" if key in listed else "not listed"
            progress(f"prove: {row['figure']} at {corner} misses: predicted {row['predicted']}, simulated {row['simulated']} "
                     f"{row['unit']}, error {row['error']} against bound {row['bound'] or 'none'} and target "
                     f"{row['target'] or 'none'} ({state}: {key})")
            if key not in listed:
                unlisted.append(key)
    if unlisted:
        progress(f"prove: {len(unlisted)} misses are not listed in signoff/pending")
        return 1
    progress(f"prove: miller on {kit} proved at {', '.join(corners)}")
    return 0
