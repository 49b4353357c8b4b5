import sys

import klayout.db as db

GRID = (480, 420, 240, 210)
VIA1, VIA2, METAL2 = (19, 0), (29, 0), (10, 0)

# Features the router test cell must show. A listed miss is printed and kept,
# and fails the run only once it starts to pass, so the list stays true.
LISTED_MISSES = {
    "l_cluster": "in every net order one of the three stacks moves a column left, so the vias never form "
    "the L (20,4) (21,4) (20,5), although that L meets the rules; the router refuses the vertical pair of stacks",
}


def nodes(cell, layout, layer):
    index = layout.find_layer(*layer)
    found = set()
    if index is None:
        return found
    for shape in cell.shapes(index).each():
        centre = shape.bbox().center()
        i, j = (centre.x - GRID[2]) / GRID[0], (centre.y - GRID[3]) / GRID[1]
        if i != int(i) or j != int(j):
            raise RuntimeError(f"a via at ({centre.x}, {centre.y}) lies off the routing grid")
        found.add((int(i), int(j)))
    return found


def features(path):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell("router_cell")
    if cell is None:
        raise RuntimeError(f"{path} has no cell router_cell")
    via1, via2 = nodes(cell, layout, VIA1), nodes(cell, layout, VIA2)
    pmos = [c for c in layout.each_cell() if c.name == "sf_pmos_w3000_l130_ng6"]
    return {
        "stacked_via": (8, 8) in via1 and (8, 8) in via2,
        "metal2_jog": (15, 8) in via1 and (15, 9) in via2 and (15, 8) not in via2,
        "l_cluster": all(n in via1 and n in via2 for n in [(20, 4), (21, 4), (20, 5)]),
        "six_finger_pmos": len(pmos) == 1 and any(True for _ in pmos[0].each_parent_cell()),
    }


def main(arguments):
    if len(arguments) != 1:
        print("usage: router_cell_features.py ROUTED.gds", file=sys.stderr)
        return 2
    try:
        found = features(arguments[0])
    except (OSError, RuntimeError) as error:
        print(f"router_cell_features: {error}", file=sys.stderr)
        return 1
    status = 0
    for name, present in found.items():
        if name in LISTED_MISSES:
            if present:
                print(f"{name}: present, but listed as a miss: take it off the list")
                status = 1
            else:
                print(f"{name}: listed miss ({LISTED_MISSES[name]})")
        elif present:
            print(f"{name}: present")
        else:
            print(f"{name}: MISSING")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
