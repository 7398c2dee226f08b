import shutil
import statistics
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_yield  # noqa: E402
from mac_bench import BenchError  # noqa: E402

FIGURES = """\
count 0: model -1.41 mV, transistors -1.41 mV
ratio_step_mv = 28.1851
gain_error_pct = -0.530
tau_ns = 29.53
slew_v_per_ns = 0.00635
vos_mid_mv = -1.414
lsb_mv = 3.2275
half_unit_lsb = -0.545
vcmp_os_mv = -0.0234
t_wake_ns = 544.8
phase_rst_ns = 12.02
phase_clkd_ns = 11.95
phase_open_ns = 3.18
phase_eval_ns = 5.32
"""


def result(die, zero, full, code=16, done=1, valid=1, middle=0.0):
    # a straight line from ZERO at count 0 to FULL at count 16, MIDDLE off it at count 8
    levels = [zero + (full - zero) * count / 16 + (middle if count == 8 else 0.0) for count in range(17)]
    return f"die {die} code {code} done {done} valid {valid} levels " + " ".join(f"{level:.6e}" for level in levels) + "\n"


class Parameters(unittest.TestCase):
    def test_units(self):
        parameters = model_yield.parameters_from(FIGURES)
        self.assertAlmostEqual(parameters["STEP_V"], 0.0281851, places=9)
        self.assertAlmostEqual(parameters["GAIN_ERROR"], -0.0053, places=9)
        self.assertAlmostEqual(parameters["VOS_MID_V"], -1.414e-3, places=9)
        self.assertAlmostEqual(parameters["HALF_UNIT"], -0.545, places=9)
        self.assertAlmostEqual(parameters["T_WAKE_NS"], 544.8, places=6)
        self.assertEqual(len(parameters), 13)

    def test_missing_figure_fails(self):
        with self.assertRaises(BenchError):
            model_yield.parameters_from(FIGURES.replace("lsb_mv", "lsb"))

    def test_garbled_figure_fails(self):
        with self.assertRaises(BenchError):
            model_yield.parameters_from(FIGURES.replace("29.53", "fast"))


class Dies(unittest.TestCase):
    def test_fixed_seed_repeats(self):
        self.assertEqual(model_yield.draw_dies(5, 3, 0.0121, 0.00142), model_yield.draw_dies(5, 3, 0.0121, 0.00142))
        self.assertNotEqual(model_yield.draw_dies(5, 3, 0.0121, 0.00142), model_yield.draw_dies(5, 4, 0.0121, 0.00142))

    def test_sigmas_in_their_columns(self):
        dies = model_yield.draw_dies(20000, 1, 0.0121, 0.00142)
        self.assertAlmostEqual(statistics.pstdev(die[0] for die in dies), 0.0121, delta=0.0121 * 0.03)
        self.assertAlmostEqual(statistics.pstdev(die[1] for die in dies), 0.00142, delta=0.00142 * 0.03)


class Judge(unittest.TestCase):
    def test_passing_die(self):
        rows = model_yield.judge(result(0, 1e-3, 16 * 0.028 + 2e-3), 1)
        self.assertEqual(rows[0][0:2], (0, 16))
        self.assertAlmostEqual(rows[0][2], 1e-3, places=9)
        self.assertAlmostEqual(rows[0][3], 2e-3 / 0.028, places=6)
        self.assertEqual(rows[0][4], [])

    def test_zero_error_either_sign(self):
        for zero in (7.5e-3, -7.5e-3):
            rows = model_yield.judge(result(0, zero, 16 * 0.028 + zero), 1)
            self.assertIn("zero_error", rows[0][4])

    def test_mac_error_at_count_16(self):
        rows = model_yield.judge(result(0, 1e-3, 16 * 0.028 - 0.0115), 1)
        self.assertEqual(rows[0][4], ["mac_error"])
        self.assertAlmostEqual(rows[0][3], 0.0115 / 0.028, places=6)

    def test_mac_error_between_the_ends(self):
        rows = model_yield.judge(result(0, 0.0, 16 * 0.028, middle=0.0126), 1)
        self.assertEqual(rows[0][4], ["mac_error"])
        self.assertAlmostEqual(rows[0][3], 0.45, places=6)

    def test_short_result_fails(self):
        with self.assertRaises(BenchError):
            model_yield.judge("die 0 code 16 done 1 valid 1 levels 1e-3 0.029\n", 1)

    def test_search_not_done_and_invalid(self):
        rows = model_yield.judge(result(0, 0.0, 16 * 0.028, done=0, valid=0), 1)
        self.assertEqual(rows[0][4], ["search not done", "sample not valid"])

    def test_missing_die_fails(self):
        with self.assertRaises(BenchError):
            model_yield.judge(result(0, 0.0, 0.448) + result(2, 0.0, 0.448), 3)

    def test_unknown_code_is_missing(self):
        with self.assertRaises(BenchError):
            model_yield.judge(result(0, 1e-3, 0.45, code="x"), 1)

    def test_garbled_value_fails(self):
        with self.assertRaises(BenchError):
            model_yield.judge(result(0, 1e-3, 0.45).replace("1.000000e-03", "nan-ish"), 1)


class Report(unittest.TestCase):
    def rows(self, first, second):
        return model_yield.judge(result(0, first, 16 * 0.028 + first) + result(1, second, 16 * 0.028 + second), 2)

    def test_worst_in_both_orders(self):
        parameters = model_yield.parameters_from(FIGURES)
        for first, second, worst in ((1e-3, -8e-3, 1), (-8e-3, 1e-3, 0)):
            text = model_yield.report(self.rows(first, second), parameters, "run", "make model-yield", 1, 0.0121, 0.00142)
            self.assertIn(f"| zero_error | 7 mV | 8.000 mV (die {worst}) | 1 | 50.00% |", text)
            self.assertIn(f"| {worst} | 16 | 8.000 | 0.2857 | zero_error |", text)
            self.assertIn("model estimate", text)


@unittest.skipIf(shutil.which("iverilog") is None, "Icarus is not installed")
class Search(unittest.TestCase):
    def test_every_die_trimmed_to_its_nearest_code(self):
        parameters = model_yield.parameters_from(FIGURES)
        dies = model_yield.draw_dies(40, 7, 0.0121, 0.00142)
        with tempfile.TemporaryDirectory() as folder:
            rows = model_yield.judge(model_yield.simulate(parameters, dies, folder), len(dies))
        lsb = parameters["LSB_V"]
        for (offset, threshold), (die, code, zero, _, reasons) in zip(dies, rows):
            level = parameters["VOS_MID_V"] + offset
            if abs(level) > 15 * lsb:
                continue
            # the search sees the trim-mode level, LSB x half unit below, against the comparator
            self.assertLessEqual(zero, lsb * (0.5 + abs(0.5 + parameters["HALF_UNIT"])) + abs(threshold) + 1e-5, die)
            self.assertEqual(reasons, [], die)


if __name__ == "__main__":
    unittest.main()
