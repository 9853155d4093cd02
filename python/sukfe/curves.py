"""Datasheet curves from the runs of signoff/sukfe.toml: gain, input noise and the wake-up at each corner."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

from . import model

CORNERS = ("tt", "ss_cold", "ff_hot")


def read_pairs(path):
    """x and y of a one-vector wrdata file, refusing a file that is missing, short or not numeric."""
    try:
        x, y = model.read_sweep(path)
    except (model.ModelError, OSError, ValueError) as error:
        raise SystemExit(f"{path}: {error}")
    return numpy.asarray(x), numpy.asarray(y)


def corner_data(runs, bench, name, corners=CORNERS):
    return {corner: read_pairs(Path(runs) / bench / corner / name) for corner in corners}


def gain_plot(curves, output):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, (frequency, gain) in curves.items():
        axis.semilogx(frequency, gain, lw=1, label=corner)
    axis.set_xlim(1e-3, 1e4)
    top = max(numpy.max(gain) for _, gain in curves.values())
    axis.set_ylim(top - 40, top + 3)
    axis.axvspan(0.5, 150, color="grey", alpha=0.1, lw=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("aout / (elp − eln) (dB)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def noise_plot(curves, output):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, (frequency, density) in curves.items():
        axis.loglog(frequency, density * 1e6, lw=1, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (µV/√Hz)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def wake_plot(curves, output):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, (time, offset) in curves.items():
        axis.plot(time * 1e3, offset * 1e3, lw=0.8, label=corner)
    axis.axvspan(4.1, 50.1, color="grey", alpha=0.1, lw=0)
    axis.set_ylim(-60, 60)
    axis.set_xlabel("time, en rising at 0.1 ms (ms)")
    axis.set_ylabel("aout − vcm (mV)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="spec folder of a signoff run or sim of signoff/sukfe.toml")
    parser.add_argument("folder", help="where the PNG files go")
    options = parser.parse_args(arguments)
    folder = Path(options.folder)
    gain_plot(corner_data(options.runs, "ac", "ac.dat"), folder / "gain.png")
    noise_plot(corner_data(options.runs, "noise", "noise.dat"), folder / "noise.png")
    wake_plot(corner_data(options.runs, "wake", "wake.dat"), folder / "wake.png")


if __name__ == "__main__":
    main()
