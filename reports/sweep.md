# NAND3 sweep

Written by `nabix sweep nand3 --load 0.2p --vdd 2.0:3.3 --corners typ,slow --repeat` at commit 98d1878d193c, on the netlists that `signoff extract` writes. Inputs switch through a 100 ps (10-90%) ramp with the other two inputs high, and the slowest input gives each figure.

Rivals swept: hv_nand3_x4, bc_nand3_fcepd.
Not drawn yet, so not swept: hv_nand3_x1, bc_nand3_conv, bc_nand3_qc.

## typ (tt, 25 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps) | toggle rate at 2 V | toggle rate at 2.5 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|
| hv_nand3_x4 | 486 / 352 / 419 | 373.5 MHz; own swing 373.5 MHz (0.00 to 2.00 V) | 476.9 MHz; own swing 476.9 MHz (0.00 to 2.50 V) | 620.1 MHz; own swing 620.1 MHz (0.00 to 3.30 V) | 29.8 | 0.173 at 2 V, 0.169 at 2.5 V, 0.164 at 3.3 V |
| bc_nand3_fcepd | 292 / 338 / 315 | 79.94 MHz; own swing 91.62 MHz (0.00 to 1.94 V) | 126.9 MHz; own swing 133.5 MHz (0.00 to 2.48 V) | 206.7 MHz; own swing 210.2 MHz (0.00 to 3.29 V) | 39.0 | 0.0993 at 2 V, 0.103 at 2.5 V, 0.109 at 3.3 V |

- Ranking by toggle rate at 2 V: 1. hv_nand3_x4, 2. bc_nand3_fcepd (hv_nand3_x4 at rails, bc_nand3_fcepd at rails).
- Ranking by toggle rate at 2.5 V: 1. hv_nand3_x4, 2. bc_nand3_fcepd (hv_nand3_x4 at rails, bc_nand3_fcepd at rails).
- Ranking by toggle rate at 3.3 V: 1. hv_nand3_x4, 2. bc_nand3_fcepd (hv_nand3_x4 at rails, bc_nand3_fcepd at rails).

## slow (ss, 125 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps) | toggle rate at 2 V | toggle rate at 2.5 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|
| hv_nand3_x4 | 661 / 530 / 595 | 288 MHz; own swing 288 MHz (0.00 to 2.00 V) | 357.7 MHz; own swing 357.7 MHz (0.00 to 2.50 V) | 435.5 MHz; own swing 435.6 MHz (0.00 to 3.30 V) | 29.8 | 0.28 at 2 V, 0.304 at 2.5 V, 0.343 at 3.3 V |
| bc_nand3_fcepd | 378 / 481 / 429 | 66.88 MHz; own swing 93.21 MHz (0.00 to 1.89 V) | 103 MHz; own swing 125.1 MHz (0.00 to 2.44 V) | 169.2 MHz; own swing 186.5 MHz (0.00 to 3.26 V) | 38.8 | 0.622 at 2 V, 0.635 at 2.5 V, 0.658 at 3.3 V |

- Ranking by toggle rate at 2 V: 1. hv_nand3_x4, 2. bc_nand3_fcepd (hv_nand3_x4 at rails, bc_nand3_fcepd at rails).
- Ranking by toggle rate at 2.5 V: 1. hv_nand3_x4, 2. bc_nand3_fcepd (hv_nand3_x4 at rails, bc_nand3_fcepd at rails).
- Ranking by toggle rate at 3.3 V: 1. hv_nand3_x4, 2. bc_nand3_fcepd (hv_nand3_x4 at rails, bc_nand3_fcepd at rails).

## Out-of-rating points

Each HBT's peak figures over every run are set beside the ratings of its model card and the breakdown voltages of the SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2). Every run past a rating stands in the CSV.

- hv_nand3_x4 at typ: no HBT.
- bc_nand3_fcepd at typ: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 112 of 112 runs, worst 3.32 V: every run.
- bc_nand3_fcepd at typ: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 112 of 112 runs, worst 3.32 V: every run.
- bc_nand3_fcepd at typ: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 109 of 112 runs, worst 2.93 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_fcepd at typ: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 8 of 112 runs, worst 13.5 mA: delay: 2.5 V 0.5 pF (A), 2.5 V 1 pF (all 3), 3.2 V 0.2 pF (A), 3.3 V 0.2 pF (A); static current: 2.5 V, 3.3 V.
- bc_nand3_fcepd at typ: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 107 of 112 runs, worst 3.3 V: every run except toggle: C 2 V (3000 MHz, 163.4 MHz, 187.3 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_fcepd at typ: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 109 of 112 runs, worst 3.3 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_fcepd at typ: Q2 ic past valid Ic 12 mA (npn13G2 model card, valid range of 3 mA x Nx) in 30 of 112 runs, worst 21.7 mA: delay: 2.5 V 0.5 pF (all 3), 2.5 V 1 pF (all 3), 3.2 V 0.2 pF (all 3), 3.3 V 0.2 pF (all 3); toggle: C 3.3 V (10 MHz, 107.9 MHz, 431.7 MHz, 215.8 MHz, 152.6 MHz, 181.5 MHz, 197.9 MHz, 206.7 MHz, 211.2 MHz, 109.8 MHz, 439 MHz, 219.5 MHz, 155.2 MHz, 184.6 MHz, 201.3 MHz, 210.2 MHz, 214.8 MHz); static current: 3.3 V.
- hv_nand3_x4 at slow: no HBT.
- bc_nand3_fcepd at slow: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 112 of 112 runs, worst 3.32 V: every run.
- bc_nand3_fcepd at slow: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 112 of 112 runs, worst 3.32 V: every run.
- bc_nand3_fcepd at slow: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 109 of 112 runs, worst 2.86 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_fcepd at slow: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 3 of 112 runs, worst 10.2 mA: delay: 2.5 V 1 pF (A, B); static current: 3.3 V.
- bc_nand3_fcepd at slow: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 108 of 112 runs, worst 3.3 V: every run except toggle: C 2 V (3000 MHz, 190.5 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_fcepd at slow: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 109 of 112 runs, worst 3.3 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_fcepd at slow: Q2 ic past valid Ic 12 mA (npn13G2 model card, valid range of 3 mA x Nx) in 3 of 112 runs, worst 12.2 mA: delay: 2.5 V 1 pF (all 3).

## Q2 after each fall

- bc_nand3_fcepd at typ: Q2 saturated 2 ns after Y falls through 50% in 0 of 54 falls, highest V(NB2) then 0 mV.
- bc_nand3_fcepd at slow: Q2 saturated 2 ns after Y falls through 50% in 0 of 54 falls, highest V(NB2) then 0 mV.

## Rerun and corners

The rerun in fresh sessions gave the same ranking and every toggle figure at each corner.

The corners rank the rivals alike at every toggle supply.

## Runs

| round | corner | ngspice runs | wall time (s) | peak memory (MB) | memory first / last point (MB) |
|---|---|---|---|---|---|
| 1 | typ | 224 | 304 | 30 | 21 / 23 |
| 1 | slow | 224 | 289 | 30 | 21 / 23 |
| 2 | typ | 224 | 311 | 32 | 21 / 24 |
| 2 | slow | 224 | 290 | 32 | 21 / 24 |

Toggle searches run from 10 MHz to 3000 MHz with 2 unjudged and 4 judged cycles; own levels are those that Y reaches 10 ns after each edge at 0.2 pF.

