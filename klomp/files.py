"""Whole-file writes."""

import os
import tempfile
from pathlib import Path


def replace_whole(path, text):
    """Write text to path through a temporary file in the same folder and a rename, so a reader sees the old file or the new one."""
    path = Path(path)
    handle, staged = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        # mkstemp makes the file private; give it the mode a plain write would
        mask = os.umask(0)
        os.umask(mask)
        os.fchmod(handle, 0o666 & ~mask)
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(staged, path)
    except BaseException:
        Path(staged).unlink(missing_ok=True)
        raise
