# Slice template

Every shoreflop cell is a slice of the same template, so that slices of any
type abut each other and the sg13g2_io pad ring. This page states the
template for users of the cells. The values are those of `src/template.rs`
and `src/gen.rs`; the LEF of each cell in `cells/` carries the same figures.

## Outline and orientation

| Item | Value |
|---|---|
| Width | the pad pitch, read from SIZE of sg13g2_IOPadOut16mA in the kit's sg13g2_io LEF: 80 µm with ihp-sg13g2 0.3.0 (unit test `reads_80um_from_the_kit`, run by `make ci`) |
| Depth | 22.68 µm, six core rows of 3.78 µm, so the bank's inner edge lines up with the core rows |
| Outer edge | y = 0, faces the pad; the output pin is here |
| Inner edge | y = 22.68 µm, faces the core; the input pins are here |
| LEF | CLASS BLOCK, SYMMETRY X Y, origin at the lower-left corner |
| Side keep-out | no Activ, GatPoly, NWell, nSD, pSD or Metal1 to Metal3 within 1.0 µm of x = 0 or x = width |

The kit's IO LEF has no END LIBRARY line. The generator adds it in memory
before parsing and leaves the kit's file alone.

## Supplies

| Item | VSS | VDD |
|---|---|---|
| Metal5 strap, full width, 3.0 µm wide | y = 3.33 to 6.33 µm | y = 12.99 to 15.99 µm |
| Metal1 inner rail, x = 1.0 to 79.0 µm, 1.05 µm wide | y = 4.305 to 5.355 µm | y = 13.965 to 15.015 µm |

The straps are the VDD and VSS pins of the LEF. They run to both side edges,
so abutted slices join them, and they lie at the same height in every slice
type. The block's grid feeds them from TopMetal1. Supplies never enter on
rails shared with the core rows.

Each rail is tied to its strap by via stacks (Via1 to Via4, with Metal2,
Metal3 and Metal4 pads of 0.5 × 0.3 µm) every 2.88 µm along the rail.
Metal4 carries nothing else, so the block router may use it over the slice.

## Routing grid and pins

Signals are routed inside the slice on Metal1 to Metal3, on a grid of
0.48 µm in x and 0.42 µm in y whose first node is at (0.24, 0.21) µm. The
preferred directions are Metal1 and Metal3 horizontal, Metal2 vertical.

| Pin | Layer | Where | Shape |
|---|---|---|---|
| inputs (A, TE_B; later D, CLK, RESET_B, SET_B, DE, SCD, SCE) | Metal2 | inner edge, on a grid column | 0.29 × 0.73 µm, touching the edge |
| output (Y; PAD in the registered cells) | Metal3 | outer edge, on a grid column | 0.29 × 0.73 µm, touching the edge |
| VDD, VSS | Metal5 | the straps | 80 × 3.0 µm |

Every other piece of metal on Metal1 to Metal5 is an obstruction in the LEF.

Every registered cell routes CLK from its pin to the clock buffer C1 to the
same length, 40 µm within 0.25 µm, so that the CLK wires of any two
registered cells differ by 0.5 µm at most. The router adds meanders to the
CLK route until it reaches that window and stops with an error when it
cannot. The route report gives the target beside the length reached, and
`make check-clock-length` compares the reports of the registered cells.

## Bands

From the outer edge in, a slice holds:

| Rows of the routing grid | Contents |
|---|---|
| 0 to 1 | output pin and routing |
| up to 8 | N band: NMOS devices, each with its own ptap1 tie |
| 10 to 12 | VSS rail (rows 9 and 13 stay free) |
| 14 to 31 | HBT band: the npn13G2 pair, Qb's rsil ballast, the last front-end devices of an N or P band that would not fit the slice width, and decoupling in the rest |
| 33 to 35 | VDD rail (rows 32 and 36 stay free) |
| 37 to 50 | P band: PMOS devices, each in its own NWell with an ntap1 tie |
| 52 to 53 | input pins and routing |

Each HBT therefore sits between its own supply rails (Qa's emitter on VSS,
Qb's collector on VDD), and the clamp devices sit beside the rail they
return to. The circuit lists the stage devices before the input buffer and
the clamp chain, so when a band is too wide it is the front end that moves
into the HBT band (in shbtri_nx1 the three PMOS of the clamp chain do).

A cell with no stage (the bare flip-flop shdfr) has no HBT. There the k-th
NMOS of the circuit sits under the k-th PMOS, centre on centre, so that each
gate's input and output cross the HBT band in a straight line. The circuit
lists its devices left to right: the master with the reset inverter, the
clock buffer, the slave, the output inverter. Fifteen PMOS cells are two
columns too wide for the slice, so the output inverter's PMOS moves into
the HBT band, above its NMOS.

## Ties and wells

Every device is placed as a pin-access cell built by `scripts/devices.py`
from the kit's PCells. Each MOS cell carries its own tie: an ntap1 of
1 × 1 µm in the PMOS cell's NWell, a ptap1 beside the NMOS device. The
npn13G2 cell contacts the p+ ring of the PCell as the substrate tie (the
model's bn terminal), which goes to VSS. The rsil cell of the emitter
ballast carries a ptap1 above the resistor body as its BN terminal. Every
cell passes the kit's DRC alone and beside any other cell on any side
(`make check-devices`), so the latch-up distances hold by construction.

## Decoupling

The free width of the HBT band (six capacitors in shbinv_nx1, four in
shbtri_nx1, ten in shdfr) is filled with MOS capacitors between VDD and
VSS, alternating an NMOS (W = 4 µm, L = 2 µm, two fingers, gate on VDD) and
a PMOS of the same size (gate on VSS). They are devices of the circuit, so
the CDL lists them and LVS matches them. Their capacitance has not been
measured yet.
