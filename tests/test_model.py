import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import oscillator  # noqa: E402

K_HI = 48e9
K_LO = 9.6e9
AMPLITUDE = 0.49
RELEASE = 34e-6
PRESET_TIME = 25e-6
PRESET_COS = 0.42
PRESET_SIN = 0.05

# The pins are driven by ideal sources and the outputs loaded by resistors, so
# the model runs without the kit.
DECK = """ARASO model test
.control
pre_osdi {osdi}
.endc
.model araso_params araso k_hi={k_hi} k_lo={k_lo} k_io2=0 io1_ref=5e-6 amplitude={amplitude} {card}
.include {root}/model/araso_pins.spice
Vdd VDD 0 {supply}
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

    def simulate(self, name, io2=3e-6, range_=1, code=13, cycles=40, disable=False, card="", tstop=None,
                 supply="3.3"):
        expected = (K_HI if range_ else K_LO) * io2 * (27 + code) / 40
        ten = 10e-6
        tstop = tstop or ten + cycles / expected
        toff = tstop - 10e-6 if disable else 1
        bits = "\n".join(f"Vt{bit} TRIM{bit} 0 {3.3 * ((code >> bit) & 1)}" for bit in range(5))
        record = self.folder / f"{name}.dat"
        text = DECK.format(osdi=self.osdi, k_hi=K_HI, k_lo=K_LO, amplitude=AMPLITUDE, card=card, root=ROOT, io2=io2,
                           ten=ten, ten_edge=ten + 10e-9, toff=toff, toff_edge=toff + 10e-9,
                           range_v=3.3 * range_, trim=bits, tmax=1 / (150 * expected),
                           tstop=tstop, record=record, supply=supply)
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
        # code 31 gives (27 + 31) / 40 of the pin current
        figures = oscillator.figures(self.simulate("code31", io2=2e-6, code=31))
        self.assertAlmostEqual(figures["freq_hz"] / (K_HI * 2e-6 * 58 / 40), 1, delta=0.005)

    def test_amplitude_is_set_by_iref(self):
        # peak output = 2 IB amplitude, with IB = IREF = 5 uA
        figures = oscillator.figures(self.simulate("amplitude"))
        for side in ("amplitude_sin_ua", "amplitude_cos_ua"):
            self.assertAlmostEqual(figures[side] / (2 * 5 * AMPLITUDE), 1, delta=0.01)

    def test_start_up_and_distortion(self):
        figures = oscillator.figures(self.simulate("quadrature"))
        self.assertLess(figures["cycles"], 40)
        self.assertLess(figures["thd_db"], -60)

    def test_trim_takes_the_bit_weights(self):
        # bit 4 weighs 0.5 here, so code 16 gives (0.675 + 0.5) / (0.675 + 0.025 + 0.1 + 0.2) of the pin current
        card = "trim_bit4=0.5"
        figures = oscillator.figures(self.simulate("bit4", io2=2e-6, code=16, card=card))
        self.assertAlmostEqual(figures["freq_hz"] / (K_HI * 2e-6 * 1.175), 1, delta=0.005)

    def test_nominal_code_keeps_the_copy_gain(self):
        # the weights only move the other codes: code 13 stays at the pin current
        card = "trim_base=0.8 trim_bit2=0.15"
        figures = oscillator.figures(self.simulate("base", io2=3e-6, card=card))
        self.assertAlmostEqual(figures["freq_hz"] / (K_HI * 3e-6), 1, delta=0.005)

    def test_en_low_turns_the_outputs_off(self):
        record = self.simulate("disable", disable=True)
        table = read(record)
        self.assertLess(abs(table["i(vsin)"][-1]), 1e-9)
        self.assertLess(abs(table["i(vcos)"][-1]), 1e-9)

    def test_presets_slew_then_release(self):
        card = (f"release_time={RELEASE} preset_time={PRESET_TIME} preset_cos={PRESET_COS} "
                f"preset_sin={PRESET_SIN}")
        record = self.simulate("release", card=card, tstop=60e-6)
        table = read(record)
        ten = 10e-6
        preset_cos = 10e-6 * (1 + PRESET_COS)
        # half way through the slew, then at the presets just before the release
        self.assertTrue(math.isclose(at(table, "i(vcos)", ten + PRESET_TIME / 2), preset_cos / 2, rel_tol=0.02))
        self.assertTrue(math.isclose(at(table, "i(vcos)", ten + RELEASE - 1e-6), preset_cos, rel_tol=0.005))
        self.assertTrue(math.isclose(at(table, "i(vsin)", ten + RELEASE - 1e-6), 10e-6 * (1 + PRESET_SIN),
                                     rel_tol=0.005))
        moved = next(time for time, value in zip(table["time"], table["i(vcos)"])
                     if time > ten + PRESET_TIME and abs(value / preset_cos - 1) > 0.01)
        self.assertAlmostEqual((moved - ten) / RELEASE, 1, delta=0.03)

    def test_supply_dip_shuts_down_and_restarts(self):
        # running from 44 us, VDD at 1.5 V from 61 to 70 us: off in the dip, presets again from the return
        card = (f"release_time={RELEASE} preset_time={PRESET_TIME} preset_cos={PRESET_COS} "
                f"preset_sin={PRESET_SIN}")
        supply = "pwl(0 3.3 60u 3.3 61u 1.5 70u 1.5 71u 3.3)"
        record = self.simulate("dip", card=card, tstop=130e-6, supply=supply)
        table = read(record)
        self.assertGreater(max(value for time, value in zip(table["time"], table["i(vcos)"]) if 45e-6 < time < 60e-6),
                           12e-6)
        self.assertLess(abs(at(table, "i(vcos)", 69e-6)), 1e-9)
        preset_cos = 10e-6 * (1 + PRESET_COS)
        self.assertTrue(math.isclose(at(table, "i(vcos)", 71e-6 + RELEASE - 1e-6), preset_cos, rel_tol=0.005))

    def test_supply_below_the_rising_threshold_keeps_it_off(self):
        # 2.65 V lies between supply_off (2.6) and supply_on (2.7): reached from below, the IP stays off
        record = self.simulate("short", tstop=120e-6, supply="pwl(0 0 1u 2.65)")
        table = read(record)
        self.assertLess(max(abs(value) for value in table["i(vcos)"][-50:]), 1e-9)

    def test_supply_above_the_falling_threshold_keeps_it_running(self):
        # the same 2.65 V reached from above: the IP keeps running
        record = self.simulate("sag", tstop=120e-6, supply="pwl(0 3.3 60u 3.3 61u 2.65)")
        table = read(record)
        self.assertGreater(max(table["i(vcos)"][-200:]) - min(table["i(vcos)"][-200:]), 5e-6)


def read(record):
    lines = record.read_text().splitlines()
    names = lines[0].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:]]
    return {name: [row[column] for row in rows] for column, name in enumerate(names)}


def at(table, name, time):
    index = min(range(len(table["time"])), key=lambda row: abs(table["time"][row] - time))
    return table[name][index]


class Trim(unittest.TestCase):
    def ideal(self, gain=1.0):
        return [gain * (27 + code) / 40 for code in range(32)]

    def test_weights_of_a_scaled_trim(self):
        base, weights, misfit = bench.trim_weights(self.ideal(1.03))
        self.assertAlmostEqual(base, 0.69525, places=9)
        for bit, weight in enumerate(weights):
            self.assertAlmostEqual(weight, 1.03 * 2 ** bit / 40, places=9)
        self.assertLess(misfit, 1e-9)

    def test_heavy_bit_and_falling_trim(self):
        # bit 3 twice its weight, and a trim that falls with the code
        ratios = [0.7 + 0.025 * (code + 8 * (code >> 3 & 1)) for code in range(32)]
        base, weights, misfit = bench.trim_weights(ratios)
        self.assertAlmostEqual(weights[3], 0.4, places=9)
        self.assertAlmostEqual(weights[4], 0.4, places=9)
        falling = bench.trim_weights([2 - ratio for ratio in self.ideal()])[1]
        self.assertTrue(all(weight < 0 for weight in falling))

    def test_misfit_of_a_bent_trim(self):
        # code 31 alone 1% high: the fit spreads it, and the largest miss shows
        ratios = self.ideal()
        ratios[31] *= 1.01
        misfit = bench.trim_weights(ratios)[2]
        self.assertGreater(misfit, 0.2)
        self.assertLess(misfit, 1.0)

    def test_missing_or_garbled_ratios_fail(self):
        with self.assertRaises(ValueError):
            bench.trim_weights(self.ideal()[:31])
        garbled = self.ideal()
        garbled[5] = float("nan")
        with self.assertRaises(ValueError):
            bench.trim_weights(garbled)
        figures = {f"trim_ratio_{code}": ratio for code, ratio in enumerate(self.ideal())}
        del figures["trim_ratio_17"]
        with self.assertRaises(RuntimeError):
            bench.trim_ratios(figures)

    def test_code_for_ratio(self):
        ratios = self.ideal()
        self.assertAlmostEqual(bench.code_for_ratio(ratios, 1.0), 13, places=9)
        self.assertAlmostEqual(bench.code_for_ratio(ratios, 1.0125), 13.5, places=9)
        # beyond the ends the end steps carry on
        self.assertAlmostEqual(bench.code_for_ratio(ratios, 0.65), -1, places=9)
        self.assertAlmostEqual(bench.code_for_ratio(ratios, 1.525), 34, places=9)
        with self.assertRaises(ValueError):
            bench.code_for_ratio(ratios[::-1], 1.0)


class Figures(unittest.TestCase):
    def test_parse_figures(self):
        text = "release_us = 34.1\nnoise\npreset_sin_ua = abc\n  idd_ua = -2.5e-1 \nrelease_us = 35\n"
        self.assertEqual(bench.parse_figures(text), {"release_us": 35.0, "idd_ua": -0.25})

    def test_deck_lines(self):
        window = {".param tstop={tramp + 50/fexp}": ".param tstop=6.1e-05"}
        text = bench.deck_text("power_up", "HEADER", "CELLS", (".param range=0",), window)
        lines = text.splitlines()
        self.assertEqual(lines[1:4], [".include HEADER", ".include CELLS", ".param range=0"])
        self.assertIn(f".include {ROOT / 'spice/araso.spice'}", lines)
        self.assertIn(".param tstop=6.1e-05", lines)
        self.assertNotIn(".param tstop={tramp + 50/fexp}", lines)
        with self.assertRaises(RuntimeError):
            bench.deck_text("power_up", "HEADER", "CELLS", replace={".param nothing=1": ""})


if __name__ == "__main__":
    unittest.main()
