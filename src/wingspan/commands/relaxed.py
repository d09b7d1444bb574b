"""Relaxed targets"""

import contextlib
import csv
import io
import multiprocessing
import os
import re
import shlex
import shutil
import time
import tomllib
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, fields
from pathlib import Path

from wingspan import ROOT, kits

PAIRS = ROOT / "tests/cases/relaxed/pairs.toml"
REPORT = ROOT / "reports/sizing/relaxed.csv"
BUILD = ROOT / "build/relaxed"
PREFIX = "miss:sizing:relaxed"
JOBS = 2

BLOCKS = ("miller", "folded_cascode")
# The figure that each kind of relaxation lowers
KINDS = {"gbw": "gbw", "load": "cl", "gain": "gain_db", "pm": "pm"}
# Every field of the targets but these must be the same on both sides
UNHELD = ("source",)
FIELDS = ("block", "kit", "kind", "strict", "relaxed")
SIDES = ("strict", "relaxed")
KEY = re.compile(r"[a-z][a-z0-9_]*")
# Options that the pairs leave to this command, which sizes without proof into its own folders
TAKEN = ("out", "corner", "every_corner", "cell", "report", "no_prove", "jobs")

SIZED, REFUSED, FAILED = "sized", "refused", "failed"
PASS = "pass"
# Allow the relaxed sizing one grid step over the strict current, because both searches move on grids. The Miller
# search stops bisecting the second-stage current at a ratio of 1.03, and the folded-cascode search adds tail current
# one bias unit at a time, so a step is the larger of 3% of the strict current and one bias unit of the strict sizing.
GRID_SHARE = 0.03
# Judge the allowed current with a part in a billion to spare, because a relaxed sizing one bias unit over the strict
# one lands on the allowed current itself, and rounding alone must not decide it
ROUNDING = 1e-9
# Keep each sizing on one thread, because the workers already share the cores
SINGLE_THREAD = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
COLUMNS = ["key", "block", "kit", "kind", "strict_args", "relaxed_args", "strict_outcome", "strict_current_ua",
           "strict_bias_ua", "relaxed_outcome", "relaxed_current_ua", "allowed_ua", "verdict", "message"]


class RelaxedError(ValueError):
    pass


@dataclass(frozen=True)
class Pair:
    key: str
    block: str
    kit: str
    kind: str
    strict: str
    relaxed: str

    def words(self, side):
        return shlex.split(getattr(self, side))


@dataclass
class Outcome:
    """What one sizing gave: sized with its current and bias unit in amperes, or refused or failed with a message."""
    outcome: str
    current: float = None
    ibias: float = None
    message: str = ""
    seconds: float = 0.0


# Pairs file

def read_pairs(path=PAIRS):
    """Every pair of the file, each checked: its fields, both sides' arguments and targets, and the relaxation."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RelaxedError(f"no pairs file {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RelaxedError(f"{path}: {error}") from None
    if not data:
        raise RelaxedError(f"{path}: holds no pairs")
    pairs = []
    for key, entry in data.items():
        where = f"{path}: pair {key!r}"
        if not isinstance(entry, dict):
            raise RelaxedError(f"{where} is not a table of {', '.join(FIELDS)}")
        if not KEY.fullmatch(key):
            raise RelaxedError(f"{where}: a key takes lower-case letters, digits and underscores only")
        missing = [name for name in FIELDS if name not in entry]
        if missing:
            raise RelaxedError(f"{where} lacks {', '.join(missing)}")
        unknown = sorted(set(entry) - set(FIELDS))
        if unknown:
            raise RelaxedError(f"{where} has unknown fields {', '.join(unknown)}; the fields are {', '.join(FIELDS)}")
        for name in FIELDS:
            if not isinstance(entry[name], str):
                raise RelaxedError(f"{where}: {name} is not a string")
        if entry["block"] not in BLOCKS:
            raise RelaxedError(f"{where}: unknown block {entry['block']!r}; the blocks are {', '.join(BLOCKS)}")
        if entry["kind"] not in KINDS:
            raise RelaxedError(f"{where}: unknown kind {entry['kind']!r}; the kinds are {', '.join(KINDS)}")
        if entry["kit"] not in kits.KITS:
            raise RelaxedError(f"{where}: unknown kit {entry['kit']!r}; the kits are {', '.join(kits.KITS)}")
        pair = Pair(key, **{name: entry[name] for name in FIELDS})
        strict, relaxed = (side_targets(pair, side, where) for side in SIDES)
        check_relaxation(pair, strict, relaxed, where)
        pairs.append(pair)
    return pairs


def arguments_of(words):
    """The parsed `wingspan size` arguments, with a relative block file read from the repository root."""
    from wingspan.cli import parser

    arguments = parser().parse_args(words)
    if arguments.targets and not Path(arguments.targets).is_absolute():
        arguments.targets = str(ROOT / arguments.targets)
    return arguments


def side_targets(pair, side, where):
    """The targets of one side of a pair, after checking that its arguments name the pair's block and kit."""
    from wingspan.commands.size import block_name, targets_from
    from wingspan.sizing import SizingError

    text = getattr(pair, side)
    try:
        words = shlex.split(text)
    except ValueError as error:
        raise RelaxedError(f"{where}: {side} {text!r}: {error}") from None
    if not words or words[0] != "size":
        raise RelaxedError(f"{where}: {side} {text!r} does not start with size")
    # Read argparse's complaint instead of letting it end the process
    complaint = io.StringIO()
    try:
        with contextlib.redirect_stderr(complaint):
            arguments = arguments_of(words)
    except SystemExit:
        lines = complaint.getvalue().strip().splitlines()
        raise RelaxedError(f"{where}: {side} {text!r}: {lines[-1] if lines else 'not read'}") from None
    taken = [name for name in TAKEN if getattr(arguments, name) not in (None, False)]
    if taken:
        raise RelaxedError(f"{where}: {side} {text!r} sets --{taken[0].replace('_', '-')}, which `wingspan relaxed` "
                           f"does not take")
    if block_name(arguments) != pair.block:
        raise RelaxedError(f"{where}: {side} {text!r} sizes {block_name(arguments)}, not block {pair.block}")
    try:
        targets = targets_from(arguments)
    except (SizingError, kits.KitError) as error:
        raise RelaxedError(f"{where}: {side} {text!r}: {error}") from None
    if targets.kit != pair.kit:
        raise RelaxedError(f"{where}: {side} {text!r} sizes on {targets.kit}, not kit {pair.kit}")
    return targets


def check_relaxation(pair, strict, relaxed, where):
    """Fail unless the relaxed targets lower the kind's figure and hold every other one."""
    figure = KINDS[pair.kind]
    if not getattr(relaxed, figure) < getattr(strict, figure):
        raise RelaxedError(f"{where}: kind {pair.kind} lowers {figure}, but the relaxed side's {getattr(relaxed, figure):g} "
                           f"is not under the strict side's {getattr(strict, figure):g}")
    held = [entry.name for entry in fields(strict) if entry.name not in (figure, *UNHELD)]
    differ = [name for name in held if getattr(strict, name) != getattr(relaxed, name)]
    if differ:
        raise RelaxedError(f"{where}: the sides differ in {', '.join(differ)}, which a {pair.kind} pair holds")


# Verdict

def allowed_current(strict):
    """The most current that the relaxed sizing may take: the strict current plus one grid step."""
    return strict.current + max(GRID_SHARE * strict.current, strict.ibias)


def verdict(strict, relaxed):
    """pass, or each fault of the pair joined by "and"."""
    faults = []
    if strict.outcome != SIZED:
        faults.append(f"strict {strict.outcome}")
    if relaxed.outcome != SIZED:
        faults.append(f"relaxed {relaxed.outcome}")
    elif strict.outcome == SIZED and relaxed.current > allowed_current(strict) * (1 + ROUNDING):
        faults.append("relaxed takes more current")
    return " and ".join(faults) or PASS


def row(pair, strict, relaxed):
    """The report's row of one pair."""
    sized = strict.outcome == SIZED
    messages = [f"{side}: {outcome.message}" for side, outcome in zip(SIDES, (strict, relaxed)) if outcome.message]
    return {"key": pair.key, "block": pair.block, "kit": pair.kit, "kind": pair.kind, "strict_args": pair.strict,
            "relaxed_args": pair.relaxed, "strict_outcome": strict.outcome,
            "strict_current_ua": microamperes(strict.current), "strict_bias_ua": microamperes(strict.ibias),
            "relaxed_outcome": relaxed.outcome, "relaxed_current_ua": microamperes(relaxed.current),
            "allowed_ua": microamperes(allowed_current(strict)) if sized else "",
            "verdict": verdict(strict, relaxed), "message": " | ".join(messages)}


def microamperes(value):
    return "" if value is None else f"{value * 1e6:.2f}"


def miss_key(key):
    return f"{PREFIX}:{key}"


def judge_rows(rows, listed):
    """The failing keys that signoff/pending does not list, the keys of crashed sizings, and listed keys that pass."""
    failing = {miss_key(entry["key"]) for entry in rows if entry["verdict"] != PASS}
    crashed = [entry["key"] for entry in rows if FAILED in (entry["strict_outcome"], entry["relaxed_outcome"])]
    mine = {key for key in listed if key.startswith(PREFIX + ":")}
    passing = {miss_key(entry["key"]) for entry in rows if entry["verdict"] == PASS}
    return sorted(failing - mine), crashed, sorted(mine & passing)


def write_report(rows, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# Generated by `{command}`; do not edit.\n")
        writer = csv.DictWriter(stream, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    return path


# Sizing in a worker

def size_one(words, folder):
    """Size one side without proof in its own folder, writing its progress, netlist and record there."""
    from wingspan import netlist, prove
    from wingspan.commands.size import SIZERS, block_name, targets_from
    from wingspan.sizing import BudgetError, SizingError

    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    started = time.perf_counter()
    with (folder / "size.log").open("w") as log:
        def progress(line):
            log.write(line + "\n")
            log.flush()

        command = f"wingspan {shlex.join(words)} --no-prove --out {folder}"
        progress(command)
        try:
            arguments = arguments_of(words)
            targets = targets_from(arguments)
            block = block_name(arguments)
            try:
                sizing = SIZERS[block].size(targets, progress=progress)
            except BudgetError:
                # Count a spent budget as a failure, because the search neither met the targets nor ruled them out
                raise
            except SizingError as error:
                progress(f"refused: {error}")
                return Outcome(REFUSED, message=str(error), seconds=time.perf_counter() - started)
            (folder / f"{block}.spice").write_text(netlist.render_block(sizing, f"Generated by `{command}`; do not edit."))
            (folder / "sizing.toml").write_text(prove.sizing_record(sizing))
        except Exception as error:
            # Keep the traceback in the log, because a crash is never a refusal
            progress(traceback.format_exc())
            return Outcome(FAILED, message=f"{type(error).__name__}: {error}", seconds=time.perf_counter() - started)
        progress(f"sized: Iq {sizing.current * 1e6:.4g} uA, IBIAS {sizing.ibias * 1e6:.4g} uA")
    return Outcome(SIZED, sizing.current, sizing.ibias, seconds=time.perf_counter() - started)


@contextlib.contextmanager
def single_thread():
    """Set the thread counts for the workers that start inside, and put them back after."""
    saved = {name: os.environ.get(name) for name in SINGLE_THREAD}
    os.environ.update(SINGLE_THREAD)
    try:
        yield
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def warm_passives(pairs):
    """Characterise the passives of every kit and corner once, before the workers read them.

    Two workers that both miss the cache would run ngspice in the same folder, so fill it here, one corner at a time.
    """
    from wingspan.commands.size import targets_from
    from wingspan.sizing import passives

    wanted = {}
    for pair in pairs:
        for side in SIDES:
            targets = targets_from(arguments_of(pair.words(side)))
            for corner in ("tt", *targets.corners):
                wanted[(targets.kit, corner)] = None
    for kit_name, corner in wanted:
        passives.characterise(kit_name, corner)


# Command

def main(jobs=JOBS, only=None, out=None, command="wingspan relaxed", pairs_path=PAIRS, pending=None, report=None):
    """Size both sides of each pair, write the table and compare the failing pairs with signoff/pending."""
    from wingspan.gmid import check
    from wingspan.sizing.passives import PassiveError

    started = time.perf_counter()
    jobs = JOBS if jobs is None else jobs
    try:
        if jobs < 1:
            raise RelaxedError(f"--jobs {jobs} is not a positive count")
        pairs = read_pairs(pairs_path)
        keys = [pair.key for pair in pairs]
        unknown = [key for key in only or () if key not in keys]
        if unknown:
            raise RelaxedError(f"--only {unknown[0]}: {pairs_path} has no such pair; it has {', '.join(keys)}")
        # Read the pending list before any sizing, so that a missing list fails at once
        try:
            listed = check.listed_misses(pending)
        except FileNotFoundError as error:
            raise RelaxedError(f"no pending list {error.filename}") from None
        chosen = [pair for pair in pairs if not only or pair.key in only]
        print(f"relaxed: {len(chosen)} pairs of {pairs_path}, {2 * len(chosen)} sizings on {jobs} workers")
        warm_passives(chosen)
    except (RelaxedError, PassiveError, kits.KitError) as error:
        print(f"relaxed: {error}")
        return 1
    out = Path(out or BUILD)
    # A partial run writes its table beside its sizings, so that it does not replace the report
    report = Path(report or (out / "relaxed.csv" if only else REPORT))
    outcomes = sizings(chosen, out, jobs)
    rows = [row(pair, outcomes[pair.key, "strict"], outcomes[pair.key, "relaxed"]) for pair in chosen]
    print(format_table(rows, listed))
    written = write_report(rows, report, command)
    print(f"relaxed: wrote {written}")
    unlisted, crashed, stale = judge_rows(rows, listed)
    failing = sum(entry["verdict"] != PASS for entry in rows)
    for key in unlisted:
        print(f"relaxed: {key} fails but is not listed in signoff/pending")
    for key in crashed:
        print(f"relaxed: a sizing of {key} crashed; see its size.log under {out / key}")
    for key in stale:
        print(f"relaxed: {key} is listed in signoff/pending but passes; drop the row")
    print(f"relaxed: {len(rows) - failing} pairs pass, {failing} fail, {len(unlisted)} of them not listed, "
          f"{len(crashed)} with a crashed sizing, in {time.perf_counter() - started:.0f} s")
    return 1 if unlisted or crashed else 0


def sizings(pairs, out, jobs):
    """Every side of every pair sized in worker processes, by (key, side), with a line printed as each finishes."""
    tasks = [(pair, side) for pair in pairs for side in SIDES]
    outcomes = {}
    # Start the workers fresh rather than forked, so that each reads the thread counts before it loads numpy
    context = multiprocessing.get_context("spawn")
    with single_thread(), ProcessPoolExecutor(max_workers=jobs, mp_context=context) as pool:
        futures = {pool.submit(size_one, pair.words(side), str(out / pair.key / side)): (pair, side) for pair, side in tasks}
        for done, future in enumerate(as_completed(futures), 1):
            pair, side = futures[future]
            try:
                outcome = future.result()
            except Exception as error:
                outcome = Outcome(FAILED, message=f"the worker ended: {type(error).__name__}: {error}")
            outcomes[pair.key, side] = outcome
            print(f"relaxed: [{done}/{len(tasks)}] {pair.key} {side}: {describe(outcome)}", flush=True)
            other = SIDES[1 - SIDES.index(side)]
            if (pair.key, other) in outcomes:
                strict, relaxed = outcomes[pair.key, "strict"], outcomes[pair.key, "relaxed"]
                print(f"relaxed: {pair.key}: {verdict(strict, relaxed)}", flush=True)
    return outcomes


def describe(outcome):
    if outcome.outcome == SIZED:
        return f"sized at {outcome.current * 1e6:.2f} uA in {outcome.seconds:.1f} s"
    return f"{outcome.outcome} in {outcome.seconds:.1f} s: {outcome.message}"


def format_table(rows, listed):
    heads = ["pair", "strict", "relaxed", "allowed", "verdict", "pending"]
    table = []
    for entry in rows:
        state = "" if entry["verdict"] == PASS else ("listed" if miss_key(entry["key"]) in listed else "not listed")
        table.append([entry["key"], shown(entry, "strict"), shown(entry, "relaxed"),
                      f"{entry['allowed_ua']} uA" if entry["allowed_ua"] else "", entry["verdict"], state])
    widths = [max(len(head), *(len(line[index]) for line in table)) for index, head in enumerate(heads)]
    lines = ["  ".join(head.ljust(width) for head, width in zip(heads, widths))]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)) for line in table]
    return "\n".join(line.rstrip() for line in lines)


def shown(entry, side):
    current = entry[f"{side}_current_ua"]
    return f"{current} uA" if current else entry[f"{side}_outcome"]
