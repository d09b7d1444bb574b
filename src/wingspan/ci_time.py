"""CI time on two cores"""

import datetime
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from wingspan import ROOT

REPORT = ROOT / "reports/ci_time.md"
CONFIG = "signoff/r2r_opamp.toml"
SIGNOFF_REPORT = "build/signoff/r2r_opamp/report.json"
PENDING = "signoff/pending"
CORES = "0,1"
LIMIT_MINUTES = 60
STAGES = ("install packages", "tool versions", "tables", "make test", "netlists and layouts", "proofs at tt", "signoff")
SIGNOFF_STAGE = "signoff"
CHECKS = ("lock", "drc", "lvs", "pex", "lef", "spec", "rebuilt", "goals", "faults")
SPEC_RUNS = "build/signoff/r2r_opamp/spec"
SELECTOR_RUNS = f"{SPEC_RUNS}/minsel_dc"
# six sweeps of 111 grid points a run
SELECTOR_POINTS = 6 * 111
# The ramp bench of commit dd74247 took about 110 s a run on one thread, the figure of the repair's CI run
SELECTOR_SECONDS_BEFORE = 110 / SELECTOR_POINTS
STAGE_LINE = re.compile(r"^=== (?P<name>.+?) took (?P<minutes>\S+) min \((?P<seconds>\S+) s\)$")


class CiTimeError(Exception):
    pass


@dataclass(frozen=True)
class Part:
    name: str
    share_minutes: float
    stages: tuple = ()
    checks: tuple = ()
    benches: tuple = ()
    faults: tuple = ()
    pending: tuple = ()


# The plan's shares, from the architecture's section "Shares of the CI time on two cores"
PARTS = (
    Part("install, tables, tests, netlists and layouts, proofs at `tt`", 12,
         stages=("install packages", "tool versions", "tables", "make test", "netlists and layouts", "proofs at tt")),
    Part("DRC, LVS and RC extraction of every cell", 3, checks=("drc", "lvs", "pex")),
    Part("`minsel_dc`, its code rows and its fault", 8,
         benches=("minsel_dc", "minsel_kick", "stage_kick", "minsel_power_up", "stage_power_up"),
         faults=("selector_mirror_1to2",)),
    Part("`loop` (ugf, pm at 5 points, dc_gain, iq) and `cc_halved`", 5, benches=("loop",), faults=("cc_halved",)),
    Part("`gm_cm`, its code rows and `selector_mirror_1to2_gm`", 8, benches=("gm_cm",),
         faults=("selector_mirror_1to2_gm",)),
    Part("`codes` and `bias_bit_stuck`", 6, benches=("codes",), faults=("bias_bit_stuck",)),
    Part("`mc` and `offset`, 40 samples each", 8, benches=("mc", "offset")),
    Part("`psrr_cmrr`, `step`, `swing`, `input_w_cut`", 2, benches=("psrr_cmrr", "step", "swing"),
         faults=("input_w_cut",)),
    Part("SG13G2 rows through `signoff sim`", 3, pending=("release:stretch:sg13g2_rows",)),
)


def seconds_value(value, where):
    """Return value as seconds, refusing anything but a finite number at or above zero."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CiTimeError(f"{where}: time {value!r} is not a number")
    if not math.isfinite(value) or value < 0:
        raise CiTimeError(f"{where}: time {value!r} is not a finite number of seconds at or above zero")
    return float(value)


def parse_stages(text):
    """Return {stage: seconds} from the lines that .ci/run prints as each stage ends."""
    stages = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("=== ") or " took " not in line:
            continue
        match = STAGE_LINE.match(line.strip())
        if not match:
            raise CiTimeError(f"CI output line {number}: cannot read the stage time in {line.strip()!r}")
        name = match["name"]
        try:
            seconds = float(match["seconds"])
        except ValueError:
            raise CiTimeError(f"CI output line {number}: stage {name!r} has time {match['seconds']!r}") from None
        seconds = seconds_value(seconds, f"CI output line {number}, stage {name!r}")
        if name in stages:
            raise CiTimeError(f"CI output line {number}: stage {name!r} ends a second time")
        stages[name] = seconds
    missing = [name for name in STAGES if name not in stages]
    if missing:
        raise CiTimeError(f"CI output has no time for the stage{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    unknown = [name for name in stages if name not in STAGES]
    if unknown:
        raise CiTimeError(f"CI output times the stage{'s' if len(unknown) > 1 else ''} {', '.join(unknown)}, "
                          f"which no part of the plan holds")
    return stages


def read_checks(path):
    """Return {check: (status, seconds)} from signoff's report.json, which must hold every check of a whole run."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise CiTimeError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise CiTimeError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise CiTimeError(f"{path} has no checks")
    if report.get("not_run"):
        raise CiTimeError(f"{path}: the checks {', '.join(report['not_run'])} were not run, so it is not a whole run")
    checks = {}
    for name in CHECKS:
        check = report["checks"].get(name)
        if not isinstance(check, dict):
            raise CiTimeError(f"{path} has no check {name}")
        if "seconds" not in check:
            raise CiTimeError(f"{path}: check {name} has no time")
        checks[name] = (check.get("status"), seconds_value(check["seconds"], f"{path}, check {name}"))
    return checks


def read_config(path):
    """Return the names of the configuration's benches and faults."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CiTimeError(f"cannot read {path}: {error}") from None
    return ([bench["name"] for bench in config.get("bench", [])], [fault["name"] for fault in config.get("fault", [])])


def read_pending(path):
    """Return the keys of signoff/pending."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CiTimeError(f"cannot read {path}: {error.strerror}") from None
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")}


def part_time(part, stages, checks, benches, faults, pending, bench_seconds):
    """Return (seconds or None, notes) of one part: the sum of its stages, the longest of its layout checks,
    since signoff starts DRC and extraction together, its benches' shares of the spec check and its faults' check."""
    seconds = 0.0
    timed = False
    notes = []
    for stage in part.stages:
        seconds += stages[stage]
        timed = True
    if part.checks:
        longest = max(checks[name][1] for name in part.checks)
        seconds += longest
        timed = True
    for kind, names, built in (("bench", part.benches, benches), ("fault", part.faults, faults)):
        for name in names:
            if name in built:
                if kind == "bench":
                    seconds += bench_seconds[name]
                else:
                    if len(built) != 1:
                        raise CiTimeError(f"fault {name}: report.json gives one time for the faults check, which ran "
                                          f"{len(built)} faults ({', '.join(built)}), so it cannot be split")
                    seconds += checks["faults"][1]
                timed = True
            elif f"release:{kind}:{name}" in pending:
                notes.append(f"{kind} `{name}` not built (pending `release:{kind}:{name}`)")
            else:
                raise CiTimeError(f"{kind} {name} is neither in {CONFIG} nor pending as release:{kind}:{name}")
    for key in part.pending:
        if key not in pending:
            raise CiTimeError(f"part {part.name!r} is not timed and {key} is not pending")
        notes.append(f"not in CI yet (pending `{key}`)")
    return (seconds if timed else None), notes


def split_spec(spec_seconds, benches, runs):
    """Return {bench: seconds} that share the spec check's time in proportion to each bench's summed run time."""
    if len(benches) == 1:
        return {benches[0]: spec_seconds}
    if runs is None:
        raise CiTimeError(f"report.json gives one time for the spec check, which ran {len(benches)} benches "
                          f"({', '.join(benches)}), so it cannot be split without their run times")
    missing = [name for name in benches if not runs.get(name)]
    if missing:
        raise CiTimeError(f"no run time of the bench{'es' if len(missing) > 1 else ''} {', '.join(missing)}, "
                          "so the spec check's time cannot be split")
    total = sum(runs[name] for name in benches)
    return {name: spec_seconds * runs[name] / total for name in benches}


def run_seconds(folder, benches):
    """Return {bench: seconds} summed over the bench's run folders under the spec folder, each run from its first
    file to its last, by the files' modification times."""
    folder = Path(folder)
    summed = {}
    for name in benches:
        runs = sorted({path.parent for path in (folder / name).rglob("*") if path.is_file()})
        if not runs:
            raise CiTimeError(f"{folder / name} holds no run of the bench {name}")
        total = 0.0
        for run in runs:
            times = [path.stat().st_mtime for path in run.iterdir() if path.is_file()]
            total += max(times) - min(times)
        summed[name] = total
    return summed


def share_rows(stages, checks, benches, faults, pending, runs=None):
    """Return the rows of the share table as (part, share in minutes, seconds or None, notes)."""
    for kind, names in (("bench", benches), ("fault", faults)):
        held = {name for part in PARTS for name in (part.benches if kind == "bench" else part.faults)}
        stray = [name for name in names if name not in held]
        if stray:
            raise CiTimeError(f"{kind} {', '.join(stray)} of {CONFIG} belongs to no part of the plan")
    bench_seconds = split_spec(checks["spec"][1], benches, runs) if benches else {}
    rows = []
    inside_signoff = 0.0
    for part in PARTS:
        seconds, notes = part_time(part, stages, checks, benches, faults, pending, bench_seconds)
        rows.append((part.name, part.share_minutes, seconds, notes))
        if seconds is not None and not part.stages:
            inside_signoff += seconds
    rest = stages[SIGNOFF_STAGE] - inside_signoff
    rows.append(("rest of the sign-off stage (lock, LEF, rebuilt views, goals, signoff's own start)", None, max(rest, 0.0),
                 [] if rest >= 0 else [f"the parts inside the sign-off stage sum to {-rest:.0f} s more than the stage"]))
    return rows


def count_runs(folder):
    """Return the number of run folders that the selector's bench left in the sign-off run."""
    folder = Path(folder)
    runs = [path for path in folder.iterdir() if path.is_dir()] if folder.is_dir() else []
    if not runs:
        raise CiTimeError(f"{folder} holds no run of the selector's bench")
    return len(runs)


def point_cost(spec_seconds, runs, cores=2):
    """Return the core-seconds a grid point of the selector's bench, with every core busy for the whole check."""
    return spec_seconds * cores / (runs * SELECTOR_POINTS)


def render(rows, stages, run_name, selector=None):
    """Return reports/ci_time.md."""
    total_seconds = sum(stages.values())
    share_total = sum(part.share_minutes for part in PARTS)
    lines = ["<!-- Written by `make ci-time` (src/wingspan/ci_time.py); change the generator, not this file. -->",
             "# CI time on two cores", "",
             f"This report was written by `make ci-time` at {run_name}. It ran `.ci/run` on a clean clone of that commit "
             f"under `taskset -c {CORES}` with an empty HOME. Stage times come from the lines that `.ci/run` prints as each "
             f"stage ends, and the times inside the sign-off stage from the seconds of each check in `report.json`. "
             f"Signoff starts DRC and extraction together, so that part counts the longest of its three checks rather "
             f"than their sum.", "",
             "| part | share on 2 cores (min) | measured (min) | within share | notes |", "|---|---|---|---|---|"]
    missed = []
    for name, share, seconds, notes in rows:
        measured = "not built" if seconds is None else f"{seconds / 60:.1f}"
        if share is None:
            within = "no share of its own"
        elif seconds is None:
            within = "not measured"
        elif seconds <= share * 60:
            within = "yes"
        else:
            within = "no"
            missed.append((name, seconds / 60 - share))
        share_text = "" if share is None else f"{share:g}"
        lines.append(f"| {name} | {share_text} | {measured} | {within} | {'; '.join(notes)} |")
    lines.append(f"| whole CI run | {share_total:g} | {total_seconds / 60:.1f} | "
                 f"{'yes' if total_seconds <= share_total * 60 else 'no'} | limit {LIMIT_MINUTES} min |")
    lines += ["", "| CI stage | measured (min) |", "|---|---|"]
    lines += [f"| {name} | {stages[name] / 60:.1f} |" for name in STAGES]
    lines.append("")
    if missed:
        for name, over in missed:
            lines.append(f"The part {name} misses its share by {over:.1f} minutes.")
    else:
        lines.append("Every part that is built is inside its share.")
    lines.append(f"The whole run took {total_seconds / 60:.1f} minutes against the limit of {LIMIT_MINUTES}.")
    if selector:
        spec_seconds, runs = selector
        lines += ["", f"The selector's bench ran {runs} times, {SELECTOR_POINTS} grid points a run, in its {spec_seconds:.0f} s "
                  f"of the spec check, the check's time shared among the benches by their summed run times. Counting both cores busy for the whole check, a grid point cost "
                  f"{point_cost(spec_seconds, runs):.3f} core-seconds, against about {SELECTOR_SECONDS_BEFORE:.3f} with the "
                  f"ramp bench of commit dd74247 and ngspice's default solver (about 110 s a run)."]
    return "\n".join(lines) + "\n"


def run_ci(clone, log_path):
    """Run .ci/run in clone under taskset with an empty HOME, echo and keep its output, and return the output."""
    home = tempfile.mkdtemp(prefix="ci-time-home-")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("VIRTUAL_ENV")}
    environment.update(HOME=home, CI="true")
    command = ["taskset", "-c", CORES, "bash", ".ci/run"]
    print(f"ci-time: running {' '.join(command)} in {clone}", flush=True)
    lines = []
    with open(log_path, "w") as log, subprocess.Popen(command, cwd=clone, env=environment, stdout=subprocess.PIPE,
                                                      stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            if line.startswith("=== "):
                print(f"ci-time: {line.rstrip()}", flush=True)
    if process.returncode != 0:
        raise CiTimeError(f"CI failed with exit code {process.returncode}; its output is in {log_path}")
    return "".join(lines)


def describe_commit(clone):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=clone, capture_output=True,
                            text=True).stdout.strip()
    if not commit:
        raise CiTimeError(f"cannot read the commit of {clone}")
    return f"commit {commit}, {datetime.date.today().isoformat()}"


def main():
    try:
        workspace = Path(tempfile.mkdtemp(prefix="ci-time-"))
        clone = workspace / "main"
        print(f"ci-time: cloning HEAD of {ROOT} into {clone}", flush=True)
        subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
        log_path = workspace / "ci.log"
        output = run_ci(clone, log_path)
        stages = parse_stages(output)
        checks = read_checks(clone / SIGNOFF_REPORT)
        benches, faults = read_config(clone / CONFIG)
        runs = run_seconds(clone / SPEC_RUNS, benches)
        rows = share_rows(stages, checks, benches, faults, read_pending(clone / PENDING), runs)
        selector = (split_spec(checks["spec"][1], benches, runs)["minsel_dc"], count_runs(clone / SELECTOR_RUNS))
        text = render(rows, stages, describe_commit(clone), selector)
    except (CiTimeError, subprocess.CalledProcessError) as error:
        print(f"ci-time: {error}", file=sys.stderr)
        return 1
    REPORT.write_text(text)
    print(text)
    print(f"ci-time: wrote {REPORT}")
    return 0
