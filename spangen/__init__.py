"""Matched current-array layout primitives for the sky130A thick-oxide devices."""

__version__ = "0.1.0"
