"""Gistral bias macro support."""
