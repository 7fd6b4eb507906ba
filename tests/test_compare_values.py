import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def compare(*paths):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "compare_values.py"), *map(str, paths)],
                          capture_output=True, text=True)


class CompareValues(unittest.TestCase):
    def lines(self):
        done = compare(CASES / "values_before.csv", CASES / "values_after.csv")
        self.assertEqual(done.returncode, 0, done.stderr)
        rows = [line for line in done.stdout.splitlines() if line.startswith("| ")][1:]
        return {line.split("|")[1].strip(): line for line in rows}

    def test_bands(self):
        lines = self.lines()
        self.assertTrue(lines["thd"].rstrip(" |").endswith("dB"))
        self.assertIn("| yes |", lines["startup"])
        self.assertIn("| yes |", lines["trim"])
        self.assertIn("| yes |", lines["model_kp"])

    def test_rows_in_one_run_only(self):
        lines = self.lines()
        self.assertIn("new row", lines["added"])
        self.assertIn("not in the second run", lines["gone"])

    def test_unreadable_file_fails(self):
        done = compare(CASES / "garbled.dat", CASES / "values_after.csv")
        self.assertEqual(done.returncode, 1)
        self.assertIn("compare_values:", done.stderr)


if __name__ == "__main__":
    unittest.main()
