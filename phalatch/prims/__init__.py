"""Matched layout primitives, each returning Primitive(cell, netlist, pins)."""

from phalatch.prims.base import DEFAULT_DEVICE, ParameterError, Pin, Primitive
from phalatch.prims.pairs import cross_coupled, diff_pair
from phalatch.prims.ring import guard_ring, guard_ring_around, well_tie
from phalatch.prims.switch import switch
from phalatch.prims.tgate import transmission_gate
from phalatch.prims.mirror import mirror
from phalatch.prims.array import unit_array

__all__ = ["DEFAULT_DEVICE", "ParameterError", "Pin", "Primitive", "cross_coupled", "diff_pair", "guard_ring",
           "guard_ring_around", "switch", "well_tie"]
__all__ += ["mirror", "transmission_gate", "unit_array"]
