# ==============================================================================
# prim    layout primitives
# ==============================================================================

from .caparray import CapArray
from .logic import LogicCell
from .pair import DiffPair
from .quad import ChopperQuad
from .resarray import ResArray
from .ring import GuardRing

__all__ = ["CapArray", "ChopperQuad", "DiffPair", "GuardRing", "LogicCell", "ResArray"]
