"""Primitive generators."""

from .hbt_pair import hbt_pair
from .mirror import mirror
from .ring import ring

__all__ = ["hbt_pair", "mirror", "ring"]
