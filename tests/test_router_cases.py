import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import router_cases  # noqa: E402

CASES = {"draw_02", "draw_14"}


class MissesTest(unittest.TestCase):
    def test_comments_and_blank_lines_are_skipped(self):
        text = "# case, then reason\n\ndraw_14  the pads stay apart\n"
        self.assertEqual(router_cases.read_misses(text, CASES), {"draw_14": "the pads stay apart"})

    def test_garbled_lists_fail(self):
        for text in ["draw_99 no such case\n", "draw_02\n", "draw_02 a\ndraw_02 b\n"]:
            with self.assertRaises(router_cases.Broken, msg=text):
                router_cases.read_misses(text, CASES)


class JudgeTest(unittest.TestCase):
    def test_listed_failure_is_a_miss_and_unlisted_failure_fails(self):
        misses = {"draw_14": "pads apart"}
        line, passed = router_cases.judge("draw_14", "route: net n0 cannot be routed", misses)
        self.assertTrue(passed)
        self.assertTrue(line.startswith("draw_14: listed miss (pads apart)"))
        self.assertFalse(router_cases.judge("draw_02", "1 DRC errors", misses)[1])

    def test_listed_case_that_passes_fails(self):
        self.assertFalse(router_cases.judge("draw_14", None, {"draw_14": "pads apart"})[1])
        self.assertEqual(router_cases.judge("draw_02", None, {}), ("draw_02: passes", True))


class RunTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def arguments(self, cases, binary):
        names = ["cases", "bin", "devices", "out", "work", "runs", "drc", "count"]
        values = [str(cases), binary, "devices", str(self.root / "out"), str(self.root / "work"),
                  str(self.root / "drc"), "false", "false"]
        return [word for name, value in zip(names, values) for word in (f"--{name}", value)]

    def test_missing_misses_file_fails(self):
        cases = self.root / "cases"
        cases.mkdir()
        (cases / "draw_02.sym").write_text("cell draw_02\n")
        self.assertEqual(router_cases.main(self.arguments(cases, "true")), 1)

    def test_router_that_writes_nothing_fails(self):
        cases = self.root / "cases"
        cases.mkdir()
        (cases / "draw_02.sym").write_text("cell draw_02\n")
        (cases / "MISSES").write_text("draw_02 listed, but a crash is never a miss\n")
        self.assertEqual(router_cases.main(self.arguments(cases, "true")), 1)
        self.assertEqual(router_cases.main(self.arguments(cases, "false")), 1)


if __name__ == "__main__":
    unittest.main()
