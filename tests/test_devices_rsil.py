import json
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import devices  # noqa: E402


def rsil(width, length, name="rsil_test"):
    return {"name": name, "kind": "rsil", "w_nm": width, "l_nm": length}


class RsilVariantTest(unittest.TestCase):
    def test_smallest_body_is_taken(self):
        self.assertEqual(devices.check_variant(rsil(500, 500), 0), rsil(500, 500))

    def test_just_under_the_minimum_is_refused(self):
        for width, length in [(490, 8000), (500, 490)]:
            with self.assertRaisesRegex(devices.BuildError, "at least 500"):
                devices.check_variant(rsil(width, length), 0)

    def test_width_on_the_5nm_grid_and_length_on_10nm_steps_are_taken(self):
        self.assertEqual(devices.check_variant(rsil(505, 8010), 0), rsil(505, 8010))

    def test_width_off_the_grid_is_refused(self):
        with self.assertRaisesRegex(devices.BuildError, "5 nm grid"):
            devices.check_variant(rsil(503, 8000), 0)

    def test_length_off_the_10nm_step_is_refused(self):
        with self.assertRaisesRegex(devices.BuildError, "10 nm step"):
            devices.check_variant(rsil(500, 8005), 0)

    def test_missing_or_garbled_size_is_refused(self):
        entries = [rsil("500", 8000), rsil(500, 8000.0), rsil(True, 8000), {"name": "rsil_w500", "kind": "rsil", "w_nm": 500}]
        for entry in entries:
            with self.assertRaisesRegex(devices.BuildError, "whole number"):
                devices.check_variant(entry, 0)


class RsilCellTest(unittest.TestCase):
    # Builds the cells with the kit PCells, so KLayout and the kit must be there
    def test_stage_resistors_fit_the_hbt_band(self):
        variants = [rsil(500, 500, "rsil_w500_l500"), rsil(500, 8000, "rsil_w500_l8000"),
                    rsil(500, 10000, "rsil_w500_l10000"), rsil(505, 8010, "rsil_w505_l8010")]
        environment = dict(os.environ)
        pdk = environment.get("PDK_ROOT", "/opt/pdk")
        environment.setdefault("KLAYOUT_PATH", f"{pdk}/ihp-sg13g2/libs.tech/klayout")
        with tempfile.TemporaryDirectory() as folder:
            listed = Path(folder) / "variants.json"
            listed.write_text(json.dumps({"variants": variants}))
            run = subprocess.run(
                ["klayout", "-zz", "-r", str(ROOT / "scripts" / "devices.py"),
                 "-rd", f"variants={listed}", "-rd", f"out={folder}"],
                capture_output=True, text=True, env=environment, timeout=300)
            self.assertEqual(run.returncode, 0, run.stderr)
            table = json.loads((Path(folder) / "devices.json").read_text())["devices"]

        for variant in variants:
            cell = table[variant["name"]]
            self.assertEqual((cell["kind"], cell["model"]), ("rsil", "rsil"))
            self.assertEqual(list(cell["terminals"]), ["PLUS", "MINUS", "BN"])
            self.assertLessEqual(cell["rows"], 12)
            plus = max(i for i, _ in cell["terminals"]["PLUS"])
            minus = min(i for i, _ in cell["terminals"]["MINUS"])
            self.assertLess(plus, minus)
            for nodes in cell["terminals"].values():
                self.assertGreaterEqual(len(nodes), 2)


if __name__ == "__main__":
    unittest.main()
