import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHORT = "short-run frequency 150074 Hz, IO2 set to 4.99754E-06 A and {bottom} A"
LANDED = "bottom landed at 1.03773 of its target, IO2 set to {bottom} A"


def write_log(folder, name, lines):
    path = Path(folder) / name / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(["Circuit: ARASO THD at both ends", *lines, "Done"]) + "\n")
    return path


def generate(folder, tt, ss_cold):
    out = Path(folder) / "io2.spice"
    done = subprocess.run([sys.executable, str(ROOT / "tools/thd_bottom_io2.py"), str(tt), str(ss_cold),
                           "--out", str(out)], capture_output=True, text=True)
    return done, out.read_text() if out.exists() else ""


def run_case(first, second):
    """Generates from two logs with the given lines, first given as tt."""
    with tempfile.TemporaryDirectory() as folder:
        return generate(folder, write_log(folder, "first", first), write_log(folder, "second", second))


class BottomIo2(unittest.TestCase):
    def test_short_run_and_landing(self):
        done, text = run_case([SHORT.format(bottom="9.99508E-07"), LANDED.format(bottom="9.63167E-07")],
                              [SHORT.format(bottom="1.2E-06")])
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn(".param io2_tt=0.9632u io2_ss_cold=1.2000u", text)

    def test_corners_in_order(self):
        done, text = run_case([SHORT.format(bottom="0.8E-06")], [SHORT.format(bottom="1.4E-06")])
        self.assertIn(".param io2_tt=0.8000u io2_ss_cold=1.4000u", text)

    def test_missing_short_run_fails(self):
        done, text = run_case([LANDED.format(bottom="9.6E-07")], [SHORT.format(bottom="1.2E-06")])
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(text, "")

    def test_garbled_value_fails(self):
        done, _ = run_case([SHORT.format(bottom="9.6E-0x7")], [SHORT.format(bottom="1.2E-06")])
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not a number", done.stderr)

    def test_factor_of_a_million_fails(self):
        done, _ = run_case([SHORT.format(bottom="0.96")], [SHORT.format(bottom="1.2E-06")])
        self.assertNotEqual(done.returncode, 0)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            ss = write_log(folder, "ss", [SHORT.format(bottom="1.2E-06")])
            done, _ = generate(folder, Path(folder) / "none" / "run.log", ss)
            self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
