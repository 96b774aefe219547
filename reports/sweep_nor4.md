# NOR4 sweep

Written by `nabix sweep nor4 --load 0.2p --vdd 2.0:3.3 --corners typ,slow --repeat` at commit b4cf39ef2339, with uncommitted changes, on the netlists that `signoff extract` writes. Inputs switch through a 100 ps (10-90%) ramp while the other inputs hold an assignment, read from the Verilog model, under which the input alone moves Y. Every assignment runs at 2.5 V and 0.2 pF, each input keeps its slowest one at every other point, and the slowest input gives each figure.

Rivals swept: hv_nor4_x2, bc_nor4_fcepd.

## typ (tt, 25 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps), slowest input | toggle rate at 2 V | toggle rate at 2.5 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|
| hv_nor4_x2 | 3160 / 313 / 1736, A with B=0 C=0 D=0 | 54.45 MHz; own swing 62.13 MHz (0.00 to 1.87 V); A with B=0 C=0 D=0 | 72.49 MHz; own swing 75.48 MHz (0.00 to 2.46 V); A with B=0 C=0 D=0 | 96.14 MHz; own swing 96.97 MHz (0.00 to 3.29 V); A with B=0 C=0 D=0 | 27.6, A with B=0 C=0 D=0 | 0.0446 at 2 V, 0.042 at 2.5 V, 0.0389 at 3.3 V |
| bc_nor4_fcepd | 402 / 402 / 402, A with B=0 C=0 D=0 | 346.5 MHz; own swing 346.5 MHz (0.00 to 2.00 V); A with B=0 C=0 D=0 | 556.9 MHz; own swing 556.9 MHz (0.00 to 2.50 V); A with B=0 C=0 D=0 | 848.2 MHz; own swing 848.2 MHz (0.00 to 3.30 V); A with B=0 C=0 D=0 | 79.4, A with B=0 C=0 D=0 | 0.186 at 2 V, 0.177 at 2.5 V, 0.168 at 3.3 V |

- Ranking by rail-to-rail toggle rate at 2 V: 1. bc_nor4_fcepd (346.5 MHz), 2. hv_nor4_x2 (54.45 MHz).
- By toggle rate at own swing at 2 V: 1. bc_nor4_fcepd (346.5 MHz, 0.00 to 2.00 V), 2. hv_nor4_x2 (62.13 MHz, 0.00 to 1.87 V).
- Ranking by rail-to-rail toggle rate at 2.5 V: 1. bc_nor4_fcepd (556.9 MHz), 2. hv_nor4_x2 (72.49 MHz).
- By toggle rate at own swing at 2.5 V: 1. bc_nor4_fcepd (556.9 MHz, 0.00 to 2.50 V), 2. hv_nor4_x2 (75.48 MHz, 0.00 to 2.46 V).
- Ranking by rail-to-rail toggle rate at 3.3 V: 1. bc_nor4_fcepd (848.2 MHz), 2. hv_nor4_x2 (96.14 MHz).
- By toggle rate at own swing at 3.3 V: 1. bc_nor4_fcepd (848.2 MHz, 0.00 to 3.30 V), 2. hv_nor4_x2 (96.97 MHz, 0.00 to 3.29 V).

## slow (ss, 125 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps), slowest input | toggle rate at 2 V | toggle rate at 2.25 V | toggle rate at 2.5 V | toggle rate at 3 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|---|---|
| hv_nor4_x2 | 4396 / 419 / 2408, A with B=0 C=0 D=0 | 39.96 MHz; own swing 56.39 MHz (0.00 to 1.62 V); A with B=0 C=0 D=0 | 46.03 MHz; own swing 58.87 MHz (0.00 to 1.97 V); A with B=0 C=0 D=0 | 51.42 MHz; own swing 61.72 MHz (0.00 to 2.29 V); A with B=0 C=0 D=0 | 60.49 MHz; own swing 67.63 MHz (0.00 to 2.86 V); A with B=0 C=0 D=0 | 65 MHz; own swing 70.98 MHz (0.00 to 3.19 V); A with B=0 C=0 D=0 | 25.8, A with B=0 C=0 D=0 | 0.135 at 2 V, 0.139 at 2.25 V, 0.144 at 2.5 V, 0.153 at 3 V, 0.159 at 3.3 V |
| bc_nor4_fcepd | 523 / 551 / 537, A with B=0 C=0 D=0 | 279.5 MHz; own swing 279.5 MHz (0.00 to 2.00 V); A with B=0 C=0 D=0 | 363.2 MHz; own swing 363.2 MHz (0.00 to 2.25 V); A with B=0 C=0 D=0 | 436.3 MHz; own swing 436.3 MHz (0.00 to 2.50 V); A with B=0 C=0 D=0 | 569.9 MHz; own swing 569.9 MHz (0.00 to 3.00 V); A with B=0 C=0 D=0 | 630.2 MHz; own swing 630.2 MHz (0.00 to 3.30 V); A with B=0 C=0 D=0 | 80.1, A with B=0 C=0 D=0 | 0.911 at 2 V, 0.939 at 2.25 V, 0.968 at 2.5 V, 1.03 at 3 V, 1.06 at 3.3 V |

- Ranking by rail-to-rail toggle rate at 2 V: 1. bc_nor4_fcepd (279.5 MHz), 2. hv_nor4_x2 (39.96 MHz).
- By toggle rate at own swing at 2 V: 1. bc_nor4_fcepd (279.5 MHz, 0.00 to 2.00 V), 2. hv_nor4_x2 (56.39 MHz, 0.00 to 1.62 V).
- Ranking by rail-to-rail toggle rate at 2.25 V: 1. bc_nor4_fcepd (363.2 MHz), 2. hv_nor4_x2 (46.03 MHz).
- By toggle rate at own swing at 2.25 V: 1. bc_nor4_fcepd (363.2 MHz, 0.00 to 2.25 V), 2. hv_nor4_x2 (58.87 MHz, 0.00 to 1.97 V).
- Ranking by rail-to-rail toggle rate at 2.5 V: 1. bc_nor4_fcepd (436.3 MHz), 2. hv_nor4_x2 (51.42 MHz).
- By toggle rate at own swing at 2.5 V: 1. bc_nor4_fcepd (436.3 MHz, 0.00 to 2.50 V), 2. hv_nor4_x2 (61.72 MHz, 0.00 to 2.29 V).
- Ranking by rail-to-rail toggle rate at 3 V: 1. bc_nor4_fcepd (569.9 MHz), 2. hv_nor4_x2 (60.49 MHz).
- By toggle rate at own swing at 3 V: 1. bc_nor4_fcepd (569.9 MHz, 0.00 to 3.00 V), 2. hv_nor4_x2 (67.63 MHz, 0.00 to 2.86 V).
- Ranking by rail-to-rail toggle rate at 3.3 V: 1. bc_nor4_fcepd (630.2 MHz), 2. hv_nor4_x2 (65 MHz).
- By toggle rate at own swing at 3.3 V: 1. bc_nor4_fcepd (630.2 MHz, 0.00 to 3.30 V), 2. hv_nor4_x2 (70.98 MHz, 0.00 to 3.19 V).

## Held inputs

Mean delay at 2.5 V and 0.2 pF under each assignment of the other inputs; the first of each input is its slowest, which every other point uses.

- hv_nor4_x2 at typ: A with B=0 C=0 D=0 (1736 ps); B with A=0 C=0 D=0 (1725 ps); C with A=0 B=0 D=0 (1689 ps); D with A=0 B=0 C=0 (1650 ps).
- bc_nor4_fcepd at typ: A with B=0 C=0 D=0 (402 ps); B with A=0 C=0 D=0 (383 ps); C with A=0 B=0 D=0 (350 ps); D with A=0 B=0 C=0 (298 ps).
- hv_nor4_x2 at slow: A with B=0 C=0 D=0 (2408 ps); B with A=0 C=0 D=0 (2392 ps); C with A=0 B=0 D=0 (2343 ps); D with A=0 B=0 C=0 (2287 ps).
- bc_nor4_fcepd at slow: A with B=0 C=0 D=0 (537 ps); B with A=0 C=0 D=0 (511 ps); C with A=0 B=0 D=0 (464 ps); D with A=0 B=0 C=0 (391 ps).

## Out-of-rating points

Each HBT's peak figures over every run are set beside the ratings of its model card and the breakdown voltages of the SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2). Every run past a rating stands in the CSV.

- hv_nor4_x2 at typ: no HBT.
- bc_nor4_fcepd at typ: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 138 of 138 runs, worst 3.31 V: every run.
- bc_nor4_fcepd at typ: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 138 of 138 runs, worst 3.31 V: every run.
- bc_nor4_fcepd at typ: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 137 of 138 runs, worst 3.28 V: every run except toggle: A 2 V (3000 MHz).
- bc_nor4_fcepd at typ: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 24 of 138 runs, worst 16.8 mA: delay: 2.5 V 0.5 pF (D), 2.5 V 1 pF (all 4), 3.1 V 0.2 pF (D), 3.2 V 0.2 pF (D), 3.3 V 0.2 pF (all 4); toggle: A 2 V (708.2 MHz, 708.2 MHz), A 2.5 V (1138 MHz, 1138 MHz), A 3.3 V (10 MHz, 3000 MHz, 433.4 MHz, 1734 MHz, 866.8 MHz, 433.4 MHz, 1734 MHz, 866.8 MHz); static current: 3.3 V.
- bc_nor4_fcepd at typ: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 136 of 138 runs, worst 3.3 V: every run except toggle: A 2 V (3000 MHz), A 2.5 V (3000 MHz).
- bc_nor4_fcepd at typ: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 137 of 138 runs, worst 3.3 V: every run except toggle: A 2 V (3000 MHz).
- bc_nor4_fcepd at typ: Q2 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 88 of 138 runs, worst 16.2 mA: every run except delay: 2.5 V 0.05 pF (all 4), 2.5 V 0.1 pF (all 4), 2 V 0.2 pF (all 4), 2.1 V 0.2 pF (all 4), 2.2 V 0.2 pF (all 4), 2.25 V 0.2 pF (all 4), 2.3 V 0.2 pF (all 4), 2.4 V 0.2 pF (all 4); toggle: A 2 V (10 MHz, 3000 MHz, 177 MHz, 354.1 MHz, 250.4 MHz, 297.8 MHz, 324.7 MHz, 339.1 MHz, 346.5 MHz, 177 MHz, 354.1 MHz, 250.4 MHz, 297.8 MHz, 324.7 MHz, 339.1 MHz, 346.5 MHz), A 2.5 V (3000 MHz); static current: 2 V.
- hv_nor4_x2 at slow: no HBT.
- bc_nor4_fcepd at slow: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 176 of 176 runs, worst 3.31 V: every run.
- bc_nor4_fcepd at slow: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 176 of 176 runs, worst 3.31 V: every run.
- bc_nor4_fcepd at slow: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 174 of 176 runs, worst 3.27 V: every run except toggle: A 2 V (3000 MHz), A 2.25 V (3000 MHz).
- bc_nor4_fcepd at slow: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 18 of 176 runs, worst 10.2 mA: delay: 2.5 V 1 pF (all 4), 3.3 V 0.2 pF (D); toggle: A 2.5 V (853.9 MHz, 853.9 MHz), A 3 V (1115 MHz, 788.6 MHz, 1115 MHz, 788.6 MHz), A 3.3 V (3000 MHz, 1260 MHz, 891.3 MHz, 749.5 MHz, 1260 MHz, 891.3 MHz, 749.5 MHz).
- bc_nor4_fcepd at slow: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 172 of 176 runs, worst 3.31 V: every run except toggle: A 2 V (3000 MHz), A 2.25 V (3000 MHz), A 2.5 V (3000 MHz), A 3 V (3000 MHz).
- bc_nor4_fcepd at slow: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 173 of 176 runs, worst 3.31 V: every run except toggle: A 2 V (3000 MHz), A 2.25 V (3000 MHz), A 2.5 V (3000 MHz).
- bc_nor4_fcepd at slow: Q2 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 38 of 176 runs, worst 9.48 mA: delay: 2.5 V 1 pF (all 4), 3.1 V 0.2 pF (all 4), 3.2 V 0.2 pF (all 4), 3.3 V 0.2 pF (all 4); toggle: A 3 V (1115 MHz, 788.6 MHz, 1115 MHz, 788.6 MHz), A 3.3 V (10 MHz, 315.1 MHz, 1260 MHz, 630.2 MHz, 891.3 MHz, 749.5 MHz, 687.3 MHz, 658.1 MHz, 644 MHz, 315.1 MHz, 1260 MHz, 630.2 MHz, 891.3 MHz, 749.5 MHz, 687.3 MHz, 658.1 MHz, 644 MHz); static current: 3.3 V.

## Q2 after each fall

- bc_nor4_fcepd at typ: Q2 saturated 2 ns after Y falls through 50% in 0 of 80 falls, highest V(NB2) then 0 mV.
- bc_nor4_fcepd at slow: Q2 saturated 2 ns after Y falls through 50% in 0 of 80 falls, highest V(NB2) then 1 mV.

## Rerun and corners

The rerun in fresh sessions gave the same ranking and every toggle figure at each corner.

The corners rank the rivals alike at every toggle supply.

## Runs

| round | corner | ngspice runs | wall time (s) | peak memory (MB) | memory first / last point (MB) |
|---|---|---|---|---|---|
| 1 | typ | 276 | 295 | 85 | 21 / 24 |
| 1 | slow | 355 | 387 | 85 | 21 / 25 |
| 2 | typ | 276 | 286 | 85 | 21 / 24 |
| 2 | slow | 355 | 382 | 85 | 21 / 25 |

Runs that ngspice stopped, each run once more with a largest step 0.578 times as long:

- bc_nor4_fcepd at slow, round 1: toggle of A at 3.3 V, 891.3 MHz (B=0 C=0 D=0), toggle of A at 3.3 V, 749.5 MHz (B=0 C=0 D=0)
- bc_nor4_fcepd at slow, round 2: toggle of A at 3.3 V, 891.3 MHz (B=0 C=0 D=0), toggle of A at 3.3 V, 749.5 MHz (B=0 C=0 D=0)

Toggle searches run from 10 MHz to 3000 MHz with 2 unjudged and 4 judged cycles; own levels are those that Y reaches 10 ns after each edge at 0.2 pF.

