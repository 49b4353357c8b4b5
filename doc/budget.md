# CI budget

CI must end within 60 minutes. This page records what the steps cost on the
development machine (8 cores, 23 GiB) and what one ngspice transient costs on
an extracted slice, so that the characterisation budget of 25 transients per
cell and corner can be checked against real figures.

## CI steps before characterisation

The whole run with characterisation is further down. Figures from `.ci/run` on a clean clone of commit 297903c beside the
project, with an empty HOME, held to two cores of the development machine by
`taskset -c 0,1`, so that they stand for the two-core machine that the
60-minute line must also hold on. Each step is timed by `scripts/timed`; the
cargo build of the release binary falls in the first step that needs it.

| Step | What it runs | Wall time, 2 cores |
|---|---|---|
| unit tests | cargo build and test (the ngspice runner, the sizing equations against ngspice at one point), Python tests with the rsil cells in KLayout | 109.9 s |
| device export | `scripts/devices.py` in KLayout, rsil cells included | 26.0 s |
| access cell drc | kit DRC of every access cell alone and of every abutted pair | 137.9 s |
| router cell drc | routing and kit DRC of the router test cell, feature check | 23.0 s |
| gen, route, abstract | shbinv_nx1 and shbtri_nx1 from source to LEF | 1.9 s |
| signoff run | `signoff run signoff/shoreflop.toml` at typ, slow and fast, with the swing, SOA and Z-pull benches and four planted faults | 706.7 s |
| whole run | | 1005 s |

Inside the signoff run, logic took 278 s, spec 406 s and the faults 298 s
(signoff runs checks side by side, so these overlap). The fast corner runs
every row and the logic check a third time, and the benches are the largest
share: each SOA row runs its bench at two temperatures on each of three
corners.

The earlier figures, before the stage benches, were 316 s on eight cores for
commit ceead1c. The plan's budget gives 15 minutes to the cells' signoff run,
and the 12 minutes measured here on two cores, for two of the twelve cells,
leave little room for the cells still to come.

## Sizing study

`make sizing` is not part of CI. Its runs count their transients: the study
of shbinv_nx1 at N2 = 16 µm took 104 transients with 782,093 time points in
all (the last line of `doc/sizing/shbinv_nx1.md`), about 6 minutes with four
ngspice workers on eight cores together with the three-state study.

## One transient on the extracted stage

`make budget` runs `signoff extract` for shbinv_nx1 and then
`scripts/edge_budget.sh`, which simulates one falling output edge of the
extracted netlist into the rated load of 0.5 pF. The deck is
`benches/edge_budget.sp`: a 10 ns transient with a 2 ps time step, one
ngspice session a corner, one thread.

| Corner | Devices, VDD, temperature | Wall time (three runs) | Time points | tPHL |
|---|---|---|---|---|
| typ, first layout | tt, HBT typ, 1.20 V, 25 °C | 3.58, 3.44, 3.29 s | 5014 | 453.3 ps |
| slow, first layout | ss, HBT wcs, 1.08 V, 125 °C | 3.91, 3.58, 3.40 s | 5014 | 731.6 ps |
| typ, sized layout | tt, HBT and rsil typ, 1.20 V, 25 °C | 14.71, 23.66, 20.96 s | 5014 | 333.6 ps |
| slow, sized layout | ss, HBT and rsil wcs, 1.08 V, 125 °C | 23.36, 18.18, 19.34 s | 5014 | 523.1 ps |

The runs were made on the tree of commit ceead1c with the machine otherwise
idle, with the first layout (4 µm output devices, no ballast). They used
ngspice's default of two threads, because ngspice ignores OMP_NUM_THREADS;
`scripts/edge_budget.sh` now sets one thread in the run folder's
`.spiceinit`, as every run of ours does. About 0.3 s of each run is loading
the models and the netlist; the rest is the transient, most of it in evaluating the PSP models. The cost scales
with the number of time points, so a bench that packs several edges into one
transient costs about 0.6 ms of wall time per time point on this netlist.

The sized layout was run three times with `make budget` on the tree of
commit 46083fe, one thread, while nothing else ran on the machine. Its
extracted netlist holds 167 MOS fingers against about 40 before (the output
devices grew from 4 to 16 and 32 µm), and each edge now costs 15 to 24 s, or
3 to 5 ms a time point. This changes the characterisation budget below by a
factor of four to six.

At 3.5 s a transient, 25 transients per cell and corner cost about 90 s, and
the twelve cells of the plan about 18 minutes a corner with typ and slow side
by side. That is above the plan's 15-minute line for characterisation, so
the benches must either keep fewer time points per edge (a coarser step where
the waveform is flat) or stay below 25 transients per cell. At the sized
layout's 15 to 24 s a transient, 25 transients cost six to ten minutes per
cell and corner, so characterisation must cut time points per edge
hard, not only the number of transients.

## Characterisation

`shoreflop char` runs one ngspice session a corner on the extracted
netlists (`doc/characterisation.md`). Each cell's figures below come from
`shoreflop char --corner C` on the tree of commit dbe2923, each corner held to
a core of its own by `taskset` while nothing else ran on those cores. A
cell's wall time is read from the times of its wave files, so the DC states
that follow a cell's transients fall to the next cell.

| Cell | Corner | Transients | Time points | Ceiling | Wall time |
|---|---|---|---|---|---|
| shbinv_nx1 | typ | 4 | 4,200 | 12,000 | 17.3 s |
| shbtri_nx1 | typ | 5 | 18,285 | 40,000 | 72.3 s |
| shbinv_nx1 | slow | 4 | 5,015 | 12,000 | 19.0 s |
| shbtri_nx1 | slow | 5 | 21,499 | 40,000 | 79.6 s |
| shbinv_nx1 | fast | 4 | 4,290 | 12,000 | 16.6 s |
| shbtri_nx1 | fast | 5 | 18,612 | 40,000 | 68.6 s |

A whole corner took 102 s at typ (with the 1 ps comparison, 4,014 points
and about 12 s), 100 s at slow and 86 s at fast. Both cells cost about 4 ms a
time point. shbtri_nx1 carries 24 edges a load against shbinv_nx1's six, and
a Z-state transient besides.

The corners run side by side, so `make lib` costs the slowest corner on a
machine with three free cores. In the two-core CI run below the step took
192 s.

## The whole CI run with characterisation

Figures from `.ci/run` on a clean clone of commit 88860a1 beside the project,
with an empty HOME, held to two cores of the development machine by
`taskset -c 0,1`. Three datasheet runs of ours were held to the other six
cores at the same time. The device export took three times its earlier
figure and the cargo build in the unit-test step now includes liberty-db;
neither was looked into further.

| Step | What it runs | Wall time, 2 cores |
|---|---|---|
| unit tests | cargo build and test (among them char's whole session on the aborting stand-in), Python tests | 188.6 s |
| device export | `scripts/devices.py` in KLayout | 85.3 s |
| access cell drc | kit DRC of every access cell alone and of every abutted pair, one thread each | 91.9 s |
| router cell drc | routing and kit DRC of the router test cell, feature check | 15.1 s |
| gen, route, abstract | shbinv_nx1 and shbtri_nx1 from source to LEF | 1.1 s |
| characterisation | `signoff extract`, then `shoreflop char` at typ, slow and fast side by side | 192.4 s |
| signoff run | `signoff run signoff/shoreflop.toml`: logic 90 s, arcs 190 s, spec 207 s and the four faults 538 s among its checks | 745.8 s |
| whole run | | 1320 s |

A later step, "router cases drc" (the two drawn routing problems and the
power test cell through the kit's DRC), was added after this run. It took 29
and 31 s in two runs on the development machine, not held to two cores.

## The whole CI run with shdfr

Figures from `.ci/run` on a clean clone of commit 94e57c1, with an empty
HOME, held to two cores by `taskset -c 0,1`, while another clean-clone run
of ours was held to the other six cores. shdfr's characterisation more than
quadruples the characterisation step, and its constraint checks double
signoff's arcs check.

| Step | Wall time, 2 cores |
|---|---|
| unit tests | 208.7 s |
| device export | 105.7 s |
| access cell drc | 100.6 s |
| router cell drc | 11.6 s |
| router cases drc | 34.8 s |
| gen, route, abstract | 1.3 s |
| characterisation (three cells, three corners; shdfr 568 to 615 s a corner) | 833.7 s |
| signoff run (logic 117 s, spec 255 s, arcs 297 s and the faults 625 s among its checks) | 923.7 s |
| whole run | 2220 s |

That is 37 of the 60 minutes before shodfr_bt, the last cell of the central
set, joins. The sections below give shdfr's cost and that of the rest.

## The bare flip-flop

shdfr's characterisation came from `shoreflop char` on the tree of commit
a4a5238, the three corners side by side on the development machine (eight
cores). Its 36 searches (setup and hold of both D edges, recovery and
removal, each on a 2 × 2 table, and three pulse widths on 1 × 2 tables) share
one row-sweep transient and seven or eight refining ones.

| Corner | Transients | Time points | Ceiling | shdfr | Whole corner |
|---|---|---|---|---|---|
| typ | 12 | 325,691 | 450,000 | 357.9 s | 469.3 s |
| slow | 13 | 344,172 | 450,000 | 345.8 s | 452.0 s |
| fast | 12 | 340,145 | 450,000 | 366.0 s | 468.8 s |

That is about 1.1 ms a time point for shdfr's 40 devices, and about 9,000
points a search, nearly twice the 5,000 that the extrapolation below
assumed at first.

## The registered cell shodfr_bt

shodfr_bt's figures come from `shoreflop char --corner C --cells shodfr_bt
--out build/lib` on the tree of commit 2554733, the three corners side by
side with one thread each. Other sessions' ngspice runs shared the
development machine at the same time (load average 5 to 9 on eight cores),
so the wall times are those of a loaded machine. On a similar load a 25 ns
transient of the extracted netlist into 1 pF at a fixed 5 ps step (5,180
points) took 33 s.

| Corner | Transients | Time points | Ceiling | shodfr_bt | Whole corner |
|---|---|---|---|---|---|
| typ | 26 | 308,554 | 400,000 | 1,326 s | 1,338 s |
| slow | 24 | 312,522 | 400,000 | 1,331 s | 1,345 s |
| fast | 24 | 306,073 | 400,000 | 1,276 s | 1,284 s |

The time points split as follows at typ, and alike at the other corners.

| Part | Transients | Time points |
|---|---|---|
| Delay transients, four loads | 4 | 19,971 |
| Merged and extracted check transients | 2 | 1,089 |
| DC states | 8 | 280 |
| Row sweep, 36 searches | 1 | 177,153 |
| Refining transients | 11 (9 at slow and fast) | 110,061 |

The 1 ps comparison at typ takes another 6,530 points, which char reports
beside the cell and does not count against its ceiling. Earlier runs at each
corner, made while the ceilings still stood at 450,000 (and at slow before a
refactor that left every deck as it was), gave the same time points and the
same tables.

### What the savings bought

We compared two development runs at typ on intermediate trees, which were
not committed.

| Run | Netlist | Searches | Step | Time points | Wall time |
|---|---|---|---|---|---|
| development | merged | shdfr's: bisection, cycles in search order | 100 ps | 392,365 | 1,630 s |
| commit 2554733 | merged | aimed probes, quiet order | 400 ps | 308,554 | 1,326 s |

The quiet order and the longer step cut the row sweep from 213,199 to
177,153 points, and the aimed probes cut the refining transients from
155,578 points in seven transients to 110,061 in eleven. The merge itself
was measured on one 25 ns transient at typ with CLK and D edges into 0.1 pF:
10.4 s on the extracted netlist and 3.6 s on the merged one, with 1,118
and 1,117 points and delays 0.03 ps apart. We did not run the whole cell on
the netlist as extracted; at that ratio it would take about 4,700 s at typ.

### Against the CI line

The two-core CI run with shdfr took 2,220 s, 834 s of it in
characterisation. shodfr_bt adds about 1,300 s of one core a corner on the
loaded machine, or about 3,900 s for three corners, which two cores turn
into some 1,950 s more. Even if a quiet two-core machine ran it a third
quicker, the whole run would come to about 3,500 s before signoff checks
shodfr_bt; its step grew by some 180 s when shdfr joined. So the 60 minutes
do not hold with shodfr_bt characterised this way. We did not run CI with shodfr_bt. What remains,
none of it done here:

- A row of 400 ps instead of 200 ps for the staged cell would remove about
  a quarter of its time points, but it would look for a failing gap above
  the limit only half as finely.
- The state-setting edges of one cycle could share instants with the
  return edges of the cycle before. They take over half of a cycle's time
  points, 270 of about 476 in the typ sweep.
- The searches could run on the bare flip-flop, with each registered cell
  checking its limits for the push-out at PAD, as the section below plans.
- CI could characterise only the cells whose extracted netlist changed, or
  run on four cores.

## The central set in CI

With shodfr_bt the characterisation step runs six processes side by side:
at each corner one for the `shoreflop` library (the stage cells and shdfr)
and one for the `shoreflop_pad` library (shodfr_bt). On the development
machine (eight cores, shared with other runs of ours) `make lib` took:

| Part | Run | Wall time |
|---|---|---|
| shoreflop_pad, typ, slow and fast side by side | tree of commit f1a5fe6 | 22.8 min (all three) |
| shoreflop, typ, slow and fast side by side | tree of commit e6afa40 | 18.0 min (all three; shdfr 864 to 1,079 s a corner) |

On eight cores the step therefore lasts about as long as shodfr_bt alone at
one corner. On two cores it cannot: the six processes need about
3 × (1,300 + 600 + 200) s, some 6,300 s of one core, or more than 50 minutes
of two, before signoff checks shodfr_bt. The two-core CI run was not made on
this tree, because it would not have ended within this session; with the
step times above it would come to roughly 80 minutes, past the 60-minute
line. The cuts listed in the section above are still open, and a CI machine
of four cores or more is the other way out.

On eight cores the whole run fits. `.ci/run` on a clean clone of commit
b122881, with an empty HOME and all eight cores of the development machine
(two of them shared with a partial `signoff run` of ours), took 2,053 s:

| Step | Wall time, 8 cores |
|---|---|
| unit tests | 136.6 s |
| device export | 46.6 s |
| access cell drc | 141.9 s |
| router cell drc | 18.4 s |
| router cases drc | 48.9 s |
| gen, route, abstract | 4.4 s |
| clock length | 0.2 s |
| characterisation (six processes) | 974.2 s |
| signoff run (logic 107 s, spec 192 s, arcs 344 s and the faults 264 s among its checks) | 609.7 s |
| power-path current | 72.4 s |
| whole run | 2,053 s |

Two new steps are cheap: `make check-clock-length` reads two route reports,
and `make check-current` runs one metered SOA bench per cell with a stage,
about a minute each (`make check-current` on the development machine, three
cells side by side).

## Two cores

The 60-minute line must hold on a machine of two cores. The runs below were
held to two cores of the development machine with `taskset`, while other
runs of ours used some of the other six.

### signoff on two cores

`signoff run` alone, on a clean clone of commit 5c8c0b9 held to cores 6
and 7, with the committed Liberty copied into `build/lib` (so that rebuilt
compared it with itself), took 2,061 s: logic 291 s, spec 654 s, arcs
1,039 s and the faults 1,021 s among its checks, which run side by side. A
`cargo test` of ours, at low priority, shared those cores for about ten
minutes of it. Each of the three fault builds compiled every dependency
again and took 6 to 10 minutes: the copy's `CARGO_HOME` lay in the copy,
and cargo counted every dependency as moved ("the path to the source
changed"). signoff copies the build folder with its file times, so with the
original's registry a copy compiles only this crate. Measured on two cores
with a copy made the same way (times kept), one compile after a patch:

| Build in a copy | Wall time, 2 cores | CPU time |
|---|---|---|
| the copy's own registry (before) | 257 s | 460 s |
| the original's registry, this crate only | 130 s | 240 s |
| the same, release built without LTO | 93 s | 163 s |

`.ci/run` sets `CARGO_HOME` to the original's `build/cargo`, the Makefile
now keeps it (`?=`), and `Cargo.toml` builds the release without LTO. With
LTO, `-Ztime-passes` gave 85 of the crate's 152 s to ThinLTO and 53 s to
LLVM's passes. In the two-core CI run below the faults took 313 s against
1,021 s.

### Faster searches, on branch faster-char

Branch `faster-char` (commits 2f7a908, 043dfe9 and faac8bd, and 20d33af
for their documents) cut characterisation's time points: every flip-flop
searches on merged fingers at a 400 ps step, with rows 400 ps apart instead
of 200 ps, aimed probes and a charge tolerance of 1e-15 C in the search
transients; every cell simulates merged fingers, checked against the
extracted netlist at each corner. Time points a corner, from the runs that
wrote the Liberty of commit b122881 and from `make lib` on the tree of
commit 043dfe9:

| Cell | typ | slow | fast |
|---|---|---|---|
| shbinv_nx1, before / branch | 4,215 / 4,875 | 5,015 / 5,634 | 4,282 / 4,957 |
| shbtri_nx1, before / branch | 18,269 / 19,058 | 21,484 / 22,207 | 18,530 / 19,321 |
| shdfr, before / branch | 351,338 / 144,854 | 376,058 / 145,892 | 359,706 / 149,701 |
| shodfr_bt, before / branch | 308,713 / 164,074 | 319,761 / 169,630 | 316,217 / 173,264 |

The stage cells gained their check transients but lost half their
instances to the merge: side by side on the development machine (nine
processes on eight cores), shbtri_nx1 took 82 to 100 s a corner merged
against 199 to 217 s as extracted, and shbinv_nx1 14 to 15 s against 32 to
33 s.

`.ci/run` on a clean clone of commit faac8bd, with an empty HOME, held to
cores 0 and 1 (a datasheet run of ours used cores 2 to 7 for its first 25
minutes, and one or two char runs of ours later), took 3,956 s and failed:

| Step | Wall time, 2 cores |
|---|---|
| unit tests | 332.2 s |
| device export | 131.9 s |
| gen, route, abstract | 6.9 s |
| clock length | 0.3 s |
| characterisation and drc (side by side) | 2,069.0 s |
| of which access cell drc | 1,037.0 s |
| of which router cell drc | 92.6 s |
| of which router cases drc | 250.1 s |
| signoff run (logic 315 s, spec 724 s, arcs 1,101 s and the faults 313 s among its checks) | 1,416.0 s, exit 2 |
| power-path current | not run |
| whole run | 3,956 s |

So even with the faster searches the two-core run comes to about 67
minutes with the power-path step, past the 60-minute line.

signoff's arcs check failed one item: shodfr_bt's recovery at slow, CLK
and RESET_B at 0.05 ns, where the branch's table gives 209.4 ps and signoff
finds the cell working at 79.53 ps by its own test (no glitch and under 1 %
push-out). The committed table of commit 5c8c0b9 gives 79.8 ps there.
doc/characterisation.md (A limit and its pass test) gives a scan of that
entry: by our test, which takes a clock-to-PAD delay more than 5 ps early
as a failure too, gaps from 100 to 220 ps fail and 80, 90 ps and 230 ps up
pass, so neither 79.8 ps nor 209.4 ps is the limit that our test defines.
Main keeps the characterisation and Liberty of commit 5c8c0b9 until that
is settled, and the branch waits.

A trial that probed each interpolated aim 1 ps to either side, so that one
transient could close a bracket, took more points, not fewer: shodfr_bt
173,948 at typ against 164,074, with ten refining transients against
eight, and shdfr 153,985 against 144,854 (`shoreflop char --corner typ`
on a branch of commit faac8bd, one core each beside the CI run above; the
branch was not kept). Alone on a core beside that CI run, shodfr_bt cost
3.3 ms a time point (570.6 s) and shdfr 1.9 ms (286.5 s).

### The central set on two cores, and the launch benches

`.ci/run` on a clean clone of commit 100a0a8 (the central set with the
characterisation of commit 5c8c0b9, before the timing and jitter benches),
with an empty HOME, held to cores 0 and 1, passed in 5,879 s. Runs of ours
used the other six cores for most of it, among them a whole `signoff run`
on cores 2 to 7 for 25 minutes.

| Step | Wall time, 2 cores |
|---|---|
| unit tests | 241.0 s |
| device export | 91.2 s |
| gen, route, abstract | 5.3 s |
| clock length | 0.2 s |
| characterisation and drc (side by side) | 3,885.6 s |
| of which access cell drc | 739.1 s |
| of which router cell drc | 136.2 s |
| of which router cases drc | 347.2 s |
| signoff run (logic 318 s, spec 679 s, arcs 1,182 s and the faults 410 s among its checks) | 1,594.2 s |
| power-path current | 61.5 s |
| whole run | 5,879 s |

Characterisation alone is past the 60-minute line on two cores. The row
`ci:two_cores` in `signoff/pending` carries the measured time.

The timing bench and the jitter bench of shodfr_bt (`doc/launch.md`) add
to signoff's spec check. In the `signoff run` of commit eee3fa2 on cores 2
to 7 each timing run took 5 to 8 minutes of one core (28,200 to 31,200 time
points), and signoff made seven of them; the jitter bench ran three
sessions of 10 to 12 minutes side by side (38,800 to 48,100 time points
each). That is about 80 minutes of one core more than before. The rows of
the fast corner have since been split so that the fast corner's own
conditions run once, which leaves six timing runs.

With both benches in signoff, `.ci/run` on a clean clone of commit 0612b8b,
with an empty HOME and held to cores 0 and 1, passed in 7,752 s. For its
first 20 minutes a CI run of ours held the other six cores (below), and
then the machine was otherwise idle.

| Step | Wall time, 2 cores |
|---|---|
| unit tests | 262.8 s |
| device export | 107.1 s |
| gen, route, abstract | 5.8 s |
| clock length | 0.3 s |
| characterisation and drc (side by side) | 4,122.0 s |
| of which access cell drc | 750.3 s |
| of which router cell drc | 91.8 s |
| of which router cases drc | 247.7 s |
| signoff run (logic 354 s, spec 2,840 s, arcs 2,809 s and the faults 348 s among its checks) | 3,191.2 s |
| power-path current | 62.4 s |
| whole run | 7,752 s |

signoff's spec check grew from 679 s to 2,840 s on two cores, so the launch
benches cost about 36 minutes of the two-core run.

On more cores the run fits. `.ci/run` on a clean clone of commit c4494b6
(the same benches, the fast rows already split), with an empty HOME and held
to cores 2 to 7 while the two-core run above held cores 0 and 1, passed in
2,769 s:

| Step | Wall time, 6 cores |
|---|---|
| unit tests | 149.4 s |
| device export | 50.7 s |
| gen, route, abstract | 5.3 s |
| clock length | 0.2 s |
| characterisation and drc (side by side) | 1,354.2 s |
| of which access cell drc | 302.2 s |
| of which router cell drc | 34.4 s |
| of which router cases drc | 165.8 s |
| signoff run (logic 149 s, spec 1,021 s, arcs 769 s and the faults 142 s among its checks) | 1,164.6 s |
| power-path current | 44.1 s |
| whole run | 2,769 s |

## The deeper slice with wide power paths

The slice of commit 8e5ad10 is eight core rows deep, the stage devices sit in
strap access cells with fingers of up to 2 µm, and every power-path net is
0.96 µm wide (`doc/template.md`). Wider fingers cut the MOS instances of the
extracted cells, which every simulation pays for:

| Cell | MOS instances, commit b9eb1aa | MOS instances, commit 8e5ad10 |
|---|---|---|
| shbinv_nx1 | 164 | 114 |
| shbtri_nx1 | 185 | 147 |
| shdfr | not counted | 68 |
| shodfr_bt | 199 | 145 |

shdfr's devices did not change, and its netlist of commit b9eb1aa was not
counted. shodfr_bt carries no decoupling (`doc/template.md`, Decoupling), and
char's merge of parallel fingers takes it from 145 to 86 instances, whose
clock-to-pad agrees with the extracted netlist within 0.1 ps at every corner
in the CI run below.

`.ci/run` on a clean clone of commit 8e5ad10, with an empty HOME and all
eight cores, ran for 2,778 s and stopped at signoff, whose logic, arcs and
faults checks failed; the faults' patches no longer applied to the changed
files, and the other failures stand in `signoff/pending` since. Its steps:

| Step | Wall time, 8 cores |
|---|---|
| unit tests | 243.4 s |
| device export | 67.0 s |
| gen, route, abstract | 18.5 s |
| clock length | 0.3 s |
| characterisation and drc (side by side) | 1,469.8 s |
| of which access cell drc | 295.6 s |
| of which router cell drc | 41.2 s |
| of which router cases drc | 116.1 s |
| signoff run (spec 658 s, arcs 856 s and logic 216 s among its checks) | 978.8 s |
| power-path current | not reached |

With the faults' patches brought up to date and the new misses in
`signoff/pending`, `.ci/run` on a clean clone of commit 5a2ed6f, with an
empty HOME and all eight cores, passed in 2,103 s (SIGNOFF OPEN, faults 4 of
4, arcs 214 of 217, logic 23 of 25, spec 16 of 21, the misses all pending):
unit tests 160.8 s, device export 45.6 s, gen, route and abstract 14.4 s,
characterisation and drc 1,114.6 s (access cell drc 218.9 s, router cell drc
22.9 s, router cases drc 73.5 s), signoff run 731.6 s and power-path current
35.2 s. Nothing else of ours ran on the machine during that run, while the
run of 8e5ad10 shared it for a few minutes with a test build of ours.

The unit tests of the run of 8e5ad10 grew from 123.5 s to 243.4 s with the KLayout build of the
strap cells in `tests/test_devices_straps.py` and the bank probe check's
tests. Routing the wide nets made gen, route and abstract three times
slower, 18.5 s for the four cells. The two-core run was not measured at this
step, so `ci:two_cores` keeps the time of commit 0612b8b.

## The energy check

`make check-energy` (`doc/characterisation.md`) adds one step to `make ci`:
one `signoff extract` of shbtri_nx1 and three 16-second ngspice runs side by
side. `.ci/run` ran on two clean clones of commit 0f13a60 at once, each with
an empty HOME, one held to cores 0 and 1 and the other to cores 2 to 7.
Both passed (SIGNOFF OPEN, with the misses of `signoff/pending`); nothing
else of ours ran on the machine while they ran.

| Step | Wall time, 2 cores | Wall time, 6 cores |
|---|---|---|
| unit tests | 313.9 s | 187.9 s |
| device export | 132.2 s | 59.0 s |
| gen, route, abstract | 16.2 s | 13.2 s |
| clock length | 0.3 s | 0.2 s |
| energy check | 24.4 s | 17.6 s |
| characterisation and drc (side by side) | 4,356.1 s | 1,569.9 s |
| of which access cell drc | 1,014.4 s | 431.0 s |
| of which router cell drc | 145.7 s | 93.3 s |
| of which router cases drc | 487.6 s | 230.2 s |
| signoff run (logic, spec, arcs and faults among its checks) | 3,093.8 s (310, 2,612, 2,637, 455 s) | 1,323.4 s (136, 863, 1,116, 205 s) |
| power-path current | 69.5 s | 52.3 s |
| whole run | 8,006 s | 3,223 s |

The two-core run stays past the 60-minute line, and `ci:two_cores` in
`signoff/pending` carries its time. The six-core run took 3,223 s against
2,103 s for the eight-core run of commit 5a2ed6f, most of it in
characterisation, whose six processes shared six cores with the kit's DRC.

## The wide-line space check

`make check-wide-space` (`scripts/wide_space.py`) adds one step to
`ci-drc`, which runs beside characterisation: the wide-line space rules on
the four cells and on the access cells alone and in pairs, one KLayout
Python process at a time. `.ci/run` ran on a clean clone of commit fd54219
held to cores 0 and 1, with an empty HOME. Beside it, on cores 2 to 7, ran
first `make datasheet` (about 20 minutes) and then `.ci/run` on a clean
clone of commit c4d264e, which adds only documents to fd54219 (the
datasheet's maximum rates, which the timing bench reads, are the same).
Both passed (SIGNOFF OPEN, with the misses of `signoff/pending`).

| Step | Wall time, 2 cores (fd54219) | Wall time, 6 cores (c4d264e) |
|---|---|---|
| unit tests | 142.8 s | 122.4 s |
| device export | 59.2 s | 42.2 s |
| gen, route, abstract | 7.1 s | 10.3 s |
| clock length | 0.1 s | 0.2 s |
| energy check | 11.0 s | 10.4 s |
| characterisation and drc (side by side) | 2,158.8 s | 768.2 s |
| of which access cell drc | 462.7 s | 292.2 s |
| of which wide-line space | 15.0 s | 7.9 s |
| of which router cell drc | 48.5 s | 32.0 s |
| of which router cases drc | 127.0 s | 91.6 s |
| signoff run (logic, spec, arcs and faults among its checks) | 1,302.5 s (139, 1,090, 1,109, 192 s) | 617.3 s (77, 452, 515, 101 s) |
| power-path current | 23.3 s | 24.6 s |
| whole run | 3,705 s | 1,595 s |

The new step costs 15 s on two cores, inside the DRC side of a step that
characterisation sets. The two-core run took 3,705 s, 105 s past the
60-minute line, and `ci:two_cores` in `signoff/pending` carries it. It
took less than half the 8,006 s of commit 0f13a60 (The energy check) with
the same steps but this one; that run shared the machine with a whole
six-core `.ci/run` from start to end, this one with lighter work for its
first hour only, and the two runs are not told apart further here.

## Twelve cells

The twelve cells of the plan, extrapolated from the measured costs: 4 ms a
time point for the 167 MOS fingers of an nx1 stage, 1.1 ms for the bare
flip-flop, and about 6 and 12 ms at nx2 and nx4. Tables cost about 5,000
points a cell with one input and twice that with two. A search costs about
9,000 points, as in shdfr, and a cell's searches advance together.

| Cell | Searches | Points a corner | Cost a point | Time a corner |
|---|---|---|---|---|
| shbinv_nx1 (measured) | 0 | 4,200 to 5,000 | 4 ms | 17 to 19 s |
| shbtri_nx1 (measured) | 0 | 18,300 to 21,500 | 4 ms | 69 to 80 s |
| shbnand2, shbnor2 | 0 | 10,000 each | 4.5 ms | 45 s each |
| shdfr (measured) | 36 | 326,000 to 344,000 | 1.1 ms | 346 to 366 s |
| shdfs | 36 | 330,000 | 1.1 ms | 360 s |
| shdfre | 44 | 400,000 | 1.1 ms | 440 s |
| shsdfr | 52 | 470,000 | 1.2 ms | 560 s |
| shodfr_bt (measured, merged fingers, loaded machine) | 36 | 306,000 to 313,000 | 4.2 to 4.3 ms | 1,276 to 1,331 s |
| shodfrse_bt (nx2) | 60 | 540,000 | 6.5 ms | 3,500 s |
| shodfr_bt_nx4 | 36 | 330,000 | 12 ms | 3,960 s |
| shodfrse_bt_tri_nx4 | 60 | 560,000 | 12.5 ms | 7,000 s |
| all twelve | | | | about 17,700 s |

Run as shdfr's are, the twelve cells take about five hours of one core a
corner, far beyond the 60 minutes of CI on two cores. The searches of the
registered output cells are the cost, because they run on the large stage.
What gives, in this order:

- A registered output cell's constraints are those of its flip-flop, with
  the stage behind the slave. The searches run once per flip-flop type on
  the bare flip-flop (1.1 ms a point), and each output cell checks its
  constraints at one point for the 5 ps push-out of clock-to-pad. That
  leaves about 2,200 s a corner for the bare flip-flops and about 1,500 s
  for the output cells' tables and checks.
- Constraint tables shrink from 2 × 2 to one point where signoff's check
  allows it, and the row sweep's spacing widens, about halving the searches.
- The fast corner is needed for the bank's cells only (the plan's second
  configuration), not for all twelve.
- With all three, characterisation still costs about 2 × 2,800 s plus the
  bank's fast corner, about 50 minutes on two cores. CI would then need a
  machine of four cores, or characterise only the cells whose extracted
  netlist changed and compare the rest with the committed Liberty.
