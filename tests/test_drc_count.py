import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import drc_count  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "drc"


class DrcCountTest(unittest.TestCase):
    def test_clean_run_passes(self):
        self.assertEqual(drc_count.main([str(CASES / "clean")]), 0)

    def test_one_error_fails(self):
        self.assertEqual(drc_count.main([str(CASES / "one_error")]), 1)
        top, rules = drc_count.count(CASES / "one_error")
        self.assertEqual((top, dict(rules)), ("sample", {"M2.b": 1}))

    def test_garbled_report_fails(self):
        self.assertEqual(drc_count.main([str(CASES / "garbled")]), 1)

    def test_unfinished_run_fails(self):
        self.assertEqual(drc_count.main([str(CASES / "unfinished")]), 1)

    def test_missing_run_fails(self):
        self.assertEqual(drc_count.main([str(CASES / "no_such_run")]), 1)


if __name__ == "__main__":
    unittest.main()
