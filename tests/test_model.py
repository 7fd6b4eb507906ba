import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import oscillator  # noqa: E402

K_HI = 48e9
K_LO = 9.6e9
AMPLITUDE = 0.49

# The pins are driven by ideal sources and the outputs loaded by resistors, so
# the model runs without the kit.
DECK = """ARASO model test
.control
pre_osdi {osdi}
.endc
.model araso_params araso k_hi={k_hi} k_lo={k_lo} k_io2=0 io1_ref=5e-6 amplitude={amplitude}
.include {root}/model/araso_pins.spice
Vdd VDD 0 3.3
Viref VDD nref 0
Iiref nref IREF 5u
Vio2 VDD nio2 0
Iio2 nio2 IO2 {io2}
Ven EN 0 pwl(0 0 {ten} 0 {ten_edge} 3.3 {toff} 3.3 {toff_edge} 0)
Vrange RANGE 0 {range_v}
{trim}
Vsin IOUT_SIN lsin 0
Rsin lsin 0 100k
Vcos IOUT_COS lcos 0
Rcos lcos 0 100k
Xaraso VDD 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS araso
.options method=gear reltol=1e-4
.control
save v(en) vsin#branch vcos#branch viref#branch vio2#branch
tran {tmax} {tstop} 0 {tmax}
set wr_singlescale
set wr_vecnames
wrdata {record} v(en) i(vsin) i(vcos) i(viref) i(vio2)
.endc
.end
"""


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="araso_model_"))
        cls.osdi = cls.folder / "araso.osdi"
        done = subprocess.run(["openvaf", str(ROOT / "model/araso.va"), "-o", str(cls.osdi)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError(f"openvaf failed: {done.stdout}{done.stderr}")

    def simulate(self, name, io2=3e-6, range_=1, code=12, cycles=40, disable=False):
        expected = (K_HI if range_ else K_LO) * io2 * (28 + code) / 40
        ten = 10e-6
        tstop = ten + cycles / expected
        toff = tstop - 10e-6 if disable else 1
        bits = "\n".join(f"Vt{bit} TRIM{bit} 0 {3.3 * ((code >> bit) & 1)}" for bit in range(5))
        record = self.folder / f"{name}.dat"
        text = DECK.format(osdi=self.osdi, k_hi=K_HI, k_lo=K_LO, amplitude=AMPLITUDE, root=ROOT, io2=io2,
                           ten=ten, ten_edge=ten + 10e-9, toff=toff, toff_edge=toff + 10e-9,
                           range_v=3.3 * range_, trim=bits, tmax=1 / (150 * expected),
                           tstop=tstop, record=record)
        (self.folder / f"{name}.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout[-2000:])
        self.assertIsNone(oscillator.FAILED.search(done.stdout + done.stderr), done.stdout[-2000:])
        return record

    def test_frequency_is_k_times_io2(self):
        figures = oscillator.figures(self.simulate("high", io2=3e-6))
        self.assertAlmostEqual(figures["freq_hz"] / (K_HI * 3e-6), 1, delta=0.005)

    def test_low_range_takes_its_own_k(self):
        figures = oscillator.figures(self.simulate("low", io2=5e-6, range_=0))
        self.assertAlmostEqual(figures["freq_hz"] / (K_LO * 5e-6), 1, delta=0.005)

    def test_trim_ratio(self):
        # code 31 gives (28 + 31) / 40 of the pin current
        figures = oscillator.figures(self.simulate("code31", io2=2e-6, code=31))
        self.assertAlmostEqual(figures["freq_hz"] / (K_HI * 2e-6 * 59 / 40), 1, delta=0.005)

    def test_amplitude_is_set_by_iref(self):
        # peak output = 2 IB amplitude, with IB = IREF = 5 uA
        figures = oscillator.figures(self.simulate("amplitude"))
        for side in ("amplitude_sin_ua", "amplitude_cos_ua"):
            self.assertAlmostEqual(figures[side] / (2 * 5 * AMPLITUDE), 1, delta=0.01)

    def test_start_up_and_distortion(self):
        figures = oscillator.figures(self.simulate("quadrature"))
        self.assertLess(figures["cycles"], 40)
        self.assertLess(figures["thd_db"], -60)

    def test_en_low_holds_the_presets(self):
        record = self.simulate("disable", disable=True)
        lines = record.read_text().splitlines()
        names = lines[0].split()
        last = [float(value) for value in lines[-1].split()]
        # 2 IB (1 + preset): 0.06 on the sine and 0.45 on the cosine by default
        self.assertTrue(math.isclose(last[names.index("i(vsin)")], 10e-6 * 1.06, rel_tol=0.01))
        self.assertTrue(math.isclose(last[names.index("i(vcos)")], 10e-6 * 1.45, rel_tol=0.01))


if __name__ == "__main__":
    unittest.main()
