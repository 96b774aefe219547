from nabix.hbt import Block

# THE SHARED FC-EPD DRIVER (parts/fcepd_driver): ITS HBTS, ITS SUBCELLS RIGHT OF OURS, AND ITS WIRING
DRIVER = "fcepd_driver"

# OWN MOS SUBCELLS OF layout.sp, LEFT OF THE DRIVER'S
SUBCELLS = ["lu"]


def build(layout, top, parts, devices, tech, wiring, driver):
    block = Block("bc_oai21_fcepd", layout, top, parts, SUBCELLS + driver.SUBCELLS, devices, tech, wiring)

    # THE LOGIC UNIT DRIVES X; THE DRIVER DOES THE REST
    driver.wire(block, "lu", ["A1", "A2", "B"])
