"""Long records on the Verilog-A model: frequency over every trim code, the trim procedure over offsets,
the tuning line and the start-up over codes, at each corner."""
import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "trim"))
import oscillator  # noqa: E402
import trim  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TRIM_POINTS = {1: 150e3, 0: 30e3}        # target at IO2 = 3 uA, by range
NOMINAL_K = {1: 50e9, 0: 10e9}           # Hz/A
LIMIT = 2.0                              # error after trim, %
SETTLED_CYCLES = 24                      # after the release, as in the model bench
BUILD = ROOT / "build" / "records"
RECORDS = ROOT / "doc" / "records"


SCHEMATIC = []                           # ["--schematic"] simulates every block from its schematic


# PARAMETERS FROM THE BENCHES
def corner_model(corner):
    """Runs the model_card bench at a corner and returns (folder, header, params, osdi)."""
    out = BUILD / f"params_{corner}"
    done = subprocess.run(["signoff", "sim", "signoff/araso.toml", "model_card", "--corner", corner, "-j", "1",
                           *SCHEMATIC, "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec" / "model_card" / corner
    if done.returncode != 0 or not (folder / "araso.osdi").exists():
        raise RuntimeError(f"model_card at {corner} failed:\n{done.stdout}{done.stderr}")
    os.environ.update(SPICE_USERINIT_DIR=str(out / "spice"), PDK="ihp-sg13g2")
    runs = BUILD / f"runs_{corner}"
    runs.mkdir(parents=True, exist_ok=True)
    return runs, folder / "header.spice", folder / "params.spice", folder / "araso.osdi"


def release_time(params):
    match = re.search(r"\brelease_time=(\S+)", Path(params).read_text())
    if not match:
        raise RuntimeError(f"{params} has no release_time")
    return float(match.group(1))


def point(model, name, range_, io2, code, cycles=SETTLED_CYCLES):
    """Figures of one model run, or the reason it gave none. The run lasts the release and then cycles."""
    runs, header, params, osdi = model
    top, preamble = oscillator.model(params, osdi)
    expected = NOMINAL_K[range_] * io2 * trim.ideal_ratio(code)
    cycles += math.ceil(release_time(params) * expected)
    try:
        record = oscillator.run(runs, name, header, top, range_, io2, code, expected, cycles, preamble=preamble)
        return oscillator.figures(record), ""
    except RuntimeError as problem:
        return {}, str(problem).replace("\n", " ")


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


# TRIM OVER EVERY CODE
def procedure(table, offset):
    """The trim procedure on a part whose K is off by the factor offset; table[range][code] in Hz."""
    measured = {range_: [offset * freq for freq in table[range_]] for range_ in table}
    target = TRIM_POINTS[1]
    first = (trim.MID, measured[1][trim.MID])
    second_code = trim.second_code(*first, target)
    code = trim.choose_code(first, (second_code, measured[1][second_code]), target)
    after = {range_: trim.error_pct(measured[range_][code], TRIM_POINTS[range_]) for range_ in measured}
    reachable = measured[1][0] <= target * (1 + LIMIT / 100) and measured[1][-1] >= target * (1 - LIMIT / 100)
    return trim.error_pct(first[1], target), code, after, reachable


def trim_records(corners):
    codes_rows, sweep_rows, failures, misses = [], [], 0, 0
    tables = {}
    for corner in corners:
        model = corner_model(corner)
        table = {}
        for range_ in (1, 0):
            table[range_] = []
            for code in range(trim.CODES):
                values, problem = point(model, f"trim_r{range_}_c{code}", range_, 3e-6, code)
                freq = values.get("freq_hz", float("nan"))
                failures += bool(problem)
                table[range_].append(freq)
                codes_rows.append([corner, range_, code, f"{freq:.6g}", problem or "ok"])
        tables[corner] = table
        if any(freq != freq for freq in table[1] + table[0]):
            continue
        for step in range(-40, 61):
            offset = 1 + step / 100
            before, code, after, reachable = procedure(table, offset)
            worst = max(after.values())
            verdict = "pass" if worst <= LIMIT else ("fail" if reachable else "out of reach")
            misses += verdict == "fail"
            sweep_rows.append([corner, f"{100 * (offset - 1):.0f}", f"{before:.3f}", code,
                               f"{after[1]:.3f}", f"{after[0]:.3f}", "yes" if reachable else "no", verdict])
    write(RECORDS / "trim_codes.csv", ["corner", "range", "code", "freq_hz", "status"], codes_rows)
    write(RECORDS / "trim_sweep.csv", ["corner", "k_offset_pct", "error_before_pct", "code", "error_after_high_pct",
                                       "error_after_low_pct", "reachable", "verdict"], sweep_rows)
    curves = {(corner, range_): list(enumerate(table[range_])) for corner, table in tables.items() for range_ in table}
    plot_ranges(curves, "trim code", "IO2 = 3 uA", "Frequency over the trim codes, Verilog-A model",
                "trim_codes.png", TRIM_POINTS)
    print(f"trim: {misses} reachable offsets end outside {LIMIT}% after trim")
    return failures


def plot_ranges(curves, xlabel, subtitle, title, picture, targets=None):
    """Frequency in both ranges, one curve a corner; curves[(corner, range)] is a list of (x, Hz)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for side, range_ in zip(axes, (1, 0)):
        for (corner, curve_range), points in curves.items():
            if curve_range == range_:
                side.plot([x for x, _ in points], [freq / 1e3 for _, freq in points], marker=".", lw=0.8,
                          label=corner)
        if targets:
            side.axhline(targets[range_] / 1e3, color="k", lw=0.5, ls="--")
        side.set_title(f"range {range_}, {subtitle}")
        side.set_xlabel(xlabel)
        side.set_ylabel("frequency (kHz)")
        side.grid(True, lw=0.3)
    axes[0].legend(loc="upper left")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / picture, dpi=90)


# TUNING LINE AND START-UP OVER CODES
def tuning_records(corners):
    rows, failures, lines = [], 0, {}
    currents = [(10 + 2 * step) * 1e-7 for step in range(21)]
    for corner in corners:
        model = corner_model(corner)
        for range_ in (1, 0):
            for io2 in currents:
                values, problem = point(model, f"tune_r{range_}_{io2 * 1e7:.0f}", range_, io2, trim.MID)
                freq = values.get("freq_hz", float("nan"))
                failures += bool(problem)
                lines.setdefault((corner, range_), []).append((io2, freq))
                rows.append([corner, range_, f"{io2 * 1e6:.1f}", f"{freq:.6g}",
                             f"{values.get('amplitude_sin_ua', float('nan')):.4g}", problem or "ok"])
    write(RECORDS / "tuning_line.csv", ["corner", "range", "io2_ua", "freq_hz", "amplitude_sin_ua", "status"], rows)

    curves = {key: [(io2 * 1e6, freq) for io2, freq in points] for key, points in lines.items()}
    plot_ranges(curves, "IO2 (uA)", f"code {trim.MID}", "Tuning line, 21 points a range, Verilog-A model",
                "tuning_line.png")
    return failures


def startup_records(corners):
    rows, failures = [], 0
    for corner in corners:
        model = corner_model(corner)
        for range_ in (1, 0):
            for code in range(trim.CODES):
                values, problem = point(model, f"start_r{range_}_c{code}", range_, 5e-6, code, cycles=40)
                cycles = values.get("cycles", float("nan"))
                verdict = problem or ("ok" if cycles <= 40 else "late")
                failures += bool(problem)
                rows.append([corner, range_, code, f"{cycles:.3g}", f"{values.get('overshoot_pct', float('nan')):.3g}",
                             verdict])
    write(RECORDS / "startup_codes.csv", ["corner", "range", "code", "cycles", "overshoot_pct", "status"], rows)
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("trim", "tuning", "startup"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--schematic", action="store_true", help="every block from its schematic")
    arguments = parser.parse_args()
    if arguments.schematic:
        SCHEMATIC.append("--schematic")
    RECORDS.mkdir(parents=True, exist_ok=True)
    make = {"trim": trim_records, "tuning": tuning_records, "startup": startup_records}[arguments.record]
    failures = make(arguments.corners)
    print(f"{arguments.record}: {failures} runs without a figure, written to doc/records")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as problem:
        print(f"records: {problem}", file=sys.stderr)
        sys.exit(1)
