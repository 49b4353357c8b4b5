import argparse
import json
import os
import re
import sys

import odb

SLICE_MASTER = "shodfr_bt"
SLICE_PIN = "PAD"
DRC_METRIC = "detailedroute__route__drc_errors"


class CheckError(Exception):
    pass


# INPUTS

def load_block(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    db = odb.dbDatabase.create()
    try:
        odb.read_db(db, path)
    except Exception as error:
        raise CheckError(f"{path}: not read ({error})")
    chip = db.getChip()
    block = chip.getBlock() if chip is not None else None
    if block is None:
        raise CheckError(f"{path}: holds no block")
    return db, block


def route_violations(metrics_path, report_path):
    """Detail route's violation count, which its metrics and its report must both give."""
    if not os.path.isfile(metrics_path):
        raise CheckError(f"{metrics_path}: no such file")
    try:
        with open(metrics_path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise CheckError(f"{metrics_path}: not read ({error})")
    count = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise CheckError(f"{metrics_path}: no count in {DRC_METRIC}")

    if not os.path.isfile(report_path):
        raise CheckError(f"{report_path}: no such file")
    with open(report_path) as handle:
        text = handle.read()
    listed = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if listed == 0 and text.strip():
        raise CheckError(f"{report_path}: no violation entry read from a report that is not empty")
    if listed != count:
        raise CheckError(f"{report_path} lists {listed} violations, {metrics_path} counts {count}")
    return count


# GEOMETRY

def touches(a, b):
    """Two shapes on one layer connect when they overlap or share an edge, not a corner alone."""
    if a[0] != b[0]:
        return False
    overlap_x = min(a[3], b[3]) - max(a[1], b[1])
    overlap_y = min(a[4], b[4]) - max(a[2], b[2])
    return overlap_x >= 0 and overlap_y >= 0 and (overlap_x > 0 or overlap_y > 0)


def plain(name):
    return name.replace("\\", "")


def box_shape(layer, box):
    return (layer.getName(), box.xMin(), box.yMin(), box.xMax(), box.yMax())


def wire_pieces(wire):
    """The wire's segments and vias as pieces, each a list of shapes, with its
    centre-line length and the width of each segment (DBU)."""
    pieces = []
    widths = []
    length = 0
    paths = odb.dbWirePathItr()
    paths.begin(wire)
    path = odb.dbWirePath()
    step = odb.dbWirePathShape()
    while paths.getNextPath(path):
        previous = (path.point.getX(), path.point.getY())
        while paths.getNextShape(step):
            shape = step.shape
            here = (step.point.getX(), step.point.getY())
            if shape.isVia():
                via = shape.getTechVia() if shape.getType() == odb.dbShape.TECH_VIA else shape.getVia()
                pieces.append([
                    (box.getTechLayer().getName(), here[0] + box.xMin(), here[1] + box.yMin(),
                     here[0] + box.xMax(), here[1] + box.yMax())
                    for box in via.getBoxes()
                ])
            else:
                pieces.append([(shape.getTechLayer().getName(), shape.xMin(), shape.yMin(),
                                shape.xMax(), shape.yMax())])
                if previous[1] == here[1] and previous[0] != here[0]:
                    widths.append(shape.getDY())
                elif previous[0] == here[0] and previous[1] != here[1]:
                    widths.append(shape.getDX())
                else:
                    widths.append(min(shape.getDX(), shape.getDY()))
                length += abs(here[0] - previous[0]) + abs(here[1] - previous[1])
            previous = here
    return pieces, widths, length


def groups(pieces):
    """Connected groups of pieces, as a list of group numbers by piece."""
    parent = list(range(len(pieces)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(len(pieces)):
        for j in range(i + 1, len(pieces)):
            if root(i) != root(j) and any(touches(a, b) for a in pieces[i] for b in pieces[j]):
                parent[root(j)] = root(i)
    return [root(i) for i in range(len(pieces))]


def terminal_pieces(net):
    """One piece per terminal of the net: the port's pin boxes and each
    instance pin's shapes where the instance is placed."""
    terminals = []
    for bterm in net.getBTerms():
        shapes = [box_shape(box.getTechLayer(), box) for pin in bterm.getBPins() for box in pin.getBoxes()]
        terminals.append((f"port {bterm.getName()}", shapes))
    for iterm in net.getITerms():
        shapes = [box_shape(layer, rect) for layer, rect in iterm.getGeometries()]
        terminals.append((f"{plain(iterm.getInst().getName())}/{iterm.getMTerm().getName()}", shapes))
    return terminals


# PAD NETS

def check_pad_net(iterm):
    """One row of the report for a slice's PAD pin, and the reasons it fails."""
    row = {"net": "-", "port": "-", "slice": plain(iterm.getInst().getName()), "length": None, "width": None}
    faults = []
    net = iterm.getNet()
    if net is None:
        return row, ["PAD is not connected"]
    row["net"] = net.getName()

    ports = list(net.getBTerms())
    if len(ports) != 1:
        faults.append(f"{len(ports)} block ports on the net, expected one")
    else:
        row["port"] = ports[0].getName()
        if not list(ports[0].getBPins()):
            faults.append("the port has no pin shape")

    wire = net.getWire()
    if wire is None:
        return row, faults + ["unrouted"]
    pieces, widths, length = wire_pieces(wire)
    if not pieces:
        return row, faults + ["unrouted"]
    row["length"] = length
    row["width"] = min(widths) if widths else None

    terminals = terminal_pieces(net)
    for name, shapes in terminals:
        if not shapes:
            faults.append(f"{name} has no shape")
    labels = groups(pieces + [shapes for _, shapes in terminals])
    wire_labels = labels[:len(pieces)]
    terminal_labels = labels[len(pieces):]
    main = terminal_labels[0] if terminal_labels else None
    apart = [name for (name, _), label in zip(terminals, terminal_labels) if label != main]
    if apart:
        faults.append("open at " + ", ".join(apart))
    stray = sum(1 for label in wire_labels if label != main)
    if stray:
        faults.append(f"open, wire pieces apart from the pins: {stray}")
    return row, faults


def check_block(block, slices):
    """Rows for every slice's PAD net in placement order, and the faults found."""
    faults = []
    cells = [inst for inst in block.getInsts() if inst.getMaster().getName() == SLICE_MASTER]
    if len(cells) != slices:
        faults.append(f"{len(cells)} {SLICE_MASTER} instances, expected {slices}")
    cells.sort(key=lambda inst: inst.getLocation()[0])

    rows = []
    ports = set()
    for inst in cells:
        iterm = inst.findITerm(SLICE_PIN)
        if iterm is None:
            faults.append(f"{inst.getName()} has no {SLICE_PIN} pin")
            continue
        row, net_faults = check_pad_net(iterm)
        if row["port"] != "-" and row["port"] in ports:
            net_faults.append(f"port {row['port']} serves another slice too")
        ports.add(row["port"])
        row["faults"] = net_faults
        rows.append(row)
        faults += [f"{row['net']}: {fault}" for fault in net_faults]
    return rows, faults


# REPORT

def microns(value, dbu):
    return "-" if value is None else f"{value / dbu:.2f}"


def main(argv):
    parser = argparse.ArgumentParser(description="Check that every PAD pin of the routed bank reaches its port.")
    parser.add_argument("--odb", required=True, help="routed design")
    parser.add_argument("--metrics", required=True, help="detail route's metrics (JSON)")
    parser.add_argument("--drc-report", required=True, help="detail route's violation report")
    parser.add_argument("--slices", type=int, required=True, help="expected number of slices")
    args = parser.parse_args(argv)

    faults = []
    try:
        violations = route_violations(args.metrics, args.drc_report)
        if violations:
            faults.append(f"detail route left {violations} violations")
    except CheckError as error:
        violations = None
        faults.append(str(error))

    try:
        db, block = load_block(args.odb)
        rows, net_faults = check_block(block, args.slices)
        dbu = block.getDbUnitsPerMicron()
    except CheckError as error:
        rows, net_faults, dbu = [], [str(error)], 1
    faults += net_faults

    print(f"{'net':<10} {'port':<10} {'slice':<26} {'wire (um)':>10} {'narrowest (um)':>15}  result")
    for row in rows:
        result = "connected" if not row["faults"] else "; ".join(row["faults"])
        print(f"{row['net']:<10} {row['port']:<10} {row['slice']:<26} "
              f"{microns(row['length'], dbu):>10} {microns(row['width'], dbu):>15}  {result}")
    for fault in faults:
        print(f"fault: {fault}")

    connected = sum(1 for row in rows if not row["faults"])
    drc = "unread" if violations is None else str(violations)
    verdict = "PASS" if not faults else "FAIL"
    print(f"bank probe: {connected} of {args.slices} PAD nets connected, "
          f"detail route violations {drc}: {verdict}")
    return 0 if not faults else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
