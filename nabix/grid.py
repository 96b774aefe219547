"""The grid of the tables and the thresholds of the library, read by the characteriser and the Liberty writer."""

# GRID: INPUT SLEW (10-90%, ns) AND LOAD (pF), LOADS SCALED TO THE DRIVE
SLEWS = [0.02, 0.05, 0.1, 0.2, 0.5]
LOADS = {"x1": [0.005, 0.01, 0.02, 0.05, 0.1], "x2": [0.01, 0.02, 0.04, 0.1, 0.2], "x4": [0.01, 0.05, 0.2, 0.5, 1.0]}
TYPICAL_SLEW = 0.1
TYPICAL_LOAD = {"x1": 0.02, "x2": 0.04, "x4": 0.2}

# THRESHOLDS OF THE LIBRARY, SHARE OF VDD
DELAY_AT = 0.5
SLEW_LOW, SLEW_HIGH = 0.1, 0.9
SETTLED = 0.01                 # an edge has settled within 1% of VDD of its rail
