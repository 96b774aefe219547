import klayout.db as db

DEVICES = {}
SUBCELLS = ["lu", "nb", "fb"]


def build(layout, top, parts, devices, tech, wiring):
    pass
