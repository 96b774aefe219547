import klayout.db as db

DEVICES = {"Q1": 2, "Q2": 4}
SUBCELLS = ["nb"]


def build(layout, top, parts, devices, tech, wiring):
    row = parts["row"]
    return row
