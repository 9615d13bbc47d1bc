"""Figures from simulation data: one definition of each, for signoff's post steps and for sizing."""

from .cv import cv, effective_capacitance, sizing_rows
from .fourier import fundamental
from .q import Impedance, MeasureError, impedance, read_wrdata, switch_q

__all__ = ["Impedance", "MeasureError", "cv", "effective_capacitance", "fundamental", "impedance", "read_wrdata",
           "sizing_rows", "switch_q"]
