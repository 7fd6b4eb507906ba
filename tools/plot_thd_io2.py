import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMIT = -34  # dB, the specification's THD row
FIGURE = re.compile(r"^(io2_ua|thd_db)_(\d+) = (\S+)$")


def points(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(int(match[2]), {})[match[1]] = float(match[3])
    pairs = sorted((values["io2_ua"], values["thd_db"]) for values in found.values()
                   if "io2_ua" in values and "thd_db" in values)
    if len(pairs) < 3 or len(pairs) != len(found):
        raise SystemExit(f"{log}: {len(pairs)} complete points of {len(found)}, three or more expected")
    return pairs


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_thd_io2.py RANGE0_POST.log RANGE1_POST.log OUT.png")
    low, high, picture = sys.argv[1:]

    figure, axes = plt.subplots(figsize=(6, 3.2))
    for log, label, marker in ((low, "range 0 (10 to 50 kHz)", "o"), (high, "range 1 (50 to 250 kHz)", "s")):
        currents, levels = zip(*points(log))
        axes.plot(currents, levels, marker=marker, lw=0.8, label=label)
    axes.axhline(LIMIT, color="k", lw=0.6, ls="--", label=f"limit ({LIMIT} dB)")
    axes.set_xlabel("IO2 (uA)")
    axes.set_ylabel("THD, worse output (dB)")
    axes.set_title("THD over IO2, tt, extracted integrators")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    main()
