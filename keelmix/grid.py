"""Tone grid and timing of the macro benches"""

# The fixture's defaults: every tone sits on a 50 MHz grid, so a 20 ns
# window holds whole cycles of each.
LO = 2.15e9
IF = 300e6
WANTED = LO + IF
IMAGE = LO - IF
WINDOW = 20e-9

# settling before a window: from the LO start in receive mode, and from the
# mode change in transmit mode, where the termination switch closes 4 to 7 ns
# after tx_en
SETTLE = 6e-9
TX_SETTLE = 12e-9

# other strong tones at the RF port, fitted with the two sidebands
RF_TONES = [LO, 3 * LO, 3 * LO + IF, 3 * LO - IF, 5 * LO + IF, 5 * LO - IF]
