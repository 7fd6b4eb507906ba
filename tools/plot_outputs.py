"""Plots the two output currents of a bench record to a PNG."""
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(record, picture, title="ARASO outputs, tt, extracted integrator"):
    with open(record) as handle:
        names = handle.readline().split()
    data = numpy.loadtxt(record, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise SystemExit(f"{record}: {data.shape[1]} columns for {len(names)} names")
    time = data[:, names.index("time")] * 1e6
    figure, axes = plt.subplots(figsize=(8, 3.2))
    for name, label in (("i(vsin)", "IOUT_SIN"), ("i(vcos)", "IOUT_COS")):
        axes.plot(time, data[:, names.index(name)] * 1e6, lw=0.7, label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output current (uA)")
    axes.set_title(title)
    axes.grid(True, lw=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:])
