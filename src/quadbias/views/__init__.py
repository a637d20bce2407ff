"""Writers that walk a cell description: SPICE, GDS and LEF."""

from . import gds, lef, spice

__all__ = ["gds", "lef", "spice"]


def walk(cell, seen=None):
    """The cell and every cell below it, children first, each once."""
    seen = {} if seen is None else seen
    for instance in cell.instances():
        walk(instance.cell, seen)
    seen.setdefault(cell.name, cell)
    return list(seen.values())
