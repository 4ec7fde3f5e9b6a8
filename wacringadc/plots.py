"""Datasheet plots from converter and VCO runs.

python3 -m wacringadc.plots SINE_RUN_FOLDER START_RUN_FOLDER OUTPUT_FOLDER
writes converter_lag.png and vco_start.png. The committed PNGs in doc/ were
made by this script from the runs that doc/datasheet.md names.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .measure import CLOCK, DIVIDER, DOUT, ENABLE, VCO
from .waveform import edges, load


def divider_lag(run_folder, vdd):
    wave = load(Path(run_folder) / "converter.dat", [ENABLE, CLOCK, DOUT, VCO, DIVIDER])
    time = wave["time"]
    clock = edges(time, wave[CLOCK], vdd / 2)
    divider = edges(time, wave[DIVIDER], vdd / 2)
    starts, lags = [], []
    for start, stop in zip(clock[:-1], clock[1:]):
        inside = divider[(divider >= start) & (divider < stop)]
        if len(inside) == 1:
            starts.append(start)
            lags.append(inside[0] - start)
    return np.array(starts), np.array(lags)


def plot_lag(run_folder, output, vdd=1.8):
    starts, lags = divider_lag(run_folder, vdd)
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(1e6 * starts, 1e9 * lags, ".", markersize=3, label="divider edge after clock edge")
    for level, text in ((0.6, "window 0.6 ns"), (10.0, "10 ns")):
        axis.axhline(level, color="grey", linewidth=0.8, linestyle="--")
        axis.text(0.02, level + 0.15, text, fontsize=8, color="grey")
    axis.axvspan(0, 1e6 * starts[0] + 0.5, color="0.92")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("phase lag e (ns)")
    axis.set_ylim(0, 11)
    axis.set_title("Converter, 100 mV 1 MHz sine, tt, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_start(run_folder, output, vdd=1.8):
    wave = load(Path(run_folder) / "vco_start.dat", ["v(en)", "v(ckv)"])
    figure, axis = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    axis.plot(1e9 * wave["time"], wave["v(ckv)"], linewidth=0.8, label="CKV")
    axis.plot(1e9 * wave["time"], wave["v(en)"], linewidth=0.8, label="EN")
    axis.set_xlim(0, 40)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.legend(loc="lower right", fontsize=8)
    axis.set_title("VCO start-up at code 16, tt, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    sine, start, output = (Path(name) for name in argv)
    output.mkdir(parents=True, exist_ok=True)
    plot_lag(sine, output / "converter_lag.png")
    plot_start(start, output / "vco_start.png")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
