# NOR4 sweep

Written by `nabix sweep nor4 --load 0.2p --vdd 2.0:3.3 --corners typ,slow --repeat` at commit cd5ef27538b6, on the netlists that `signoff extract` writes. Inputs switch through a 100 ps (10-90%) ramp while the other inputs hold an assignment, read from the Verilog model, under which the input alone moves Y. Every assignment runs at 2.5 V and 0.2 pF, each input keeps its slowest one at every other point, and the slowest input gives each figure.

Rivals swept: hv_nor4_x2, bc_nor4_fcepd.

## typ (tt, 25 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps), slowest input | toggle rate at 2 V | toggle rate at 2.5 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|
| hv_nor4_x2 | 3160 / 313 / 1736, A with B=0 C=0 D=0 | 54.45 MHz; own swing 62.13 MHz (0.00 to 1.87 V); A with B=0 C=0 D=0 | 72.49 MHz; own swing 75.48 MHz (0.00 to 2.46 V); A with B=0 C=0 D=0 | 96.14 MHz; own swing 96.97 MHz (0.00 to 3.29 V); A with B=0 C=0 D=0 | 27.6, A with B=0 C=0 D=0 | 0.0446 at 2 V, 0.042 at 2.5 V, 0.0389 at 3.3 V |
| bc_nor4_fcepd | 399 / 402 / 400, A with B=0 C=0 D=0 | 409.2 MHz; own swing 409.2 MHz (0.00 to 2.00 V); A with B=0 C=0 D=0 | 627.8 MHz; own swing 627.8 MHz (0.00 to 2.50 V); A with B=0 C=0 D=0 | 896.9 MHz; own swing 896.9 MHz (0.00 to 3.30 V); A with B=0 C=0 D=0 | 88.4, A with B=0 C=0 D=0 | 0.186 at 2 V, 0.177 at 2.5 V, 0.168 at 3.3 V |

- Ranking by rail-to-rail toggle rate at 2 V: 1. bc_nor4_fcepd (409.2 MHz), 2. hv_nor4_x2 (54.45 MHz).
- By toggle rate at own swing at 2 V: 1. bc_nor4_fcepd (409.2 MHz, 0.00 to 2.00 V), 2. hv_nor4_x2 (62.13 MHz, 0.00 to 1.87 V).
- Ranking by rail-to-rail toggle rate at 2.5 V: 1. bc_nor4_fcepd (627.8 MHz), 2. hv_nor4_x2 (72.49 MHz).
- By toggle rate at own swing at 2.5 V: 1. bc_nor4_fcepd (627.8 MHz, 0.00 to 2.50 V), 2. hv_nor4_x2 (75.48 MHz, 0.00 to 2.46 V).
- Ranking by rail-to-rail toggle rate at 3.3 V: 1. bc_nor4_fcepd (896.9 MHz), 2. hv_nor4_x2 (96.14 MHz).
- By toggle rate at own swing at 3.3 V: 1. bc_nor4_fcepd (896.9 MHz, 0.00 to 3.30 V), 2. hv_nor4_x2 (96.97 MHz, 0.00 to 3.29 V).

## slow (ss, 125 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps), slowest input | toggle rate at 2 V | toggle rate at 2.25 V | toggle rate at 2.5 V | toggle rate at 3 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|---|---|
| hv_nor4_x2 | 4396 / 419 / 2408, A with B=0 C=0 D=0 | 39.96 MHz; own swing 56.39 MHz (0.00 to 1.62 V); A with B=0 C=0 D=0 | 46.03 MHz; own swing 58.87 MHz (0.00 to 1.97 V); A with B=0 C=0 D=0 | 51.42 MHz; own swing 61.72 MHz (0.00 to 2.29 V); A with B=0 C=0 D=0 | 60.49 MHz; own swing 67.63 MHz (0.00 to 2.86 V); A with B=0 C=0 D=0 | 65 MHz; own swing 70.98 MHz (0.00 to 3.19 V); A with B=0 C=0 D=0 | 25.8, A with B=0 C=0 D=0 | 0.135 at 2 V, 0.139 at 2.25 V, 0.144 at 2.5 V, 0.153 at 3 V, 0.159 at 3.3 V |
| bc_nor4_fcepd | 518 / 551 / 534, A with B=0 C=0 D=0 | 337 MHz; own swing 336.9 MHz (0.00 to 2.00 V); A with B=0 C=0 D=0 | 410 MHz; own swing 410 MHz (0.00 to 2.25 V); A with B=0 C=0 D=0 | 481.4 MHz; own swing 481.3 MHz (0.00 to 2.50 V); A with B=0 C=0 D=0 | 602.7 MHz; own swing 602.7 MHz (0.00 to 3.00 V); A with B=0 C=0 D=0 | 666.1 MHz; own swing 671.3 MHz (0.00 to 3.30 V); A with B=0 C=0 D=0 | 89.9, A with B=0 C=0 D=0 | 0.911 at 2 V, 0.939 at 2.25 V, 0.968 at 2.5 V, 1.03 at 3 V, 1.06 at 3.3 V |

- Ranking by rail-to-rail toggle rate at 2 V: 1. bc_nor4_fcepd (337 MHz), 2. hv_nor4_x2 (39.96 MHz).
- By toggle rate at own swing at 2 V: 1. bc_nor4_fcepd (336.9 MHz, 0.00 to 2.00 V), 2. hv_nor4_x2 (56.39 MHz, 0.00 to 1.62 V).
- Ranking by rail-to-rail toggle rate at 2.25 V: 1. bc_nor4_fcepd (410 MHz), 2. hv_nor4_x2 (46.03 MHz).
- By toggle rate at own swing at 2.25 V: 1. bc_nor4_fcepd (410 MHz, 0.00 to 2.25 V), 2. hv_nor4_x2 (58.87 MHz, 0.00 to 1.97 V).
- Ranking by rail-to-rail toggle rate at 2.5 V: 1. bc_nor4_fcepd (481.4 MHz), 2. hv_nor4_x2 (51.42 MHz).
- By toggle rate at own swing at 2.5 V: 1. bc_nor4_fcepd (481.3 MHz, 0.00 to 2.50 V), 2. hv_nor4_x2 (61.72 MHz, 0.00 to 2.29 V).
- Ranking by rail-to-rail toggle rate at 3 V: 1. bc_nor4_fcepd (602.7 MHz), 2. hv_nor4_x2 (60.49 MHz).
- By toggle rate at own swing at 3 V: 1. bc_nor4_fcepd (602.7 MHz, 0.00 to 3.00 V), 2. hv_nor4_x2 (67.63 MHz, 0.00 to 2.86 V).
- Ranking by rail-to-rail toggle rate at 3.3 V: 1. bc_nor4_fcepd (666.1 MHz), 2. hv_nor4_x2 (65 MHz).
- By toggle rate at own swing at 3.3 V: 1. bc_nor4_fcepd (671.3 MHz, 0.00 to 3.30 V), 2. hv_nor4_x2 (70.98 MHz, 0.00 to 3.19 V).

## Held inputs

Mean delay at 2.5 V and 0.2 pF under each assignment of the other inputs; the first of each input is its slowest, which every other point uses.

- hv_nor4_x2 at typ: A with B=0 C=0 D=0 (1736 ps); B with A=0 C=0 D=0 (1725 ps); C with A=0 B=0 D=0 (1689 ps); D with A=0 B=0 C=0 (1650 ps).
- bc_nor4_fcepd at typ: A with B=0 C=0 D=0 (400 ps); B with A=0 C=0 D=0 (381 ps); C with A=0 B=0 D=0 (348 ps); D with A=0 B=0 C=0 (296 ps).
- hv_nor4_x2 at slow: A with B=0 C=0 D=0 (2408 ps); B with A=0 C=0 D=0 (2392 ps); C with A=0 B=0 D=0 (2343 ps); D with A=0 B=0 C=0 (2287 ps).
- bc_nor4_fcepd at slow: A with B=0 C=0 D=0 (534 ps); B with A=0 C=0 D=0 (508 ps); C with A=0 B=0 D=0 (461 ps); D with A=0 B=0 C=0 (388 ps).

## Out-of-rating points

Each HBT's peak figures over every run are set beside the ratings of its model card and the breakdown voltages of the SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2). Every run past a rating stands in the CSV.

- hv_nor4_x2 at typ: no HBT.
- bc_nor4_fcepd at typ: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 138 of 138 runs, worst 3.31 V: every run.
- bc_nor4_fcepd at typ: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 138 of 138 runs, worst 3.31 V: every run.
- bc_nor4_fcepd at typ: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 136 of 138 runs, worst 3.28 V: every run except toggle: A 2 V (3000 MHz), A 2.5 V (3000 MHz).
- bc_nor4_fcepd at typ: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 46 of 138 runs, worst 17.2 mA: delay: 2.5 V 0.5 pF (D), 2.5 V 1 pF (all 4), 3.1 V 0.2 pF (D), 3.2 V 0.2 pF (D), 3.3 V 0.2 pF (all 4); toggle: A 2 V (718.7 MHz, 508.2 MHz, 718.7 MHz, 508.2 MHz), A 2.5 V (1151 MHz, 575.7 MHz, 814.2 MHz, 684.6 MHz, 627.8 MHz, 655.6 MHz, 641.6 MHz, 1151 MHz, 575.7 MHz, 814.2 MHz, 684.6 MHz, 627.8 MHz, 655.6 MHz, 641.6 MHz), A 3.3 V (10 MHz, 3000 MHz, 1755 MHz, 877.7 MHz, 1241 MHz, 1044 MHz, 957.1 MHz, 916.6 MHz, 896.9 MHz, 1755 MHz, 877.7 MHz, 1241 MHz, 1044 MHz, 957.1 MHz, 916.6 MHz, 896.9 MHz); static current: 3.3 V.
- bc_nor4_fcepd at typ: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 136 of 138 runs, worst 3.3 V: every run except toggle: A 2 V (3000 MHz), A 2.5 V (3000 MHz).
- bc_nor4_fcepd at typ: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 136 of 138 runs, worst 3.3 V: every run except toggle: A 2 V (3000 MHz), A 2.5 V (3000 MHz).
- bc_nor4_fcepd at typ: Q2 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 81 of 138 runs, worst 17.1 mA: every run except delay: 2.5 V 0.05 pF (all 4), 2.5 V 0.1 pF (all 4), 2.5 V 0.2 pF (A), 2 V 0.2 pF (all 4), 2.1 V 0.2 pF (all 4), 2.2 V 0.2 pF (all 4), 2.25 V 0.2 pF (all 4), 2.3 V 0.2 pF (all 4), 2.4 V 0.2 pF (all 4); toggle: A 2 V (10 MHz, 3000 MHz, 179.7 MHz, 359.3 MHz, 508.2 MHz, 427.3 MHz, 391.9 MHz, 409.2 MHz, 418.2 MHz, 179.7 MHz, 359.3 MHz, 508.2 MHz, 427.3 MHz, 391.9 MHz, 409.2 MHz, 418.2 MHz), A 2.5 V (10 MHz, 3000 MHz, 287.9 MHz, 575.7 MHz, 287.9 MHz, 575.7 MHz); supply current: A 2.5 V (50 MHz); static current: 2 V.
- hv_nor4_x2 at slow: no HBT.
- bc_nor4_fcepd at slow: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 175 of 176 runs, worst 3.31 V: every run except toggle: A 2 V (3000 MHz).
- bc_nor4_fcepd at slow: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 176 of 176 runs, worst 3.31 V: every run.
- bc_nor4_fcepd at slow: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 175 of 176 runs, worst 3.27 V: every run except toggle: A 2.5 V (3000 MHz).
- bc_nor4_fcepd at slow: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 38 of 176 runs, worst 10.2 mA: delay: 2.5 V 1 pF (all 4), 3.3 V 0.2 pF (D); toggle: A 2.5 V (863.9 MHz, 610.9 MHz, 863.8 MHz, 610.8 MHz), A 3 V (1130 MHz, 564.8 MHz, 798.8 MHz, 671.7 MHz, 615.9 MHz, 589.8 MHz, 602.7 MHz, 1129 MHz, 564.7 MHz, 798.7 MHz, 671.6 MHz, 615.9 MHz, 589.7 MHz, 602.7 MHz), A 3.3 V (3000 MHz, 586.3 MHz, 1326 MHz, 881.8 MHz, 719 MHz, 649.3 MHz, 683.3 MHz, 666.1 MHz, 591.3 MHz, 1332 MHz, 887.5 MHz, 724.4 MHz, 654.5 MHz, 688.6 MHz, 671.3 MHz).
- bc_nor4_fcepd at slow: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 172 of 176 runs, worst 3.31 V: every run except toggle: A 2 V (3000 MHz), A 2.25 V (3000 MHz), A 2.5 V (3000 MHz), A 3 V (3000 MHz).
- bc_nor4_fcepd at slow: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 173 of 176 runs, worst 3.31 V: every run except toggle: A 2 V (3000 MHz), A 2.25 V (3000 MHz), A 2.5 V (3000 MHz).
- bc_nor4_fcepd at slow: Q2 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 46 of 176 runs, worst 9.99 mA: delay: 2.5 V 1 pF (all 4), 3.1 V 0.2 pF (all 4), 3.2 V 0.2 pF (all 4), 3.3 V 0.2 pF (all 4); toggle: A 3 V (1130 MHz, 798.8 MHz, 671.7 MHz, 615.9 MHz, 589.8 MHz, 602.7 MHz, 1129 MHz, 798.7 MHz, 671.6 MHz, 615.9 MHz, 589.7 MHz, 602.7 MHz), A 3.3 V (10 MHz, 146.6 MHz, 586.3 MHz, 1326 MHz, 881.8 MHz, 719 MHz, 649.3 MHz, 683.3 MHz, 666.1 MHz, 147.8 MHz, 591.3 MHz, 1332 MHz, 887.5 MHz, 724.4 MHz, 654.5 MHz, 688.6 MHz, 671.3 MHz); static current: 3.3 V.

## Q2 after each fall

- bc_nor4_fcepd at typ: Q2 saturated 2 ns after Y falls through 50% in 0 of 80 falls, highest V(NB2) then 1 mV.
- bc_nor4_fcepd at slow: Q2 saturated 2 ns after Y falls through 50% in 0 of 80 falls, highest V(NB2) then 27 mV.

## Rerun and corners

The rerun in fresh sessions gave the same ranking and every toggle figure at each corner.

The corners rank the rivals alike at every toggle supply.

## Runs

| round | corner | ngspice runs | wall time (s) | peak memory (MB) | memory first / last point (MB) |
|---|---|---|---|---|---|
| 1 | typ | 276 | 575 | 100 | 22 / 24 |
| 1 | slow | 354 | 732 | 100 | 21 / 25 |
| 2 | typ | 276 | 570 | 100 | 21 / 24 |
| 2 | slow | 354 | 733 | 100 | 22 / 26 |

Runs that ngspice stopped, each run once more with a largest step 0.578 times as long:

- bc_nor4_fcepd at slow, round 1: delay of D at 3.3 V, 0.2 pF (A=0 B=0 C=0), toggle of A at 3.3 V, 147.8 MHz (B=0 C=0 D=0)
- bc_nor4_fcepd at slow, round 2: delay of D at 3.3 V, 0.2 pF (A=0 B=0 C=0), toggle of A at 3.3 V, 147.8 MHz (B=0 C=0 D=0)

Toggle searches run from 10 MHz to 3000 MHz with 2 unjudged and 4 judged cycles; own levels are those that Y reaches 10 ns after each edge at 0.2 pF.

