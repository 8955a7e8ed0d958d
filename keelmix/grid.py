"""Tone grid of the macro benches"""

# The fixture's defaults: every tone sits on a 50 MHz grid, so a 20 ns
# window holds whole cycles of each.
LO = 2.15e9
IF = 300e6
WANTED = LO + IF
IMAGE = LO - IF
WINDOW = 20e-9
