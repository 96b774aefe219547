from nabix.hbt import Block

# NPN13G2 DEVICES AND THEIR EMITTER COUNT
DEVICES = {"Q1": 2, "Q2": 2}

# MOS SUBCELLS OF layout.sp, LEFT TO RIGHT BETWEEN TWO TAPS
SUBCELLS = ["lu", "nb"]

TRACK = {"X": 840, "NB2": 1260}


def build(layout, top, parts, devices, tech, wiring):
    block = Block("bc_nand3_qc", layout, top, parts, SUBCELLS, devices, tech, wiring)

    # X: LOGIC UNIT, MP2, MN2 AND Q1'S BASE
    block.base("Q1", "X", TRACK["X"], [("lu", "X"), ("nb", "X")])

    # NB2: MP2 AND MN2 TO Q2'S BASE
    block.base("Q2", "NB2", TRACK["NB2"], [("nb", "NB2")])

    block.finish(y_part="nb", input_part="lu")
