kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
temp = 25
