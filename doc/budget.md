# CI budget

CI must end within 60 minutes. This page records what the steps cost on the
development machine (8 cores, 23 GiB) and what one ngspice transient costs on
an extracted slice, so that the characterisation budget of 25 transients per
cell and corner can be checked against real figures.

## CI steps

Figures from `.ci/run` on a clean clone of commit ceead1c, with an empty
HOME. Each step is timed by `scripts/timed`; the cargo build of the release
binary falls in the first step that needs it.

| Step | What it runs | Wall time |
|---|---|---|
| unit tests | cargo test (release build included), Python tests | 47.0 s |
| device export | release build of the generator, `scripts/devices.py` in KLayout | 14.9 s |
| access cell drc | kit DRC of every access cell alone and of every abutted pair | 94.6 s |
| router cell drc | routing and kit DRC of the router test cell, feature check | 35.7 s |
| gen, route, abstract | shbinv_nx1 and shbtri_nx1 from source to LEF | 1.1 s |
| signoff run | `signoff run signoff/shoreflop.toml`, three planted faults included | 123.2 s |
| whole run | | 316 s |

The same run on commit 1cb3f46 took 271 s. The difference is mostly load:
during the later run a cargo test ran beside it on the same machine.

The plan's budget gives 4 minutes to the Rust build, 2 to device export and
layout, and 15 to the cells' signoff run. The measured steps sit well inside
those lines. The DRC runs use every core that KLayout finds, so on a machine
with fewer cores the two DRC steps and the signoff run will take longer.

## One transient on the extracted stage

`make budget` runs `signoff extract` for shbinv_nx1 and then
`scripts/edge_budget.sh`, which simulates one falling output edge of the
extracted netlist into the rated load of 0.5 pF. The deck is
`benches/edge_budget.sp`: a 10 ns transient with a 2 ps time step, one
ngspice session a corner, one thread.

| Corner | Devices, VDD, temperature | Wall time (three runs) | Time points | tPHL |
|---|---|---|---|---|
| typ | tt, HBT typ, 1.20 V, 25 °C | 3.58, 3.44, 3.29 s | 5014 | 453.3 ps |
| slow | ss, HBT wcs, 1.08 V, 125 °C | 3.91, 3.58, 3.40 s | 5014 | 731.6 ps |

The runs were made on the tree of commit ceead1c with the machine otherwise
idle. About 0.3 s of each run is loading the models and the netlist; the rest
is the transient, most of it in evaluating the PSP models. The cost scales
with the number of time points, so a bench that packs several edges into one
transient costs about 0.6 ms of wall time per time point on this netlist.

At 3.5 s a transient, 25 transients per cell and corner cost about 90 s, and
the twelve cells of the plan about 18 minutes a corner with typ and slow side
by side. That is above the plan's 15-minute line for characterisation, so
the benches must either keep fewer time points per edge (a coarser step where
the waveform is flat) or stay below 25 transients per cell. The
characterisation issue will take this up with its own counts.
