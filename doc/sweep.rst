Sweep
=====

``nabix sweep FAMILY --load 0.2p --vdd 2.0:3.3 --corners typ,slow`` measures every drawn rival of a
family on the netlist that ``signoff extract`` writes (``build/extracted/CELL.spice``). The families
are nand3 (hv_nand3_x1, hv_nand3_x4, bc_nand3_conv, bc_nand3_qc and bc_nand3_fcepd) and the pairs of
the next release, aoi21 (hv_aoi21_x2 and bc_aoi21_fcepd), oai21 (hv_oai21_x2 and bc_oai21_fcepd) and
nor4 (hv_nor4_x2 and bc_nor4_fcepd). A rival that has no cell folder yet is named as not drawn. Each
corner has one ngspice session, single-threaded in its own run folder, which runs every rival in
turn, and the corners run in parallel. nabix drives the session through a pipe, so that the toggle
search can choose each frequency from the last result. Each run saves only the nodes it needs,
writes them to a raw file that nabix reads, and destroys its plot, so memory stays flat over the
points. The session's peak memory and its memory after the first and the last run are printed.

======  =======  =====  ==================================================  ===============================
corner  process  temp   resistors, capacitors, HBTs                         serves
======  =======  =====  ==================================================  ===============================
typ     tt       25 C   typical (``res_typ``, ``cap_typ``, ``hbt_typ``)     typ (2.5 V), typ_3v3 (3.3 V)
slow    ss       125 C  worst case (``res_wcs``, ``cap_wcs``, ``hbt_wcs``)  slow (2.25 V), slow_3v3 (3.0 V)
fast    ff       -40 C  best case (``res_bcs``, ``cap_bcs``, ``hbt_bcs``)   fast (2.75 V), fast_3v3 (3.3 V)
======  =======  =====  ==================================================  ===============================

The corners come from the two locked files, as for ``nabix lib``. The sweep sets its own supply at
each point, so a corner of the full set that shares the models and temperature of typ, slow or fast
is served by that corner's sweep, read at its own supply, and the sweep refuses it by name with
exit 2. The supply sweep adds every locked corner's own supply inside its range (2.25 and 2.75 V,
which fall between the 0.1 V steps), and the toggle rate and the static current are found at the
supplies of the corners that the swept corner serves as well as at 2.0, 2.5 and 3.3 V. ``make
study`` sweeps typ and slow with the rerun, and ``make corners`` adds fast, once.

``--missing`` sweeps only if some rival's CSV at a chosen corner (or its rerun, with ``--repeat``) is
missing, was made on other views, or lacks a point of the supplies; otherwise it says that the sweep
stands and runs nothing. ``make corners`` sweeps with it, so that the sweeps of a current ``make
study`` are reused.

Every run uses Gear integration with ``reltol=1e-4``, because the trapezoidal rule rings on the HBT
currents over long holds and a looser tolerance stopped ngspice with "timestep too small" on Q1 at
slow after a long hold.

Delay
-----

One input switches through a straight ramp of 100 ps from 10% to 90% (125 ps rail to rail) while the
other inputs are held at 0 V or VDD (see Held inputs). It falls, rises and falls again, and each edge
has a window of 15 ns, or 60 ns per pF of load where that is longer. tpHL is taken on the rising input
and tpLH on the second falling input, so that neither edge starts from the operating point. Delays run
from 50% of VDD at the input to 50% at the output. An output that never crosses 50% is reported as no
transition. Each delay and toggle run starts from an operating point with the switching input high, so
Y is given a hint of 0 V there (``.nodeset``). Without it ngspice found no operating point for
bc_aoi21_fcepd at 2.7 V and typ, and at 2.6 V it landed on the balance point of the FC-EPD latch, with
Y near 0.9 V.

Delay is swept against load (0.05, 0.1, 0.2, 0.5 and 1.0 pF at 2.5 V) and against supply (2.0 to
3.3 V by 0.1 V at the given load), for every input. The slowest input by mean delay is the rival's
figure, and every input stands in the CSV.

Held inputs
-----------

The levels of the other inputs come from the cell's Verilog model. For each input, nabix evaluates
the function under every assignment of the other inputs and keeps those under which that input alone
moves Y. At 2.5 V and 0.2 pF every such assignment of every input runs. The slowest of each input
(no transition first, then the largest mean delay) is then used at every other load and supply, and
the toggle search and the supply current run the slowest input under its own slowest assignment.
Extra assignments therefore cost runs at that one point only.

=======  ====================  =====================================
family   input                 held levels
=======  ====================  =====================================
nand3    A, B, C               the other two at VDD, one assignment
aoi21    A1                    A2 at VDD, B at 0 V
aoi21    A2                    A1 at VDD, B at 0 V
aoi21    B                     A1 A2 at 00, 01 and 10
oai21    A1                    A2 at 0 V, B at VDD
oai21    A2                    A1 at 0 V, B at VDD
oai21    B                     A1 A2 at 01, 10 and 11
nor4     A, B, C, D            the other three at 0 V, one assignment
=======  ====================  =====================================

Every input of these functions is negative unate, so tpHL is always taken on the rising input. A
model with an input that never moves Y, an expression that cannot be parsed, or an assignment under
which an input moves Y the same way as itself stops the sweep with an error that names the model,
because such an arc would be measured with its edges swapped. Each delay, toggle and supply current
row of the CSV gives its assignment in the column ``side`` (as ``A1=1 A2=0``), and the summary gives,
for each input, the mean delay under every assignment, slowest first.

On the extracted hv_aoi21_x2 the slowest assignment of B is A1=1 A2=0. MN0 then joins the node
between the nMOS pair to Y, so Y carries its charge on both edges, and only one pMOS of the parallel
pair feeds the B pMOS. With A1=A2=0 both pMOS feed it, so Y rises fastest there. The three pMOS are
drawn alike, so a hand calculation gives that rise as (R + R/2) / (R + R) = 0.75 of the rise through
one of the pair, and the run gives 0.753. Y falls through MN2 alone under every assignment, so tpHL hardly
moves. ``nabix sweep hv_aoi21_x2 --point --load 0.2p --vdd 2.5 --corners typ`` on commit 9647012
gave:

=======  =============  ===========  ===========  ============
input    held levels    tpLH (ps)    tpHL (ps)    mean (ps)
=======  =============  ===========  ===========  ============
A1       A2=1 B=0       1568         467          1018
A2       A1=1 B=0       1606         472          1039
B        A1=0 A2=0      1150         292          721
B        A1=0 A2=1      1528         292          910
B        A1=1 A2=0      1589         294          941
=======  =============  ===========  ===========  ============

The test of this in ``tests/test_sweep_point.py`` also checks each delay of B within 2% against a
second ngspice deck with its own measure statements, in which B rises from the operating point.

The OAI21 and NOR4 pairs were run at the same point with
``nabix sweep CELL --point --load 0.2p --vdd 2.5 --corners CORNER`` on the working tree of commit
68af3a2, with the four cells' views from ``make views``, before commit 1edf81c added the cells. The
slowest input and its held levels were the same at both corners, and Q2 of neither FC-EPD gate
saturated after any fall:

==============  =======  ====================  ===========  ===========  ============
cell            corner   slowest input         tpLH (ps)    tpHL (ps)    mean (ps)
==============  =======  ====================  ===========  ===========  ============
hv_oai21_x2     typ      A2 (A1=0 B=1)         1613         472          1042
bc_oai21_fcepd  typ      A2 (A1=0 B=1)         255          386          320
hv_nor4_x2      typ      A (B=0 C=0 D=0)       3160         313          1736
bc_nor4_fcepd   typ      A (B=0 C=0 D=0)       399          402          400
hv_oai21_x2     slow     A2 (A1=0 B=1)         2237         693          1465
bc_oai21_fcepd  slow     A2 (A1=0 B=1)         335          543          439
hv_nor4_x2      slow     A (B=0 C=0 D=0)       4396         419          2408
bc_nor4_fcepd   slow     A (B=0 C=0 D=0)       518          551          534
==============  =======  ====================  ===========  ===========  ============

In every one of these cells the slowest input drives the pMOS at VDD's end of a series stack (of Y
in the CMOS cells, of X in the logic units), so its edge also charges or discharges the inner nodes
below it. The test in ``tests/test_sweep_point.py`` checks the point of hv_nor4_x2 against a second
ngspice deck in which A rises from the operating point. That deck gave 3160 and 313 ps, within 0.2%
of the point.

Toggle rate
-----------

The toggle rate is the highest input frequency at which Y settles within 10% of VDD of each rail in
every judged cycle. Y is read at the end of each half period, where the next input edge starts.
It is found on the slowest input under its slowest assignment at 0.2 pF and at 2.0, 2.5 and 3.3 V,
and at the own supplies of the corners that the swept corner serves.
A run has 2 unjudged and 4 judged cycles with a 50% duty input, and its largest time step is 0.0237
of the period, a step that never divides the period, because a step that lands on a PULSE corner
stopped ngspice at an edge.

Both bounds run first: 10 MHz and 3 GHz, which is below 1 / (2.5 x 125 ps). A rival that misses at
10 MHz has no toggle rate, and the reason is printed. One that settles at 3 GHz is reported as
greater than 3 GHz. Between them, the search tries half and twice the single-edge estimate
1 / (2 max(t_rise, t_fall)), where each time runs from the input's 50% crossing until Y stays
within the band, and six bisection steps follow on a logarithmic scale. A run that ngspice stops
(at slow and 3.3 V, Q1's model stalls the time step near 430 MHz at some step sizes) is run once more
with a largest step 0.578 times as long, and the summary names every such run. A second stop ends
the sweep with a non-zero exit. An ngspice error is never read as a frequency that missed.

The toggle rate at own swing uses the rival's own levels in place of the rails: the levels that Y
reaches 10 ns after each edge of the slowest input at 0.2 pF, the same rule for every rival. Y must
settle within 10% of that own swing, never within 10% of VDD, so a rival with a small swing gains
nothing. The levels are printed beside the figure. An operating point is never used for them,
because Y of the conventional and QC rivals creeps towards its static level for microseconds. For
the same reason Y counts as settled once it is within the band or past the level towards its rail,
both in the toggle runs and in the single-edge times. A rival whose levels stop short of the rails'
bands has no rail-to-rail toggle rate, and its reason starts with that swing.

The study's answer is the ranking by the rail-to-rail toggle rate at each corner and toggle supply.
Only rivals with such a rate are ranked, and a rival whose Y reaches no rail is named after the
ranking with its swing. Every rival is also ranked by its toggle rate at own swing, in a second list
with its levels beside each rate. In both lists a rate given as greater than the upper bound ranks
above every rate found, a rival without a rate ranks last, and equal rates share a place.
``reports/sweep.md`` and ``reports/study.md`` give both lists by the same rule. ``--repeat`` runs
every corner again in fresh sessions of their own, beside the first round's, and the summary states whether both rankings and every toggle
figure held, and where the corners rank the rivals differently.

Supply current
--------------

The mean VDD current is taken over the 4 judged cycles of the slowest input toggling at 50 MHz,
2.5 V and the given load, with the other inputs under that input's slowest assignment. The static
current of each input state (8, or 16 for NOR4) comes from a transient that starts from 0 V with the
supply and inputs ramping up in 100 ns, stays in the state with every input high until 1 us, then
steps through the states, holding each for 2 us, and averages the current over the last 100 ns of
each hold. An operating point is not used, because Y and F of FC-EPD form a latch (FBI1 and FBI2),
and with the sized FBI2 a DC solve lands on its unstable balance point (Y at 0.89 V in state 111 at
typ) while the cell holds Y at 0 V. The static current is found at each toggle supply.

HBT stress
----------

Every run records, for every npn13G2, the peak Vce, forward Vbe, reverse Vbe (emitter above base),
Vcb and collector current, and sets each beside its ratings:

=============  ============  ====================================================================
figure         rating        source
=============  ============  ====================================================================
Vce            vce_max       npn13G2 model card in ``sg13g2_hbt_mod.lib``, read at run time
Vce            BVCEO 1.4 V   SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2), minimum
forward Vbe    vbe_max       npn13G2 model card
reverse Vbe    BVEBO 1.0 V   SG13G2 Process Specification, Rev. 1.2, section 3.1, minimum
Vcb            vbc_max       npn13G2 model card
Vcb            BVCBO 3.8 V   SG13G2 Process Specification, Rev. 1.2, section 3.1, minimum
Ic             3 mA x Nx     the card's valid range (``ic: <(0.003*Nx) A``), outside the model above
=============  ============  ====================================================================

The card of the kit on this machine gives vce_max 1.6 V, vbe_max 1.6 V and vbc_max 5.1 V. Q1 holds
Vce near VDD whenever Y is low, and Q2 whenever Y is high, so every BiCMOS run from 2.0 V up is past
vce_max and BVCEO. The CSV lists the ratings that each run passes, and the summary gives, for each
HBT and rating, how many runs pass it, the worst value and every run by name. Nothing is left out.

Q1 and Q2 are named by place: Q1 has its collector on VDD and its emitter on Y, Q2 its collector on
Y and its emitter on VSS.

Q2 after a fall
---------------

For every falling edge of Y, the sweep reads V(NB2) and V(Y) 2 ns after Y falls through 50% of VDD,
a crossing that every rival makes, and calls Q2 saturated when its base is above its collector and
above 0.5 V. A fall that never crosses 50% is reported as such.

The one-point mode, ``nabix sweep bc_nand3_fcepd --point --load 0.2p --vdd 2.5``, runs the delay
point of each input under each of its assignments and prints the worst figures over all of these runs
as ``name = value``: the slowest run's delays, Q2's
state (``q2_saturated``, ``q2_nb2_mv``, ``q2_y_mv``, ``q2_no_fall``), each HBT's peaks and the count
of ratings passed. Sign-off runs it on ``$SIGNOFF_NETLIST`` with ``$SIGNOFF_HEADER``, so that a fault
can run it on a faulted layout, as bench ``nand3_fcepd_point`` for bc_nand3_fcepd and
``aoi21_fcepd_point``, ``oai21_fcepd_point`` and ``nor4_fcepd_point`` for the FC-EPD gates of the
pairs. The row ``FAMILY_fcepd_q2_after_fall`` of each holds ``q2_saturated`` at 0. Outside sign-off
the point runs its session in ``build/sweep/point/CORNER/``, which it empties first.

Outputs
-------

=====================================  ======================================================================
file                                   holds
=====================================  ======================================================================
build/sweep/CELL/CORNER.csv            every run of the first round, with each HBT figure beside its ratings,
                                       then each toggle rate; a first row records the digests of the
                                       build record and the netlist that the sweep ran on, and the commit
build/sweep/CELL/CORNER.rerun.csv      the same for the rerun (``--repeat``); a sweep without it removes it
build/sweep/plots/FAMILY/CORNER.png    delay against load and supply, toggle rate, static current
reports/sweep.md                       the summary of nand3, with the command and the commit that made it
reports/sweep_FAMILY.md                the same for another family (``reports/sweep_aoi21.md``,
                                       ``reports/sweep_oai21.md``, ``reports/sweep_nor4.md``)
build/sweep/run/FAMILY/roundN/CORNER/  each session's circuits and log
=====================================  ======================================================================

A sweep of fewer rivals, corners or supplies writes its summary to ``build/sweep/summary.md``
(``build/sweep/summary_FAMILY.md`` for a family other than nand3) instead, so that it never replaces
the committed one. Rankings, the rerun comparison and the out-of-rating list are made per family.
``make sweep`` runs the whole sweep of every family (nand3, aoi21, oai21 and nor4), each with
``--repeat``, as many families at once as a quarter of ``JOBS`` allows (each takes four sessions at
once), and prints the wall time of each.
The summaries give the ngspice runs and each session's peak memory.
The commit is the checkout's, marked "with uncommitted changes" where a tracked file outside
``reports/`` differs from it. A summary that an earlier family's sweep has just written under
``reports/`` does not count.
