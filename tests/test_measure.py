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

# d(V_BE/V_REF)/dT at 27 C: a ratio change of S27 is one C in the conversion figures
S27 = abs(measure.DRATIO_DT[27])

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

    def write_conversion(self, codes, applied=None, extra_pulse=None, dmu=(0.0, 0.0, 0.0),
                         current=100e-6, temp=27.0, conversions=3, vdda=3.3, folder=None):
        # N = 4, V_BE/V_REF = 0.65/1.3 = 0.5 for every core, so N V_BE/V_REF = 2. Core k runs
        # from 10 + 20k us (a_run, falling-edge launch) to 5 us later, phi2 closes 0.5 + j us after
        # its start for 0.5 us (j = 0..3); u = vo - vcm is u0 before the first phi2 and u0 + du
        # after it, du chosen so that mu = 0.5 + dmu[k]. VALID at 66 us; VDDA delivers current.
        n, vbe, vref, u0, vcm = 4, 0.65, 1.3, 0.010, 1.1
        applied = applied or codes
        folder = folder or self.d
        with open(os.path.join(folder, "conversion.in"), "w") as f:
            f.write(f"n = {n}\ntemp = {temp}\n")
            for k in range(3):
                f.write("".join(f"b{k}_{i} = {(codes[k] >> i) & 1}\n" for i in range(14)))
        t = [i * 10e-9 for i in range(7001)]                     # to 70 us
        rows = []
        for x in t:
            us = x * 1e6
            a_run = run = phi2 = bit = 0.0
            u = u0
            for k in range(conversions):
                f0 = 10.0 + 20.0 * k
                pulses = 5 if extra_pulse == k else 4
                ones = [1.0 if j < applied[k] else 0.0 for j in range(pulses)]
                if f0 <= us < f0 + 5.0:
                    a_run = 1.2
                if f0 + 0.005 <= us < f0 + 5.005:
                    run = 3.3
                if f0 + 0.5 <= us:
                    du = ((0.5 + dmu[k]) * n - codes[k]) * vref / 2.0
                    u = u0 + du if us < f0 + 19.0 else u0
                for j in range(pulses):
                    r = f0 + 0.5 + j
                    if r - 0.25 <= us < r + 0.75:
                        bit = 3.3 * ones[j]
                    if r <= us < r + 0.5:
                        phi2 = 3.3
            valid = 1.2 if 66.0 <= us < 67.0 else 0.0
            sel0 = 1.2 if us >= 5.0 else 0.0
            qdda = -current * x / 10e-9
            rows.append([x, a_run, valid, sel0, run, phi2, bit, vcm + u, vcm,
                         vbe, vref, vbe, vref, vbe, vref, qdda, 1.2, vdda,
                         vbe + 0.5e-3, vref - 0.2e-3, vcm, vbe, vref])
        write_table(os.path.join(folder, "conversion.txt"), ["time"] + [f"v{i}" for i in range(22)], rows)

    def test_conversion_known_answer_both_orders(self):
        # code errors 0, 1, 0 LSB; fine errors of 1 and 3 C at 27 C
        for codes, dmu, worst_core in (((2, 3, 2), (1 * S27, 3 * S27, 0.0), 1), ((3, 2, 2), (3 * S27, 1 * S27, 0.0), 0)):
            self.write_conversion(codes, dmu=dmu)
            r = run_cli("conversion", self.d)
            self.assertEqual(r.returncode, 0, r.stderr)
            fig = figures(r.stdout)
            self.assertAlmostEqual(fig["code_error_lsb"], 1.0, places=4)
            self.assertEqual(fig["worst_core"], worst_core)
            self.assertAlmostEqual(fig["fine_error_c"], 3.0, delta=0.01)
            self.assertEqual(fig["worst_fine_core"], worst_core)
            self.assertEqual(fig["phase_count_error"], 0)
            self.assertAlmostEqual(fig["supply_current_ua"], 100.0, delta=0.01)
            self.assertAlmostEqual(fig["u0_0_mv"], 10.0, delta=0.01)
            self.assertAlmostEqual(fig["vo_wake_v"], 1.11, delta=1e-6)
            self.assertEqual(fig[f"code{worst_core}"], 3)
            self.assertAlmostEqual(fig["follower_be1_mv"], 0.5, delta=1e-6)
            self.assertAlmostEqual(fig["follower_ref2_mv"], -0.2, delta=1e-6)

    def test_conversion_phase_and_bit_counts(self):
        # core 2 gets a fifth phi2 phase; then core 1 applies one more one than it counts
        self.write_conversion((2, 2, 2), extra_pulse=2)
        fig = figures(run_cli("conversion", self.d).stdout)
        self.assertEqual(fig["phase_count_error"], 1)
        self.assertEqual(fig["phases2"], 5)
        self.write_conversion((2, 2, 2), applied=(2, 3, 2))
        fig = figures(run_cli("conversion", self.d).stdout)
        self.assertEqual(fig["phase_count_error"], 1)
        self.assertEqual(fig["applied1"], 3)

    def test_conversion_bad_input_fails(self):
        shutil.copy(os.path.join(CASES, "conversion_missing.in"), os.path.join(self.d, "conversion.in"))
        r = run_cli("conversion", self.d)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("missing", r.stderr)
        self.write_conversion((2, 2, 2), conversions=2)
        r = run_cli("conversion", self.d)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")
        self.write_conversion((2, 2, 2), temp=60.0)
        r = run_cli("conversion", self.d)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")
        self.write_conversion((2, 2, 2), current=-5e-6)
        r = run_cli("conversion", self.d)
        self.assertNotEqual(r.returncode, 0)

    def test_supply_conversion_known_answer(self):
        # errors 0, 1, 0 C at 2.7 V and 0, -0.8, 0.5 C at 3.6 V: core 1 moves by -2 C/V
        high = tempfile.mkdtemp()
        try:
            self.write_conversion((2, 2, 2), dmu=(0.0, 1 * S27, 0.0), vdda=2.7)
            self.write_conversion((2, 2, 2), dmu=(0.0, -0.8 * S27, 0.5 * S27), vdda=3.6, folder=high)
            r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"),
                                "supply_conversion", self.d, high], capture_output=True, text=True)
            self.assertEqual(r.returncode, 0, r.stderr)
            fig = figures(r.stdout)
            self.assertAlmostEqual(fig["conversion_c_per_v"], 2.0, delta=0.01)
            self.assertEqual(fig["worst_core"], 1)
            self.assertAlmostEqual(fig["c_per_v1"], -2.0, delta=0.01)
            self.assertAlmostEqual(fig["c_per_v2"], 0.556, delta=0.01)
            self.assertAlmostEqual(fig["vdda_low_v"], 2.7, delta=1e-6)
            self.assertAlmostEqual(fig["result_c_per_v"], 2.0, delta=0.01)
            self.assertEqual(fig["worst_result_core"], 1)
        finally:
            shutil.rmtree(high)

    def test_supply_conversion_bad_input_fails(self):
        # the same supply twice, three folders, then a folder with no run
        self.write_conversion((2, 2, 2))
        r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"),
                            "supply_conversion", self.d, self.d], capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")
        r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"),
                            "supply_conversion", self.d, self.d, self.d], capture_output=True, text=True)
        self.assertEqual(r.returncode, 2)
        empty = tempfile.mkdtemp()
        try:
            r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"),
                                "supply_conversion", empty, self.d], capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0)
            self.assertIn("missing", r.stderr)
        finally:
            shutil.rmtree(empty)

    def run_ramp(self, ramp, low, high):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"),
                               "ramp_conversion", ramp, low, high], capture_output=True, text=True)

    def test_ramp_conversion_known_answer_both_orders(self):
        # steady mu - 0.5 is 0, 1, 0 C at 2.7 V and 0, -0.8, 0.5 C at 3.6 V; the ramp run sits
        # at 3.15 V, halfway, so the steady values are 0, 0.1, 0.25 C
        low, high = tempfile.mkdtemp(), tempfile.mkdtemp()
        try:
            self.write_conversion((2, 2, 2), dmu=(0.0, 1 * S27, 0.0), vdda=2.7, folder=low)
            self.write_conversion((2, 2, 2), dmu=(0.0, -0.8 * S27, 0.5 * S27), vdda=3.6, folder=high)
            for dmu, want in (((2 * S27, 0.1 * S27, -2.75 * S27), (2.0, 0.0, -3.0)),
                              ((-3 * S27, 0.1 * S27, 2.25 * S27), (-3.0, 0.0, 2.0))):
                self.write_conversion((2, 2, 2), dmu=dmu, vdda=3.15)
                r = self.run_ramp(self.d, low, high)
                self.assertEqual(r.returncode, 0, r.stderr)
                fig = figures(r.stdout)
                self.assertAlmostEqual(fig["ramp_shift_c"], 3.0, delta=0.01)
                self.assertEqual(fig["worst_core"], want.index(-3.0))
                for k in range(3):
                    self.assertAlmostEqual(fig[f"shift{k}_c"], want[k], delta=0.01)
                self.assertAlmostEqual(fig["vdda1_v"], 3.15, delta=1e-6)
            # a third steady run at 3.3 V, given first: at 3.15 V the steady values now come from
            # 2.7 and 3.3 V, 0.325 C for core 1 and 0.75 x 0.5 = 0.375 C for core 2
            mid = tempfile.mkdtemp()
            try:
                self.write_conversion((2, 2, 2), dmu=(0.0, 0.1 * S27, 0.5 * S27), vdda=3.3, folder=mid)
                self.write_conversion((2, 2, 2), dmu=(0.0, 0.1 * S27, 0.375 * S27 + 1 * S27), vdda=3.15)
                r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"),
                                    "ramp_conversion", self.d, mid, high, low], capture_output=True, text=True)
                self.assertEqual(r.returncode, 0, r.stderr)
                fig = figures(r.stdout)
                self.assertAlmostEqual(fig["shift2_c"], 1.0, delta=0.01)
                self.assertAlmostEqual(fig["shift1_c"], -0.225, delta=0.01)
                self.assertEqual(fig["worst_core"], 2)
            finally:
                shutil.rmtree(mid)
        finally:
            shutil.rmtree(low)
            shutil.rmtree(high)

    def test_ramp_conversion_bad_input_fails(self):
        # both steady runs at one supply, a steady folder with no run, a ramp outside the steady
        # runs, one folder short
        steady, empty = tempfile.mkdtemp(), tempfile.mkdtemp()
        try:
            self.write_conversion((2, 2, 2), vdda=2.7, folder=steady)
            self.write_conversion((2, 2, 2), vdda=3.15)
            r = self.run_ramp(self.d, steady, steady)
            self.assertNotEqual(r.returncode, 0)
            self.assertEqual(r.stdout, "")
            r = self.run_ramp(self.d, steady, empty)
            self.assertNotEqual(r.returncode, 0)
            self.assertIn("missing", r.stderr)
            self.write_conversion((2, 2, 2), vdda=3.15, folder=empty)
            self.write_conversion((2, 2, 2), vdda=3.6)
            r = self.run_ramp(self.d, steady, empty)
            self.assertNotEqual(r.returncode, 0)
            self.assertIn("outside", r.stderr)
            r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"),
                                "ramp_conversion", self.d, steady], capture_output=True, text=True)
            self.assertEqual(r.returncode, 2)
        finally:
            shutil.rmtree(steady)
            shutil.rmtree(empty)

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

    def race_copy(self, shift=0.0, overlap=False):
        # edges (ns, 1 ns ramps, crossing 0.5 ns after the start): run and rst at 1000 + shift
        # and 4000; phase edges as a clock generator makes them. Known answers: margin
        # 500 - shift, non-overlap 17 (rising gap; 26 falling), lead 3, strobe 1.0 after
        # phi2 opens and 25 before phi1e closes.
        p2e_rise = 1502.0 if overlap else 1520.0
        return [
            (0, [(1000 + shift, 1), (4000, 0)]),                  # run
            (1, [(1000 + shift, 0), (4000, 1)]),                  # rst
            (0, [(4000, 1)]), (0, []), (0, []),                   # sel0..2
            (1, [(1500, 0), (2030, 1), (2500, 0), (3030, 1)]),   # p1e
            (1, [(1503, 0), (2033, 1), (2503, 0), (3033, 1)]),   # p1
            (0, [(p2e_rise, 1), (2000, 0), (2520, 1), (3000, 0)]),  # p2e
            (0, [(1523, 1), (2004, 0), (2523, 1), (3004, 0)]),   # p2
            (0, [(2005, 1), (2031, 0), (3005, 1), (3031, 0)]),   # strobe
        ]

    def write_race(self, copies, vdda=3.3):
        t = [i * 0.25e-9 for i in range(20001)]                 # to 5 us
        cols = []
        for copy in copies:
            for init, edges in copy:
                v = []
                for x in t:
                    level = init
                    for e, new in edges:
                        a = e * 1e-9
                        if x >= a + 1e-9:
                            level = new
                        elif x > a:
                            level = level + (new - level) * (x - a) / 1e-9
                            break
                        else:
                            break
                    v.append(level * vdda)
                cols.append(v)
        rows = [[x] + [c[i] for c in cols] for i, x in enumerate(t)]
        write_table(os.path.join(self.d, "race.txt"), ["time"] + [f"v{i}" for i in range(len(cols))], rows)
        with open(os.path.join(self.d, "race.in"), "w") as f:
            f.write(f"vdda = {vdda}\ncopies = {len(copies)}\n")

    def test_race_known_answer_both_orders(self):
        for order, worst_copy in (((0.0, 400.0), 1), ((400.0, 0.0), 0)):
            self.write_race([self.race_copy(shift) for shift in order])
            r = run_cli("race", self.d)
            self.assertEqual(r.returncode, 0, r.stderr)
            fig = figures(r.stdout)
            self.assertAlmostEqual(fig["margin_ns"], 100.0, delta=0.05)
            self.assertEqual(fig["worst_copy"], worst_copy)
            self.assertAlmostEqual(fig["nonoverlap_ns"], 17.0, delta=0.05)
            self.assertAlmostEqual(fig["bottom_plate_lead_ns"], 3.0, delta=0.05)
            self.assertAlmostEqual(fig["strobe_after_phi2_ns"], 1.0, delta=0.05)
            self.assertAlmostEqual(fig["strobe_before_phi1e_ns"], 25.0, delta=0.05)
            self.assertEqual(fig["phi2_pulses"], 2)

    def test_race_overlap_fails(self):
        self.write_race([self.race_copy(overlap=True)])
        r = run_cli("race", self.d)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("overlap", r.stderr)
        self.assertEqual(r.stdout, "")

    def test_race_missing_or_short_fails(self):
        r = run_cli("race", self.d)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")
        self.write_race([self.race_copy()])
        with open(os.path.join(self.d, "race.in"), "w") as f:
            f.write("vdda = 3.3\ncopies = 2\n")
        r = run_cli("race", self.d)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")

    def write_modulator_loops(self, margins):
        # one-pole loop with a delay: a0 = 1e5, pole 10 Hz, the delay sets the margin
        names = ("int", "rst", "p1", "f0", "f1")
        fc = 10.0 * math.sqrt(1e10 - 1)
        f = [10 ** (k / 50) for k in range(0, 451)]
        for name, pm in zip(names, margins):
            tau = (90.0 - pm) / (360.0 * fc)
            rows = []
            for x in f:
                t = 1e5 / complex(1, x / 10.0) * complex(math.cos(-2 * math.pi * x * tau),
                                                         math.sin(-2 * math.pi * x * tau))
                rows.append([x, t.real, t.imag])
            write_table(os.path.join(self.d, f"mod_{name}.txt"), ["frequency", "re", "im"], rows)

    def test_modulator_least_of_five_both_orders(self):
        # worst_loop counts int, rst, p1, f0, f1 from 0
        for margins, loop in (((70, 40, 65, 75, 80), 1), ((40, 70, 65, 75, 80), 0),
                              ((70, 65, 75, 80, 40), 4)):
            self.write_modulator_loops(margins)
            r = run_cli("modulator", self.d)
            self.assertEqual(r.returncode, 0, r.stderr)
            got = figures(r.stdout)
            self.assertAlmostEqual(got["pm_deg"], 40.0, delta=0.5)
            self.assertEqual(got["worst_loop"], loop)

    def test_modulator_missing_loop_fails(self):
        self.write_modulator_loops((70, 65, 75, 80, 60))
        os.remove(os.path.join(self.d, "mod_p1.txt"))
        r = run_cli("modulator", self.d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("pm_deg", r.stdout)

    def write_sample(self, vbe_err=(0, 50e-6, 0, 0), vref_err=(0, 0, -80e-6, 0), cycles=4,
                     vdda=3.3, bump=2e-3):
        # static settle to 10 us, then cycles of 1 us: phi1 (p1e high) in the first half, phi2
        # in the second, bit 1 on odd cycles; core 0's V_REF moves by bump after the change at 2 us
        step = 1e-9
        t = [i * step for i in range(int((10e-6 + cycles * 1e-6 + 0.5e-6) / step))]
        vbe_f, vref_f, vg, vcm = 0.70, 1.06, 1.1703, 1.17
        rows = []
        for x in t:
            k = int((x - 10e-6) // 1e-6) if x >= 10e-6 else -1
            phase1 = x < 10e-6 or (x - 10e-6) % 1e-6 < 0.49e-6
            phase2 = x >= 10e-6 and 0.5e-6 <= (x - 10e-6) % 1e-6 < 0.99e-6
            bit = k % 2 == 1
            p1e = vdda if phase1 else 0.0
            p2e = vdda if phase2 else 0.0
            if x < 10e-6 or phase1 or not (0.5e-6 <= (x - 10e-6) % 1e-6):
                ev = vbe_err[k] if 0 <= k < cycles and x >= 10e-6 else 0.0
                lp, rp = vbe_f + ev, vcm
            else:
                ev = vref_err[k] if 0 <= k < cycles else 0.0
                lp, rp = ((vref_f if bit else 0.0) + ev, vg)
            vref0 = 1.06 + (bump if 2e-6 <= x < 2.5e-6 else 0.0)
            rows.append([x, p1e, p2e, lp, rp, vbe_f, vref_f, vg, vcm, 0.70, vref0, vdda])
        write_table(os.path.join(self.d, "sample.txt"),
                    ["time", "p1e", "p2e", "lp", "rp", "vbe_f", "vref_f", "vg", "vcm", "vbe0",
                     "vref0", "vdda"], rows)
        with open(os.path.join(self.d, "sample.in"), "w") as f:
            f.write("t_change = 2e-06\nt_static = 9.9e-06\n")

    def sample_figures(self):
        r = run_cli("sample", self.d)
        self.assertEqual(r.returncode, 0, r.stderr)
        return figures(r.stdout)

    def test_sample_known_answer_both_orders(self):
        self.write_sample()
        got = self.sample_figures()
        self.assertAlmostEqual(got["error_uv"], 80.0, delta=1.0)
        self.assertAlmostEqual(got["vbe_error_uv"], 50.0, delta=1.0)
        self.assertAlmostEqual(got["disturb_vref_mv"], 2.0, delta=0.01)
        self.write_sample(vbe_err=(0, 0, 0, -120e-6), vref_err=(30e-6, 0, 0, 0))
        got = self.sample_figures()
        self.assertAlmostEqual(got["error_uv"], 120.0, delta=1.0)
        self.assertAlmostEqual(got["vref_error_uv"], 30.0, delta=1.0)

    def test_sample_too_few_phases_or_missing_fails(self):
        self.write_sample(vbe_err=(0, 0), vref_err=(0, 0), cycles=2)
        r = run_cli("sample", self.d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("error_uv", r.stdout)
        self.write_sample()
        os.remove(os.path.join(self.d, "sample.in"))
        r = run_cli("sample", self.d)
        self.assertNotEqual(r.returncode, 0)

    def test_unknown_bench_fails(self):
        r = run_cli("nosuchbench", self.d)
        self.assertEqual(r.returncode, 2)


if __name__ == "__main__":
    unittest.main()
