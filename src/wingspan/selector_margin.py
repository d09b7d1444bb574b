"""Selector operating-point margins"""

import csv
import math
import os
import re
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import count

from wingspan import ROOT, kits, spice
from wingspan.gmid import check

CELL = ROOT / "cells/sky130/minsel.spice"
BENCH = ROOT / "benches/minsel_dc.spice"
LIMITS = ROOT / "signoff/r2r_opamp.limits.toml"
REPORT = ROOT / "reports/studies/minsel_margin.csv"
BUILD = ROOT / "build/margin"
KIT = kits.SKY130

CODES = (0, 8, 15)
# Input states in percent of tail, in1 below in2, then each reversed
ORDERED = ((10, 12), (10, 120), (25, 100), (100, 120))
STATES = ORDERED + tuple((in2, in1) for in1, in2 in ORDERED)
LOOP = ("M1", "M2", "M3", "M4")
ALWAYS_ON = ("M2", "M3")
MIRROR = "M5"
MIRROR_STATE = (10, 120)
CONVERTER = "MOBC"
INPUTS = ("VP1", "VP2")

# k/q in V/K
BOLTZMANN = 8.617333e-5
HEADROOM = 0.05
HEADROOM_CORNER = "slow_1v62"
HEADROOM_CODE = 15
PREFIX = "miss:minsel_margin"

MARK = "margin:"
GROUND = "0"
CODE_VECTOR = "v(margin_code)"
FIELDS = ["corner", "temp_c", "vdd_v", "code", "needs_mv", *(f"{device}_vds_mv" for device in LOOP), "ibc_headroom_mv",
          f"{MIRROR}_vsg_mv"]


class MarginError(RuntimeError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str


@dataclass(frozen=True)
class Plan:
    """The vectors to print: drain, gate and source of each device by its label, and the converter's vdsat."""
    terminals: dict
    vdsat: str
    polarity: str

    def vectors(self):
        found = [CODE_VECTOR, *(f"@{source.lower()}[dc]" for source in INPUTS)]
        for nets in self.terminals.values():
            found += [vector for vector in nets if vector != GROUND and vector not in found]
        return [*found, self.vdsat]


@dataclass(frozen=True)
class Point:
    """The figures of one operating point, in volts."""
    vds: dict
    headroom: float
    vsg: float


@dataclass(frozen=True)
class Failure:
    device: str
    corner: str
    code: int
    state: tuple
    value: float
    needs: float
    quantity: str = "VDS"

    @property
    def key(self):
        return f"{PREFIX}:{self.device}:{self.corner}:code{self.code}"

    @property
    def short_mv(self):
        return (self.needs - self.value) * 1e3

    def __str__(self):
        in1, in2 = self.state
        return (f"{self.device} {self.corner} code {self.code} in1={in1}% in2={in2}%: {self.quantity} {self.value:.3f} V, "
                f"needs {self.needs:.3f} V, short by {self.short_mv:.0f} mV")


# Netlist reading

def cards(text):
    """The cards of a netlist, continuation lines joined and comments dropped."""
    found = []
    for line in text.splitlines():
        line = re.sub(r"(^\*|\s\$|;).*", "", line).strip()
        if not line:
            continue
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def instance(card):
    words = [word.lower() for word in card.split() if "=" not in word]
    return Instance(words[0], tuple(words[1:-1]), words[-1])


def subcircuit(text):
    """The name, ports and instances of the first .subckt of a netlist."""
    name, ports, instances = None, None, {}
    for card in cards(text):
        words = card.lower().split()
        if words[0] == ".subckt" and name is None:
            name, ports = words[1], [word for word in words[2:] if "=" not in word]
        elif name and words[0].startswith(".ends"):
            return name, ports, instances
        elif name and words[0].startswith("x"):
            instances[words[0]] = instance(card)
    raise MarginError("the cell holds no whole .subckt")


def top_instances(text):
    """The subcircuit instances of a deck outside any .subckt."""
    found, depth = {}, 0
    for card in cards(text):
        head = card.split()[0].lower()
        if head == ".subckt":
            depth += 1
        elif head.startswith(".ends"):
            depth -= 1
        elif depth == 0 and head.startswith("x"):
            found[head] = instance(card)
    return found


def plan(cell_text, bench_text, kit=KIT):
    """Map each device's terminals to the vectors that ngspice prints, from the cell and the bench as they stand."""
    name, ports, inner = subcircuit(cell_text)
    top = top_instances(bench_text)
    duts = [found for found in top.values() if found.model == name]
    if len(duts) != 1:
        raise MarginError(f"the bench instantiates {name} {len(duts)} times; the check needs exactly one instance")
    dut = duts[0]
    if len(dut.nets) != len(ports):
        raise MarginError(f"{dut.name} connects {len(dut.nets)} nets to the {len(ports)} ports of {name}")
    outside = dict(zip(ports, dut.nets))

    def top_vector(net):
        return GROUND if net in ("0", "gnd") else f"v({net})"

    def vector(net):
        return top_vector(outside[net]) if net in outside else f"v({dut.name}.{net})"

    terminals = {}
    for label in (*LOOP, MIRROR):
        device = inner.get("x" + label.lower())
        if device is None:
            raise MarginError(f"the cell {name} has no instance X{label}")
        terminals[label] = tuple(vector(net) for net in device.nets[:3])
    converter = top.get("x" + CONVERTER.lower())
    if converter is None:
        raise MarginError(f"the bench has no converter output device X{CONVERTER}")
    terminals[CONVERTER] = tuple(top_vector(net) for net in converter.nets[:3])
    key = kit.device_key(converter.model)
    return Plan(terminals, kit.op_vector(key, converter.name, "vdsat"), kit.device(key).polarity)


# Deck

def without_code(text):
    """The bench without its own code parameter, which the control section sets."""
    found = 0
    lines = []
    for line in text.splitlines():
        if re.match(r"(?i)\s*\.param\b", line):
            line, hits = re.subn(r"(?i)\bcode\s*=\s*(\{[^}]*\}|\S+)", "", line)
            found += hits
            if hits and not line.split()[1:]:
                continue
            if hits:
                line = " ".join(line.split())
        lines.append(line)
    if not found:
        raise MarginError("the bench sets no .param code, so the check cannot step the bias code")
    return "\n".join(lines)


def control(plan):
    lines = [".control"]
    for code in CODES:
        lines += [f"alterparam code={code}", "reset"]
        for in1, in2 in STATES:
            # Destroy the last plot before each op, so that an op that fails leaves nothing to print
            lines += [f"alter {INPUTS[0]} dc = {in1}", f"alter {INPUTS[1]} dc = {in2}", "destroy all",
                      f"echo {MARK} code={code} in1={in1} in2={in2}", "op", f"print {' '.join(plan.vectors())}"]
    return lines + [".endc"]


def deck(corner, bench_text, plan, cell=CELL, kit=KIT):
    condition = kit.corner(corner)
    body = bench_text.split("\n", 1)[1]
    body = re.sub(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b[^\n]*", "", body)
    body = re.sub(r"(?mi)^\s*\.end\s*$", "", body)
    lines = [f"* minsel margin at {corner}", *kit.header_lines(corner), f".temp {condition.temp}",
             f".param vdd={condition.vdd}", f".param code={CODES[0]}",
             "* Carry the code as a node voltage, so that each printed point shows the code it ran at",
             f"Vmargin_code {CODE_VECTOR[2:-1]} 0 {{code}}", f".include {cell}", without_code(body), *control(plan), ".end"]
    return "\n".join(lines) + "\n"


# Output reading

def parse(stdout, plan):
    """The printed vectors of every operating point, {(code, (in1, in2)): {vector: value}}."""
    points = {}
    for block in re.split(rf"(?m)^{re.escape(MARK)} ", stdout)[1:]:
        head, _, rest = block.partition("\n")
        match = re.fullmatch(r"code=(\d+) in1=(\d+) in2=(\d+)", head.strip())
        if not match:
            raise MarginError(f"unreadable point line {head!r}")
        code, in1, in2 = map(int, match.groups())
        values = {}
        for name, text in re.findall(r"(?m)^(\S+) = (.*?)\s*$", rest):
            try:
                value = float(text)
            except ValueError:
                raise MarginError(f"code {code} in1={in1}% in2={in2}%: {name} reads {text!r}, not a number") from None
            if not math.isfinite(value):
                raise MarginError(f"code {code} in1={in1}% in2={in2}%: {name} reads {text!r}")
            values[name] = value
        missing = [name for name in plan.vectors() if name not in values]
        if missing:
            raise MarginError(f"code {code} in1={in1}% in2={in2}%: ngspice printed no {', '.join(missing)}")
        # Check that the point ran at the code and inputs that its line names
        ran = (values[CODE_VECTOR], *(values[f"@{source.lower()}[dc]"] for source in INPUTS))
        if any(abs(got - wanted) > 1e-9 for got, wanted in zip(ran, (code, in1, in2))):
            raise MarginError(f"code {code} in1={in1}% in2={in2}%: the point ran at code {ran[0]:g}, "
                              f"in1={ran[1]:g}% in2={ran[2]:g}%")
        points[code, (in1, in2)] = values
    wanted = [(code, state) for code in CODES for state in STATES]
    missing = [f"code {code} in1={state[0]}% in2={state[1]}%" for code, state in wanted if (code, state) not in points]
    if missing:
        raise MarginError(f"ngspice printed no operating point for {', '.join(missing)}")
    return points


def figures(plan, values):
    """VDS of each loop device, the converter's headroom over its vdsat and the mirror's VSG, in volts."""

    def volt(vector):
        return 0.0 if vector == GROUND else values[vector]

    vds = {}
    for label in LOOP:
        drain, _, source = plan.terminals[label]
        vds[label] = volt(drain) - volt(source)
    drain, _, source = plan.terminals[CONVERTER]
    across = volt(source) - volt(drain) if plan.polarity == "p" else volt(drain) - volt(source)
    drain, gate, source = plan.terminals[MIRROR]
    return Point(vds, across - abs(values[plan.vdsat]), volt(source) - volt(gate))


# Judgement

def required(temp):
    """The VDS that a conducting loop device needs: 4 kT/q + 50 mV, temp in Celsius."""
    return 4 * BOLTZMANN * (temp + 273.15) + 0.05


def conducts(device, state):
    in1, in2 = state
    return device in ALWAYS_ON or in1 < in2


def least(points, code, device):
    """The least VDS of a device at one code over the states where it conducts, and that state."""
    held = [(point.vds[device], state) for (at, state), point in points.items() if at == code and conducts(device, state)]
    if not held:
        raise MarginError(f"no state at code {code} where {device} conducts")
    return min(held, key=lambda pair: pair[0])


def judge(corner, temp, points):
    """The failures of one corner, one per device and code at its state of least margin."""
    needs = required(temp)
    failures = []
    for code in sorted({code for code, _ in points}):
        for device in LOOP:
            vds, state = least(points, code, device)
            if vds < needs:
                failures.append(Failure(device, corner, code, state, vds, needs))
        if (corner, code) == (HEADROOM_CORNER, HEADROOM_CODE):
            headroom, state = min(((point.headroom, state) for (at, state), point in points.items() if at == code),
                                  key=lambda pair: pair[0])
            if headroom < HEADROOM:
                failures.append(Failure(CONVERTER, corner, code, state, headroom, HEADROOM, "headroom"))
    return failures


def rows(corner, points, kit=KIT):
    condition = kit.corner(corner)
    found = []
    for code in sorted({code for code, _ in points}):
        row = {"corner": corner, "temp_c": f"{condition.temp:g}", "vdd_v": f"{condition.vdd:g}", "code": code,
               "needs_mv": f"{required(condition.temp) * 1e3:.1f}"}
        for device in LOOP:
            row[f"{device}_vds_mv"] = f"{least(points, code, device)[0] * 1e3:.1f}"
        headroom = min(point.headroom for (at, _), point in points.items() if at == code)
        row["ibc_headroom_mv"] = f"{headroom * 1e3:.1f}"
        row[f"{MIRROR}_vsg_mv"] = f"{points[code, MIRROR_STATE].vsg * 1e3:.1f}"
        found.append(row)
    return found


# Runs

def corners(kit=KIT):
    """The corners of the locked limits, each checked against the kit's own."""
    found = []
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        condition = kit.corner(entry["name"])
        if (condition.temp, condition.vdd) != (entry["temp"], entry["vdd"]):
            raise MarginError(f"corner {entry['name']} of {LIMITS.name} differs from the kit's")
        found.append(entry["name"])
    return tuple(found)


def run_corner(corner, folder, plan, bench_text, kit=KIT):
    """Run one ngspice over every code and state of one corner; returns {(code, state): Point}."""
    done = spice.run(kit, folder, corner, deck(corner, bench_text, plan, kit=kit))
    if done.returncode:
        raise MarginError(f"ngspice exited with {done.returncode} at {corner}; see {folder}/{corner}.log\n"
                          f"{spice.tail(done.log)}")
    try:
        values = parse(done.stdout, plan)
    except MarginError as error:
        raise MarginError(f"{corner}: {error}; see {folder}/{corner}.log") from None
    return {key: figures(plan, found) for key, found in values.items()}, done


def report(message):
    print(message, flush=True)


def run(jobs=None, progress=report, build=BUILD):
    """Check every corner in parallel, one run folder a worker under build; returns the table rows and the failures."""
    names = corners()
    bench_text = BENCH.read_text()
    mapping = plan(CELL.read_text(), bench_text)
    # Count the cores that this process may use, so that a run under taskset starts no more ngspice than it has cores
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1
    jobs = min(jobs or cores, len(names))
    numbers = count()
    local = threading.local()

    def start():
        local.folder = build / f"worker{next(numbers)}"

    def one(corner):
        points, done = run_corner(corner, local.folder, mapping, bench_text)
        fallbacks = done.log.count("Transient op started")
        note = f", {fallbacks} transient operating points" if fallbacks else ""
        progress(f"margin: {corner} ran {len(points)} points in {done.seconds:.1f} s in {local.folder}{note}")
        return points

    progress(f"margin: {len(names)} corners, codes {', '.join(map(str, CODES))}, {len(STATES)} states, {jobs} workers")
    with ThreadPoolExecutor(jobs, initializer=start) as pool:
        results = dict(zip(names, pool.map(one, names)))
    table, failures = [], []
    for corner, points in results.items():
        table += rows(corner, points)
        failures += judge(corner, KIT.corner(corner).temp, points)
    return table, failures


def write_report(table, path=REPORT):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write("# Generated by `wingspan margin` from cells/sky130/minsel.spice and benches/minsel_dc.spice; "
                     "do not edit.\n")
        writer = csv.DictWriter(stream, FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(table)
    return path


def format_table(table):
    heads = ["corner", "code", "needs", *(f"{device} VDS" for device in LOOP), "IBC room", f"{MIRROR} VSG"]
    keys = ["corner", "code", "needs_mv", *(f"{device}_vds_mv" for device in LOOP), "ibc_headroom_mv", f"{MIRROR}_vsg_mv"]
    widths = [max(len(head), *(len(str(row[key])) for row in table)) for head, key in zip(heads, keys)]
    lines = ["  ".join(head.rjust(width) for head, width in zip(heads, widths)),
             "  ".join("(mV)".rjust(width) if index > 1 else "".rjust(width) for index, width in enumerate(widths))]
    for row in table:
        lines.append("  ".join(str(row[key]).rjust(width) for key, width in zip(keys, widths)))
    return "\n".join(lines)


def main(jobs=None, pending=None):
    """Run the check, print and write the table and compare the failures with signoff/pending; returns the exit code."""
    try:
        table, failures = run(jobs)
    except (MarginError, spice.SpiceError, kits.KitError) as error:
        print(f"margin: {error}")
        return 1
    print(format_table(table))
    print(f"margin: wrote {write_report(table).relative_to(ROOT)}")
    listed = {key for key in check.listed_misses(pending) if key.startswith(PREFIX + ":")}
    for failure in failures:
        state = "listed miss" if failure.key in listed else "not listed"
        print(f"margin: {failure} ({state}: {failure.key})")
    stale = sorted(listed - {failure.key for failure in failures})
    for key in stale:
        print(f"margin: {key} is listed in signoff/pending but no longer fails")
    unlisted = {failure.key for failure in failures} - listed
    print(f"margin: {len(failures)} failures, {len(unlisted)} not listed, {len(stale)} listed rows that pass")
    return 1 if unlisted or stale else 0
