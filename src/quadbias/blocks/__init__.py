"""Blocks built from the primitives."""

from .hbt_array import HbtArray
from .lna_core import LnaCore
from .mirror import Mirror
from .pair import Pair
from .ringed_mos import RingedMos

__all__ = ["HbtArray", "LnaCore", "Mirror", "Pair", "RingedMos"]
