import contextlib
import io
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
        printed = io.StringIO()
        with contextlib.redirect_stderr(printed):
            self.assertEqual(router_cases.main(self.arguments(cases, "true")), 1)
        self.assertIn("MISSES is missing", printed.getvalue())

    def test_router_that_writes_nothing_fails(self):
        cases = self.root / "cases"
        cases.mkdir()
        (cases / "draw_02.sym").write_text("cell draw_02\n")
        (cases / "MISSES").write_text("draw_02 listed, but a crash is never a miss\n")
        for binary, why in [("true", "wrote no"), ("false", "ended with status 1")]:
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                self.assertEqual(router_cases.main(self.arguments(cases, binary)), 1)
            self.assertIn("BROKEN", printed.getvalue())
            self.assertIn(why, printed.getvalue())

    # a router that writes its files, and a DRC count that prints the given lines and status
    def check(self, misses, count):
        cases = self.root / "cases"
        cases.mkdir(exist_ok=True)
        (cases / "draw_02.sym").write_text("cell draw_02\n")
        (cases / "MISSES").write_text(misses)
        router = self.root / "route.sh"
        router.write_text('#!/bin/sh\nmkdir -p "$4" && touch "$4/$(basename "$2").gds" "$4/$(basename "$2").route.txt"\n')
        router.chmod(0o755)
        arguments = self.arguments(cases, str(router))
        arguments[arguments.index("--count") + 1] = f"sh -c '{count}' count"
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            status = router_cases.main(arguments)
        return status, printed.getvalue()

    def test_drc_errors_fail_unless_listed(self):
        count = "echo draw_02: M1.b 1; echo draw_02: 1 DRC errors; exit 1"
        status, printed = self.check("", count)
        self.assertEqual(status, 1)
        self.assertIn("draw_02: FAILED: 1 DRC errors", printed)
        status, printed = self.check("draw_02 a notch stays\n", count)
        self.assertEqual(status, 0)
        self.assertIn("draw_02: listed miss (a notch stays): 1 DRC errors", printed)

    def test_clean_count_passes_and_unread_count_fails(self):
        self.assertEqual(self.check("", "echo draw_02: 0 DRC errors")[0], 0)
        for count in ["echo no total here", "echo draw_02: 0 DRC errors; exit 1", "echo other: 0 DRC errors",
                      "exit 2"]:
            status, printed = self.check("draw_02 listed\n", count)
            self.assertEqual(status, 1, count)
            self.assertIn("BROKEN", printed, count)


if __name__ == "__main__":
    unittest.main()
