"""SG13G2 layout primitives on klayout.db and the kit's SG13_dev PCells."""

from .cap_array import cap_array
from .cc_pair import cc_pair
from .core import ParameterError, Result, assemble, new_layout
from .guard_ring import guard_ring
from .isolated_nmos import isolated_nmos
from .mim import mim
from .mirror import mirror, transistor
from .sc_switch import sc_switch
from .shielded_route import shielded_route

__all__ = ["ParameterError", "Result", "assemble", "cap_array", "cc_pair", "guard_ring", "isolated_nmos", "mim", "mirror",
           "new_layout", "sc_switch", "shielded_route", "transistor"]
