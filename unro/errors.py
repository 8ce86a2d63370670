"""The errors that stop one cell and let the others build: bad CDL, unplaceable netlist, tool failure."""
from unro.cdl import CdlError
from unro.place import PlaceError
from unro.stages import TopologyError
from unro.tools.magic import ToolError

CellError = (CdlError, TopologyError, PlaceError, ToolError, ValueError)
