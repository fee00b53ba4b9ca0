"""One sign-off flow for any cell (see flow.py): DRC, LVS with device counts and sizes, PEX,
structure rules, planted faults.  Magic and netgen scripts live in flow/magic and flow/netgen."""
from .cell import Cell
from .flow import Flow, bbox_area_mm2
from .tools import FlowError

__all__ = ["Cell", "Flow", "FlowError", "bbox_area_mm2"]
