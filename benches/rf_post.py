#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, gain_step, read_drive, rf_figures, s_network  # noqa: E402

TOUCHSTONE = {"high": "carrier_lna.s2p", "low": "carrier_lna_low.s2p"}
TAG = {"high": "", "low": "_low"}


def write_touchstone(folder, corner, mode):
    frequency, drive1 = read_drive(folder / f"rf_drive1{TAG[mode]}.txt")
    _, drive2 = read_drive(folder / f"rf_drive2{TAG[mode]}.txt")
    network = s_network(frequency, drive1, drive2)
    network.name = "carrier_lna"
    network.frequency.unit = "ghz"
    where = f"at corner {corner}" if corner else "with SIGNOFF_CORNER unset"
    network.comments = f" rf bench of carrier-lna {where}, {mode} gain, S-parameters after calibration, 50 ohm"

    # write beside and rename, so a failed write leaves no partial file
    partial = folder / (TOUCHSTONE[mode] + ".partial")
    text = network.write_touchstone(
        return_string=True,
        r_ref=50.0,
        format_spec_A="{:.9e}",
        format_spec_B="{:.9e}",
        format_spec_freq="{:.6f}",
    )
    partial.write_text(text)
    partial.replace(folder / TOUCHSTONE[mode])


def main(arguments):
    if len(arguments) > 1:
        print("usage: rf_post.py [RUN_FOLDER]  (default $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rf_post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)

    # both gain modes; the figures are printed only once the Touchstone file is written
    try:
        figures = rf_figures(folder)
        figures.update(rf_figures(folder, "low"))
        figures.update(gain_step(folder))
        for mode in TOUCHSTONE:
            write_touchstone(folder, os.environ.get("SIGNOFF_CORNER", ""), mode)
    except MeasureError as error:
        print(f"rf_post: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"rf_post: error: can't write a Touchstone file in {folder}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
