# AOI21 sweep

Written by `nabix sweep aoi21 --load 0.2p --vdd 2.0:3.3 --corners typ,slow --repeat` at commit b4cf39ef2339, with uncommitted changes, on the netlists that `signoff extract` writes. Inputs switch through a 100 ps (10-90%) ramp while the other inputs hold an assignment, read from the Verilog model, under which the input alone moves Y. Every assignment runs at 2.5 V and 0.2 pF, each input keeps its slowest one at every other point, and the slowest input gives each figure.

Rivals swept: hv_aoi21_x2, bc_aoi21_fcepd.

## typ (tt, 25 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps), slowest input | toggle rate at 2 V | toggle rate at 2.5 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|
| hv_aoi21_x2 | 1606 / 472 / 1039, A2 with A1=1 B=0 | 108.4 MHz; own swing 108.6 MHz (0.00 to 2.00 V); A2 with A1=1 B=0 | 144 MHz; own swing 144 MHz (0.00 to 2.50 V); A2 with A1=1 B=0 | 190.1 MHz; own swing 190.1 MHz (0.00 to 3.30 V); A2 with A1=1 B=0 | 27.2, A2 with A1=1 B=0 | 0.0383 at 2 V, 0.0372 at 2.5 V, 0.0359 at 3.3 V |
| bc_aoi21_fcepd | 247 / 380 / 313, A2 with A1=1 B=0 | 532.4 MHz; own swing 532.4 MHz (0.00 to 2.00 V); A2 with A1=1 B=0 | 798.5 MHz; own swing 798.5 MHz (0.00 to 2.50 V); A2 with A1=1 B=0 | 1135 MHz; own swing 1135 MHz (0.00 to 3.30 V); A2 with A1=1 B=0 | 71.9, A2 with A1=1 B=0 | 0.065 at 2 V, 0.0638 at 2.5 V, 0.0635 at 3.3 V |

- Ranking by rail-to-rail toggle rate at 2 V: 1. bc_aoi21_fcepd (532.4 MHz), 2. hv_aoi21_x2 (108.4 MHz).
- By toggle rate at own swing at 2 V: 1. bc_aoi21_fcepd (532.4 MHz, 0.00 to 2.00 V), 2. hv_aoi21_x2 (108.6 MHz, 0.00 to 2.00 V).
- Ranking by rail-to-rail toggle rate at 2.5 V: 1. bc_aoi21_fcepd (798.5 MHz), 2. hv_aoi21_x2 (144 MHz).
- By toggle rate at own swing at 2.5 V: 1. bc_aoi21_fcepd (798.5 MHz, 0.00 to 2.50 V), 2. hv_aoi21_x2 (144 MHz, 0.00 to 2.50 V).
- Ranking by rail-to-rail toggle rate at 3.3 V: 1. bc_aoi21_fcepd (1135 MHz), 2. hv_aoi21_x2 (190.1 MHz).
- By toggle rate at own swing at 3.3 V: 1. bc_aoi21_fcepd (1135 MHz, 0.00 to 3.30 V), 2. hv_aoi21_x2 (190.1 MHz, 0.00 to 3.30 V).

## slow (ss, 125 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps), slowest input | toggle rate at 2 V | toggle rate at 2.25 V | toggle rate at 2.5 V | toggle rate at 3 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|---|---|
| hv_aoi21_x2 | 2226 / 693 / 1459, A2 with A1=1 B=0 | 79.74 MHz; own swing 81.19 MHz (0.00 to 1.98 V); A2 with A1=1 B=0 | 91.78 MHz; own swing 92.49 MHz (0.00 to 2.24 V); A2 with A1=1 B=0 | 102.4 MHz; own swing 102.9 MHz (0.00 to 2.50 V); A2 with A1=1 B=0 | 120.2 MHz; own swing 120.4 MHz (0.00 to 3.00 V); A2 with A1=1 B=0 | 129.1 MHz; own swing 129.2 MHz (0.00 to 3.30 V); A2 with A1=1 B=0 | 27.2, A2 with A1=1 B=0 | 0.125 at 2 V, 0.128 at 2.25 V, 0.132 at 2.5 V, 0.139 at 3 V, 0.144 at 3.3 V |
| bc_aoi21_fcepd | 323 / 534 / 429, A2 with A1=1 B=0 | 444.7 MHz; own swing 444.7 MHz (0.00 to 2.00 V); A2 with A1=1 B=0 | 537.2 MHz; own swing 537.2 MHz (0.00 to 2.25 V); A2 with A1=1 B=0 | 623.8 MHz; own swing 623.8 MHz (0.00 to 2.50 V); A2 with A1=1 B=0 | 775.8 MHz; own swing 775.8 MHz (0.00 to 3.00 V); A2 with A1=1 B=0 | 865.7 MHz; own swing 865.7 MHz (0.00 to 3.30 V); A2 with A1=1 B=0 | 72.5, A2 with A1=1 B=0 | 0.615 at 2 V, 0.634 at 2.25 V, 0.652 at 2.5 V, 0.69 at 3 V, 0.714 at 3.3 V |

- Ranking by rail-to-rail toggle rate at 2 V: 1. bc_aoi21_fcepd (444.7 MHz), 2. hv_aoi21_x2 (79.74 MHz).
- By toggle rate at own swing at 2 V: 1. bc_aoi21_fcepd (444.7 MHz, 0.00 to 2.00 V), 2. hv_aoi21_x2 (81.19 MHz, 0.00 to 1.98 V).
- Ranking by rail-to-rail toggle rate at 2.25 V: 1. bc_aoi21_fcepd (537.2 MHz), 2. hv_aoi21_x2 (91.78 MHz).
- By toggle rate at own swing at 2.25 V: 1. bc_aoi21_fcepd (537.2 MHz, 0.00 to 2.25 V), 2. hv_aoi21_x2 (92.49 MHz, 0.00 to 2.24 V).
- Ranking by rail-to-rail toggle rate at 2.5 V: 1. bc_aoi21_fcepd (623.8 MHz), 2. hv_aoi21_x2 (102.4 MHz).
- By toggle rate at own swing at 2.5 V: 1. bc_aoi21_fcepd (623.8 MHz, 0.00 to 2.50 V), 2. hv_aoi21_x2 (102.9 MHz, 0.00 to 2.50 V).
- Ranking by rail-to-rail toggle rate at 3 V: 1. bc_aoi21_fcepd (775.8 MHz), 2. hv_aoi21_x2 (120.2 MHz).
- By toggle rate at own swing at 3 V: 1. bc_aoi21_fcepd (775.8 MHz, 0.00 to 3.00 V), 2. hv_aoi21_x2 (120.4 MHz, 0.00 to 3.00 V).
- Ranking by rail-to-rail toggle rate at 3.3 V: 1. bc_aoi21_fcepd (865.7 MHz), 2. hv_aoi21_x2 (129.1 MHz).
- By toggle rate at own swing at 3.3 V: 1. bc_aoi21_fcepd (865.7 MHz, 0.00 to 3.30 V), 2. hv_aoi21_x2 (129.2 MHz, 0.00 to 3.30 V).

## Held inputs

Mean delay at 2.5 V and 0.2 pF under each assignment of the other inputs; the first of each input is its slowest, which every other point uses.

- hv_aoi21_x2 at typ: A1 with A2=1 B=0 (1018 ps); A2 with A1=1 B=0 (1039 ps); B with A1=1 A2=0 (941 ps), then A1=0 A2=0 (721 ps), A1=0 A2=1 (910 ps).
- bc_aoi21_fcepd at typ: A1 with A2=1 B=0 (293 ps); A2 with A1=1 B=0 (313 ps); B with A1=1 A2=0 (297 ps), then A1=0 A2=0 (252 ps), A1=0 A2=1 (271 ps).
- hv_aoi21_x2 at slow: A1 with A2=1 B=0 (1429 ps); A2 with A1=1 B=0 (1459 ps); B with A1=1 A2=0 (1301 ps), then A1=0 A2=0 (993 ps), A1=0 A2=1 (1259 ps).
- bc_aoi21_fcepd at slow: A1 with A2=1 B=0 (401 ps); A2 with A1=1 B=0 (429 ps); B with A1=1 A2=0 (398 ps), then A1=0 A2=0 (341 ps), A1=0 A2=1 (366 ps).

## Out-of-rating points

Each HBT's peak figures over every run are set beside the ratings of its model card and the breakdown voltages of the SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2). Every run past a rating stands in the CSV.

- hv_aoi21_x2 at typ: no HBT.
- bc_aoi21_fcepd at typ: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 120 of 120 runs, worst 3.31 V: every run.
- bc_aoi21_fcepd at typ: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 120 of 120 runs, worst 3.31 V: every run.
- bc_aoi21_fcepd at typ: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 119 of 120 runs, worst 3.26 V: every run except toggle: A2 2 V (3000 MHz).
- bc_aoi21_fcepd at typ: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 56 of 120 runs, worst 18.9 mA: delay: 2.5 V 0.5 pF (all 3), 2.5 V 1 pF (all 3), 2.9 V 0.2 pF (A1), 3 V 0.2 pF (A1), 3.1 V 0.2 pF (A1), 3.2 V 0.2 pF (all 3), 3.3 V 0.2 pF (all 3); toggle: A2 2 V (915 MHz, 647 MHz, 544.1 MHz, 532.4 MHz, 915 MHz, 647 MHz, 544.1 MHz, 532.4 MHz), A2 2.5 V (1497 MHz, 748.3 MHz, 1058 MHz, 889.8 MHz, 816 MHz, 781.4 MHz, 798.5 MHz, 1497 MHz, 748.3 MHz, 1058 MHz, 889.8 MHz, 816 MHz, 781.4 MHz, 798.5 MHz), A2 3.3 V (all 18); static current: 3.3 V.
- bc_aoi21_fcepd at typ: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 118 of 120 runs, worst 3.3 V: every run except toggle: A2 2 V (3000 MHz), A2 2.5 V (3000 MHz).
- bc_aoi21_fcepd at typ: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 118 of 120 runs, worst 3.3 V: every run except toggle: A2 2 V (3000 MHz), A2 2.5 V (3000 MHz).
- bc_aoi21_fcepd at typ: Q2 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 80 of 120 runs, worst 17.8 mA: every run except delay: 2.5 V 0.05 pF (all 3), 2.5 V 0.1 pF (all 3), 2 V 0.2 pF (all 3), 2.1 V 0.2 pF (all 3), 2.2 V 0.2 pF (all 3), 2.25 V 0.2 pF (all 3), 2.3 V 0.2 pF (all 3), 2.4 V 0.2 pF (all 3); toggle: A2 2 V (10 MHz, 3000 MHz, 228.8 MHz, 457.5 MHz, 544.1 MHz, 498.9 MHz, 521 MHz, 532.4 MHz, 228.8 MHz, 457.5 MHz, 544.1 MHz, 498.9 MHz, 521 MHz, 532.4 MHz), A2 2.5 V (3000 MHz); static current: 2 V.
- hv_aoi21_x2 at slow: no HBT.
- bc_aoi21_fcepd at slow: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 158 of 158 runs, worst 3.31 V: every run.
- bc_aoi21_fcepd at slow: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 158 of 158 runs, worst 3.31 V: every run.
- bc_aoi21_fcepd at slow: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 156 of 158 runs, worst 3.24 V: every run except toggle: A2 2 V (3000 MHz), A2 2.25 V (3000 MHz).
- bc_aoi21_fcepd at slow: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 50 of 158 runs, worst 11.1 mA: delay: 2.5 V 1 pF (all 3), 3.2 V 0.2 pF (A1), 3.3 V 0.2 pF (A1); toggle: A2 2.5 V (1144 MHz, 572 MHz, 808.9 MHz, 680.2 MHz, 623.8 MHz, 651.4 MHz, 637.4 MHz, 1144 MHz, 572 MHz, 808.9 MHz, 680.2 MHz, 623.8 MHz, 651.4 MHz, 637.4 MHz), A2 3 V (1518 MHz, 759.2 MHz, 1074 MHz, 902.8 MHz, 827.9 MHz, 792.8 MHz, 775.8 MHz, 1518 MHz, 759.2 MHz, 1074 MHz, 902.8 MHz, 827.9 MHz, 792.8 MHz, 775.8 MHz), A2 3.3 V (3000 MHz, 1731 MHz, 865.7 MHz, 1224 MHz, 1029 MHz, 944 MHz, 904 MHz, 884.6 MHz, 1731 MHz, 865.7 MHz, 1224 MHz, 1029 MHz, 944 MHz, 904 MHz, 884.6 MHz); static current: 3 V, 3.3 V.
- bc_aoi21_fcepd at slow: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 154 of 158 runs, worst 3.31 V: every run except toggle: A2 2 V (3000 MHz), A2 2.25 V (3000 MHz), A2 2.5 V (3000 MHz), A2 3 V (3000 MHz).
- bc_aoi21_fcepd at slow: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 154 of 158 runs, worst 3.31 V: every run except toggle: A2 2 V (3000 MHz), A2 2.25 V (3000 MHz), A2 2.5 V (3000 MHz), A2 3 V (3000 MHz).
- bc_aoi21_fcepd at slow: Q2 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 49 of 158 runs, worst 10.3 mA: delay: 2.5 V 1 pF (all 3), 3.1 V 0.2 pF (all 3), 3.2 V 0.2 pF (all 3), 3.3 V 0.2 pF (all 3); toggle: A2 2.5 V (1144 MHz, 808.9 MHz, 1144 MHz, 808.9 MHz), A2 3 V (1518 MHz, 759.2 MHz, 1074 MHz, 902.8 MHz, 827.9 MHz, 792.8 MHz, 775.8 MHz, 1518 MHz, 759.2 MHz, 1074 MHz, 902.8 MHz, 827.9 MHz, 792.8 MHz, 775.8 MHz), A2 3.3 V (all 18); static current: 3.3 V.

## Q2 after each fall

- bc_aoi21_fcepd at typ: Q2 saturated 2 ns after Y falls through 50% in 0 of 62 falls, highest V(NB2) then -0 mV.
- bc_aoi21_fcepd at slow: Q2 saturated 2 ns after Y falls through 50% in 0 of 62 falls, highest V(NB2) then 1 mV.

## Rerun and corners

The rerun in fresh sessions gave the same ranking and every toggle figure at each corner.

The corners rank the rivals alike at every toggle supply.

## Runs

| round | corner | ngspice runs | wall time (s) | peak memory (MB) | memory first / last point (MB) |
|---|---|---|---|---|---|
| 1 | typ | 240 | 178 | 85 | 20 / 22 |
| 1 | slow | 323 | 241 | 85 | 20 / 23 |
| 2 | typ | 240 | 190 | 85 | 20 / 22 |
| 2 | slow | 323 | 246 | 85 | 20 / 23 |

Runs that ngspice stopped, each run once more with a largest step 0.578 times as long:

- bc_aoi21_fcepd at slow, round 1: delay of A1 at 3.2 V, 0.2 pF (A2=1 B=0), delay of A2 at 3.2 V, 0.2 pF (A1=1 B=0), toggle of A2 at 3.3 V, 10 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 904 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 1029 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 904 MHz (A1=1 B=0)
- bc_aoi21_fcepd at slow, round 2: delay of A1 at 3.2 V, 0.2 pF (A2=1 B=0), delay of A2 at 3.2 V, 0.2 pF (A1=1 B=0), toggle of A2 at 3.3 V, 10 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 904 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 1029 MHz (A1=1 B=0), toggle of A2 at 3.3 V, 904 MHz (A1=1 B=0)

Toggle searches run from 10 MHz to 3000 MHz with 2 unjudged and 4 judged cycles; own levels are those that Y reaches 10 ns after each edge at 0.2 pF.

