"""Parameter checks"""

from gazlet import tech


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
