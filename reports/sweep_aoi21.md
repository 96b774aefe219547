# AOI21 sweep

Written by `nabix sweep aoi21 --load 0.2p --vdd 2.0:3.3 --corners typ,slow --repeat` at commit 01cb86c39530, on the netlists that `signoff extract` writes. Inputs switch through a 100 ps (10-90%) ramp while the other inputs hold an assignment, read from the Verilog model, under which the input alone moves Y. Every assignment runs at 2.5 V and 0.2 pF, each input keeps its slowest one at every other point, and the slowest input gives each figure.

Rivals swept: hv_aoi21_x2, bc_aoi21_fcepd.

## typ (tt, 25 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps), slowest input | toggle rate at 2 V | toggle rate at 2.5 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|
| hv_aoi21_x2 | 1606 / 472 / 1039, A2 with A1=1 B=0 | 108.4 MHz; own swing 108.6 MHz (0.00 to 2.00 V); A2 with A1=1 B=0 | 144 MHz; own swing 144 MHz (0.00 to 2.50 V); A2 with A1=1 B=0 | 190.1 MHz; own swing 190.1 MHz (0.00 to 3.30 V); A2 with A1=1 B=0 | 27.2, A2 with A1=1 B=0 | 0.0383 at 2 V, 0.0372 at 2.5 V, 0.0359 at 3.3 V |
| bc_aoi21_fcepd | 246 / 379 / 313, A2 with A1=1 B=0 | 589.7 MHz; own swing 589.7 MHz (0.00 to 2.00 V); A2 with A1=1 B=0 | 828.2 MHz; own swing 828.2 MHz (0.00 to 2.50 V); A2 with A1=1 B=0 | 1129 MHz; own swing 1129 MHz (0.00 to 3.30 V); A2 with A1=1 B=0 | 83.4, A2 with A1=1 B=0 | 0.065 at 2 V, 0.0638 at 2.5 V, 0.0636 at 3.3 V |

- Ranking by rail-to-rail toggle rate at 2 V: 1. bc_aoi21_fcepd (589.7 MHz), 2. hv_aoi21_x2 (108.4 MHz).
- By toggle rate at own swing at 2 V: 1. bc_aoi21_fcepd (589.7 MHz, 0.00 to 2.00 V), 2. hv_aoi21_x2 (108.6 MHz, 0.00 to 2.00 V).
- Ranking by rail-to-rail toggle rate at 2.5 V: 1. bc_aoi21_fcepd (828.2 MHz), 2. hv_aoi21_x2 (144 MHz).
- By toggle rate at own swing at 2.5 V: 1. bc_aoi21_fcepd (828.2 MHz, 0.00 to 2.50 V), 2. hv_aoi21_x2 (144 MHz, 0.00 to 2.50 V).
- Ranking by rail-to-rail toggle rate at 3.3 V: 1. bc_aoi21_fcepd (1129 MHz), 2. hv_aoi21_x2 (190.1 MHz).
- By toggle rate at own swing at 3.3 V: 1. bc_aoi21_fcepd (1129 MHz, 0.00 to 3.30 V), 2. hv_aoi21_x2 (190.1 MHz, 0.00 to 3.30 V).

## slow (ss, 125 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps), slowest input | toggle rate at 2 V | toggle rate at 2.25 V | toggle rate at 2.5 V | toggle rate at 3 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|---|---|
| hv_aoi21_x2 | 2226 / 693 / 1459, A2 with A1=1 B=0 | 79.74 MHz; own swing 81.19 MHz (0.00 to 1.98 V); A2 with A1=1 B=0 | 91.78 MHz; own swing 92.49 MHz (0.00 to 2.24 V); A2 with A1=1 B=0 | 102.4 MHz; own swing 102.9 MHz (0.00 to 2.50 V); A2 with A1=1 B=0 | 120.2 MHz; own swing 120.4 MHz (0.00 to 3.00 V); A2 with A1=1 B=0 | 129.1 MHz; own swing 129.2 MHz (0.00 to 3.30 V); A2 with A1=1 B=0 | 27.2, A2 with A1=1 B=0 | 0.125 at 2 V, 0.128 at 2.25 V, 0.132 at 2.5 V, 0.139 at 3 V, 0.144 at 3.3 V |
| bc_aoi21_fcepd | 322 / 534 / 428, A2 with A1=1 B=0 | 482 MHz; own swing 481.9 MHz (0.00 to 2.00 V); A2 with A1=1 B=0 | 569.5 MHz; own swing 569.4 MHz (0.00 to 2.25 V); A2 with A1=1 B=0 | 646.6 MHz; own swing 646.4 MHz (0.00 to 2.50 V); A2 with A1=1 B=0 | 788.4 MHz; own swing 788.3 MHz (0.00 to 3.00 V); A2 with A1=1 B=0 | 868.3 MHz; own swing 852.4 MHz (0.00 to 3.30 V); A2 with A1=1 B=0 | 84.8, A2 with A1=1 B=0 | 0.615 at 2 V, 0.634 at 2.25 V, 0.652 at 2.5 V, 0.69 at 3 V, 0.714 at 3.3 V |

- Ranking by rail-to-rail toggle rate at 2 V: 1. bc_aoi21_fcepd (482 MHz), 2. hv_aoi21_x2 (79.74 MHz).
- By toggle rate at own swing at 2 V: 1. bc_aoi21_fcepd (481.9 MHz, 0.00 to 2.00 V), 2. hv_aoi21_x2 (81.19 MHz, 0.00 to 1.98 V).
- Ranking by rail-to-rail toggle rate at 2.25 V: 1. bc_aoi21_fcepd (569.5 MHz), 2. hv_aoi21_x2 (91.78 MHz).
- By toggle rate at own swing at 2.25 V: 1. bc_aoi21_fcepd (569.4 MHz, 0.00 to 2.25 V), 2. hv_aoi21_x2 (92.49 MHz, 0.00 to 2.24 V).
- Ranking by rail-to-rail toggle rate at 2.5 V: 1. bc_aoi21_fcepd (646.6 MHz), 2. hv_aoi21_x2 (102.4 MHz).
- By toggle rate at own swing at 2.5 V: 1. bc_aoi21_fcepd (646.4 MHz, 0.00 to 2.50 V), 2. hv_aoi21_x2 (102.9 MHz, 0.00 to 2.50 V).
- Ranking by rail-to-rail toggle rate at 3 V: 1. bc_aoi21_fcepd (788.4 MHz), 2. hv_aoi21_x2 (120.2 MHz).
- By toggle rate at own swing at 3 V: 1. bc_aoi21_fcepd (788.3 MHz, 0.00 to 3.00 V), 2. hv_aoi21_x2 (120.4 MHz, 0.00 to 3.00 V).
- Ranking by rail-to-rail toggle rate at 3.3 V: 1. bc_aoi21_fcepd (868.3 MHz), 2. hv_aoi21_x2 (129.1 MHz).
- By toggle rate at own swing at 3.3 V: 1. bc_aoi21_fcepd (852.4 MHz, 0.00 to 3.30 V), 2. hv_aoi21_x2 (129.2 MHz, 0.00 to 3.30 V).

## Held inputs

Mean delay at 2.5 V and 0.2 pF under each assignment of the other inputs; the first of each input is its slowest, which every other point uses.

- hv_aoi21_x2 at typ: A1 with A2=1 B=0 (1018 ps); A2 with A1=1 B=0 (1039 ps); B with A1=1 A2=0 (941 ps), then A1=0 A2=0 (721 ps), A1=0 A2=1 (910 ps).
- bc_aoi21_fcepd at typ: A1 with A2=1 B=0 (292 ps); A2 with A1=1 B=0 (313 ps); B with A1=1 A2=0 (296 ps), then A1=0 A2=0 (252 ps), A1=0 A2=1 (271 ps).
- hv_aoi21_x2 at slow: A1 with A2=1 B=0 (1429 ps); A2 with A1=1 B=0 (1459 ps); B with A1=1 A2=0 (1301 ps), then A1=0 A2=0 (993 ps), A1=0 A2=1 (1259 ps).
- bc_aoi21_fcepd at slow: A1 with A2=1 B=0 (401 ps); A2 with A1=1 B=0 (428 ps); B with A1=1 A2=0 (397 ps), then A1=0 A2=0 (340 ps), A1=0 A2=1 (365 ps).

## Out-of-rating points

Each HBT's peak figures over every run are set beside the ratings of its model card and the breakdown voltages of the SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2). Every run past a rating stands in the CSV.

- hv_aoi21_x2 at typ: no HBT.
- bc_aoi21_fcepd at typ: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 120 of 120 runs, worst 3.31 V: every run.
- bc_aoi21_fcepd at typ: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 120 of 120 runs, worst 3.31 V: every run.
- bc_aoi21_fcepd at typ: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 118 of 120 runs, worst 3.26 V: every run except toggle: A2 2 V (3000 MHz), A2 2.5 V (3000 MHz).
- bc_aoi21_fcepd at typ: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 60 of 120 runs, worst 19.4 mA: delay: 2.5 V 0.5 pF (all 3), 2.5 V 1 pF (all 3), 2.9 V 0.2 pF (A1), 3 V 0.2 pF (A1), 3.1 V 0.2 pF (A1), 3.2 V 0.2 pF (A1), 3.3 V 0.2 pF (all 3); toggle: A2 2 V (909.4 MHz, 454.7 MHz, 643.1 MHz, 540.7 MHz, 589.7 MHz, 615.8 MHz, 602.6 MHz, 909.4 MHz, 454.7 MHz, 643 MHz, 540.7 MHz, 589.7 MHz, 615.8 MHz, 602.6 MHz), A2 2.5 V (1486 MHz, 743.2 MHz, 1051 MHz, 883.8 MHz, 810.5 MHz, 846.3 MHz, 828.2 MHz, 1486 MHz, 743.2 MHz, 1051 MHz, 883.8 MHz, 810.5 MHz, 846.3 MHz, 828.2 MHz), A2 3.3 V (all 18); static current: 3.3 V.
- bc_aoi21_fcepd at typ: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 118 of 120 runs, worst 3.3 V: every run except toggle: A2 2 V (3000 MHz), A2 2.5 V (3000 MHz).
- bc_aoi21_fcepd at typ: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 118 of 120 runs, worst 3.3 V: every run except toggle: A2 2 V (3000 MHz), A2 2.5 V (3000 MHz).
- bc_aoi21_fcepd at typ: Q2 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 90 of 120 runs, worst 18.7 mA: every run except delay: 2.5 V 0.05 pF (all 3), 2.5 V 0.1 pF (all 3), 2 V 0.2 pF (all 3), 2.1 V 0.2 pF (all 3), 2.2 V 0.2 pF (all 3), 2.25 V 0.2 pF (all 3), 2.3 V 0.2 pF (all 3), 2.4 V 0.2 pF (all 3); toggle: A2 2 V (10 MHz, 3000 MHz, 227.4 MHz, 227.4 MHz), A2 2.5 V (3000 MHz); static current: 2 V.
- hv_aoi21_x2 at slow: no HBT.
- bc_aoi21_fcepd at slow: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 158 of 158 runs, worst 3.31 V: every run.
- bc_aoi21_fcepd at slow: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 158 of 158 runs, worst 3.31 V: every run.
- bc_aoi21_fcepd at slow: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 155 of 158 runs, worst 3.24 V: every run except toggle: A2 2 V (3000 MHz), A2 2.25 V (3000 MHz), A2 2.5 V (3000 MHz).
- bc_aoi21_fcepd at slow: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 50 of 158 runs, worst 11 mA: delay: 2.5 V 1 pF (all 3), 3.2 V 0.2 pF (A1), 3.3 V 0.2 pF (A1); toggle: A2 2.5 V (1136 MHz, 567.8 MHz, 803 MHz, 675.2 MHz, 619.2 MHz, 646.6 MHz, 660.7 MHz, 1135 MHz, 567.7 MHz, 802.8 MHz, 675.1 MHz, 619 MHz, 646.4 MHz, 660.6 MHz), A2 3 V (1510 MHz, 755 MHz, 1068 MHz, 897.9 MHz, 823.3 MHz, 788.4 MHz, 805.7 MHz, 1510 MHz, 754.9 MHz, 1068 MHz, 897.7 MHz, 823.2 MHz, 788.3 MHz, 805.6 MHz), A2 3.3 V (3000 MHz, 594 MHz, 1335 MHz, 890.5 MHz, 727.3 MHz, 804.8 MHz, 846.6 MHz, 868.3 MHz, 599.3 MHz, 1341 MHz, 896.4 MHz, 732.9 MHz, 810.5 MHz, 852.4 MHz, 874.1 MHz); static current: 3 V, 3.3 V.
- bc_aoi21_fcepd at slow: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 155 of 158 runs, worst 3.31 V: every run except toggle: A2 2 V (3000 MHz), A2 2.25 V (3000 MHz), A2 2.5 V (3000 MHz).
- bc_aoi21_fcepd at slow: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 155 of 158 runs, worst 3.31 V: every run except toggle: A2 2 V (3000 MHz), A2 2.25 V (3000 MHz), A2 2.5 V (3000 MHz).
- bc_aoi21_fcepd at slow: Q2 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 59 of 158 runs, worst 10.6 mA: delay: 2.5 V 1 pF (all 3), 3.1 V 0.2 pF (all 3), 3.2 V 0.2 pF (all 3), 3.3 V 0.2 pF (all 3); toggle: A2 2.5 V (1136 MHz, 567.8 MHz, 803 MHz, 675.2 MHz, 619.2 MHz, 646.6 MHz, 660.7 MHz, 1135 MHz, 567.7 MHz, 802.8 MHz, 675.1 MHz, 619 MHz, 646.4 MHz, 660.6 MHz), A2 3 V (1510 MHz, 755 MHz, 1068 MHz, 897.9 MHz, 823.3 MHz, 788.4 MHz, 805.7 MHz, 1510 MHz, 754.9 MHz, 1068 MHz, 897.7 MHz, 823.2 MHz, 788.3 MHz, 805.6 MHz), A2 3.3 V (all 18); static current: 3.3 V.

## Q2 after each fall

- bc_aoi21_fcepd at typ: Q2 saturated 2 ns after Y falls through 50% in 0 of 62 falls, highest V(NB2) then 1 mV.
- bc_aoi21_fcepd at slow: Q2 saturated 2 ns after Y falls through 50% in 0 of 62 falls, highest V(NB2) then 26 mV.

## Rerun and corners

The rerun in fresh sessions gave the same ranking and every toggle figure at each corner.

The corners rank the rivals alike at every toggle supply.

## Runs

| round | corner | ngspice runs | wall time (s) | peak memory (MB) | memory first / last point (MB) |
|---|---|---|---|---|---|
| 1 | typ | 242 | 321 | 100 | 21 / 23 |
| 1 | slow | 322 | 424 | 100 | 21 / 24 |
| 2 | typ | 242 | 320 | 100 | 21 / 23 |
| 2 | slow | 322 | 435 | 100 | 21 / 24 |

Runs that ngspice stopped, each run once more with a largest step 0.578 times as long:

- bc_aoi21_fcepd at typ, round 1: toggle of A2 at 2 V, 454.7 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 815.7 MHz (A1=1 B=0)
- bc_aoi21_fcepd at slow, round 1: toggle of A2 at 3.3 V, 148.5 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 890.5 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 868.3 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 149.8 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 599.3 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 896.4 MHz (A1=1 B=0)
- bc_aoi21_fcepd at typ, round 2: toggle of A2 at 2 V, 454.7 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 815.7 MHz (A1=1 B=0)
- bc_aoi21_fcepd at slow, round 2: toggle of A2 at 3.3 V, 148.5 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 890.5 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 868.3 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 149.8 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 599.3 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 896.4 MHz (A1=1 B=0)

Toggle searches run from 10 MHz to 3000 MHz with 2 unjudged and 4 judged cycles; own levels are those that Y reaches 10 ns after each edge at 0.2 pF.

