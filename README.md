# shoreflop

shoreflop generates registered BiCMOS output cells for IHP SG13G2. Each cell is
a slice as wide as one pad of the sg13g2_io ring. A CMOS flip-flop drives the
clamped full-swing BiCMOS totem pole (npn13G2 pull-up and pull-down, NMOS
interface network, clamp MOS across each base-emitter junction), and a
three-state form disables the stage. Everything runs at 1.2 V on the kit's
thin-oxide devices. An rsil ballast in Qb's emitter keeps the HBT inside its
safe operating area, and an input buffer (or the three-state gating) drives
the stage.

The generator is a Rust program. It reads the pad pitch from the kit, writes
the circuit (CDL), the Verilog model and a symbolic placement, routes the
slice on a grid with its own router, writes GDS with gds21 and a CLASS BLOCK
LEF with lef21. KLayout, with the kit's PCells, draws the devices once
(`scripts/devices.py`); the Rust code places those cells and never redraws a
device.

## Commands

Set up and run the main job (builds the generator, exports the device cells,
writes every view of the built cells under `build/` and characterises them at
typ, slow and fast into `build/lib/`):

    make

Run the tests (unit tests, the access-cell and router-cell DRC runs, the
wide-line space check of the cells and the access cells, the
cells from source, the comparison of their CLK lengths, their
characterisation, the whole sign-off and the power-path current check):

    make ci

Both take the same defaults as `.ci/run` (`PDK_ROOT`, `RUSTUP_HOME`, cargo on
`PATH`, a Python with the klayout module), so they work from a clean login.

`.ci/run` is what CI calls. It checks the tools, sets `RUSTUP_HOME` and a
`CARGO_HOME` under `build/`, runs `make ci`, prints each step's wall time and
ends with the pending list. signoff's fault runs build in copies of the
project, which keep that `CARGO_HOME`, so a copy compiles only the patched
crate again; each copy has its own target folder. `make ci` runs the kit's
DRC of the access cells and router cells beside characterisation.

Other targets: `make cells` (all views of the listed cells into
`build/views` and `build/gds`), `make views` (copies a fresh build over the
committed views in `cells/`, for a change that is meant to move them),
`make devices`, `make check-devices`, `make check-router-cell`,
`make check-router-cases` (the two drawn routing problems in
`tests/fixtures/router-cases/`, routed and through the kit's DRC),
`make check-power-cell` (a net routed with a `power NET WIDTH_NM CUTS` line:
wider lines and via arrays), `make check-wide-space` (the wide-line space
rules M1.e, M1.f, Mn.e and Mn.f on the built cells and the access cells,
`scripts/wide_space.py`: the kit's deck runs these rules with KLayout's
shielding, which passes two wide Metal1 lines 0.185 µm apart, as
`tests/test_wide_space.py` shows),
`make check-current` (the power-path current check of the cells with a
stage, about a minute of ngspice each; `doc/template.md`), `make check-clock-length` (the CLK lengths in the route
reports of the registered cells, which may differ by 0.5 µm at most),
`make budget` (the cost of one transient on the extracted stage, recorded in
`doc/budget.md`), `make sizing` (the sizing study of both stage cells, a few
minutes of ngspice, into `doc/sizing/`), `make sizing-registered` (the
balance of shodfr_bt on extracted candidates, about an hour),
`make sizing-extracted` (the same corner sweep on the extracted layouts),
`make lib` (`signoff extract` and the
three corners of `shoreflop char` side by side), `make compare` (our cells
beside the nearest cells of the kit at typ and slow, from the committed
Liberty and the kit's, into `doc/comparison.md`, a few seconds),
`make timing-bench` (writes `benches/timing_shodfr_bt.sp` again at the
datasheet's maximum rate of shodfr_bt), `make bank-probe` (eight shodfr_bt
slices and a counter through ORFS to detail route under `build/bank-probe`,
then the check that every PAD pin reaches its port, about two minutes;
`doc/bank_probe.md`), `make bank-probe-test` (the check's tests) and
`make datasheet` (char
again with the clock and PRBS7 benches, about a quarter of an hour,
`shoreflop settle` at each corner, about 20 minutes of one core a corner,
and the metered SOA benches, into `doc/datasheet.md`, whose registered
cells' table comes from the committed Liberty). `make views` also copies `build/lib/*.lib` into `lib/`.

The generator's commands are `gen`, `route`, `abstract`, `variants` and
`cells` for the layout, `size` for the sizing study (`doc/sizing.md`),
`soa`, which the SOA benches run after ngspice to pick the worst collector
current, reverse emitter-base voltage and collector-emitter voltage of Qa and
Qb over every edge (and, with `--three-state`, over the Z state), `char`,
which writes Liberty at one corner (`doc/characterisation.md`),
`settle`, which finds the PRBS7 settling rate of shodfr_bt at one corner
from one settled run and seven PRBS7 probes of the extracted cell,
`datasheet`, which builds `doc/datasheet.md` from char's and settle's
figures,
`compare`, which sets the committed Liberty beside the kit's and checks its
reading of the kit's Liberty against ngspice runs of the kit's netlist,
`clock-length`, which compares the CLK lengths of route reports,
`current`, which runs the SOA bench of a cell with a stage on a metered copy
of its extracted netlist and holds each power-path branch to its routed
wiring, `timing-bench`, which writes the timing bench of shodfr_bt,
`timing`, which the timing bench runs after ngspice to time every launch
from CLK to PAD (the settled rise and fall at the rated and half load, and
the spread of each polarity under PRBS7), and `jitter`, signoff's command
bench that races shodfr_bt against sg13g2_dfrbp_1 driving sg13g2_ebufn_2
under a 30 mV, 13 MHz ripple on VDD (`doc/launch.md`). `gen
--liberty` writes the Verilog `specify` delays from the committed typ
Liberty, at 0.15 ns input slew and the rated load.

## Tools

| Tool | Used for |
|---|---|
| Rust (cargo) | the generator; Cargo.lock is committed and builds use `--locked` |
| KLayout with the kit's SG13_dev PCells | `scripts/devices.py`, the kit's DRC deck and `scripts/wide_space.py` |
| ngspice | the sizing study, characterisation, the unit tests and the benches in `benches/` |
| `signoff` | the project's sign-off: `signoff run signoff/shoreflop.toml` |
| the ihp-sg13g2 kit under `PDK_ROOT` | devices, rules, the sg13g2_io LEF |

`signoff` is a tool the project needs and does not contain. Its last line is
the verdict, and only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF
OPEN` means that everything that failed is on the pending list
(`signoff/pending`), which CI prints last.

The plan names the crates gds21 and lef21; both are served in version
3.0.0-pre.2 and are used as they are. Liberty is read and written with
liberty-db 0.17.5 (MIT). char builds each library as a tree of Liberty
groups; liberty-db parses that tree, which checks every attribute against
the Liberty reference, writes the file with its own formatter and reads it
back. liberty-io 0.0.4 was tried first: it parses Liberty but has no writer
for its group tree (and is AGPL-3.0), so it does not serve.
`shoreflop compare` reads the kit's Liberty with liberty-db too, which
parses the standard-cell and sg13g2_io libraries of typ and slow as they
lie in the kit. lef21 parses only files, so the template
reader writes the kit's IO LEF, with its missing `END LIBRARY` line added, to
a temporary file before parsing it.

## Layout of the repository

| Path | Contents |
|---|---|
| `src/` | the shoreflop crate: cell table, circuits, floorplan, router, GDS and LEF writers, the ngspice runner, the sizing study, the SOA picker, characterisation, Liberty, the datasheet, the launch timing and jitter benches and the comparison with the kit |
| `benches/` | ngspice decks of the specification's swing, SOA and timing rows, run by signoff on the extracted cells |
| `scripts/devices.py` | kit PCells wrapped in pin-access cells, into `build/devices/` |
| `cells/NAME/` | generated and committed views: `.sym`, `.cdl`, `.v`, `.lef` |
| `lib/` | generated and committed Liberty at typ, slow and fast |
| `bank/probe/` | the bank probe: ORFS configuration, counter RTL, SDC, floorplan hooks and the PAD connection check |
| `signoff/` | sign-off configuration, the specification's locked limits, the pending list |
| `tests/cases/`, `tests/faults/` | our test inputs and the planted faults |
| `doc/` | the slice template, the sizing study and its run reports, characterisation, the datasheet, the launch timing and jitter of shodfr_bt, the comparison with the kit's cells, the budget, the review table |

GDS, extracted netlists and logs stay under `build/` and are never committed.

ngspice runs two threads unless told otherwise, and ignores OMP_NUM_THREADS.
Every run folder of ours gets a `.spiceinit` with `set num_threads=1`, and
`signoff/shoreflop.toml` passes the same line to signoff's own runs.
