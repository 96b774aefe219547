import klayout.db as db

DEVICES = {"Q1": 2, "Q2": 2.0}
SUBCELLS = ["lu", "nb"]


def build(layout, top, parts, devices, tech, wiring):
    pass
