"""Figures printed as 'name = number' in the logs of ngspice, the benches and the model."""

import math
import re

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")


class FigureError(ValueError):
    pass


def figures(text, names):
    """{name: value} for each name, which must be printed exactly once as 'name = number'.

    A line that starts with a wanted name and '=' but does not hold one finite
    number fails, so a garbled figure is never read as a missing one. Lines of
    other names are left alone (ngspice's own 'vpk = 0.56 at= 7e-06').
    """
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in found:
            continue
        name, rest = match.group(1), match.group(2).split()
        try:
            if len(rest) != 1:
                raise ValueError
            value = float(rest[0])
        except ValueError:
            raise FigureError(f"{name} is printed as {match.group(2).strip()!r}, not one number") from None
        if not math.isfinite(value):
            raise FigureError(f"{name} is printed as {value}")
        found[name].append(value)
    for name, values in found.items():
        if not values:
            raise FigureError(f"{name} is not printed")
        if len(values) > 1:
            raise FigureError(f"{name} is printed {len(values)} times ({', '.join(f'{v:g}' for v in values)})")
    return {name: values[0] for name, values in found.items()}


def figure(text, name):
    """The one value printed as 'name = number'."""
    return figures(text, [name])[name]
