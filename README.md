# nabix

nabix is a layout study on IHP SG13G2. One function, a 3-input NAND driving a heavy load, is built in
rival topologies on thick-oxide rows (static CMOS at two drives and three BiCMOS variants), and every
rival goes through the same extraction and benches. The next release puts the FC-EPD driver behind
other logic: bc_aoi21_fcepd, bc_oai21_fcepd and bc_nor4_fcepd stand beside the row cells hv_aoi21_x2,
hv_oai21_x2 and hv_nor4_x2 of the same functions. The row cells that the study needs form a small
library, `hv_*`, with its own template, site (`HvSite`) and views.

## Set-up and use

On a machine with the tools below, these two commands do all the set-up (a Python environment in
`build/venv`) and the work:

    make study    # build every cell, extract it, sweep the NAND3, AOI21, OAI21 and NOR4 rivals, write the reports, and run sign-off
    make test     # what CI runs: pytest, a rebuild of every cell from source, and sign-off

`make corners` adds the full corner set after `make study`: the fast sweep, the datasheets at all six
corners and sign-off at all six (see Corners below).

The machine must provide:

| tool | use |
|---|---|
| `signoff` | the project's sign-off: `signoff run signoff/hvlib.toml` judges drc, abutment, lvs, pex, lef, original, logic, the spec rows and the faults at typ and slow, and `signoff run signoff/hvlib_corners.toml` the same at all six corners. Only a last line of `SIGNOFF PASS` is signed off. |
| ngspice, Magic, Netgen, KLayout | called by `signoff` |
| IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` | rules, models and PCells |
| Python 3.12 or newer (`/usr/bin/python3` unless `PYTHON` says otherwise), make | the build; lclayout's routing repeats only from 3.12 on |

The environment pins lclayout 0.0.18 with klayout 0.29.12, because klayout 0.30.x breaks lclayout's
notch filler.

`nabix gen NAME --tech tech/sg13g2_hv.py` builds `build/gds/CELL.gds` and `build/lef/CELL.lef` for a
cell, a variant (`nand3_x4`), a family (`nand3`, which also names its rivals that are not drawn yet)
or `all`. A cell's two views are written under temporary names and moved into place together, only
when the whole cell has built, and its old views are removed when its build starts, so a failed cell
leaves neither. Beside them, `build/gds/CELL.sources.json` records a digest of every source the views
were built from. `gen all` goes on past a failed cell, names it, and exits 1. The Verilog model's
port directions must equal the CDL's PININFO. gen never writes into `cells/`: the placement that
lclayout used lands in `build/placements/CELL/`, and `make placements` copies a new one into the
cell's folder, where sign-off's rebuilt check holds the committed copy to the built one. `make views`
likewise copies the built LEF into `lef/`, and records the SHA-256 of every built GDS and LEF in
`reports/views.sha256`; `tests/test_gen.py` holds the gen stage's views to those digests, so a gen that
does not give the same bytes twice fails without a second build in pytest.

The FC-EPD driver (Q1, Q2, the base drive of Q2 and both feedback inverters) is one shared part in
`parts/fcepd_driver`, with its schematic, its two lclayout subcells, its HBTs' Nx and its wiring. An
FC-EPD gate names it in its `hbt.py` beside its own logic unit, and its `schematic.cdl` places it as
one instance; gen flattens that into the gate's CDL in `build/cdl/`, and `make views` commits it.
Q1 and Q2 have two emitters each in all three BiCMOS rivals, the pair that
`benches/shared_parts.py` chose (the table stands in each rival's note). bc_aoi21_fcepd,
bc_oai21_fcepd and bc_nor4_fcepd take the driver unchanged behind an AOI21, OAI21 and NOR4 logic unit,
each sized by the series-stack rule; `benches/logic_units.py` sets their worst X edges and input
capacitance beside the NAND3's (`doc/logic_units.rst`, in each gate's note). A gate's `hbt.py` may
place one subcell more than once (bc_nor4_fcepd's pull-up unit) and order the row as it needs.

`nabix check NAME` refuses to call sign-off while a cell of `signoff/hvlib.toml` has no views or views
built from other sources, and names the cell. Otherwise its first line says that sign-off checks
every cell of the configuration, and it runs `signoff run signoff/hvlib.toml --only drc,lvs` and
passes its output and exit code through. nabix finds the project's root from any folder inside it.

`nabix lib [NAME] --corners typ,slow --jobs N` characterises the cells on the netlists of `signoff
extract`, with N ngspice sessions at once, and writes `build/lib/nabix_hv_CORNER.lib` and the
Verilog models with their specify delays in `build/verilog/`. Its corners are those of the two locked
files, typ and slow in `signoff/hvlib.limits.toml` and fast, typ_3v3, slow_3v3 and fast_3v3 in
`signoff/hvlib_corners.limits.toml`; `make lib` runs all six, and an unknown name exits 2 with the
known ones. A transient that the npn13G2 model stops on a timestep too small (at 3.0 V and above)
runs again alone with a tighter charge tolerance, and a cell whose output rings in a held state is
left out of that corner's Liberty, whose header says why (`doc/library.rst`). `make views` copies both into `lib/`
and `cells/CELL/`. A run of fewer than every cell writes its Liberty to `build/lib/part/` instead, so
that `make views` never commits a partial library. The characteriser uses ngspice and the kit's models, liberty-parser for the
Liberty text and numpy for its tables. `doc/library.rst` gives the thresholds, grids and
definitions. Its parts are split by job: the cell model that lib, sweep and report read
(`nabix/cellmodel.py`, with the expression reader in `nabix/expression.py`), the locked corners
(`nabix/locked.py`), the grid and thresholds (`nabix/grid.py`, read by the characteriser and the
Liberty writer), deck writing (`nabix/decks.py`), running and reading ngspice (`nabix/ngspice.py`),
leakage and levels (`nabix/leakage.py`), the characterisation (`nabix/lib.py`) and the Liberty writer
(`nabix/libwriter.py`), and no two of them import each other. Each cell's estimate and leakage run
first, then each cell's table points in a session of their own, the longest first.

`benches/tolerance.py` is the tolerance study of those runs: it characterises hv_nand3_x4 and
bc_aoi21_fcepd at typ and slow with each candidate setting and compares every delay, slew, internal
energy and capacitance entry with a tight reference, and `doc/library.rst` holds its table and what
it found. No faster setting stayed within 1% or 1 ps of the reference (or no further than the
setting before the study) at every entry, so that setting stays, and the Liberty is unchanged.

`nabix sweep nand3 --load 0.2p --vdd 2.0:3.3 --corners typ,slow --repeat` measures the drawn NAND3
rivals on the extracted netlists: delay against load and supply, the toggle rate rail to rail and at
own swing, supply and static current, the peak stress of every HBT beside the ratings of the kit's
model card and process specification, and Q2's state after each fall. `nabix sweep aoi21`, `oai21`
and `nor4` do the same for each pair of a row cell and its FC-EPD gate. The other inputs are held at every assignment under which
the switching input moves Y, read from the Verilog model, and the slowest assignment of each input
is used past the 2.5 V, 0.2 pF point. It writes `build/sweep/CELL/CORNER.csv`, a plot page per corner
in `build/sweep/plots/FAMILY/` and the summaries `reports/sweep.md` (nand3) and
`reports/sweep_FAMILY.md` for the others, each with both rankings and the rerun. `--repeat` runs the
rerun's round in sessions of its own beside the first, so a family takes four sessions at once, and
`make sweep` runs as many families at once as the cores hold at four sessions a family. `--point` runs one delay point per
input and assignment and prints the figures, among them the levels that Y reaches 10 ns after each
edge, as sign-off's benches `nand3_fcepd_point`, `aoi21_fcepd_point`, `oai21_fcepd_point`,
`nor4_fcepd_point`, `nand3_conv_point` and `nand3_qc_point` do. The supply sweep adds the own supply of
every locked corner inside its range (2.25 and 2.75 V), and the toggle rate and static current are
also found at the supplies of the corners that the swept corner serves: slow serves slow_3v3 at
3.0 V, typ serves typ_3v3 and fast serves fast_3v3, because they share models and temperature. A
served corner is refused by name. `--missing` runs only if some rival's CSV is missing, stale or
short of a supply. Bad input (an unknown
variant, corner or SPICE suffix, a falling `--vdd` range, a missing netlist or model card) ends with
exit 2 and writes nothing. `doc/sweep.rst` gives the definitions; matplotlib draws the plots.

`nabix report [FAMILY] [--corners typ,slow]` (default `nand3`) turns the sweep into one datasheet per
rival and the study's answer, each corner's column read at that corner's own supply. It reads `build/sweep/CELL/CORNER.csv`, the committed Liberty, LEF and CDL, and it
simulates only the kit's cell of the same function at its own 1.2 V (sg13g2_nand3_1,
sg13g2_a21oi_1, sg13g2_o21ai_1 or sg13g2_nor4_1, the reference column) and, for NAND3, hv_inv_x1 held at each reduced-swing rival's
levels (the receiver's cost) and the settled static current of conv and QC. It writes
`build/report/CELL.pdf` (one A4 page per rival), the same tables as text in
`reports/datasheets/CELL.md`, and `reports/study.md` (nand3) or `reports/study_FAMILY.md`. A missing sweep, Liberty, LEF or CDL ends it
with exit 2, naming the file and the command that makes it, and a sweep whose build record or
netlist is not the current one ends it with exit 1, naming the rival and `make sweep`. Nothing is
written then. `make report` runs it for every family, and `doc/report.rst` gives the definitions.

## State

`signoff run signoff/hvlib.toml` in CI on commit e33a5ee ends `SIGNOFF OPEN`: drc, abutment, lvs,
pex, lef, original, logic, liberty, rebuilt (the Liberty of all six corners) and faults (17 planted)
pass for the seventeen cells at typ and slow, and routed passes for the test block with its six BiCMOS macros and every row cell.
arcs passes 435 of 436 items: sign-off cannot start bc_nor4_fcepd's runs at typ, because ngspice
finds no operating point for it in some input states, and that item stands open with a 'tool:'
reason and the tests that stand in (`doc/bc_nor4_fcepd.rst`). All 27 spec rows pass at both
corners: the static current of the five NAND3 rivals and of the six cells of the three pairs (16
states for the NOR4s), V(NB2) after a fall and through a long hold in all four FC-EPD gates, Q2's
state in the sweep's point of each, and the own levels of conv and QC, which are judged against
their stated levels on Y. `signoff run signoff/hvlib.toml --only routed -D block=dense` passes for
the dense block. The light-load repair added the eight light-load rows of the FC-EPD gates (35 spec
rows in all) and two faults (19 in all), `fcepd_fbi_narrow` on the driver and
`light_keeps_the_least_ringing` on the light-load reader; see Corners. What the project still owes
stands in `signoff/pending` (the open arcs items, a row where sign-off's arcs check leaves leakage
states out, the other misses of the full corner set, the design review's open finding C4 on slow
input edges of the FC-EPD gates, the plan's later cells and faults, and the stage budgets that are
not met), and CI prints that list. `make corners` runs sign-off at all six corners (see Corners).

| cell | function | size (um) | area (um2) | layout |
|---|---|---|---|---|
| hv_inv_x1 | Y = !A | 1.92 x 5.04 | 9.68 | lclayout |
| hv_buf_x4 | X = A, the driver for long row nets | 5.76 x 5.04 | 29.03 | lclayout |
| hv_tap | NWell and substrate ties | 1.44 x 5.04 | 7.26 | klayout.db |
| hv_fill | none | 0.48 x 5.04 | 2.42 | klayout.db |
| hv_tie | HI = 1, LO = 0 | 1.92 x 5.04 | 9.68 | lclayout |
| hv_nand2_x1 | Y = !(A&B) | 2.88 x 5.04 | 14.52 | lclayout |
| hv_nand3_x1 | Y = !(A&B&C), rival 1a | 3.84 x 5.04 | 19.35 | lclayout |
| hv_nand3_x4 | Y = !(A&B&C), rival 1b | 13.44 x 5.04 | 67.74 | klayout.db, because lclayout gave no clean layout |
| hv_aoi21_x2 | Y = !((A1&A2)\|B) | 6.72 x 5.04 | 33.87 | lclayout |
| hv_oai21_x2 | Y = !((A1\|A2)&B) | 6.72 x 5.04 | 33.87 | lclayout |
| hv_nor4_x2 | Y = !(A\|B\|C\|D) | 8.64 x 5.04 | 43.55 | lclayout |
| bc_nand3_conv | Y = !(A&B&C), rival 2, HBT block, Y from about Vbe to VDD - Vbe | 26.88 x 13.86 | 372.56 | lclayout subcells, npn13G2 PCells, wired in `hbt.py` |
| bc_nand3_qc | Y = !(A&B&C), rival 3, HBT block, Y short of VDD | 24.00 x 13.86 | 332.64 | lclayout subcells, npn13G2 PCells, wired in `hbt.py` |
| bc_nand3_fcepd | Y = !(A&B&C), rival 4, HBT block | 24.00 x 13.86 | 332.64 | lclayout subcells, npn13G2 PCells, wired in `hbt.py` |
| bc_aoi21_fcepd | Y = !((A1&A2)\|B), FC-EPD on the shared driver, HBT block | 29.76 x 13.86 | 412.47 | lclayout subcells on a written placement, npn13G2 PCells, wired in `hbt.py` |
| bc_oai21_fcepd | Y = !((A1\|A2)&B), FC-EPD on the shared driver, HBT block | 27.84 x 13.86 | 385.86 | lclayout subcells on a written placement, npn13G2 PCells, wired in `hbt.py` |
| bc_nor4_fcepd | Y = !(A\|B\|C\|D), FC-EPD on the shared driver, HBT block | 53.28 x 13.86 | 738.46 | lclayout subcells on written placements (one placed three times), npn13G2 PCells, wired in `hbt.py` |

Each BiCMOS block is sized for the toggle rate that it reports, within the same 20 um budget for its
own devices (the sizing tables stand in the blocks' notes). The mean delay into 0.2 pF at 2.5 V,
slowest input, on the extracted netlist (`make study` on commit 49f3ff2) is 1380 ps for hv_nand3_x1,
419 ps for hv_nand3_x4, 192 ps for bc_nand3_conv, 396 ps for bc_nand3_qc and 382 ps for
bc_nand3_fcepd at typ, and 1987, 595, 255, 511 and 522 ps at slow. Conv and QC reach these delays
with a smaller swing, because the delay is taken at 50% of VDD and Y of neither reaches a rail.

Areas are sign-off's `CELL.area_um2` figures from `make test` on the commit that adds this table.
The template is in `doc/template.rst`, the row cells in `doc/cells.rst`, the BiCMOS blocks in
`doc/bc_nand3_conv.rst`, `doc/bc_nand3_qc.rst`, `doc/bc_nand3_fcepd.rst`, `doc/bc_aoi21_fcepd.rst`,
`doc/bc_oai21_fcepd.rst` and `doc/bc_nor4_fcepd.rst`, and the review findings in `doc/design_review.rst`.

## Study

`make study JOBS=6` on a clone of commit 01cb86c (the report and sign-off on cd5ef27, whose changes
touch neither) wrote `reports/sweep.md` (541 and 703 ngspice runs at typ and slow in each round, both
rounds at once, 798 s), `reports/study.md` and the datasheets in `reports/datasheets/`, with the three
BiCMOS rivals on the chosen HBT pair. The sweep now adds 2.25 and 2.75 V to its supplies and finds the
toggle rate and static current at slow's 2.25 V and slow_3v3's 3.0 V too, and each datasheet column is
read at its corner's own supply (slow at 2.25 V). Every figure at 2.0, 2.5 and 3.3 V equals that of
the sweep of commit ae1dfaf. The report runs 47 ngspice analyses (the kit's cell, the receiver and
the settled currents) and took 15 s. The answer, by the rail-to-rail toggle rate into 0.2 pF:

| rival | typ, 2.0 V | typ, 2.5 V | typ, 3.3 V | slow, 2.5 V | slow, 2.25 V |
|---|---|---|---|---|---|
| bc_nand3_fcepd | 605.4 MHz | 829.9 MHz | 1098 MHz | 652.6 MHz | 574.5 MHz |
| hv_nand3_x4 | 373.5 MHz | 476.9 MHz | 620.1 MHz | 357.7 MHz | 322.4 MHz |
| hv_nand3_x1 | 111.9 MHz | 147.6 MHz | 192.7 MHz | 107.4 MHz | 96.57 MHz |
| bc_nand3_conv | none, Y 0.62 to 1.36 V | none, Y 0.51 to 1.86 V | none, Y 0.28 to 2.66 V | none, Y 0.43 to 2.00 V | none, Y 0.47 to 1.75 V |
| bc_nand3_qc | none, Y 0.23 to 1.36 V | none, Y 0.01 to 1.86 V | none, Y 0.01 to 2.67 V | none, Y 0.03 to 2.00 V | none, Y 0.04 to 1.75 V |

- bc_nand3_fcepd toggles fastest rail to rail at every supply and both corners, and the ranking held
  in the rerun. Conv and QC stop short of VDD, so they are not ranked there. With Q2 at two emitters
  instead of four, FC-EPD's rate at 2.5 V rose from 756.6 to 829.9 MHz at typ and from 531.3 to
  652.6 MHz at slow (the sweep of commit 49f3ff2 before, this one after).
- At own swing conv leads at typ at 2.5 and 3.3 V (853.8 MHz at 2.5 V), but its levels cost the
  receiver: hv_inv_x1 with its input at conv's 0.51 V low draws 0.143 uA from VDD, and 0.437 uA at
  its 1.86 V high, against 0.1 pA at the rails (typ, 2.5 V). QC's low now ends within 10 mV of VSS,
  and its rate at own swing rose from 229.3 to 443.4 MHz at typ and 2.5 V.
- By mean delay at 2.5 V and 0.2 pF conv leads with 190 ps at typ, because it crosses 50% of VDD
  inside its reduced swing. FC-EPD takes 328 ps, 73% more than conv, where the paper gives 35% less;
  `reports/study.md` gives the reasons. The kit's sg13g2_nand3_1 takes 935 ps at its own 1.2 V.
- FC-EPD pays in area and energy: 332.64 um2 and 2.09 pJ per transition, against 67.74 um2 and
  0.745 pJ for hv_nand3_x4 (typ, 2.5 V, 0.2 pF).
- The 2 us hold of the locked static rows gives 3.07 nA for conv and 2.89 nA for QC at typ, which is
  the tail of the load's charge. Their settled currents at an operating point are 0.0096 and
  0.0094 nA.

Q1's Vce passes the card's vce_max and the specification's BVCEO in every run of all three BiCMOS
rivals and of the three FC-EPD gates at both corners, but one run of bc_nor4_fcepd at slow that stays
under vce_max, as each datasheet's HBT table counts.

The same `make study` swept the three pairs after the NAND3 rivals, one family at a time on its
four sessions, and wrote `reports/sweep_FAMILY.md`, `reports/study_FAMILY.md` and the six datasheets
(aoi21: 242 and 322 ngspice runs at typ and slow in each round, 440 s; oai21: 240 and 320, 410 s;
nor4: 276 and 354, 739 s). The table gives the figures at 2.5 V, which equal the sweep of commit
ae1dfaf; the datasheets read slow at its own 2.25 V.
At 2.5 V and 0.2 pF the slowest input is A2 with A1 high and B low in the AOI21 pair, A2 with A1 low
and B high in the OAI21 pair, and A with the others low in the NOR4 pair:

| cell | typ, 2.0 V | typ, 2.5 V | typ, 3.3 V | slow, 2.5 V | mean delay at 2.5 V, typ / slow | energy per transition, typ | area |
|---|---|---|---|---|---|---|---|
| bc_aoi21_fcepd | 589.7 MHz | 828.2 MHz | 1129 MHz | 646.6 MHz | 313 / 428 ps | 2.085 pJ | 412.47 um2 |
| hv_aoi21_x2 | 108.4 MHz | 144 MHz | 190.1 MHz | 102.4 MHz | 1039 / 1459 ps | 0.682 pJ | 33.87 um2 |
| bc_oai21_fcepd | 581.4 MHz | 799.9 MHz | 1093 MHz | 622.3 MHz | 320 / 439 ps | 2.087 pJ | 385.86 um2 |
| hv_oai21_x2 | 108.2 MHz | 143.6 MHz | 185.6 MHz | 102.2 MHz | 1042 / 1465 ps | 0.683 pJ | 33.87 um2 |
| bc_nor4_fcepd | 409.2 MHz | 627.8 MHz | 896.9 MHz | 481.4 MHz | 400 / 534 ps | 2.210 pJ | 738.46 um2 |
| hv_nor4_x2 | 54.45 MHz | 72.49 MHz | 96.14 MHz | 51.42 MHz | 1736 / 2408 ps | 0.701 pJ | 43.55 um2 |

- The driver gives the AOI21 5.4 to 6.7 times and the OAI21 5.4 to 6.6 times the CMOS cell's toggle
  rate, at 12 and 11 times the area and three times the energy per transition, and both toggle
  about as fast as the FC-EPD NAND3.
- It buys the most in the NOR4, 7.5 to 10 times the rate of hv_nor4_x2, whose four pMOS in series
  give a tpLH of 3.2 ns into 0.2 pF, for 17 times the area and 2.7 times the input capacitance. The
  FC-EPD NOR4 is still the slowest of the FC-EPD gates (628 MHz at typ and 2.5 V), because the rise
  of X through its four pMOS is the slowest logic-unit edge (`doc/bc_nor4_fcepd.rst`).
- The kit's sg13g2_a21oi_1, sg13g2_o21ai_1 and sg13g2_nor4_1 take 1051, 1171 and 1486 ps at their
  own 1.2 V on the same bench.

## Corners

The full corner set adds fast, typ_3v3, slow_3v3 and fast_3v3 to typ and slow. Every cell has a
Liberty file at all six, which CI rebuilds and compares; CI signs off typ and slow, and `make
corners` signs off all six with `signoff run signoff/hvlib_corners.toml`, which includes
`signoff/hvlib.toml` and the second locked file. `make corners` characterises the six corners if the
views changed, lets the typ and slow sweeps of a current `make study` stand (`nabix sweep
--missing`), sweeps fast once, writes the datasheets and studies at all six corners to
`reports/corners/` with each column at its corner's own supply, and runs that sign-off. typ_3v3,
slow_3v3 and fast_3v3 share the models and temperature of typ, slow and fast, so they are read from
those sweeps at 3.3, 3.0 and 3.3 V.

Before the corner set landed, one point of every bench and of `nabix sweep --point` ran at each new
corner (`signoff sim signoff/hvlib_corners.toml BENCH --corner NAME`, 25 benches). With the kit's
default trtol, the npn13G2 model stopped five of them on a timestep too small: Q2 at an input edge in
the static benches of bc_aoi21_fcepd (typ_3v3 at 3.0 us, slow_3v3 at 7.0 us) and bc_oai21_fcepd
(slow_3v3 at 15.0 us), and Q1 after a fall in the Q2 benches of bc_aoi21_fcepd and bc_nor4_fcepd at
slow_3v3 (62 and 23 ns). `signoff/hvlib.toml` therefore sets `trtol=1` for every run, sign-off's
and nabix's (nabix already ran with it), and all 150 runs at the six corners then ran through and met
their rows. In `nabix lib` a few transients at typ_3v3 and fast_3v3 still stop (Q1 in the largest
slew and load of an FC-EPD gate); they run again alone with `chgtol=1e-15` (finding C2 in
`doc/design_review.rst`).

V(NB2) through the 10 us high hold grows with VDD. Its worst over the four FC-EPD gates, from the
sign-off below, leaves this margin to the locked 300 mV:

| corner | VDD | worst V(NB2) through the hold | gate | margin |
|---|---|---|---|---|
| typ | 2.5 V | 121.6 mV | bc_nand3_fcepd | 178.4 mV |
| slow | 2.25 V | 117.3 mV | bc_nand3_fcepd | 182.7 mV |
| fast | 2.75 V | 132.2 mV | bc_nand3_fcepd | 167.8 mV |
| typ_3v3 | 3.3 V | 189.3 mV | bc_nand3_fcepd | 110.7 mV |
| slow_3v3 | 3.0 V | 181.7 mV | bc_nand3_fcepd | 118.3 mV |
| fast_3v3 | 3.3 V | 176.5 mV | bc_nand3_fcepd | 123.5 mV |

Each FC-EPD gate holds its rail after every arc with nothing, 10 fF, 20 fF, 50 fF and 0.2 pF on Y at
all six corners: the light-load benches (`nand3_fcepd_light` and the three beside it) run every
edge at a 1 ps step bound, because the feedback race that made the gates ring with the earlier
driver lasts well under a nanosecond, and then hold each state 2 us. In the six-corner sign-off
below the worst peak-to-peak of Y is 14.8 mV (bc_nor4_fcepd at slow, the tail of its fall into
0.2 pF) against 50 mV, and the worst distance from the rail 0.061% of VDD against 10%. FBI1's pMOS
and FBI2's nMOS in the shared driver are 0.78 um for this (`doc/bc_nand3_fcepd.rst`, Light loads),
and every corner's Liberty holds all four gates.

The study's two NAND3 rivals at each corner's own supply, into 0.2 pF (`make sweep`, `make
sweep-fast` and `make report-corners` on the working tree of the light-load repair, whose cells and
driver are those of commit 91accf7; the static current is sign-off's spec row, the worst of the eight
states held 2 us, for bc_nand3_fcepd from `signoff sim signoff/hvlib_corners.toml
nand3_fcepd_static` with its bench as committed and for hv_nand3_x4 from the six-corner sign-off
below):

| corner | VDD | bc_nand3_fcepd rail to rail | hv_nand3_x4 rail to rail | bc_nand3_fcepd static | hv_nand3_x4 static |
|---|---|---|---|---|---|
| typ | 2.5 V | 816.2 MHz | 476.9 MHz | 0.0957 nA | 0.169 nA |
| slow | 2.25 V | 553.7 MHz | 322.4 MHz | 0.526 nA | 0.292 nA |
| fast | 2.75 V | 1117 MHz | 683.5 MHz | 0.0772 nA | 0.131 nA |
| typ_3v3 | 3.3 V | 1126 MHz | 620.1 MHz | 0.0963 nA | 0.164 nA |
| slow_3v3 | 3.0 V | 781.4 MHz | 407.5 MHz | 0.577 nA | 0.328 nA |
| fast_3v3 | 3.3 V | 1448 MHz | 794.6 MHz | 0.0783 nA | 0.129 nA |

bc_nand3_fcepd toggles fastest rail to rail at every corner, and the rail-to-rail ranking is the
same at all six: bc_nand3_fcepd, hv_nand3_x4, hv_nand3_x1, with conv and QC short of a rail. At own
swing the corners order conv, QC and the static rivals differently (`reports/corners/study.md`).

`signoff run signoff/hvlib_corners.toml` on the working tree of the light-load repair (`make
signoff-corners`, 3,595 s on eight cores beside other runs) judged all six corners: lock, lef,
original, rebuilt (60 items), liberty (500), pex, lvs, drc, abutment and routed pass, and so do the
light-load rows at every corner. Its logic check found nothing under the three C1 rows, which are
removed. Its arcs check failed on the items of `signoff/pending` and on one more of the same kind
(B's rise slew of bc_aoi21_fcepd at typ_3v3, +5.3%, where sign-off runs another side of the arc than
the Liberty holds), now a row of its own. Spec failed on bc_nor4_fcepd's Q2 bench at fast_3v3, whose
operating point ngspice could not find, and three faults were not caught: that Q2 row,
`fcepd_fbi1_cut`, whose static bench stopped on a timestep too small in Q2, and `fcepd_fbi_narrow`,
whose ringing run at slow_3v3 passed sign-off's 30 minutes. The Q2 bench of bc_nor4_fcepd now starts
from 0 V with every input low and the static bench of bc_nand3_fcepd runs with `chgtol=1e-15`;
`signoff sim signoff/hvlib_corners.toml nor4_fcepd_q2 nand3_fcepd_static` then met both benches'
rows at all six corners, and the light bench of bc_nand3_fcepd may run 90 minutes.

`signoff run signoff/hvlib_corners.toml -j 6` on a clean clone of commit f51c97d, after its CI had
built it, ran again with these changes (4,718 s on eight cores, not pinned). Lock, original, lef,
rebuilt (60), lvs, liberty (500), pex, routed, drc, abutment and logic (181) pass, spec passes all
35 rows at all six corners, and arcs (1,337 of 1,344) fails only on the items of `signoff/pending`.
It ended `SIGNOFF FAIL` on faults, 18 of 19 caught: `fcepd_fbi_narrow`, whose faulted gate rings,
did not end within the 60 minutes that sign-off gives a fault, because the 2 us holds of
`nand3_fcepd_light` at slow_3v3 had not ended after 83 minutes of one core, when the orphaned
ngspice was killed (the 1 ps run of the same deck ended in 3 minutes). CI's sign-off at typ and
slow catches that fault. It stands in `signoff/pending` as `hvlib_corners:faults:fcepd_fbi_narrow`.

## Block

`make block` runs OpenROAD on `block/block.v` with `block/block.tcl` and streams the GDS with
`block/stream.py` from the DEF and the cells' own GDS. The site, row height, tracks, rail width and
tap distance come from `build/gen/template.tcl`, which gen writes from the technology file. Three
inverters and hv_nand3_x4 feed the three BiCMOS NAND3 blocks (bc_nand3_conv, bc_nand3_qc and
bc_nand3_fcepd), which share their inputs, and hv_buf_x4 drives their C inputs. bc_aoi21_fcepd and
bc_oai21_fcepd take two of the inverted inputs on A1 and A2 and the buffer on B, and bc_nor4_fcepd the
three inverted inputs on A to C and hv_tie's LO on D (with the buffer there, Y could never rise). Each
block drives its own long net to an inverter at the right end of the die. hv_nand2_x1, hv_nand3_x1
(with one input on hv_tie's HI), hv_aoi21_x2 (with B on its LO), hv_oai21_x2 (with B on HI) and
hv_nor4_x2 (with D on LO) drive ports of their own, so the block uses every row cell.

| instance | long net | receiver | output port |
|---|---|---|---|
| u_conv | `conv_y` | u_recv_conv | out_conv |
| u_qc | `qc_y` | u_recv_qc | out_qc |
| u_fcepd | `fcepd_y` | u_recv_fcepd | out_fcepd |
| u_aoi_fcepd | `aoi_fcepd_y` | u_recv_aoi_fcepd | out_aoi_fcepd |
| u_oai_fcepd | `oai_fcepd_y` | u_recv_oai_fcepd | out_oai_fcepd |
| u_nor4_fcepd | `nor4_fcepd_y` | u_recv_nor4_fcepd | out_nor4_fcepd |

The floorplan is worked out from the LEF sizes in the database. The macros stand side by side at
the left end of the core, 4.8 um apart because of their 2.4 um halos, and the core has as many rows
as the tallest macro needs, but at least one per receiver. The receivers are stacked in the bottom
rows in one column, placed so that each A pin lies at least 250 um right of the nearest Y pin. Every
long net is therefore at least 250 um, and the die is no wider than that needs.

OpenROAD and the streamer with `block/block.tcl` and `block/stream.py`, as `make block` runs them,
on commit 226a9ae (7 s in `make study`) gave:

| figure | value |
|---|---|
| die | 429.6 x 40.32 um, six rows of HvSite |
| cells | 1 each of the six BiCMOS blocks, hv_buf_x4, hv_nand2_x1, hv_nand3_x1, hv_nand3_x4, hv_aoi21_x2, hv_oai21_x2, hv_nor4_x2 and hv_tie, 10 hv_inv_x1, 101 hv_tap, 3035 hv_fill |
| routed length of `conv_y`, `qc_y`, `fcepd_y` | 409.56, 377.87 and 349.88 um |
| routed length of `aoi_fcepd_y`, `oai_fcepd_y`, `nor4_fcepd_y` | 319.31, 292.13 and 277.55 um |
| detailed route DRC violations | 0 (an empty `route_drc.rpt`) |

Sign-off's routed check passes on this block (DRC and LVS of its GDS, every row cell as drawn). The
long nets load the macros with their wire and one inverter, far less than the 0.2 pF of the study.
bc_nand3_qc's low level rises as its load falls (`doc/bc_nand3_qc.rst`), so in this block its low
level is not the stated one.

## Dense block

`make dense` shows the library on a netlist that Yosys and ABC map, not on instances listed in the
Verilog. `block/dense.v` is a 4 x 4 bit multiplier, a compare of its operands, an 8-input priority
encoder and a strapped revision code. ABC's area mapper chose one hv_nor4_x2 but no hv_oai21_x2
until the compare was added, and the routed check wants every row cell in the block.
`block/dense_synth.tcl` maps it with Yosys and ABC onto the cells of the committed typ Liberty (ABC's
area mapper, because the block is judged by how densely it packs, and `hilomap` for the straps). `block/dense_drive.tcl` places it loosely once and lets OpenROAD's `repair_design` size the
output drivers for the study's 0.2 pF with 1 ns edges, which upsizes two hv_nand3_x1 to hv_nand3_x4
and inserts thirteen hv_buf_x4. `block/dense.tcl` then places that netlist at 70% utilisation with the
test block's tap policy and power grid, checks that no slew or load violation is left, routes and
fills. `make test` runs it and `signoff run signoff/hvlib.toml --only routed -D block=dense`, which
passes.

`make dense` on commit 226a9ae (CI, 18 s) gave:

| figure | value |
|---|---|
| die | 70.48 x 70.48 um |
| cells | 67 hv_nand2_x1, 30 hv_inv_x1, 24 hv_nand3_x1, 13 hv_buf_x4, 4 hv_aoi21_x2, 4 hv_oai21_x2, 2 hv_nand3_x4, 1 hv_nor4_x2, 2 hv_tie, 47 hv_tap, 295 hv_fill |
| utilisation of the core | 70.9% by logic cells, 80.3% with the taps |
| detailed route DRC violations | 0 |

## CI time

CI (`.ci/run`) installs what is missing, sets an empty HOME and calls `make test`, which prints the
wall time of each stage. Measured in fresh clones with `CI=true taskset -c 0,1 bash .ci/run`: on
commit e33a5ee, the first with Liberty at six corners, beside `make study`'s sign-off and `make
corners` on other cores, and on commit 20fd797 (two corners) with nothing else on the machine.
Later commits change tests, docs, reports and `signoff/pending` only.

| stage | e33a5ee, six corners (s) | 20fd797, two corners (s) | budget on 2 cores (s) |
|---|---|---|---|
| setup (venv, pip) | 60 | 62 | 180 |
| gen, 17 cells | 208 | 153 | 120 |
| extract, 17 cells | 32 | 32 | 120 |
| lib | 1923 at six corners: 6147 transient runs and 638 operating points in 276 ngspice sessions, 3627 s on one core, 10 sessions run again after a timestep too small | 556 at typ and slow: 2185 transient runs and 226 operating points in 87 sessions, 1108 s on one core | 900 at six corners |
| pytest | 306 (839 tests and 2 listed misses) | 316 (751 tests) | 300 |
| block (OpenROAD and stream) | 9 | 9 | 300 |
| signoff run, with routed and 17 faults | 1202 | 1380 | 1200 |
| dense block (Yosys, OpenROAD twice, stream) | 16 | 15 | 120 |
| signoff run --only routed -D block=dense | 26 | 23 | 120 |
| whole of .ci/run | 3782 | 2546 | 2400 (3600 is the limit) |

With the four extra corners CI takes 63 minutes on 2 cores, over the 60 that are its limit, and the
lib stage alone is more than twice its budget; both stand in `signoff/pending` with gen, pytest and
sign-off. The lib stage at six corners costs about three times the two corners of before, because
the extra corners cost as much per corner as typ and slow (about 600 s on one core each), the HBT
blocks are now held through their states at every corner, and the FC-EPD gates' holds at slow_3v3
run to their count. The stage times of this machine vary from run to run by up to a third. gen and
extract run one cell at a time, and pytest keeps about one core busy (in a minute of its run the
second core was 20% busy, while sign-off kept both at 99%), so the second core stands idle for much of
those stages; running pytest beside sign-off and gen's cells two at a time would take back some of
that, and has not been tried.

The whole sweep runs in `make study` only. `make study JOBS=6` on a clone of commit 01cb86c (the
clone moved to cd5ef27 before its lib stage), not pinned and beside other runs (the fast sweeps on
four sessions, a lib run of six corners), took: set-up 67 s, gen 205 s, extract 35 s, the sweeps one
family at a time at four sessions each with the rerun's round beside the first (nand3 798 s, aoi21
440 s, oai21 410 s, nor4 739 s), the four reports 17, 7, 8 and 7 s, block 10 s, lib at six corners
741 s on six jobs and sign-off 469 s. The sweeps grew by a third over those of commit ae1dfaf (nand3
524 s then), because slow now finds its toggle rate at 2.25 and 3.0 V too, so `make study` stays over
its 30 minutes and stands in `signoff/pending`.

`make corners` after that `make study`, on two cores (`taskset -c 2,3 make corners JOBS=2` in a fresh
clone of commit 21c4722 with the study's build copied in, the fast sweeps left out, and CI's pinned
run on two other cores beside it for its first 30 minutes): the typ and slow sweeps stood (2 s a
family), the fast sweeps took 1,118 s at two families at a time (nand3 535 s, aoi21 290 s, oai21
316 s, nor4 588 s), the reports at six corners 23, 6, 7 and 9 s and block 7 s, and the six-corner
sign-off had not ended when the hour was up: it had judged every check but the faults (logic 707 s,
spec 1,133 s and arcs 2,252 s, each PASS or OPEN with the rows of the full set), so `make corners`
misses its 60 minutes on two cores and stands in `signoff/pending`. On six cores of this machine,
not pinned, the same sign-off took 1,592 s.
From nothing, `make study JOBS=6` and then `make corners JOBS=6` in one clone took about 65 minutes
for the first and 27 for the second (the fast sweeps ran beside the study's, and stood when `make
corners` ran).
