"""ngspice runs of the project's benches, composed exactly as signoff composes them."""

from .deck import Corner, Setup, SimError, compose, netlist, spiceinit
from .runner import Job, Ngspice, Result, Runner
from .tables import table_text, write_table

__all__ = ["Corner", "Job", "Ngspice", "Result", "Runner", "Setup", "SimError", "compose", "netlist", "spiceinit",
           "table_text", "write_table"]
