"""Input stage study"""

import csv
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from wingspan import ROOT, gmid, kits, netlist, sizing, spice
from wingspan.sizing import r2r

BENCH = ROOT / "benches/gm_stage.spice"
MEASURE = ROOT / "benches/gm_stage.py"
OPERATING = ROOT / "benches/stage_op.spice"
SELECTOR = ROOT / "cells/sky130/minsel.spice"
CELL = ROOT / "cells/sky130/input_stage.spice"
BUILD = ROOT / "build/studies/input_stage"
SIZING_REPORT = ROOT / "reports/sizing/input_stage_sky130.csv"
SUPPLY_REPORT = ROOT / "reports/studies/input_stage_supply.csv"
BRANCH_REPORT = ROOT / "reports/studies/input_stage_branches.csv"
FAULT_REPORT = ROOT / "reports/studies/input_stage_mirror_fault.csv"
FAULT = ROOT / "signoff/faults/selector_mirror_1to2.patch"
# Take the corners at the nominal supply, the ones the gm_flat row names
CORNERS = tuple(name for name, corner in kits.SKY130.corners.items() if corner.vdd == kits.SKY130.vdd)
FIGURE = re.compile(r"^gm_dev_pct = (\S+)$", re.M)
FIELDS = ["corner", "code", "predicted", "simulated", "error", "gm_max_us", "cm_max", "gm_min_us", "cm_min", "seconds",
          "note"]
SUPPLY_FIELDS = ["corner", "code", "predicted_ua", "simulated_ua", "error_pct", "note"]
BRANCHES = ("iq_ua", "supply_ua", "bias_ua", "n_tail_ua", "p_tail_ua", "n_replica_tail_ua", "p_replica_tail_ua",
            "sense_in1_ua", "floor_ua", "sense_in2_ua", "selector_out_ua", "sense_x_ua", "x_diode_ua", "in2_mv")
BRANCH_FIELDS = ["cell", "corner", "code", "cm", *BRANCHES]
DEVICE = re.compile(r"@m\.xdut\.x(\w+)\.m(sky130_fd_pr__\w+)\[id\]")


class StudyError(RuntimeError):
    pass


def post_script():
    """The gm_stage post script as a module, so that the study reads each curve as signoff's runs are read."""
    specification = importlib.util.spec_from_file_location("gm_stage_post", MEASURE)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


POST = post_script()


def deck(cell, corner, code, step=None, selector=SELECTOR, bench=BENCH, sense_fraction=None):
    """A bench on a cell's schematic at a corner and code, with the models that signoff loads."""
    kit = kits.SKY130
    body = Path(bench).read_text().split("\n", 1)[1]
    body, count = re.subn(r"(?m)^\.param code=\S+$", f".param code={code}", body)
    if count != 1:
        raise StudyError(f"{bench} must set .param code once")
    if step is not None:
        body, count = re.subn(r"(?m)^let step = \S+$", f"let step = {step}", body)
        if count != 1:
            raise StudyError(f"{bench} must set its step once")
    if sense_fraction is not None:
        body, count = re.subn(r"(?m)^\.param sense_fraction=\S+$", f".param sense_fraction={sense_fraction}", body)
        if count != 1:
            raise StudyError(f"{bench} must set .param sense_fraction once")
    return "\n".join([f"* {Path(bench).stem} on {Path(cell).name} at {corner}, code {code}", *kit.header_lines(corner),
                      f".temp {kit.corner(corner).temp}", f".param vdd={kit.corner(corner).vdd}", f".include {selector}",
                      f".include {cell}", body]) + "\n"


def read_curve(folder, max_step=None):
    """The gm curve that a run wrote, read and checked by the post script: (cm, gm) lists."""
    columns = POST.read_curve(Path(folder) / POST.FILE)
    POST.check_curve(columns, max_step=max_step or POST.MAX_STEP)
    return columns["cm"], columns["gm"]


def simulate(cell, corner, code, folder, step=None, selector=SELECTOR):
    """One run of the bench and its post script: the figure, the curve's extremes and the seconds."""
    done = spice.run(kits.SKY130, folder, "run", deck(cell, corner, code, step, selector))
    if done.returncode:
        raise StudyError(f"ngspice exited with {done.returncode}; see {folder}/run.log")
    try:
        if step is None:
            measured = subprocess.run([sys.executable, str(MEASURE), str(folder)], capture_output=True, text=True)
            found = FIGURE.search(measured.stdout)
            if measured.returncode or not found:
                raise StudyError((measured.stderr.strip() or "no figure").splitlines()[-1])
            figure = float(found.group(1))
            cm, gm = read_curve(folder)
        else:
            cm, gm = read_curve(folder, max_step=step)
            figure = POST.deviation(gm)[0]
    except POST.MeasurementError as error:
        raise StudyError(str(error)) from None
    highest = max(range(len(gm)), key=gm.__getitem__)
    lowest = min(range(len(gm)), key=gm.__getitem__)
    return {"simulated": figure, "gm_max_us": gm[highest] * 1e6, "cm_max": cm[highest], "gm_min_us": gm[lowest] * 1e6,
            "cm_min": cm[lowest], "seconds": done.seconds}


def predicted(sized, tables, corner, code):
    """The predicted gm_dev_pct, or None and the refusal of a lookup outside the tables."""
    try:
        return r2r.deviation(r2r.predict(sized, tables, corner, code)[1]), ""
    except (gmid.LookupRangeError, sizing.SizingError) as error:
        return None, f"no prediction: {error}"


def run_one(cell, corner, code, prediction):
    folder = BUILD / "gm" / f"{corner}_code{code}"
    figure, note = prediction
    row = {"corner": corner, "code": code, "predicted": "" if figure is None else f"{figure:.2f}", "note": note}
    try:
        found = simulate(cell, corner, code, folder)
    except StudyError as error:
        print(f"study: {corner} code {code} gave no figure: {error}", flush=True)
        return {**row, "note": "; ".join(filter(None, [note, f"no figure: {error}"]))}
    shown = "no prediction" if figure is None else f"predicted {figure:.2f}"
    print(f"study: {corner} code {code} gm_dev_pct {found['simulated']:.2f} ({shown}), {found['seconds']:.1f} s", flush=True)
    return {**row, "simulated": f"{found['simulated']:.2f}",
            "error": "" if figure is None else f"{figure - found['simulated']:+.2f}",
            "gm_max_us": f"{found['gm_max_us']:.2f}", "cm_max": f"{found['cm_max']:.2f}",
            "gm_min_us": f"{found['gm_min_us']:.2f}", "cm_min": f"{found['cm_min']:.2f}",
            "seconds": f"{found['seconds']:.1f}"}


def write(path, rows, source, fields=FIELDS):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# Generated by `wingspan study-input-stage` from {source}; do not edit.\n")
        writer = csv.DictWriter(stream, fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    print(f"study: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def workers(jobs):
    return jobs or len(os.sched_getaffinity(0))


def run(jobs=None):
    """gm_dev_pct of the committed stage at every corner and code, predicted beside simulated."""
    block = sizing.load()
    tables = r2r.Tables()
    sized = r2r.size(r2r.load_choice(block), tables)
    forecasts = {(corner, code): predicted(sized, tables, corner, code) for corner in CORNERS for code in r2r.CODES}
    cell = BUILD / "cells/input_stage.spice"
    cell.parent.mkdir(parents=True, exist_ok=True)
    cell.write_text(netlist.render("input_stage", block, generated="Generated by `wingspan study-input-stage`; do not edit."))
    with ThreadPoolExecutor(workers(jobs)) as pool:
        rows = list(pool.map(lambda key: run_one(cell, key[0], key[1], forecasts[key]), forecasts))
    write(SIZING_REPORT, rows, "blocks/r2r_opamp.toml, predicted by wingspan.sizing.r2r beside benches/gm_stage.spice")
    return rows


# Supply and branch currents

def operating_deck(cell, corner, code, sense_fraction=None, bench=OPERATING):
    """The operating-point bench with each device's model taken from the cell it runs on."""
    models = {}
    for line in Path(cell).read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].upper().startswith("XM"):
            models[fields[0][1:].lower()] = fields[5]
    text = deck(cell, corner, code, bench=bench, sense_fraction=sense_fraction)

    def model(match):
        name = match.group(1).lower()
        if name not in models:
            raise StudyError(f"{bench.name} reads device {name}, which {Path(cell).name} does not hold")
        return f"@m.xdut.x{name}.m{models[name]}[id]"

    return DEVICE.sub(model, text)


def read_branches(log):
    """Each common mode's printed branch currents from a stage_op log: {cm: {name: microamperes}}."""
    found = {}
    blocks = re.split(r"stage_op: common mode (\S+) V", log)
    for head, body in zip(blocks[1::2], blocks[2::2]):
        values = {}
        for name in BRANCHES:
            match = re.search(rf"^{name} = (\S+)$", body, re.M)
            if match is None:
                raise StudyError(f"stage_op printed no {name} at common mode {head} V")
            try:
                values[name] = float(match.group(1))
            except ValueError:
                raise StudyError(f"stage_op printed {name} = {match.group(1)!r} at common mode {head} V") from None
        found[round(float(head), 4)] = values
    if len(found) != 3:
        raise StudyError(f"stage_op printed {len(found)} common modes, expected 3")
    return found


def branches(cell, corner, code, folder, sense_fraction=None):
    done = spice.run(kits.SKY130, folder, "run", operating_deck(cell, corner, code, sense_fraction))
    if done.returncode:
        raise StudyError(f"ngspice exited with {done.returncode}; see {folder}/run.log")
    return read_branches(done.log)


def supply(jobs=None, corners=(*CORNERS, "slow_1v62")):
    """The stage's supply current at half the supply, predicted beside simulated at every corner and code."""
    block = sizing.load()
    tables = r2r.Tables()
    sized = r2r.size(r2r.load_choice(block), tables)
    cell = BUILD / "cells/input_stage.spice"
    cell.parent.mkdir(parents=True, exist_ok=True)
    cell.write_text(netlist.render("input_stage", block, generated="Generated by `wingspan study-input-stage`; do not edit."))
    keys = [(corner, code) for corner in corners for code in r2r.CODES]

    def one(key):
        corner, code = key
        forecast = r2r.supply(sized, tables, corner, code) * 1e6
        row = {"corner": corner, "code": code, "predicted_ua": f"{forecast:.2f}"}
        try:
            found = branches(cell, corner, code, BUILD / "supply" / f"{corner}_code{code}")
        except StudyError as error:
            print(f"study: supply at {corner} code {code} gave no figure: {error}", flush=True)
            return {**row, "note": f"no figure: {error}"}, []
        middle = sorted(found)[1]
        simulated = found[middle]["iq_ua"]
        print(f"study: supply at {corner} code {code}: {simulated:.2f} uA (predicted {forecast:.2f} uA)", flush=True)
        rows = [{"cell": "committed", "corner": corner, "code": code, "cm": f"{level:.3f}",
                 **{name: f"{value:.4f}" for name, value in values.items()}} for level, values in sorted(found.items())]
        return {**row, "simulated_ua": f"{simulated:.2f}", "error_pct": f"{100 * (forecast / simulated - 1):+.1f}",
                "note": ""}, rows

    with ThreadPoolExecutor(workers(jobs)) as pool:
        results = list(pool.map(one, keys))
    write(SUPPLY_REPORT, [row for row, _ in results], "blocks/r2r_opamp.toml, predicted by wingspan.sizing.r2r beside "
          "benches/stage_op.spice at half the supply", SUPPLY_FIELDS)
    write(BRANCH_REPORT, [row for _, rows in results for row in rows], "blocks/r2r_opamp.toml through benches/stage_op.spice",
          BRANCH_FIELDS)
    return [row for row, _ in results]


def trace(cell, sense_fraction, corners=("tt", "ff_hot"), code=0):
    """The branch currents of any input stage netlist at code 0, printed, for a cell of another commit."""
    rows = []
    for corner in corners:
        found = branches(cell, corner, code, BUILD / "trace" / f"{corner}_code{code}", sense_fraction)
        for level, values in sorted(found.items()):
            print(f"study: {Path(cell).name} at {corner}, code {code}, cm {level:.3f} V: "
                  + ", ".join(f"{name} {value:.4f}" for name, value in values.items()), flush=True)
            rows.append({"cell": str(cell), "corner": corner, "code": code, "cm": f"{level:.3f}",
                         **{name: f"{value:.4f}" for name, value in values.items()}})
    return rows


# The selector mirror fault's reach (design review, finding R5)

def mirror_fault(steps=(0.01, 0.05), corner="tt", code=8):
    """gm_dev_pct of the committed stage with the selector_mirror_1to2 patch applied to a copy, at each step."""
    block_text = (ROOT / "blocks/r2r_opamp.toml").read_text()
    with tempfile.TemporaryDirectory() as scratch:
        copy = Path(scratch)
        (copy / "blocks").mkdir()
        (copy / "blocks/r2r_opamp.toml").write_text(block_text)
        patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
        if patched.returncode:
            raise StudyError(f"the fault patch does not apply: {patched.stdout.strip()} {patched.stderr.strip()}")
        faulty = sizing.load(copy / "blocks/r2r_opamp.toml")
        selector = BUILD / "cells/minsel_mirror_1to2.spice"
        selector.parent.mkdir(parents=True, exist_ok=True)
        selector.write_text(netlist.render("minsel", faulty, generated="Generated by `wingspan study-input-stage --fault`; "
                                           "the selector with the planted 1:2 mirror; do not edit."))
    rows = []
    for label, chosen in (("clean", SELECTOR), ("mirror_1to2", selector)):
        for step in steps:
            folder = BUILD / "fault" / f"{label}_{int(round(step * 1000))}mv"
            found = simulate(CELL, corner, code, folder, step=step, selector=chosen)
            print(f"study: {label} at {corner}, code {code}, step {step * 1000:.0f} mV: gm_dev_pct {found['simulated']:.2f}",
                  flush=True)
            rows.append({"corner": corner, "code": code, "simulated": f"{found['simulated']:.2f}",
                         "gm_max_us": f"{found['gm_max_us']:.2f}", "cm_max": f"{found['cm_max']:.2f}",
                         "gm_min_us": f"{found['gm_min_us']:.2f}", "cm_min": f"{found['cm_min']:.2f}",
                         "seconds": f"{found['seconds']:.1f}", "note": f"{label}, step {step * 1000:.0f} mV"})
    write(FAULT_REPORT, rows, "cells/sky130/input_stage.spice with the selector clean and with signoff/faults/"
          "selector_mirror_1to2.patch applied to a copy of blocks/r2r_opamp.toml")
    return rows


def time_one(corner="tt", code=8, cores="0,1"):
    """Seconds of one gm_stage run on the committed schematic, pinned to two cores."""
    if shutil.which("taskset") is None:
        raise StudyError("taskset is not on PATH")
    folder = BUILD / "timing"
    folder.mkdir(parents=True, exist_ok=True)
    kit = kits.SKY130
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit()) + "\n")
    (folder / "run.sp").write_text(deck(CELL, corner, code))
    started = time.perf_counter()
    done = subprocess.run(["taskset", "-c", cores, "ngspice", "-b", "run.sp"], cwd=folder, env=kit.run_environment(),
                          capture_output=True, text=True)
    seconds = time.perf_counter() - started
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise StudyError(f"the timed run failed; see {folder}/run.log")
    print(f"study: one gm_stage run at {corner}, code {code}, on cores {cores}: {seconds:.1f} s")
    return seconds
