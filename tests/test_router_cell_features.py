import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import router_cell_features  # noqa: E402


def write(path, via1, via2, off_grid=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("router_cell")
    pmos = layout.create_cell("sf_pmos_w3000_l130_ng6")
    top.insert(db.CellInstArray(pmos.cell_index(), db.Trans()))
    for layer, nodes in [((19, 0), via1), ((29, 0), via2)]:
        index = layout.layer(*layer)
        for i, j in nodes:
            x, y = 240 + 480 * i + (5 if off_grid else 0), 210 + 420 * j
            top.shapes(index).insert(db.Box(x - 95, y - 95, x + 95, y + 95))
    layout.write(str(path))


class RouterCellFeaturesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "cell.gds"

    def tearDown(self):
        self.folder.cleanup()

    def test_all_features_found(self):
        l_cluster = [(20, 4), (21, 4), (20, 5)]
        write(self.path, [(8, 8), (15, 8)] + l_cluster, [(8, 8), (15, 9)] + l_cluster)
        found = router_cell_features.features(str(self.path))
        self.assertEqual(found, dict.fromkeys(found, True))
        # a listed miss that passes fails the run, so the list is kept true
        self.assertEqual(router_cell_features.main([str(self.path)]), 1)

    def test_jog_drawn_as_a_stack_is_missing(self):
        write(self.path, [(8, 8), (15, 8)], [(8, 8), (15, 8)])
        self.assertFalse(router_cell_features.features(str(self.path))["metal2_jog"])
        self.assertEqual(router_cell_features.main([str(self.path)]), 1)

    def test_only_the_listed_miss_passes(self):
        write(self.path, [(8, 8), (15, 8)], [(8, 8), (15, 9)])
        self.assertEqual(router_cell_features.main([str(self.path)]), 0)

    def test_off_grid_via_fails(self):
        write(self.path, [(8, 8)], [(8, 8)], off_grid=True)
        self.assertEqual(router_cell_features.main([str(self.path)]), 1)

    def test_missing_file_fails(self):
        self.assertEqual(router_cell_features.main([str(self.path)]), 1)


if __name__ == "__main__":
    unittest.main()
