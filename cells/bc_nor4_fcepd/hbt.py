from nabix.hbt import Block

# THE SHARED FC-EPD DRIVER (parts/fcepd_driver): ITS HBTS, ITS SUBCELLS AND ITS WIRING
DRIVER = "fcepd_driver"

# OWN MOS SUBCELLS OF layout.sp
SUBCELLS = ["pu", "lu"]

# THE ROW: THE DRIVER'S SUBCELLS FIRST AND REVERSED, UNDER THE HBTS, SO THAT NB2 MEETS Q2'S BASE RIGHT ABOVE MN2
# AND RUNS BESIDE NEITHER X NOR F; THEN THE LOGIC UNIT AND THREE PULL-UP UNITS, WITH A TAP AMONG THEM FOR LU.A
ROW = ["fb", "nb", "lu", "pu", "tap", "pu", "pu"]
UNITS = ["lu", "pu", "pu2", "pu3"]

# METAL3 TRACKS THAT JOIN THE UNITS' INPUTS, TWO PITCHES APART
INPUT_TRACK = {"A": 2100, "B": 2940, "C": 3780, "D": 4620}


def build(layout, top, parts, devices, tech, wiring, driver):
    block = Block("bc_nor4_fcepd", layout, top, parts, ROW, devices, tech, wiring)

    # INPUTS AND X OF THE PULL-UP UNITS JOIN THE LOGIC UNIT'S
    for net, track in INPUT_TRACK.items():
        block.track(net, track, [(unit, net) for unit in UNITS], named=False)
    block.track("X", driver.TRACK["X"], [(unit, "X") for unit in UNITS], named=False)

    # THE LOGIC UNIT DRIVES X; THE DRIVER DOES THE REST
    driver.wire(block, "lu", ["A", "B", "C", "D"])
