"""The FC-EPD driver as a shared part: Q1, Q2, the base drive of Q2 (MP3, MP2, MN3, MN2) and the feedback
inverters FBI1 and FBI2, placed right of a gate's logic unit and wired by nabix/hbt.py's Block.

A gate takes it by naming it in its hbt.py (DRIVER = "fcepd_driver"); nabix gen then adds the subcells of
SUBCELLS from this folder's layout.sp, the HBTs of DEVICES, and calls wire() after the gate's own wiring."""

# NPN13G2 DEVICES AND THEIR EMITTER COUNT
DEVICES = {"Q1": 2, "Q2": 2}

# MOS SUBCELLS OF layout.sp (fcepd_driver_NAME), LEFT TO RIGHT AFTER THE GATE'S OWN
SUBCELLS = ["nb", "fb"]

TRACK = {"X": 840, "NB2": 1260, "F": 1680}


def wire(block, logic, inputs):
    """X from the logic unit's subcell LOGIC, NB2 and F, then Y, the supplies and the pins INPUTS."""
    # X: LOGIC UNIT, BASE DRIVE AND Q1'S BASE
    block.base("Q1", "X", TRACK["X"], [(logic, "X"), ("nb", "X")])

    # NB2: BASE DRIVE TO Q2'S BASE
    block.base("Q2", "NB2", TRACK["NB2"], [("nb", "NB2")])

    # F: FBI1 TO MP2 AND MN3
    block.track("F", TRACK["F"], [("nb", "F"), ("fb", "F")])

    block.finish(y_part="fb", input_part=logic, inputs=inputs)
