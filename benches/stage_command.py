"""Input stage benches run by a command"""

import os
import re
import subprocess
from pathlib import Path

STAGE = Path(__file__).resolve().parents[1] / "cells/sky130/input_stage.spice"
CODE = re.compile(r"(?m)^\.param code=\S+$")


def deck(path, header, netlist, error, code=None, stage=None):
    """A bench around the extracted selector: signoff's header and cells, the stage's schematic, the deck's body."""
    path = Path(path)
    body = path.read_text().split("\n", 1)[1]
    if code is not None:
        body, count = CODE.subn(f".param code={code}", body)
        if count != 1:
            raise error(f"{path.name} must set .param code once")
    return "\n".join([f"* {path.stem} around the extracted selector", f".include {header}", f".include {netlist}",
                      f".include {stage or STAGE}", body])


def simulate(folder, path, log, error, stage=None):
    """Write the deck into the run folder from signoff's header and cells, and run ngspice there into log."""
    environment = os.environ
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environment.get(name)]
    if missing:
        raise error(f"{', '.join(missing)} not set, so signoff did not start this run")
    (Path(folder) / "run.sp").write_text(deck(path, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], error,
                                              environment.get("SIGNOFF_CODE"), stage))
    with open(Path(folder) / log, "w") as output:
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise error("ngspice is not on PATH") from None
    if done.returncode:
        raise error(f"ngspice exited with {done.returncode}; see {Path(folder) / log}")
