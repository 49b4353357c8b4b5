import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class EdgeBudgetTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)
        (self.work / "benches").mkdir()
        shutil.copy(ROOT / "benches" / "edge_budget.sp", self.work / "benches")

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self):
        environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
        return subprocess.run(
            [str(ROOT / "scripts" / "edge_budget.sh")],
            cwd=self.work,
            env=environment,
            capture_output=True,
            text=True,
            timeout=120,
        )

    def test_missing_netlist_fails(self):
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("is missing", result.stderr)

    def test_garbled_netlist_fails(self):
        extracted = self.work / "build" / "extracted"
        extracted.mkdir(parents=True)
        (extracted / "shbinv_nx1.spice").write_text(".subckt shbinv_nx1 A Y VDD VSS\nR1 A\n.ends\n")
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
