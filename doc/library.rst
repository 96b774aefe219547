Library views
=============

``nabix lib`` characterises every cell on the netlist that ``signoff extract`` writes
(``build/extracted/CELL.spice``), with the kit's models at the corners of both locked files, and
writes one Liberty file per corner and the Verilog models with their delays. ``make views`` copies
them to ``lib/`` and ``cells/CELL/``, where sign-off's rebuilt check holds them to the built ones.

========  =======  ======  =====  ============================================
corner    process  VDD     temp   resistors, capacitors, HBTs
========  =======  ======  =====  ============================================
typ       tt       2.5 V   25 C   typical
slow      ss       2.25 V  125 C  worst case (``res_wcs``, ``cap_wcs``, ``hbt_wcs``)
fast      ff       2.75 V  -40 C  best case (``res_bcs``, ``cap_bcs``, ``hbt_bcs``)
typ_3v3   tt       3.3 V   25 C   typical
slow_3v3  ss       3.0 V   125 C  worst case
fast_3v3  ff       3.3 V   -40 C  best case
========  =======  ======  =====  ============================================

typ and slow stand in ``signoff/hvlib.limits.toml`` and the other four in
``signoff/hvlib_corners.limits.toml``. Both files are locked, so the characteriser and sign-off
cannot disagree on them, and a corner name that neither file holds ends ``nabix lib`` with exit 2.
CI characterises all six, because a committed Liberty file that CI does not rebuild goes stale
unseen, and its sign-off judges typ and slow. ``make corners`` signs off all six.

Every run takes the solver options of ``signoff/hvlib.toml``'s ``[spice]`` table (``trtol=1``), which
sign-off adds to each of its own runs, after ``method=gear reltol=1e-4``.

Functions
---------

``nabix lib`` takes each cell's function from its Verilog model, in one of three forms:

- one gate primitive (``not``, ``buf``, ``and``, ``nand``, ``or``, ``nor``) that joins the one output to
  every input, as in hv_inv_x1 and hv_nand3_x4;
- one ``assign`` of an expression to the one output, with ``!``, ``~``, ``&``, ``^``, ``|`` and
  parentheses over the inputs, as in hv_aoi21_x2 (``assign Y = !((A1 & A2) | B);``);
- constants (``1'b0``, ``1'b1``) on every output of a cell without inputs, which is a tie (hv_tie).

An expression is read with Verilog's precedence (``!`` and ``~``, then ``&``, ``^`` and ``|``). Liberty
ranks ``^`` above ``&``, so the Liberty function puts every operator group in parentheses
(``!((A1&A2)|B)``). A model is refused, with its file named, when an expression does not parse, reads a
name that is not an input, reads an output, or holds a constant beside inputs, when an output has two
drivers or none, when more than one output follows the inputs, and when an input never switches the
output. Sign-off's logic check holds the transistors to both the Verilog and the Liberty function.

Tables
------

Delays are taken from 50% of VDD at the input to 50% at the output, and transitions from 10% to
90%. The input is a straight ramp, as sign-off simulates, and the index of input transition is its
10-90% time. Each table is 5 x 5 over input transition and output load, with loads scaled to the
drive.

===============================  =====  =========================================  ==========
cells                            drive  load index (pF)                            typical
===============================  =====  =========================================  ==========
hv_inv_x1, hv_nand2_x1,          x1     0.005, 0.01, 0.02, 0.05, 0.1               0.02
hv_nand3_x1
hv_aoi21_x2, hv_oai21_x2,        x2     0.01, 0.02, 0.04, 0.1, 0.2                 0.04
hv_nor4_x2
hv_buf_x4, hv_nand3_x4,          x4     0.01, 0.05, 0.2, 0.5, 1.0                  0.2
bc_nand3_fcepd, bc_aoi21_fcepd,
bc_oai21_fcepd, bc_nor4_fcepd
===============================  =====  =========================================  ==========

The drive is the suffix of the cell's name (``_x1``, ``_x2``, ``_x4``). A cell without one, which is an
HBT block, takes the x4 grid, and a suffix with no grid (``_x3``) stops ``nabix lib`` with the model's
file named. The x2 grid is the x1 grid doubled, so a cell with twice the unit drive sees the same span
of output edges as x1 does, and its largest load (0.2 pF) lies between those of x1 (0.1 pF) and x4
(1 pF).

Input transitions are 0.02, 0.05, 0.1, 0.2 and 0.5 ns for every cell. Each point is one transient in
which the switching input rises and then falls, so both output edges come from one run. The other
inputs sit at the state that lets the pin switch the output. Where more than one such state exists,
each table entry is that of the slowest state. A NAND, a buffer and an inverter have one state per pin, and B
of hv_aoi21_x2 and bc_aoi21_fcepd has three (A1 A2 at 00, 01 and 10), as B of the OAI21 pair has (A1 A2 at
01, 10 and 11). Each input of a NOR4 has one state, the other three low. A pin that switches the output one way in some
states and the other way in others gets ``timing_sense : non_unate``.

The FC-EPD gates are characterised and meant for input transitions up to 0.5 ns, the largest index.
The Liberty sets no ``max_transition``, so a flow does not flag a slower net at their inputs. With a
straight ramp of 100 ns from 0 to VDD (80 ns from 10% to 90%) on A, B = C = D low and 10 fF on Y,
bc_nor4_fcepd's Y falls, rises back to VDD and falls again within 0.8 ns at fast_3v3; into 0.2 pF it
falls once. bc_nand3_fcepd (C, with A = B = 1), bc_aoi21_fcepd (B with A1 low and A2 high, A1 with A2
high and B low) and bc_oai21_fcepd (B with A1 high and A2 low, A1 with A2 low and B high) cross 50%
once on both edges, into 10 fF and 0.2 pF, at fast_3v3. These runs were made with ngspice at a 1 ps
step bound on the extracted netlists of commit d71832b; no bench in the repository holds them. At a
5 ps bound the same bc_nor4_fcepd run gives three crossings within 0.9 ns at typ_3v3 and one at typ
(2.5 V). A net slower than 0.5 ns, such as one from a pad or an RC filter, should reach an FC-EPD
input through a cell whose output transition at that net's load is within 0.5 ns in the Liberty.

Each edge has a window of its own, taken from a first estimate at the largest transition and load:
1.5 times the time the slowest edge needs to settle within 1% of VDD, plus 1 ns. The output must
have settled within 2% of its rail by the end of each window, or the cell fails. FC-EPD's rising
edge is slow to finish, because FBI2 lifts Y from VDD - Vbe to VDD, so its rise transition at 1 pF
is about 15 ns at typ and its window 64 ns.

Power and capacitance
---------------------

- Internal energy (``rise_power``, ``fall_power``, in pJ) is the energy drawn from VDD during the
  edge, less the leakage over the window and, on a rising output, less C_L VDD^2. An entry can be
  negative, because the input's charge flows back into VDD through the pMOS gates.
- Leakage is the VDD current at an operating point in each input state, times VDD, in pW. Each
  solve starts with the output's node set to the rail that the state drives, and must end there.
  Y and F of FC-EPD form a latch, and at slow the solve of state 111 still lands on its balance
  point (Y at 0.86 V, 0.19 mA). For such a state the leakage comes from a transient that starts
  from 0 V, ramps the supply and inputs up in 100 ns, holds the last state until 1 us and then each
  state for 2 us, averaging the current over the last 100 ns of each hold. Only a state that a
  solve misses is taken from the hold, because a static CMOS stack's inner nodes are still
  settling after 2 us (hv_nand3_x4 draws 169 pA in state 011 then, against 0.37 pA at its
  operating point), and sign-off compares the Liberty with operating points.
- The solve of bc_nor4_fcepd at typ finds no operating point at all in some states (ngspice stops
  with a timestep too small after gmin and source stepping fail), so every state of that cell and
  corner is taken from the hold, and ``nabix lib`` says so in its log. Any other failure of the
  solve stops the cell.
- Sign-off leaves out the states whose operating point it loses, and says so in a note
  (bc_nand3_fcepd, state 111 at slow, and bc_nand3_qc, state 111 at typ, where its solve ends at
  Y = 0.14 V above the stated 0.07 V). Both entries stand open in ``signoff/pending`` with a 'tool:'
  reason. ``test_leakage_of_qc_matches_a_long_hold`` holds QC's entry (20.1 pW) to a 200 us hold
  within 10%, and ``test_held_leakage_of_fcepd_at_slow_matches_the_static_bench``
  (tests/test_models.py) compares FC-EPD's (1184 pW) within 5% with the hold of state 111 in the
  bench ``nand3_fcepd_static`` (0.526 nA, 1.18 nW at 2.25 V).
- Pin capacitance is the charge drawn from the input source over the rising (falling) edge at
  0.1 ns and the typical load, divided by VDD, so it contains the Miller charge of the output edge.

Tap and fill carry area and their supply pins, and nothing else.

Tie cells
---------

A tie has no input, so it has no arcs, tables, pin capacitance or internal power. Each output pin has
its direction and ``function : "1"`` or ``"0"``, and the cell has ``cell_leakage_power`` alone, with no
``leakage_power`` group, because there is only one state.

The leakage comes from one operating point with no node set, and every output must end within 2% of
VDD of its rail, or ``nabix lib`` stops. No channel of hv_tie has a voltage across it, so the operating
point draws only the solver's residue, a VDD current of 2.6e-18 A at typ and -3.8e-18 A at slow
(``make lib`` on commit 23c2110). A VDD current under 1 fA (``TIE_FLOOR_A``) is written as 0, so the
Liberty gives 0 at both corners rather than a value whose sign is noise. Sign-off's arcs check
simulates nothing of a tie, which has no arc, so this figure is checked by our tests alone.

Cells with a stated swing
-------------------------

The conventional and QC BiCMOS NAND3 (bc_nand3_conv, bc_nand3_qc) never switch Y to a rail. Y swings
from about Vbe to VDD - Vbe, and sign-off states this swing as ``levels`` on Y (highest 0, lowest 1)
in the cell's ``[[cell]]`` entry of ``signoff/hvlib.toml``. We read the levels from there only, as a
number or as ``"vdd - N"`` or ``"vdd * N"`` taken at each corner's VDD.

- Such a cell goes into the same two Liberty files as the other cells, with its area, leakage, supply
  pins and input capacitance. Y has a direction only, with no function, timing or internal power,
  because Liberty's thresholds are shares of VDD and the 10% and 90% slew thresholds lie outside the
  swing. Sign-off asks no more of such a pin, and the Verilog model has no specify block.
- Pin capacitance comes from one transient per pin and side state, at 0.1 ns and 0.2 pF, with 20 ns
  per edge, and is the mean over the side states of the charge over VDD. The Liberty states no
  function for Y, so a reader cannot tell which side state switches the block, and the mean is the
  one figure that holds for all of them. Where the side state switches Y, Y must be past its level
  at the end of each window. In the switching state the pin also takes the Miller charge of the
  logic unit, so it draws more: A of bc_nand3_qc takes 12.1 fF there and 7.4 to 7.5 fF in the other
  three states at typ (``nabix lib`` on the commit that adds this rule).
- Leakage comes from the same operating points, each started from the state's level rather than
  its rail, and the solve must end at or below the highest 0 (at or above the lowest 1) instead of
  within 2% of the rail. A state that misses its level is taken from the 2 us hold and judged the
  same way. With Q2 at Nx = 2, QC's solve of state 010 at slow that started from VDD ended 92 uV
  from the one that started from 1.72 V, with 390 pW against 874 pW; a 200 us hold settles at
  861 pW, and sign-off's own solve gives 874 pW, so the solve starts from the level.
  ``test_leakage_of_qc_matches_a_long_hold`` (tests/test_models.py) holds that entry to the hold
  within 5%.

Levels that cannot be used stop ``nabix lib`` with the file and cell named. This covers a garbled
value, a count other than two, a highest 0 that is not below the lowest 1 at some corner, a level
outside 0 to VDD, and levels on any pin but the output. A cell with no ``levels`` is characterised with tables as described above.

Verilog delays
--------------

The specify delay of each arc is the typ entry at an input transition of 0.1 ns and the cell's
typical load (rise, fall). ``tests/test_models.py`` holds the committed models to the committed
typ Liberty by this rule.

Checks of our own
-----------------

Sign-off simulates delays, transitions, pin capacitance, leakage and the sum of rise and fall
energy again. Besides that:

- The energy of hv_nand3_x4 at 0.1 ns and 0.2 pF plus the load's C_L VDD^2 must lie between
  C_L VDD^2 and 1.5 times that. It is 1.19 times C_L VDD^2 at typ (``make test`` on the commit that
  adds this note).
- The leakage of hv_nand3_x4 with every input high must equal, within 1%, an operating point of a
  deck written apart from the characteriser. For this static CMOS cell, whose output has one
  stable level in each state, the operating point is the second simulation of the held state.
- Yosys reads both files, and ABC reads eight cells with a function from each, skipping tap, fill
  and the Y of conv and QC. ABC is called on its own for this, because Yosys hands it a cached SCL
  copy of a Liberty that it has converted before, and ABC prints no summary of that. A netlist
  mapped by reading the design is proved equal to it by Yosys's equivalence check, and one with two
  outputs crossed is refused.
- ABC maps both test designs onto the cells, and a netlist of the inverter and NAND3 design mapped by
  ABC is proved equal to it. Without a two-input cell ABC's ``&nf`` mapper matched no cell to a
  two-input cut and stopped, with the tie and the AND-OR-invert in the library as well, which is why
  hv_nand2_x1 was added (``doc/cells.rst``).

Runs
----

``nabix lib`` first runs, for each cell and corner, the estimate and the leakage solves in sessions
of their own (the HBT blocks first), and a cell with a stated swing has one session for its
capacitance points instead. Then each cell and corner's table points run in one session, the
longest first by the estimate's seconds per transient, so that no core waits at the end on the last
block's tables. As many sessions run at once as ``--jobs`` allows (``make`` passes the number of
cores it may use). Every session is single-threaded in its own folder under ``build/lib/run``, saves
only what its measures read, and frees each plot after its point. Progress goes to stderr, and the
last line gives the transients, operating points and sessions, and the seconds they took on one
core. Any ngspice error or missing measure stops the command with the deck's name, and is never a
table entry.

At 3.0 V and above the npn13G2 model can stop a transient on a timestep too small (Q1 during Y's
fall, at the kit's default charge tolerance of 1e-14 C). A table or estimate point that stops runs
again, alone with the other stopped points, in a session of its own with ``chgtol=1e-15``, and the
points that ran through keep their values, so a corner at which nothing stops gives the same
Liberty as before. The tighter tolerance costs about 40% more time, which is why it is not set for
every run. A leakage or hold session that stops runs again whole with it. An operating point that
is not found is not run again, because the hold that takes its place needs no solve. The log names
each such run, and the last line counts them.

A held state whose output rings takes many times the time points of one that settles, so a hold
stops after 1,000 time points per state, where one that settles takes under 300. Every HBT block is
held through its states at every corner, even where each solve lands, because a light load can make
an output ring after the tables' windows end, and the solves' values stay the leakage. A cell whose
hold stops at its count does not settle at that corner: it is left out of that corner's Liberty,
whose header names it with the state and the time where the hold stopped, and the log says so.
This is a finding about the cell, and sign-off's liberty and arcs checks at that corner fail on it
until the cell is changed. Any other failure still
stops the command.

Both corners' Liberty and the Verilog models rebuilt byte for byte equal with this order of
sessions (``nabix lib all --corners typ,slow --jobs 4`` on commit 6517c18). A window computed from
the same estimate in another order of floating-point operations moved bc_oai21_fcepd's t2 at slow by
0.1 ps, and with it some entries of its tables in the fourth digit (a delay of 328.142 ps became
327.944 ps), so the window is computed as before.

Tolerance of the tables
-----------------------

``benches/tolerance.py`` characterises hv_nand3_x4 (75 table points) and bc_aoi21_fcepd (125) at
typ and slow on their extracted netlists with each candidate setting in turn, and compares every
delay, slew, internal energy and pin capacitance entry with a reference run. A delay or slew may lie
1% or 1 ps from the reference, whichever is larger, and an energy or a capacitance 1%; where the
setting before the study lies further from the reference at an entry, that distance is allowed
there instead. The setting kept is the fastest that holds at every entry of both cells at both
corners, and the setting before the study stays when none faster does. The table below is written
by the bench (its run on commit dee1915 with the window arithmetic of 6517c18, marked dirty in the
table's first line), with each setting's seconds on one core and, for each kind of entry, the worst
distance and its share of what is allowed. The seconds are the sum of the setting's sessions' wall
times, four sessions at once on four cores of an 8-core machine with other runs on the other four,
so they vary from run to run by up to a fifth: an earlier run of the same settings gave 224 s where
this one gives 271 s.

The reference runs at reltol 1e-5 with trtol 3 and a largest step of 0.1 ns, and integrates the
supply's and the input's charge on nodes of the circuit. At reltol 1e-5 with trtol 1, ngspice stops
on Q2 of bc_aoi21_fcepd (timestep too small, in the VBIC model) at the largest input transition,
with every largest step and absolute tolerance that was tried, so trtol 3 is the tightest truncation
setting with which every point runs. A second reference (reltol 3e-5, trtol 1, 0.1 ns) shows how far
two tight settings lie apart: within 0.07 of the bound on delays, 0.13 on slews and 0.00 on
capacitances, but 1.48 on one energy entry (bc_aoi21_fcepd, A1 rising at 0.2 ns and 1 pF at typ,
417 against 423 fJ), because FC-EPD's output still creeps towards VDD at the end of its window and
the two runs end their windows a few picoseconds apart.

What the study found (the run below):

- No candidate that loosens the solver holds. Each of trtol 2 and 3, reltol 3e-4 and the
  trapezoidal method moves an energy entry by 2.4 to 20 times what is allowed, most of them a slew
  by 1.3 to 1.9 times as well, and the trapezoidal method a capacitance by 6.2 times. trtol 7
  (ngspice's default) and reltol 1e-3 stop on Q1 of bc_aoi21_fcepd at slow (timestep too small).
- Internal energy decides every other candidate. The setting before the study integrates the supply's
  charge over the points that ngspice stored (``meas integ``), and lies up to 134 times the bound
  from the reference (0.76 against 0.33 fJ, hv_nand3_x4's B falling at 0.02 ns and 0.01 pF at slow)
  because that sum misses the current between the points. Integrating the charge on a node of the
  circuit cuts the largest miss to 1.10 of what is allowed (0.025 fJ on hv_nand3_x4's -2.3 fJ entry
  for C falling at 0.2 ns and 0.05 pF at slow). Any change to a run's timing (a 40 ns estimate
  window, windows per load, altering the sources instead of parsing the circuit again, the
  estimate's points standing as entries) moves some energy entry by about 1% of itself, further than
  the setting before the study at that entry: the fastest of them that leaves the solver as it was,
  charges on nodes with windows per load and altered sources, takes 226 s against 311 s and misses
  by 1.40. An
  estimate point that stands as the 1 pF entry integrates over its 40 ns window, past the end of the
  reference's window while FC-EPD's output still creeps, and lies up to 7% above the reference
  (386 against 362 fJ at slow).
- So no faster setting holds everywhere, and the setting before the study stays: gear, reltol 1e-4,
  trtol 1, a largest step of 0.2 ns, one window a cell and corner from a 400 ns estimate, and
  ``meas integ``. The Liberty and the Verilog models are those of the setting before the study, byte
  for byte. The study does not run the sweep's figures, so the sweep keeps its own setting as well.

.. include:: tolerance.rst
