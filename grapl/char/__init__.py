"""Characterisation of the extracted cells with ngspice, one process per cell and corner."""

from grapl.char.job import characterise
from grapl.char.runner import CharError, Corner, load_corners

__all__ = ["CharError", "Corner", "characterise", "load_corners"]
