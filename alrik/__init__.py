"""SG13G2 layout primitives on klayout.db and the kit's SG13_dev PCells."""

from .core import ParameterError, Result, assemble, new_layout
from .guard_ring import guard_ring
from .mirror import mirror, transistor
from .sc_switch import sc_switch

__all__ = ["ParameterError", "Result", "assemble", "guard_ring", "mirror", "new_layout", "sc_switch",
           "transistor"]
