Design review table
===================

This table tracks every finding of the design review of the shoreflop plan
and of the later review cases. A row stays here after it is fixed, with the
test or run that now covers it. Rows marked *not built* name a test that
does not exist yet; each of them also has a row in ``signoff/pending``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The LV MOS PCells put source and drain strips off the 0.48 µm grid and
       narrower than a Via1 landing, gates have no Metal1, and the npn13G2
       terminals admit no common grid. Via landings on neighbouring nodes
       break the Metal2/Metal3 spacing, and stacked vias or one-node jogs fall
       below the minimum area.
     - blocks the product
     - ``scripts/devices.py`` wraps every device in a pin-access cell with
       Metal2 access bars on the grid. The router's rule table refuses
       conflicting landings, orients them and stretches short pieces.
     - ``make check-devices`` (each access cell alone and every pair
       abutted, kit DRC); ``make check-router-cell`` (the router test cell
       with a stacked via, a one-node jog, three nets' stacked vias meant as
       an L-shaped cluster and a six-finger PMOS, kit DRC, then
       ``scripts/router_cell_features.py``); router unit tests, among them
       ``stacked_via_gets_a_metal2_piece_of_minimum_area`` and
       ``l_shaped_cluster_of_three_nets_vias_routes_clean``. Listed miss:
       in the test cell the three stacks never form the L (one of them moves
       a column left in every net order), although the L meets the rules.
   * - 2
     - P1 drives bu to VDD while the output is low, so Qb's collector current
       peaks well above 3 mA per emitter. The SOA figure was judged only at
       the lowest-current corners.
     - breaks a requirement
     - An rsil emitter ballast (0.5 µm wide, 11 µm long in shbinv_nx1, its
       length chosen by the sizing study as the shortest that keeps Qb at or
       under 2.7 mA at every stress point) between Qb's emitter and the
       output, in circuit and layout. Rated load per drive. The SOA rows run
       at 1.32 V, −40 °C and 125 °C on typ, slow and fast devices, because
       the fast corner is now a corner of ``signoff/shoreflop.toml``.
     - ``soa_shbinv_nx1`` and ``soa_shbtri_nx1`` (``benches/``), judged by
       the rows ``shbinv_nx1_ic`` and ``shbtri_nx1_ic`` on the extracted
       layouts; the picker's unit tests in ``src/soa.rs``
       (``greater_device_wins_in_both_orders``,
       ``greater_edge_wins_in_both_orders``,
       ``limits_are_judged_just_either_side``); the stress-point table of
       the sizing runs in ``doc/sizing/``.
   * - 3
     - With N1 returning to VSS, Qb's emitter-base junction is reverse-biased
       by up to VDD on every falling edge and in the Z state.
     - breaks a requirement
     - N1 returns to Y. In Z, P1 and N2 are off while N1 and Na stay on.
       N1 alone lifts bu only to a threshold below a line held high, which
       left Qb reversed by 0.72 V at slow and −40 °C (``signoff sim`` of
       ``soa_shbtri_nx1`` on an intermediate layout without the gate, see
       ``doc/sizing.md``), so the three-state stage also turns Pb on in Z
       (its gate is ``!(d1 | TE_B)``).
     - Topology: unit tests ``stage_topology_follows_the_devices_table`` and
       ``tristate_gates_p1_n1_and_n2_apart``; LVS of both cells by signoff.
       The rows ``shbinv_nx1_veb`` and ``shbtri_nx1_veb`` judge the largest
       reverse V_EB of ``soa_CELL`` over both edges and, for shbtri_nx1, over
       the Z state with the output forced low and back high.
   * - 4
     - Rise and fall come from different devices, so a stage balanced at typ
       misses the mismatch limit at slow and reverses at slow_cold.
     - breaks a requirement
     - The sizing study (``shoreflop size``) balances typ and slow together,
       with the P1 width and the skew of the clamp chain as knobs. The two
       knobs move both corners almost alike, so the study centres them about
       zero instead; fast, slow_cold, fs and sf are reported beside them.
     - The balance and corner tables of ``doc/sizing/shbinv_nx1.md`` and
       ``doc/sizing/shbtri_nx1.md``; for shodfr_bt, whose flip-flop and
       wiring move the balance by tens of picoseconds, the study balances
       the extracted cell (``shoreflop size --registered``,
       ``doc/sizing/shodfr_bt.md``). ``timing_shodfr_bt`` judges the
       mismatch rows of shodfr_bt at typ, slow and fast (``doc/launch.md``):
       +6.4 ps at typ and −5.9 ps at slow at the rated load pass. *Not met*:
       +29.7 ps at typ and +40.5 ps at slow at half the rated load, and
       −24.3 ps on fast devices at 125 °C, each in its own pending row.
   * - 5
     - Commands wrote into the committed paths, so ``[[rebuilt]]`` compared
       each view with itself.
     - breaks a requirement
     - ``make cells`` writes under ``build/views`` and ``build/gds``;
       ``[[rebuilt]]`` compares the symbolic layout, CDL, Verilog and LEF with
       ``cells/``.
     - ``signoff run`` check ``rebuilt``, and the fault
       ``tests/faults/lef_pin_moved.patch``, which moves pin A in the
       committed LEF of shbinv_nx1 and must fail ``rebuilt``.
   * - 6
     - An aborted ngspice transient prints zero delays and exits 0.
     - breaks a requirement
     - char counts each transient's time points against the rows it wrote
       and checks its stop time, scans the log, requires settled levels
       before every edge and rejects delays and slews that are not positive.
     - ``inconsistent_initial_condition_fails_char`` runs char's whole
       session on ``tests/cases/char/inconsistent_ic/`` and must fail; the
       unit tests ``an_aborted_transient_fails_although_its_waves_look_whole``,
       ``a_delay_that_is_not_positive_fails``,
       ``garbled_or_short_wave_files_fail`` and
       ``time_point_lines_are_read_strictly`` in ``src/char.rs``; the
       runner's ``aborted_log_fails_although_its_measures_look_well_formed``
       and ``inconsistent_initial_condition_fails_the_run`` in
       ``src/spice.rs``.
   * - 7
     - The bank's fast Liberty was never re-simulated, and ``make corners``
       wrote over committed files.
     - breaks a requirement
     - The fast corner is a corner of ``signoff/shoreflop.toml`` and char
       writes Liberty at typ, slow and fast for every cell there, so
       signoff's liberty and arcs checks re-simulate all three. char writes
       under ``build/lib``, and ``[[rebuilt]]`` compares that with ``lib/``.
     - liberty and arcs at every corner in ``signoff run``; ``rebuilt`` on
       ``lib/*.lib``. *Not built*: the bank's own configuration and
       ``make corners`` (pending ``unbuilt:corners:fast_bank`` and
       ``unbuilt:corners:make_corners``).
   * - 8
     - The characterisation grid did not fit the 60-minute CI limit.
     - blocks the product
     - One transient a load carries every index slew for both edges (and
       the TE_B arcs), with a 100 ps maximum step between edges. Each cell
       has a ceiling of time points per corner.
     - ``make ci`` prints the characterisation step's wall time and char
       prints each cell's transients and time points; the unit test
       ``time_points_past_the_ceiling_fail``; every typ run compares one
       delay with a 1 ps-step run (``fine_step_comparison_holds_half_a_picosecond``
       for the bound); the figures and the extrapolation to twelve cells
       are in ``doc/budget.md``.
   * - 9
     - Supply drop, not the clock tree, sets the bank's skew, and OpenSTA at
       fixed VDD cannot see it.
     - breaks a requirement
     - Decoupling in every slice; an ngspice transient of the extracted bank;
       mismatch shown at VDD ± 10 mV.
     - Decoupling: every built slice but shodfr_bt fills its HBT band with
       MOS capacitors (``gen``). shodfr_bt takes none until the bank
       transient shows that fill moves PAD's arrival, since every extracted
       finger slows its searches. ``shodfr_bt_mismatch_vdd`` (stretch) is met, 7.7 ps at
       1.19 V and 5.2 ps at 1.21 V (``doc/launch.md``). *Not built*: the bank
       transient.
   * - 10
     - A plain ratio of jitter spreads against the much slower
       sg13g2_ebufn_2 hides the stage's supply sensitivity.
     - wastes the study
     - Show jitter, with the spread per unit of mean delay beside the ratio.
     - The stretch rows ``shodfr_bt_jitter_ratio`` and
       ``shodfr_bt_jitter_per_delay`` of the locked limits, both printed by
       ``jitter_shodfr_bt`` (``shoreflop jitter``, ``doc/launch.md``): 0.296
       and 0.619 at typ, both met. Unit tests of ``src/launch.rs`` (the edge
       finder on a known wave, a glitch, a wrong capture, a schedule off the
       clock, the worse polarity in either order, too few edges of either
       polarity) and of ``src/jitter.rs`` (both ratios with the polarities
       swapped, a kit cell the netlist lacks).

Cases of the second plan review
-------------------------------

Five cases found by reading the plan, each tried against the design as it
stands. Parts that are not built carry the rule in their pending row.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - Outcome
     - Test or run
   * - 1
     - OpenSTA gives every slice of the bank one Liberty delay at an ideal
       supply, so supply drop (about 3 ps per mV) never shows in the skew
       check, and the ngspice bank run had no limit.
     - Not built. The ngspice bank transient with the straps' and grid's
       resistance is to hold the same 10 ps (typ) and 15 ps (slow) limits,
       on the spread with all eight switching and on each slice's shift
       between switching alone and together.
     - *not built* (``unbuilt:proof:bank8``).
   * - 2
     - The scan output cells had PAD as their only output, so with
       TE_B = 1 the next cell's SCD sees Z and the chain breaks.
     - Not built. shodfrse_bt and shodfrse_bt_tri_nx4 get a buffered Q on
       the inner edge that does not depend on TE_B, in every view.
     - *not built*: a two-cell scan chain bench with TE_B = 1
       (``unbuilt:cell:shodfrse_bt``, ``unbuilt:cell:shodfrse_bt_tri_nx4``).
   * - 3
     - The locked rows cover three cells, so five later cells with a stage
       could pass sign-off at any current or mismatch.
     - Not built. Each of them gets the swing and SOA rows, and each
       registered one the mismatch rows, in ``signoff/shoreflop.toml`` in
       the issue that builds it.
     - *not built* (the ``unbuilt:cell`` rows of the five cells).
   * - 4
     - The SOA rows ran on typ and slow devices only, while fast devices
       are the likely worst case for Qb's current.
     - Fixed. The fast corner (ff, bcs, 1.32 V, −40 °C) is a corner of
       ``signoff/shoreflop.toml``, so the ``_ic`` and ``_veb`` rows run at
       1.32 V, −40 °C and 125 °C on typ, slow and fast devices. The worst
       point of both stage cells is fast devices at −40 °C.
     - ``shbinv_nx1_ic``, ``shbinv_nx1_veb``, ``shbtri_nx1_ic``,
       ``shbtri_nx1_veb`` in ``signoff run``.
   * - 5
     - A setup found by bisection to the capture boundary lets the latch
       resolve late, so PAD launches late while timing shows zero slack.
     - Fixed. Setup, hold and recovery pass only with clock-to-output
       within 5 ps of its early-data value, removal only without a glitch
       over 10 % of the swing, for shdfr (output Q) and shodfr_bt (output
       PAD), and the datasheet states both definitions beside the registered
       cells' table.
     - ``push_out_within_five_picoseconds_passes`` (4.9 ps passes, 5.1 ps
       fails), ``a_wrong_value_fails_whatever_its_delay`` and
       ``a_glitch_over_a_tenth_of_the_swing_fails`` (removal: 9 % passes,
       11 % fails) in ``src/flop.rs``; the constraint tables of shdfr and
       shodfr_bt come from these tests and pass signoff's arcs check at
       every corner; ``registered_rows_give_the_mismatch_and_the_current_limit``
       in ``src/datasheet.rs``.

Later findings of the second round
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - Outcome
     - Test or run
   * - 16
     - The rise ends through P1 and Pb in series, so at the rate where the
       output just reaches 90 % the delay moves with the data pattern.
     - Partly built. The datasheet's maximum rate is the highest bit rate
       at which a PRBS7 pattern moves the delay by at most 2 ps peak to peak
       for each polarity, or the current limit if lower, and it names which
       sets it; the 90 % rate stands beside it.
     - ``make datasheet`` (``doc/datasheet.md``); the unit tests
       ``spread_just_past_the_limit_fails_the_rate``,
       ``the_rate_needs_every_longer_period_to_pass_in_either_order``,
       ``a_grid_that_never_or_always_passes_fails`` and
       ``spread_takes_the_worse_polarity_in_either_order`` in
       ``src/datasheet.rs``. ``timing_shodfr_bt`` runs PRBS7 at the
       datasheet's maximum rate of shodfr_bt, and our row
       ``shodfr_bt_pattern_spread`` holds its spread to 2 ps at every
       corner (0.71 ps at most, ``doc/launch.md``); the unit tests of
       ``src/timing.rs`` (an ideal cell with a known memory, a cut run,
       the committed deck against the generator) and
       ``prbs7_repeats_after_127_bits_with_the_runs_of_a_maximal_sequence``.
   * - 17
     - bu, bd and the Y branches carry most of the load's charge but were
       routed at minimum width with one cut.
     - Fixed. ``shoreflop current`` runs the SOA bench on a copy of the
       extracted cell with a 0 V meter at every stage terminal on bu, bd,
       eb, the output and the supplies, and holds each branch, and each
       net's shared wiring, to the least element that the route report
       gives the net, at half the process specification's densities and the
       datasheet's maximum rate on fast devices at 1.32 V. One Via2 cut on
       the output was past its rating in both stage cells, so the output of
       every stage cell is routed with two cuts a via; the datasheet's
       maximum rate takes the same metered figures.
     - ``make check-current`` in ``make ci`` (shbinv_nx1, shbtri_nx1 and
       shodfr_bt); the unit tests of ``src/current.rs`` (a single-cut bd
       carrying 0.66 mA fails, unequal branches in both orders, a branch
       at 0.999 and 1.001 of its limit, garbled and missing inputs, the
       output branch against C·V·f) and of ``src/wiring.rs``. *Not rated*: the contacts and
       cuts inside the device access cells, and the Z-state windows.
   * - 18
     - A scan cell with set and reset needs about twenty constraint
       searches, far over a budget of 25 transients at five each.
     - Built for shdfr. The budget counts time points per cell and corner,
       with long steps between edges checked against a 1 ps run. shdfr's
       36 searches (setup, hold, recovery, removal, pulse widths) share one
       row-sweep transient and then seven or eight refining transients,
       each carrying the next step of every open search.
     - char prints each cell's time points and transients per corner;
       ``every_table_entry_has_a_search`` and
       ``every_cycle_returns_to_its_start`` in ``src/flop.rs``;
       ``doc/budget.md`` records the cost with the two-core CI run and the
       extrapolation to twelve cells. shodfr_bt's 36 searches run at the
       lightest load on a netlist with merged fingers and cost about 310,000
       points a corner; the registered cells with a stage form a Liberty
       library of their own, characterised in parallel with the rest.
       *Not met*: the two-core CI run is past 60 minutes: 5,879 s on a
       clean clone of commit 100a0a8, characterisation alone 3,886 s
       (``doc/budget.md``, Two cores), in the pending row
       ``ci:two_cores``. The faster searches of commits 2f7a908, 043dfe9
       and faac8bd (about 145,000 to 173,000 points a corner for the
       flip-flop cells) brought a two-core run to 3,956 s, still past, and
       their Liberty failed signoff's arcs check at shodfr_bt's recovery at
       slow; main keeps the characterisation of commit 5c8c0b9. *Weakness*: the capture test fails
       an output more than 5 ps early, which splits that recovery entry
       into passing and failing spans; the committed 79.8 ps stands below
       a failing span (``doc/characterisation.md``, A limit and its pass
       test).
   * - 20
     - Matching the CLK wire is worth almost nothing, while set and reset
       gating moves clock-to-Q by 78 to 114 ps in the kit's own cells, so
       mixed types would not launch together.
     - Partly built. shdfr and shodfr_bt share the clock buffer, the slave
       with both the reset gate (S2) and the set gate (F2, its set input
       tied to VSS), and the output inverter (O1 in shdfr, B1 in shodfr_bt,
       the same device). Every registered cell routes CLK to 48 µm within
       0.25 µm. A registered cell with a stage keeps its flip-flop at fixed
       columns and routes it first, so the stage cannot move its wiring.
     - ``registered_stage_takes_the_slave_and_drives_pad``,
       ``flip_flop_topology`` and
       ``flip_flop_captures_holds_and_resets_in_ngspice`` in
       ``src/circuit.rs``; ``make check-clock-length`` and the unit tests
       of ``src/clock.rs``; signoff's lvs and logic on both cells. *Not
       built*: the cross-type bench, which needs a second registered cell
       type with a stage (``unbuilt:cell:shodfrse_bt``). The flip-flop's
       wiring still differs between shdfr and shodfr_bt, because the
       placement of the bare flip-flop pairs its devices differently.
   * - 21
     - The first stage was 3.3 to 4 times slower than sg13g2_buf_16 on the
       same load, and the sizing had only a balance objective.
     - Partly built. The stage cells were sized for speed after balance
       (``doc/sizing.md``). ``shoreflop compare`` sets every built cell
       beside the kit's nearest cells at typ and slow
       (``doc/comparison.md``): shodfr_bt takes 798.1 ps from CLK to PAD at
       typ against 559.1 ps for sg13g2_dfrbp_1 driving sg13g2_buf_16 into
       the same 1 pF.
     - The unit tests of ``src/compare.rs``: the kit's own table value at a
       grid point and within 1 % between points, ``nokit``, missing and
       garbled Liberty, the slower edge in either order, and sg13g2_buf_16
       and sg13g2_ebufn_2 simulated from the kit's netlist with char's
       method within 15 % of the kit's Liberty. *Not met*: the speed; the
       faster launch waits on the balance over the load.

Findings of the third round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - Outcome
     - Test or run
   * - 23
     - The datasheet's maximum rate of shodfr_bt was 201 Mb/s at every
       corner, set by the current rating of its PAD net, while the stage
       settles PRBS7 several times faster.
     - Partly built. The slice is eight core rows deep. The stage devices'
       access cells bring their terminals out on straps that take a landing
       of 1.7 µm, and every power-path net of the three cells with a stage
       is drawn 0.96 µm wide with six-cut arrays (eb 0.6 µm with three).
       The stage's own supply terminals route to supply taps over the rails
       as nets of their own. The current limits rose from 362, 374 and
       201 Mb/s to 1,155, 1,196 and 587 Mb/s for shbinv_nx1, shbtri_nx1 and
       shodfr_bt (``doc/datasheet.md``). *Not met*: settling sets the
       maximum rate only at slow in the two stage cells. Current still sets
       it at typ and fast there, and at every corner in shodfr_bt, where the
       stage's VDD connection runs on Metal1 (``open:shodfr_bt:rate``).
       Wires of 1 µm and wider found no route to every terminal.
     - ``make check-current`` in ``make ci``; the "Set by" columns of
       ``doc/datasheet.md``; ``shoreflop route`` reads each route report
       back against the cell's power lines and fails on a row short of its
       line; the unit tests ``one_cut_short_of_the_table_fails``,
       ``wiring_that_meets_its_table_passes`` and
       ``a_power_net_without_wiring_fails`` in ``src/wiring.rs``,
       ``just_past_a_rating_fails_and_just_under_passes`` in
       ``src/current.rs``, and the tap tests in ``src/layout.rs``;
       ``make check-power-cell`` with a net 1.4 µm wide and arrays of twelve
       cuts; ``make check-devices`` on the strap cells and the tests of
       ``tests/test_devices_straps.py``.
   * - 27
     - Widening PAD, Y and the emitter wiring alone hands the limit to VSS,
       VDD, bd and bu. In the bank the block router joins each PAD pin to its
       port with a default 0.2 µm wire that no check rates.
     - Partly built. Every power-path net is widened together, and the
       stage's supply terminals are rated on their own wiring (VDD@stage and
       VSS@stage) rather than on the least wire of the whole supply net. The
       bank probe with eight of the deeper slices still connects every PAD
       pin, with 0.2 µm wires. *Not built*: the bank's wide rule for the PAD
       nets and our rating of that wire, which come with the bank
       (``bank8``).
     - ``a_wide_output_hands_the_limit_to_a_narrow_supply`` in
       ``src/current.rs`` (a route report with the output and the stage's
       nets wide and VSS at minimum width names VSS);
       ``make bank-probe`` (``doc/bank_probe.md``) and the 18 tests of its
       check, which ``make test`` runs.

Other points
------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Test or run
   * - shbinv_nx1, shbtri_nx1 and shodfr_bt broke M1.e inside each
       npn13G2 access cell: the substrate ring's Metal1 bar stood 0.185 µm
       below the base strap, both lines wider than 0.3 µm, over a run of
       1.95 µm (3.8 µm in the two-emitter cell). The kit's deck passed it.
     - The ring's contacts, and the bar over them, keep M1.e's 0.22 µm
       below the base strap; the access cell refuses a placement where they
       can't.
     - ``make check-wide-space`` (``scripts/wide_space.py``, M1.e, M1.f,
       Mn.e and Mn.f without shielding) on the four cells and the access
       cells, in ``make ci``; it finds the issue's six markers on the cells
       of 96b06e4 and none now. Its unit tests are in
       ``tests/test_wide_space.py``.
   * - shbtri_nx1's A-to-Y rise_power at 0.4 ns was negative: the first
       disable edge's pull ran inside that edge's energy window.
     - An energy window ends where a pull starts; a disable edge takes no
       energy.
     - ``no_pull_runs_in_an_energy_window_of_any_schedule``;
       ``make check-energy``.
   * - Names did not follow the brief, and ``--tristate`` overwrote the
       inverter's files.
     - One cell table in the source; options that match no row need
       ``--out``.
     - Unit tests ``the_plan_commands_find_their_rows`` and
       ``options_off_the_table_find_nothing``.
   * - The Pb fault stalls the output, so a 50 % measure fails and counts as
       a crash.
     - Swing read at a fixed time (10 ns after each edge); a fault's build
       stops at its step.
     - The fault ``tests/faults/pb_gate_cut.patch`` (built with
       ``make cells``, no characterisation) must fail ``shbinv_nx1_voh``.
   * - Mixed-type and mirrored junctions of abutted slices were never
       checked.
     - An array cell of every slice type in both flips.
     - *not built* (``unbuilt:cell:slice_array``).
   * - In Z, bd floated.
     - Na stays on in Z.
     - Unit test ``tristate_gates_p1_n1_and_n2_apart`` checks the gate nets;
       ``soa_shbtri_nx1`` prints Qa's reverse V_EB in Z with the output
       forced to each rail.
   * - Two of forty random routing problems drawn at review failed, both
       with two terminals of one net on neighbouring nodes: one left a
       0.16 µm Metal1 notch between a pad and its own wire (M1.b), the other
       could not route Metal3 pads on diagonal neighbours.
     - The router bridges fixed shapes of one net that stand closer than the
       space, with an outline check that refuses a bridge leaving a neck or
       notch, and treats terminals already joined by fixed metal as one.
     - ``make check-router-cases`` routes both (``tests/fixtures/router-cases/``)
       and runs the kit's DRC, zero errors each; router unit tests for
       diagonal same-net pads and a pad beside its own wire. The other 38
       of that draw were not rerun here.
   * - The device table named only Metal1 terminals.
     - Access cells bring the npn13G2 emitter (Metal2) and the MOS gates to
       Metal2 access bars, and list every metal shape as an obstruction.
     - ``make check-devices``; LVS of both cells by signoff.
   * - ORFS's macro halo and an unbalanced clock tree.
     - The bank sets its own halo and a balanced tree.
     - *not built* (``unbuilt:proof:bank8``).
   * - The 0.5 ns clock-to-pad stretch looked out of reach.
     - Kept as a stretch row.
     - ``shodfr_bt_delay`` in ``timing_shodfr_bt``: 0.798 ns at typ,
       missed (``doc/launch.md``).
