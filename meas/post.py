import os
import sys
from pathlib import Path

from .wave import MeasError


def report(name, figures):
    """Print the figure lines that figures(folder) gives for the run folder in SIGNOFF_DIR.

    Any measurement or file error is printed as `name: error: ...` and exits with 1, so the
    sign-off tool voids the run rather than read a partial result.
    """
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasError("SIGNOFF_DIR is not set")
        print("\n".join(figures(Path(folder))))
    except (MeasError, OSError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)
