include = "signoff/hvlib.limits.toml"

[library]
cells = ["hv_fill", "hv_tap"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}/{cell}.cdl"
