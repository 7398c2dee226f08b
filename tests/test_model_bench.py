import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402
import stimulus  # noqa: E402
from mac_bench import BenchError  # noqa: E402

NETLIST = """\
.subckt bx_readout VDD VSS IREF PD VBASE SUM OUT FB RST BSTA BSTB VPB
X5 SUM FB cap_cmim l=4u w=4u
X18 OUT xota_x cap_cmim l=10u w=10u
X24 SUM FB cap_cmim l=3.3u w=3.3u
X30 SUM RST FB VSS sg13_lv_nmos w=1.5u l=0.3u
Cw48 FB SUM 7.13067e-15
Cw154 SUM VSS 2.59466e-14
.ends bx_readout

.subckt bx_weight_cell VDD VSS VREF WL BL BLB ACT EVAL SUM
XRU UP PLATE VSS rhigh w=0.5u l=64u
XCU SUM PLATE cap_cmim w=4u l=4u
XCUW SUM PLATE cparasitic c=0.325f
.ends bx_weight_cell
"""


def exponential(amplitude, tau, start=100e-9, stop=300e-9, step=0.1e-9, base=1e-3):
    rows = []
    time = 0.0
    while time <= stop + 1e-15:
        level = base if time < start else base + amplitude * (1 - math.exp(-(time - start) / tau))
        rows.append((time, level))
        time += step
    return rows


def ideal(step=0.028, offset=0.0014, errors=None):
    errors = errors or {}
    return {count: (0.25 + offset + count * step + errors.get(count, 0.0), 0.25) for count in range(17)}


class Capacitors(unittest.TestCase):
    def test_feedback_array_and_wire(self):
        found = model_bench.capacitors(NETLIST, "bx_readout", "SUM", "FB")
        self.assertEqual([fields[0] for fields in found], ["X5", "X24", "Cw48"])

    def test_row_unit_with_fringe(self):
        found = model_bench.capacitors(NETLIST, "bx_weight_cell", "SUM", "PLATE")
        self.assertEqual([fields[0] for fields in found], ["XCU", "XCUW"])

    def test_fixture_copies_each_device_to_ground(self):
        deck = model_bench.capacitor_deck(NETLIST)
        self.assertIn("Xcf_X24 cf 0 cap_cmim l=3.3u w=3.3u", deck)
        self.assertIn("Ccf_Cw48 cf 0 7.13067e-15", deck)
        self.assertIn("Xcu_XCUW cu 0 cparasitic c=0.325f", deck)
        self.assertNotIn("X18", deck)
        self.assertNotIn("X30", deck)

    def test_missing_cell_fails(self):
        with self.assertRaises(BenchError):
            model_bench.capacitors(NETLIST.replace("bx_weight_cell", "other_cell"), "bx_weight_cell", "SUM", "PLATE")

    def test_no_capacitor_fails(self):
        with self.assertRaises(BenchError):
            model_bench.capacitors(NETLIST, "bx_readout", "SUM", "VBASE")


class Tagged(unittest.TestCase):
    def test_known_values(self):
        text = "capacitance cu_ff = 24.9648\nother cu_ff = 1\ncapacitance cf_ff = 442.871\n"
        self.assertEqual(model_bench.tagged(text, "capacitance", ["cu_ff", "cf_ff"]), {"cu_ff": 24.9648, "cf_ff": 442.871})

    def test_missing_value_fails(self):
        with self.assertRaises(BenchError):
            model_bench.tagged("capacitance cu_ff = 24.9\n", "capacitance", ["cu_ff", "cf_ff"])

    def test_garbled_value_fails(self):
        with self.assertRaises(BenchError):
            model_bench.tagged("phase rst_ns = twelve\n", "phase", ["rst_ns"])


class Waveform(unittest.TestCase):
    def test_level_against_base(self):
        rows = model_bench.waveform(" 0.0 0.26 0.0 0.25\n 1e-9 0.28 1e-9 0.251\n")
        self.assertAlmostEqual(rows[1][1], 0.029, places=9)
        self.assertAlmostEqual(rows[0][1], 0.01, places=9)

    def test_garbled_line_fails(self):
        with self.assertRaises(BenchError):
            model_bench.waveform("0.0 0.26 0.0 0.25\n1e-9 nan-ish 1e-9 0.25\n")

    def test_wrong_columns_fail(self):
        with self.assertRaises(BenchError):
            model_bench.waveform("0.0 0.26\n1e-9 0.27\n")

    def test_empty_fails(self):
        with self.assertRaises(BenchError):
            model_bench.waveform("")


class Settling(unittest.TestCase):
    def test_exponential(self):
        slew, tau = model_bench.settling(exponential(0.448, 10e-9), 100e-9, 300e-9)
        self.assertAlmostEqual(tau, 10.0, delta=0.1)
        self.assertAlmostEqual(slew, 0.6 * 0.448 / (10 * math.log(4)), delta=2e-4)

    def test_falling_move_gives_positive_figures(self):
        slew, tau = model_bench.settling(exponential(-0.2, 20e-9), 100e-9, 300e-9)
        self.assertAlmostEqual(tau, 20.0, delta=0.2)
        self.assertAlmostEqual(slew, 0.6 * 0.2 / (20 * math.log(4)), delta=2e-4)

    def test_ramp_slew(self):
        rows = [(index * 1e-9, 0.0 if index < 100 else min(0.448, (index - 100) * 0.0224)) for index in range(300)]
        slew, _ = model_bench.settling(rows, 100e-9, 299e-9)
        self.assertAlmostEqual(slew, 0.0224, delta=1e-4)

    def test_no_move_fails(self):
        rows = [(index * 1e-9, 0.001) for index in range(300)]
        with self.assertRaises(BenchError):
            model_bench.settling(rows, 100e-9, 299e-9)

    def test_unsettled_fails(self):
        with self.assertRaises(BenchError):
            model_bench.settling(exponential(0.448, 500e-9), 100e-9, 300e-9)

    def test_window_outside_waveform_fails(self):
        with self.assertRaises(BenchError):
            model_bench.settling(exponential(0.448, 10e-9), 400e-9, 600e-9)


class Wake(unittest.TestCase):
    PERIOD = 400e-9

    def rows(self, settle_time):
        # OUT 50 mV away until SETTLE_TIME, then at its level
        return [(index * 1e-9, 0.2 if index * 1e-9 >= settle_time else 0.25) for index in range(0, 4000)]

    def samples(self):
        return [index * self.PERIOD - 3e-9 for index in (6, 7, 8, 9)]

    def test_settles_inside_a_compute_phase(self):
        # release at 2.18 us; the compute phase before the sample at 2.797 us starts at 2.6 us
        wake = model_bench.wake_ns(self.rows(2.65e-6), 2.18e-6, self.samples())
        self.assertAlmostEqual(wake, 2650 - 2180 - 1, delta=1.01)

    def test_settled_before_the_first_sample(self):
        wake = model_bench.wake_ns(self.rows(2.25e-6), 2.18e-6, self.samples())
        self.assertAlmostEqual(wake, 70 - 1, delta=1.01)

    def test_later_settling_is_longer(self):
        early = model_bench.wake_ns(self.rows(2.65e-6), 2.18e-6, self.samples())
        late = model_bench.wake_ns(self.rows(3.05e-6), 2.18e-6, self.samples())
        self.assertAlmostEqual(late - early, 400, delta=1.01)

    def test_waveform_short_of_samples_fails(self):
        with self.assertRaises(BenchError):
            model_bench.wake_ns(self.rows(2.65e-6)[:3000], 2.18e-6, self.samples())


class Offsets(unittest.TestCase):
    def test_known_staircase(self):
        lsb, mid = 3.23e-3, 1.41e-3
        levels = {"mid": mid, "low": mid - 16 * lsb, "high": mid + 15 * lsb, "trim": mid - 0.5 * lsb}
        found = model_bench.offsets(levels)
        self.assertAlmostEqual(found[0], mid, places=9)
        self.assertAlmostEqual(found[1], lsb, places=9)
        self.assertAlmostEqual(found[2], -0.5, places=6)

    def test_half_unit_sign(self):
        lsb = 3.23e-3
        levels = {"mid": 0.0, "low": -16 * lsb, "high": 15 * lsb, "trim": 0.5 * lsb}
        self.assertAlmostEqual(model_bench.offsets(levels)[2], 0.5, places=6)

    def test_swapped_ends_fail(self):
        lsb = 3.23e-3
        levels = {"mid": 0.0, "low": 15 * lsb, "high": -16 * lsb, "trim": -0.5 * lsb}
        with self.assertRaises(BenchError):
            model_bench.offsets(levels)

    def test_missing_code_fails(self):
        with self.assertRaises(KeyError):
            model_bench.offsets({"mid": 0.0, "low": -0.05, "high": 0.05})


class Aim(unittest.TestCase):
    def test_exponential_only(self):
        self.assertAlmostEqual(model_bench.settled_fraction(0.1, 0.01, 20.0, 40.0), 1 - math.exp(-2), places=9)

    def test_slewing_only(self):
        # knee at 0.2 V: a 0.448 V move slews for 24.8 ns
        self.assertAlmostEqual(model_bench.settled_fraction(0.448, 0.01, 20.0, 10.0), 0.1 / 0.448, places=9)

    def test_slew_then_exponential(self):
        expected = 1 - 0.2 * math.exp(-(100 - 24.8) / 20) / 0.448
        self.assertAlmostEqual(model_bench.settled_fraction(-0.448, 0.01, 20.0, 100.0), expected, places=9)

    def test_aim_lands_on_sample(self):
        aim = model_bench.aimed_step(0.028, 16, 0.00635, 29.5, 188.5)
        reached = 16 * aim * model_bench.settled_fraction(16 * aim, 0.00635, 29.5, 188.5)
        self.assertAlmostEqual(reached, 16 * 0.028, places=9)
        self.assertGreater(aim, 0.028)
        self.assertLess(aim, 0.028 * 1.01)

    def test_settled_loop_needs_no_aim(self):
        self.assertAlmostEqual(model_bench.aimed_step(0.028, 16, 1.0, 1.0, 188.5), 0.028, places=12)


class Comparison(unittest.TestCase):
    def test_slope(self):
        self.assertAlmostEqual(model_bench.slope(ideal(step=0.0281)), 0.0281, places=9)

    def test_error_known(self):
        self.assertAlmostEqual(model_bench.error_mv(ideal(), ideal(errors={9: 0.0031})), 3.1, places=6)

    def test_error_gain(self):
        self.assertAlmostEqual(model_bench.error_mv(ideal(step=0.028), ideal(step=0.0282)), 3.2, places=6)

    def test_worst_in_both_orders(self):
        first = model_bench.error_mv(ideal(), ideal(errors={2: 0.001, 14: -0.004}))
        second = model_bench.error_mv(ideal(), ideal(errors={2: -0.004, 14: 0.001}))
        self.assertAlmostEqual(first, 4.0, places=6)
        self.assertAlmostEqual(second, 4.0, places=6)

    def test_either_side_may_be_high(self):
        self.assertAlmostEqual(model_bench.error_mv(ideal(errors={5: 0.002}), ideal()), 2.0, places=6)

    def test_missing_count_fails(self):
        column = ideal()
        del column[16]
        with self.assertRaises(BenchError):
            model_bench.error_mv(ideal(), column)
        with self.assertRaises(BenchError):
            model_bench.error_mv(column, ideal())

    def test_missing_sample_fails(self):
        with self.assertRaises(BenchError):
            model_bench.levels_of("sample 5 out 0.251 base 0.25\n", [5, 6])

    def test_garbled_sample_is_missing(self):
        with self.assertRaises(BenchError):
            model_bench.levels_of("sample 5 out 0.251 base 0.25\nsample 6 out ?? base 0.25\n", [5, 6])


@unittest.skipIf(shutil.which("iverilog") is None, "Icarus is not installed")
class Model(unittest.TestCase):
    PARAMETERS = {"STEP_V": 0.0282, "GAIN_ERROR": -0.005, "TAU_NS": 12.0, "SLEW_V_PER_NS": 0.02,
                  "VOS_MID_V": 2.0e-3, "LSB_V": 3.2e-3, "HALF_UNIT": -0.5, "VCMP_OS_V": 0.0,
                  "T_WAKE_NS": 500.0, "T_RST_NS": 12.0, "T_CLKD_NS": 13.0, "T_OPEN_NS": 3.0, "T_EVAL_NS": 4.0}

    def run_counts(self, code):
        vectors, schedule, _ = stimulus.mac_count(code, upset=None)
        bench = model_bench.model_testbench(vectors.events(), [index for index, _ in schedule], self.PARAMETERS, 1.0)
        with tempfile.TemporaryDirectory() as folder:
            text = model_bench.run_model(Path(folder), bench)
        return model_bench.mac_bench.read_samples(text, schedule)

    def test_transfer_at_mid_code(self):
        samples = self.run_counts(16)
        step = 0.0282 * 0.995
        for count, (out, base) in samples.items():
            self.assertAlmostEqual(out - base, 2.0e-3 + count * step, delta=1e-6)
        self.assertEqual(len(samples), 17)

    def test_code_moves_offset_by_lsb(self):
        samples = self.run_counts(13)
        self.assertAlmostEqual(samples[0][0] - samples[0][1], 2.0e-3 - 3 * 3.2e-3, delta=1e-6)

    def test_broken_testbench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                model_bench.run_model(Path(folder), "module model_tb; this is not verilog\nendmodule\n")


if __name__ == "__main__":
    unittest.main()
