import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import drift_table  # noqa: E402


def output(code=12, error=0.2, offset=1.4):
    return (f"count 0: out 251.40 mV, error +0.050 step\ntrim_code = {code}\noffset_mv = {offset}\n"
            f"gain_error_pct = -0.9\nerror_step = {error}\n")


FAILED = "mac bench failed: ngspice failed in mac_trim; see /somewhere/mac_trim.log\n"


class Runs:
    """Run folders CORNER_sample_N/command.log in a temporary directory."""

    def __init__(self, logs):
        self.folder = tempfile.TemporaryDirectory()
        for name, text in logs.items():
            run = Path(self.folder.name) / name
            run.mkdir()
            if text is not None:
                (run / "command.log").write_text(text)

    def table(self):
        """Reads the runs once, then removes the folder."""
        try:
            return drift_table.read_runs(self.folder.name)
        finally:
            self.folder.cleanup()


def one_seed(sample=1, fs=None, ss=None):
    return {f"fs_sample_{sample}": output() if fs is None else fs,
            f"ss_sample_{sample}": output(code=19, error=0.1, offset=-2.8) if ss is None else ss,
            f"ff_sample_{sample}": output(code=14, error=0.15, offset=0.7),
            f"sf_sample_{sample}": output(code=17, error=0.12, offset=-0.28)}


class Table(unittest.TestCase):
    def test_known_drift(self):
        table = Runs(one_seed()).table()
        code, error, offset = table[1]["fs"]
        self.assertEqual(code, 12)
        self.assertAlmostEqual(error, 0.2)
        self.assertAlmostEqual(drift_table.worst(table, "fs", 2), 0.05)
        self.assertAlmostEqual(drift_table.worst(table, "ss", 2), 0.1)

    def test_worst_in_both_orders(self):
        for first, second in ((0.45, 0.1), (0.1, 0.45)):
            logs = {**one_seed(1, fs=output(error=first)), **one_seed(2, fs=output(error=second))}
            self.assertAlmostEqual(drift_table.worst(Runs(logs).table(), "fs", 1), 0.45)

    def test_limits_counted(self):
        logs = {**one_seed(1, fs=output(error=0.45, offset=3.0)), **one_seed(2)}
        text = drift_table.markdown(Runs(logs).table(), "cmd", "date")
        self.assertIn("0.450*", text)
        self.assertIn("0.107*", text)
        self.assertIn("Of 8 runs, 0 failed, 1 exceed 0.4 step and 3 have an offset over", text)

    def test_failed_run_stays_in_the_table(self):
        logs = {**one_seed(1, ss=FAILED), **one_seed(2)}
        text = drift_table.markdown(Runs(logs).table(), "cmd", "date")
        self.assertIn("| 1 | 12 | 0.200 | 0.050 | failed | failed | failed | 14 | 0.150 | 0.025 | 17 | 0.120 | 0.010 |", text)
        self.assertIn("- seed 1 at ss: ngspice failed in mac_trim", text)
        self.assertIn("Of 8 runs, 1 failed", text)

    def test_every_run_failed_at_a_corner_fails(self):
        with self.assertRaises(drift_table.RecordError):
            drift_table.markdown(Runs(one_seed(ss=FAILED)).table(), "cmd", "date")

    def test_garbled_output_fails(self):
        with self.assertRaises(drift_table.RecordError):
            Runs(one_seed(fs="trim_code = 12\nerror_step = 0.2\n")).table()

    def test_garbled_value_fails(self):
        with self.assertRaises(drift_table.RecordError):
            Runs(one_seed(fs=output(error="nan-ish"))).table()

    def test_missing_log_fails(self):
        logs = one_seed()
        logs["fs_sample_1"] = None
        with self.assertRaises(drift_table.RecordError):
            Runs(logs).table()

    def test_missing_corner_fails(self):
        with self.assertRaises(drift_table.RecordError):
            Runs({"fs_sample_1": output()}).table()

    def test_no_runs_fail(self):
        with self.assertRaises(drift_table.RecordError):
            Runs({}).table()


if __name__ == "__main__":
    unittest.main()
