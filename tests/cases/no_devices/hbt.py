import klayout.db as db

DEVICES = {}
SUBCELLS = ["lu", "nb"]


def build(layout, top, parts, devices, tech, wiring):
    pass
