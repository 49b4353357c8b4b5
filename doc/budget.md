# CI budget

CI must end within 60 minutes. This page records what the steps cost on the
development machine (8 cores, 23 GiB) and what one ngspice transient costs on
an extracted slice, so that the characterisation budget of 25 transients per
cell and corner can be checked against real figures.

## CI steps

Figures from `.ci/run` on a clean clone of commit 297903c beside the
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
