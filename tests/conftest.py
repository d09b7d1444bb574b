"""Shared test set-up"""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Use the source tree when the package is not installed
if importlib.util.find_spec("wingspan") is None:
    sys.path.insert(0, str(ROOT / "src"))

from wingspan import kits  # noqa: E402


class Run:
    """One finished ngspice run: its folder, exit code and log."""

    def __init__(self, folder, returncode, log):
        self.folder = folder
        self.returncode = returncode
        self.log = log

    def value(self, name):
        """The number that the deck printed as `name = number`, or None."""
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", self.log, re.M)
        return float(found[-1]) if found else None


@pytest.fixture
def ngspice(tmp_path):
    """Runs one deck of a kit at a corner in a folder of its own."""

    def run(kit, corner, body, name="deck", environment=None):
        folder = tmp_path / name
        folder.mkdir()
        # Write the kit's .spiceinit beside the deck, because ngspice reads the one in its working folder first.
        (folder / ".spiceinit").write_text("\n".join(kit.spiceinit()) + "\n")
        lines = [f"* {name} on {kit.name} at {corner}", *kit.model_lines(corner), f".temp {kit.corner(corner).temp}", body, ".end"]
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        print(f"ngspice -b {deck}")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment or kit.run_environment(),
                              capture_output=True, text=True, timeout=600)
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        print(f"ngspice exited with {done.returncode}; log {folder / name}.log")
        return Run(folder, done.returncode, log)

    return run
