# NAND3 sweep

Written by `nabix sweep nand3 --load 0.2p --vdd 2.0:3.3 --corners typ,slow --repeat` at commit 49f3ff27be99, on the netlists that `signoff extract` writes. Inputs switch through a 100 ps (10-90%) ramp with the other two inputs high, and the slowest input gives each figure.

Rivals swept: hv_nand3_x1, hv_nand3_x4, bc_nand3_conv, bc_nand3_qc, bc_nand3_fcepd.

## typ (tt, 25 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps) | toggle rate at 2 V | toggle rate at 2.5 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|
| hv_nand3_x1 | 1566 / 1193 / 1380 | 111.9 MHz; own swing 112 MHz (0.00 to 2.00 V) | 147.6 MHz; own swing 147.6 MHz (0.00 to 2.50 V) | 192.7 MHz; own swing 192.7 MHz (0.00 to 3.30 V) | 26.1 | 0.0342 at 2 V, 0.0333 at 2.5 V, 0.0321 at 3.3 V |
| hv_nand3_x4 | 486 / 352 / 419 | 373.5 MHz; own swing 373.5 MHz (0.00 to 2.00 V) | 476.9 MHz; own swing 476.9 MHz (0.00 to 2.50 V) | 620.1 MHz; own swing 620.1 MHz (0.00 to 3.30 V) | 29.8 | 0.173 at 2 V, 0.169 at 2.5 V, 0.164 at 3.3 V |
| bc_nand3_conv | 291 / 94 / 192 | none (Y swings from 0.61 to 1.36 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 1.405 V at 251.000 ns, below 1.800 V (2.000 V less 0.200 V)); own swing 389.5 MHz (0.61 to 1.36 V) | none (Y swings from 0.58 to 1.86 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 1.905 V at 251.000 ns, below 2.250 V (2.500 V less 0.250 V)); own swing 846.9 MHz (0.58 to 1.86 V) | none (Y swings from 0.38 to 2.66 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 2.705 V at 251.000 ns, below 2.970 V (3.300 V less 0.330 V)); own swing 1364 MHz (0.38 to 2.66 V) | 21.9 | 3.1 at 2 V, 3.13 at 2.5 V, 3.16 at 3.3 V |
| bc_nand3_qc | 373 / 420 / 396 | none (Y swings from 0.43 to 1.36 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 1.406 V at 251.000 ns, below 1.800 V (2.000 V less 0.200 V)); own swing 93.67 MHz (0.43 to 1.36 V) | none (Y swings from 0.24 to 1.86 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 1.906 V at 251.000 ns, below 2.250 V (2.500 V less 0.250 V)); own swing 229.3 MHz (0.24 to 1.86 V) | none (Y swings from 0.20 to 2.67 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 2.707 V at 251.000 ns, below 2.970 V (3.300 V less 0.330 V)); own swing 612.1 MHz (0.20 to 2.67 V) | 73.3 | 2.96 at 2 V, 2.96 at 2.5 V, 2.96 at 3.3 V |
| bc_nand3_fcepd | 247 / 517 / 382 | 505.9 MHz; own swing 505.9 MHz (0.00 to 2.00 V) | 756.6 MHz; own swing 756.6 MHz (0.00 to 2.50 V) | 1002 MHz; own swing 1002 MHz (0.00 to 3.30 V) | 84.0 | 0.0957 at 2 V, 0.0955 at 2.5 V, 0.0961 at 3.3 V |

- Ranking by rail-to-rail toggle rate at 2 V: 1. bc_nand3_fcepd (505.9 MHz), 2. hv_nand3_x4 (373.5 MHz), 3. hv_nand3_x1 (111.9 MHz); not ranked, because Y reaches no rail or has no rate: bc_nand3_conv (Y swings from 0.61 to 1.36 V), bc_nand3_qc (Y swings from 0.43 to 1.36 V).
- By toggle rate at own swing at 2 V: 1. bc_nand3_fcepd (505.9 MHz, 0.00 to 2.00 V), 2. bc_nand3_conv (389.5 MHz, 0.61 to 1.36 V), 3. hv_nand3_x4 (373.5 MHz, 0.00 to 2.00 V), 4. hv_nand3_x1 (112 MHz, 0.00 to 2.00 V), 5. bc_nand3_qc (93.67 MHz, 0.43 to 1.36 V).
- Ranking by rail-to-rail toggle rate at 2.5 V: 1. bc_nand3_fcepd (756.6 MHz), 2. hv_nand3_x4 (476.9 MHz), 3. hv_nand3_x1 (147.6 MHz); not ranked, because Y reaches no rail or has no rate: bc_nand3_conv (Y swings from 0.58 to 1.86 V), bc_nand3_qc (Y swings from 0.24 to 1.86 V).
- By toggle rate at own swing at 2.5 V: 1. bc_nand3_conv (846.9 MHz, 0.58 to 1.86 V), 2. bc_nand3_fcepd (756.6 MHz, 0.00 to 2.50 V), 3. hv_nand3_x4 (476.9 MHz, 0.00 to 2.50 V), 4. bc_nand3_qc (229.3 MHz, 0.24 to 1.86 V), 5. hv_nand3_x1 (147.6 MHz, 0.00 to 2.50 V).
- Ranking by rail-to-rail toggle rate at 3.3 V: 1. bc_nand3_fcepd (1002 MHz), 2. hv_nand3_x4 (620.1 MHz), 3. hv_nand3_x1 (192.7 MHz); not ranked, because Y reaches no rail or has no rate: bc_nand3_conv (Y swings from 0.38 to 2.66 V), bc_nand3_qc (Y swings from 0.20 to 2.67 V).
- By toggle rate at own swing at 3.3 V: 1. bc_nand3_conv (1364 MHz, 0.38 to 2.66 V), 2. bc_nand3_fcepd (1002 MHz, 0.00 to 3.30 V), 3. hv_nand3_x4 (620.1 MHz, 0.00 to 3.30 V), 4. bc_nand3_qc (612.1 MHz, 0.20 to 2.67 V), 5. hv_nand3_x1 (192.7 MHz, 0.00 to 3.30 V).

## slow (ss, 125 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps) | toggle rate at 2 V | toggle rate at 2.5 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|
| hv_nand3_x1 | 2161 / 1814 / 1987 | 84.19 MHz; own swing 85.47 MHz (0.01 to 1.99 V) | 107.4 MHz; own swing 107.8 MHz (0.00 to 2.50 V) | 131.3 MHz; own swing 131.4 MHz (0.00 to 3.30 V) | 26.1 | 0.0702 at 2 V, 0.0762 at 2.5 V, 0.0861 at 3.3 V |
| hv_nand3_x4 | 661 / 530 / 595 | 288 MHz; own swing 288 MHz (0.00 to 2.00 V) | 357.7 MHz; own swing 357.7 MHz (0.00 to 2.50 V) | 435.5 MHz; own swing 435.6 MHz (0.00 to 3.30 V) | 29.8 | 0.28 at 2 V, 0.304 at 2.5 V, 0.343 at 3.3 V |
| bc_nand3_conv | 383 / 127 / 255 | none (Y swings from 0.47 to 1.49 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 1.555 V at 251.000 ns, below 1.800 V (2.000 V less 0.200 V)); own swing 347.9 MHz (0.47 to 1.49 V) | none (Y swings from 0.46 to 1.99 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 2.055 V at 251.000 ns, below 2.250 V (2.500 V less 0.250 V)); own swing 611.9 MHz (0.46 to 1.99 V) | none (Y swings from 0.40 to 2.80 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 2.856 V at 251.000 ns, below 2.970 V (3.300 V less 0.330 V)); own swing 940.4 MHz (0.40 to 2.80 V) | 27.5 | 4.49 at 2 V, 4.49 at 2.5 V, 4.55 at 3.3 V |
| bc_nand3_qc | 482 / 540 / 511 | none (Y swings from 0.26 to 1.49 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 1.556 V at 251.000 ns, below 1.800 V (2.000 V less 0.200 V)); own swing 109.9 MHz (0.26 to 1.49 V) | none (Y swings from 0.23 to 2.00 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 2.057 V at 251.000 ns, below 2.250 V (2.500 V less 0.250 V)); own swing 210.2 MHz (0.23 to 2.00 V) | none (Y swings from 0.32 to 2.80 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 2.857 V at 251.000 ns, below 2.970 V (3.300 V less 0.330 V)); own swing 411.8 MHz (0.32 to 2.80 V) | 63.5 | 4.39 at 2 V, 4.41 at 2.5 V, 4.43 at 3.3 V |
| bc_nand3_fcepd | 320 / 723 / 522 | 356.6 MHz; own swing 356.6 MHz (0.00 to 2.00 V) | 531.3 MHz; own swing 531.5 MHz (0.00 to 2.50 V) | 758.9 MHz; own swing 758.9 MHz (0.00 to 3.30 V) | 86.3 | 0.551 at 2 V, 0.557 at 2.5 V, 0.6 at 3.3 V |

- Ranking by rail-to-rail toggle rate at 2 V: 1. bc_nand3_fcepd (356.6 MHz), 2. hv_nand3_x4 (288 MHz), 3. hv_nand3_x1 (84.19 MHz); not ranked, because Y reaches no rail or has no rate: bc_nand3_conv (Y swings from 0.47 to 1.49 V), bc_nand3_qc (Y swings from 0.26 to 1.49 V).
- By toggle rate at own swing at 2 V: 1. bc_nand3_fcepd (356.6 MHz, 0.00 to 2.00 V), 2. bc_nand3_conv (347.9 MHz, 0.47 to 1.49 V), 3. hv_nand3_x4 (288 MHz, 0.00 to 2.00 V), 4. bc_nand3_qc (109.9 MHz, 0.26 to 1.49 V), 5. hv_nand3_x1 (85.47 MHz, 0.01 to 1.99 V).
- Ranking by rail-to-rail toggle rate at 2.5 V: 1. bc_nand3_fcepd (531.3 MHz), 2. hv_nand3_x4 (357.7 MHz), 3. hv_nand3_x1 (107.4 MHz); not ranked, because Y reaches no rail or has no rate: bc_nand3_conv (Y swings from 0.46 to 1.99 V), bc_nand3_qc (Y swings from 0.23 to 2.00 V).
- By toggle rate at own swing at 2.5 V: 1. bc_nand3_conv (611.9 MHz, 0.46 to 1.99 V), 2. bc_nand3_fcepd (531.5 MHz, 0.00 to 2.50 V), 3. hv_nand3_x4 (357.7 MHz, 0.00 to 2.50 V), 4. bc_nand3_qc (210.2 MHz, 0.23 to 2.00 V), 5. hv_nand3_x1 (107.8 MHz, 0.00 to 2.50 V).
- Ranking by rail-to-rail toggle rate at 3.3 V: 1. bc_nand3_fcepd (758.9 MHz), 2. hv_nand3_x4 (435.5 MHz), 3. hv_nand3_x1 (131.3 MHz); not ranked, because Y reaches no rail or has no rate: bc_nand3_conv (Y swings from 0.40 to 2.80 V), bc_nand3_qc (Y swings from 0.32 to 2.80 V).
- By toggle rate at own swing at 3.3 V: 1. bc_nand3_conv (940.4 MHz, 0.40 to 2.80 V), 2. bc_nand3_fcepd (758.9 MHz, 0.00 to 3.30 V), 3. hv_nand3_x4 (435.6 MHz, 0.00 to 3.30 V), 4. bc_nand3_qc (411.8 MHz, 0.32 to 2.80 V), 5. hv_nand3_x1 (131.4 MHz, 0.00 to 3.30 V).

## Out-of-rating points

Each HBT's peak figures over every run are set beside the ratings of its model card and the breakdown voltages of the SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2). Every run past a rating stands in the CSV.

- hv_nand3_x1 at typ: no HBT.
- hv_nand3_x4 at typ: no HBT.
- bc_nand3_conv at typ: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 87 of 87 runs, worst 3.42 V: every run.
- bc_nand3_conv at typ: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 87 of 87 runs, worst 3.42 V: every run.
- bc_nand3_conv at typ: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 2 of 87 runs, worst 1.18 V: delay: 2.5 V 0.5 pF (A), 2.5 V 1 pF (A).
- bc_nand3_conv at typ: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 27 of 87 runs, worst 15.2 mA: delay: 2.5 V 0.5 pF (A, B), 2.5 V 1 pF (all 3), 2.9 V 0.2 pF (A), 3 V 0.2 pF (A, C), 3.1 V 0.2 pF (A, C), 3.2 V 0.2 pF (all 3), 3.3 V 0.2 pF (all 3); toggle: C 3.3 V (all 9); static current: 2.5 V, 3.3 V.
- bc_nand3_conv at typ: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 66 of 87 runs, worst 2.86 V: every run except delay: 2 V 0.2 pF (all 3), 2.1 V 0.2 pF (A, B), 2.2 V 0.2 pF (A, B); toggle: C 2 V (all 10), C 2.5 V (3000 MHz, 1888 MHz), C 3.3 V (3000 MHz); static current: 2 V.
- bc_nand3_conv at typ: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 82 of 87 runs, worst 2.86 V: every run except delay: 2 V 0.2 pF (A, B); toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_conv at typ: Q2 ic past valid Ic 12 mA (npn13G2 model card, valid range of 3 mA x Nx) in 15 of 87 runs, worst 24 mA: delay: 2.9 V 0.2 pF (C), 3 V 0.2 pF (C), 3.1 V 0.2 pF (C), 3.2 V 0.2 pF (C), 3.3 V 0.2 pF (B, C); toggle: C 3.3 V (10 MHz, 822.6 MHz, 1571 MHz, 1137 MHz, 1336 MHz, 1449 MHz, 1391 MHz, 1364 MHz); static current: 3.3 V.
- bc_nand3_qc at typ: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 88 of 88 runs, worst 3.3 V: every run.
- bc_nand3_qc at typ: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 88 of 88 runs, worst 3.3 V: every run.
- bc_nand3_qc at typ: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 85 of 88 runs, worst 1.93 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_qc at typ: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 58 of 88 runs, worst 21.3 mA: every run except delay: 2.5 V 0.05 pF (all 3), 2.5 V 0.1 pF (B, C), 2 V 0.2 pF (all 3), 2.1 V 0.2 pF (all 3), 2.2 V 0.2 pF (all 3), 2.3 V 0.2 pF (all 3); toggle: C 2 V (all 10), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz); static current: 2 V.
- bc_nand3_qc at typ: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 66 of 88 runs, worst 2.86 V: every run except delay: 2 V 0.2 pF (all 3), 2.1 V 0.2 pF (all 3), 2.2 V 0.2 pF (all 3); toggle: C 2 V (all 10), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz); static current: 2 V.
- bc_nand3_qc at typ: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 74 of 88 runs, worst 2.86 V: every run except delay: 2 V 0.2 pF (all 3); toggle: C 2 V (3000 MHz, 67.69 MHz, 270.7 MHz, 135.4 MHz, 95.72 MHz, 80.49 MHz, 87.78 MHz, 91.66 MHz, 93.67 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_qc at typ: Q2 ic past valid Ic 12 mA (npn13G2 model card, valid range of 3 mA x Nx) in 18 of 88 runs, worst 18.3 mA: delay: 2.5 V 1 pF (all 3), 3.1 V 0.2 pF (A), 3.2 V 0.2 pF (A, B), 3.3 V 0.2 pF (all 3); toggle: C 3.3 V (10 MHz, 348.5 MHz, 697 MHz, 492.9 MHz, 586.1 MHz, 639.2 MHz, 612.1 MHz, 625.5 MHz); static current: 3.3 V.
- bc_nand3_fcepd at typ: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 112 of 112 runs, worst 3.31 V: every run.
- bc_nand3_fcepd at typ: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 112 of 112 runs, worst 3.31 V: every run.
- bc_nand3_fcepd at typ: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 110 of 112 runs, worst 3.26 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz).
- bc_nand3_fcepd at typ: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 55 of 112 runs, worst 26.1 mA: delay: 2.5 V 0.5 pF (all 3), 2.5 V 1 pF (all 3), 2.9 V 0.2 pF (A), 3 V 0.2 pF (A), 3.1 V 0.2 pF (A), 3.2 V 0.2 pF (A), 3.3 V 0.2 pF (A, B); toggle: C 2 V (454 MHz, 642 MHz, 539.9 MHz, 495.1 MHz, 517 MHz, 505.9 MHz, 454 MHz, 642 MHz, 539.9 MHz, 495 MHz, 517 MHz, 505.9 MHz), C 2.5 V (1481 MHz, 740.4 MHz, 1047 MHz, 880.5 MHz, 807.4 MHz, 773.2 MHz, 756.6 MHz, 1481 MHz, 740.4 MHz, 1047 MHz, 880.5 MHz, 807.4 MHz, 773.2 MHz, 756.6 MHz), C 3.3 V (3000 MHz, 2281 MHz, 1141 MHz, 806.5 MHz, 959.1 MHz, 1046 MHz, 1002 MHz, 1024 MHz, 2281 MHz, 1141 MHz, 806.5 MHz, 959.1 MHz, 1046 MHz, 1002 MHz, 1024 MHz); static current: 2.5 V, 3.3 V.
- bc_nand3_fcepd at typ: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 110 of 112 runs, worst 3.3 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz).
- bc_nand3_fcepd at typ: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 110 of 112 runs, worst 3.3 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz).
- bc_nand3_fcepd at typ: Q2 ic past valid Ic 12 mA (npn13G2 model card, valid range of 3 mA x Nx) in 29 of 112 runs, worst 26.2 mA: toggle: C 2.5 V (1481 MHz, 740.4 MHz, 1047 MHz, 880.5 MHz, 807.4 MHz, 773.2 MHz, 756.6 MHz, 1481 MHz, 740.4 MHz, 1047 MHz, 880.5 MHz, 807.4 MHz, 773.2 MHz, 756.6 MHz), C 3.3 V (3000 MHz, 2281 MHz, 1141 MHz, 806.5 MHz, 959.1 MHz, 1046 MHz, 1002 MHz, 1024 MHz, 2281 MHz, 1141 MHz, 806.5 MHz, 959.1 MHz, 1046 MHz, 1002 MHz, 1024 MHz).
- hv_nand3_x1 at slow: no HBT.
- hv_nand3_x4 at slow: no HBT.
- bc_nand3_conv at slow: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 88 of 88 runs, worst 3.41 V: every run.
- bc_nand3_conv at slow: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 88 of 88 runs, worst 3.41 V: every run.
- bc_nand3_conv at slow: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 1 of 88 runs, worst 1.14 V: delay: 2.5 V 1 pF (A).
- bc_nand3_conv at slow: Q1 vcb past BVCBO 3.8 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 1 of 88 runs, worst 3.84 V: static current: 3.3 V.
- bc_nand3_conv at slow: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 22 of 88 runs, worst 11.8 mA: delay: 2.5 V 1 pF (all 3), 3 V 0.2 pF (C), 3.1 V 0.2 pF (A, C), 3.2 V 0.2 pF (A, C), 3.3 V 0.2 pF (all 3); toggle: C 3.3 V (10 MHz, 535.5 MHz, 2142 MHz, 1071 MHz, 757.2 MHz, 900.5 MHz, 982 MHz, 940.4 MHz, 961 MHz); static current: 2.5 V, 3.3 V.
- bc_nand3_conv at slow: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 83 of 88 runs, worst 3.04 V: every run except delay: 2 V 0.2 pF (A, B); toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_conv at slow: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 85 of 88 runs, worst 3.04 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_conv at slow: Q2 ic past valid Ic 12 mA (npn13G2 model card, valid range of 3 mA x Nx) in 14 of 88 runs, worst 19.3 mA: delay: 3 V 0.2 pF (C), 3.1 V 0.2 pF (C), 3.2 V 0.2 pF (C), 3.3 V 0.2 pF (C); toggle: C 3.3 V (10 MHz, 535.5 MHz, 2142 MHz, 1071 MHz, 757.2 MHz, 900.5 MHz, 982 MHz, 940.4 MHz, 961 MHz); static current: 3.3 V.
- bc_nand3_qc at slow: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 88 of 88 runs, worst 3.31 V: every run.
- bc_nand3_qc at slow: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 88 of 88 runs, worst 3.31 V: every run.
- bc_nand3_qc at slow: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 85 of 88 runs, worst 1.88 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_qc at slow: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 30 of 88 runs, worst 14 mA: delay: 2.5 V 0.5 pF (A), 2.5 V 1 pF (all 3), 2.8 V 0.2 pF (A), 2.9 V 0.2 pF (A, B), 3 V 0.2 pF (all 3), 3.1 V 0.2 pF (all 3), 3.2 V 0.2 pF (all 3), 3.3 V 0.2 pF (all 3); toggle: C 3.3 V (10 MHz, 205.9 MHz, 823.6 MHz, 411.8 MHz, 582.4 MHz, 489.7 MHz, 449.1 MHz, 430 MHz, 420.8 MHz); static current: 2.5 V, 3.3 V.
- bc_nand3_qc at slow: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 73 of 88 runs, worst 3.06 V: every run except delay: 2 V 0.2 pF (all 3); toggle: C 2 V (all 10), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_qc at slow: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 85 of 88 runs, worst 3.06 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_fcepd at slow: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 109 of 112 runs, worst 3.31 V: every run except toggle: C 2 V (3000 MHz, 728.9 MHz, 728.8 MHz).
- bc_nand3_fcepd at slow: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 111 of 112 runs, worst 3.31 V: every run except toggle: C 2 V (3000 MHz).
- bc_nand3_fcepd at slow: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 110 of 112 runs, worst 3.23 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz).
- bc_nand3_fcepd at slow: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 47 of 112 runs, worst 14 mA: delay: 2.5 V 1 pF (all 3), 3.2 V 0.2 pF (A), 3.3 V 0.2 pF (A); toggle: C 2 V (364.5 MHz, 306.5 MHz, 334.2 MHz, 349 MHz, 356.6 MHz, 364.4 MHz, 306.4 MHz, 334.2 MHz, 349 MHz, 356.6 MHz), C 2.5 V (1134 MHz, 567 MHz, 400.9 MHz, 476.8 MHz, 519.9 MHz, 542.9 MHz, 531.3 MHz, 1134 MHz, 567.2 MHz, 401.1 MHz, 476.9 MHz, 520.1 MHz, 543.1 MHz, 531.5 MHz), C 3.3 V (432.1 MHz, 1729 MHz, 864.3 MHz, 611.1 MHz, 726.8 MHz, 792.5 MHz, 758.9 MHz, 775.6 MHz, 432.1 MHz, 1728 MHz, 864.2 MHz, 611.1 MHz, 726.7 MHz, 792.5 MHz, 758.9 MHz, 775.5 MHz); static current: 2.5 V, 3.3 V.
- bc_nand3_fcepd at slow: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 109 of 112 runs, worst 3.3 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_fcepd at slow: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 109 of 112 runs, worst 3.3 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_fcepd at slow: Q2 ic past valid Ic 12 mA (npn13G2 model card, valid range of 3 mA x Nx) in 14 of 112 runs, worst 14 mA: toggle: C 3.3 V (1729 MHz, 864.3 MHz, 611.1 MHz, 726.8 MHz, 792.5 MHz, 758.9 MHz, 775.6 MHz, 1728 MHz, 864.2 MHz, 611.1 MHz, 726.7 MHz, 792.5 MHz, 758.9 MHz, 775.5 MHz).

## Q2 after each fall

- bc_nand3_conv at typ: Q2 saturated 2 ns after Y falls through 50% in 37 of 54 falls, highest V(NB2) then 641 mV.
- bc_nand3_qc at typ: Q2 saturated 2 ns after Y falls through 50% in 51 of 54 falls, highest V(NB2) then 728 mV.
- bc_nand3_fcepd at typ: Q2 saturated 2 ns after Y falls through 50% in 0 of 54 falls, highest V(NB2) then 2 mV.
- bc_nand3_conv at slow: Q2 saturated 2 ns after Y falls through 50% in 11 of 54 falls, highest V(NB2) then 536 mV.
- bc_nand3_qc at slow: Q2 saturated 2 ns after Y falls through 50% in 51 of 54 falls, highest V(NB2) then 620 mV.
- bc_nand3_fcepd at slow: Q2 saturated 2 ns after Y falls through 50% in 0 of 54 falls, highest V(NB2) then 185 mV.

## Rerun and corners

The rerun in fresh sessions gave the same ranking and every toggle figure at each corner.

The corners rank the rivals differently:
- at 2 V, own swing, typ ranks 1. bc_nand3_fcepd, 2. bc_nand3_conv, 3. hv_nand3_x4, 4. hv_nand3_x1, 5. bc_nand3_qc and slow ranks 1. bc_nand3_fcepd, 2. bc_nand3_conv, 3. hv_nand3_x4, 4. bc_nand3_qc, 5. hv_nand3_x1

## Runs

| round | corner | ngspice runs | wall time (s) | peak memory (MB) | memory first / last point (MB) |
|---|---|---|---|---|---|
| 1 | typ | 511 | 501 | 103 | 21 / 25 |
| 1 | slow | 513 | 531 | 103 | 21 / 23 |
| 2 | typ | 511 | 593 | 107 | 21 / 23 |
| 2 | slow | 513 | 615 | 107 | 21 / 23 |

Runs that ngspice stopped, each run once more with a largest step 0.578 times as long:

- bc_nand3_fcepd at slow, round 1: toggle of C at 3.3 V, 432.1 MHz
- bc_nand3_fcepd at slow, round 2: toggle of C at 3.3 V, 432.1 MHz

Toggle searches run from 10 MHz to 3000 MHz with 2 unjudged and 4 judged cycles; own levels are those that Y reaches 10 ns after each edge at 0.2 pF.

