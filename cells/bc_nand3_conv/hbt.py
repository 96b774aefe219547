from nabix.hbt import Block

# NPN13G2 DEVICES AND THEIR EMITTER COUNT
DEVICES = {"Q1": 2, "Q2": 2}

# MOS SUBCELLS OF layout.sp, LEFT TO RIGHT BETWEEN TWO TAPS
SUBCELLS = ["lu", "nb"]

TRACK = {"X": 840, "NB2": 1260, "A": 1680, "B": 2100, "C": 420}   # C clear of the pins at 2940 for M2.d


def build(layout, top, parts, devices, tech, wiring):
    block = Block("bc_nand3_conv", layout, top, parts, SUBCELLS, devices, tech, wiring)

    # X: LOGIC UNIT, MN2 AND Q1'S BASE
    block.base("Q1", "X", TRACK["X"], [("lu", "X"), ("nb", "X")])

    # NB2: MD1C AND MN2 TO Q2'S BASE
    block.base("Q2", "NB2", TRACK["NB2"], [("nb", "NB2")])

    # INPUTS: LOGIC UNIT TO THE GATES OF MD1A-C
    for pin in ("A", "B", "C"):
        block.track(pin, TRACK[pin], [("lu", pin), ("nb", pin)], named=False)

    block.finish(y_part="nb", input_part="lu")
