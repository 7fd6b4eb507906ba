import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BLOCKS = (  # label, CSV row, figure printed by the supply bench
    ("bias", "supply_bias", "bias_ua"),
    ("integrators", "supply_integrators", "integrators_ua"),
    ("invmirror", "supply_invmirror", "invmirror_ua"),
    ("fbmul", "supply_fbmul", "fbmul_ua"),
    ("ampdet", "supply_ampdet", "ampdet_ua"),
)
LIMIT = 350  # uA, the specification's supply row at tt
NO_ROWS = 3  # exit status when the values hold no supply rows and no log is given


def from_values(path):
    found = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry["where"].strip() == "tt":
                found[entry["row"]] = float(entry["value"])
    if not all(row in found for _, row, _ in BLOCKS):
        return None
    return [found[row] for _, row, _ in BLOCKS]


def from_log(path):
    printed = dict(re.findall(r"^(\w+) = (\S+)$", Path(path).read_text(), re.MULTILINE))
    missing = [name for _, _, name in BLOCKS if name not in printed]
    if missing:
        raise SystemExit(f"{path}: no {', '.join(missing)}")
    return [float(printed[name]) for _, _, name in BLOCKS]


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_supply.py VALUES.csv SUPPLY_RUN.log|- OUT.png")
    values, log, picture = sys.argv[1:]
    currents = from_values(values)
    source = values
    if currents is None:
        if log == "-":
            print(f"plot_supply: no supply rows at tt in {values}", file=sys.stderr)
            sys.exit(NO_ROWS)
        currents = from_log(log)
        source = log
    print(f"supply blocks from {source}")

    labels = [label for label, _, _ in BLOCKS]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    bars = axes.bar(labels, currents, color="tab:blue")
    axes.bar_label(bars, fmt="%.1f", fontsize=8)
    axes.set_ylabel("supply current (uA)")
    axes.set_title(f"Supply by block, tt, 250 kHz, total {sum(currents):.1f} uA (limit {LIMIT} uA)", fontsize=10)
    axes.set_ylim(0, max(currents) * 1.15)
    axes.grid(True, axis="y", lw=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    main()
