Design review
=============

The plan was read against its requirements before the project started, and twelve findings came
out of it (D1 to D12). A second reading of the plan added two cases (R1, R2), a reading of its
revised parts for lib, sweep, the spec rows and the other rivals found five more (E1 to E5), and a
reading of the report, the next release's gates and the full corner set found five more (F1 to F5),
and a reading of the rule that chooses Q1's and Q2's Nx, with a run of its 16 pairs, found two (G1, G2).
A reading of the characterisation-cost study, the flip-flop and the corner run found five (H1 to H5),
the tolerance study itself one more (T1), the first runs at the full corner set two (C1, C2), the
light-load benches one (C3), and runs with slow input edges one (C4).
These tables keep each finding with its fix and the test or run that shows it. A finding whose part
is not built yet names that part, which stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - gen and LVS read the same netlist, so a fault planted in it changes layout and schematic
       alike and LVS still passes
     - high
     - gen reads ``layout.sp``, ``layout.py`` and ``hbt.py`` (and a shared part's ``layout.sp`` and
       ``part.py``); LVS reads ``CELL.cdl``, a source of its own or, for a gate that places the
       shared driver, flattened by gen from its ``schematic.cdl`` and the driver's ``fcepd_driver.cdl``
     - covered: in ``signoff run signoff/hvlib.toml`` the faults ``fcepd_mn3_removed`` (MN3 out of
       the driver's ``layout.sp``) and ``fcepd_nx_changed`` (Q2 with Nx = 3 in the driver's
       ``part.py``, one more than the chosen pair) each fail lvs with the schematic unchanged, and
       ``nor4_fcepd_driver_mn3_removed`` (the same MN3 patch, building bc_nor4_fcepd) fails lvs in
       a second gate that places the driver
   * - D2
     - no figure fails when Q2 stays saturated or FBI1's output is cut
     - high
     - spec rows ``fcepd_q2_off`` and ``static_current``
     - the static benches of all five NAND3 rivals (``nand3_x1_static``, ``nand3_x4_static``,
       ``nand3_conv_static``, ``nand3_qc_static``, ``nand3_fcepd_static``) and of hv_aoi21_x2
       (``aoi21_x2_static``), and ``nand3_fcepd_q2``, hold the locked rows at both corners in
       ``signoff run signoff/hvlib.toml``; in its faults stage ``fcepd_mn3_removed_q2_off_fall``
       fails ``spec:nand3_fcepd_q2_off_fall`` and ``fcepd_fbi1_cut`` fails
       ``spec:nand3_fcepd_static``; the static and Q2 rows of hv_oai21_x2, hv_nor4_x2 and the three
       FC-EPD gates hold with their own benches, and ``nor4_fcepd_driver_mn3_removed_q2_off_fall``
       fails ``spec:nor4_fcepd_q2_off_fall`` with the shared driver's MN3 left out of bc_nor4_fcepd
   * - D3
     - row cells under DigiBnd and HBT blocks without it need different NWell spacings
     - high
     - one rule set, no DigiBnd anywhere (row template, DigiBnd section)
     - ``signoff run signoff/hvlib.toml`` passes drc and abutment for every row cell and drc for
       the three BiCMOS blocks, whose MOS subcells carry the same template bands, all with the full
       NW.c1/NW.d1 values; its routed check passes on the block with the three macros
   * - D4
     - conventional and QC rivals swing between about Vbe and VDD - Vbe, so 10-90% figures and
       the toggle rate see no crossing
     - high
     - levels on Y, Liberty thresholds inside the swing or a direction-only pin, a named
       own-swing toggle rate
     - covered: ``levels`` on Y of ``bc_nand3_conv`` and ``bc_nand3_qc`` at both ends, from the
       worse corner 10 ns after each edge into 0.2 pF, which the logic check judges with 0.2 pF on
       Y and the rows ``nand3_conv_own_*`` and ``nand3_qc_own_*`` hold to the point benches at both
       corners; Y has a direction only in the Liberty (``doc/library.rst``); the sweep gives the
       rails' rate as none with the swing as its reason and the own-swing rate beside it, and
       ``test_none_at_the_rails_names_a_swing_short_of_them`` (tests/test_toggle.py) checks the
       reason
   * - D5
     - characterisation, sweep, block and sign-off together overrun 60 minutes on 2 cores
     - high
     - stage budgets; ``make test`` prints each stage's wall time; the full sweep only in
       ``make study``
     - covered: README, section CI time, measured under ``taskset -c 0,1``
   * - D6
     - the hand check of Q2's Vce used Q1's voltage; the toggle hand value is off by up to 2x
     - high
     - Q2 against V(Y) with Y high, Q1 against VDD - V(Y) with Y low; 1 / (2 max(t_rise,
       t_fall))
     - covered: ``test_estimate_takes_the_slower_edge_in_either_order`` (tests/test_toggle.py),
       and at one point on the extracted FC-EPD netlist ``test_toggle_rate_against_single_edge_settling``
       and ``test_peak_vce_of_q2_is_y_high_and_of_q1_is_vdd_less_y_low`` (tests/test_sweep_point.py)
   * - D7
     - every BiCMOS point is past vce_max and BVEBO, and Ic can pass the model's range
     - high
     - every rating listed at every point, never hidden
     - covered: each HBT figure stands beside its ratings in ``build/sweep/CELL/CORNER.csv``
       (``test_each_hbt_figure_stands_beside_its_ratings``), the summary names every run past a
       rating (``test_out_of_rating_names_every_run_that_passes``, tests/test_sweepout.py), and the
       rating reader's tests read a fixture copy of the card (tests/test_ratings.py)
   * - D8
     - a toggle search can report its upper bound, measure the stimulus, or read a failed run
       as a slow one
     - high
     - both bounds first, upper bound below 1/(2.5 t_r), any simulator error is an error
     - covered: tests/test_toggle.py, a case just past each bound and
       ``test_run_that_fails_to_converge_is_an_error``, which the planted fault
       ``toggle_search_hides_failed_runs`` makes fail
   * - D9
     - toggle searches at every point take hours
     - medium
     - toggle rate at three stated supplies only, 6 to 8 bisection steps
     - covered: two bounds, a bracket of two runs around the single-edge estimate and six
       bisection steps per search (``test_bracket_starts_from_the_estimate``); ``make study``
       prints each session's runs and wall time
   * - D10
     - one long ngspice session runs out of memory
     - medium
     - one session per corner, only measured nodes saved, plots destroyed
     - covered: ``test_memory_stays_flat_over_200_points`` (tests/test_sweep_point.py), and the
       summary of ``nabix sweep`` gives each session's peak memory and its memory after the first
       and the last run
   * - D11
     - ``at`` lists and whole-library fault builds multiply sign-off time
     - medium
     - single-point spec rows; a fault rebuilds one cell or runs an own test
     - partly: ``lef_drops_obs`` runs the LEF writer's tests only, and the two layout-side faults
       rebuild ``bc_nand3_fcepd`` alone (``make cell``); the faults stage took 34 s in the
       sign-off run on the commit that adds this row
   * - D12
     - a block sized for a long net fills with tens of thousands of one-site cells
     - medium
     - die about 6 rows by 300 um, fill under 4,000 sites
     - ``make block`` gives a 343.2 x 25.2 um die with 1304 hv_fill (README, section Block); its
       stage time and sign-off's time are in the README, section CI time

Cases of the second review
--------------------------

R1 is built into ``bc_nand3_fcepd``. R2 concerns a part that is not written yet, and its rule
stands in the pending row of that part.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - id
     - case
     - rule taken into the plan
     - state
   * - R1
     - In FC-EPD nothing holds NB2 while Y is high (X high turns MP3 off, F low turns MN3 off).
       Coupling from Y's rise and MP3's leakage can lift NB2 during a long hold, and Q2 then
       turns on with more than vce_max across it. The ``fcepd_q2_off`` row looks only after Y
       falls, so it would not see this.
     - MN2 from NB2 to VSS with its gate on X, as in the other two rivals; ``fcepd_q2_off``
       limits V(NB2) after Y falls, after Y rises and through a long high hold
     - fixed: MN2 is in ``bc_nand3_fcepd``, and bench ``nand3_fcepd_q2`` holds the rows
       ``nand3_fcepd_q2_off_fall`` and ``nand3_fcepd_q2_off_hold`` (V(NB2) through a 10 us high
       hold) at both corners in ``signoff run signoff/hvlib.toml``
   * - R2
     - For conventional and QC, Y creeps towards its static level for microseconds after each
       edge, so the own-swing toggle rate depends on whether the static level comes from an
       operating point or from the first nanoseconds.
     - own levels are those reached a fixed time after each edge (10 ns at 0.2 pF), the same
       for every rival, and are printed beside the figure
     - built: ``nabix sweep`` reads the own levels from the delay point of the slowest input at
       0.2 pF and prints them beside the toggle rate at own swing in ``reports/sweep.md``

Findings on lib, sweep, the spec rows and the other rivals
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - the conventional pull-down never takes Y below 0.1 VDD, so sizing conv and QC for the
       rail-to-rail toggle rate finds no size at all, and a band of 10% of VDD around a small own
       swing would call a weak stack settled at any frequency
     - high
     - each rival is sized for the toggle rate it reports (rail to rail where Y reaches both
       rails, else at own swing); the own-swing band is 10% of that swing; one 20 um gate-width
       budget holds for the differing devices of every rival; the sizing table records the mean
       50% delay too
     - covered: ``test_small_swing_gains_nothing_from_its_own_band`` (tests/test_waveform.py)
       judges one slow waveform on a small swing, which passes a band of 10% of VDD and misses
       the band of 10% of its own swing; the sizing runs of ``bc_nand3_conv`` and ``bc_nand3_qc``
       (``benches/nand3_swing_sizing.py`` on commit b817406, tables in each block's note) size
       each for its toggle rate at own swing within the 20 um budget and record the mean delay
   * - E2
     - Q2's state taken 2 ns after Y falls through 0.1 VDD needs a crossing that conv and QC never
       make, and the missing measure stops the sweep
     - high
     - the sweep takes Q2's state 2 ns after Y falls through 50% of VDD and reports a fall that
       never crosses; FC-EPD's spec row keeps 0.1 VDD, which FC-EPD reaches
     - covered: ``test_fall_that_never_crosses_50_percent_is_reported_not_an_error``
       (tests/test_waveform.py) and ``test_output_that_never_crosses_50_percent_is_no_transition``;
       the row ``nand3_fcepd_q2_off_fall`` has its bench ``nand3_fcepd_q2``; the points of
       ``bc_nand3_conv`` and ``bc_nand3_qc`` in sign-off report Q2's state after each fall
   * - E3
     - if gen refused a placement that no longer fits a patched ``layout.sp``, the MN3 and FBI1
       faults would leave no layout and could look caught
     - medium
     - sign-off already counts a fault whose build fails as no catch; gen places such a cell
       afresh into ``build/placements``, says so, and never writes into ``cells/``
     - covered: ``test_faulted_copy_places_afresh_into_build`` (tests/test_views.py) applies the
       MN3 patch to a copy, and gen builds the block, says that the stored placement of
       ``bc_nand3_fcepd_nb`` no longer fits, and leaves ``cells/`` unchanged; in
       ``signoff run signoff/hvlib.toml`` the fault ``fcepd_mn3_removed`` builds and fails lvs
   * - E4
     - "the sweep shows Q2 saturated" under the MN3 fault is never run, because ``signoff
       extract`` refuses the faulted layout and the full sweep is not in CI
     - medium
     - the sweep's one-point mode also runs as a sign-off bench on ``$SIGNOFF_NETLIST``, and a
       fault entry with the MN3 patch fails its row
     - covered: bench ``nand3_fcepd_point`` runs ``nabix sweep --point`` in sign-off on
       ``$SIGNOFF_NETLIST``, the row ``nand3_fcepd_q2_after_fall`` holds its saturation report,
       NB2 is named in the top cell, and the fault ``fcepd_mn3_removed_q2_after_fall`` (the MN3
       patch) fails that row
   * - E5
     - specify delays that ``nabix lib`` writes into ``cells/CELL/CELL.v`` in CI's work tree are
       never compared with the committed models, so a stale model passes
     - medium
     - ``nabix lib`` writes ``build/verilog``, ``make views`` copies, and a ``[[rebuilt]]`` entry
       compares the committed models with the built ones
     - covered: the ``[[rebuilt]]`` entry with ``cells/*/*.v`` against ``build/verilog/*.v``
       in ``signoff/hvlib.toml``, and ``test_verilog_delays_are_the_typical_entries``
       (tests/test_models.py) for the rule that picks each delay; the same holds for
       ``placement.json``, which gen writes to ``build/placements``

Findings on the report, the next release's gates and the full corner set
------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - NOR4's logic unit sized by the stack rule alone lets X fall in 429 ps against the NAND3's
       152 ps, because its single nMOS also empties the pMOS stack's inner nodes, and AOI21 with
       B's pMOS at the VDD end falls twice as slowly as with it next to X
     - high
     - the single-device side is sized for the opposite stack's inner nodes (about 3 um of nMOS in
       NOR4), the device that switches alone sits next to X, and each gate's note keeps a measured
       table of X edges; NOR4's slower rise is stated as the cost of its logic unit
     - covered, with one listed miss: the logic-unit table (``benches/logic_units.py``, written to
       ``doc/logic_units.rst`` and kept in the notes of the three gates) sets the worst X edges of
       the AOI21, OAI21 and NOR4 units beside the NAND3's, with AOI21's B pMOS at the VDD end,
       OAI21's B nMOS at the VSS end, and NOR4 at 6 and 24 um of pMOS and 1 um of nMOS beside the
       drawn units; ``tests/test_logic_units.py`` holds AOI21 and OAI21 within 15% of the NAND3, B
       next to X faster than at the supply end in both, NOR4's rise in the order of its pMOS width
       and its 3 um nMOS faster than 1 um. NOR4's X fall with 3 um of nMOS is 24% above the NAND3's
       (129 against 104 ps), a listed miss in that test; its slower rise is stated as the cost of
       its logic unit in bc_nor4_fcepd's note
   * - F2
     - the Liberty of the four extra corners would be committed but neither rebuilt nor compared
       in CI, so a change in the shared driver or a new cell leaves it stale
     - high
     - CI characterises all six corners and one ``[[rebuilt]]`` entry compares every
       ``lib/*.lib``; sign-off in CI judges typ and slow, and ``make corners`` all six
     - built: ``make lib`` characterises all six corners in CI and the ``[[rebuilt]]`` entry compares
       every ``lib/*.lib`` with ``build/lib/*.lib``; ``signoff/hvlib_corners.toml`` names the four
       extra files, and ``tests/test_corners.py`` (``test_every_locked_corner_has_its_committed_liberty``,
       ``test_corner_without_a_liberty_file_fails``) holds the corner table to them
   * - F3
     - the sweep takes its supply from ``--vdd``, so typ and typ_3v3 give the same sweep, and no
       corner is swept at 2.25, 2.75 or 3.6 V
     - high
     - ``make corners`` sweeps typ, slow and fast once each, with 2.25 and 2.75 V added to the
       supplies, and each datasheet column is read at its corner's own supply, which it states
     - built: the sweep adds every locked corner's supply inside its range and finds the toggle
       rate and static current at the supplies of the corners it serves; ``nabix report`` reads each
       column at its corner's own supply, which the header states
       (``test_slow_column_is_read_at_its_own_supply``, ``test_typ_3v3_is_read_from_the_sweep_of_typ_at_3v3``
       in ``tests/test_report.py``, ``test_toggle_supplies_add_the_served_corners_inside_the_range``
       in ``tests/test_corners.py``)
   * - F4
     - at 3.6 V and -40 C the npn13G2 model stops the static, Q2 and NOR4 edge benches, V(NB2)
       through the hold comes within 2 mV of its limit, and Q1's Vcb passes BVCBO from about 3.3 V
       at slow
     - high
     - fast_3v3 stays at 3.3 V; one point of every bench and of the sweep runs at each new corner
       before the corner set lands, and a run that still stops is a listed miss that names the
       device and the time
     - built: one point of every bench and of the sweep's point ran at each new corner
       (``signoff sim signoff/hvlib_corners.toml BENCH --corner NAME``). With the kit's default trtol
       the npn13G2 model stopped five of them at 3.0 and 3.3 V (Q2 at an input edge in the FC-EPD
       AOI21 and OAI21 static benches, Q1 after a fall in the AOI21 and NOR4 Q2 benches), so
       ``signoff/hvlib.toml`` sets ``trtol=1`` for every run, sign-off's and nabix's, and all ran
       through; nabix runs a transient that still stops again with ``chgtol=1e-15`` (C2)
   * - F5
     - pending rows keyed ``hvlib:`` do not cover the run named ``hvlib_corners``, so
       ``make corners`` ends FAIL where the rows are listed
     - medium
     - rows for both runs are keyed ``hvlib*:``, and a miss at an extra corner alone
       ``hvlib_corners:``
     - built: the open arcs row of bc_nor4_fcepd at typ is keyed ``hvlib*:``, and the rows of the
       full set alone ``hvlib_corners:``, each written from the first ``make corners`` (README,
       Corners)

Findings on the shared parts' run
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - with the card's 3 mA per emitter as the bar, only Nx = 4 for both HBTs qualifies, because
       QC's Q1 peaks at 6 to 12 mA with fewer emitters; the rule then picks the slowest pair of the
       grid, and that pair passes the bar by a few percent, so a small shift leaves no pair at all
     - high
     - a pair is admitted when no HBT of any rival peaks at more collector current per emitter than
       in the pair as drawn (QC's Q1, 5.6 mA per emitter at Nx = 2); the table sets each pair's
       current per emitter beside the card's range
     - the shared-parts table (``benches/shared_parts.py``, in each BiCMOS rival's note) and
       ``tests/test_parts.py``: unequal means in both orders, a pair 1 uA per emitter past the bar
       and one at it, the worst HBT as the first and the last rival, a grid without the drawn pair
       and a rival missing from a pair
   * - G2
     - moving the driver into a shared part breaks the fault patches: the Nx patch's context no
       longer applies (a crash, which counts as no catch), a patch that writes the chosen Nx over
       itself would pass LVS, and the MN3 and FBI1 patches lose their file
     - high
     - the patches move with the parts: the Nx fault draws Q2 with one emitter more than the chosen
       pair, and the MN3 and FBI1 patches act on the shared driver's ``layout.sp`` while each fault
       still builds ``bc_nand3_fcepd`` alone
     - the faults stage of ``signoff run signoff/hvlib.toml``: ``fcepd_nx_changed`` (Q2 at Nx = 3
       against 2), ``fcepd_mn3_removed`` (four entries, one of them on bc_aoi21_fcepd), the two
       ``nor4_fcepd_driver_mn3_removed`` entries on bc_nor4_fcepd and ``fcepd_fbi1_cut``, all on
       ``parts/fcepd_driver``


Findings on characterisation cost, the flip-flop and the corner run
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - H1
     - hv_dffr_x1 with six 5 x 5 constraint tables bisected to 1 ps takes 1200 to 1650 transients
       a corner, and reltol 1e-3 alone moves a 105 ps entry by 1.8 ps, outside 1% or 1 ps
     - high
     - the tolerance bound is 1% or 1 ps, or no further than the setting before the study; the
       flip-flop's constraint tables are 3 x 3, bracketed, within 400 transients a corner
     - built in part: the tolerance study (``benches/tolerance.py``, its table in
       ``doc/library.rst``, tests in ``tests/test_tolerance.py``) runs reltol 1e-3, which moves a delay
       of hv_nand3_x4 by 4.6 ps, 2.6 times what is allowed, and stops at slow. The flip-flop's part comes with hv_dffr_x1
       (``plan:cell:hv_dffr_x1`` in ``signoff/pending``)
   * - H2
     - ``make corners`` sweeping eleven variants at three corners cannot end within 60 minutes
     - medium
     - ``make study`` also sweeps 2.25 and 2.75 V and ``make corners`` reuses the typ and slow sweeps
     - built: ``nabix sweep --missing`` lets a current sweep stand (``test_current_sweep_stands`` and
       the cases beside it in ``tests/test_corners.py``), and ``make corners`` sweeps fast once; its
       time stands in the README
   * - H3
     - the half-setup fault, built as one cell, writes its Liberty to ``build/lib/part``, so sign-off
       never sees it
     - high
     - the fault's build rewrites the copy's ``lib/`` from the measurements under ``build/lib/run``
     - not built: comes with hv_dffr_x1 (``plan:fault:libwriter_halves_setup``)
   * - H4
     - removal has no CLK to Q edge to push out, and the RN pulse width is an RN to Q edge
     - high
     - removal is the least time at which Q stays within 10% of VDD of 0
     - not built: comes with hv_dffr_x1
   * - H5
     - a scalar min_pulse_width holds at one slew only
     - medium
     - pulse widths are tables over the pin's own slew
     - not built: comes with hv_dffr_x1
   * - T1
     - the tolerance bound asks 1% of every internal energy entry, but two tight references
       (reltol 1e-5 with trtol 3, and reltol 3e-5 with trtol 1) lie 1.48 times that apart on one
       entry (bc_aoi21_fcepd, 1 pF, typ), and any change to a run's timing moves some entry of a few
       femtojoules by about 1% of itself; so every faster candidate misses on an energy entry, and
       the setting before the study stays
     - medium
     - the bound is not widened; the lib stage's budget stands open as ``plan:budget:lib`` with its
       figure. Integrating the charge on nodes of the circuit brings the energy entries within 1.10
       of what is allowed (against 134 for ``meas integ``), which a later study may build on
     - the tolerance study's table in ``doc/library.rst``
   * - C1
     - at slow_3v3 (ss, 3.0 V, 125 C) the FC-EPD gates ring into 10 fF where Y should stay low: the
       hold of bc_nor4_fcepd in state 0001 swings Y between 0.04 and 2.85 V, and bc_aoi21_fcepd and
       bc_oai21_fcepd draw about 0.59 mA from VDD in their Y-low states, so the 10 fF column of their
       tables has no settled value. With 20, 50, 100 or 200 fF the same hold of bc_nor4_fcepd settled
       through state 0001 (runs to 5 us), and every spec row, all at 0.2 pF, holds at slow_3v3
     - high
     - fixed: FBI1's pMOS and FBI2's nMOS of the shared driver are 0.78 um (19.68 um of differing
       devices), so F turns FBI2's pMOS off sooner after Y falls and FBI2's nMOS holds Y low meanwhile
       (``doc/bc_nand3_fcepd.rst``, Light loads)
     - the light-load rows of all four gates at every corner (C3), and the Liberty of every corner,
       which holds all four gates; ``nabix lib`` still leaves a cell whose hold stops at its count out
       of that corner's Liberty (``test_hold_that_stopped_at_its_count_is_unsettled``,
       ``test_unsettled_cell_is_left_out_of_its_corner_alone`` in ``tests/test_corners.py``)
   * - C2
     - at 3.0 and 3.3 V the npn13G2 model stops single transients on a timestep too small (Q1 in the
       fall of an FC-EPD gate's largest slew and load at typ_3v3 and fast_3v3, Q2 at an input edge in
       the static benches) at the kit's default trtol and chgtol
     - medium
     - ``trtol=1`` for every run in ``signoff/hvlib.toml``; a transient of nabix that still stops
       runs again alone with ``chgtol=1e-15``, and the others keep their values, so typ and slow are
       unchanged
     - ``tests/test_corners.py`` (``test_stopped_point_alone_runs_again`` and the cases beside it);
       the lib stage's log
   * - C3
     - Y rang where it should be low with no load at typ, fast, typ_3v3 and fast_3v3, and with up to
       40 fF at typ_3v3, in a race that step bounds above 1 ps skip
     - high
     - C1's fix; the light-load benches step at 1 ps
     - the light-load rows; fault ``fcepd_fbi_narrow``
   * - C4
     - the Liberty indexes input transitions up to 0.5 ns and sets no ``max_transition``, and a
       straight 100 ns ramp on A of bc_nor4_fcepd (the other inputs low, 10 fF on Y) makes Y fall,
       rise back to VDD and fall again within 0.8 ns at fast_3v3 (within 0.9 ns at typ_3v3); into
       0.2 pF, at typ, and in the other three FC-EPD gates at fast_3v3, Y crosses 50% once
     - medium
     - open: the documents say that the FC-EPD gates are characterised and meant for input
       transitions up to 0.5 ns (Library views, Tables); no bench with slow input edges and no
       ``max_transition`` are built yet (``plan:review:C4`` in ``signoff/pending``)
     - ngspice runs on the extracted netlists of commit d71832b, named in Library views, Tables; no
       bench in the repository
