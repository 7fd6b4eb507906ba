"""Figures of two sign-off runs side by side, from their values.csv, with the differences past the agreement bands."""
import argparse
import csv
import sys

BANDS = {"dB": 0.2, "%": 0.2, "cycles": 0.5}   # absolute, in the row's unit
RELATIVE = 0.002                                # any other unit


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise ValueError(f"{path}: no row, where, value and unit columns")
    return {(row["row"], row["where"]): row for row in rows}


def outside(old, new, unit):
    if unit in BANDS:
        return abs(new - old) > BANDS[unit]
    return abs(new - old) > RELATIVE * max(abs(old), abs(new), 1e-30)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before")
    parser.add_argument("after")
    arguments = parser.parse_args()
    before, after = read(arguments.before), read(arguments.after)

    print(f"Written by tools/compare_values.py from {arguments.before} (before) and {arguments.after} (after). "
          f"Bands: {BANDS['dB']} dB, {BANDS['%']} points of a percentage, {BANDS['cycles']} cycle, "
          f"{RELATIVE * 100:g}% of the value in any other unit.")
    print()
    print("| row | where | before | after | unit | past the band |")
    print("|---|---|---|---|---|---|")
    for key in sorted(set(before) | set(after)):
        old, new = before.get(key), after.get(key)
        unit = (new or old)["unit"]
        if old is None or new is None:
            mark = "new row" if old is None else "not in the second run"
            shown = (old or {}).get("value", ""), (new or {}).get("value", "")
            print(f"| {key[0]} | {key[1]} | {shown[0]} | {shown[1]} | {unit} | {mark} |")
            continue
        try:
            a, b = float(old["value"]), float(new["value"])
        except ValueError:
            print(f"| {key[0]} | {key[1]} | {old['value']} | {new['value']} | {unit} | not a number |")
            continue
        mark = "yes" if outside(a, b, unit) else ""
        print(f"| {key[0]} | {key[1]} | {a:.4g} | {b:.4g} | {unit} | {mark} |")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as problem:
        print(f"compare_values: {problem}", file=sys.stderr)
        sys.exit(1)
