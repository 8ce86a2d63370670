"""The errors that stop one cell and let the others build: bad CDL, unplaceable netlist, tool failure."""
from unro.layout.place import PlaceError
from unro.layout.stages import TopologyError
from unro.source.cdl import CdlError
from unro.tools.magic import ToolError

CellError = (CdlError, TopologyError, PlaceError, ToolError, ValueError)
