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
import pya  # noqa: E402


def mos(kind, width, fingers, strap=None, name=None):
    entry = {"name": name or f"{kind}_w{width}_l130_ng{fingers}", "kind": kind, "w_nm": width, "l_nm": 130, "ng": fingers}
    if strap is not None:
        entry["strap"] = strap
        if strap and name is None:
            entry["name"] += "_strap"
    return entry


def metal2(terminal, rect):
    return {"layer": "Metal2", "rect": rect, "terminal": terminal}


def strap(terminal, row, first, last):
    # a strap of the script's own size over nodes first to last of a row
    box = devices.bar_box(row, first, last, devices.STRAP_HALF).moved(devices.NODE_X0, devices.NODE_Y0)
    return metal2(terminal, [box.left, box.bottom, box.right, box.top])


def run_devices(variants, folder):
    environment = dict(os.environ)
    pdk = environment.get("PDK_ROOT", "/opt/pdk")
    environment.setdefault("KLAYOUT_PATH", f"{pdk}/ihp-sg13g2/libs.tech/klayout")
    listed = Path(folder) / "variants.json"
    listed.write_text(json.dumps({"variants": variants}))
    return subprocess.run(
        ["klayout", "-zz", "-r", str(ROOT / "scripts" / "devices.py"), "-rd", f"variants={listed}", "-rd", f"out={folder}"],
        capture_output=True, text=True, env=environment, timeout=300)


class StrapVariantTest(unittest.TestCase):
    def test_strap_flag_is_kept_only_when_true(self):
        self.assertEqual(devices.check_variant(mos("nmos", 17000, 10, True), 0)["strap"], True)
        self.assertNotIn("strap", devices.check_variant(mos("nmos", 17000, 10, False), 0))
        self.assertNotIn("strap", devices.check_variant(mos("nmos", 17000, 10), 0))

    def test_garbled_strap_flag_is_refused(self):
        for value in ["true", 1, None]:
            entry = dict(mos("pmos", 38000, 19, True), strap=value)
            with self.assertRaisesRegex(devices.BuildError, "true or false"):
                devices.check_variant(entry, 0)

    def test_strap_on_other_kinds_is_refused(self):
        for entry in [{"name": "npn13G2_nx1", "kind": "npn13G2", "nx": 1, "strap": True},
                      {"name": "rsil_w500_l8000", "kind": "rsil", "w_nm": 500, "l_nm": 8000, "strap": False}]:
            with self.assertRaisesRegex(devices.BuildError, "only nmos and pmos"):
                devices.check_variant(entry, 0)


class CutTest(unittest.TestCase):
    def test_three_rows_of_cuts_span_a_landing(self):
        ys = devices.strap_cut_ys(2)
        self.assertEqual(ys, [430, 840, 1250])
        self.assertEqual(ys[-1] - ys[0] + 2 * devices.VIA_HALF + 2 * 50, 2 * devices.LANDING_HALF)

    def test_columns_fill_the_bounds_on_the_5nm_grid(self):
        self.assertEqual(devices.cut_columns(0, 409), [200])
        self.assertEqual(devices.cut_columns(0, 410), [0, 410])
        self.assertEqual(devices.cut_columns(5, 1240), [5, 415, 825, 1235])
        self.assertEqual(devices.cut_columns(0, 1250), [10, 420, 830, 1240])
        self.assertEqual(devices.cut_columns(100, 95), [])
        for left, right in [(0, 409), (5, 1240), (-1165, 2635), (145, 150)]:
            xs = devices.cut_columns(left, right)
            self.assertTrue(all(x % 5 == 0 and left <= x <= right for x in xs), (left, right, xs))


class SpaceTest(unittest.TestCase):
    def test_closest_pair_takes_the_least_of_two_distances_in_either_order(self):
        near = ("D", pya.Box(0, 300, 1000, 500))
        far = ("W", pya.Box(0, 900, 1000, 1100))
        gate = ("G", pya.Box(0, 0, 1000, 60))
        self.assertEqual(devices.closest_pair([gate, near, far]), (240, "G", "D"))
        self.assertEqual(devices.closest_pair([far, near, gate]), (240, "D", "G"))

    def test_shapes_of_one_terminal_do_not_count(self):
        self.assertEqual(devices.least_space([("S", pya.Box(0, 0, 10, 10)), ("S", pya.Box(20, 0, 30, 10))]), float("inf"))

    def test_corners_are_measured_straight(self):
        self.assertEqual(devices.box_space(pya.Box(0, 0, 10, 10), pya.Box(40, 50, 60, 60)), 50)


class StrapFaultTest(unittest.TestCase):
    def test_two_straps_240nm_apart_pass_and_235nm_apart_fail(self):
        source = strap("S", 2, 1, 4)
        drain = strap("D", 6, 1, 4)
        terminals = {"S": [[k, 2] for k in range(1, 5)], "D": [[k, 6] for k in range(1, 5)]}
        self.assertEqual(devices.strap_faults([source, drain], terminals, ("D", "S")), [])

        near = dict(drain, rect=[drain["rect"][0], source["rect"][3] + 240, drain["rect"][2], source["rect"][3] + 240 + 1120])
        self.assertEqual(near["rect"][1] - source["rect"][3], 240)
        for shapes in ([source, near], [near, source]):
            self.assertFalse([f for f in devices.strap_faults(shapes, {"S": terminals["S"]}, ("S",)) if "apart" in f])
        nearer = dict(near, rect=[near["rect"][0], near["rect"][1] - 5, near["rect"][2], near["rect"][3] - 5])
        for shapes in ([source, nearer], [nearer, source]):
            faults = devices.strap_faults(shapes, {"S": terminals["S"]}, ("S",))
            self.assertTrue(any("235 nm apart" in f for f in faults), faults)

    def test_a_strap_1115nm_tall_fails(self):
        whole = strap("S", 2, 1, 4)
        short = dict(whole, rect=[whole["rect"][0], whole["rect"][1] + 5, whole["rect"][2], whole["rect"][3]])
        self.assertEqual(devices.strap_faults([whole], {"S": [[1, 2]]}, ("S",)), [])
        faults = devices.strap_faults([short], {"S": [[1, 2]]}, ("S",))
        self.assertTrue(faults and "no strap of 1120 nm" in faults[0], faults)

    def test_a_node_off_the_strap_fails(self):
        faults = devices.strap_faults([strap("S", 2, 1, 4)], {"S": [[5, 2]]}, ("S",))
        self.assertTrue(faults and "no landing" in faults[0], faults)
        faults = devices.strap_faults([strap("S", 2, 1, 4)], {"S": [[2, 3]]}, ("S",))
        self.assertTrue(faults and "no landing" in faults[0], faults)

    def test_a_plate_needs_the_landing_but_not_a_centred_strap(self):
        plate = metal2("E", [2915, 2785, 4765, 4340])
        self.assertEqual(devices.strap_faults([plate], {"E": [[6, 8], [9, 8]]}, ("E",)), [])
        faults = devices.strap_faults([plate], {"E": [[6, 7]]}, ("E",))
        self.assertTrue(faults and "no landing" in faults[0], faults)

    def test_missing_or_garbled_input_fails(self):
        self.assertEqual(devices.strap_faults([strap("S", 2, 1, 4)], {}, ("S",)), ["S has no access node"])
        for rect in [None, [0, 0, 100], [0, 0, 100, "500"], [100, 0, 0, 500], [0, 0, 100.0, 500]]:
            with self.assertRaisesRegex(devices.BuildError, "no rectangle"):
                devices.strap_faults([metal2("S", rect)], {"S": [[1, 2]]}, ("S",))


class LandingTest(unittest.TestCase):
    # Node [0, 2] of a strap over nodes 0 and 1: its square spans x -610 to 1090 and y 200 to 1900
    def setUp(self):
        self.source = strap("S", 2, 0, 1)
        self.terminals = {"S": [[0, 2]]}

    def faults(self, *others):
        return devices.strap_faults([self.source, *others], self.terminals, ("S",))

    def test_a_square_240nm_from_another_terminal_passes_and_235nm_fails(self):
        for axis, (passing, failing) in {
                "above": ([0, 2140, 900, 2340], [0, 2135, 900, 2335]),
                "beside": ([1330, 200, 1530, 1900], [1325, 200, 1525, 1900])}.items():
            self.assertEqual(self.faults(metal2("D", passing)), [], axis)
            faults = self.faults(metal2("D", failing))
            self.assertEqual(faults, ["S takes a power landing 235 nm from the Metal2 of D, under 240 nm at [0, 2]"], axis)

    def test_the_nearest_other_terminal_is_named_in_either_order(self):
        near = metal2("W", [0, 2135, 900, 2335])
        far = metal2("D", [1390, 200, 1590, 1900])
        for shapes in ([near, far], [far, near]):
            faults = self.faults(*shapes)
            self.assertEqual(len(faults), 1, faults)
            self.assertIn("235 nm from the Metal2 of W", faults[0])

    def test_own_metal_does_not_count(self):
        self.assertEqual(self.faults(metal2("S", [0, 2000, 900, 2200])), [])

    def test_a_gate_bar_that_takes_no_landing_fails(self):
        box = devices.bar_box(12, 1, 2).moved(devices.NODE_X0, devices.NODE_Y0)
        gate = metal2("G", [box.left, box.bottom, box.right, box.top])
        shapes = [strap("S", 2, 1, 2), strap("D", 6, 1, 2), gate]
        terminals = {"S": [[1, 2], [2, 2]], "D": [[1, 6], [2, 6]], "G": [[1, 12], [2, 12]]}
        faults = devices.strap_faults(shapes, terminals, ("D", "G", "S"))
        self.assertEqual(faults, ["G takes no landing of three rows of cuts at [1, 12]",
                                  "G takes no landing of three rows of cuts at [2, 12]"])
        shapes[2] = strap("G", 12, 1, 2)
        self.assertEqual(devices.strap_faults(shapes, terminals, ("D", "G", "S")), [])

    def test_a_gate_left_out_of_the_list_fails(self):
        shapes = [strap("S", 2, 1, 2), strap("G", 6, 1, 2)]
        faults = devices.strap_faults(shapes, {"S": [[1, 2]]}, ("G", "S"))
        self.assertEqual(faults, ["G has no access node"])


class KeepLandingsTest(unittest.TestCase):
    def plan(self, rows_apart):
        plan = devices.Plan()
        plan.strap("S", 0, 0, 3)
        plan.strap("D", rows_apart, 0, 3)
        return plan

    def test_straps_four_rows_apart_keep_every_node(self):
        plan = self.plan(devices.STRAP_ROW_STEP)
        self.assertEqual(devices.STRAP_ROW_STEP, 4)
        self.assertEqual(devices.ROW_STEPS, {"nmos": 5, "pmos": 4})
        self.assertEqual(devices.SIDE_BY_SIDE_COLUMNS, 10)
        plan.keep_landings(("D", "S"))
        self.assertEqual(plan.nodes["S"], [(k, 0) for k in range(4)])
        self.assertEqual(plan.nodes["D"], [(k, 4) for k in range(4)])

    def test_a_terminal_that_keeps_no_node_fails_by_name(self):
        for order, first in [(("D", "S"), "D"), (("S", "D"), "S")]:
            with self.assertRaisesRegex(devices.BuildError, f"^{first} keeps no node that takes a power landing of 1700 nm"):
                self.plan(3).keep_landings(order)

    def test_only_the_nodes_clear_of_others_are_kept(self):
        plan = devices.Plan()
        plan.strap("PLUS", 0, 0, 3)
        plan.strap("MINUS", 0, 5, 6)
        plan.keep_landings(("PLUS",))
        # MINUS starts at 2255 nm: node 2's square ends 445 nm short of it, node 3's runs over it
        self.assertEqual(plan.nodes["PLUS"], [(0, 0), (1, 0), (2, 0)])

    def test_a_missing_terminal_fails(self):
        plan = devices.Plan()
        plan.strap("S", 0, 0, 3)
        with self.assertRaisesRegex(devices.BuildError, "^D keeps no node"):
            plan.keep_landings(("S", "D"))


class StrapCellTest(unittest.TestCase):
    # Builds the cells with the kit PCells, so KLayout and the kit must be there
    def test_stage_devices_fit_their_bands_with_centred_straps(self):
        variants = [mos("nmos", 2000, 1, True), mos("nmos", 17000, 10, True), mos("pmos", 38000, 19, True),
                    {"name": "npn13G2_nx2", "kind": "npn13G2", "nx": 2},
                    {"name": "rsil_w500_l500", "kind": "rsil", "w_nm": 500, "l_nm": 500},
                    mos("nmos", 2000, 2)]
        with tempfile.TemporaryDirectory() as folder:
            run = run_devices(variants, folder)
            self.assertEqual(run.returncode, 0, run.stderr)
            table = json.loads((Path(folder) / "devices.json").read_text())["devices"]

        plain = table.pop("nmos_w2000_l130_ng2")
        self.assertNotIn("landing_nm", plain)
        self.assertEqual(len(plain["terminals"]["G"]), 2)
        for variant in variants[:-1]:
            cell = table[variant["name"]]
            kind = variant["kind"]
            self.assertEqual(cell["landing_nm"], devices.POWER_LANDING)
            if kind in devices.BAND_ROWS:
                self.assertTrue(cell["strap"])
                self.assertLessEqual(cell["rows"], devices.BAND_ROWS[kind])
                self.assertIn("G", devices.STRAPPED[kind])
            for terminal in devices.STRAPPED[kind]:
                nodes = cell["terminals"][terminal]
                self.assertEqual(len({row for _, row in nodes}), 1, (variant["name"], terminal))
                self.assertGreaterEqual(len(nodes), 2)
            self.assertEqual(devices.strap_faults(cell["shapes"], cell["terminals"], devices.STRAPPED[kind]), [])

    def test_a_strap_cell_deeper_than_its_band_is_refused(self):
        # One 8 um finger takes more than the N band's 17 rows
        with tempfile.TemporaryDirectory() as folder:
            run = run_devices([mos("nmos", 8000, 1, True)], folder)
            self.assertEqual(run.returncode, 1)
            self.assertIn("more than the 17 that a band holds", run.stderr)
            self.assertFalse((Path(folder) / "devices.json").exists())

    def test_a_narrow_pmos_strap_cell_is_refused(self):
        # One 2 um finger leaves no room for D and S landings side by side
        with tempfile.TemporaryDirectory() as folder:
            run = run_devices([mos("pmos", 2000, 1, True)], folder)
            self.assertEqual(run.returncode, 1)
            self.assertIn("cannot hold its D and S landings side by side", run.stderr)
            self.assertFalse((Path(folder) / "devices.json").exists())


if __name__ == "__main__":
    unittest.main()
