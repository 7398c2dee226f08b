import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_plots as plots  # noqa: E402


def transfer_log(skip=None, extra=""):
    lines = ["trim_code = 17"]
    for count in range(17):
        if count != skip:
            lines.append(f"count {count}: out {250 + 28 * count + 1.5:.2f} mV, error {1.5 / 28:+.3f} step")
    return "\n".join(lines) + extra + "\nerror_step = 0.0536\n"


class TransferTest(unittest.TestCase):
    def test_known_transfer(self):
        transfer = plots.read_transfer(transfer_log())
        self.assertEqual(sorted(transfer), list(range(17)))
        self.assertAlmostEqual(transfer[16][0], 699.5)
        self.assertAlmostEqual(transfer[0][1], 0.054)

    def test_negative_error_keeps_its_sign(self):
        transfer = plots.read_transfer(transfer_log().replace("+0.054", "-0.054", 1))
        self.assertAlmostEqual(transfer[0][1], -0.054)

    def test_missing_count_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_transfer(transfer_log(skip=9))

    def test_garbled_line_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_transfer(transfer_log(extra="\ncount 3: out nan-ish mV"))

    def test_repeated_count_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_transfer(transfer_log(extra="\ncount 3: out 335.00 mV, error +0.000 step"))

    def test_empty_log_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_transfer("")


class DataTest(unittest.TestCase):
    def test_loop_gain_columns(self):
        text = " 1.0 74.0 1.0 -0.1 1.0 41.0 1.0 70.0\n 10.0 73.0 10.0 -1.0 10.0 40.0 10.0 69.0\n"
        rows = plots.read_loop_gain(text)
        self.assertEqual(rows[1], [10.0, 73.0, -1.0, 40.0, 69.0])

    def test_short_row_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_loop_gain(" 1.0 74.0 1.0 -0.1\n 10.0 73.0 10.0 -1.0\n")

    def test_garbled_data_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_columns("1 2 3 4\n1 x 3 4\n", 4)

    def test_release_is_the_first_fall(self):
        rows = [[t * 1e-9, 0.25, t * 1e-9, pd] for t, pd in
                [(0, 1.0), (10, 1.0), (20, 0.0), (30, 0.0), (40, 1.0), (50, 0.0)]]
        self.assertAlmostEqual(plots.first_release(rows, 0.5), 20e-9)

    def test_no_release_fails(self):
        rows = [[t * 1e-9, 0.25, t * 1e-9, 1.0] for t in range(5)]
        with self.assertRaises(plots.PlotError):
            plots.first_release(rows, 0.5)


class RunFolderTest(unittest.TestCase):
    def test_missing_run_file_fails(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(plots.PlotError):
                plots.run_file(Path(folder), "mac", "tt", "command.log")

    def test_run_file_is_read(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "mac" / "ss" / "command.log"
            log.parent.mkdir(parents=True)
            log.write_text(transfer_log())
            self.assertEqual(len(plots.read_transfer(plots.run_file(Path(folder), "mac", "ss", "command.log"))), 17)


if __name__ == "__main__":
    unittest.main()
