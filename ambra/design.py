import math
import tomllib
from pathlib import Path


class DesignError(ValueError):
    """A design input that cannot be met; the message names the limit."""


def load(path):
    path = Path(path)
    if not path.exists():
        raise DesignError(f"design file {path} does not exist")
    try:
        with path.open("rb") as handle:
            design = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path} is not valid TOML: {error}") from None
    for section in ("cells", "read", "ladder", "bias", "latch"):
        if section not in design:
            raise DesignError(f"design file {path} has no [{section}] section")
    return design


def is_number(value):
    """A finite int or float, and not a bool."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def require(condition, message):
    if not condition:
        raise DesignError(message)
