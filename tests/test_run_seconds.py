import json
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make_run(folder, runs):
    """A sign-off run folder whose runs took the given seconds, set by file times."""
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 250.0}}}))
    for index, (bench, seconds) in enumerate(runs):
        run = folder / "spec" / bench / f"tt_{index}"
        run.mkdir(parents=True)
        names = ("command.sh", "command.log") if bench == "trim" else ("run.sp", "run.log")
        for name, offset in zip(names, (0, seconds)):
            path = run / name
            path.write_text("x")
            os.utime(path, (1000 + offset, 1000 + offset))


def seconds(folder):
    done = subprocess.run([sys.executable, str(ROOT / "tools/run_seconds.py"), str(folder)],
                          capture_output=True, text=True)
    return done, {line.split(",")[1]: line.split(",")[2:] for line in done.stdout.splitlines()[1:]}


class RunSeconds(unittest.TestCase):
    def test_sums_each_bench(self):
        folder = Path(tempfile.mkdtemp(prefix="araso_runs_"))
        make_run(folder, [("startup", 80), ("startup", 120), ("thd", 30), ("trim", 45)])
        done, rows = seconds(folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(rows["startup"], ["2", "200"])
        self.assertEqual(rows["thd"], ["1", "30"])
        self.assertEqual(rows["trim"], ["1", "45"])
        self.assertEqual(rows["spec"], ["", "250"])

    def test_missing_report_fails(self):
        folder = Path(tempfile.mkdtemp(prefix="araso_runs_"))
        make_run(folder, [("startup", 80)])
        (folder / "report.json").unlink()
        done, _ = seconds(folder)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
