"""Primitive parameter checks."""

import math
import numbers

from curmulti import tech


class ParameterError(ValueError):
    """A primitive parameter breaks a rule of the kit or of the primitive."""


def length_nm(name, value, least_um=None, rule=None, most_um=None, most_rule=None):
    """Return a length in um as whole nm, checked against the grid and its limits."""
    if value is None:
        raise ParameterError(f"{name}: missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ParameterError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{name}: {value!r} is not a finite number")
    exact = float(value) * 1000.0
    whole = round(exact)
    if abs(exact - whole) > 1e-6 or whole % tech.GRID_NM:
        raise ParameterError(f"{name}: {value} um is off the {tech.GRID_NM} nm grid")
    if least_um is not None and whole < round(least_um * 1000):
        raise ParameterError(f"{name}: {value} um is under {least_um} um ({rule})")
    if most_um is not None and whole > round(most_um * 1000):
        raise ParameterError(f"{name}: {value} um is over {most_um} um ({most_rule})")
    return int(whole)


def count(name, value):
    """Return a whole count of at least 1."""
    if value is None:
        raise ParameterError(f"{name}: missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ParameterError(f"{name}: {value!r} is not a whole number")
    if value < 1:
        raise ParameterError(f"{name}: {value} is under 1")
    return int(value)


def um(value_nm):
    """Write a length in whole nm as um with every digit kept, such as 1000.005 or 4."""
    if isinstance(value_nm, bool) or not isinstance(value_nm, numbers.Integral):
        raise TypeError(f"{value_nm!r} is not a whole number of nm")
    whole, part = divmod(abs(int(value_nm)), 1000)
    text = f"{whole}.{part:03d}".rstrip("0").rstrip(".")
    return f"-{text}" if value_nm < 0 else text


def name_part(value_nm):
    """Write a length for a cell name, such as 4p0 for 4 um or 0p42 for 0.42 um."""
    text = um(value_nm)
    if "." not in text:
        text += ".0"
    return text.replace(".", "p")
