# OAI21 sweep

Written by `nabix sweep oai21 --load 0.2p --vdd 2.0:3.3 --corners typ,slow --repeat` at commit b4cf39ef2339, with uncommitted changes, on the netlists that `signoff extract` writes. Inputs switch through a 100 ps (10-90%) ramp while the other inputs hold an assignment, read from the Verilog model, under which the input alone moves Y. Every assignment runs at 2.5 V and 0.2 pF, each input keeps its slowest one at every other point, and the slowest input gives each figure.

Rivals swept: hv_oai21_x2, bc_oai21_fcepd.

## typ (tt, 25 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps), slowest input | toggle rate at 2 V | toggle rate at 2.5 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|
| hv_oai21_x2 | 1613 / 472 / 1042, A2 with A1=0 B=1 | 108.2 MHz; own swing 108.4 MHz (0.00 to 2.00 V); A2 with A1=0 B=1 | 143.6 MHz; own swing 143.7 MHz (0.00 to 2.50 V); A2 with A1=0 B=1 | 185.6 MHz; own swing 185.6 MHz (0.00 to 3.30 V); A2 with A1=0 B=1 | 27.2, A2 with A1=0 B=1 | 0.0705 at 2 V, 0.0683 at 2.5 V, 0.0655 at 3.3 V |
| bc_oai21_fcepd | 255 / 386 / 321, A2 with A1=0 B=1 | 513.7 MHz; own swing 513.7 MHz (0.00 to 2.00 V); A2 with A1=0 B=1 | 770.9 MHz; own swing 770.9 MHz (0.00 to 2.50 V); A2 with A1=0 B=1 | 1122 MHz; own swing 1122 MHz (0.00 to 3.30 V); A2 with A1=0 B=1 | 72.0, A2 with A1=0 B=1 | 0.0832 at 2 V, 0.0829 at 2.5 V, 0.0858 at 3.3 V |

- Ranking by rail-to-rail toggle rate at 2 V: 1. bc_oai21_fcepd (513.7 MHz), 2. hv_oai21_x2 (108.2 MHz).
- By toggle rate at own swing at 2 V: 1. bc_oai21_fcepd (513.7 MHz, 0.00 to 2.00 V), 2. hv_oai21_x2 (108.4 MHz, 0.00 to 2.00 V).
- Ranking by rail-to-rail toggle rate at 2.5 V: 1. bc_oai21_fcepd (770.9 MHz), 2. hv_oai21_x2 (143.6 MHz).
- By toggle rate at own swing at 2.5 V: 1. bc_oai21_fcepd (770.9 MHz, 0.00 to 2.50 V), 2. hv_oai21_x2 (143.7 MHz, 0.00 to 2.50 V).
- Ranking by rail-to-rail toggle rate at 3.3 V: 1. bc_oai21_fcepd (1122 MHz), 2. hv_oai21_x2 (185.6 MHz).
- By toggle rate at own swing at 3.3 V: 1. bc_oai21_fcepd (1122 MHz, 0.00 to 3.30 V), 2. hv_oai21_x2 (185.6 MHz, 0.00 to 3.30 V).

## slow (ss, 125 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps), slowest input | toggle rate at 2 V | toggle rate at 2.25 V | toggle rate at 2.5 V | toggle rate at 3 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|---|---|
| hv_oai21_x2 | 2237 / 693 / 1465, A2 with A1=0 B=1 | 79.54 MHz; own swing 80.97 MHz (0.00 to 1.98 V); A2 with A1=0 B=1 | 91.51 MHz; own swing 92.22 MHz (0.00 to 2.24 V); A2 with A1=0 B=1 | 102.2 MHz; own swing 102.6 MHz (0.00 to 2.50 V); A2 with A1=0 B=1 | 119.9 MHz; own swing 120 MHz (0.00 to 3.00 V); A2 with A1=0 B=1 | 128.8 MHz; own swing 128.9 MHz (0.00 to 3.30 V); A2 with A1=0 B=1 | 27.2, A2 with A1=0 B=1 | 0.121 at 2 V, 0.126 at 2.25 V, 0.13 at 2.5 V, 0.14 at 3 V, 0.146 at 3.3 V |
| bc_oai21_fcepd | 336 / 544 / 440, A2 with A1=0 B=1 | 428.7 MHz; own swing 428.7 MHz (0.00 to 2.00 V); A2 with A1=0 B=1 | 517 MHz; own swing 517 MHz (0.00 to 2.25 V); A2 with A1=0 B=1 | 600.3 MHz; own swing 600.3 MHz (0.00 to 2.50 V); A2 with A1=0 B=1 | 763.9 MHz; own swing 763.9 MHz (0.00 to 3.00 V); A2 with A1=0 B=1 | 835.2 MHz; own swing 853.5 MHz (0.00 to 3.30 V); A2 with A1=0 B=1 | 72.6, A2 with A1=0 B=1 | 0.559 at 2 V, 0.577 at 2.25 V, 0.596 at 2.5 V, 0.633 at 3 V, 0.657 at 3.3 V |

- Ranking by rail-to-rail toggle rate at 2 V: 1. bc_oai21_fcepd (428.7 MHz), 2. hv_oai21_x2 (79.54 MHz).
- By toggle rate at own swing at 2 V: 1. bc_oai21_fcepd (428.7 MHz, 0.00 to 2.00 V), 2. hv_oai21_x2 (80.97 MHz, 0.00 to 1.98 V).
- Ranking by rail-to-rail toggle rate at 2.25 V: 1. bc_oai21_fcepd (517 MHz), 2. hv_oai21_x2 (91.51 MHz).
- By toggle rate at own swing at 2.25 V: 1. bc_oai21_fcepd (517 MHz, 0.00 to 2.25 V), 2. hv_oai21_x2 (92.22 MHz, 0.00 to 2.24 V).
- Ranking by rail-to-rail toggle rate at 2.5 V: 1. bc_oai21_fcepd (600.3 MHz), 2. hv_oai21_x2 (102.2 MHz).
- By toggle rate at own swing at 2.5 V: 1. bc_oai21_fcepd (600.3 MHz, 0.00 to 2.50 V), 2. hv_oai21_x2 (102.6 MHz, 0.00 to 2.50 V).
- Ranking by rail-to-rail toggle rate at 3 V: 1. bc_oai21_fcepd (763.9 MHz), 2. hv_oai21_x2 (119.9 MHz).
- By toggle rate at own swing at 3 V: 1. bc_oai21_fcepd (763.9 MHz, 0.00 to 3.00 V), 2. hv_oai21_x2 (120 MHz, 0.00 to 3.00 V).
- Ranking by rail-to-rail toggle rate at 3.3 V: 1. bc_oai21_fcepd (835.2 MHz), 2. hv_oai21_x2 (128.8 MHz).
- By toggle rate at own swing at 3.3 V: 1. bc_oai21_fcepd (853.5 MHz, 0.00 to 3.30 V), 2. hv_oai21_x2 (128.9 MHz, 0.00 to 3.30 V).

## Held inputs

Mean delay at 2.5 V and 0.2 pF under each assignment of the other inputs; the first of each input is its slowest, which every other point uses.

- hv_oai21_x2 at typ: A1 with A2=0 B=1 (1031 ps); A2 with A1=0 B=1 (1042 ps); B with A1=0 A2=1 (630 ps), then A1=1 A2=0 (624 ps), A1=1 A2=1 (578 ps).
- bc_oai21_fcepd at typ: A1 with A2=0 B=1 (298 ps); A2 with A1=0 B=1 (321 ps); B with A1=0 A2=1 (299 ps), then A1=1 A2=0 (262 ps), A1=1 A2=1 (254 ps).
- hv_oai21_x2 at slow: A1 with A2=0 B=1 (1448 ps); A2 with A1=0 B=1 (1465 ps); B with A1=0 A2=1 (886 ps), then A1=1 A2=0 (876 ps), A1=1 A2=1 (803 ps).
- bc_oai21_fcepd at slow: A1 with A2=0 B=1 (407 ps); A2 with A1=0 B=1 (440 ps); B with A1=0 A2=1 (404 ps), then A1=1 A2=0 (357 ps), A1=1 A2=1 (345 ps).

## Out-of-rating points

Each HBT's peak figures over every run are set beside the ratings of its model card and the breakdown voltages of the SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2). Every run past a rating stands in the CSV.

- hv_oai21_x2 at typ: no HBT.
- bc_oai21_fcepd at typ: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 120 of 120 runs, worst 3.31 V: every run.
- bc_oai21_fcepd at typ: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 120 of 120 runs, worst 3.31 V: every run.
- bc_oai21_fcepd at typ: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 119 of 120 runs, worst 3.27 V: every run except toggle: A2 2 V (3000 MHz).
- bc_oai21_fcepd at typ: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 52 of 120 runs, worst 18.9 mA: delay: 2.5 V 0.5 pF (all 3), 2.5 V 1 pF (all 3), 3 V 0.2 pF (B), 3.1 V 0.2 pF (B), 3.2 V 0.2 pF (B), 3.3 V 0.2 pF (all 3); toggle: A2 2 V (902.1 MHz, 637.9 MHz, 536.4 MHz, 524.9 MHz, 902.1 MHz, 637.9 MHz, 536.4 MHz, 524.9 MHz), A2 2.5 V (1477 MHz, 738.3 MHz, 1044 MHz, 877.9 MHz, 805.1 MHz, 770.9 MHz, 787.8 MHz, 1477 MHz, 738.3 MHz, 1044 MHz, 877.9 MHz, 805.1 MHz, 770.9 MHz, 787.8 MHz), A2 3.3 V (10 MHz, 3000 MHz, 573.5 MHz, 2294 MHz, 1147 MHz, 964.5 MHz, 1052 MHz, 1098 MHz, 1122 MHz, 573.5 MHz, 2294 MHz, 1147 MHz, 964.5 MHz, 1052 MHz, 1098 MHz, 1122 MHz); static current: 2.5 V, 3.3 V.
- bc_oai21_fcepd at typ: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 118 of 120 runs, worst 3.3 V: every run except toggle: A2 2 V (3000 MHz), A2 2.5 V (3000 MHz).
- bc_oai21_fcepd at typ: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 119 of 120 runs, worst 3.3 V: every run except toggle: A2 2 V (3000 MHz).
- bc_oai21_fcepd at typ: Q2 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 80 of 120 runs, worst 17.9 mA: every run except delay: 2.5 V 0.05 pF (all 3), 2.5 V 0.1 pF (all 3), 2 V 0.2 pF (all 3), 2.1 V 0.2 pF (all 3), 2.2 V 0.2 pF (all 3), 2.25 V 0.2 pF (all 3), 2.3 V 0.2 pF (all 3), 2.4 V 0.2 pF (all 3); toggle: A2 2 V (10 MHz, 3000 MHz, 225.5 MHz, 451.1 MHz, 536.4 MHz, 491.9 MHz, 513.7 MHz, 524.9 MHz, 225.5 MHz, 451.1 MHz, 536.4 MHz, 491.9 MHz, 513.7 MHz, 524.9 MHz), A2 2.5 V (3000 MHz); static current: 2 V.
- hv_oai21_x2 at slow: no HBT.
- bc_oai21_fcepd at slow: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 158 of 158 runs, worst 3.31 V: every run.
- bc_oai21_fcepd at slow: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 158 of 158 runs, worst 3.31 V: every run.
- bc_oai21_fcepd at slow: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 156 of 158 runs, worst 3.26 V: every run except toggle: A2 2 V (3000 MHz), A2 2.25 V (3000 MHz).
- bc_oai21_fcepd at slow: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 47 of 158 runs, worst 10.9 mA: delay: 2.5 V 1 pF (all 3), 3.2 V 0.2 pF (B), 3.3 V 0.2 pF (B); toggle: A2 2.5 V (1125 MHz, 795.6 MHz, 669 MHz, 613.5 MHz, 587.5 MHz, 600.3 MHz, 1125 MHz, 795.6 MHz, 669 MHz, 613.5 MHz, 587.5 MHz, 600.3 MHz), A2 3 V (1495 MHz, 747.5 MHz, 1057 MHz, 888.9 MHz, 815.2 MHz, 780.6 MHz, 763.9 MHz, 1495 MHz, 747.5 MHz, 1057 MHz, 888.9 MHz, 815.2 MHz, 780.6 MHz, 763.9 MHz), A2 3.3 V (3000 MHz, 1707 MHz, 853.5 MHz, 717.7 MHz, 782.6 MHz, 817.3 MHz, 835.2 MHz, 1707 MHz, 853.5 MHz, 1207 MHz, 1015 MHz, 930.7 MHz, 891.2 MHz, 872.1 MHz); static current: 3 V, 3.3 V.
- bc_oai21_fcepd at slow: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 154 of 158 runs, worst 3.31 V: every run except toggle: A2 2 V (3000 MHz), A2 2.25 V (3000 MHz), A2 2.5 V (3000 MHz), A2 3 V (3000 MHz).
- bc_oai21_fcepd at slow: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 155 of 158 runs, worst 3.31 V: every run except toggle: A2 2 V (3000 MHz), A2 2.25 V (3000 MHz), A2 2.5 V (3000 MHz).
- bc_oai21_fcepd at slow: Q2 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 49 of 158 runs, worst 10.2 mA: delay: 2.5 V 1 pF (all 3), 3.1 V 0.2 pF (all 3), 3.2 V 0.2 pF (all 3), 3.3 V 0.2 pF (all 3); toggle: A2 2.5 V (1125 MHz, 795.6 MHz, 1125 MHz, 795.6 MHz), A2 3 V (1495 MHz, 747.5 MHz, 1057 MHz, 888.9 MHz, 815.2 MHz, 780.6 MHz, 763.9 MHz, 1495 MHz, 747.5 MHz, 1057 MHz, 888.9 MHz, 815.2 MHz, 780.6 MHz, 763.9 MHz), A2 3.3 V (all 18); static current: 3.3 V.

## Q2 after each fall

- bc_oai21_fcepd at typ: Q2 saturated 2 ns after Y falls through 50% in 0 of 62 falls, highest V(NB2) then -0 mV.
- bc_oai21_fcepd at slow: Q2 saturated 2 ns after Y falls through 50% in 0 of 62 falls, highest V(NB2) then 1 mV.

## Rerun and corners

The rerun in fresh sessions gave the same ranking and every toggle figure at each corner.

The corners rank the rivals alike at every toggle supply.

## Runs

| round | corner | ngspice runs | wall time (s) | peak memory (MB) | memory first / last point (MB) |
|---|---|---|---|---|---|
| 1 | typ | 243 | 189 | 85 | 21 / 23 |
| 1 | slow | 320 | 259 | 85 | 21 / 23 |
| 2 | typ | 243 | 189 | 85 | 21 / 23 |
| 2 | slow | 320 | 264 | 85 | 21 / 23 |

Runs that ngspice stopped, each run once more with a largest step 0.578 times as long:

- bc_oai21_fcepd at typ, round 1: toggle of A2 at 3.3 V, 1052 MHz (A1=0 B=1), toggle of A2 at 3.3 V, 1052 MHz (A1=0 B=1)
- bc_oai21_fcepd at slow, round 1: toggle of A2 at 3.3 V, 853.5 MHz (A1=0 B=1), toggle of A2 at 3.3 V, 717.7 MHz (A1=0 B=1), toggle of A2 at 3.3 V, 1015 MHz (A1=0 B=1), toggle of A2 at 3.3 V, 930.7 MHz (A1=0 B=1)
- bc_oai21_fcepd at typ, round 2: toggle of A2 at 3.3 V, 1052 MHz (A1=0 B=1), toggle of A2 at 3.3 V, 1052 MHz (A1=0 B=1)
- bc_oai21_fcepd at slow, round 2: toggle of A2 at 3.3 V, 853.5 MHz (A1=0 B=1), toggle of A2 at 3.3 V, 717.7 MHz (A1=0 B=1), toggle of A2 at 3.3 V, 1015 MHz (A1=0 B=1), toggle of A2 at 3.3 V, 930.7 MHz (A1=0 B=1)

Toggle searches run from 10 MHz to 3000 MHz with 2 unjudged and 4 judged cycles; own levels are those that Y reaches 10 ns after each edge at 0.2 pF.

