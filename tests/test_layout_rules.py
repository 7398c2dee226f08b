import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "layout_rules.py")
sys.path.insert(0, os.path.join(HERE, "cases"))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import layout_rule_cases as cases  # noqa: E402
import layout_rules  # noqa: E402


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)_um = (\S+)$", result.stdout, re.M)}
    return result.returncode, figures, result.stderr


class LayoutRules(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def assertFigures(self, figures, expected):
        for name, value in expected.items():
            self.assertIn(name, figures)
            self.assertAlmostEqual(figures[name], value, delta=0.002, msg=name)

    def test_clean_layout_passes(self):
        for swapped in (False, True):
            with self.subTest(swapped=swapped):
                path, expected = cases.clean(self.folder.name, swapped)
                code, figures, _ = run(path)
                self.assertEqual(code, 0)
                self.assertEqual(sorted(figures), sorted(cases.FIGURES))
                self.assertFigures(figures, expected)

    def test_every_rule_missed_by_10_nm_fails(self):
        for figure in cases.FIGURES:
            with self.subTest(figure=figure):
                path, expected = cases.failing(self.folder.name, figure)
                code, figures, _ = run(path)
                self.assertEqual(code, 1)
                self.assertFigures(figures, expected)
                others = [value for name, value in figures.items() if name != figure]
                self.assertTrue(all(value >= 0 for value in others))

    def test_unreadable_files_fail(self):
        paths = {
            "garbled": cases.garbled(self.folder.name),
            "noise": cases.noise(self.folder.name),
            "missing": os.path.join(self.folder.name, "absent.gds"),
        }
        for name, path in paths.items():
            with self.subTest(file=name):
                code, figures, stderr = run(path)
                self.assertEqual(code, 2)
                self.assertEqual(figures, {})
                self.assertIn("cannot read", stderr)

    def test_top_cell_must_be_found(self):
        path = cases.two_tops(self.folder.name)
        self.assertEqual(run(path)[0], 2)
        self.assertEqual(run(path, "--top", "case")[0], 0)
        clean, _ = cases.clean(self.folder.name, False)
        code, figures, stderr = run(clean, "--top", "nocell")
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})
        self.assertIn("no cell nocell", stderr)

    def test_layers_agree_with_the_kit(self):
        properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                  "sg13g2.lyp")
        if not os.path.exists(properties):
            self.skipTest("the kit's layer properties are not installed")
        with open(properties) as stream:
            text = stream.read()
        kit = {name: tuple(int(part) for part in source.split("/"))
               for name, source in re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+/\d+)", text)}
        for table in (layout_rules.LAYERS, cases.LAYERS):
            for name, number in table.items():
                self.assertEqual(kit[name], number, name)


if __name__ == "__main__":
    unittest.main()
