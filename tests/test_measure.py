"""Tests of benches/measure.py: known answers, worst picks in both orders, bad input fails."""

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")


def write_table(path, header, rows):
    with open(path, "w") as f:
        f.write(" ".join(header) + "\n")
        for r in rows:
            f.write(" ".join(f"{x:.9e}" for x in r) + "\n")


def run_cli(bench, d):
    env = dict(os.environ, SIGNOFF_DIR=d)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), bench],
                          env=env, capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        k, _, v = line.partition("=")
        out[k.strip()] = float(v)
    return out


class SettleTime(unittest.TestCase):
    def test_exponential_known_answer(self):
        # 1.2 V * (1 - exp(-(t - 5 us)/2 us)): within 1 mV after tau * ln(1.2 V / 1 mV)
        tau, t0 = 2e-6, 5e-6
        t = [i * 10e-9 for i in range(12001)]           # to 120 us
        v = [0.0 if x < t0 else 1.2 * (1 - math.exp(-(x - t0) / tau)) for x in t]
        got = measure.settle_time(t, v, 1e-3, t0)
        want = tau * math.log(1.2 / 1e-3)               # 14.18 us
        self.assertAlmostEqual(got, want, delta=0.01 * want)

    def test_overshoot_from_above(self):
        # rings down from above: 0.1 V * exp(-(t)/1 us) over 1.2 V: 1 mV at 1 us * ln(100)
        t = [i * 5e-9 for i in range(8001)]
        v = [1.2 + 0.1 * math.exp(-x / 1e-6) for x in t]
        got = measure.settle_time(t, v, 1e-3, 0.0)
        self.assertAlmostEqual(got, 1e-6 * math.log(100), delta=0.02e-6)

    def test_short_or_unequal_vectors_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.settle_time([0.0, 1.0], [0.0], 1e-3, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time([0.0], [0.0], 1e-3, 0.0)

    def test_step_at_the_end_counts(self):
        # a step at the very end: settled only at the last sample
        self.assertAlmostEqual(measure.settle_time([0.0, 1.0, 2.0], [0.0, 0.0, 1.0], 1e-3, 0.0),
                               1.0 + 0.999, places=6)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(measure.worst([1.0, 3.0]), (1, 3.0))
        self.assertEqual(measure.worst([3.0, 1.0]), (0, 3.0))

    def test_empty_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst([])
        with self.assertRaises(measure.MeasureError):
            measure.least([])

    def test_least_both_orders(self):
        self.assertEqual(measure.least([60.0, 50.0]), (1, 50.0))
        self.assertEqual(measure.least([50.0, 60.0]), (0, 50.0))


class Supply(unittest.TestCase):
    def test_known_answer(self):
        # ratio moves -2e-3 per C and 1e-3 per V: 0.5 C/V; a swapped slope sign gives the same
        temp = [22.0, 27.0, 32.0]
        vdda = [2.7 + 0.1 * i for i in range(10)]
        for s in (1.0, -1.0):
            r_t = [0.5 - 2e-3 * (x - 27) for x in temp]
            r_v = [0.5 + s * 1e-3 * (x - 2.7) for x in vdda]
            self.assertAlmostEqual(measure.supply_c_per_v(vdda, r_v, temp, r_t), 0.5, places=6)

    def test_flat_temperature_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.supply_c_per_v([2.7, 3.6], [0.5, 0.5], [22.0, 32.0], [0.5, 0.5])


class BoxDrift(unittest.TestCase):
    def test_known_slope(self):
        temp = [-40 + 5 * i for i in range(34)]          # -40 .. 125
        v = [1.2 * (1 + 50e-6 * (x - 27)) for x in temp]
        got = measure.box_drift_ppm(temp, v)
        mean = sum(v) / len(v)
        self.assertAlmostEqual(got, 1.2 * 50e-6 * 165 / (mean * 165) * 1e6, places=6)
        self.assertAlmostEqual(got, 50.0, delta=0.1)

    def test_dead_core_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.box_drift_ppm([-40, 125], [0.0, 0.0])


class Codes(unittest.TestCase):
    def test_bits_lsb_first(self):
        bits = [1, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0]
        self.assertEqual(measure.code_from_bits(bits), 257)
        self.assertEqual(measure.code_from_bits(list(reversed(bits))), 8 + 2048)

    def test_code_error(self):
        self.assertAlmostEqual(measure.code_error_lsb(130, 256, 0.65, 1.3), 2.0)
        self.assertAlmostEqual(measure.code_error_lsb(126, 256, 0.65, 1.3), 2.0)
        with self.assertRaises(measure.MeasureError):
            measure.code_error_lsb(130, 256, 0.65, 0.0)


class PhaseMargin(unittest.TestCase):
    def loop(self, sign=1.0, a0=1e5, p1=10.0, tau=None):
        # T = a0 / (1 + jf/p1) * exp(-j 2 pi f tau): fc = p1 sqrt(a0^2 - 1),
        # PM = 180 - atan(fc/p1) - 360 fc tau (degrees)
        fc = p1 * math.sqrt(a0 ** 2 - 1)
        if tau is None:
            tau = (90.0 - 60.0) / (360.0 * fc)           # about 60 degrees
        f = [10 ** (k / 50) for k in range(0, 401)]      # 1 Hz .. 100 MHz
        re, im = [], []
        for x in f:
            t = sign * a0 / complex(1, x / p1) * complex(math.cos(-2 * math.pi * x * tau),
                                                          math.sin(-2 * math.pi * x * tau))
            re.append(t.real)
            im.append(t.imag)
        want = 180 - math.degrees(math.atan(fc / p1)) - 360 * fc * tau
        return f, re, im, want, fc

    def test_known_answer(self):
        f, re, im, want, fc = self.loop()
        pm, got_fc = measure.phase_margin(f, re, im)
        self.assertAlmostEqual(pm, want, delta=0.5)
        self.assertAlmostEqual(got_fc / fc, 1.0, delta=0.02)

    def test_low_margin(self):
        f, re, im, want, _ = self.loop(tau=(90.0 - 20.0) / (360.0 * 1e6))
        pm, _ = measure.phase_margin(f, re, im)
        self.assertAlmostEqual(pm, want, delta=0.5)
        self.assertLess(pm, 30)

    def test_swapped_sign_fails(self):
        f, re, im, _, _ = self.loop(sign=-1.0)
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(f, re, im)

    def test_dominant_pole_below_the_sweep(self):
        # sweep starting above the dominant pole: phase about -90 degrees at the lowest point
        f, re, im, want, _ = self.loop()
        k = next(i for i, x in enumerate(f) if x >= 1e3)
        pm, _ = measure.phase_margin(f[k:], re[k:], im[k:])
        self.assertAlmostEqual(pm, want, delta=0.5)
        f, re, im, _, _ = self.loop(sign=-1.0)
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(f[k:], re[k:], im[k:])

    def test_no_crossover_fails(self):
        f, re, im, _, _ = self.loop(a0=1e9, p1=1e-3)
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(f[:50], re[:50], im[:50])


class Benches(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.d)

    def write_wakeup(self, taus, finals=(1.2, 1.21, 1.19)):
        t0 = 5e-6
        t = [i * 20e-9 for i in range(6251)]             # to 125 us
        rows = []
        for x in t:
            row = [x]
            for tau, fin in zip(taus, finals):
                row.append(0.0 if x < t0 else fin * (1 - math.exp(-(x - t0) / tau)))
            rows.append(row)
        write_table(os.path.join(self.d, "wakeup.txt"), ["time", "v0", "v1", "v2"], rows)
        with open(os.path.join(self.d, "wakeup.in"), "w") as f:
            f.write("t_rel = 5e-06\n")

    def test_wakeup_worst_core_both_orders(self):
        for taus, core in (((1e-6, 3e-6, 2e-6), 1), ((3e-6, 1e-6, 2e-6), 0)):
            self.write_wakeup(taus)
            r = run_cli("wakeup", self.d)
            self.assertEqual(r.returncode, 0, r.stderr)
            fig = figures(r.stdout)
            fin = (1.2, 1.21, 1.19)[core]
            self.assertAlmostEqual(fig["time_us"], 3.0 * math.log(fin / 1e-3), delta=0.1)
            self.assertEqual(fig["worst_core"], core)

    def test_startup_lowest_core_both_orders(self):
        # a dead core ends at 0.05 V: vref_min_v must show it, whichever core it is
        for finals, core in (((1.06, 0.05, 1.05), 1), ((0.05, 1.06, 1.05), 0)):
            t = [i * 0.1e-6 for i in range(2001)]
            rows = [[x] + [f * min(1.0, x / 100e-6) for f in finals] for x in t]
            write_table(os.path.join(self.d, "startup.txt"), ["time", "a", "b", "c"], rows)
            r = run_cli("startup", self.d)
            self.assertEqual(r.returncode, 0, r.stderr)
            fig = figures(r.stdout)
            self.assertAlmostEqual(fig["vref_min_v"], 0.05, places=6)
            self.assertEqual(fig["lowest_core"], core)
            self.assertAlmostEqual(fig["settle2_us"], 100.0, delta=0.2)

    def test_startup_missing_fails(self):
        r = run_cli("startup", self.d)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")

    def test_wakeup_dead_core_fails(self):
        self.write_wakeup((1e-6, 1e-6, 1e-6), finals=(1.2, 0.0, 1.2))
        r = run_cli("wakeup", self.d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("time_us", r.stdout)

    def test_wakeup_missing_fails(self):
        r = run_cli("wakeup", self.d)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")

    def test_garbled_table_fails(self):
        shutil.copy(os.path.join(CASES, "garbled_wrdata.txt"), os.path.join(self.d, "drift.txt"))
        r = run_cli("drift", self.d)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("not numbers", r.stderr)

    def write_conversion(self, codes, vbes, vrefs, n=256, idda=-90e-6):
        lines = [f"n = {n}", f"idda = {idda}"]
        for k in range(3):
            lines += [f"vbe{k} = {vbes[k]}", f"vref{k} = {vrefs[k]}"]
            lines += [f"b{k}_{i} = {(codes[k] >> i) & 1}" for i in range(12)]
        with open(os.path.join(self.d, "conversion.in"), "w") as f:
            f.write("\n".join(lines) + "\n")

    def test_conversion_known_answer_both_orders(self):
        # ideal codes 128, 128, 128; errors 1, 3, 0.5 and then 3, 1, 0.5
        for codes, worst_core in (((129, 131, 128), 1), ((131, 129, 128), 0)):
            self.write_conversion(codes, (0.65, 0.65, 0.6525), (1.3, 1.3, 1.3))
            r = run_cli("conversion", self.d)
            self.assertEqual(r.returncode, 0, r.stderr)
            fig = figures(r.stdout)
            self.assertAlmostEqual(fig["code_error_lsb"], 3.0, places=4)
            self.assertEqual(fig["worst_core"], worst_core)
            self.assertAlmostEqual(fig["supply_current_ua"], 90.0, places=3)
            self.assertEqual(fig["code0"], codes[0])

    def test_conversion_missing_value_fails(self):
        shutil.copy(os.path.join(CASES, "conversion_missing.in"), os.path.join(self.d, "conversion.in"))
        r = run_cli("conversion", self.d)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("missing", r.stderr)

    def test_drift_cli(self):
        temp = [-40 + 5 * i for i in range(34)]
        rows = [[x, 1.2 * (1 + 40e-6 * (x - 27)), 1.2 * (1 - 70e-6 * (x - 27)), 1.2] for x in temp]
        write_table(os.path.join(self.d, "drift.txt"), ["temp", "a", "b", "c"], rows)
        r = run_cli("drift", self.d)
        self.assertEqual(r.returncode, 0, r.stderr)
        fig = figures(r.stdout)
        self.assertAlmostEqual(fig["vref_ppm_per_c"], 70.0, delta=0.2)
        self.assertEqual(fig["worst_core"], 1)

    def write_supply(self, moves):
        # each core's ratio moves m * 2e-3 per V over 2.7..3.6 V and -2e-3 per C: m C/V
        lines = ["v_lo = 2.7", "v_hi = 3.6", "t_lo = 22", "t_hi = 32"]
        for k, m in enumerate(moves):
            lines += [f"r_vlo{k} = 0.5", f"r_vhi{k} = {0.5 + m * 2e-3 * 0.9}",
                      f"r_tlo{k} = {0.5 + 2e-3 * 5}", f"r_thi{k} = {0.5 - 2e-3 * 5}"]
        with open(os.path.join(self.d, "supply.in"), "w") as f:
            f.write("\n".join(lines) + "\n")

    def test_supply_cli_worst_core_both_orders(self):
        for moves, core in (((0.2, 0.6, 0.1), 1), ((0.6, 0.2, 0.1), 0)):
            self.write_supply(moves)
            r = run_cli("supply", self.d)
            self.assertEqual(r.returncode, 0, r.stderr)
            fig = figures(r.stdout)
            self.assertAlmostEqual(fig["ratio_c_per_v"], 0.6, places=4)
            self.assertEqual(fig["worst_core"], core)

    def test_supply_missing_value_fails(self):
        self.write_supply((0.2, 0.6, 0.1))
        path = os.path.join(self.d, "supply.in")
        with open(path) as f:
            lines = f.read().splitlines()
        with open(path, "w") as f:
            f.write("\n".join(l for l in lines if not l.startswith("r_thi2")) + "\n")
        r = run_cli("supply", self.d)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("r_thi2", r.stderr)

    def test_unknown_bench_fails(self):
        r = run_cli("nosuchbench", self.d)
        self.assertEqual(r.returncode, 2)


if __name__ == "__main__":
    unittest.main()
