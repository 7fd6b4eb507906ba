import csv
import subprocess
import sys
from pathlib import Path

FIELDS = ["plot", "command", "commit", "circuit"]
WATCHED = ["spice", "tb", "xschem", "layout", "signoff", "trim", "tools/*.tcl"]


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True)


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_record.py RECORD.csv PLOT COMMAND")
    record, plot, command = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise SystemExit("plot_record: not in a git worktree")

    # A run on a tree whose circuit, benches or measurement scripts differ
    # from the commit names the changed files, since the commit alone would
    # not reproduce it.
    changed = sorted(line[3:] for line in git("status", "--porcelain", "--", *WATCHED).stdout.splitlines())
    circuit = "changed " + " ".join(changed) if changed else "as committed"

    entries = []
    if record.exists():
        with record.open(newline="") as handle:
            entries = [entry for entry in csv.DictReader(handle) if entry["plot"] != plot]
    entries.append({"plot": plot, "command": command, "commit": head.stdout.strip(), "circuit": circuit})
    with record.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(sorted(entries, key=lambda entry: entry["plot"]))


if __name__ == "__main__":
    main()
