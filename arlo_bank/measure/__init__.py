"""Figures from simulation data: one definition of each, for signoff's post steps and for sizing."""

from .bias import bias_z
from .cv import cv, effective_capacitance, sizing_rows
from .fourier import fundamental
from .pair import pair_sweep
from .q import Impedance, MeasureError, impedance, read_wrdata, switch_q

__all__ = ["Impedance", "MeasureError", "bias_z", "cv", "effective_capacitance", "fundamental", "impedance",
           "pair_sweep", "read_wrdata", "sizing_rows", "switch_q"]
