"""The primitive cells of the library."""

from .guard_ring import GuardRing
from .mos import Mos

__all__ = ["GuardRing", "Mos"]
