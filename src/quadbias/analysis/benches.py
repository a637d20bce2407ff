"""The project's RF benches run in plain ngspice on any sizing of the LNA core, for the sizing and its studies.

Sign-off runs the benches on the catalogue's core. The sizing needs the same decks on cores that
are not built, so this writes the core's netlist and generated include into a run folder of its
own, takes the committed bench files and the locked corner table as they are, and prints what
the deck prints. A parameter of the includes can be moved, as sign-off's --at does.
"""

import re
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import ngspice
from .sizing import LnaSizes

ROOT = Path(__file__).parents[3]
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff/gps_lna.limits.toml"
INCLUDES = ("lna_bench.inc", "offtile.inc")

# Model sections of the kit's corner libraries that the core's devices need
SECTIONS = {"res": "cornerRES.lib", "cap": "cornerCAP.lib", "hbt": "cornerHBT.lib"}


def corners() -> dict:
    """The specification's corners by name, from the locked limits file."""
    table = tomllib.loads(LIMITS.read_text())
    found = {corner["name"]: corner for corner in table.get("corner", [])}
    if not found:
        raise ValueError(f"{LIMITS} names no corner")
    return found


def _header(title: str, corner: dict) -> list:
    lines = [title]
    for key, library in SECTIONS.items():
        lines.append(f".lib {ngspice.kit()}/libs.tech/ngspice/models/{library} {key}_{corner.get(key, 'typ')}")
    return lines + [f".temp {corner['temp']}", f".param vdd={corner['vdd']}", ".include cells.spice"]


def _moved(texts: dict, parameters: dict) -> dict:
    """The include texts with each named .param set to its new value, which must stand once in them."""
    texts = dict(texts)
    for name, value in parameters.items():
        pattern = re.compile(rf"^\.param {re.escape(name)} = .*$", re.MULTILINE)
        holders = [file for file, text in texts.items() if len(pattern.findall(text)) == 1]
        if len(holders) != 1 or sum(len(pattern.findall(text)) for text in texts.values()) != 1:
            raise ValueError(f"parameter {name!r} is not set once in the bench's includes")
        texts[holders[0]] = pattern.sub(f".param {name} = {value}", texts[holders[0]])
    return texts


def deck(bench: str, sizes: LnaSizes, corner: str, folder: Path, parameters: dict | None = None) -> str:
    """Write the run folder's cells and includes for the sizes and return the deck of benches/BENCH.sp."""
    from ..blocks.lna_core import GENERATED_INCLUDE, LnaCore, design_include
    from ..views import spice

    table = corners()
    if corner not in table:
        raise ValueError(f"corner: {corner!r} is not one of {', '.join(table)}")
    core = LnaCore(sizes)
    folder = Path(folder)
    spice.write(core, folder / "cells.spice", "quadbias.analysis.benches")
    texts = {name: (BENCHES / name).read_text() for name in INCLUDES}
    texts[GENERATED_INCLUDE] = design_include(sizes, "quadbias.analysis.benches")
    for name, text in _moved(texts, parameters or {}).items():
        (folder / name).write_text(text)

    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    body, count = re.subn(r"^(Xcore .*) lna_core_\w+$", rf"\1 {core.name}", body, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"benches/{bench}.sp holds {count} lines of Xcore, not one")
    return "\n".join(_header(title, table[corner])) + "\n" + body


def run(bench: str, sizes: LnaSizes, corner: str, parameters: dict | None = None) -> str:
    """The log of one bench at one corner."""
    with tempfile.TemporaryDirectory(prefix=f"quadbias_{bench}_") as folder:
        return ngspice.run(Path(folder), bench, deck(bench, sizes, corner, Path(folder), parameters))


def figures(bench: str, sizes: LnaSizes, names: tuple, parameters: dict | None = None) -> dict:
    """{corner: {name: figure}} at every corner, one ngspice run per corner side by side."""
    table = corners()

    def one(corner):
        log = run(bench, sizes, corner, parameters)
        return {name: ngspice.figure(log, name) for name in names}

    with ThreadPoolExecutor(max_workers=len(table)) as pool:
        return dict(zip(table, pool.map(one, table)))

