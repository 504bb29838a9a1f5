"""Pins in the top cell"""

from gazlet import tech


def pin(drawing, metal, net, box):
    """Draw a pin shape and its label on a routing metal over a drawn box of the same net."""
    if metal not in tech.PIN_LAYERS:
        raise ValueError(f"{drawing.name}: pin {net} on {metal}, which has no pin purpose")
    drawing.rect(metal, box)
    drawing.rect(tech.PIN_LAYERS[metal], box)
    x, y = box.centre
    x -= x % tech.GRID_NM
    y -= y % tech.GRID_NM
    drawing.text(tech.LABEL_LAYERS[metal], net, x, y)
    return box
