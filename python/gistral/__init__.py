"""Gistral bias macro support."""

from .trim import Trim, trim, trim_code

__all__ = ["Trim", "trim", "trim_code"]
