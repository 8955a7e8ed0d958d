"""Tone grid and timing of the macro benches"""

# The fixture's defaults: every tone sits on a 50 MHz grid, so a 20 ns
# window holds whole cycles of each.
LO = 2.15e9
IF = 300e6
WANTED = LO + IF
IMAGE = LO - IF
WINDOW = 20e-9

# settling before a window: from the start in the block benches, whose LO
# comes from the bench, and from the mode change in transmit mode, where the
# termination switch closes 4 to 7 ns after tx_en
SETTLE = 6e-9
TX_SETTLE = 12e-9

# settling of the LO chain from the LO start, before any window of the macro
# benches: its self-biased stages settle in about 15 ns at slow, and a window
# from 6 ns moved the receive image null there by about 13 codes
LO_SETTLE = 20e-9

# other strong tones at the RF port, fitted with the two sidebands
RF_TONES = [LO, 3 * LO, 3 * LO + IF, 3 * LO - IF, 5 * LO + IF, 5 * LO - IF]
