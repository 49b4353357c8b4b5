# Bank probe

The bank probe is the floorplan of the bank block (the architecture document,
Bank block) with eight shodfr_bt slices, taken through ORFS on the ihp-sg13g2
platform to detail route. An 8-bit counter of kit cells, synthesised by Yosys
from `bank/probe/bank_probe.v`, drives D of the eight slices. Every slice
shares CLK and RESET_B with the counter, and slice i drives the block port
`pad[i]`. The probe reads the committed LEF of shodfr_bt and its committed typ
Liberty, and it ends with a check that every PAD pin reaches its port.

| Port | Direction | Edge |
|---|---|---|
| `clk` | input | top |
| `rst_n` | input | top |
| `pad[7:0]` | output | bottom, beside each slice's PAD pin |

## Floorplan

The slices stand side by side along the bottom edge, each at i × 80 µm in
orientation R0, so their outer edges and PAD pins lie on the die edge. Core
rows fill the die above them.

| Item | Value with the slices of commit 84743a1 (22.68 µm deep) |
|---|---|
| Slice size | 80 × 22.68 µm, from SIZE in the slice's LEF |
| Die | 640.32 × 53.92 µm |
| Core | 640.32 × 52.92 µm, from the die's lower-left corner |
| Rows | 14 rows of 3.78 µm, of which the flow removes the 6 beside the slices and the one above them |
| Pad ports | Metal3, the size of the PAD pin (0.29 × 0.73 µm), 0.84 µm left of it |
| TopMetal1 stripes | 2.2 µm wide, VSS from 38.9 µm and VDD from 43.1 µm into every slice, pitch 80 µm |
| Slice supply | one TopVia1 array (3 × 2 cuts) onto each Metal5 strap of every slice |
| Core supply | Metal1 rails of the rows, stacked up to the TopMetal1 stripes |

The die width, the die height and the stripe pitch follow the slice's LEF, and
so do the pad ports, which take their layer, size and place from the PAD pin's
shape on the outer edge. A deeper slice therefore needs no change to the
probe. The core rows above the slices (eight) are a setting of
`bank/probe/config.mk`.

## Settings

We kept the settings that the earlier probe of eight shbinv_nx1 slices
needed:

- The core starts at the die edge on the bottom and both sides, because
  `place_macro` refuses a slice outside the core.
- The slices are placed exactly with `place_macro -exact` in
  `bank/probe/macros.tcl`, so the macro placer finds no free macro and skips.
- The tapcell step (`bank/probe/tapcell.tcl`) cuts the rows within
  MACRO_PLACE_HALO of a slice. The bank sets it to 0 µm beside and 1.89 µm
  above, which removes the rows beside the slices and the one row above them.
  The platform's 40 µm above would cut every row of this die.
- The TopMetal1 stripes are pitched at the slice width with the pair in the
  middle of each slice (`bank/probe/pdn.tcl`), so that no stripe crosses a
  slice boundary. A macro grid joins the slices' Metal5 straps to them.
- Output ports are not buffered (`BUFFER_PORTS_ARGS = -inputs`), and each
  port stands beside its PAD pin rather than on it (`bank/probe/io.tcl`).

Three settings are new in this probe:

- The die width is rounded up to whole sites (640.32 µm for 640 µm of
  slices). At 640 µm the core ended at the last whole site, 639.84 µm, and
  `place_macro` refused the eighth slice.
- The die reaches 1 µm past the top row. With the top row on the die edge,
  the row's VSS rail and its via stack to TopMetal1 stood up to 0.63 µm
  outside the die, and so did the VSS pins of the grid.
- The pair of stripes in each slice is 2.0 µm apart. Without a spacing,
  pdngen sets the VDD stripe half a pitch from the VSS stripe, which puts it
  on the slice boundary.

The platform's rings and TopMetal2 stripes are not used. Everything else
(placement density, CTS, global and detail route) keeps the defaults of ORFS
and the platform. The SDC gives a 10 ns clock, so timing repair does almost
nothing.

## Running the probe

    make bank-probe

This clears `build/bank-probe`, runs
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=bank/probe/config.mk` to the `route`
target with NUM_CORES=2 (FLOW_HOME defaults to `/opt/orfs/flow`) and then
runs the check. Every output of the flow stays under `build/bank-probe`. No GDS
is merged and none is needed. `make bank-probe-check` runs the check again on
the last routed design, and `make bank-probe-test` runs the check's tests
(18 unit tests on small routed banks built in memory, about a second).
`make test`, and so `make ci`, runs the tests; neither runs the probe or
its check.

To run the probe on another slice abstract, set `SLICE_LEF` (and `SLICE_LIB`
for its Liberty) on the command line.

## The connection check

`bank/probe/check.py` runs under `openroad -python`. It reads the routed
design (`5_route.odb`), detail route's metrics and its violation report. It
fails unless all of the following hold:

- The metrics give a violation count, the report lists as many violations,
  and the count is zero.
- The design holds exactly eight shodfr_bt instances.
- The PAD pin of every slice is on a net with exactly one block port, and no
  two slices share a port.
- Every such net has routed wire, and its wire, the port's pin shape and the
  slice's PAD shape form one connected group. Shapes connect when they
  overlap or share an edge on one layer, and each via joins its own shapes.
  A wire piece apart from the pins counts as an open too.

A missing or unreadable file fails, and an unreadable design stops OpenROAD
with a non-zero status. The check prints one line per PAD net with the
centre-line length of its wire and the narrowest width of its segments, then
a verdict line that ends in PASS or FAIL. The tests cover a wire that ends on
the pin's edge against one that stops 1 nm short, an unrouted net, a stray
wire piece, a missing port, a missing slice, the narrowest width with the
wide segment first and last, and missing, garbled or disagreeing metrics and
reports.

## Result

We ran `make bank-probe` once on the tree of commit 84743a1, with the
committed slices (22.68 µm deep), OpenROAD 26Q2 and Yosys 0.69, using two
cores. It took 131 s from start to verdict. The flow's own step times add up
to 78 s, mostly detail route (52 s) and global route (21 s). Detail route
reached zero violations in its third iteration.

| Net | Port | Slice | Routed wire (µm) | Narrowest width (µm) | Result |
|---|---|---|---|---|---|
| pad[0] | pad[0] | slice[0].output_cell | 1.10 | 0.20 | connected |
| pad[1] | pad[1] | slice[1].output_cell | 1.11 | 0.20 | connected |
| pad[2] | pad[2] | slice[2].output_cell | 1.12 | 0.20 | connected |
| pad[3] | pad[3] | slice[3].output_cell | 1.13 | 0.20 | connected |
| pad[4] | pad[4] | slice[4].output_cell | 1.14 | 0.20 | connected |
| pad[5] | pad[5] | slice[5].output_cell | 1.15 | 0.20 | connected |
| pad[6] | pad[6] | slice[6].output_cell | 1.16 | 0.20 | connected |
| pad[7] | pad[7] | slice[7].output_cell | 1.17 | 0.20 | connected |

Each PAD net is a single Metal3 segment at the default width from the port
to the pin. The block holds the counter's 22 cells, 15 buffers that the flow
inserted, and fill. CTS built two trees, one to the
eight slice CLK pins and one to the counter's eight flip-flops.

The check was also run on two broken copies of this routed design,
one with the wire of pad[3] removed and one with that wire ending 0.5 µm short
of the pin. It failed both, with "unrouted" and "open at
slice[3].output_cell/PAD".

As a test of the LEF-driven floorplan, not of a real slice, we ran the probe
once more on a copy of the LEF under `build/` that was one row deeper
(26.46 µm, inputs moved to the new inner edge) and had a PAD pin 0.99 µm
wide. The die grew by one row, the tapcell step again cut the rows of the
slices and the one above, and the check passed on all eight PAD nets with
zero violations.

## Not run

- No GDS was written or merged, and neither KLayout DRC nor LVS ran on the
  block. The slices' own DRC and LVS are signoff's.
- No timing was reported. The CLK skew across the eight slices, the
  clock-to-pad spread and the supply transient of the Bank block section are
  not measured, and the two clock trees are ORFS's defaults, not the balanced
  clock to the eight pins that the bank needs.
- The PAD wire is drawn at the default 0.20 µm with no wide rule. The check
  prints the narrowest width but holds it to no limit.
- Only the typ Liberty is read, and the probe has not run on the deeper
  slices themselves.

## Result on the deeper slice

We ran `make bank-probe` again on the tree of commit cd6bc2e, whose slices
are 30.24 µm deep (eight core rows) with a PAD pin 0.96 µm wide and 1.11 µm
deep, using two cores while characterisation ran beside it. Nothing in the
probe changed: the die (640.32 × 61.48 µm, 16 core rows) and the ports
followed the new LEF. It took 127 s from start to verdict, and detail route
ended with zero violations.

| Net | Port | Slice | Routed wire (µm) | Narrowest width (µm) | Result |
|---|---|---|---|---|---|
| pad[0] | pad[0] | slice[0].output_cell | 1.26 | 0.20 | connected |
| pad[1] | pad[1] | slice[1].output_cell | 5.28 | 0.20 | connected |
| pad[2] | pad[2] | slice[2].output_cell | 1.26 | 0.20 | connected |
| pad[3] | pad[3] | slice[3].output_cell | 1.68 | 0.20 | connected |
| pad[4] | pad[4] | slice[4].output_cell | 2.52 | 0.20 | connected |
| pad[5] | pad[5] | slice[5].output_cell | 1.68 | 0.20 | connected |
| pad[6] | pad[6] | slice[6].output_cell | 2.52 | 0.20 | connected |
| pad[7] | pad[7] | slice[7].output_cell | 1.68 | 0.20 | connected |

Every PAD pin still reaches its port. The block router draws the PAD nets at
its default 0.2 µm, so the wide rule for the PAD nets that the bank needs is
still to come with the bank itself.
