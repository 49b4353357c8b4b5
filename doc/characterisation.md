# Characterisation

`shoreflop char --corner typ|slow|fast` characterises the stage cells, the
flip-flop shdfr and the registered output cell shodfr_bt on the
netlists that `signoff extract` writes (`build/extracted/NAME.spice`), because
signoff's arcs check compares Liberty with those very netlists. One ngspice
process runs a corner. A generated control script loads each cell's circuit
once and runs all of its transients, its DC states and, for the three-state
cell, the Z-state benches, with one thread. The library comes in two parts
at each corner: `shoreflop` (the stage cells and shdfr) and `shoreflop_pad`
(the registered cells with a stage, today shodfr_bt), because the second
costs more than the first and so runs in a process of its own. `make lib`
runs the six processes side by side, each with its sessions in a folder
beside its output, and writes `build/lib/shoreflop_CORNER_VOLTS_TEMP.lib` and
`build/lib/shoreflop_pad_CORNER_VOLTS_TEMP.lib`. `make views` copies them
into `lib/`, which signoff reads (both libraries at every corner) and
`[[rebuilt]]` compares with a fresh build.

The Liberty is assembled as a group tree, then parsed by liberty-db, which
checks each attribute against the Liberty reference, formats the file and
reads it back.

## Grid and thresholds

| Item | Value |
|---|---|
| Input slew index | 0.05, 0.15, 0.4 ns (20 % to 80 %) |
| Load index | 0.1, 0.25, 0.5 and 1.0 times the rated load (nx1: 0.5 pF) |
| Delay | 50 % of the input to 50 % of Y |
| Slew | 20 % to 80 % of the swing, derate 1 |
| Input waveform | a straight ramp whose 20-80 % time is the index slew, as signoff drives |
| max_capacitance | the rated load |

These are the kit's thresholds. The input ramp is the default of signoff's
arcs check.

Q of shdfr drives core-side logic, so its load index is 0.005, 0.0125, 0.025
and 0.05 pF, and its max_capacitance is 0.05 pF. CLK, D and RESET_B take the
same slew index as A. The constraint and pulse-width tables take the first
and last index slews, 0.05 and 0.4 ns, on each axis.

## Benches

One transient at one load carries every index slew for both edges of A, each
edge starting from settled levels (6 ns apart, 10 ns at slow). The
three-state cell's transient goes on with the TE_B arcs:

- three_state_disable: TE_B rises while a 1 kΩ switch pulls Y to the other
  rail. The delay runs from TE_B's 50 % point to Y moving 10 % of VDD from
  its driven level, and the transition spans 20 % to 80 % of the way from
  that level to the pulled rail. The pull starts 0.5 ns before the edge, so
  the driven level droops with it (by a fifth at slow).
- three_state_enable: after the pull has taken Y to the other rail and let
  go, TE_B falls, and Y's delay and slew are measured as for A.

Each cell runs four such transients, one per load. Energy is VDD times the
supply's charge over an edge's window, less the standing current over the
window's last 0.5 ns times the window's length. The window runs from the
start of the edge's input ramp to the start of the next edge's, and ends
earlier where a pull starts, so that no pull's current falls inside it; char
fails on a schedule in which a pull runs inside a window. A disable edge
needs its pull through its window and takes no energy, so the TE_B internal
power in Liberty is that of the enable edges. Liberty's rise_power is that energy less the
load's C·VDD² and fall_power the energy as it is, so that one rise and one
fall together are the supply energy less the load's share, as signoff
compares them.

Pin capacitance is charge over swing at the lightest load and the quickest
slew, the larger over the edges of that pin. Y of shbtri_nx1 in Z is forced
up and down through 1 Ω by a ramp with TE_B high, and its capacitance is the
charge over the swing that Y made. A second figure, the mean over the swing
of Y's small-signal capacitance from AC runs at seven bias points, must lie
within 10 % of it, or char fails.

signoff does not simulate the disable arcs or the energy of the TE_B edges
again, so char holds each beside a second figure. At the rated load, once
the stage is off, the disable edge is the pull's RC decay, whose 20-80 % time
is ln 4 · 1 kΩ · (load + Y's capacitance in Z); both disable transitions must
lie within 5 % of it. The enable edges move the same load through the same
stage as A's edges, so one enable rise and fall must take within 25 % of the
energy of one A rise and fall (0.15 ns, rated load).

`make check-energy`, a step of `make ci`, simulates the A-to-Y edges of
shbtri_nx1 at the 0.4 ns index slew into 0.05 and 0.5 pF again at each
corner, in a deck of its own on the extracted cell with TE_B low and nothing
on Y but the load, and integrates the supply current with ngspice's
`.measure`. The committed Liberty's rise_power and fall_power there must lie
within 5 % of that run.

Leakage is the power of every source in a DC operating point, for every input
state. For shdfr the operating point holds two copies of the cell, one set
towards Q low and one towards Q high, and Liberty takes the mean of the two;
char fails when a copy does not keep its value (RESET_B low clears both). In Z, Y is forced to each rail in turn, and Liberty takes the larger.
signoff does not compare Z-state leakage.

## Flip-flop

shdfr's delay transients, one per load, carry for every slew a CLK edge
that takes Q up, one that takes it down, and a RESET_B fall that clears Q
from 1, each 3 ns after the edge before (5 ns at slow) and checked for
settled levels like the stage cells' edges. Pin capacitance is charge over
swing of every 0.05 ns edge of a pin at the lightest load, the larger over
the edges of that pin; internal power is that of the CLK edges which switch
Q.

Setup and hold of D (both edges), recovery and removal of RESET_B, and the
shortest CLK high, CLK low and RESET_B low pulses are searched at the
lightest load. Each cycle of a search transient starts with CLK and D low and
RESET_B high, sets Q with quick edges (a RESET_B pulse, or a capture of 1),
runs the race and returns to that start. The gap is that of signoff: from the
first edge's 50 % point to the second's.

- Setup, hold and recovery pass when Q takes the right value and its delay
  from CLK lies within 5 ps of the delay when the moving edge is 1 ns clear
  of CLK.
- Removal passes when Q holds 0 with no excursion over 10 % of the swing.
- A pulse passes when Q takes the right value no more than 5 ps later than
  after a 2 ns pulse. A pulse is searched with each value at stake (D high
  and low for CLK, CLK low and high for RESET_B), and Liberty takes the
  larger.

The first transient carries, for every search, a reference cycle and a row
of gaps 200 ps apart (400 ps at slow, 150 ps at fast). Each further
transient carries the midpoint of every open bracket, until each bracket
is 2 ps wide; the table takes its passing end. A row that does not hold a
failing gap followed by a passing one fails char. These transients run in
ngspice sessions of their own after the corner's session. The master latch
settles slowly, so the 5 ps push-out lies far beyond the point where the
value is lost: setup is near 0.4 ns at typ against a clock-to-Q of 0.5 ns
(the committed typ Liberty, from char on the tree of commit a4a5238).

The Verilog specify block of shdfr takes CLK to Q and RESET_B to Q at
0.15 ns and 0.05 pF, and setup, hold, recovery, removal and the pulse
widths at 0.05 ns on both pins.

## Registered cell with a stage

shodfr_bt is shdfr's flip-flop with its slave driving the Nx = 2 stage into
PAD. char gives it shdfr's arcs, pass tests, delay schedule and search rows,
with PAD in place of Q. What differs:

| Item | shodfr_bt |
|---|---|
| Load index | 0.1, 0.25, 0.5 and 1 pF, the stage cells' shares of the rated 1 pF |
| max_capacitance | 1 pF |
| Delay transients | shdfr's schedule and gaps, one transient a load; PAD settles within the gaps at 1 pF |
| Searches | at the lightest index load, 0.1 pF, with the push-out and the glitch read on PAD |
| Maximum time step | 400 ps |
| DC states | one deck a state, held by `.ic` through a 20 ns transient |

The stage makes every time point several times dearer than shdfr's, so the
cell's runs save where they can without touching a pass test or a tolerance.

- Merged fingers. The extraction writes every finger of a wide device as an
  instance of its own. Kit MOS instances on the same four nets with the same
  parameters are one device of m fingers, which the kit's subcircuit passes
  to PSP as mult. char merges them into a netlist of its own under
  `sessions/merged_CORNER/` beside its output (200 instances into 88 on the layout of commit
  db33eb1), which cuts the cost of a time point about threefold. The
  extraction has no resistors inside a device's nets, so the merge is exact.
  Every corner still runs one transient on both netlists, CLK capturing 1
  and then 0 at 0.15 ns into 1 pF, and fails when a delay differs by more
  than 0.1 ps.
- Time step. The cell's transients step up to 400 ps between edges, which
  saves about a tenth of the searches' time points. At typ the first edge of
  that check transient runs again at a 1 ps step and must come within
  0.5 ps, as the stage cells' A edge must.
- Quiet order. The cycles of each search transient run in an order where
  every cycle starts with Q at the value that the previous one left, so
  that the prep's reset or capture moves no PAD edge into the load. The 16
  searches that end high and the 16 that start high pair off.
- Aimed probes. After the row, each refining probe goes where the push-out
  (a removal's glitch share) meets its limit, found by interpolating its
  logarithm between the two ends of the bracket. The master's regeneration
  makes that logarithm nearly straight in the gap. A probe bisects when an
  end has no such figure, when the passing end's figure is under a twentieth
  of the limit, or when the two probes before it did not halve the bracket.
  Brackets still close to 2 ps and the table takes the passing end.

The operating point does not keep a stored value on this cell. Newton meets
a singular matrix in the HBTs at slow, and gmin stepping forgets the
nodesets. So each input state has a deck of its own in which `.ic` holds the
slave, the stage's nodes and PAD (and the master, with CLK high) at the
values that the state and the stored value give, through the operating
point of a 20 ns transient. The operating point skips Newton's first try and
goes to gmin stepping at once. Leakage is read at the end of the transient,
and char fails when it moved by more than 1 % over the second half. At typ,
where an operating point with nodesets on the same nodes also held the
values, the two agreed within 0.02 % in every state.

The Verilog specify block of shodfr_bt is shdfr's with PAD for Q, at
0.15 ns and 1 pF.

The Liberty that char wrote on the tree of commit 2554733 (`build/lib`, not
yet in `lib/`) gives these figures, all at 0.05 ns on D and CLK for the
limits and at 0.15 ns into 1 pF for the delays.

| Figure | typ | slow | fast |
|---|---|---|---|
| CLK to PAD, PAD rising | 765.1 ps | 1182.7 ps | 515.1 ps |
| CLK to PAD, PAD falling | 751.8 ps | 1176.1 ps | 511.4 ps |
| RESET_B to PAD | 946.2 ps | 1492.8 ps | 625.8 ps |
| Setup, D rising / falling | 140.2 / 123.4 ps | 256.0 / 203.4 ps | 89.9 / 67.4 ps |
| Hold, D rising / falling | 117.0 / 140.2 ps | 299.0 / 383.7 ps | 75.0 / 44.4 ps |
| Largest setup / hold of the 2 × 2 tables | 289.2 / 445.4 ps | 409.2 / 571.4 ps | 225.8 / 373.8 ps |

A limit is only as sharp as the push-out near it allows. A development run
at typ on an intermediate tree, with the same row but bisection, cycles in
search order and a 100 ps step, found 20 of the 30 table entries within
2 ps of these, and the rest up to 10.5 ps apart (hold with D falling, both
slews 0.4 ns: 231.2 against 220.8 ps). We read this as the push-out
crossing 5 ps at a shallow slope near the hold and recovery limits, where a
few tenths of a picosecond between the two runs' delays moves the crossing
by several picoseconds and two probe sequences can settle on different
crossings. We have not confirmed it with a finer scan of those gaps.

### A limit and its pass test

The capture test takes a clock-to-output delay more than 5 ps early as a
failure, as well as one more than 5 ps late ("within 5 ps" of the delay
with the edge 1 ns clear). A scan of shodfr_bt's recovery at slow, CLK and
RESET_B at 0.05 ns, from 40 to 300 ps in 10 ps steps in one transient (the
search cycles of branch `faster-char`, merged fingers, charge tolerance
1e-15 C; the scan's code was not kept), read these differences from the
reference delay of 1,046.6 ps:

| Gap (ps) | 40 | 60 | 70 | 80 | 90 | 100 | 140 | 180 | 210 | 220 | 230 | 260 | 300 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Delay less reference (ps) | +34.2 | +14.1 | +7.0 | +2.0 | −2.3 | −5.4 | −10.2 | −8.6 | −6.5 | −5.5 | −4.9 | −3.5 | −2.5 |

Released 100 to 220 ps before CLK, RESET_B leaves PAD up to 10 ps early, so
by our test those gaps fail, and 80, 90 and from 230 ps up pass. The
committed entry, 79.8 ps, stands below that failing span, and the faster
searches of branch `faster-char` gave 209.4 ps, inside it; neither is the
limit that the test defines, which would lie near 225 ps. signoff's arcs
check, whose test counts only a late output (under 1 %), finds the cell
working at 79.53 ps and fails the branch's 209.4 ps as too much; by the
same reading it would fail an entry near 225 ps. Whether an early output should fail a
capture is open: the pulse test already lets a pulse be quicker than its
reference. The scan also shows how flat the difference runs here, about
0.07 ps for each ps of gap near 5 ps, so that a few tenths of a picosecond
between runs move the crossing by tens of picoseconds. The same scan run
again in descending order of gap, with the reference cycle repeated at the
end of both transients, moved the differences by up to 0.54 ps (at 100 ps,
−5.37 against −4.83 ps, which turns a failure into a pass), and the
repeated reference came out 0.46 and 0.70 ps from the first one: at slow a
cycle's result carries a few tenths of a picosecond from the cycles before
it.

## Checks of every run

A transient that ngspice aborts still leaves well-formed numbers, and
ngspice goes on with the next command of the script. So char:

- fails the session when the log has an error, an abort, a too-small
  timestep or a singular matrix, or when ngspice exits non-zero;
- compares each transient's printed time-point count with the rows that
  wrdata wrote, and its last time with the stop time;
- requires Y to stand within 2 % of its rail before every edge (the rail it
  leaves, for an enable edge);
- rejects any delay or slew that is not positive;
- fails when a cell passes its ceiling of time points at a corner (12,000
  for shbinv_nx1, 40,000 for shbtri_nx1, 450,000 for shdfr at each corner, whose searches take about
  330,000 and seven minutes of one core, and 400,000 for shodfr_bt, which
  takes about 310,000).

`tests/cases/char/inconsistent_ic/` holds a stand-in netlist whose operating
point and initial condition disagree, so that its transient aborts at the
first time point. The unit test `inconsistent_initial_condition_fails_char`
runs char's whole session on it and must see it fail.

## Time step

The benches let ngspice step up to 100 ps between edges, with reltol 1e-4 and
chgtol 1e-16. With the default tolerances and a 20 ps step, six edges of
shbinv_nx1 came out 0.3 to 1.7 ps away from a 1 ps-step run (a one-off
ngspice trial on the extracted netlist of commit 85c2b52, typ, 0.5 pF, whose
deck was not kept). Every `char --corner typ` repeats one edge
(A rising at 0.15 ns into the rated load) at a 1 ps step and fails if the two
delays differ by more than 0.5 ps.

## Datasheet

`make datasheet` runs char again on the two stage cells with `--datasheet`,
into `build/datasheet`, which adds two benches per cell and corner, and
writes `doc/datasheet.md`. The flip-flop has no datasheet benches yet, and
`--datasheet` refuses it.

- A toggles at 100 MHz into the rated load for four cycles. The last two give
  VOH, VOL, the average and peak supply current, the charge per cycle of the
  supply nets and of Y, and the time for Y to reach 90 % of the swing.
  The average current must lie within 10 % of C·VDD·f plus leakage, where C
  is the supply energy of one rise and one fall from char's tables (0.15 ns,
  rated load) over VDD².
- A PRBS7 pattern (x⁷ + x⁶ + 1) on A at seven bit periods from 0.7 to three
  times that 90 % time. The spread is the peak-to-peak delay of each
  polarity, the worse of the two. The maximum rate interpolates, on log
  rate, between the shortest period that holds 2 ps with every longer one
  holding it too and its failing neighbour.

The current limit takes the charge per cycle of the power-path nets (VDD,
VSS, Y, and for bu and bd the rising and falling charge of Y, which bounds
them) on fast devices at 1.32 V, at alternating data, against half the
process specification's current densities for the wiring that the route
report gives each net. Contacts inside the access cells are not in the route
report, so they are not rated.
