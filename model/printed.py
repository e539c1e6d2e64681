import math
import re

from model.converter import ModelError

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def printed_values(text, names):
    """Values echoed as 'name = value' in a simulator log, every name once and finite."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise ModelError(f"{name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite: {word!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{missing[0]} was not printed")
    return found
