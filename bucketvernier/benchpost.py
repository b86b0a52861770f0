# Bench post-processing
import os
import sys
from pathlib import Path


class FigureError(ValueError):
    pass


def run(argv, name, compute, label):
    """Read a bench's data file from its run folder, print its figures, and fail on anything unread."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / name
    try:
        if not path.is_file():
            raise FigureError(f"{path} is missing")
        found = compute(path.read_text())
    except FigureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0
