# NAND3 sweep

Written by `nabix sweep nand3 --load 0.2p --vdd 2.0:3.3 --corners typ,slow --repeat` at commit 6d6ce822b98f, on the netlists that `signoff extract` writes. Inputs switch through a 100 ps (10-90%) ramp with the other two inputs high, and the slowest input gives each figure.

Rivals swept: hv_nand3_x4, bc_nand3_fcepd.
Not drawn yet, so not swept: hv_nand3_x1, bc_nand3_conv, bc_nand3_qc.

## typ (tt, 25 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps) | toggle rate at 2 V | toggle rate at 2.5 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|
| hv_nand3_x4 | 486 / 352 / 419 | 373.5 MHz; own swing 373.5 MHz (0.00 to 2.00 V) | 476.9 MHz; own swing 476.9 MHz (0.00 to 2.50 V) | 620.1 MHz; own swing 620.1 MHz (0.00 to 3.30 V) | 29.8 | 0.173 at 2 V, 0.169 at 2.5 V, 0.164 at 3.3 V |
| bc_nand3_fcepd | 247 / 517 / 382 | 505.9 MHz; own swing 505.9 MHz (0.00 to 2.00 V) | 756.6 MHz; own swing 756.6 MHz (0.00 to 2.50 V) | 1002 MHz; own swing 1002 MHz (0.00 to 3.30 V) | 84.0 | 0.0957 at 2 V, 0.0955 at 2.5 V, 0.0961 at 3.3 V |

- Ranking by toggle rate at 2 V: 1. bc_nand3_fcepd, 2. hv_nand3_x4 (hv_nand3_x4 at rails, bc_nand3_fcepd at rails).
- Ranking by toggle rate at 2.5 V: 1. bc_nand3_fcepd, 2. hv_nand3_x4 (hv_nand3_x4 at rails, bc_nand3_fcepd at rails).
- Ranking by toggle rate at 3.3 V: 1. bc_nand3_fcepd, 2. hv_nand3_x4 (hv_nand3_x4 at rails, bc_nand3_fcepd at rails).

## slow (ss, 125 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps) | toggle rate at 2 V | toggle rate at 2.5 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|
| hv_nand3_x4 | 661 / 530 / 595 | 288 MHz; own swing 288 MHz (0.00 to 2.00 V) | 357.7 MHz; own swing 357.7 MHz (0.00 to 2.50 V) | 435.5 MHz; own swing 435.6 MHz (0.00 to 3.30 V) | 29.8 | 0.28 at 2 V, 0.304 at 2.5 V, 0.343 at 3.3 V |
| bc_nand3_fcepd | 320 / 723 / 522 | 356.6 MHz; own swing 356.6 MHz (0.00 to 2.00 V) | 531.3 MHz; own swing 531.5 MHz (0.00 to 2.50 V) | 758.9 MHz; own swing 758.9 MHz (0.00 to 3.30 V) | 86.3 | 0.551 at 2 V, 0.557 at 2.5 V, 0.6 at 3.3 V |

- Ranking by toggle rate at 2 V: 1. bc_nand3_fcepd, 2. hv_nand3_x4 (hv_nand3_x4 at rails, bc_nand3_fcepd at rails).
- Ranking by toggle rate at 2.5 V: 1. bc_nand3_fcepd, 2. hv_nand3_x4 (hv_nand3_x4 at rails, bc_nand3_fcepd at rails).
- Ranking by toggle rate at 3.3 V: 1. bc_nand3_fcepd, 2. hv_nand3_x4 (hv_nand3_x4 at rails, bc_nand3_fcepd at rails).

## Out-of-rating points

Each HBT's peak figures over every run are set beside the ratings of its model card and the breakdown voltages of the SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2). Every run past a rating stands in the CSV.

- hv_nand3_x4 at typ: no HBT.
- bc_nand3_fcepd at typ: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 112 of 112 runs, worst 3.31 V: every run.
- bc_nand3_fcepd at typ: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 112 of 112 runs, worst 3.31 V: every run.
- bc_nand3_fcepd at typ: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 110 of 112 runs, worst 3.26 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz).
- bc_nand3_fcepd at typ: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 55 of 112 runs, worst 26.1 mA: delay: 2.5 V 0.5 pF (all 3), 2.5 V 1 pF (all 3), 2.9 V 0.2 pF (A), 3 V 0.2 pF (A), 3.1 V 0.2 pF (A), 3.2 V 0.2 pF (A), 3.3 V 0.2 pF (A, B); toggle: C 2 V (454 MHz, 642 MHz, 539.9 MHz, 495.1 MHz, 517 MHz, 505.9 MHz, 454 MHz, 642 MHz, 539.9 MHz, 495 MHz, 517 MHz, 505.9 MHz), C 2.5 V (1481 MHz, 740.4 MHz, 1047 MHz, 880.5 MHz, 807.4 MHz, 773.2 MHz, 756.6 MHz, 1481 MHz, 740.4 MHz, 1047 MHz, 880.5 MHz, 807.4 MHz, 773.2 MHz, 756.6 MHz), C 3.3 V (3000 MHz, 2281 MHz, 1141 MHz, 806.5 MHz, 959.1 MHz, 1046 MHz, 1002 MHz, 1024 MHz, 2281 MHz, 1141 MHz, 806.5 MHz, 959.1 MHz, 1046 MHz, 1002 MHz, 1024 MHz); static current: 2.5 V, 3.3 V.
- bc_nand3_fcepd at typ: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 110 of 112 runs, worst 3.3 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz).
- bc_nand3_fcepd at typ: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 110 of 112 runs, worst 3.3 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz).
- bc_nand3_fcepd at typ: Q2 ic past valid Ic 12 mA (npn13G2 model card, valid range of 3 mA x Nx) in 29 of 112 runs, worst 26.2 mA: toggle: C 2.5 V (1481 MHz, 740.4 MHz, 1047 MHz, 880.5 MHz, 807.4 MHz, 773.2 MHz, 756.6 MHz, 1481 MHz, 740.4 MHz, 1047 MHz, 880.5 MHz, 807.4 MHz, 773.2 MHz, 756.6 MHz), C 3.3 V (3000 MHz, 2281 MHz, 1141 MHz, 806.5 MHz, 959.1 MHz, 1046 MHz, 1002 MHz, 1024 MHz, 2281 MHz, 1141 MHz, 806.5 MHz, 959.1 MHz, 1046 MHz, 1002 MHz, 1024 MHz).
- hv_nand3_x4 at slow: no HBT.
- bc_nand3_fcepd at slow: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 109 of 112 runs, worst 3.31 V: every run except toggle: C 2 V (3000 MHz, 728.9 MHz, 728.8 MHz).
- bc_nand3_fcepd at slow: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 111 of 112 runs, worst 3.31 V: every run except toggle: C 2 V (3000 MHz).
- bc_nand3_fcepd at slow: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 110 of 112 runs, worst 3.23 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz).
- bc_nand3_fcepd at slow: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 47 of 112 runs, worst 14 mA: delay: 2.5 V 1 pF (all 3), 3.2 V 0.2 pF (A), 3.3 V 0.2 pF (A); toggle: C 2 V (364.5 MHz, 306.5 MHz, 334.2 MHz, 349 MHz, 356.6 MHz, 364.4 MHz, 306.4 MHz, 334.2 MHz, 349 MHz, 356.6 MHz), C 2.5 V (1134 MHz, 567 MHz, 400.9 MHz, 476.8 MHz, 519.9 MHz, 542.9 MHz, 531.3 MHz, 1134 MHz, 567.2 MHz, 401.1 MHz, 476.9 MHz, 520.1 MHz, 543.1 MHz, 531.5 MHz), C 3.3 V (432.1 MHz, 1729 MHz, 864.3 MHz, 611.1 MHz, 726.8 MHz, 792.5 MHz, 758.9 MHz, 775.6 MHz, 432.1 MHz, 1728 MHz, 864.2 MHz, 611.1 MHz, 726.7 MHz, 792.5 MHz, 758.9 MHz, 775.5 MHz); static current: 2.5 V, 3.3 V.
- bc_nand3_fcepd at slow: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 109 of 112 runs, worst 3.3 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_fcepd at slow: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 109 of 112 runs, worst 3.3 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_fcepd at slow: Q2 ic past valid Ic 12 mA (npn13G2 model card, valid range of 3 mA x Nx) in 14 of 112 runs, worst 14 mA: toggle: C 3.3 V (1729 MHz, 864.3 MHz, 611.1 MHz, 726.8 MHz, 792.5 MHz, 758.9 MHz, 775.6 MHz, 1728 MHz, 864.2 MHz, 611.1 MHz, 726.7 MHz, 792.5 MHz, 758.9 MHz, 775.5 MHz).

## Q2 after each fall

- bc_nand3_fcepd at typ: Q2 saturated 2 ns after Y falls through 50% in 0 of 54 falls, highest V(NB2) then 2 mV.
- bc_nand3_fcepd at slow: Q2 saturated 2 ns after Y falls through 50% in 0 of 54 falls, highest V(NB2) then 185 mV.

## Rerun and corners

The rerun in fresh sessions gave the same ranking and every toggle figure at each corner.

The corners rank the rivals alike at every toggle supply.

## Runs

| round | corner | ngspice runs | wall time (s) | peak memory (MB) | memory first / last point (MB) |
|---|---|---|---|---|---|
| 1 | typ | 224 | 198 | 31 | 21 / 23 |
| 1 | slow | 225 | 198 | 31 | 21 / 23 |
| 2 | typ | 224 | 186 | 33 | 22 / 24 |
| 2 | slow | 225 | 179 | 33 | 21 / 23 |

Runs that ngspice stopped, each run once more with a largest step 0.578 times as long:

- bc_nand3_fcepd at slow, round 1: toggle of C at 3.3 V, 432.1 MHz
- bc_nand3_fcepd at slow, round 2: toggle of C at 3.3 V, 432.1 MHz

Toggle searches run from 10 MHz to 3000 MHz with 2 unjudged and 4 judged cycles; own levels are those that Y reaches 10 ns after each edge at 0.2 pF.

