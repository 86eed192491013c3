#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  datasheet plots from bench output
# ---------------------------------------------------------------------------
#
# Usage: python3 tools/plots.py RUNS TRIPS OUT
#   RUNS    folder holding the signoff sim runs (build/signoff)
#   TRIPS   trip bench folder of a whole sign-off run, with its mismatch
#           samples (build/signoff/tolrail/spec/trip)
#   OUT     folder for the PNG files (doc)
# Reads the typical runs of the trip, delay, wake and current benches.
# Needs matplotlib, which only this script uses.

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

TRIP_LOW = 1.055
TRIP_HIGH = 1.105
SIZE = (6.0, 3.4)
DPI = 100


def fail(message):
    sys.stderr.write("plots: %s\n" % message)
    sys.exit(1)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_table(path):
    """Columns of an ngspice wrdata table with vector names, by name."""
    if not os.path.isfile(path):
        fail("cannot read %s (run make plots)" % path)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        fail("%s holds too few lines" % path)
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            fail("%s line %d holds %d fields, not %d" % (path, number, len(fields), len(names)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            fail("%s line %d is not numeric" % (path, number))
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(table, name, path):
    if name not in table:
        fail("%s has no column %s" % (path, name))
    return table[name]


def bench_table(runs, config, bench):
    path = os.path.join(runs, "%s.sim.%s" % (config, bench), "spec", bench, "typ", bench + ".dat")
    table = read_table(path)
    return table, path


def mismatch_trips(folder):
    """Falling trips of the mismatch samples by corner, from each sample's
    post output. A sample whose run gave no figure is counted apart."""
    if not os.path.isdir(folder):
        fail("no folder %s (run make signoff first)" % folder)
    trips = {}
    missing = {}
    for name in sorted(os.listdir(folder)):
        match = re.match(r"(\w+)_sample_\d+$", name)
        if not match:
            continue
        corner = match.group(1)
        path = os.path.join(folder, name, "post.log")
        text = open(path).read() if os.path.isfile(path) else ""
        found = re.search(r"^fall_v = (\S+)$", text, re.M)
        if found:
            trips.setdefault(corner, []).append(float(found.group(1)))
        else:
            missing[corner] = missing.get(corner, 0) + 1
    if not trips:
        fail("%s holds no mismatch sample with a falling trip" % folder)
    return trips, missing


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def hysteresis(runs, out):
    table, path = bench_table(runs, "tolrail", "trip")
    time = column(table, "time", path)
    vdd = column(table, "v(vdd)", path)
    pgood = column(table, "v(pgood)", path)
    start = next(index for index, value in enumerate(time) if value >= 20e-6)
    lowest = min(range(start, len(vdd)), key=lambda index: vdd[index])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(vdd[start:lowest + 1], pgood[start:lowest + 1], label="VDD falling")
    axes.plot(vdd[lowest:], pgood[lowest:], "--", label="VDD rising")
    axes.axvspan(TRIP_LOW, TRIP_HIGH, color="0.9", label="falling-trip range")
    axes.set_xlim(1.04, 1.16)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("PGOOD (V)")
    axes.set_title("PGOOD through both trips, typical, extracted core")
    axes.legend(loc="center right")
    axes.grid(True, alpha=0.3)
    save(figure, out, "hysteresis.png")


def waveforms(runs, out):
    delay, delay_path = bench_table(runs, "tolrail", "delay")
    wake, wake_path = bench_table(runs, "tolrail", "wake")
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    time = [1e6 * value for value in column(delay, "time", delay_path)]
    left.plot(time, column(delay, "v(vdd)", delay_path), label="VDD")
    left.plot(time, column(delay, "v(pgood)", delay_path), label="PGOOD")
    left.set_xlim(19.5, 22.0)
    left.set_xlabel("time (us)")
    left.set_ylabel("V")
    left.set_title("Detection: VDD 1.15 to 1.00 V")
    left.legend(loc="center right")
    left.grid(True, alpha=0.3)
    time = [1e6 * value for value in column(wake, "time", wake_path)]
    right.plot(time, column(wake, "v(pd)", wake_path), label="PD")
    right.plot(time, column(wake, "v(pgood)", wake_path), label="PGOOD")
    right.set_xlim(0.0, 22.0)
    right.set_xlabel("time (us)")
    right.set_title("Wake-up: PD falls at 10 us, CLK 2 MHz")
    right.legend(loc="center right")
    right.grid(True, alpha=0.3)
    figure.suptitle("Typical corner, extracted core (wake-up with transistor logic)")
    save(figure, out, "waveforms.png")


def histogram(folder, out):
    trips, missing = mismatch_trips(folder)
    figure, axes = plt.subplots(figsize=SIZE)
    bins = [TRIP_LOW - 0.005 + 0.001 * index for index in range(61)]
    for corner in sorted(trips):
        label = "%s (%d runs" % (corner, len(trips[corner]))
        if missing.get(corner):
            label += ", %d without a figure" % missing[corner]
        axes.hist(trips[corner], bins=bins, histtype="step", label=label + ")")
    for limit in (TRIP_LOW, TRIP_HIGH):
        axes.axvline(limit, color="black", linestyle=":")
    axes.set_xlabel("falling trip (V)")
    axes.set_ylabel("runs")
    axes.set_title("Falling trip with mismatch, extracted core")
    axes.set_ylim(0, 1.6 * axes.get_ylim()[1])
    axes.legend(loc="upper left", fontsize="small")
    save(figure, out, "trip_histogram.png")


def current(runs, out):
    table, path = bench_table(runs, "tolrail_plots", "current")
    vdd = column(table, "v(vdd)", path)
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label in (("i(von)", "PD low"), ("i(voff)", "PD high")):
        drawn = [max(abs(value), 1e-12) for value in column(table, name, path)]
        axes.semilogy(vdd, drawn, label=label)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("supply current (A)")
    axes.set_title("Core supply current, typical, rising DC sweep")
    axes.legend(loc="lower right")
    axes.grid(True, which="both", alpha=0.3)
    save(figure, out, "supply_current.png")


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(os.path.join(out, name), dpi=DPI)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 3:
        fail("usage: python3 tools/plots.py RUNS TRIPS OUT")
    runs, trips, out = arguments
    if not os.path.isdir(out):
        fail("no folder %s" % out)
    hysteresis(runs, out)
    waveforms(runs, out)
    current(runs, out)
    histogram(trips, out)


if __name__ == "__main__":
    main(sys.argv[1:])
