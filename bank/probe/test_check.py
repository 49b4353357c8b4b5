import contextlib
import io
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import odb

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import check  # noqa: E402

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
TECH_LEF = os.path.join(FLOW_HOME, "platforms/ihp-sg13g2/lef/sg13g2_tech.lef")
SLICE_LEF = os.path.join(HERE, "../../cells/shodfr_bt/shodfr_bt.lef")
GAP = 840  # port to PAD pin, as io.tcl draws it for Metal3


class Bank:
    """A routed bank in memory: slices along the bottom edge, each PAD pin
    with its own port just left of it, and no wire until a test draws one."""

    def __init__(self, slices=2):
        self.db = odb.dbDatabase.create()
        odb.read_lef(self.db, TECH_LEF)
        odb.read_lef(self.db, SLICE_LEF)
        self.tech = self.db.getTech()
        self.master = self.db.findMaster(check.SLICE_MASTER)
        chip = odb.dbChip.create(self.db, self.tech)
        self.block = odb.dbBlock.create(chip, "bank")
        self.metal3 = self.tech.findLayer("Metal3")

        (layer, pin), = [(box.getTechLayer(), box) for mpin in self.master.findMTerm("PAD").getMPins()
                         for box in mpin.getGeometry()]
        self.pin = (pin.xMin(), pin.yMin(), pin.xMax(), pin.yMax())
        self.nets = []
        for i in range(slices):
            inst = odb.dbInst.create(self.block, self.master, f"slice{i}")
            inst.setLocation(i * self.master.getWidth(), 0)
            inst.setPlacementStatus("FIRM")
            net = odb.dbNet.create(self.block, f"pad[{i}]")
            inst.findITerm("PAD").connect(net)
            port = odb.dbBTerm.create(net, f"pad[{i}]")
            port.setIoType("OUTPUT")
            bpin = odb.dbBPin.create(port)
            x = i * self.master.getWidth() + self.pin[0] - GAP
            odb.dbBox.create(bpin, layer, x - (self.pin[2] - self.pin[0]), self.pin[1], x, self.pin[3])
            bpin.setPlacementStatus("FIRM")
            self.nets.append(net)

    def mid_y(self):
        return (self.pin[1] + self.pin[3]) // 2

    def pin_x(self, i):
        return i * self.master.getWidth() + self.pin[0]

    def draw(self, i, points, rule=None):
        """A Metal3 path through the given x positions at the pin's mid height."""
        net = self.nets[i]
        encoder = odb.dbWireEncoder()
        if net.getWire() is None:
            encoder.begin(odb.dbWire.create(net))
        else:
            encoder.append(net.getWire())
        if rule is None:
            encoder.newPath(self.metal3, "ROUTED")
        else:
            encoder.newPath(self.metal3, "ROUTED", rule)
        for x in points:
            encoder.addPoint(x, self.mid_y())
        encoder.end()

    def route_all(self):
        for i in range(len(self.nets)):
            self.draw(i, [self.pin_x(i) - GAP - 100, self.pin_x(i) + 100])

    def wide_rule(self, width):
        rule = odb.dbTechNonDefaultRule.create(self.block, f"wide{width}")
        layer_rule = odb.dbTechLayerRule.create(rule, self.metal3)
        layer_rule.setWidth(width)
        return layer_rule


def faults_of(bank, slices=None):
    rows, faults = check.check_block(bank.block, slices or len(bank.nets))
    return rows, faults


class PadNets(unittest.TestCase):
    def test_routed_nets_pass(self):
        bank = Bank()
        bank.route_all()
        rows, faults = faults_of(bank)
        self.assertEqual(faults, [])
        self.assertEqual([row["port"] for row in rows], ["pad[0]", "pad[1]"])
        self.assertEqual(rows[0]["width"], 200)
        self.assertEqual(rows[0]["length"], GAP + 200)

    def test_wire_ending_on_the_pin_edge_connects(self):
        bank = Bank(slices=1)
        bank.draw(0, [bank.pin_x(0) - GAP - 100, bank.pin_x(0) - 100])
        self.assertEqual(faults_of(bank)[1], [])

    def test_wire_one_unit_short_of_the_pin_is_open(self):
        bank = Bank(slices=1)
        bank.draw(0, [bank.pin_x(0) - GAP - 100, bank.pin_x(0) - 101])
        faults = faults_of(bank)[1]
        self.assertEqual(len(faults), 1)
        self.assertIn("open at slice0/PAD", faults[0])

    def test_unrouted_net_fails(self):
        bank = Bank()
        bank.draw(0, [bank.pin_x(0) - GAP - 100, bank.pin_x(0) + 100])
        self.assertEqual(faults_of(bank)[1], ["pad[1]: unrouted"])

    def test_stray_wire_piece_fails(self):
        bank = Bank(slices=1)
        bank.route_all()
        bank.draw(0, [bank.pin_x(0) + 2000, bank.pin_x(0) + 3000])
        self.assertEqual(faults_of(bank)[1], ["pad[0]: open, wire pieces apart from the pins: 1"])

    def test_wide_rule_sets_the_width(self):
        bank = Bank(slices=1)
        bank.draw(0, [bank.pin_x(0) - GAP - 100, bank.pin_x(0) + 100], bank.wide_rule(400))
        rows, faults = faults_of(bank)
        self.assertEqual(faults, [])
        self.assertEqual(rows[0]["width"], 400)

    def test_narrowest_width_in_either_order(self):
        for wide_first in (True, False):
            bank = Bank(slices=1)
            rule = bank.wide_rule(400)
            start, end = bank.pin_x(0) - GAP - 100, bank.pin_x(0) + 100
            middle = (start + end) // 2
            if wide_first:
                bank.draw(0, [start, middle], rule)
                bank.draw(0, [middle, end])
            else:
                bank.draw(0, [start, middle])
                bank.draw(0, [middle, end], rule)
            rows, faults = faults_of(bank)
            self.assertEqual(faults, [])
            self.assertEqual(rows[0]["width"], 200, f"wide first: {wide_first}")

    def test_missing_slice_fails(self):
        bank = Bank(slices=2)
        bank.route_all()
        self.assertEqual(faults_of(bank, slices=3)[1], ["2 shodfr_bt instances, expected 3"])

    def test_pad_without_port_fails(self):
        bank = Bank(slices=1)
        bank.route_all()
        odb.dbBTerm.destroy(bank.block.findBTerm("pad[0]"))
        faults = faults_of(bank)[1]
        self.assertIn("pad[0]: 0 block ports on the net, expected one", faults)


class RouteViolations(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.metrics = os.path.join(self.folder, "5_2_route.json")
        self.report = os.path.join(self.folder, "5_route_drc.rpt")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, count, report):
        with open(self.metrics, "w") as handle:
            json.dump({check.DRC_METRIC: count}, handle)
        with open(self.report, "w") as handle:
            handle.write(report)

    def test_zero_violations(self):
        self.write(0, "")
        self.assertEqual(check.route_violations(self.metrics, self.report), 0)

    def test_one_violation_is_counted(self):
        self.write(1, "violation type: Short\n\tsrcs: net:a net:b\n")
        self.assertEqual(check.route_violations(self.metrics, self.report), 1)

    def test_report_and_metrics_disagree(self):
        self.write(0, "violation type: Short\n")
        with self.assertRaises(check.CheckError):
            check.route_violations(self.metrics, self.report)

    def test_garbled_report_fails(self):
        self.write(0, "Short at 1 2\n")
        with self.assertRaises(check.CheckError):
            check.route_violations(self.metrics, self.report)

    def test_missing_report_fails(self):
        self.write(0, "")
        os.remove(self.report)
        with self.assertRaises(check.CheckError):
            check.route_violations(self.metrics, self.report)

    def test_garbled_or_incomplete_metrics_fail(self):
        for text in ("{", "{}", '{"%s": "0"}' % check.DRC_METRIC, '{"%s": true}' % check.DRC_METRIC):
            self.write(0, "")
            with open(self.metrics, "w") as handle:
                handle.write(text)
            with self.assertRaises(check.CheckError, msg=text):
                check.route_violations(self.metrics, self.report)


class WholeCheck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.odb = os.path.join(self.folder, "5_route.odb")
        self.metrics = os.path.join(self.folder, "5_2_route.json")
        self.report = os.path.join(self.folder, "5_route_drc.rpt")
        with open(self.metrics, "w") as handle:
            json.dump({check.DRC_METRIC: 0}, handle)
        open(self.report, "w").close()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_main(self, slices):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = check.main(["--odb", self.odb, "--metrics", self.metrics,
                                 "--drc-report", self.report, "--slices", str(slices)])
        return status, output.getvalue()

    def test_routed_copy_passes_and_broken_copy_fails(self):
        bank = Bank(slices=2)
        bank.route_all()
        odb.write_db(bank.db, self.odb)
        status, output = self.run_main(2)
        self.assertEqual(status, 0, output)
        self.assertTrue(output.rstrip().endswith("2 of 2 PAD nets connected, detail route violations 0: PASS"))

        odb.dbWire.destroy(bank.nets[1].getWire())
        odb.write_db(bank.db, self.odb)
        status, output = self.run_main(2)
        self.assertEqual(status, 1)
        self.assertIn("pad[1]: unrouted", output)
        self.assertTrue(output.rstrip().endswith(": FAIL"))

    def test_missing_design_fails(self):
        status, output = self.run_main(8)
        self.assertEqual(status, 1)
        self.assertIn("no such file", output)

    def test_garbled_design_fails(self):
        with open(self.odb, "w") as handle:
            handle.write("not a database\n")
        openroad = shutil.which("openroad")
        self.assertIsNotNone(openroad)
        result = subprocess.run([openroad, "-python", "-no_init", "-exit", os.path.join(HERE, "check.py"),
                                 "--odb", self.odb, "--metrics", self.metrics,
                                 "--drc-report", self.report, "--slices", "8"],
                                capture_output=True, text=True, timeout=120)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("PASS", result.stdout)


if __name__ == "__main__":
    result = unittest.main(argv=[sys.argv[0], "-v"], exit=False).result
    sys.exit(0 if result.wasSuccessful() else 1)
