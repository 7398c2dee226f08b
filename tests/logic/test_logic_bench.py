import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [
    "bench/logic.sh",
    "rtl/bx_ctrl.sv",
    "rtl/bx_reset_sync.sv",
    "model/bx_column_rnm.sv",
    "tests/logic/bx_trim_tb.sv",
    "tests/logic/bx_reset_tb.sv",
]


def copy_project(target):
    for name in SOURCES:
        source = ROOT / name
        if source.exists():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target / name)


def edit(path, old, new):
    text = path.read_text()
    if old not in text:
        raise AssertionError(f"{old!r} not in {path}")
    path.write_text(text.replace(old, new, 1))


def run_bench(root, environment=None):
    environment = {**os.environ, "SIGNOFF_DIR": str(root / "work"), **(environment or {})}
    return subprocess.run(["bash", str(root / "bench/logic.sh"), str(root)], env=environment,
                          capture_output=True, text=True, timeout=300)


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise AssertionError(f"{name} printed {len(found)} times")
    return int(found[0])


class Failures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        copy_project(self.root)

    def tearDown(self):
        self.folder.cleanup()

    def test_missing_simulator_fails(self):
        bin_folder = self.root / "bin"
        bin_folder.mkdir()
        for tool in ["bash", "mkdir", "grep", "cat", "tail", "dirname"]:
            (bin_folder / tool).symlink_to(shutil.which(tool))
        result = run_bench(self.root, {"PATH": str(bin_folder)})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("iverilog not found", result.stderr)

    def test_compile_error_fails(self):
        edit(self.root / "rtl/bx_ctrl.sv", "endmodule", "endmodul")
        result = run_bench(self.root)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)

    def test_missing_model_fails(self):
        (self.root / "model/bx_column_rnm.sv").unlink(missing_ok=True)
        result = run_bench(self.root)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)

    def test_bench_that_ends_early_fails(self):
        edit(self.root / "tests/logic/bx_reset_tb.sv", "    foreach (offsets[index])", "    $finish;\n    foreach (offsets[index])")
        result = run_bench(self.root)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ended before its last check", result.stderr)


class Catches(unittest.TestCase):
    # One run of both benches: trim_done left out of the reset, and the model given the half unit
    # with the wrong sign, so the search ends one code low wherever the offset lies inside the
    # DAC's range while the bench expects the right one.
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        root = Path(cls.folder.name)
        copy_project(root)
        edit(root / "rtl/bx_ctrl.sv", "      trim_done <= 1'b0;\n    end else if", "    end else if")
        edit(root / "tests/logic/bx_trim_tb.sv", ".HALF_UNIT (HALF_UNIT)", ".HALF_UNIT (-HALF_UNIT)")
        cls.result = run_bench(root)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_run_completes(self):
        self.assertEqual(self.result.returncode, 0, self.result.stderr[-2000:])

    def test_unknown_outputs_counted(self):
        self.assertGreater(figure(self.result.stdout, "unknown_outputs"), 0)

    def test_wrong_half_unit_counted(self):
        cases = figure(self.result.stdout, "cases")
        failures = figure(self.result.stdout, "failures")
        self.assertGreater(failures, cases // 3)
        self.assertLess(failures, cases)


if __name__ == "__main__":
    unittest.main()
