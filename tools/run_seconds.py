"""Run-seconds of every bench of a sign-off run, from its report and its run folders."""
import argparse
import csv
import json
import sys
from pathlib import Path


class Failure(Exception):
    pass


def run_folders(spec):
    """Every folder below spec that holds a run: a deck (run.sp, run.log) or a command bench (command.log)."""
    return sorted({path.parent for name in ("run.sp", "run.log", "command.log") for path in spec.rglob(name)})


def seconds_of(folder):
    """Wall seconds of one run: from its first file written to its last."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise Failure(f"{folder}: fewer than two files, no run time")
    return max(times) - min(times)


def bench_seconds(spec):
    benches = {}
    for folder in run_folders(spec):
        bench = folder.relative_to(spec).parts[0]
        runs, seconds = benches.get(bench, (0, 0.0))
        benches[bench] = (runs + 1, seconds + seconds_of(folder))
    if not benches:
        raise Failure(f"{spec}: no run folders")
    return benches


def check_seconds(report):
    try:
        checks = json.loads(Path(report).read_text())["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items()}
    except (OSError, ValueError, KeyError, TypeError) as problem:
        raise Failure(f"{report}: {problem}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of one signoff run, for example build/signoff/araso")
    parser.add_argument("--out", help="CSV to write; printed when absent")
    arguments = parser.parse_args()
    run = Path(arguments.run)

    rows = [("check", name, "", f"{seconds:.0f}") for name, seconds in check_seconds(run / "report.json").items()]
    spec = run / "spec"
    if spec.is_dir():
        for bench, (runs, seconds) in sorted(bench_seconds(spec).items(), key=lambda item: -item[1][1]):
            rows.append(("bench", bench, str(runs), f"{seconds:.0f}"))

    lines = [("kind", "name", "runs", "seconds"), *rows]
    if arguments.out:
        with open(arguments.out, "w", newline="") as handle:
            csv.writer(handle).writerows(lines)
    for line in lines:
        print(",".join(line))


if __name__ == "__main__":
    try:
        main()
    except Failure as problem:
        print(f"run_seconds: {problem}", file=sys.stderr)
        sys.exit(1)
