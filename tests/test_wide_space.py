import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import wide_space  # noqa: E402

# Rule tables in the form of the kit's: rules.json holds the twelve values the check
# reads, as ihp-sg13g2 0.3.0 gives them; no_mn_f_run.json lacks Mn_f_cr, zero_space.json
# sets M1_e to 0 and garbled.json is cut off.
CASES = Path(__file__).resolve().parent / "cases" / "wide_space"
RULES = str(CASES / "rules.json")
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0), "Activ": (1, 0)}


class WideSpaceTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.gds = str(Path(self.folder.name) / "case.gds")

    def tearDown(self):
        self.folder.cleanup()

    def draw(self, boxes, top="case"):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(top)
        for layer, box in boxes:
            cell.shapes(layout.layer(*METAL[layer])).insert(db.Box(*box))
        layout.write(self.gds)

    def run_check(self, *extra, rules=RULES, top="case"):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = wide_space.main(["--rules", rules, "--gds", self.gds, "--top", top, *extra])
        return status, out.getvalue(), err.getvalue()

    def count(self, boxes, rule):
        self.draw(boxes)
        status, out, _ = self.run_check()
        found = [line for line in out.splitlines() if line.startswith(f"case: {rule} ")]
        number = int(found[0].split()[2]) if found else 0
        self.assertEqual(status, 1 if number else 0, out)
        return number

    # A line 480 wide and 3 um long, and a 200-wide neighbour above it
    def beside(self, gap, layer="Metal1", width=480, run=3000, neighbour=200):
        return [(layer, (0, 0, 3000, width)),
                (layer, (0, width + gap, run, width + gap + neighbour))]

    def test_space_just_past_the_limit_fails(self):
        self.assertEqual(self.count(self.beside(220), "M1.e"), 0)
        self.assertEqual(self.count(self.beside(219), "M1.e"), 1)

    def test_width_just_past_the_limit_is_wide(self):
        self.assertEqual(self.count(self.beside(200, width=300), "M1.e"), 0)
        self.assertEqual(self.count(self.beside(200, width=301), "M1.e"), 1)

    def test_run_just_past_the_limit_counts(self):
        self.assertEqual(self.count(self.beside(200, run=1000), "M1.e"), 0)
        self.assertEqual(self.count(self.beside(200, run=1001), "M1.e"), 1)

    def test_two_wide_lines_count_once_in_either_order(self):
        # the substrate bar and base strap of the npn access cell as placed in shbinv_nx1
        # at commit 96b06e4
        bar, strap = (25300, 10185, 31340, 10850), (27345, 11035, 29295, 12630)
        for order in ([bar, strap], [strap, bar]):
            self.draw([("Metal1", box) for box in order])
            status, out, _ = self.run_check()
            self.assertEqual(status, 1)
            self.assertIn("case: M1.e 1 ", out)
            self.assertIn("case:   M1.e at (28.320, 10.942) 0.185 um apart", out)

    def test_shielded_form_passes_what_this_check_fails(self):
        # why the check runs without shielding: KLayout's default lets the wide line's
        # own copy in the first input shield the pair
        merged = db.Region([db.Box(25300, 10185, 31340, 10850), db.Box(27345, 11035, 29295, 12630)])
        wide = merged.sized(-150).sized(150)
        shielded = merged.separation_check(wide, 220, False, db.Region.Projection, None, 1001, None)
        self.assertEqual(shielded.count(), 0)
        self.assertEqual(len(wide_space.faults(merged, 220, 300, 1000)), 1)
        # with only one of the two lines wide, both forms find the pair
        merged = db.Region([db.Box(0, 0, 3000, 480), db.Box(0, 680, 3000, 880)])
        wide = merged.sized(-150).sized(150)
        shielded = merged.separation_check(wide, 220, False, db.Region.Projection, None, 1001, None)
        self.assertEqual(shielded.count(), 1)
        self.assertEqual(len(wide_space.faults(merged, 220, 300, 1000)), 1)

    def test_a_line_between_shields_the_pair(self):
        # a line 10.1 um wide, then 180, a 160 line, 180, and a far line 520 from the wide
        # one: the middle line breaks M1.f, and the far line, behind it, is not counted
        wide = ("Metal1", (0, 0, 12000, 10100))
        far = ("Metal1", (0, 10620, 12000, 10820))
        middle = ("Metal1", (0, 10280, 12000, 10440))
        self.draw([wide, far])
        status, out, _ = self.run_check()
        self.assertIn("case: M1.f 1 ", out)
        self.assertIn("0.520 um apart", out)
        self.draw([wide, middle, far])
        status, out, _ = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("case: M1.f 1 ", out)
        self.assertIn("0.180 um apart", out)
        self.assertNotIn("0.520 um apart", out)

    def test_upper_metals_take_the_mn_values(self):
        self.assertEqual(self.count(self.beside(240, "Metal2", width=391), "M2.e"), 0)
        self.assertEqual(self.count(self.beside(239, "Metal2", width=391), "M2.e"), 1)
        self.assertEqual(self.count(self.beside(230, "Metal3", width=390), "M3.e"), 0)
        self.assertEqual(self.count(self.beside(230, "Metal3", width=391), "M3.e"), 1)
        self.assertEqual(self.count(self.beside(230, "Metal5", width=391), "M5.e"), 1)

    def test_other_layers_are_not_read(self):
        self.assertEqual(self.count(self.beside(100, "Metal1") + self.beside(100, "Activ"), "M1.e"), 1)

    def test_kit_rule_table_gives_the_values(self):
        table = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
        values = wide_space.rule_values(str(table))
        self.assertEqual(values[("M1", "e")], (220, 300, 1000))
        self.assertEqual(values[("Mn", "e")], (240, 390, 1000))
        self.assertEqual(values, wide_space.rule_values(RULES))

    def test_missing_layout_fails(self):
        status, _, err = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("unreadable", err)

    def test_garbled_layout_fails(self):
        Path(self.gds).write_text("not a layout\n")
        self.assertEqual(self.run_check()[0], 1)

    def test_missing_cell_fails(self):
        self.draw(self.beside(300))
        status, _, err = self.run_check(top="nokit_cell")
        self.assertEqual(status, 1)
        self.assertIn("no cell nokit_cell", err)

    def test_one_missing_cell_among_clean_ones_fails(self):
        self.draw(self.beside(300))
        self.assertEqual(self.run_check("--top", "other")[0], 1)

    def test_cell_without_metal_fails(self):
        self.draw([("Activ", (0, 0, 1000, 1000))])
        status, _, err = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("no shapes on Metal1 to Metal5", err)

    def test_missing_garbled_or_short_rule_table_fails(self):
        self.draw(self.beside(300))
        for rules, text in [(str(CASES / "no_such.json"), "no rule table"),
                            (str(CASES / "garbled.json"), "no rule table"),
                            (str(CASES / "no_mn_f_run.json"), "Mn_f_cr"),
                            (str(CASES / "zero_space.json"), "must be positive")]:
            status, _, err = self.run_check(rules=rules)
            self.assertEqual(status, 1, rules)
            self.assertIn(text, err)

    def test_no_arguments_is_a_usage_error(self):
        with redirect_stderr(io.StringIO()):
            self.assertEqual(wide_space.main([]), 2)


if __name__ == "__main__":
    unittest.main()
