"""SG13G2 layout primitives on klayout.db and the kit's SG13_dev PCells."""

from .core import ParameterError, Result, assemble, new_layout
from .guard_ring import guard_ring
from .isolated_nmos import isolated_nmos
from .mirror import mirror, transistor

__all__ = ["ParameterError", "Result", "assemble", "guard_ring", "isolated_nmos", "mirror", "new_layout", "transistor"]
