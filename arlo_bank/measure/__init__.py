"""Figures from simulation data: one definition of each, for signoff's post steps and for sizing."""

from .q import Impedance, MeasureError, impedance, read_wrdata, switch_q

__all__ = ["Impedance", "MeasureError", "impedance", "read_wrdata", "switch_q"]
