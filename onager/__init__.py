# ----------------------------------------------------------------------------
# __init__.py  public names of the onager library
# ----------------------------------------------------------------------------

from .capacitor import mim_array
from .cell import Cell
from .kit import Kit, OnagerError
from .primitives import diff_pair, guard_ring, mirror, pseudo_resistor, transistors

__all__ = ["Cell", "Kit", "OnagerError", "diff_pair", "guard_ring", "mim_array", "mirror", "pseudo_resistor", "transistors"]
