import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import mac_bench  # noqa: E402

BASE = 0.25
STEP = 0.028


def ideal(errors=None):
    errors = errors or {}
    return {count: (BASE + count * STEP + errors.get(count, 0.0), BASE) for count in range(17)}


class ErrorStep(unittest.TestCase):
    def test_ideal_line_is_zero(self):
        self.assertAlmostEqual(mac_bench.error_step(ideal()), 0.0, places=9)

    def test_known_error(self):
        self.assertAlmostEqual(mac_bench.error_step(ideal({7: 0.014})), 0.5, places=6)

    def test_gain_error_grows_with_count(self):
        samples = {count: (BASE + count * STEP * 1.01, BASE) for count in range(17)}
        self.assertAlmostEqual(mac_bench.error_step(samples), 0.16, places=6)

    def test_low_side_counts(self):
        self.assertAlmostEqual(mac_bench.error_step(ideal({16: -0.007})), 0.25, places=6)

    def test_worst_in_both_orders(self):
        first = mac_bench.error_step(ideal({2: 0.003, 12: -0.009}))
        second = mac_bench.error_step(ideal({2: -0.009, 12: 0.003}))
        self.assertAlmostEqual(first, 0.009 / STEP, places=6)
        self.assertAlmostEqual(second, 0.009 / STEP, places=6)

    def test_missing_count_fails(self):
        samples = ideal()
        del samples[16]
        with self.assertRaises(mac_bench.BenchError):
            mac_bench.error_step(samples)


class Reading(unittest.TestCase):
    def test_samples_from_log(self):
        text = "sample 6 out 2.51e-01 base 2.50e-01\nsample 7 out 2.79e-01 base 2.50e-01\n"
        self.assertEqual(mac_bench.read_samples(text, [(6, 0), (7, 1)]), {0: (0.251, 0.25), 1: (0.279, 0.25)})

    def test_schedule_maps_clock_to_count(self):
        text = "sample 14 out 4.74e-01 base 2.50e-01\nsample 15 out 4.74e-01 base 2.50e-01\n"
        self.assertEqual(list(mac_bench.read_samples(text, [(15, 8)])), [8])

    def test_garbled_log_gives_missing_counts(self):
        samples = mac_bench.read_samples("sample 6 out nan-ish base\nrubbish\n", [(6, 0)])
        with self.assertRaises(mac_bench.BenchError):
            mac_bench.error_step(samples)

    def test_figures_from_log(self):
        text = "sum_min_mv = 8.9e+01\nfwd_peak_mv = 3.8e+02\n"
        self.assertEqual(mac_bench.read_figures(text, ["sum_min_mv", "fwd_peak_mv"]), {"sum_min_mv": 89.0, "fwd_peak_mv": 380.0})

    def test_missing_figure_fails(self):
        with self.assertRaises(mac_bench.BenchError):
            mac_bench.read_figures("sum_min_mv = 8.9e+01\n", ["sum_min_mv", "fwd_peak_mv"])


class Counts(unittest.TestCase):
    def test_chosen_counts_only(self):
        samples = {0: (BASE + 0.0028, BASE), 16: (BASE + 16 * STEP, BASE)}
        self.assertAlmostEqual(mac_bench.error_step(samples, [0, 16]), 0.1, places=6)

    def test_chosen_count_missing_fails(self):
        with self.assertRaises(mac_bench.BenchError):
            mac_bench.error_step({0: (BASE, BASE)}, [0, 16])

    def test_run_length(self):
        lines = ["title", ".tran 1n 9.6u", "while sample <= 23", ".end"]
        self.assertEqual(mac_bench.run_length(lines, 7), ["title", ".tran 1n 3200n", "while sample <= 7", ".end"])

    def test_run_length_needs_both_lines(self):
        with self.assertRaises(mac_bench.BenchError):
            mac_bench.run_length(["title", ".tran 1n 9.6u", ".end"], 7)


class Probes(unittest.TestCase):
    def test_flat_name_in_extracted_netlist(self):
        lines = ["let tail = v(xmacro.xcolumn.xreadout.xota.t)"]
        netlist = ".subckt bx_readout VDD\nX1 xota_t vg BSTB VBASE sg13_lv_pmos\n.ends\n"
        self.assertEqual(mac_bench.extracted_names(lines, netlist), ["let tail = v(xmacro.xcolumn.xreadout.xota_t)"])

    def test_schematic_name_kept(self):
        lines = ["let tail = v(xmacro.xcolumn.xreadout.xota.t)"]
        netlist = ".subckt bx_readout VDD\nXota VDD VSS PDB bx_ota\n.ends\n"
        self.assertEqual(mac_bench.extracted_names(lines, netlist), lines)


def node_rows(times, offset=0.0):
    return "\n".join(" ".join(f"{time:.6e} {offset + value:.6f}" for value in (0.6, 0.25, 0.3, 0.1)) for time in times)


class JunctionSources(unittest.TestCase):
    def test_phase_cut_and_shifted(self):
        text = node_rows([0.0, 1e-7, 2e-7, 3e-7, 4e-7])
        sources = mac_bench.phase_sources(text, 2e-7, 4e-7).splitlines()
        self.assertEqual(sources[0], "Vsource SOURCE 0 PWL(0.0000e+00 0.600000 1.0000e-07 0.600000 2.0000e-07 0.600000)")
        self.assertEqual(sources[1].split()[:2], ["Vbulk", "BULK"])
        self.assertIn("0.250000", sources[1])
        self.assertIn("0.100000", sources[3])

    def test_phase_not_covered_fails(self):
        with self.assertRaises(mac_bench.BenchError):
            mac_bench.phase_sources(node_rows([0.0, 1e-7]), 2e-7, 4e-7)

    def test_garbled_rows_fail(self):
        with self.assertRaises(mac_bench.BenchError):
            mac_bench.phase_sources("0.0 0.6 0.0 nan-ish\n", 0.0, 1e-7)
        with self.assertRaises(mac_bench.BenchError):
            mac_bench.phase_sources("0.0 0.6 0.0 0.25\n1e-7 0.6 1e-7 0.25\n", 0.0, 1e-7)


class Fit(unittest.TestCase):
    def test_ideal_line(self):
        offset, gain = mac_bench.fit_line(ideal())
        self.assertAlmostEqual(offset, 0.0, places=9)
        self.assertAlmostEqual(gain, 0.0, places=9)

    def test_known_offset_and_gain(self):
        samples = {count: (BASE + 0.002 + count * STEP * 0.98, BASE) for count in range(17)}
        offset, gain = mac_bench.fit_line(samples)
        self.assertAlmostEqual(offset, 0.002, places=9)
        self.assertAlmostEqual(gain, -0.02, places=9)

    def test_negative_offset_keeps_its_sign(self):
        samples = {count: (BASE - 0.003 + count * STEP, BASE) for count in range(17)}
        self.assertAlmostEqual(mac_bench.fit_line(samples)[0], -0.003, places=9)

    def test_one_count_fails(self):
        with self.assertRaises(mac_bench.BenchError):
            mac_bench.fit_line({0: (BASE, BASE)})


    def test_code_from_log(self):
        text = "level = 1.0\ndone = 0.99\ncode4 = 1.0\ncode3 = 0.0\ncode2 = 1.0\ncode1 = 1.0\ncode0 = 0.01\n"
        self.assertEqual(mac_bench.read_code(text), 0b10110)

    def test_unfinished_search_fails(self):
        text = "level = 1.0\ndone = 0.0\ncode4 = 1.0\ncode3 = 0.0\ncode2 = 1.0\ncode1 = 1.0\ncode0 = 0.0\n"
        with self.assertRaises(mac_bench.BenchError):
            mac_bench.read_code(text)

    def test_missing_code_fails(self):
        with self.assertRaises(mac_bench.BenchError):
            mac_bench.read_code("level = 1.0\ndone = 1.0\n")

    def test_trim_header(self):
        header = ".lib x mos_ss\n.temp 0\n.param vdd=0.9\n"
        self.assertEqual(mac_bench.trim_header(header), ".lib x mos_ss\n.temp 25\n.param vdd=1.0\n")

    def test_header_without_temperature_fails(self):
        with self.assertRaises(mac_bench.BenchError):
            mac_bench.trim_header(".param vdd=0.9\n")


EXTRACTED = """* bx_readout, extracted by Magic
.subckt bx_readout VDD VSS IREF PD VBASE SUM OUT FB RST BSTA BSTB VPB
X39 SUM FB cap_cmim l=4u w=4u
Cw4 BSTA SUM 5.5129e-16
Cw48 FB SUM 8.2e-15
Cw49 SUM FB 1.1e-15
Cw50 sum fb 0.2f
Rfloat0 net_0_61_152_2 0 1e15
.ends bx_readout

.subckt bx_weight_cell VDD VSS VREF WL BL BLB ACT EVAL SUM
C1 SUM FB 1p
.ends bx_weight_cell
"""


class SumFeedbackWire(unittest.TestCase):
    def test_known_sum(self):
        self.assertAlmostEqual(mac_bench.sum_fb_wire(EXTRACTED) * 1e15, 9.5, places=9)

    def test_schematic_has_no_wire(self):
        netlist = ".subckt bx_readout VDD VSS SUM FB\nXCF1 SUM FB cap_cmim w=4u l=4u\n.ends bx_readout\n"
        self.assertEqual(mac_bench.sum_fb_wire(netlist), 0.0)

    def test_without_readout_fails(self):
        netlist = EXTRACTED.split(".ends bx_readout")[1]
        with self.assertRaises(mac_bench.BenchError):
            mac_bench.sum_fb_wire(netlist)

    def test_garbled_capacitor_fails(self):
        for line in ("Cw48 FB SUM 8.2x-15", "Cw48 FB SUM"):
            with self.assertRaises(mac_bench.BenchError):
                mac_bench.sum_fb_wire(EXTRACTED.replace("Cw48 FB SUM 8.2e-15", line))

if __name__ == "__main__":
    unittest.main()
