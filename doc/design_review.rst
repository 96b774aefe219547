Design review
=============

The plan was read against its requirements before the project started, and twelve findings came
out of it (D1 to D12). A second reading of the plan added two cases (R1, R2). This table keeps each
finding with its fix and the test or run that shows it. A finding whose part is not built yet names
the issue that brings it, and its part stands in ``signoff/pending``.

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
     - gen reads ``layout.sp``, ``layout.py`` and ``hbt.py``; LVS reads the hand-written
       ``CELL.cdl``
     - covered: in ``signoff run signoff/hvlib.toml`` the faults ``fcepd_mn3_removed`` (MN3 out of
       ``layout.sp``) and ``fcepd_nx_changed`` (Q2 with Nx = 3 in ``hbt.py``) each fail lvs with
       the schematic unchanged
   * - D2
     - no figure fails when Q2 stays saturated or FBI1's output is cut
     - high
     - spec rows ``fcepd_q2_off`` and ``static_current``
     - later: with ``bc_nand3_fcepd`` (``plan:spec:*`` rows)
   * - D3
     - row cells under DigiBnd and HBT blocks without it need different NWell spacings
     - high
     - one rule set, no DigiBnd anywhere (row template, DigiBnd section)
     - covered: ``signoff run signoff/hvlib.toml`` passes drc and abutment for hv_inv_x1, hv_tap
       and hv_nand3_x4, and drc for ``bc_nand3_fcepd``, whose MOS subcells carry the same template
       bands, all with the full NW.c1/NW.d1 values
   * - D4
     - conventional and QC rivals swing between about Vbe and VDD - Vbe, so 10-90% figures and
       the toggle rate see no crossing
     - high
     - levels on Y, Liberty thresholds inside the swing or a direction-only pin, a named
       own-swing toggle rate
     - later: with ``bc_nand3_conv`` and ``bc_nand3_qc``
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
     - later: with ``nabix sweep``
   * - D7
     - every BiCMOS point is past vce_max and BVEBO, and Ic can pass the model's range
     - high
     - every rating listed at every point, never hidden
     - later: with ``nabix sweep`` and the rating reader
   * - D8
     - a toggle search can report its upper bound, measure the stimulus, or read a failed run
       as a slow one
     - high
     - both bounds first, upper bound below 1/(2.5 t_r), any simulator error is an error
     - later: with ``nabix sweep``
   * - D9
     - toggle searches at every point take hours
     - medium
     - toggle rate at three stated supplies only, 6 to 8 bisection steps
     - later: with ``nabix sweep``
   * - D10
     - one long ngspice session runs out of memory
     - medium
     - one session per corner, only measured nodes saved, plots destroyed
     - later: with ``nabix sweep``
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
     - covered: ``make block`` gives a 309.6 x 40.32 um die with 3207 fill sites; its stage time
       and sign-off's routed check time are in the README, section CI time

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
     - fixed: MN2 is in ``bc_nand3_fcepd``, and bench ``nand3_fcepd_drive`` reads V(NB2) at most
       10 mV while Y is held high for 10 ns (schematic, typ); the long-hold limit waits for the
       spec row (``plan:spec:fcepd_q2_off``)
   * - R2
     - For conventional and QC, Y creeps towards its static level for microseconds after each
       edge, so the own-swing toggle rate depends on whether the static level comes from an
       operating point or from the first nanoseconds.
     - own levels are those reached a fixed time after each edge (10 ns at 0.2 pF), the same
       for every rival, and are printed beside the figure
     - not built yet (``plan:command:sweep``)
