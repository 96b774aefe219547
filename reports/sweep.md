# NAND3 sweep

Written by `nabix sweep nand3 --load 0.2p --vdd 2.0:3.3 --corners typ,slow --repeat` at commit b4cf39ef2339, with uncommitted changes, on the netlists that `signoff extract` writes. Inputs switch through a 100 ps (10-90%) ramp while the other inputs hold an assignment, read from the Verilog model, under which the input alone moves Y. Every assignment runs at 2.5 V and 0.2 pF, each input keeps its slowest one at every other point, and the slowest input gives each figure.

Rivals swept: hv_nand3_x1, hv_nand3_x4, bc_nand3_conv, bc_nand3_qc, bc_nand3_fcepd.

## typ (tt, 25 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps), slowest input | toggle rate at 2 V | toggle rate at 2.5 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|
| hv_nand3_x1 | 1566 / 1193 / 1380, C with A=1 B=1 | 111.9 MHz; own swing 112 MHz (0.00 to 2.00 V); C with A=1 B=1 | 147.6 MHz; own swing 147.6 MHz (0.00 to 2.50 V); C with A=1 B=1 | 192.7 MHz; own swing 192.7 MHz (0.00 to 3.30 V); C with A=1 B=1 | 26.1, C with A=1 B=1 | 0.0342 at 2 V, 0.0333 at 2.5 V, 0.0321 at 3.3 V |
| hv_nand3_x4 | 486 / 352 / 419, A with B=1 C=1 | 373.5 MHz; own swing 373.5 MHz (0.00 to 2.00 V); A with B=1 C=1 | 476.9 MHz; own swing 476.9 MHz (0.00 to 2.50 V); A with B=1 C=1 | 620.1 MHz; own swing 620.1 MHz (0.00 to 3.30 V); A with B=1 C=1 | 29.8, A with B=1 C=1 | 0.173 at 2 V, 0.169 at 2.5 V, 0.164 at 3.3 V |
| bc_nand3_conv | 293 / 86 / 190, C with A=1 B=1 | none (Y swings from 0.62 to 1.36 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 1.406 V at 251.000 ns, below 1.800 V (2.000 V less 0.200 V)); own swing 394 MHz (0.62 to 1.36 V); C with A=1 B=1 | none (Y swings from 0.51 to 1.86 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 1.906 V at 251.000 ns, below 2.250 V (2.500 V less 0.250 V)); own swing 853.8 MHz (0.51 to 1.86 V); C with A=1 B=1 | none (Y swings from 0.28 to 2.66 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 2.706 V at 251.000 ns, below 2.970 V (3.300 V less 0.330 V)); own swing 1370 MHz (0.28 to 2.66 V); C with A=1 B=1 | 23.3, C with A=1 B=1 | 3.03 at 2 V, 3.07 at 2.5 V, 3.09 at 3.3 V |
| bc_nand3_qc | 361 / 389 / 375, C with A=1 B=1 | none (Y swings from 0.23 to 1.36 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 1.407 V at 251.000 ns, below 1.800 V (2.000 V less 0.200 V)); own swing 97.07 MHz (0.23 to 1.36 V); C with A=1 B=1 | none (Y swings from 0.01 to 1.86 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 1.907 V at 251.000 ns, below 2.250 V (2.500 V less 0.250 V)); own swing 443.4 MHz (0.01 to 1.86 V); C with A=1 B=1 | none (Y swings from 0.01 to 2.67 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 2.708 V at 251.000 ns, below 2.970 V (3.300 V less 0.330 V)); own swing 1181 MHz (0.01 to 2.67 V); C with A=1 B=1 | 77.6, C with A=1 B=1 | 2.89 at 2 V, 2.89 at 2.5 V, 2.89 at 3.3 V |
| bc_nand3_fcepd | 248 / 410 / 329, C with A=1 B=1 | 569.1 MHz; own swing 569.1 MHz (0.00 to 2.00 V); C with A=1 B=1 | 816.2 MHz; own swing 816.2 MHz (0.00 to 2.50 V); C with A=1 B=1 | 1126 MHz; own swing 1126 MHz (0.00 to 3.30 V); C with A=1 B=1 | 72.1, C with A=1 B=1 | 0.0957 at 2 V, 0.0955 at 2.5 V, 0.0961 at 3.3 V |

- Ranking by rail-to-rail toggle rate at 2 V: 1. bc_nand3_fcepd (569.1 MHz), 2. hv_nand3_x4 (373.5 MHz), 3. hv_nand3_x1 (111.9 MHz); not ranked, because Y stops short of a rail or has no rate: bc_nand3_conv (Y swings from 0.62 to 1.36 V), bc_nand3_qc (Y swings from 0.23 to 1.36 V).
- By toggle rate at own swing at 2 V: 1. bc_nand3_fcepd (569.1 MHz, 0.00 to 2.00 V), 2. bc_nand3_conv (394 MHz, 0.62 to 1.36 V), 3. hv_nand3_x4 (373.5 MHz, 0.00 to 2.00 V), 4. hv_nand3_x1 (112 MHz, 0.00 to 2.00 V), 5. bc_nand3_qc (97.07 MHz, 0.23 to 1.36 V).
- Ranking by rail-to-rail toggle rate at 2.5 V: 1. bc_nand3_fcepd (816.2 MHz), 2. hv_nand3_x4 (476.9 MHz), 3. hv_nand3_x1 (147.6 MHz); not ranked, because Y stops short of a rail or has no rate: bc_nand3_conv (Y swings from 0.51 to 1.86 V), bc_nand3_qc (Y swings from 0.01 to 1.86 V).
- By toggle rate at own swing at 2.5 V: 1. bc_nand3_conv (853.8 MHz, 0.51 to 1.86 V), 2. bc_nand3_fcepd (816.2 MHz, 0.00 to 2.50 V), 3. hv_nand3_x4 (476.9 MHz, 0.00 to 2.50 V), 4. bc_nand3_qc (443.4 MHz, 0.01 to 1.86 V), 5. hv_nand3_x1 (147.6 MHz, 0.00 to 2.50 V).
- Ranking by rail-to-rail toggle rate at 3.3 V: 1. bc_nand3_fcepd (1126 MHz), 2. hv_nand3_x4 (620.1 MHz), 3. hv_nand3_x1 (192.7 MHz); not ranked, because Y stops short of a rail or has no rate: bc_nand3_conv (Y swings from 0.28 to 2.66 V), bc_nand3_qc (Y swings from 0.01 to 2.67 V).
- By toggle rate at own swing at 3.3 V: 1. bc_nand3_conv (1370 MHz, 0.28 to 2.66 V), 2. bc_nand3_qc (1181 MHz, 0.01 to 2.67 V), 3. bc_nand3_fcepd (1126 MHz, 0.00 to 3.30 V), 4. hv_nand3_x4 (620.1 MHz, 0.00 to 3.30 V), 5. hv_nand3_x1 (192.7 MHz, 0.00 to 3.30 V).

## slow (ss, 125 C)

| rival | tpLH / tpHL / mean at 2.5 V, 0.2 pF (ps), slowest input | toggle rate at 2 V | toggle rate at 2.25 V | toggle rate at 2.5 V | toggle rate at 3 V | toggle rate at 3.3 V | supply current at 50 MHz, 2.5 V (uA) | worst static current (nA) |
|---|---|---|---|---|---|---|---|---|
| hv_nand3_x1 | 2161 / 1814 / 1987, C with A=1 B=1 | 84.19 MHz; own swing 85.47 MHz (0.01 to 1.99 V); C with A=1 B=1 | 96.57 MHz; own swing 97.21 MHz (0.00 to 2.24 V); C with A=1 B=1 | 107.4 MHz; own swing 107.8 MHz (0.00 to 2.50 V); C with A=1 B=1 | 122.7 MHz; own swing 122.8 MHz (0.00 to 3.00 V); C with A=1 B=1 | 131.3 MHz; own swing 131.4 MHz (0.00 to 3.30 V); C with A=1 B=1 | 26.1, C with A=1 B=1 | 0.0702 at 2 V, 0.0732 at 2.25 V, 0.0762 at 2.5 V, 0.0822 at 3 V, 0.0861 at 3.3 V |
| hv_nand3_x4 | 661 / 530 / 595, A with B=1 C=1 | 288 MHz; own swing 288 MHz (0.00 to 2.00 V); A with B=1 C=1 | 322.4 MHz; own swing 322.4 MHz (0.00 to 2.25 V); A with B=1 C=1 | 357.7 MHz; own swing 357.7 MHz (0.00 to 2.50 V); A with B=1 C=1 | 407.5 MHz; own swing 407.5 MHz (0.00 to 3.00 V); A with B=1 C=1 | 435.5 MHz; own swing 435.6 MHz (0.00 to 3.30 V); A with B=1 C=1 | 29.8, A with B=1 C=1 | 0.28 at 2 V, 0.292 at 2.25 V, 0.304 at 2.5 V, 0.328 at 3 V, 0.343 at 3.3 V |
| bc_nand3_conv | 387 / 122 / 255, C with A=1 B=1 | none (Y swings from 0.49 to 1.50 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 1.556 V at 251.000 ns, below 1.800 V (2.000 V less 0.200 V)); own swing 342.5 MHz (0.49 to 1.50 V); C with A=1 B=1 | none (Y swings from 0.47 to 1.75 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 1.807 V at 251.000 ns, below 2.025 V (2.250 V less 0.225 V)); own swing 549.8 MHz (0.47 to 1.75 V); B with A=1 C=1 | none (Y swings from 0.43 to 2.00 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 2.056 V at 251.000 ns, below 2.250 V (2.500 V less 0.250 V)); own swing 613.6 MHz (0.43 to 2.00 V); C with A=1 B=1 | none (Y swings from 0.37 to 2.50 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 2.556 V at 251.000 ns, below 2.700 V (3.000 V less 0.300 V)); own swing 839.5 MHz (0.37 to 2.50 V); C with A=1 B=1 | none (Y swings from 0.38 to 2.80 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 2.857 V at 251.000 ns, below 2.970 V (3.300 V less 0.330 V)); own swing 929.2 MHz (0.38 to 2.80 V); C with A=1 B=1 | 31.9, C with A=1 B=1 | 4.33 at 2 V, 4.33 at 2.25 V, 4.33 at 2.5 V, 4.38 at 3 V, 4.42 at 3.3 V |
| bc_nand3_qc | 465 / 504 / 484, C with A=1 B=1 | none (Y swings from 0.09 to 1.50 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 1.557 V at 251.000 ns, below 1.800 V (2.000 V less 0.200 V)); own swing 120.3 MHz (0.09 to 1.50 V); C with A=1 B=1 | none (Y swings from 0.04 to 1.75 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 1.807 V at 251.000 ns, below 2.025 V (2.250 V less 0.225 V)); own swing 185.9 MHz (0.04 to 1.75 V); C with A=1 B=1 | none (Y swings from 0.03 to 2.00 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 2.058 V at 251.000 ns, below 2.250 V (2.500 V less 0.250 V)); own swing 268.2 MHz (0.03 to 2.00 V); C with A=1 B=1 | none (Y swings from 0.03 to 2.50 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 2.558 V at 251.000 ns, below 2.700 V (3.000 V less 0.300 V)); own swing 440.9 MHz (0.03 to 2.50 V); C with A=1 B=1 | none (Y swings from 0.05 to 2.80 V 10 ns after the edges, short of the rails; misses at the lower bound 10 MHz: Y is 2.858 V at 251.000 ns, below 2.970 V (3.300 V less 0.330 V)); own swing 522.3 MHz (0.05 to 2.80 V); C with A=1 B=1 | 63.0, C with A=1 B=1 | 4.24 at 2 V, 4.24 at 2.25 V, 4.25 at 2.5 V, 4.27 at 3 V, 4.28 at 3.3 V |
| bc_nand3_fcepd | 321 / 579 / 450, C with A=1 B=1 | 457.9 MHz; own swing 457.9 MHz (0.00 to 2.00 V); C with A=1 B=1 | 553.7 MHz; own swing 553.7 MHz (0.00 to 2.25 V); C with A=1 B=1 | 628.3 MHz; own swing 628.3 MHz (0.00 to 2.50 V); C with A=1 B=1 | 781.4 MHz; own swing 781.4 MHz (0.00 to 3.00 V); C with A=1 B=1 | 872.8 MHz; own swing 872.8 MHz (0.00 to 3.30 V); C with A=1 B=1 | 72.7, C with A=1 B=1 | 0.509 at 2 V, 0.526 at 2.25 V, 0.543 at 2.5 V, 0.577 at 3 V, 0.6 at 3.3 V |

- Ranking by rail-to-rail toggle rate at 2 V: 1. bc_nand3_fcepd (457.9 MHz), 2. hv_nand3_x4 (288 MHz), 3. hv_nand3_x1 (84.19 MHz); not ranked, because Y stops short of a rail or has no rate: bc_nand3_conv (Y swings from 0.49 to 1.50 V), bc_nand3_qc (Y swings from 0.09 to 1.50 V).
- By toggle rate at own swing at 2 V: 1. bc_nand3_fcepd (457.9 MHz, 0.00 to 2.00 V), 2. bc_nand3_conv (342.5 MHz, 0.49 to 1.50 V), 3. hv_nand3_x4 (288 MHz, 0.00 to 2.00 V), 4. bc_nand3_qc (120.3 MHz, 0.09 to 1.50 V), 5. hv_nand3_x1 (85.47 MHz, 0.01 to 1.99 V).
- Ranking by rail-to-rail toggle rate at 2.25 V: 1. bc_nand3_fcepd (553.7 MHz), 2. hv_nand3_x4 (322.4 MHz), 3. hv_nand3_x1 (96.57 MHz); not ranked, because Y stops short of a rail or has no rate: bc_nand3_conv (Y swings from 0.47 to 1.75 V), bc_nand3_qc (Y swings from 0.04 to 1.75 V).
- By toggle rate at own swing at 2.25 V: 1. bc_nand3_fcepd (553.7 MHz, 0.00 to 2.25 V), 2. bc_nand3_conv (549.8 MHz, 0.47 to 1.75 V), 3. hv_nand3_x4 (322.4 MHz, 0.00 to 2.25 V), 4. bc_nand3_qc (185.9 MHz, 0.04 to 1.75 V), 5. hv_nand3_x1 (97.21 MHz, 0.00 to 2.24 V).
- Ranking by rail-to-rail toggle rate at 2.5 V: 1. bc_nand3_fcepd (628.3 MHz), 2. hv_nand3_x4 (357.7 MHz), 3. hv_nand3_x1 (107.4 MHz); not ranked, because Y stops short of a rail or has no rate: bc_nand3_conv (Y swings from 0.43 to 2.00 V), bc_nand3_qc (Y swings from 0.03 to 2.00 V).
- By toggle rate at own swing at 2.5 V: 1. bc_nand3_fcepd (628.3 MHz, 0.00 to 2.50 V), 2. bc_nand3_conv (613.6 MHz, 0.43 to 2.00 V), 3. hv_nand3_x4 (357.7 MHz, 0.00 to 2.50 V), 4. bc_nand3_qc (268.2 MHz, 0.03 to 2.00 V), 5. hv_nand3_x1 (107.8 MHz, 0.00 to 2.50 V).
- Ranking by rail-to-rail toggle rate at 3 V: 1. bc_nand3_fcepd (781.4 MHz), 2. hv_nand3_x4 (407.5 MHz), 3. hv_nand3_x1 (122.7 MHz); not ranked, because Y stops short of a rail or has no rate: bc_nand3_conv (Y swings from 0.37 to 2.50 V), bc_nand3_qc (Y swings from 0.03 to 2.50 V).
- By toggle rate at own swing at 3 V: 1. bc_nand3_conv (839.5 MHz, 0.37 to 2.50 V), 2. bc_nand3_fcepd (781.4 MHz, 0.00 to 3.00 V), 3. bc_nand3_qc (440.9 MHz, 0.03 to 2.50 V), 4. hv_nand3_x4 (407.5 MHz, 0.00 to 3.00 V), 5. hv_nand3_x1 (122.8 MHz, 0.00 to 3.00 V).
- Ranking by rail-to-rail toggle rate at 3.3 V: 1. bc_nand3_fcepd (872.8 MHz), 2. hv_nand3_x4 (435.5 MHz), 3. hv_nand3_x1 (131.3 MHz); not ranked, because Y stops short of a rail or has no rate: bc_nand3_conv (Y swings from 0.38 to 2.80 V), bc_nand3_qc (Y swings from 0.05 to 2.80 V).
- By toggle rate at own swing at 3.3 V: 1. bc_nand3_conv (929.2 MHz, 0.38 to 2.80 V), 2. bc_nand3_fcepd (872.8 MHz, 0.00 to 3.30 V), 3. bc_nand3_qc (522.3 MHz, 0.05 to 2.80 V), 4. hv_nand3_x4 (435.6 MHz, 0.00 to 3.30 V), 5. hv_nand3_x1 (131.4 MHz, 0.00 to 3.30 V).

## Held inputs

Mean delay at 2.5 V and 0.2 pF under each assignment of the other inputs; the first of each input is its slowest, which every other point uses.

- hv_nand3_x1 at typ: A with B=1 C=1 (1348 ps); B with A=1 C=1 (1367 ps); C with A=1 B=1 (1380 ps).
- hv_nand3_x4 at typ: A with B=1 C=1 (419 ps); B with A=1 C=1 (404 ps); C with A=1 B=1 (382 ps).
- bc_nand3_conv at typ: A with B=1 C=1 (172 ps); B with A=1 C=1 (188 ps); C with A=1 B=1 (190 ps).
- bc_nand3_qc at typ: A with B=1 C=1 (328 ps); B with A=1 C=1 (358 ps); C with A=1 B=1 (375 ps).
- bc_nand3_fcepd at typ: A with B=1 C=1 (281 ps); B with A=1 C=1 (312 ps); C with A=1 B=1 (329 ps).
- hv_nand3_x1 at slow: A with B=1 C=1 (1941 ps); B with A=1 C=1 (1968 ps); C with A=1 B=1 (1987 ps).
- hv_nand3_x4 at slow: A with B=1 C=1 (595 ps); B with A=1 C=1 (575 ps); C with A=1 B=1 (542 ps).
- bc_nand3_conv at slow: A with B=1 C=1 (230 ps); B with A=1 C=1 (251 ps); C with A=1 B=1 (255 ps).
- bc_nand3_qc at slow: A with B=1 C=1 (420 ps); B with A=1 C=1 (463 ps); C with A=1 B=1 (484 ps).
- bc_nand3_fcepd at slow: A with B=1 C=1 (385 ps); B with A=1 C=1 (429 ps); C with A=1 B=1 (450 ps).

## Out-of-rating points

Each HBT's peak figures over every run are set beside the ratings of its model card and the breakdown voltages of the SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2). Every run past a rating stands in the CSV.

- hv_nand3_x1 at typ: no HBT.
- hv_nand3_x4 at typ: no HBT.
- bc_nand3_conv at typ: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 93 of 93 runs, worst 3.42 V: every run.
- bc_nand3_conv at typ: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 93 of 93 runs, worst 3.42 V: every run.
- bc_nand3_conv at typ: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 1 of 93 runs, worst 1.16 V: delay: 2.5 V 1 pF (A).
- bc_nand3_conv at typ: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 26 of 93 runs, worst 14.9 mA: delay: 2.5 V 0.5 pF (A, B), 2.5 V 1 pF (all 3), 3 V 0.2 pF (A, C), 3.1 V 0.2 pF (A, C), 3.2 V 0.2 pF (all 3), 3.3 V 0.2 pF (all 3); toggle: C 3.3 V (all 9); static current: 2.5 V, 3.3 V.
- bc_nand3_conv at typ: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 72 of 93 runs, worst 2.85 V: every run except delay: 2 V 0.2 pF (all 3), 2.1 V 0.2 pF (A, B), 2.2 V 0.2 pF (A, B); toggle: C 2 V (all 10), C 2.5 V (3000 MHz, 1945 MHz), C 3.3 V (3000 MHz); static current: 2 V.
- bc_nand3_conv at typ: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 87 of 93 runs, worst 2.85 V: every run except delay: 2 V 0.2 pF (A, B); toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz, 1945 MHz), C 3.3 V (3000 MHz).
- bc_nand3_conv at typ: Q2 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 39 of 93 runs, worst 18.9 mA: delay: 2.5 V 0.5 pF (all 3), 2.5 V 1 pF (all 3), 2.6 V 0.2 pF (C), 2.7 V 0.2 pF (C), 2.75 V 0.2 pF (all 3), 2.8 V 0.2 pF (all 3), 2.9 V 0.2 pF (all 3), 3 V 0.2 pF (all 3), 3.1 V 0.2 pF (all 3), 3.2 V 0.2 pF (all 3), 3.3 V 0.2 pF (all 3); toggle: C 3.3 V (all 9); static current: 3.3 V.
- bc_nand3_qc at typ: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 94 of 94 runs, worst 3.31 V: every run.
- bc_nand3_qc at typ: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 94 of 94 runs, worst 3.31 V: every run.
- bc_nand3_qc at typ: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 90 of 94 runs, worst 1.85 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz, 2809 MHz).
- bc_nand3_qc at typ: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 65 of 94 runs, worst 19.7 mA: every run except delay: 2.5 V 0.05 pF (all 3), 2.5 V 0.1 pF (C), 2 V 0.2 pF (all 3), 2.1 V 0.2 pF (all 3), 2.2 V 0.2 pF (all 3), 2.25 V 0.2 pF (C); toggle: C 2 V (all 10), C 2.5 V (3000 MHz, 1227 MHz), C 3.3 V (3000 MHz, 2809 MHz); static current: 2 V.
- bc_nand3_qc at typ: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 71 of 94 runs, worst 2.86 V: every run except delay: 2 V 0.2 pF (all 3), 2.1 V 0.2 pF (all 3), 2.2 V 0.2 pF (all 3); toggle: C 2 V (all 10), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz, 2809 MHz); static current: 2 V.
- bc_nand3_qc at typ: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 79 of 94 runs, worst 2.86 V: every run except delay: 2 V 0.2 pF (all 3); toggle: C 2 V (3000 MHz, 76.49 MHz, 306 MHz, 153 MHz, 108.2 MHz, 90.96 MHz, 99.19 MHz, 94.99 MHz, 97.07 MHz), C 2.5 V (3000 MHz), C 3.3 V (3000 MHz, 2809 MHz).
- bc_nand3_qc at typ: Q2 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 56 of 94 runs, worst 15 mA: every run except delay: 2.5 V 0.05 pF (all 3), 2.5 V 0.1 pF (B, C), 2 V 0.2 pF (all 3), 2.1 V 0.2 pF (all 3), 2.2 V 0.2 pF (all 3), 2.25 V 0.2 pF (all 3), 2.3 V 0.2 pF (all 3), 2.4 V 0.2 pF (B, C); toggle: C 2 V (all 10), C 2.5 V (10 MHz, 3000 MHz, 1227 MHz), C 3.3 V (3000 MHz, 2809 MHz); static current: 2 V.
- bc_nand3_fcepd at typ: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 118 of 118 runs, worst 3.31 V: every run.
- bc_nand3_fcepd at typ: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 118 of 118 runs, worst 3.31 V: every run.
- bc_nand3_fcepd at typ: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 116 of 118 runs, worst 3.19 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz).
- bc_nand3_fcepd at typ: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 55 of 118 runs, worst 17.9 mA: delay: 2.5 V 0.5 pF (all 3), 2.5 V 1 pF (all 3), 2.9 V 0.2 pF (A), 3 V 0.2 pF (A), 3.1 V 0.2 pF (A), 3.2 V 0.2 pF (A), 3.3 V 0.2 pF (A, B); toggle: C 2 V (916.6 MHz, 648.1 MHz, 545 MHz, 594.3 MHz, 569.1 MHz, 581.6 MHz, 916.6 MHz, 648.1 MHz, 545 MHz, 594.3 MHz, 569.1 MHz, 581.6 MHz), C 2.5 V (1497 MHz, 748.4 MHz, 1058 MHz, 890 MHz, 816.2 MHz, 852.3 MHz, 834 MHz, 1497 MHz, 748.4 MHz, 1058 MHz, 890 MHz, 816.2 MHz, 852.3 MHz, 834 MHz), C 3.3 V (3000 MHz, 2302 MHz, 1151 MHz, 813.9 MHz, 967.9 MHz, 1055 MHz, 1102 MHz, 1126 MHz, 2302 MHz, 1151 MHz, 813.9 MHz, 967.9 MHz, 1055 MHz, 1102 MHz, 1126 MHz); static current: 2.5 V, 3.3 V.
- bc_nand3_fcepd at typ: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 116 of 118 runs, worst 3.3 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz).
- bc_nand3_fcepd at typ: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 116 of 118 runs, worst 3.3 V: every run except toggle: C 2 V (3000 MHz), C 2.5 V (3000 MHz).
- bc_nand3_fcepd at typ: Q2 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 78 of 118 runs, worst 16.8 mA: every run except delay: 2.5 V 0.05 pF (all 3), 2.5 V 0.1 pF (all 3), 2.5 V 0.2 pF (all 3), 2 V 0.2 pF (all 3), 2.1 V 0.2 pF (all 3), 2.2 V 0.2 pF (all 3), 2.25 V 0.2 pF (all 3), 2.3 V 0.2 pF (all 3), 2.4 V 0.2 pF (all 3); toggle: C 2 V (10 MHz, 3000 MHz, 229.1 MHz, 458.3 MHz, 229.1 MHz, 458.3 MHz), C 2.5 V (10 MHz, 3000 MHz, 374.2 MHz, 374.2 MHz); supply current: C 2.5 V (50 MHz); static current: 2 V, 2.5 V.
- hv_nand3_x1 at slow: no HBT.
- hv_nand3_x4 at slow: no HBT.
- bc_nand3_conv at slow: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 116 of 116 runs, worst 3.41 V: every run.
- bc_nand3_conv at slow: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 116 of 116 runs, worst 3.41 V: every run.
- bc_nand3_conv at slow: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 1 of 116 runs, worst 1.13 V: delay: 2.5 V 1 pF (A).
- bc_nand3_conv at slow: Q1 vcb past BVCBO 3.8 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 1 of 116 runs, worst 3.84 V: static current: 3.3 V.
- bc_nand3_conv at slow: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 29 of 116 runs, worst 10.9 mA: delay: 2.5 V 1 pF (all 3), 3 V 0.2 pF (C), 3.1 V 0.2 pF (C), 3.2 V 0.2 pF (A, C), 3.3 V 0.2 pF (A, C); toggle: C 3 V (10 MHz, 467.8 MHz, 935.5 MHz, 661.5 MHz, 786.7 MHz, 857.9 MHz, 821.5 MHz, 839.5 MHz), C 3.3 V (10 MHz, 529.1 MHz, 2116 MHz, 1058 MHz, 748.3 MHz, 889.8 MHz, 970.4 MHz, 929.2 MHz, 949.6 MHz); static current: 2.5 V, 3 V, 3.3 V.
- bc_nand3_conv at slow: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 108 of 116 runs, worst 3.03 V: every run except delay: 2 V 0.2 pF (A, B); toggle: C 2 V (3000 MHz), B 2.25 V (3000 MHz, 1199 MHz), C 2.5 V (3000 MHz), C 3 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_conv at slow: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 111 of 116 runs, worst 3.03 V: every run except toggle: C 2 V (3000 MHz), B 2.25 V (3000 MHz), C 2.5 V (3000 MHz), C 3 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_conv at slow: Q2 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 36 of 116 runs, worst 15.3 mA: delay: 2.5 V 1 pF (A, B), 2.7 V 0.2 pF (C), 2.75 V 0.2 pF (C), 2.8 V 0.2 pF (C), 2.9 V 0.2 pF (C), 3 V 0.2 pF (C), 3.1 V 0.2 pF (all 3), 3.2 V 0.2 pF (all 3), 3.3 V 0.2 pF (all 3); toggle: C 3 V (10 MHz, 467.8 MHz, 1871 MHz, 935.5 MHz, 661.5 MHz, 786.7 MHz, 857.9 MHz, 821.5 MHz, 839.5 MHz), C 3.3 V (10 MHz, 529.1 MHz, 2116 MHz, 1058 MHz, 748.3 MHz, 889.8 MHz, 970.4 MHz, 929.2 MHz, 949.6 MHz); static current: 3 V, 3.3 V.
- bc_nand3_qc at slow: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 116 of 116 runs, worst 3.31 V: every run.
- bc_nand3_qc at slow: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 116 of 116 runs, worst 3.31 V: every run.
- bc_nand3_qc at slow: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 111 of 116 runs, worst 1.81 V: every run except toggle: C 2 V (3000 MHz), C 2.25 V (3000 MHz), C 2.5 V (3000 MHz), C 3 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_qc at slow: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 28 of 116 runs, worst 11.9 mA: delay: 2.5 V 1 pF (all 3), 2.8 V 0.2 pF (A), 2.9 V 0.2 pF (A), 3 V 0.2 pF (A, B), 3.1 V 0.2 pF (all 3), 3.2 V 0.2 pF (all 3), 3.3 V 0.2 pF (all 3); toggle: C 3.3 V (10 MHz, 261.1 MHz, 1045 MHz, 522.3 MHz, 738.6 MHz, 621.1 MHz, 569.5 MHz, 545.4 MHz, 533.7 MHz); static current: 2.5 V, 3 V, 3.3 V.
- bc_nand3_qc at slow: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 99 of 116 runs, worst 3.06 V: every run except delay: 2 V 0.2 pF (all 3); toggle: C 2 V (all 10), C 2.25 V (3000 MHz), C 2.5 V (3000 MHz), C 3 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_qc at slow: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 111 of 116 runs, worst 3.06 V: every run except toggle: C 2 V (3000 MHz), C 2.25 V (3000 MHz), C 2.5 V (3000 MHz), C 3 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_qc at slow: Q2 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 25 of 116 runs, worst 9.78 mA: delay: 2.5 V 0.5 pF (all 3), 2.5 V 1 pF (all 3), 3.1 V 0.2 pF (all 3), 3.2 V 0.2 pF (all 3), 3.3 V 0.2 pF (all 3); toggle: C 3.3 V (10 MHz, 261.1 MHz, 522.3 MHz, 738.6 MHz, 621.1 MHz, 569.5 MHz, 545.4 MHz, 533.7 MHz); static current: 3 V, 3.3 V.
- bc_nand3_fcepd at slow: Q1 vce past vce_max 1.6 V (npn13G2 model card) in 156 of 156 runs, worst 3.31 V: every run.
- bc_nand3_fcepd at slow: Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 156 of 156 runs, worst 3.31 V: every run.
- bc_nand3_fcepd at slow: Q1 vbe_rev past BVEBO 1 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 154 of 156 runs, worst 3.14 V: every run except toggle: C 2 V (3000 MHz), C 2.25 V (3000 MHz).
- bc_nand3_fcepd at slow: Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 51 of 156 runs, worst 12.2 mA: delay: 2.5 V 1 pF (all 3), 3.2 V 0.2 pF (A), 3.3 V 0.2 pF (A); toggle: C 2.5 V (1152 MHz, 576.1 MHz, 814.8 MHz, 685.1 MHz, 628.3 MHz, 656.1 MHz, 642 MHz, 1152 MHz, 576.1 MHz, 814.8 MHz, 685.1 MHz, 628.3 MHz, 656.1 MHz, 642 MHz), C 3 V (1529 MHz, 764.6 MHz, 1081 MHz, 909.3 MHz, 833.8 MHz, 798.5 MHz, 781.4 MHz, 1529 MHz, 764.6 MHz, 1081 MHz, 909.3 MHz, 833.8 MHz, 798.5 MHz, 781.4 MHz), C 3.3 V (3000 MHz, 1746 MHz, 872.8 MHz, 1234 MHz, 1038 MHz, 951.8 MHz, 911.4 MHz, 891.9 MHz, 1746 MHz, 872.8 MHz, 1234 MHz, 1038 MHz, 951.8 MHz, 911.4 MHz, 891.9 MHz); static current: 2.5 V, 3 V, 3.3 V.
- bc_nand3_fcepd at slow: Q2 vce past vce_max 1.6 V (npn13G2 model card) in 151 of 156 runs, worst 3.3 V: every run except toggle: C 2 V (3000 MHz), C 2.25 V (3000 MHz), C 2.5 V (3000 MHz), C 3 V (3000 MHz), C 3.3 V (3000 MHz).
- bc_nand3_fcepd at slow: Q2 vce past BVCEO 1.4 V (SG13G2 Process Specification, Rev. 1.2, section 3.1 (npn13g2)) in 153 of 156 runs, worst 3.3 V: every run except toggle: C 2 V (3000 MHz), C 2.25 V (3000 MHz), C 2.5 V (3000 MHz).
- bc_nand3_fcepd at slow: Q2 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 51 of 156 runs, worst 10 mA: delay: 2.5 V 1 pF (all 3), 3.1 V 0.2 pF (all 3), 3.2 V 0.2 pF (all 3), 3.3 V 0.2 pF (all 3); toggle: C 2.5 V (1152 MHz, 814.8 MHz, 685.1 MHz, 1152 MHz, 814.8 MHz, 685.1 MHz), C 3 V (1529 MHz, 764.6 MHz, 1081 MHz, 909.3 MHz, 833.8 MHz, 798.5 MHz, 781.4 MHz, 1529 MHz, 764.6 MHz, 1081 MHz, 909.3 MHz, 833.8 MHz, 798.5 MHz, 781.4 MHz), C 3.3 V (all 18); static current: 3.3 V.

## Q2 after each fall

- bc_nand3_conv at typ: Q2 saturated 2 ns after Y falls through 50% in 33 of 60 falls, highest V(NB2) then 645 mV.
- bc_nand3_qc at typ: Q2 saturated 2 ns after Y falls through 50% in 60 of 60 falls, highest V(NB2) then 775 mV.
- bc_nand3_fcepd at typ: Q2 saturated 2 ns after Y falls through 50% in 0 of 60 falls, highest V(NB2) then 0 mV.
- bc_nand3_conv at slow: Q2 saturated 2 ns after Y falls through 50% in 13 of 60 falls, highest V(NB2) then 575 mV.
- bc_nand3_qc at slow: Q2 saturated 2 ns after Y falls through 50% in 60 of 60 falls, highest V(NB2) then 645 mV.
- bc_nand3_fcepd at slow: Q2 saturated 2 ns after Y falls through 50% in 0 of 60 falls, highest V(NB2) then 2 mV.

## Rerun and corners

The rerun in fresh sessions gave the same ranking and every toggle figure at each corner.

The corners rank the rivals differently:
- at 2 V, own swing, typ ranks 1. bc_nand3_fcepd, 2. bc_nand3_conv, 3. hv_nand3_x4, 4. hv_nand3_x1, 5. bc_nand3_qc and slow ranks 1. bc_nand3_fcepd, 2. bc_nand3_conv, 3. hv_nand3_x4, 4. bc_nand3_qc, 5. hv_nand3_x1
- at 2.5 V, own swing, typ ranks 1. bc_nand3_conv, 2. bc_nand3_fcepd, 3. hv_nand3_x4, 4. bc_nand3_qc, 5. hv_nand3_x1 and slow ranks 1. bc_nand3_fcepd, 2. bc_nand3_conv, 3. hv_nand3_x4, 4. bc_nand3_qc, 5. hv_nand3_x1
- at 3.3 V, own swing, typ ranks 1. bc_nand3_conv, 2. bc_nand3_qc, 3. bc_nand3_fcepd, 4. hv_nand3_x4, 5. hv_nand3_x1 and slow ranks 1. bc_nand3_conv, 2. bc_nand3_fcepd, 3. bc_nand3_qc, 4. hv_nand3_x4, 5. hv_nand3_x1

## Runs

| round | corner | ngspice runs | wall time (s) | peak memory (MB) | memory first / last point (MB) |
|---|---|---|---|---|---|
| 1 | typ | 541 | 316 | 85 | 20 / 22 |
| 1 | slow | 710 | 451 | 85 | 21 / 27 |
| 2 | typ | 541 | 317 | 85 | 20 / 22 |
| 2 | slow | 710 | 444 | 85 | 21 / 27 |

Runs that ngspice stopped, each run once more with a largest step 0.578 times as long:

- bc_nand3_fcepd at slow, round 1: toggle of C at 3 V, 10 MHz (A=1 B=1), toggle of C at 3.3 V, 951.8 MHz (A=1 B=1), toggle of C at 3.3 V, 891.9 MHz (A=1 B=1), toggle of C at 3.3 V, 436.4 MHz (A=1 B=1), toggle of C at 3.3 V, 872.8 MHz (A=1 B=1), toggle of C at 3.3 V, 951.8 MHz (A=1 B=1), toggle of C at 3.3 V, 911.4 MHz (A=1 B=1)
- bc_nand3_fcepd at slow, round 2: toggle of C at 3 V, 10 MHz (A=1 B=1), toggle of C at 3.3 V, 951.8 MHz (A=1 B=1), toggle of C at 3.3 V, 891.9 MHz (A=1 B=1), toggle of C at 3.3 V, 436.4 MHz (A=1 B=1), toggle of C at 3.3 V, 872.8 MHz (A=1 B=1), toggle of C at 3.3 V, 951.8 MHz (A=1 B=1), toggle of C at 3.3 V, 911.4 MHz (A=1 B=1)

Toggle searches run from 10 MHz to 3000 MHz with 2 unjudged and 4 judged cycles; own levels are those that Y reaches 10 ns after each edge at 0.2 pF.

