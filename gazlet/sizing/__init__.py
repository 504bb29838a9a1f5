"""gm/ID tables and input-device sizing"""

from gazlet.sizing.chain import Resistors, enc, gain, ladder, output_power
from gazlet.sizing.device import RANGES, Sizing, evaluate, size
from gazlet.sizing.tables import TableError, build, corners, load, table

__all__ = ["RANGES", "Resistors", "Sizing", "TableError", "build", "corners", "enc", "evaluate", "gain",
           "ladder", "load", "output_power", "size", "table"]
