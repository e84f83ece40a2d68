# ==============================================================================
# prim    layout primitives
# ==============================================================================

from .caparray import CapArray
from .pair import DiffPair
from .quad import ChopperQuad
from .resarray import ResArray

__all__ = ["CapArray", "ChopperQuad", "DiffPair", "ResArray"]
