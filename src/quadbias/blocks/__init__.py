"""Blocks built from the primitives."""

from .ringed_mos import RingedMos

__all__ = ["RingedMos"]
