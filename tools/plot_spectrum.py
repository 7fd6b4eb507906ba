import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PERIODS = 10
POINTS = 256  # samples a period on the uniform grid
HARMONICS = 10
CENTRE = 10e-6  # DC of IOUT_SIN, where the rising crossings are taken


def read_record(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or "time" not in names or "i(vsin)" not in names:
        raise SystemExit(f"{path}: columns {names} do not hold time and i(vsin)")
    return data[:, names.index("time")], data[:, names.index("i(vsin)")]


def spectrum(time, current):
    rising = numpy.flatnonzero((current[:-1] < CENTRE) & (current[1:] >= CENTRE))
    if len(rising) < PERIODS + 2:
        raise SystemExit(f"{len(rising)} rising crossings, {PERIODS + 2} or more needed")

    # Crossings are interpolated so that the window holds exactly PERIODS
    # periods and the FFT needs no taper.
    crossings = []
    for index in rising[-(PERIODS + 1):]:
        fraction = (CENTRE - current[index]) / (current[index + 1] - current[index])
        crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    start, end = crossings[0], crossings[-1]
    count = PERIODS * POINTS
    grid = start + (end - start) * numpy.arange(count) / count
    samples = numpy.interp(grid, time, current)

    magnitude = numpy.abs(numpy.fft.rfft(samples - samples.mean())) / count * 2
    frequency = numpy.arange(len(magnitude)) / (end - start)
    fundamental = magnitude[PERIODS]
    if fundamental <= 0:
        raise SystemExit("no fundamental")
    level = 20 * numpy.log10(numpy.maximum(magnitude, 1e-12 * fundamental) / fundamental)
    harmonics = magnitude[PERIODS * numpy.arange(2, HARMONICS + 1)]
    thd = 10 * numpy.log10(numpy.sum(harmonics ** 2) / fundamental ** 2)
    return frequency, level, PERIODS / (end - start), fundamental, thd


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_spectrum.py thd.dat OUT.png [TITLE]")
    record, picture = sys.argv[1], sys.argv[2]
    title = sys.argv[3] if len(sys.argv) == 4 else "IOUT_SIN spectrum, tt, extracted integrators"
    frequency, level, fundamental_hz, amplitude, thd = spectrum(*read_record(record))

    # PLOT
    shown = frequency <= (HARMONICS + 0.5) * fundamental_hz
    figure, axes = plt.subplots(figsize=(7, 3.2))
    axes.vlines(frequency[shown] / 1e3, -120, level[shown], lw=1.2)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(title)
    axes.grid(True, lw=0.3)
    axes.text(0.98, 0.95, f"f0 = {fundamental_hz / 1e3:.1f} kHz, {amplitude * 1e6:.2f} uA peak\n"
              f"THD (2 to {HARMONICS}) = {thd:.1f} dB", transform=axes.transAxes, ha="right", va="top", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    print(f"fundamental_khz = {fundamental_hz / 1e3:.6g}")
    print(f"thd_db = {thd:.6g}")


if __name__ == "__main__":
    main()
