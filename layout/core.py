import argparse
import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402

BLOCKS = ["lna_core", "replica_pair", "comparator"]


def main():
    parser = argparse.ArgumentParser(description="draws the core's leaf cells into GDS")
    parser.add_argument("cells", nargs="*", help=f"any of {', '.join(BLOCKS)} (default: all)")
    parser.add_argument("--out", default="build/gds")
    arguments = parser.parse_args()
    unknown = sorted(set(arguments.cells) - set(BLOCKS))
    if unknown:
        parser.error(f"no cell named {', '.join(unknown)}")
    os.makedirs(arguments.out, exist_ok=True)

    for name in arguments.cells or BLOCKS:
        layout = kit.db.Layout()
        layout.dbu = 0.001
        top = importlib.import_module(name).draw(layout)
        if top.name != name:
            raise RuntimeError(f"{name}.draw() returned a top cell named {top.name}")
        path = os.path.join(arguments.out, f"{name}.gds")
        layout.write(path)
        print(f"{path}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
