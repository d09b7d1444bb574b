"""gm/ID table sweeps"""

import functools
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import jinja2
import numpy as np

from wingspan import ROOT, kits, spice
from wingspan.gmid.table import QUANTITIES, TableError, table_path

TEMPLATE = "gmid_sweep.spice.j2"
RUNS = ROOT / "build/tables/runs"
FORMAT = 2
# Library files that the transistors need, by kit
TRANSISTOR_FILES = {"sky130": re.compile(r"^continuous/(parameters_(fet|res|cap)_\w+|models_global|models_fet)\.spice$")}
SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.I)
SECTION_END = re.compile(r"^\s*\.endl\b", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.I)
DEFINITION = re.compile(r"^\s*\.(subckt|model|func)\s+([^\s(]+)", re.I)
PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=")
RAW_HEADING = re.compile(r"^[A-Z][A-Za-z. ]*:")
RAW_FIELD = re.compile(r"^(Flags|No\. Variables|No\. Points):[ \t]*(.*?)[ \t]*$", re.M)
RAW_VARIABLE = re.compile(r"^\s+(\d+)\s+(\S+)\s+\S+[ \t]*$", re.M)


def ngspice_version():
    """The first line in which ngspice names its version."""
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError as error:
        raise TableError("ngspice is not on PATH") from error
    for line in done.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise TableError(f"ngspice --version names no version:\n{done.stdout}{done.stderr}")


def model_hash(kit):
    """One digest over the names and contents of the kit's model files."""
    digest = hashlib.sha256()
    root = kits.pdk_root()
    for path in kit.model_paths():
        digest.update(str(path.relative_to(root)).encode())
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


def raw_name(index):
    return f"sweep_vsb{index}.raw"


def model_lines(kit, corner):
    """The lines that load the transistor models of a kit at one corner, without the rest of its library.

    A kit without an entry in TRANSISTOR_FILES keeps its own lines.
    """
    keep = TRANSISTOR_FILES.get(kit.name)
    lines = kit.model_lines(corner)
    if keep is None:
        return lines
    found = []
    for line in lines:
        fields = line.split()
        if len(fields) != 3 or fields[0].lower() != ".lib":
            raise TableError(f"{kit.name} at {corner}: cannot split the model line {line!r} into its files")
        found += list(_transistor_section(Path(fields[1]), fields[2], keep))
    return found


@functools.lru_cache(maxsize=None)
def _transistor_section(library, section, keep):
    """The .param lines of one library section and its includes that keep names.

    Load only these, because the SKY130 diode, BJT, passive and legacy cells take about 3.3 s of each run's 3.4 s
    model load. The files left out must define no top-level name or option that the kept files define, so that none
    of them can change a transistor; otherwise the section is refused.
    """
    try:
        text = library.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read the model library {library}: {error}") from error
    # Find the section
    body = None
    for line in text.splitlines():
        opened = SECTION.match(line)
        if body is None:
            if opened and opened.group(1).lower() == section.lower():
                body = []
            continue
        if SECTION_END.match(line):
            break
        body.append(line)
    if body is None:
        raise TableError(f"model library {library} has no section {section}")
    # Sort its includes
    lines, kept, dropped = [], [], []
    for line in body:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        included = INCLUDE.match(line)
        if included:
            name = included.group(1)
            (kept if keep.match(name) else dropped).append(library.parent / name)
            if keep.match(name):
                lines.append(f".include {library.parent / name}")
        elif stripped.lower().startswith(".param"):
            lines.append(stripped)
        else:
            raise TableError(f"model library {library}, section {section}: cannot place the line {stripped!r}")
    if not kept:
        raise TableError(f"model library {library}, section {section} includes no transistor model file")
    # Refuse files left out that could change a transistor
    names, options = _definitions(kept, set())
    left_names, left_options = _definitions(dropped, set())
    shared = sorted(names & left_names)
    if shared:
        raise TableError(f"model library {library}, section {section}: files outside the transistor models define "
                         f"{', '.join(' '.join(entry) for entry in shared[:5])}, which the transistor models define too")
    extra = sorted(left_options - options)
    if extra:
        raise TableError(f"model library {library}, section {section}: files outside the transistor models set "
                         f"{'; '.join(extra[:5])}")
    return tuple(lines)


def _definitions(paths, seen):
    """The top-level names (kind, name) and option lines of model files and the files they include."""
    names, options = set(), set()
    for path in paths:
        path = Path(os.path.normpath(path))
        if path in seen:
            continue
        seen.add(path)
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise TableError(f"cannot read the model file {path}: {error}") from error
        # Join continuation lines and track the subcircuit depth
        depth = 0
        for line in re.sub(r"\n\s*\+", " ", text).splitlines():
            lowered = line.strip().lower()
            included = INCLUDE.match(line)
            defined = DEFINITION.match(line)
            if included:
                found, set_options = _definitions([path.parent / included.group(1)], seen)
                names |= found
                options |= set_options
            elif lowered.startswith(".lib"):
                raise TableError(f"model file {path} loads a library section, which the transistor lines cannot follow")
            elif lowered.startswith(".ends"):
                depth = max(depth - 1, 0)
            elif defined:
                if depth == 0:
                    names.add((defined.group(1).lower(), defined.group(2).lower()))
                depth += defined.group(1).lower() == "subckt"
            elif depth == 0 and lowered.startswith(".param"):
                names |= {("param", name.lower()) for name in PARAMETER.findall(line.strip()[len(".param"):])}
            elif depth == 0 and lowered.startswith((".opt", ".temp", ".global")):
                options.add(" ".join(lowered.split()))
    return names, options


class Plan:
    """One sweep run: a device of a kit at one corner, every L of its grid."""

    def __init__(self, kit, corner, device_key, lengths=None, vsb=None, prefix="xl"):
        self.kit = kit
        self.prefix = prefix
        self.corner = kit.table_corner(corner)
        self.device_key = kit.device_key(device_key)
        self.device = kit.device(self.device_key)
        self.sign = 1 if self.device.polarity == "n" else -1
        sweep = kit.sweep
        self.vgs = np.array(sweep.vgs(kit.vdd))
        self.vds = np.array(sweep.vds(kit.vdd))
        self.vsb = np.array(vsb if vsb is not None else kit.vsb_grid(self.device_key))
        self.lengths = np.array(lengths if lengths is not None else kit.length_grid(self.device_key))
        self.width = self.device.table_w
        if not len(self.lengths) or self.lengths.min() < self.device.least_l:
            raise TableError(f"{kit.name} {self.device.name}: L grid {list(self.lengths)} must start at or above its "
                             f"least L of {self.device.least_l} um")

    def bins(self):
        """The model bins that hold the grid's L values, as [lmin, lmax] in um, lmax null where open."""
        found = []
        for low, high in self.kit.length_bins(self.device_key):
            if np.any((self.lengths >= low) & (self.lengths < high)):
                found.append([low, None if math.isinf(high) else high])
        return found

    @property
    def name(self):
        return f"{self.kit.name}/{self.corner}/{self.device_key}"

    def instances(self):
        return [f"{self.prefix}{index}" for index in range(len(self.lengths))]

    def vectors(self):
        """The saved vector of every quantity and instance, with the overlap terms to add."""
        names = self.kit.operating_point.names
        overlap = self.kit.operating_point.overlap
        found = {}
        for instance in self.instances():
            for quantity in QUANTITIES:
                found[(instance, quantity)] = self.kit.op_vector(self.device_key, instance, names[quantity])
            for terms in overlap.values():
                for term in terms:
                    found[(instance, term)] = self.kit.op_vector(self.device_key, instance, term)
        return found

    def deck(self):
        return group_deck([self])

    def header(self, deck, models, version):
        inputs = hashlib.sha256("\n".join([deck, *self.kit.spiceinit(), models, version, str(FORMAT)]).encode()).hexdigest()
        return {
            "kit": self.kit.name, "corner": self.corner, "device": self.device.name, "device_key": self.device_key,
            "polarity": self.device.polarity, "w_um": self.width, "least_l_um": self.device.least_l,
            "temp": self.kit.corner(self.corner).temp,
            "grids": {"l_um": self.lengths.tolist(), "vsb": self.vsb.tolist(), "vds": self.vds.tolist(), "vgs": self.vgs.tolist()},
            "l_bins": self.bins(),
            "model_lines": model_lines(self.kit, self.corner), "model_hash": models, "ngspice": version,
            "spiceinit": self.kit.spiceinit(), "inputs": inputs, "format": FORMAT,
            "command": f"wingspan tables --kit {self.kit.name} --corner {self.corner}",
        }


def read_raw(path, expected_rows):
    """The traces of one binary raw file of real values, checked for its row count."""
    if not path.is_file():
        raise TableError(f"raw file {path} is missing")
    data = path.read_bytes()
    # Read the file with numpy, because spicelib took about 0.16 s a file against 0.03 s here for the same values
    marker = b"\nBinary:\n"
    at = data.find(marker)
    if at < 0:
        raise TableError(f"raw file {path} has no binary section")
    try:
        header = data[:at].decode("ascii")
        heading, listing = header.split("\nVariables:\n", 1)
        lines = heading.splitlines()
        if not lines[0].startswith("Title:") or not all(RAW_HEADING.match(line) for line in lines):
            raise ValueError("the lines before the variables are not all named fields")
        fields = dict(RAW_FIELD.findall(heading))
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        names = RAW_VARIABLE.findall(listing)
    except (UnicodeDecodeError, KeyError, ValueError, IndexError) as error:
        raise TableError(f"raw file {path} has a garbled header: {type(error).__name__}: {error}") from error
    if fields.get("Flags", "").split() != ["real"]:
        raise TableError(f"raw file {path} holds {fields.get('Flags')!r} values, the parser reads real ones alone")
    if [int(index) for index, _ in names] != list(range(count)):
        raise TableError(f"raw file {path} lists {len(names)} variables out of order, its header says {count}")
    body = len(data) - at - len(marker)
    if body != 8 * count * points:
        raise TableError(f"raw file {path} holds {body} bytes of values, {count} variables at {points} points need "
                         f"{8 * count * points}")
    if points != expected_rows:
        raise TableError(f"raw file {path} has {points} points, the grid needs {expected_rows}")
    matrix = np.frombuffer(data, dtype="<f8", offset=at + len(marker)).reshape(points, count)
    if not np.all(np.isfinite(matrix)):
        raise TableError(f"raw file {path} holds values that are not finite")
    # Hold each trace in one run of memory, because the parser stacks them by instance
    columns = np.ascontiguousarray(matrix.T)
    return {name.lower(): columns[index] for index, (_, name) in enumerate(names)}


def _trace(traces, vector, path):
    for name in (vector, f"i({vector})", f"v({vector})"):
        if name.lower() in traces:
            return traces[name.lower()]
    raise TableError(f"raw file {path} has no trace {vector}")


def group_key(plan):
    """What the plans of one deck share: kit, corner, polarity and VSB steps, because the deck steps VSB for all."""
    return plan.kit.name, plan.corner, plan.sign, tuple(plan.vsb.tolist())


def group_deck(plans):
    """One deck that sweeps every plan of a group: one kit, corner, polarity and grid, the models loaded once."""
    first = plans[0]
    if len({group_key(plan) for plan in plans}) != 1:
        raise TableError("a sweep group must share its kit, corner, polarity and VSB steps; got "
                         + ", ".join(f"{plan.device.name} with VSB {plan.vsb.min():g} to {plan.vsb.max():g} V" for plan in plans))
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    corner = first.kit.corner(first.corner)
    names = " and ".join(plan.device.name for plan in plans)
    devices = [{"prefix": plan.prefix, "name": plan.device.name, "width": f"{plan.width:g}",
                "lengths": [f"{length:g}" for length in plan.lengths]} for plan in plans]
    saves = sorted({vector for plan in plans for vector in plan.vectors().values()})
    return environment.get_template(TEMPLATE).render(
        title=f"gm/ID sweep of {names} on {first.kit.name} at {first.corner}, rendered from templates/{TEMPLATE}",
        model_lines=model_lines(first.kit, first.corner), temp=corner.temp, devices=devices, unit=first.kit.length_unit,
        sign=first.sign, vgs=list(first.vgs), vds=list(first.vds), vsbs=list(first.vsb), vgs_step=first.kit.sweep.vgs_step,
        vds_step=first.kit.sweep.vds_step, saves=saves, raw_name=raw_name)


def parse(plan, folder):
    """The table arrays of one finished run, shaped (L, VSB, VDS, VGS)."""
    return parse_group([plan], folder)[0]


def parse_group(plans, folder):
    """The table arrays of every plan of a finished group run, each raw file read once."""
    found = [{quantity: np.empty((len(plan.lengths), len(plan.vsb), len(plan.vds), len(plan.vgs))) for quantity in QUANTITIES}
             for plan in plans]
    for step in range(len(plans[0].vsb)):
        path = folder / raw_name(step)
        traces = None
        for plan, arrays in zip(plans, found):
            if traces is None:
                traces = read_raw(path, len(plan.vds) * len(plan.vgs))
            _fill(plan, arrays, step, traces, path)
    return found


def _fill(plan, arrays, step, traces, path):
    """Put one VSB step of one plan's traces into its arrays."""
    operating_point = plan.kit.operating_point
    vectors = plan.vectors()
    instances = plan.instances()
    expected_vgs = np.tile(plan.vgs, len(plan.vds)) * plan.sign
    expected_vds = np.repeat(plan.vds, len(plan.vgs)) * plan.sign
    # Check the sweep order against the grid, because a mismatch would silently scramble the table
    for node, expected in (("v(g)", expected_vgs), ("v(d)", expected_vds)):
        if node not in traces or traces[node].shape != expected.shape or not np.allclose(traces[node], expected, atol=1e-6):
            raise TableError(f"raw file {path}: {node} does not follow the grid of VGS inside VDS")

    def block(term):
        # Stack every instance's trace of one term, one row an instance
        return np.stack([_trace(traces, vectors[(instance, term)], path) for instance in instances])

    for quantity in QUANTITIES:
        values = block(quantity)
        if quantity in operating_point.negate:
            values = -values
        for term in operating_point.overlap.get(quantity, ()):
            values = values + block(term)
        # Keep magnitudes, so that both polarities read alike
        if quantity in ("id", "vth", "vdsat"):
            values = np.abs(values)
        arrays[quantity][:, step] = values.reshape(len(instances), len(plan.vds), len(plan.vgs))


def write_table(path, header, arrays):
    """Write the table through a temporary file, so that a failed write leaves nothing."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".npz.part")
    os.close(handle)
    try:
        # Store single precision, far finer than the models, because it halves the tables
        single = {name: np.asarray(values, dtype=np.float32) for name, values in arrays.items()}
        # Store without compression, because zlib gains 10% on these values and makes each load four times slower
        with open(temporary, "wb") as stream:
            np.savez(stream, header=np.array(json.dumps(header)), **single)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def current_header(path):
    """The header of an existing table, or None where there is none or it is unreadable."""
    if not path.is_file():
        return None
    try:
        with np.load(path) as data:
            return json.loads(str(data["header"]))
    except Exception:
        return None


def run_ngspice(plan, folder, deck):
    """Run one deck in a fresh folder and return the log."""
    if folder.exists():
        shutil.rmtree(folder)
    done = spice.run(plan.kit, folder, "sweep", deck)
    if done.returncode != 0 or "sweep done" not in done.stdout:
        raise TableError(f"{plan.name}: ngspice exited with {done.returncode} in {folder}:\n{spice.tail(done.log)}")
    return done.log


def build_one(plan, models, version, root=None, runs=None, force=False, simulate=None):
    """Build one table unless it is current; returns (status, path, points, seconds)."""
    return build_group([plan], models, version, root, runs, force, simulate)[0]


def build_group(plans, models, version, root=None, runs=None, force=False, simulate=None):
    """Build the tables of a group from one run unless every one is current; returns (status, path, points, seconds) each.

    The group's plans share one deck, so the models load once for all of them. A group whose table is stale runs
    again whole.
    """
    deck = group_deck(plans)
    headers = [plan.header(deck, models, version) for plan in plans]
    paths = [table_path(plan.kit.name, plan.corner, plan.device_key, root) for plan in plans]
    points = [int(np.prod([len(plan.lengths), len(plan.vsb), len(plan.vds), len(plan.vgs)])) for plan in plans]
    olds = [current_header(path) for path in paths]
    if not force and all(old is not None and old.get("inputs") == header["inputs"] for old, header in zip(olds, headers)):
        return [("current", path, count, 0.0) for path, count in zip(paths, points)]
    started = time.perf_counter()
    first = plans[0]
    folder = (runs or RUNS) / first.kit.name / first.corner / "_".join(plan.device_key for plan in plans)
    (simulate or run_ngspice)(first, folder, deck)
    found = parse_group(plans, folder)
    seconds = time.perf_counter() - started
    for path, header, arrays in zip(paths, headers, found):
        header["build_seconds"] = round(seconds, 2)
        write_table(path, header, arrays)
    # Remove the raw files once the tables hold them, because they outweigh the tables and signoff copies the
    # build folder into every fault's copy of the project
    for raw in folder.glob("*.raw"):
        raw.unlink()
    return [("built", path, count, seconds) for path, count in zip(paths, points)]


def work(group):
    """The instance points of a group's run, which its time follows."""
    return sum(len(plan.lengths) * len(plan.vsb) * len(plan.vds) * len(plan.vgs) for plan in group)


def groups(found):
    """The plans in groups of one kit, corner, polarity and VSB grid, each group swept by one run, in the order of the plans."""
    grouped = {}
    for plan in found:
        grouped.setdefault(group_key(plan), []).append(plan)
    return list(grouped.values())


def plans(kit_names, corners=None, devices=None):
    """Every sweep of the named kits, at the named corners or every table corner."""
    found = []
    for kit_name in kit_names:
        kit = kits.kit(kit_name)
        names = corners or kit.table_corners()
        table_corners = []
        for name in names:
            corner = kit.table_corner(name)
            if corner not in table_corners:
                table_corners.append(corner)
        for corner in table_corners:
            for key in devices or kit.devices:
                found.append(Plan(kit, corner, key, prefix=f"x{key}_"))
    return found


def workers():
    """As many workers as cores that this process may run on."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def build(kit_names, corners=None, devices=None, jobs=None, root=None, runs=None, force=False):
    """Build the tables of the named kits in parallel, one ngspice thread a run; returns the results."""
    todo = plans(kit_names, corners, devices)
    version = ngspice_version()
    models = {plan.kit.name: model_hash(plan.kit) for plan in todo}
    jobs = jobs or workers()
    print(f"tables: {len(todo)} tables, {jobs} workers, {version}", flush=True)
    results = []
    failures = []
    started = time.perf_counter()
    with ThreadPoolExecutor(jobs) as pool:
        # Start the longest runs first, so that both workers finish near the same time
        futures = {pool.submit(build_group, group, models[group[0].kit.name], version, root, runs, force): group
                   for group in sorted(groups(todo), key=work, reverse=True)}
        for future in as_completed(futures):
            group = futures[future]
            try:
                built = future.result()
            except (TableError, spice.SpiceError) as error:
                failures += [str(error)] * len(group)
                print(f"tables: {' and '.join(plan.name for plan in group)} failed: {error}", flush=True)
                continue
            for plan, (status, path, points, seconds) in zip(group, built):
                rate = f", {points / seconds:,.0f} points/s" if seconds else ""
                print(f"tables: [{len(results) + len(failures) + 1}/{len(todo)}] {plan.name} {status} "
                      f"({points:,} points, {seconds:.1f} s for its group{rate})", flush=True)
                results.append({"plan": plan, "status": status, "path": path, "points": points, "seconds": seconds})
    wall = time.perf_counter() - started
    print(f"tables: {len(results)} of {len(todo)} tables ready in {wall:.1f} s", flush=True)
    if failures:
        raise TableError(f"{len(failures)} of {len(todo)} tables failed:\n" + "\n".join(failures))
    return results, wall
