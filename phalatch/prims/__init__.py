"""Matched layout primitives, each returning Primitive(cell, netlist, pins)."""

from phalatch.prims.base import ParameterError, Pin, Primitive
from phalatch.prims.pairs import cross_coupled, diff_pair
from phalatch.prims.ring import guard_ring, well_tie
from phalatch.prims.switch import switch

__all__ = ["ParameterError", "Pin", "Primitive", "cross_coupled", "diff_pair", "guard_ring",
           "switch", "well_tie"]
