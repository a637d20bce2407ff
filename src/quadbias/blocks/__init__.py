"""Blocks built from the primitives."""

from .mirror import Mirror
from .pair import Pair
from .ringed_mos import RingedMos

__all__ = ["Mirror", "Pair", "RingedMos"]
