"""SG13G2 layout primitives on klayout.db and the kit's SG13_dev PCells."""

from .cap_array import cap_array
from .core import ParameterError, Result, assemble, new_layout
from .guard_ring import guard_ring
from .mim import mim
from .mirror import mirror, transistor

__all__ = ["ParameterError", "Result", "assemble", "cap_array", "guard_ring", "mim", "mirror", "new_layout",
           "transistor"]
