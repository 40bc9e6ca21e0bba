"""Reference model of the full-range CNN state equation."""

from .core import ModelError, Result, Template, simulate, stability_limit, worst_settling
from . import cases

__all__ = ["ModelError", "Result", "Template", "cases", "simulate", "stability_limit", "worst_settling"]
