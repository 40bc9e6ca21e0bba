"""Hasmir: matched IHP SG13G2 primitives and the full-range CNN cell."""

from .errors import ParameterError

__all__ = ["ParameterError"]
