# Sizing of the clamped stage

The output stage of every slice is the clamped BiCMOS inverter of Fig. 10.27
of Digital Electronics, chapter 10: Qb pulls up as an emitter follower, Qa
pulls down, N2 and N3 form the interface network, and the clamps Pb and Na
close across each base-emitter junction so that the output reaches both
rails. At 1.2 V the HBTs alone cannot carry an edge past its middle, so the
series pairs P1 + Pb and N2 + Na finish every edge, and the clamps are timed
by a two-inverter chain from the stage input (ck). This page gives the sizes
that `shoreflop size` chose for the two Nx = 1 cells and the runs behind them.

## Sizes

| Device | shbinv_nx1 | shbtri_nx1 | Role |
|---|---|---|---|
| P1, Pb | 31.68 µm | 25.22 µm | pull-up pair, and Qb's base drive |
| N2, Na | 16 µm | 12 µm | pull-down pair, and Qa's base feed |
| N1, N3 | 2 µm | 2 µm | bu to Y, bd to ground |
| Rb (rsil, 0.5 µm wide) | 11 µm | 10 µm | Qb's emitter ballast |
| D1 | 2 / 2 µm | 2 / 2 µm | first inverter of the clamp chain (P / N) |
| D2 | 8 / 8 µm | 7.76 / 4.65 µm, and a NOR for Pb | second inverter: its pull-up times Na, its pull-down Pb |
| input buffer | 4.8 / 2.4 µm, then 16 / 8 µm | the three-state gating, same stages | pays for the stage's input capacitance |

All MOS are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 µm, in fingers of at
most 1 µm so that they fit the N and P bands of the slice. The values are the
`StageSizes` tables of `src/circuit.rs`, copied from the runs below.

In the three-state cell Pb has its own gate, ckp = !(d1 | TE_B), which equals
ck while the driver is enabled and turns Pb on in Z. With N1 alone, bu would
rise only to a threshold below a line that another driver holds high, and
Qb's emitter-base junction would sit 0.72 V in reverse. That figure came from
`signoff sim signoff/shoreflop.toml soa_shbtri_nx1 --corner slow` on an
intermediate layout that lacked the gate (slow devices, 1.32 V,
−40 °C). The gate also makes the disabled output carry bu, about 92 fF in all (Y's
capacitance in the typ Liberty). Before the cell had Liberty, signoff's logic
check pulled the disabled output for too short a time to move it to within
10 % of VDD at slow. With the Liberty its settling time follows the tables,
and the logic check passes at every corner.

## Emitter ballast

Without a limit, P1 drives bu to VDD while the output is still low and Qb
peaks at 5.8 mA at typ and 7.7 mA on fast devices at 125 °C, both at 1.32 V
and 0.5 pF. These came from an ngspice run of the extracted first layout
(commit ac18ba5, 4 µm output devices and no ballast). Shrinking P1 does not help, because P1 also carries the rising
edge. We therefore limit Qb on its own path with an rsil ballast between its
emitter and the output, so that its current is about (VDD − VBE − v) / R.
A slew-limited base drive would have to slow bu, which P1 also needs for the
clamp path, so the ballast was chosen.

The study takes the shortest ballast, in whole micrometres, that keeps Qb at
or under 2.7 mA at all six stress points (1.32 V at −40 °C and 125 °C on
typ, slow and fast devices), 10 % under the 3 mA limit, with a 50 ps input
edge at the rated load. For shbinv_nx1 that is 11 µm, about 168 Ω at typ.
The worst point is fast devices at −40 °C, where VBE is highest but the
rsil is lowest.

## Equations 10.15 to 10.17 at 1.2 V

K and VT of sg13_lv_nmos and sg13_lv_pmos come from DC sweeps of the PSP
models (W = 1 µm, L = 0.13 µm, VDS = VDD), fitted as a straight line through
√Id over the upper half of the gate sweep; VBE and βF of npn13G2 are read at
1 mA. The fit tables in the run reports list all six corners. At typ:

| | K′ (µA/V²) | VT (V) |
|---|---|---|
| sg13_lv_nmos | 85.7 | 0.409 |
| sg13_lv_pmos | 40.2 | 0.364 |

VBE is 0.876 V and βF is 621. The brackets of equations 10.15a and 10.15b
are then VDD − VBE − VT = −0.086 V for Qa and −0.040 V for Qb, so the
textbook's bipolar terms vanish at typ. A negative bracket gives no current
in our model, not its square.

The clamped stage adds what the textbook circuit lacks:

- before the clamp delay only the HBT term works, and Qb's is capped by the
  ballast;
- after it, the series pair adds K (VDD − VT)², with the pair's K taken as
  K1 K2 / (K1 + K2);
- the clamp delays are taken from a run of the chain alone, loaded by the
  gates of Pb and Na.

The model then gives the time for the output to move half the supply from a
step at the stage input. Solved for tPHL = tPLH at typ it asks for
P1 = Pb = 37.95 µm with N2 = Na = 16 µm, a W/L ratio of 2.37 against the
textbook's 2.5 (equation 10.17, context only).

Against ngspice at that point (bare stage, step input, typ, 0.5 pF) the
equations give 164.5 ps for tPHL and 162.9 ps for tPLH, where ngspice gives
193.3 ps and 174.4 ps (ratios 0.85 and 0.93). The unit test
`the_equations_agree_with_ngspice_at_one_point` repeats the comparison at an
unbalanced point (P1 = Pb = N2 = 16 µm), where it gave 151.6 ps and 256.2 ps
against 165.7 ps and 252.4 ps, and fails outside a ratio of 0.8 to 1.25.

## Balance over typ and slow

The equations only start the search. The balance itself is simulated on the
whole cell (input buffer included, 0.15 ns input slew, rated load) at typ and
slow together, with two knobs: the width of P1 and Pb, and the skew of D2,
which moves the rising clamp delay against the falling one. The two knobs
move the typ and slow mismatch almost together. Along every line where typ
balances, slow stays 9 to 15 ps short of it (the rise has Qb's kick, which
slows less at 125 °C than the MOS pairs do), so no P width that the slice can
hold balances both. The study therefore centres typ and slow about zero for
five skews and keeps the one with the smaller spread.

| Cell | P1 / N2 | mismatch typ | mismatch slow | slower edge typ |
|---|---|---|---|---|
| shbinv_nx1 | 1.98 | +4.0 ps | −4.6 ps | 330.6 ps |
| shbtri_nx1 | 2.10 | +2.8 ps | −3.2 ps | 355.3 ps |

## Speed and scale

Once balanced, the scale (N2 = Na, with P1, the buffer and D2 in proportion)
sets the speed. We ran the study of shbinv_nx1 at five scales:

| N2 = Na | slower edge at typ | mismatch typ / slow |
|---|---|---|
| 10 µm | 360.9 ps | +5.8 / −7.1 ps |
| 12 µm | 344.7 ps | +5.4 / −5.3 ps |
| 14 µm | 336.7 ps | +4.6 / −5.1 ps |
| 16 µm | 330.6 ps | +4.0 / −4.6 ps |
| 20 µm | 324.7 ps | +3.6 / −3.8 ps |

The gain falls below 2 % a step past 16 µm, because the input buffer and the
clamp chain set a floor of about 200 ps, while the input capacitance and the
P band grow with the scale. shbinv_nx1 uses 16 µm. The three-state gating
and the gate of Pb take more room and load, so part of shbtri_nx1's front end
already sits in the HBT band at 12 µm. We ran it at 10 µm (371.0 ps,
+4.7 / −4.0 ps) and 12 µm (355.3 ps) and took 12 µm; larger scales were
not run, because they would also raise the disabled output's capacitance.

sg13g2_buf_16 from the kit's netlist, under the same input edge and load,
takes 187.5 ps at typ, so shbinv_nx1 is 1.76 times slower on the schematic.

## Corners and the HBTs' share

The corner sweeps in the run reports give tPHL, tPLH and mismatch at typ,
slow, fast, slow_cold, fs and sf. For shbinv_nx1 the mismatch stays within
±9 ps at typ, slow and fast, reaches +24 ps at slow_cold, and reaches +33 ps
and −28 ps at fs and sf, where the P and N pairs move apart. The share of
the edge's charge that each HBT moves is the point of the stage:

| Corner | Qb share of the rise | Qa share of the fall |
|---|---|---|
| typ | 0.19 | 0.00 |
| slow | 0.20 | 0.00 |
| fast | 0.20 | 0.00 |
| slow_cold | 0.15 | 0.00 |

Qa carries a few µA at most, because N2's source sits one VBE above ground
and its overdrive is about zero. Qb lifts the first fifth of the rise, capped
by its ballast. The rest of both edges is CMOS.

## What the HBTs contribute at 1.2 V

Little speed. Both brackets of equations 10.15a and 10.15b are negative at
typ (section Equations 10.15 to 10.17 at 1.2 V), so neither HBT has the
overdrive that the textbook's stage relies on. They would turn positive
only with VDD above VBE + VT, about 1.29 V for Qa and 1.24 V for Qb with
VBE read at 1 mA. We have not run the stage at such a supply. The corner
sweeps give each HBT's collector charge over the load's charge:

| Cell and run | Qb share of the rise at typ | Qa share of the fall, every corner |
|---|---|---|
| shbinv_nx1, sizing run (`make sizing`) | 0.187 | −0.001 |
| shbinv_nx1, extracted (`make sizing-extracted`) | 0.209 | −0.001 |
| shbtri_nx1, sizing run (`make sizing`) | 0.210 | −0.001 |
| shbtri_nx1, extracted (`make sizing-extracted`) | 0.247 | −0.001 |
| shodfr_bt, extracted, its timing bench in the signoff run of commit eee3fa2 | 0.253 | −0.001 to 0.001 |

- Qb starts the rise as an emitter follower and moves a fifth to a quarter
  of the load's charge, capped by its ballast. P1 and Pb move the rest.
- Qa moves nothing of the fall, which the NMOS pair N2 and Na carries.
- Without the clamps the stage does not swing into a load at all (section
  The inverter of Fig. 10.23).
- The stage is slower than the kit's CMOS. On the schematic the slower edge
  of shbinv_nx1 at typ is 330.6 ps, and sg13g2_buf_16 from the kit's netlist
  takes 187.5 ps under the same edge and load (the corner sweep of the
  sizing run). Comparison with the kit's cells sets the committed Liberty of
  every cell beside the kit's at typ and slow.

## The inverter of Fig. 10.23

The textbook's first circuit (no clamps, N1 to ground) was simulated at typ
with the same P1, N1, N2 and N3:

| Load | VOH | VOL | Swing |
|---|---|---|---|
| none (DC sweep) | 0.748 V | 0.382 V | 0.366 V, 31 % of VDD |
| 0.5 pF, 6.9 ns after each edge | 0.658 V | 0.671 V | none |

With a load the output cannot leave the band between VDD − VBE and VBE,
which at 1.2 V overlap, so it stays near 0.66 V. This is why only the
clamped form is built.

## After layout

`make sizing-extracted` runs the same corner sweep and stress points on the
netlists that `signoff extract` writes. Its reports sit beside the schematic
ones.

| Cell | slower edge at typ | mismatch typ | mismatch slow | mismatch fast | Qb peak |
|---|---|---|---|---|---|
| shbinv_nx1 | 379.6 ps | +6.4 ps | −2.4 ps | −7.4 ps | 2.44 mA |
| shbtri_nx1 | 421.3 ps | +10.1 ps | +7.9 ps | −16.6 ps | 2.58 mA |

The wiring adds about 50 ps to shbinv_nx1 and 65 ps to shbtri_nx1 at typ.
In the three-state cell it delays the rise more than the fall and moves the
balance by about 8 ps at typ and 11 ps at slow, so a second pass of the study
with the extracted net capacitances would centre it again. Neither cell has a
mismatch row; the rows that hold launch timing belong to shodfr_bt. The Qb
peaks are the worst of the six stress points, on fast devices at −40 °C in
both cells.

## The registered stage at Nx = 2

shodfr_bt drives its rated 1 pF from the same slice that holds the
flip-flop, so the stage cannot simply double shbinv_nx1. The flip-flop's
fourteen PMOS fill most of the P band, and P1 and Pb move into the HBT band
beside Qb, Rb and Qa (doc/template.md). That leaves P1 = Pb = 38 µm and
N2 = Na = 17 µm, against 31.68 and 16 µm in shbinv_nx1 at half the load, so
the registered stage is slower than its drive suggests. The HBTs have two
emitters, and the ballast is shorter than in the nx1 cells because the
current limit is per emitter.

The schematic does not predict this cell. In its first layout (a tree just
before commit db33eb1, with the flip-flop's devices at 0.5/0.8 µm) a probe
deck of ours, not committed, gave 996 ps (rise) and 857 ps (fall) from CLK to
PAD at typ on the extracted cell, where the schematic gave 622 and 590 ps,
and most of the difference sat in the flip-flop, whose small devices drove
slice-long wires. Doubling the flip-flop's devices inside the same access
cells (commit db33eb1) brought the same probe to 742 and 718 ps. The flip-flop itself launches PAD's rise later than its
fall (s1 falls through TG2 and the NAND's series pull-down), by about 40 ps
at typ, and the stage must make that up.

The study therefore balances the extracted cell. `shoreflop size
--registered` generates, routes and extracts each candidate in its own
folder (with `signoff extract`), and times CLK to PAD into 1 pF at typ, slow,
fast at 125 and −40 °C and slow at −40 °C, and Qb at the six stress points.
The knobs are the NMOS of the output inverter that the slave drives (O1 in
shdfr, B1 here, so both cells keep the same slave load), the pull-up of the
clamp chain's second inverter and the ballast. The pick is the candidate
with the smaller worst mismatch of typ and slow among those that keep Qb at
or under 2.7 mA per emitter; a candidate whose layout or run fails is never
picked. The report is `doc/sizing/shodfr_bt.md`.

The study (`make sizing-registered` on the tree of commit 6c34802, 255
transients, 1.31 million time points, about an hour on three cores) picked
an output-inverter NMOS of 1.6 µm, a D2 pull-up of 7 µm and a 4.5 µm ballast,
the sizes in `src/circuit.rs`:

| Corner | Mismatch (ps) |
|---|---|
| typ, 25 °C | +6.5 |
| slow, 125 °C | −5.8 |
| fast, 125 °C | −24.2 |
| fast, −40 °C | −2.2 |
| slow, −40 °C | +61.0 |

The slower edge at typ is 798 ps, against the 0.5 ns stretch goal, and Qb
peaks at 2.40 mA per emitter at the stress points. Two things are worth
knowing. First, fast devices at 125 °C and slow devices at −40 °C sit 25 to
60 ps off, because the flip-flop's own difference and the stage's move apart
with temperature; no candidate of the grid held fast at 125 °C within 20 ps
with typ and slow centred. Second, nine of the 24 candidates failed the
operating point at 1.32 V and 125 °C (Qa's model, "timestep too small" at the
first time point), so they were never judged; the chosen one ran every point.
A small change of the stage's sizes moves the route of the stage's nets and
with it the balance by up to 20 ps, which is why the grid is run on extracted
layouts and not interpolated.

## Runs

| Report | Command |
|---|---|
| `doc/sizing/shbinv_nx1.md` | `make sizing` (`shoreflop size --n-width 16000`) |
| `doc/sizing/shbtri_nx1.md` | `make sizing` (`shoreflop size --tristate --n-width 12000`) |
| `doc/sizing/shbinv_nx1_extracted.md`, `doc/sizing/shbtri_nx1_extracted.md` | `make sizing-extracted` |
| the scale table | `shoreflop size --n-width N` for N = 10000, 12000, 14000, 16000 and 20000 |
| `doc/sizing/shodfr_bt.md` | `make sizing-registered` (`shoreflop size --registered`) |

Every run uses one ngspice thread per deck and the kit's corner libraries,
and each report ends with its count of transients and time points.
