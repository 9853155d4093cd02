"""Detection errors and latency from the strobe-by-strobe decisions of the detection bench."""

import argparse
import sys

import numpy

from . import ecg

# a run of high decisions belongs to the R-wave whose peak lies within this distance of its first decision
ASSOCIATION_S = 0.1


def read_table(path):
    """Columns time, strobe, qrs of an ngspice wrdata file (each vector written with its own time column)."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < 4:
        raise ValueError(f"{path}: expected time, strobe, time, qrs columns, got shape {data.shape}")
    return data[:, 0], data[:, 1], data[:, 3]


def decisions(time, strobe, qrs, vdd, settle=0.5e-3):
    """Strobe times and the decision that qrs holds a little after each rising strobe edge."""
    half = vdd / 2
    rising = numpy.nonzero((strobe[:-1] < half) & (strobe[1:] >= half))[0]
    if len(rising) == 0:
        raise ValueError("the strobe never rises")
    edges = time[rising] + (half - strobe[rising]) * (time[rising + 1] - time[rising]) / (strobe[rising + 1] - strobe[rising])
    edges = edges[edges + settle <= time[-1]]
    levels = numpy.interp(edges + settle, time, qrs)
    return edges, levels > half


def runs(edges, high):
    """(first, last) strobe times of every maximal run of high decisions."""
    found, start = [], None
    for index, value in enumerate(high):
        if value and start is None:
            start = index
        if not value and start is not None:
            found.append((edges[start], edges[index - 1]))
            start = None
    if start is not None:
        found.append((edges[start], edges[-1]))
    return found


def assign(peaks, found):
    """First decisions of the runs that each R peak owns, by index, and the count of runs that no peak owns."""
    if not peaks:
        raise ValueError("no R peaks")
    owned = {index: [] for index in range(len(peaks))}
    stray = 0
    for first, _ in found:
        distances = [abs(first - peak) for peak in peaks]
        nearest = int(numpy.argmin(distances))
        if distances[nearest] <= ASSOCIATION_S:
            owned[nearest].append(first)
        else:
            stray += 1
    return owned, stray


def score(peaks, found):
    """Errors (missed R-waves, runs away from every R-wave, and every run after the first at one R-wave)
    and the largest distance between an R peak and the first decision of its first run."""
    owned, errors = assign(peaks, found)
    latencies = []
    for index, starts in owned.items():
        if not starts:
            errors += 1
            continue
        errors += len(starts) - 1
        latencies.append(abs(min(starts) - peaks[index]))
    return errors, (max(latencies) if latencies else None)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file: time strobe time qrs")
    parser.add_argument("case", help="record written by sukfe.ecg, for its R peaks")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--delay", type=float, default=0.0, help="time of the record's start in the bench")
    arguments = parser.parse_args()
    peaks = [peak + arguments.delay for peak in ecg.read_peaks(arguments.case)]
    time, strobe, qrs = read_table(arguments.table)
    edges, high = decisions(time, strobe, qrs, arguments.vdd)
    errors, latency = score(peaks, runs(edges, high))
    print(f"errors = {errors}")
    print(f"strobes = {len(edges)}")
    if latency is None:
        print("no R-wave was detected, so detect.latency_ms is not given", file=sys.stderr)
    else:
        print(f"latency_ms = {latency * 1e3:.3f}")


if __name__ == "__main__":
    main()
