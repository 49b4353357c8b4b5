# Slice template

Every shoreflop cell is a slice of the same template, so that slices of any
type abut each other and the sg13g2_io pad ring. This page states the
template for users of the cells. The values are those of `src/template.rs`
and `src/gen.rs`; the LEF of each cell in `cells/` carries the same figures.

## Outline and orientation

| Item | Value |
|---|---|
| Width | the pad pitch, read from SIZE of sg13g2_IOPadOut16mA in the kit's sg13g2_io LEF: 80 µm with ihp-sg13g2 0.3.0 (unit test `reads_80um_from_the_kit`, run by `make ci`) |
| Depth | 30.24 µm, eight core rows of 3.78 µm, so the bank's inner edge lines up with the core rows |
| Outer edge | y = 0, faces the pad; the output pin is here |
| Inner edge | y = 30.24 µm, faces the core; the input pins are here |
| LEF | CLASS BLOCK, SYMMETRY X Y, origin at the lower-left corner |
| Side keep-out | no Activ, GatPoly, NWell, nSD, pSD or Metal1 to Metal3 within 1.0 µm of x = 0 or x = width |

The kit's IO LEF has no END LIBRARY line. The generator adds it in memory
before parsing and leaves the kit's file alone.

## Supplies

| Item | VSS | VDD |
|---|---|---|
| Metal5 strap, full width, 3.0 µm wide | y = 7.53 to 10.53 µm | y = 17.19 to 20.19 µm |
| Metal1 inner rail, x = 1.0 to 79.0 µm, 1.05 µm wide | y = 8.505 to 9.555 µm | y = 18.165 to 19.215 µm |

The straps are the VDD and VSS pins of the LEF. They run to both side edges,
so abutted slices join them, and they lie at the same height in every slice
type. The block's grid feeds them from TopMetal1. Supplies never enter on
rails shared with the core rows.

Each rail is tied to its strap by via stacks (Via1 to Via4, with Metal2,
Metal3 and Metal4 pads of 0.5 × 0.3 µm) every 2.88 µm along the rail.
Metal4 carries nothing else, so the block router may use it over the slice.

The output stage's own supply terminals (the sources of P1, N3 and Na,
Qb's collector and Qa's emitter) carry the load current, so they do not share the rail's plain wiring. Each of them gets a
supply tap over its rail, six grid columns (2.88 µm) wide and centred on the
terminal's columns, and taps that come within four columns of each other
merge. A tap holds Metal2, Metal3 and Metal4 pads as tall as the rail, with
Via1 to Via4 arrays of two rows of seven cuts between the rail and the strap,
so the stage's current climbs to Metal5 right above the stage. The router
sees the taps and the terminals as nets of their own (VDD@stage and
VSS@stage in the `.sym` and the route report) and draws them as power nets;
in the layout they are VDD and VSS. No stack stands within two columns of a
tap.

## Routing grid and pins

Signals are routed inside the slice on Metal1 to Metal3, on a grid of
0.48 µm in x and 0.42 µm in y whose first node is at (0.24, 0.21) µm. The
preferred directions are Metal1 and Metal3 horizontal, Metal2 vertical.

| Pin | Layer | Where | Shape |
|---|---|---|---|
| inputs (A, TE_B; later D, CLK, RESET_B, SET_B, DE, SCD, SCE) | Metal2 | inner edge, on a grid column | 0.29 × 0.73 µm, touching the edge |
| output (Y; PAD in the registered cells) | Metal3 | outer edge, on a grid column | as wide as the output's power wires, 0.96 µm, and 1.11 µm deep, touching the edge; the router reaches it at row 1 |
| VDD, VSS | Metal5 | the straps | 80 × 3.0 µm |

Every other piece of metal on Metal1 to Metal5 is an obstruction in the LEF.

Every registered cell routes CLK from its pin to the clock buffer C1 to the
same length, 48 µm within 0.25 µm, so that the CLK wires of any two
registered cells differ by 0.5 µm at most. The router adds meanders to the
CLK route until it reaches that window and stops with an error when it
cannot. The route report gives the target beside the length reached, and
`make check-clock-length` compares the reports of the registered cells.

## Bands

From the outer edge in, a slice holds:

| Rows of the routing grid | Contents |
|---|---|
| 0 to 1 | output pin and routing |
| up to 18 | N band: NMOS devices, each with its own ptap1 tie, placed against the top of the band |
| 20 to 22 | VSS rail (rows 19 and 23 stay free) |
| 24 to 41 | HBT band: the npn13G2 pair, Qb's rsil ballast, the last front-end devices of an N or P band that would not fit the slice width, and decoupling in the rest |
| 43 to 45 | VDD rail (rows 42 and 46 stay free) |
| 47 to 69 | P band: PMOS devices, each in its own NWell with an ntap1 tie, placed against the bottom of the band |
| 70 to 71 | input pins and routing |

The slice grew from six core rows to eight so that the stage's strap cells
(13 rows as an NMOS, 17 as a PMOS) fit the N and P bands, and so that the
balance of the stage over the load, which needs N2 and Na about 1.5 times
wider, has room to grow them. The HBT band kept its 18 rows. The two rows
went to the N band (17 rows, from 7) and the P band (23, from 14), which
leaves room for taller strap cells and for fingers of up to 2 µm in the
stage.

Each HBT therefore sits between its own supply rails (Qa's emitter on VSS,
Qb's collector on VDD), and the clamp devices sit beside the rail they
return to. The circuit lists the stage devices before the input buffer and
the clamp chain, so when a band is too wide it is the front end that moves
into the HBT band (in shbtri_nx1 the three PMOS of the clamp chain do).

A cell with no stage (the bare flip-flop shdfr) has no HBT. There the k-th
NMOS of the circuit sits under the k-th PMOS, centre on centre, so that each
gate's input and output cross the HBT band in a straight line. The circuit
lists its devices left to right: the master with the reset inverter, the
clock buffer, the slave, the output inverter. Decoupling fills the HBT band.

A registered cell with a stage (shodfr_bt) holds the flip-flop and the Nx = 2
stage in the same three bands:

| Band | Contents, left to right |
|---|---|
| P | the flip-flop's fourteen PMOS, then the stage's front end and clamp chain (B1, B2, D1) |
| HBT | D2's PMOS, P1, Pb, Qb, the ballast Rb, Qa, ending at the right edge; the free width to their left takes no decoupling until the bank's transient shows that fill moves PAD's arrival |
| N | the flip-flop's fourteen NMOS, then B1 to D2, N1, N2, N3, Na |

The N and P bands start at the left edge and the flip-flop comes first, so
the flip-flop's devices stand at the same columns whatever the stage's sizes,
and the router lays the flip-flop's nets before the stage's. A change of the
stage therefore leaves the flip-flop's wiring alone, which the sizing study of
the registered stage needs (doc/sizing.md).

Every cell with a flip-flop places its cells abutted, with no free column
between them, as the access cells' pair checks allow: a single free column
would leave two NWells closer than NW.b allows, and the bands have no room
for two. The stage cells keep two free columns between cells. The bands of
shodfr_bt are full to within a few columns, so its stage cannot grow
without taking width from the flip-flop.

## Ties and wells

Every device is placed as a pin-access cell built by `scripts/devices.py`
from the kit's PCells. Each MOS cell carries its own tie: an ntap1 of
1 × 1 µm in the PMOS cell's NWell, a ptap1 beside the NMOS device. The
npn13G2 cell contacts the p+ ring of the PCell as the substrate tie (the
model's bn terminal), which goes to VSS. The rsil cell of the emitter
ballast carries a ptap1 above the resistor body as its BN terminal. Every
cell passes the kit's DRC alone and beside any other cell on any side
(`make check-devices`), so the latch-up distances hold by construction.

## Stage access cells

The devices of the output stage carry the load current, so their access cells
bring the power-path terminals out on Metal2 straps that take the landing of a
power wire 1.7 µm wide. P1, Pb, N1, N2, N3 and Na of every stage cell are strap
variants, named with a `_strap` suffix (for example
`pmos_w38000_l130_ng19_strap`), and every npn13G2 and rsil has straps. The
flip-flop, the front end, the clamp chain and the decoupling keep the bars of
0.2 µm.

- A strap is a Metal2 rectangle 1.12 µm tall, centred on a grid row and
  running over every strip of its terminal. It holds a centred landing of
  three rows of cuts (190 nm cuts at 220 nm with a 50 nm endcap, 1.11 µm).
- A power wire lands on an access node as a square as wide as the wire. The
  cells are drawn for a square of 1.7 µm, which the device table gives each
  strap cell as `landing_nm`, and that square keeps 0.24 µm (Mn.e, the space
  of wide lines) from the Metal2 of every other terminal in the cell.
- A strapped terminal lists only the nodes where the square keeps that space
  and the landing of three rows of cuts lies on its own Metal2. A terminal
  left with no such node stops `scripts/devices.py` with an error that names
  it, and the script checks the same on the finished shapes of every strap
  cell.
- In a strap cell the Metal2 of any two terminals stands at least 0.24 µm
  apart. A strap stays 0.135 µm inside the outline, so it keeps 0.24 µm from
  the bars of an abutted cell, which stay 0.105 µm inside theirs. The square
  of a landing may reach past the outline, and only the router sees the
  neighbour's Metal2.
- A strap MOS has its gate on a strap too, because N3's gate is on bu. The G
  strap lies on row 0 and the W tie bar on row 3. In a PMOS, D is centred on
  row −4 and S on row −8: four rows (1.68 µm) take half a square, the space
  and half a strap (1.65 µm). In an NMOS, D is on row −5 and S on row −10,
  so that the squares of two neighbouring terminals never meet (1.94 µm). N1
  and N3 are five columns wide with power nets on two or three terminals
  (N3 has bu, bd and VSS), and on rows four apart they could not take a
  landing on each at once. A PMOS of the stage is at least ten columns wide,
  enough to set its D and S landings side by side, and `scripts/devices.py`
  refuses a narrower strap PMOS. Every strip has three Via1 cuts to its
  strap, and a strip that ends short of its strap runs on in Metal1 beyond
  the Activ.
- Stage fingers are at most 2 µm wide: the fewest fingers that split W into
  whole 10 nm steps (`strap_fingers` in the circuit). W is unchanged, and the
  other MOS keep fingers of at most 1 µm.
- The npn13G2 has its C strap above the emitter plate and its B strap below,
  with three rows of cuts across each collector and base strip. Each strap
  stands far enough from the plate that its landings keep 0.24 µm from the
  plate and the strap keeps 0.24 µm from the landings on the plate. The plate
  stays as the kit draws it, and E lists the nodes of the one row where a
  landing of three rows of cuts fits on it. The substrate bar moves below the
  ring's contacts where it would stand within 0.24 µm of a base landing. The
  ring's contacts sit in the middle of its bottom side, or lower where the
  Metal1 over them would stand within 0.22 µm of the base strap (M1.e: the
  strap is wider than 0.3 µm and runs more than 1 µm beside it); in both
  npn13G2 cells they sit 35 nm below the middle, 0.22 µm from the strap.
- The rsil has a strap over each head, with the cuts on the head's own side
  of the body. Its tie bar keeps 0.24 µm from both straps and from their
  landings, and a short body takes straps that reach past their heads, so
  that PLUS and MINUS keep two nodes each.

A strap NMOS may be at most 17 rows deep (the N band) and a strap PMOS 20
(the HBT band, where the PMOS of shodfr_bt's stage sit), and
`scripts/devices.py` stops with an error on a deeper one. The cells of the stage devices, with the number
of nodes that each strapped terminal lists:

| Devices | Variant | Columns × rows | Listed nodes |
|---|---|---|---|
| P1, Pb of shodfr_bt | pmos_w38000_l130_ng19_strap | 24 × 19 | S 21, D 21, G 2 |
| P1, Pb of shbinv_nx1 | pmos_w31680_l130_ng16_strap | 20 × 19 | S 18, D 16, G 2 |
| P1, Pb of shbtri_nx1 | pmos_w25220_l130_ng13_strap | 17 × 19 | S 14, D 14, G 2 |
| N2, Na of shodfr_bt | nmos_w17000_l130_ng10_strap | 14 × 17 | S 12, D 10, G 2 |
| N2, Na of shbinv_nx1 | nmos_w16000_l130_ng8_strap | 12 × 17 | S 10, D 8, G 2 |
| N2, Na of shbtri_nx1 | nmos_w12000_l130_ng6_strap | 10 × 17 | S 8, D 6, G 2 |
| N1, N3 | nmos_w2000_l130_ng1_strap | 5 × 17 | S 2, D 2, G 2 |
| Qa, Qb of shodfr_bt | npn13G2_nx2 | 20 × 18 | C 9, B 9, E 7 |
| Qa, Qb of shbinv_nx1 and shbtri_nx1 | npn13G2_nx1 | 16 × 18 | C 4, B 6, E 4 |
| Rb of shodfr_bt | rsil_w500_l4500 | 14 × 6 | PLUS 2, MINUS 2 |
| Rb of shbinv_nx1 | rsil_w500_l11000 | 27 × 6 | PLUS 2, MINUS 2 |
| Rb of shbtri_nx1 | rsil_w500_l10000 | 25 × 6 | PLUS 2, MINUS 2 |

`make check-devices`, which `make ci` runs, found no DRC error in either run
(every variant alone, and every ordered pair side by side and stacked) on the
access cells of commit 8e5ad10, in the CI run recorded in `doc/budget.md`.
The four cells built from them pass signoff's DRC and LVS in the same run.

## Decoupling

The free width of the HBT band (six capacitors in shbinv_nx1, five in
shbtri_nx1 and fourteen in shdfr) is filled with MOS capacitors between VDD and
VSS, alternating an NMOS (W = 4 µm, L = 2 µm, two fingers, gate on VDD) and
a PMOS of the same size (gate on VSS). They are devices of the circuit, so
the CDL lists them and LVS matches them. Their capacitance has not been
measured yet. Their gate current has: one NMOS and one PMOS of this size
draw 5.1 nW from VDD at typ (an ngspice operating point of the two devices
alone with the kit's models, 1.2 V and 25 °C, run once and not kept). That is
most of the leakage that the Liberty of shdfr, shbinv_nx1 and shbtri_nx1
gives (26.6, 19.3 and 18.6 nW at typ, with fourteen, six and five
capacitors, against 4.9 nW for shodfr_bt, which has none), and the reason
these cells leak far more than the kit's nearest cells in
`doc/comparison.md` (shdfr 26.6 nW against 0.57 nW for sg13g2_dfrbp_1).

## Power path

The output stage's load current runs through bu, bd, eb, the output net (Y,
or PAD in a registered cell) and the stage's own connections to VDD and VSS.
`make check-current` holds every branch of these nets to the wiring that the
router drew for it.

### Widths and cuts

Every power-path net of a cell with a stage has a `power` line in the cell's
`.sym`, which gen writes and the router follows. bu, bd, the output (Y, or
PAD in a registered cell) and the stage's supply nets (VDD@stage and
VSS@stage) are drawn 0.96 µm wide, with every via an array of six cuts (three
columns of two rows). eb, which carries about a fifth of the output's current,
is drawn 0.6 µm wide with three cuts. The route report
(`build/gds/CELL.route.txt`) gives each net's narrowest line and fewest cuts,
`src/wiring.rs` rates the least of them at half the process specification's
current densities, and `shoreflop route` reads its own report back and fails
when a row falls short of the net's power line.

| Net | Metal1 (µm) | Via1 (cuts) | Metal2 (µm) | Via2 (cuts) | Metal3 (µm) | Rating (mA) | Set by |
|---|---|---|---|---|---|---|---|
| bu, bd, Y or PAD, VSS@stage | - | - | 0.96 | 6 | 0.96 | 0.96 | Metal2 and Metal3 at 0.96 µm |
| VDD@stage in shbinv_nx1 and shbtri_nx1 | - | - | 0.96 | 6 | 0.96 | 0.96 | Metal2 and Metal3 at 0.96 µm |
| VDD@stage in shodfr_bt | 0.96 | 6 | 0.96 | 6 | 0.96 | 0.48 | Metal1 at 0.96 µm |
| eb | - | - | 0.60 | 3 | 0.60 | 0.60 | Metal2, Metal3 and the cuts alike |

The stage's access cells take a landing of 1.7 µm, but the router found no
way to every terminal once the wires were 1 µm wide or wider: at 1 µm the
supply nets could not reach their taps past the rails' stacks, and from 1.1 to
1.7 µm the output or bd could not reach the middle strap of N2. The width is
therefore 0.96 µm. In shodfr_bt the route of VDD@stage from P1's source runs
on Metal1, whose rating is half that of Metal2 at the same width, and that
sets the cell's current limit. The taps themselves hold arrays of fourteen
cuts on every via from Via1 to Via4 (2.8 mA); they are drawn by gen, like the
rails and stacks, and are not in the route report.

### How we measure and rate the current

- ngspice gives the kit's MOS devices (OSDI PSP) only their DC terminal
  currents, without the charge currents, and the HBT's own base current misses
  part of its charge. `shoreflop current` therefore runs the SOA bench of the
  cell on a copy of the extracted netlist with a 0 V meter at each stage
  device's connection to a power-path net. One meter takes all fingers of a
  device on that net, source and body together where both are on a supply.
  The output pin has a meter too, which must agree with the bench's own load
  measure within 1 %.
- The charge of a branch is integrated over the bench's fall and rise
  windows, both directions alike. Alternating data has one rise and one fall
  every two bits, so a branch's average current at a bit rate R is its charge
  a cycle times R/2.
- The route report does not say where a net's least element lies, so every
  branch of a net is held to that element. The net's shared wiring is charged,
  in each window, with the greater of the charge entering the net at its
  terminals and the charge leaving it, which bounds the current in any piece
  of it.
- For VDD and VSS only the stage's own terminals count. The rails, the straps
  and the front end's connections are outside this check.
- The contacts and cuts inside the device access cells are not in the route
  report and are not rated. Neither are the Z-state windows of shbtri_nx1.

### The current they carry

Figures of `shoreflop current` on the cells of commit cd6bc2e (the metered
SOA benches of `make datasheet`), on fast devices at 1.32 V and −40 °C, at
the fast maximum rate of `doc/datasheet.md` (1,155 Mb/s for shbinv_nx1,
1,196 Mb/s for shbtri_nx1 and 587 Mb/s for shodfr_bt). The largest branch is
the device connection that carries the most. The whole net is the shared
wiring, and for the supplies the stage's terminals together, rated on the
wiring of VDD@stage or VSS@stage.

| Cell | Net | Largest branch | Its current (mA) | Whole net (mA) | Rating (mA) | Whole net at its rating (Mb/s) | Verdict |
|---|---|---|---|---|---|---|---|
| shbinv_nx1 | bu | P1 | 0.514 | 0.526 | 0.96 | 2,109 | within |
| shbinv_nx1 | bd | N2 | 0.535 | 0.544 | 0.96 | 2,038 | within |
| shbinv_nx1 | Y | the pin | 0.811 | 0.960 | 0.96 | 1,156 | within |
| shbinv_nx1 | eb | Rb | 0.089 | 0.088 | 0.60 | 7,837 | within |
| shbinv_nx1 | VDD | P1 | 0.499 | 0.561 | 0.96 | 1,976 | within |
| shbinv_nx1 | VSS | Na | 0.460 | 0.565 | 0.96 | 1,961 | within |
| shbtri_nx1 | bu | P1 | 0.448 | 0.467 | 0.96 | 2,460 | within |
| shbtri_nx1 | bd | N2 | 0.527 | 0.540 | 0.96 | 2,125 | within |
| shbtri_nx1 | Y | the pin | 0.827 | 0.960 | 0.96 | 1,196 | within |
| shbtri_nx1 | eb | Rb | 0.105 | 0.106 | 0.60 | 6,797 | within |
| shbtri_nx1 | VDD | P1 | 0.457 | 0.544 | 0.96 | 2,109 | within |
| shbtri_nx1 | VSS | Na | 0.483 | 0.563 | 0.96 | 2,040 | within |
| shodfr_bt | bu | P1 | 0.379 | 0.401 | 0.96 | 1,405 | within |
| shodfr_bt | bd | N2 | 0.469 | 0.478 | 0.96 | 1,179 | within |
| shodfr_bt | PAD | the pin | 0.792 | 0.874 | 0.96 | 645 | within |
| shodfr_bt | eb | Rb | 0.095 | 0.095 | 0.60 | 3,709 | within |
| shodfr_bt | VDD | P1 | 0.393 | 0.480 | 0.48 | 588 | within |
| shodfr_bt | VSS | Na | 0.416 | 0.486 | 0.96 | 1,159 | within |

Every branch is within its rating at these rates, which the datasheet takes
as each cell's maximum wherever the current limit lies below the PRBS7 rate.
In the stage cells the output's shared wiring reaches its rating first, at
1,156 and 1,196 Mb/s, three times the limits of the first layout (362 and
374 Mb/s); settling sets the maximum rate at slow only (1,105 and 851 Mb/s in
`make datasheet` on the tree of commit fd54219).
In shodfr_bt the stage's VDD connection reaches its rating first, at
588 Mb/s, because its route runs on Metal1, with PAD at 645 Mb/s close
behind; the first layout stopped at 201 Mb/s. Its PRBS7 rates (1,000, 622
and 1,564 Mb/s at typ, slow and fast, same run) all lie above the limit, so
current still sets its maximum rate at every corner.
