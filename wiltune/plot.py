import argparse
import sys
from pathlib import Path

import numpy as np

from wiltune import measure
from wiltune.measure import MeasurementError
from wiltune.spicedata import read_ac_per_volt, read_tran


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wiltune.plot")
    parser.add_argument("run", type=Path, help="tune_ac run folder")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    options = parser.parse_args(argv)

    try:
        freq, h = read_ac_per_volt(options.run / "ac_dm.txt", "h", "drive")
        time, vctrl, _ = read_tran(options.run / "vctrl.txt")
        edge = measure.f3db(freq, h)
    except (MeasurementError, OSError) as error:
        print(f"wiltune.plot: {error}", file=sys.stderr)
        return 1

    # Agg writes files without a display
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    options.out.mkdir(parents=True, exist_ok=True)
    gain = measure.gain_db(h)

    figure, axis = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx(freq / 1e6, gain)
    axis.axvline(edge / 1e6, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(max(gain.min(), -80), 5)
    axis.set_title(f"wiltune response after power-up tuning, edge {edge / 1e6:.3f} MHz")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(options.out / "response.png")

    figure, axis = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(time * 1e6, vctrl)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vctrl (V)")
    axis.set_title("vctrl during power-up tuning")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(options.out / "vctrl.png")

    print(f"f3db_mhz = {edge / 1e6:.6g}")
    print(f"plots in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
