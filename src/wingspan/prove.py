"""Sizing proofs in batch ngspice"""

import csv
import dataclasses
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from wingspan import ROOT, kits, netlist, spice
from wingspan.gmid import check
from wingspan.sizing import folded_cascode, miller, square_law

BENCH = ROOT / "benches/buffer_loop.spice"
SECOND_BENCH = ROOT / "benches/buffer_loop_lc.spice"
# The bench's instance of dut, and dut's instance of the block
INSTANCE = "xamp.xblock"
FIGURES = ("gain_db", "ugf_mhz", "pm_deg", "iq_ua")
OUTER_NODES = {"INP": "inp", "INN": "inn", "OUT": "out", "VDD": "vdd", "IBIAS": "xamp.ibias"}


@dataclass(frozen=True)
class Block:
    """What a proof needs of a block: its sizer, its inner nets, its devices' wiring and the figures it records."""
    name: str
    title: str
    sizer: object
    nets: tuple
    wiring: dict
    # Predicted figures recorded without a simulated value: key, report name, unit and scale
    recorded: tuple

    def nodes(self):
        """Bench nodes of the cell's nets."""
        return {**OUTER_NODES, **{net: f"{INSTANCE}.{net.lower()}" for net in self.nets}}


BLOCKS = {
    "miller": Block(
        "miller", "Miller amplifier", miller, ("N1", "N2", "TAIL"),
        {"M1": ("N1", "INN", "TAIL"), "M2": ("N2", "INP", "TAIL"), "M3": ("N1", "N1", "VDD"), "M4": ("N2", "N1", "VDD"),
         "M5": ("TAIL", "IBIAS", "VSS"), "M6": ("OUT", "N2", "VDD"), "M7": ("OUT", "IBIAS", "VSS"),
         "M8": ("IBIAS", "IBIAS", "VSS")},
        (("gbw_hand", "gbw_hand", "MHz", 1e-6), ("ibias", "ibias", "uA", 1e6), ("second_pole", "second_pole", "MHz", 1e-6),
         ("zero", "zero", "MHz", 1e-6), ("mirror_pole", "mirror_pole", "MHz", 1e-6), ("cc", "cc", "pF", 1e12),
         ("rz", "rz", "kohm", 1e-3))),
    "folded_cascode": Block(
        "folded_cascode", "folded-cascode OTA", folded_cascode,
        ("X1", "X2", "Y1", "Z1", "Z2", "TAIL", "VBP", "VBPC", "VBNC", "PSTACK", "NSTACK"),
        {name: wiring[:3] for name, wiring in folded_cascode.WIRING.items()},
        (("gbw_hand", "gbw_hand", "MHz", 1e-6), ("ibias", "ibias", "uA", 1e6), ("tail", "tail", "uA", 1e6),
         ("fold_pole", "fold_pole", "MHz", 1e-6), ("mirror_pole", "mirror_pole", "MHz", 1e-6))),
}


def block_of(sizing):
    return BLOCKS[sizing.targets.block]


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
    # Figures of the step and swing benches, where they ran at this corner
    large: dict = field(default_factory=dict)


def init_lines():
    """Extra .spiceinit lines: put the project's root on the source path, as signoff does, so benches find their includes."""
    return [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]


def wrapper(block_name):
    """The subcircuit dut around a block: its ports, and its bias current taken from VDD into IBIAS."""
    return [".subckt dut INP INN OUT VDD VSS", f"XBLOCK INP INN OUT VDD VSS IBIAS {block_name}",
            "IBIAS VDD IBIAS {ibias}", ".ends dut"]


def deck(sizing, corner, cell, bench=BENCH, operating_points=True, parameters=None):
    """A deck of one bench around the block at one corner; parameters adds bench parameters by name."""
    kit = kits.kit(sizing.targets.kit)
    vdd = kit.corner(corner).vdd
    block = sizing.targets.block
    # Set bench parameters after the bench text, because ngspice keeps the last .param line of a name
    extra = [f".param {name}={value:.6g}" for name, value in (parameters or {}).items()]
    lines = [f"* proof of {block} on {kit.name} at {corner}", *kit.header_lines(corner), f".temp {kit.corner(corner).temp}",
             f".param vdd={vdd:g} cm={sizing.targets.cm:g} cl={sizing.targets.cl:.6g} ibias={sizing.ibias:.6g}",
             f".include {cell}", *wrapper(block), Path(bench).read_text().rstrip(), *extra,
             *(op_block(sizing) if operating_points else []), ".end"]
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
    for net, node in block_of(sizing).nodes().items():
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
    block = block_of(sizing)
    names = list(FIGURES) + [f"{name.lower()}_{quantity}" for name in sizing.devices for quantity in ("gm", "gds", "id")]
    names += [f"net_{net.lower()}" for net in block.nodes()]
    values = read_printed(done.stdout, names, folder)
    nodes = {net: values[f"net_{net.lower()}"] for net in block.nodes()}
    nodes["VSS"] = 0.0
    devices = {}
    for name in sizing.devices:
        drain, gate, source = block.wiring[name]
        devices[name] = {"gm": values[f"{name.lower()}_gm"], "gds": values[f"{name.lower()}_gds"],
                         "id": abs(values[f"{name.lower()}_id"]), "vgs": abs(nodes[gate] - nodes[source]),
                         "vds": abs(nodes[drain] - nodes[source])}
    figures = {name: values[name] for name in FIGURES}
    return Simulated(corner, figures, devices, nodes, folder, done.seconds, read_loop(folder / "loop.txt"))


LARGE_BENCHES = {"step": ("slew_rise_vus", "slew_fall_vus", "slew_vus"), "swing": ("swing_low_mv", "swing_high_mv")}


def simulate_large(sizing, corner, folder, cell):
    """The step and swing benches at one corner, each judged by its post script: their printed figures in one dict."""
    kit = kits.kit(sizing.targets.kit)
    found = {}
    for name, figures in LARGE_BENCHES.items():
        run = Path(folder) / name
        done = spice.run(kit, run, name, deck(sizing, corner, cell, ROOT / f"benches/{name}.spice", operating_points=False),
                         init=init_lines())
        if done.returncode != 0:
            raise ProofError(f"the {name} run at {corner} failed in {run}:\n{spice.tail(done.log)}")
        post = subprocess.run([sys.executable, str(ROOT / f"benches/{name}.py"), str(run)], capture_output=True, text=True)
        if post.returncode != 0:
            raise ProofError(f"benches/{name}.py refused the run in {run}: {(post.stderr or post.stdout).strip()}")
        found.update(read_printed(post.stdout, figures, run))
    return found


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
    for key, figure, unit, scale in block_of(sizing).recorded:
        add(figure, unit, (sizing.ibias if key == "ibias" else predicted[key]) * scale)
    large = simulated.large
    for key, unit, scale, bound in (("slew", "V/us", 1e-6, bounds["slew_pct"]), ("slew_rise", "V/us", 1e-6, None),
                                    ("slew_fall", "V/us", 1e-6, None)):
        value = predicted[key] * scale
        if f"{key}_vus" in large:
            measured = large[f"{key}_vus"]
            add(key, unit, value, measured, _error_pct(value, measured), bound)
        else:
            add(key, unit, value)
    for key in ("swing_low", "swing_high"):
        value = predicted[key] * 1e3
        if f"{key}_mv" in large:
            measured = large[f"{key}_mv"]
            add(key, "mV", value, measured, value - measured, bounds["swing_mv"])
        else:
            add(key, "mV", value)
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


def miss_key(block, kit_name, corner, figure):
    return f"miss:sizing:{block}_{kit_name}:{corner}:{figure}"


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
    """The sizing as TOML lines: devices, bias current, any passives, and the choice behind them."""
    block = block_of(sizing)
    lines = [f"# Sizing of the {block.title} on {sizing.targets.kit} from {sizing.targets.source}", "",
             f"kit = \"{sizing.targets.kit}\"", f"ibias_ua = {sizing.ibias * 1e6:.6g}"]
    if block.name == "miller":
        lines += [f"cc_pf = {sizing.cc * 1e12:.6g}", f"cc_part = \"{sizing.cc_part.describe()}\"",
                  f"rz_kohm = {sizing.rz / 1e3:.6g}", f"rz_part = \"{sizing.rz_part.describe()}\""]
    lines += ["", "[choice]"]
    for name, value in dataclasses.asdict(sizing.choice).items():
        lines.append(f"{name}_um = {value:g}" if name.endswith("_l") else f"{name} = {value:g}")
    lines += ["", "[device]"]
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
    upper.set(ylabel="|T| (dB)", title=f"{block_of(sizing).title} loop gain on {sizing.targets.kit}, Tian probe")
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
    block = BLOCKS[targets.block]
    sizing = block.sizer.size(targets, tables_root=tables_root, progress=progress)
    netlist_path = out / f"{block.name}.spice"
    netlist_path.write_text(netlist.render_block(sizing, f"Generated by `{command}`; do not edit."))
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
    # Run the step and swing benches at tt only, as the proof in CI does
    if "tt" in corners:
        simulated["tt"].large = simulate_large(sizing, "tt", out / "runs" / "tt_large", netlist_path)
        large = simulated["tt"].large
        progress(f"prove: tt step and swing: slew {large['slew_rise_vus']:.3g} V/us rising and {large['slew_fall_vus']:.3g} "
                 f"falling, reach {large['swing_low_mv']:.0f} mV from VSS and {large['swing_high_mv']:.0f} mV from VDD")
    kit = sizing.targets.kit
    # Predict the output's reach by the swing bench's rule at each corner proved
    tables = sizing.tables or block.sizer.Tables(targets, tables_root)
    for corner in corners:
        low, high = block.sizer.output_reach(sizing, corner, tables, sizing.corners[corner])
        sizing.corners[corner].update(swing_low=low, swing_high=high)
    rows = {corner: compare(sizing, sizing.corners[corner], simulated[corner]) for corner in corners}
    source = targets.source
    title = f"{block.title} on {kit}"
    name = f"{block.name}_{kit}"
    first = f"{title} at {corners[0]}, predicted beside simulated; written by `{command}` from {source}"
    every_title = f"{title} at every corner of the set; written by `{command}` from {source}"
    written = [write_report(out / "record.csv", rows[corners[0]], FIELDS, first)]
    if len(corners) > 1:
        every = [{"corner": corner, **row} for corner in corners for row in rows[corner]]
        written.append(write_report(out / "corners.csv", every, CORNER_FIELDS, every_title))
    if reports is not None:
        reports = Path(reports)
        written.append(write_report(reports / f"{name}.csv", rows[corners[0]], FIELDS, first))
        if len(corners) > 1:
            written.append(write_report(reports / f"{name}_corners.csv", every, CORNER_FIELDS, every_title))
    # Draw a block file's proof into build/plots and any other sizing beside its record
    written.append(plot_loops(sizing, simulated, Path(plots if reports is not None else out) / f"{name}_loop.png"))
    for path in written:
        progress(f"prove: wrote {path}")
    unlisted = []
    for corner in corners:
        for row in rows[corner]:
            if row["verdict"] != "miss":
                continue
            key = miss_key(block.name, kit, corner, row["figure"])
            state = "listed miss" if key in listed else "not listed"
            progress(f"prove: {row['figure']} at {corner} misses: predicted {row['predicted']}, simulated {row['simulated']} "
                     f"{row['unit']}, error {row['error']} against bound {row['bound'] or 'none'} and target "
                     f"{row['target'] or 'none'} ({state}: {key})")
            if key not in listed:
                unlisted.append(key)
    if unlisted:
        progress(f"prove: {len(unlisted)} misses are not listed in signoff/pending")
        return 1
    progress(f"prove: {block.name} on {kit} proved at {', '.join(corners)}")
    return 0
