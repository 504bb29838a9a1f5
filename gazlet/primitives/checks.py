"""Parameter checks"""

from gazlet import tech
from gazlet.layout.shapes import snap


class ParameterError(ValueError):
    """A primitive parameter outside its legal range."""


def check_kit(kit):
    if kit != tech.KIT:
        raise ParameterError(f"kit must be {tech.KIT!r}, the only kit gazlet draws for, not {kit!r}")


def check_range(name, value, low, high, unit=""):
    """Raise unless low <= value <= high, naming the parameter and its range."""
    words = f" {unit}" if unit else ""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
        raise ParameterError(f"{name} must lie from {low:g} to {high:g}{words}, not {value!r}")


def check_choice(name, value, choices):
    if value not in choices:
        raise ParameterError(f"{name} must be one of {', '.join(map(repr, choices))}, not {value!r}")


def check_whole(name, value, low, high):
    """Raise unless value is a whole number from low to high."""
    if not isinstance(value, int) or isinstance(value, bool):
        raise ParameterError(f"{name} must be a whole number from {low} to {high}, not {value!r}")
    check_range(name, value, low, high)


def check_grid(name, value, step=tech.GRID_NM, reason=""):
    """Raise unless a length in um lies on the drawing grid and is a multiple of step nm."""
    try:
        nanometres = snap(value)
    except ValueError as error:
        raise ParameterError(f"{name} = {value} um is off the {tech.GRID_NM} nm grid") from error
    if nanometres % step:
        raise ParameterError(f"{name} must be a multiple of {step} nm{reason}, not {value}")
