"""Trim bench: two measurements at the corner, the chosen code, and its checks in both ranges."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import oscillator  # noqa: E402
import trim  # noqa: E402

HIGH = {"range": 1, "io2": 3e-6, "target": 150e3}
LOW = {"range": 0, "io2": 3e-6, "target": 30e3}
CYCLES = 30
FIRST_POINTS = 150   # steps a cycle at the target for the first run, which runs up to 1.45 times faster at the crossings
POINTS = 110         # the second code and the checks land within a few percent of their targets


def frequency(point, code, folder, points=POINTS):
    name = f"trim_r{point['range']}_c{code}"
    top = oscillator.transistors(os.environ["SIGNOFF_NETLIST"])
    record = oscillator.run(folder, name, os.environ["SIGNOFF_HEADER"], top, point["range"], point["io2"], code,
                            point["target"], CYCLES, points=points)
    return oscillator.figures(record, "frequency.tcl")["freq_hz"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    first = (trim.MID, frequency(HIGH, trim.MID, folder, FIRST_POINTS))
    code_b = trim.second_code(*first, HIGH["target"])
    second = (code_b, frequency(HIGH, code_b, folder))
    code = trim.choose_code(first, second, HIGH["target"])
    after = [trim.error_pct(frequency(point, code, folder), point["target"]) for point in (HIGH, LOW)]
    print(f"error_before_pct = {trim.error_pct(first[1], HIGH['target']):.4g}")
    print(f"code = {code}")
    print(f"error_after_pct = {max(after):.4g}")
    print(f"error_after_high_pct = {after[0]:.4g}")
    print(f"error_after_low_pct = {after[1]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as problem:
        print(f"trim: {problem}", file=sys.stderr)
        sys.exit(1)
