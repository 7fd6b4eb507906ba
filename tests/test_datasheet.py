import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"


class Datasheet(unittest.TestCase):
    def generate(self, araso=RECORDS / "araso_values.csv"):
        folder = Path(tempfile.mkdtemp(prefix="araso_datasheet_"))
        readme = folder / "README.md"
        shutil.copy(ROOT / "README.md", readme)
        done = subprocess.run([sys.executable, str(ROOT / "tools/datasheet.py"), "--araso", str(araso),
                               "--out", str(folder / "datasheet.md"), "--readme", str(readme)],
                              cwd=ROOT, capture_output=True, text=True)
        return done, folder

    def test_every_row_is_placed(self):
        done, folder = self.generate()
        self.assertEqual(done.returncode, 0, done.stderr)
        readme = (folder / "README.md").read_text()
        rows = {line.split(",")[0] for line in (RECORDS / "araso_values.csv").read_text().splitlines()[1:]}
        for row in rows:
            self.assertIn(f"| {row}", readme)

    def test_garbled_value_fails(self):
        folder = Path(tempfile.mkdtemp(prefix="araso_values_"))
        lines = (RECORDS / "araso_values.csv").read_text().splitlines()
        lines[1] = lines[1].replace(lines[1].split(",")[2], "4.5x")
        garbled = folder / "values.csv"
        garbled.write_text("\n".join(lines) + "\n")
        done, _ = self.generate(garbled)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("is not a number", done.stderr)

    def test_unknown_corner_fails(self):
        folder = Path(tempfile.mkdtemp(prefix="araso_values_"))
        lines = (RECORDS / "araso_values.csv").read_text().splitlines()
        lines[1] = lines[1].replace(",tt", ",nocorner", 1)
        odd = folder / "values.csv"
        odd.write_text("\n".join(lines) + "\n")
        done, _ = self.generate(odd)
        self.assertNotEqual(done.returncode, 0)


class Where(unittest.TestCase):
    def setUp(self):
        sys.path.insert(0, str(ROOT / "tools"))
        import datasheet
        self.datasheet = datasheet

    def test_scale_suffix_is_read(self):
        place = self.datasheet.parse_where("tt range=1 tramp=1m", ["tt"], "here")
        self.assertEqual(place["at"], {"range": "1", "tramp": "1m"})

    def test_other_letters_fail(self):
        with self.assertRaises(self.datasheet.Failure):
            self.datasheet.parse_where("tt tramp=1ms", ["tt"], "here")


class Median(unittest.TestCase):
    def summary(self, values):
        sys.path.insert(0, str(ROOT / "tools"))
        import datasheet
        entries = [{"value": value, "unit": "dB", "corner": "tt", "at": {}, "sample": index + 1}
                   for index, value in enumerate(values)]
        entries.append({"value": -20.0, "unit": "dB", "corner": "ss_cold", "at": {}, "sample": 1})
        return datasheet.summarise("thd_mismatch", entries, {"max": -34}, "high")

    def test_typ_of_samples_is_their_median_at_tt(self):
        summary = self.summary([-46.0, -30.0, -40.0, -44.0])
        self.assertEqual(summary["typ"], -42.0)
        self.assertEqual(summary["worst"], -20.0)

    def test_median_in_either_order(self):
        self.assertEqual(self.summary([-30.0, -50.0, -40.0])["typ"], -40.0)
        self.assertEqual(self.summary([-40.0, -50.0, -30.0])["typ"], -40.0)


class Drift(unittest.TestCase):
    def test_signs_and_missing_rows(self):
        sys.path.insert(0, str(ROOT / "tools"))
        import datasheet
        text = datasheet.drift_text({"drift_cold_pct": {"typ": 20.47}, "drift_hot_pct": {"typ": -19.84}})
        self.assertIn("+20.5% from 27 C to -20 C", text)
        self.assertIn("-19.8% from 27 C to 85 C", text)
        self.assertIn("not in this run", datasheet.drift_text({"drift_cold_pct": {"typ": 20.47}}))


if __name__ == "__main__":
    unittest.main()
