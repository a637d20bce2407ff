"""Batch ngspice runs under the kit's settings with one thread, and the figures that a deck prints."""

import os
import re
import shutil
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(root) / "ihp-sg13g2"


def prepare(folder: Path) -> dict:
    """Put the kit's .spiceinit in a run folder and return the environment that a run there needs.

    ngspice runs two threads unless num_threads is set, so the copy sets one. It also makes every
    node named gnd its ground, where the tile's gnd is a node of its own, so the copy turns that off
    as sign-off's runs do. The machine sets PDK to another kit, so the environment names this one.
    """
    spiceinit = (kit() / "libs.tech/ngspice/.spiceinit").read_text()
    (Path(folder) / ".spiceinit").write_text(spiceinit + "\nset no_auto_gnd\nset num_threads=1\n")
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def run(folder: Path, name: str, deck: str) -> str:
    """Run a deck in its folder and return what ngspice printed, or raise when the run fails or reports an error."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise RuntimeError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    environment = prepare(folder)
    result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {name}.sp:\n{result.stdout[-3000:]}")
    if re.search(r"^\s*error\b", result.stdout, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice reported an error on {name}.sp:\n{result.stdout[-3000:]}")
    return result.stdout


def figure(log: str, name: str) -> float:
    """The number printed once as `name = number`."""
    found = re.findall(rf"^{name} = ({NUMBER})[ \t]*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name} is printed as a number {len(found)} times, not once")
    return float(found[0])
