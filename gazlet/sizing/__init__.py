"""gm/ID tables and input-device sizing"""

from gazlet.sizing.chain import (Amplifier, Placement, Resistors, Transistor, enc, gain, ladder, output_power,
                                 pulse)
from gazlet.sizing.device import RANGES, Sizing, evaluate, size
from gazlet.sizing.tables import TableError, build, corners, load, table

__all__ = ["Amplifier", "Placement", "RANGES", "Resistors", "Sizing", "TableError", "Transistor", "build",
           "corners", "enc", "evaluate", "gain", "ladder", "load", "output_power", "pulse", "size", "table"]
