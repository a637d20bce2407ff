"""Writers that walk a cell description: SPICE, CDL, GDS and LEF."""

from . import cdl, gds, lef, spice
from .hierarchy import walk

__all__ = ["cdl", "gds", "lef", "spice", "walk"]
