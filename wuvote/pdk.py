import os
from pathlib import Path


def kit_path(*parts, error=RuntimeError):
    """A file or folder of ihp-sg13g2 under $PDK_ROOT, raising error when it is not there."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    path = Path(root, "ihp-sg13g2", *parts)
    if not path.exists():
        raise error(f"{'/'.join(parts)} of ihp-sg13g2 is missing under {root}")
    return path
