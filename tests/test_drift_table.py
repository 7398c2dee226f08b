import io
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import drift_table  # noqa: E402


def values_csv(entries):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},step,schematic" for row, where, value in entries]
    return io.StringIO("\n".join(lines) + "\n")


def one_seed(sample=1, error_fs=0.2, error_ss=0.1, offsets=(1.4, -2.8), codes=(12, 19)):
    offset_fs, offset_ss = offsets
    return [("drift_error", f"fs sample {sample}", error_fs), ("drift_error", f"ss sample {sample}", error_ss),
            ("drift_offset", f"fs sample {sample}", offset_fs), ("drift_offset", f"ss sample {sample}", offset_ss),
            ("drift_code", f"fs sample {sample}", codes[0]), ("drift_code", f"ss sample {sample}", codes[1]),
            ("drift_error", '"fs, sigma of 20 samples"', 0.05)]


class Table(unittest.TestCase):
    def test_known_drift(self):
        table = drift_table.seeds(drift_table.read_values(values_csv(one_seed())))
        code, error, drift = table[1]["fs"]
        self.assertEqual(code, 12)
        self.assertAlmostEqual(error, 0.2)
        self.assertAlmostEqual(drift, 0.05)
        self.assertAlmostEqual(table[1]["ss"][2], 0.1)

    def test_worst_in_both_orders(self):
        for first, second in ((0.45, 0.1), (0.1, 0.45)):
            entries = one_seed(1, error_fs=first) + one_seed(2, error_fs=second)
            table = drift_table.seeds(drift_table.read_values(values_csv(entries)))
            self.assertAlmostEqual(drift_table.worst(table, "fs", 1), 0.45)

    def test_failures_counted(self):
        entries = one_seed(1, error_fs=0.45, offsets=(3.0, 0.0)) + one_seed(2)
        text = drift_table.markdown(drift_table.seeds(drift_table.read_values(values_csv(entries))), "cmd", "date")
        self.assertIn("0.450*", text)
        self.assertIn("0.107*", text)
        self.assertIn("Of 4 runs, 1 exceed 0.4 step and 2 have an offset over", text)

    def test_missing_offset_fails(self):
        entries = [entry for entry in one_seed() if entry[:2] != ("drift_offset", "fs sample 1")]
        with self.assertRaises(drift_table.RecordError):
            drift_table.seeds(drift_table.read_values(values_csv(entries)))

    def test_missing_corner_fails(self):
        entries = [entry for entry in one_seed() if not entry[1].startswith("ss")]
        with self.assertRaises(drift_table.RecordError):
            drift_table.seeds(drift_table.read_values(values_csv(entries)))

    def test_garbled_value_fails(self):
        entries = one_seed()
        entries[0] = ("drift_error", "fs sample 1", "nan-ish")
        with self.assertRaises(drift_table.RecordError):
            drift_table.read_values(values_csv(entries))

    def test_wrong_columns_fail(self):
        with self.assertRaises(drift_table.RecordError):
            drift_table.read_values(io.StringIO("a,b\n1,2\n"))

    def test_empty_table_fails(self):
        with self.assertRaises(drift_table.RecordError):
            drift_table.seeds(drift_table.read_values(values_csv([])))


if __name__ == "__main__":
    unittest.main()
