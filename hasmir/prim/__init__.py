"""Primitive generators."""

from .hbt_pair import hbt_pair
from .ring import ring

__all__ = ["hbt_pair", "ring"]
