"""Drawing layer"""

from gazlet.layout.shapes import Box, Drawing, snap
from gazlet.layout.contacts import cut_array, stack
from gazlet.layout.pins import pin

__all__ = ["Box", "Drawing", "snap", "cut_array", "stack", "pin"]
