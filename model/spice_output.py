"""Figures printed by ngspice as 'name = value'."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SpiceOutputError(ValueError):
    pass


def read_figures(text, names):
    """Each named figure, printed exactly once as a finite number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise SpiceOutputError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise SpiceOutputError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise SpiceOutputError(f"{name} is {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceOutputError("not printed: " + ", ".join(missing))
    return found


def read_series(text, prefix, count):
    """Figures prefix0 .. prefix{count-1} as a list."""
    names = [f"{prefix}{k}" for k in range(count)]
    found = read_figures(text, names)
    return [found[name] for name in names]
