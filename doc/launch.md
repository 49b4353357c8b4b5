# Launch timing of shodfr_bt

The optical-link team buys these slices for a launch that matches: the same
clock-to-pad delay for both PAD edges, over the load range, the corners and
the data pattern, and a delay that moves little with the supply. Two benches
measure it on the extracted cell, and signoff runs both.

## The deeper slice with wide power paths

The cells of commit cd6bc2e are eight core rows deep, with strap access cells
for the stage and every power-path net 0.96 µm wide (`doc/template.md`). The
stage's sizes did not change, but its wiring did, and the balance moved. The
signoff run of the spec group on those cells (timing bench at 201 Mb/s, the
jitter bench) gave:

| Corner | Rise (ps) | Fall (ps) | Mismatch (ps) | Rise, 0.5 pF (ps) | Fall, 0.5 pF (ps) | Mismatch, 0.5 pF (ps) | Pattern spread (ps) |
|---|---|---|---|---|---|---|---|
| typ | 818.8 | 787.6 | +31.2 | 755.7 | 711.6 | +44.1 | 0.24 |
| typ, VDD 1.19 V | 833.8 | 800.9 | +32.9 | 769.6 | 723.7 | +45.9 | 0.25 |
| typ, VDD 1.21 V | 804.3 | 774.6 | +29.6 | 742.4 | 699.9 | +42.4 | 0.24 |
| slow | 1271.1 | 1232.6 | +38.5 | 1175.6 | 1108.7 | +66.8 | 0.48 |
| fast, −40 °C | 551.2 | 535.9 | +15.3 | 511.5 | 482.8 | +28.6 | 0.14 |
| fast, 125 °C | 580.4 | 581.8 | −1.3 | 536.4 | 517.7 | +18.7 | 0.11 |

At typ, slow and fast (−40 °C) the rise is now 15 to 35 ps later than before
and the fall 2 to 9 ps earlier, so the rated-load rows at typ and slow fail (31.2
against 10 ps and 38.5 against 20 ps) and stand in `signoff/pending` with the
half-load rows and our own half-load row at fast (28.6 against 20 ps). The
fast row at 125 °C, which missed before (−24.3 ps), now passes at −1.3 ps.
The stage is to be balanced again over the load on this wiring. Qb still
carries about 23 % of the rising charge and Qa nothing of the falling one.

The jitter bench gave a spread of 69.6 ps against 235.0 ps for
sg13g2_dfrbp_1 driving sg13g2_ebufn_2 at 0.5 pF (ratio 0.296), 0.614 per
unit of mean delay, 80.9 ps at 1 pF and 69.5 ps under PRBS7. `shoreflop
settle` gives PRBS7 rates of 1,000, 622 and 1,564 Mb/s at typ, slow and fast
(`doc/datasheet.md`, `make datasheet` on the tree of commit fd54219). The
sections below describe the cells of commit b9eb1aa and keep their figures: the timing and jitter benches from the
signoff run of commit eee3fa2, the settling rates from `shoreflop settle` at
commit f8be82f.

## The timing bench

`benches/timing_shodfr_bt.sp` is written by `shoreflop timing-bench` (`make
timing-bench`). RESET_B is released at 0.5 ns. D rises at 2 ns and CLK rises
at 5 ns, so PAD rises with data that settled 3 ns earlier. D falls at 12 ns
and CLK rises at 20 ns, so PAD falls after 15 ns at its high level. Every
input ramp is 0.15 ns from 20 % to 80 %, and PAD drives the rated 1 pF. From
35 ns on, CLK runs at the bit period and D carries four low bits and then
one whole PRBS7 sequence (x^7 + x^6 + 1), each bit set up half a period
before its clock edge. The bit period is that of the lowest maximum rate that
`doc/datasheet.md` gives shodfr_bt over the three corners, 201 Mb/s today
(4.975 ns). A unit test holds the committed deck to the generator's output
for the committed datasheet. A second transient in the same run repeats the
settled part with the load altered to 0.5 pF.

After each run signoff calls `shoreflop timing`. It finds every rising CLK
crossing at 50 % of VDD within a ramp of where the bench placed it, and
pairs it with PAD's 50 % crossing before the next clock edge. Each launch is
checked against the bit the flip-flop should store. A missing edge, an edge
of the wrong direction, a second crossing (a glitch) or a PAD edge before the
first clock fails the run, as does a pattern with fewer launches of either
polarity than the sequence holds (32 rises and 31 falls). The clock's high
level must equal the VDD that signoff gives, so the reader never times at
the wrong threshold.

| Figure | Meaning |
|---|---|
| `clk_pad_rise_ns`, `clk_pad_fall_ns` | settled clock-to-pad of each PAD edge at 1 pF |
| `clk_pad_ns` | the slower of the two |
| `mismatch_ps`, `mismatch_signed_ps` | rise minus fall at 1 pF, magnitude and sign |
| `half_load_rise_ns`, `half_load_fall_ns` | the same edges at 0.5 pF |
| `mismatch_half_load_ps`, `mismatch_half_load_signed_ps` | rise minus fall at 0.5 pF |
| `pattern_rise_spread_ps`, `pattern_fall_spread_ps` | peak-to-peak clock-to-pad over the PRBS7 launches of each polarity |
| `pattern_spread_ps` | the worse polarity |
| `qb_share_of_rise`, `qa_share_of_fall` | Qb's collector charge over the load's charge in the settled rise, and Qa's in the settled fall |

The locked rows judge `mismatch_ps` at typ and slow, `mismatch_half_load_ps`
at typ and slow, `clk_pad_ns` at typ (stretch) and `mismatch_ps` at VDD of
1.19 and 1.21 V (stretch). Our own rows in `signoff/shoreflop.toml` hold the
fast corner to the slow corner's 20 ps at both loads, at −40 °C and at
125 °C, and `pattern_spread_ps` to 2 ps at every corner, the datasheet's
claim for its maximum rate.

### Results

From the timing bench in `signoff run signoff/shoreflop.toml` on the tree of
commit eee3fa2 (extracted cell, one ngspice thread a run):

| Corner | Rise (ps) | Fall (ps) | Mismatch (ps) | Rise, 0.5 pF (ps) | Fall, 0.5 pF (ps) | Mismatch, 0.5 pF (ps) | Pattern spread (ps) |
|---|---|---|---|---|---|---|---|
| typ | 798.1 | 791.7 | +6.4 | 740.9 | 711.2 | +29.7 | 0.34 |
| typ, VDD 1.19 V | 812.9 | 805.1 | +7.7 | 754.6 | 723.3 | +31.3 | 0.34 |
| typ, VDD 1.21 V | 783.9 | 778.6 | +5.2 | 727.8 | 699.6 | +28.2 | 0.31 |
| slow | 1235.7 | 1241.5 | −5.9 | 1149.8 | 1109.3 | +40.5 | 0.71 |
| fast, −40 °C | 536.0 | 538.1 | −2.1 | 499.8 | 482.4 | +17.4 | 0.18 |
| fast, 125 °C | 560.5 | 584.7 | −24.3 | 519.5 | 517.7 | +1.8 | 0.10 |

- The mismatch at the rated load meets 10 ps at typ and 20 ps at slow, and
  it stays within 10 ps at VDD ± 10 mV.
- At half the rated load it misses both locked limits, with +29.7 ps at typ
  and +40.5 ps at slow. The rise starts later than the fall, and the fall's
  delay grows faster with the load, so the two edges cross near 1 pF only.
  Both rows stand in `signoff/pending` with these figures.
- On fast devices at 125 °C the fall is the slower edge by 24.3 ps at 1 pF,
  past our 20 ps row, which stands in `signoff/pending` too. At half the
  load the same corner meets it (+1.8 ps), so the sign of the mismatch turns
  between the corners and the loads.
- Clock-to-pad at typ is 0.798 ns against the stretch goal of 0.5 ns.
- The PRBS7 pattern at 201 Mb/s moves clock-to-pad by 0.71 ps at most, well
  inside 2 ps. That rate is the current limit of the PAD net, far below the
  rate at which the pattern would start to matter.

The settled delays agree with the committed Liberty, which char wrote from
the merged fingers in its own transients: at typ, 0.15 ns and 1 pF the
tables give 798.1 and 791.6 ps, and at 0.5 pF 740.9 and 711.2 ps, all
within 0.05 ps of the bench. The same ps-level agreement at both loads, with
the rise and the fall in their own columns, would not survive a swapped edge
or a reader off by a factor of two.

The pattern spread and the charge shares have no second simulation. A
separate reading of the typ run's waveform file with NumPy (a short script,
not kept) found the same 32 rising and 31 falling launches with spreads of
0.344 and 0.091 ps, and shares of 0.2533 and −0.0007. The load's charge in
each settled window came to 1.1999 pC, against C·V = 1.2 pC for 1 pF at
1.2 V, with the sign of each edge.

### What the HBTs carry

The same runs give the charge shares. Qb moves 0.25 to 0.29 of the load's
charge on the settled rise at every corner (0.253 at typ, 0.273 at slow,
0.257 at fast −40 °C and 0.290 at 125 °C). Qa moves nothing of the fall
(−0.0008 to 0.0012 of it), which N2 and Na carry. These are the shares of
the stage cells in `doc/sizing.md` (What the HBTs contribute at 1.2 V), on
the registered cell's Nx = 2 stage.

## The PRBS7 settling rate

The datasheet gives shodfr_bt the lower of two rates at each corner, the
current limit of its power path and its PRBS7 rate. `shoreflop settle`
finds the PRBS7 rate in `make datasheet` from one settled run and seven
PRBS7 probes of the extracted cell, and the datasheet states the bench and
the rule. Its launches are found, paired and checked by the same code as in
the timing bench. At bit periods shorter than clock-to-pad the edge on PAD
comes after the next clock edge, so each probe moves the window of every
launch to the settled delay.

### Results

From `shoreflop settle` at commit f8be82f on the cells of commit b9eb1aa
(extracted cell, one ngspice thread a run):

| Corner | Settled rise (ps) | Settled fall (ps) | PRBS7 rate (Mb/s) | Time points | CPU (s) |
|---|---|---|---|---|---|
| typ | 798.1 | 791.7 | 1072 | 117,036 | 1,184 |
| slow | 1235.7 | 1241.5 | 636 | 117,350 | 1,129 |
| fast | 536.0 | 538.1 | 1725 | 127,257 | 1,236 |

Each probe's spread, peak to peak over the 32 rising and 31 falling
launches:

| Corner | Bit rate (Mb/s) | Rise spread (ps) | Fall spread (ps) |
|---|---|---|---|
| typ | 1923.1 | PAD missed a fall | |
| typ | 1674.7 | 16.124 | 39.725 |
| typ | 1458.4 | 7.091 | 15.879 |
| typ | 1270.0 | 2.800 | 6.394 |
| typ | 1106.0 | 1.294 | 2.322 |
| typ | 963.1 | 0.850 | 0.748 |
| typ | 838.7 | 0.858 | 0.237 |
| slow | 1345.6 | PAD missed a rise | |
| slow | 1155.0 | 43.634 | 141.535 |
| slow | 991.4 | 19.591 | 38.168 |
| slow | 851.0 | 8.390 | 13.199 |
| slow | 730.5 | 3.173 | 4.041 |
| slow | 627.0 | 1.770 | 1.381 |
| slow | 538.2 | 1.684 | 0.318 |
| fast | 1923.1 | 2.614 | 4.176 |
| fast | 1787.8 | 1.630 | 2.506 |
| fast | 1662.0 | 1.091 | 1.461 |
| fast | 1545.1 | 0.768 | 0.861 |
| fast | 1436.3 | 0.563 | 0.488 |
| fast | 1335.3 | 0.428 | 0.233 |
| fast | 1241.3 | 0.450 | 0.126 |

- The fall sets the rate at every corner. It settles more slowly than the
  rise once the period comes near clock-to-pad.
- The spread falls steadily with the rate at each corner, so no probe
  passes above a failing one. Between the probes the rate is interpolated
  and has not been simulated.
- At slow the rise keeps about 1.7 ps of spread from 627 down to
  538 Mb/s, against 0.71 ps in the timing bench at 201 Mb/s. The slow
  rate therefore rests on the fall, with little margin on the rise.
- At fast the grid starts at the bench's shortest period of 0.52 ns
  (1923 Mb/s), because 0.6 times the settled delay would be shorter. That
  probe still fails, with 4.18 ps on the fall.
- The settled delays equal the timing bench's at typ, slow and fast at
  −40 °C to 0.1 ps.

A separate reading of every probe's waveform file with NumPy (a short
script, not kept) paired PAD's crossings with the changes of the stored bit
in order, without windows. It found 32 rises and 31 falls and the same
spreads to within 0.001 ps in every probe that `shoreflop settle` passed or
timed. At typ and 1923 Mb/s it found every edge, but one fall came 639 ps
after its clock edge, 152 ps before the settled delay, and the window
rejects that edge as a missing one. At slow and 1346 Mb/s PAD made fewer
falls than the pattern holds. A hand calculation of the interpolation at
typ agrees. The failing 1106.0 Mb/s probe (2.322 ps) and the passing 963.1 Mb/s
probe (0.850 ps) put 2 ps at 0.9320 ns on a log scale, which is
1072.99 Mb/s, or 1072 Mb/s rounded down.

## The jitter bench

`shoreflop jitter` is signoff's command bench `jitter_shodfr_bt`. It writes
its own decks around signoff's corner header and extracted netlist, with
the kit's cell netlist beside them. VDD of both launchers is
1.2 V + 30 mV·sin(2π·13 MHz·t). The clock runs at 100 MHz with a 0.15 ns
slew, and after two low bits D toggles every cycle, so 64 launches of each
polarity follow. sg13g2_dfrbp_1 takes the same CLK, D and RESET_B and
drives sg13g2_ebufn_2 with TE_B low. Both outputs carry 0.5 pF, because the
kit gives ebufn_2 a max_capacitance of 0.6 pF. A second transient repeats
the toggling with shodfr_bt at its rated 1 pF, and a third runs one PRBS7
sequence on D. The three run side by side, one ngspice thread each. The same
launch finder and checks as the timing bench time every launch, and the
spread is the peak-to-peak clock-to-output of the worse polarity.

| Figure | Meaning |
|---|---|
| `spread_ps`, `kit_spread_ps` | spread under ripple at 0.5 pF, shodfr_bt and the kit's pair |
| `mean_delay_ns`, `kit_mean_delay_ns` | mean clock-to-output over every launch |
| `jitter_ratio` | `spread_ps` over `kit_spread_ps` |
| `jitter_per_delay_ratio` | each spread over its own mean delay, ours over the kit's |
| `rated_load_spread_ps`, `rated_load_mean_delay_ns` | shodfr_bt alone at 1 pF |
| `prbs_spread_ps`, `kit_prbs_spread_ps` | the spread with PRBS7 on D and the ripple together |

From the same signoff run (typ only, as the locked rows ask):

| Launcher | Load (pF) | Spread (ps) | Mean delay (ps) | Spread with PRBS7 (ps) |
|---|---|---|---|---|
| shodfr_bt | 0.5 | 69.4 | 727.4 | 69.4 |
| sg13g2_dfrbp_1 + sg13g2_ebufn_2 | 0.5 | 234.9 | 1522.9 | 234.0 |
| shodfr_bt | 1 | 80.4 | 796.4 | – |

`jitter_ratio` is 0.296 and `jitter_per_delay_ratio` 0.619, so both
stretch rows are met. The pattern adds nothing visible beside the ripple.
The kit's cells are simulated from the kit's schematic netlist, which has
no wiring, while shodfr_bt is the extracted cell. The kit's pair is slow
because ebufn_2 is a small three-state buffer into half a picofarad.

A hand estimate checks the spread. The timing bench gives shodfr_bt's
sensitivity at 1 pF from VDD of 1.19 and 1.20 V as 1.48 ps/mV on the rise
and 1.34 ps/mV on the fall. The ripple is slow beside the delay (the supply
moves 0.065 rad of a ripple period during one launch), so the delay follows
VDD almost statically, and a 60 mV peak-to-peak ripple should move the rise
by about 89 ps. The bench finds 80.4 ps at 1 pF. The launches sample the
sine at discrete phases and never sit exactly on both peaks, so the
measured spread lies a little under the static estimate.

## Cost

In that signoff run each timing run took 5 to 8 minutes on one core
(28,200 to 31,200 time points at 1 pF and about 900 at 0.5 pF) and signoff
makes seven of them: typ, typ at 1.19 and 1.21 V, slow, fast, and fast at
−40 °C and 125 °C. The last two come from the rows' `at`, and the −40 °C one
repeats the fast corner's own conditions. The fast rows have since been
split, so that only 125 °C needs a run of its own and six runs remain. The
jitter sessions took 10 to 12 minutes each (47,900 time points toggling at
each load and 38,800 with PRBS7), side by side. The machine's other cores
ran the rest of signoff at the same time, so these times are an upper bound.
