"""Primitive generators."""

from .cmim_array import cmim_array
from .hbt_pair import hbt_pair
from .mirror import mirror
from .resistor import resistor
from .ring import ring
from .sign_switch import sign_switch

__all__ = ["cmim_array", "hbt_pair", "mirror", "resistor", "ring", "sign_switch"]
