"""The full-range CNN cell and its sub-blocks, as schematics."""

from .state_node import state_node

__all__ = ["state_node"]
