#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, read_drive, rf_figures, s_network  # noqa: E402

TOUCHSTONE = "carrier_lna.s2p"


def write_touchstone(folder, corner):
    frequency, drive1 = read_drive(folder / "rf_drive1.txt")
    _, drive2 = read_drive(folder / "rf_drive2.txt")
    network = s_network(frequency, drive1, drive2)
    network.name = "carrier_lna"
    network.frequency.unit = "ghz"
    where = f"at corner {corner}" if corner else "with SIGNOFF_CORNER unset"
    network.comments = f" rf bench of carrier-lna {where}, S-parameters after calibration, 50 ohm"

    # write beside and rename, so a failed write leaves no partial file
    partial = folder / (TOUCHSTONE + ".partial")
    text = network.write_touchstone(
        return_string=True,
        r_ref=50.0,
        format_spec_A="{:.9e}",
        format_spec_B="{:.9e}",
        format_spec_freq="{:.6f}",
    )
    partial.write_text(text)
    partial.replace(folder / TOUCHSTONE)


def main(arguments):
    if len(arguments) > 1:
        print("usage: rf_post.py [RUN_FOLDER]  (default $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rf_post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)

    # the figures are printed only once the Touchstone file is written
    try:
        figures = rf_figures(folder)
        write_touchstone(folder, os.environ.get("SIGNOFF_CORNER", ""))
    except MeasureError as error:
        print(f"rf_post: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"rf_post: error: can't write {folder / TOUCHSTONE}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
