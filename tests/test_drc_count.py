import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import drc_count  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "drc"


class DrcCountTest(unittest.TestCase):
    # The cases keep their DRC logs as .txt, since logs are never committed;
    # each test lays out a run folder as run_drc.py writes it.
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def run_dir(self, case):
        target = Path(self.folder.name) / case
        target.mkdir()
        for source in (CASES / case).iterdir():
            name = source.name.replace("_maximal.txt", "_maximal.log")
            shutil.copy(source, target / name)
        return str(target)

    def test_clean_run_passes(self):
        self.assertEqual(drc_count.main([self.run_dir("clean")]), 0)

    def test_one_error_fails(self):
        run = self.run_dir("one_error")
        self.assertEqual(drc_count.main([run]), 1)
        top, rules = drc_count.count(run)
        self.assertEqual((top, dict(rules)), ("sample", {"M2.b": 1}))

    def test_garbled_report_fails(self):
        self.assertEqual(drc_count.main([self.run_dir("garbled")]), 1)

    def test_unfinished_run_fails(self):
        self.assertEqual(drc_count.main([self.run_dir("unfinished")]), 1)

    def test_missing_run_fails(self):
        self.assertEqual(drc_count.main([str(Path(self.folder.name) / "no_such_run")]), 1)


if __name__ == "__main__":
    unittest.main()
