"""Files of the process kit"""

import os
from pathlib import Path


class KitError(RuntimeError):
    """A file of the kit that can't be found."""


def pdk_file(relative, error=KitError):
    """The path of a file under $PDK_ROOT, raising `error` where the variable or the file is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.exists():
        raise error(f"{path} is missing")
    return path
