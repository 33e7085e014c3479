#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, rf_figures  # noqa: E402


def main(arguments):
    if len(arguments) > 1:
        print("usage: rf_post.py [RUN_FOLDER]  (default $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rf_post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = rf_figures(folder)
    except MeasureError as error:
        print(f"rf_post: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
