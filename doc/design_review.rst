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
     - Limit Qb's current on its own path, chosen by the sizing study; rated
       load per drive; SOA rows at 1.32 V, −40 °C and 125 °C.
     - *not built*: ``soa_CELL`` benches and the worst-of picker tests
       (pending ``shoreflop:spec``).
   * - 3
     - With N1 returning to VSS, Qb's emitter-base junction is reverse-biased
       by up to VDD on every falling edge and in the Z state.
     - breaks a requirement
     - N1 returns to Y. In Z, P1 and N2 are off while N1 and Na stay on.
     - Topology: unit tests ``stage_topology_follows_the_devices_table`` and
       ``tristate_gates_p1_n1_and_n2_apart``; LVS of both cells by signoff.
       *Not built*: the reverse V_EB figure of ``soa_CELL``.
   * - 4
     - Rise and fall come from different devices, so a stage balanced at typ
       misses the mismatch limit at slow and reverses at slow_cold.
     - breaks a requirement
     - Size over typ and slow together with separate clamp delays; report
       fast and slow_cold; list a miss with its figure.
     - *not built*: the sizing study and ``timing_shodfr_bt``
       (pending ``unbuilt:study:sizing``).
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
     - Count time points, scan the log, reject delays that are not positive.
     - *not built*: comes with characterisation (pending
       ``unbuilt:char:typ_slow``).
   * - 7
     - The bank's fast Liberty was never re-simulated, and ``make corners``
       wrote over committed files.
     - breaks a requirement
     - ``signoff/shoreflop_fast.toml`` for the bank's cells; ``make corners``
       writes under ``build/corners``.
     - *not built* (pending ``unbuilt:corners:fast_bank``).
   * - 8
     - The characterisation grid did not fit the 60-minute CI limit.
     - blocks the product
     - Multi-edge benches and a counted budget of 25 transients per cell and
       corner; the real cost is measured first.
     - ``make ci`` prints each step's wall time; the cost of one transient on
       the extracted netlist is in ``doc/budget.md``.
   * - 9
     - Supply drop, not the clock tree, sets the bank's skew, and OpenSTA at
       fixed VDD cannot see it.
     - breaks a requirement
     - Decoupling in every slice; an ngspice transient of the extracted bank;
       mismatch shown at VDD ± 10 mV.
     - Decoupling: every built slice fills its HBT band with MOS capacitors
       (``gen``). *Not built*: the bank transient and
       ``shodfr_bt_mismatch_vdd``.
   * - 10
     - A plain ratio of jitter spreads against the much slower
       sg13g2_ebufn_2 hides the stage's supply sensitivity.
     - wastes the study
     - Show jitter, with the spread per unit of mean delay beside the ratio.
     - *not built*: ``jitter_shodfr_bt`` (pending ``unbuilt:proof:jitter``).

Other points
------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Test or run
   * - Names did not follow the brief, and ``--tristate`` overwrote the
       inverter's files.
     - One cell table in the source; options that match no row need
       ``--out``.
     - Unit tests ``the_plan_commands_find_their_rows`` and
       ``options_off_the_table_find_nothing``.
   * - The Pb fault stalls the output, so a 50 % measure fails and counts as
       a crash.
     - Swing read at a fixed time; a fault's build stops at its step.
     - *not built*: comes with the swing benches
       (``unbuilt:fault:pb_gate_cut``).
   * - Mixed-type and mirrored junctions of abutted slices were never
       checked.
     - An array cell of every slice type in both flips.
     - *not built* (``unbuilt:cell:slice_array``).
   * - In Z, bd floated.
     - Na stays on in Z.
     - Unit test ``tristate_gates_p1_n1_and_n2_apart`` checks the gate nets;
       the Z-state levels come with the swing and SOA benches.
   * - The device table named only Metal1 terminals.
     - Access cells bring the npn13G2 emitter (Metal2) and the MOS gates to
       Metal2 access bars, and list every metal shape as an obstruction.
     - ``make check-devices``; LVS of both cells by signoff.
   * - ORFS's macro halo and an unbalanced clock tree.
     - The bank sets its own halo and a balanced tree.
     - *not built* (``unbuilt:proof:bank8``).
   * - The 0.5 ns clock-to-pad stretch looked out of reach.
     - Kept as a stretch row.
     - *not built*: ``timing_shodfr_bt``.
