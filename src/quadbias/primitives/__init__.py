"""The primitive cells of the library."""

from .guard_ring import GuardRing
from .mim import MimCap
from .mos import Mos
from .npn import NpnUnit
from .resistor import ResistorString

__all__ = ["GuardRing", "MimCap", "Mos", "NpnUnit", "ResistorString"]
