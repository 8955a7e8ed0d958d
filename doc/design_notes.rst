Design notes
============

Each design failure met on the way is kept here with its cause and its fix.
The runs named are benches of ``signoff/keelmix.toml`` or the block benches
beside them.

RX amplifier
------------

V_MIX fell to 0.21 V at slow
   The PMOS mirror that biases the common-gate gates had only 0.13 V across
   it at 1.08 V, so it left saturation and the gate voltage sagged. The input
   devices and their replica were widened for a lower Vgs, the mirror was
   widened to 48u/0.5u, and the drain resistors were cut to 400 ohm.
   ``rx_zin`` now reads 0.267 V at slow and 0.389 V at fast.

Stability bench read nonsense
   The differential and common-mode injections had their signs swapped, and
   the injected current had the wrong sign in the double-injection formula.
   Both were corrected against a hand derivation of the formula.

Loop bench did not get its cells
   signoff includes only the cells that a deck names, and the stability deck
   names ``rx_amp_core`` and ``rx_fb``. The deck includes ``cells/rx_amp.sp``
   itself.

TX driver
---------

Driver drains fell to 0.30 V
   PMOS current-source loads with a resistor to set the DC level were fragile
   across corners. They were replaced with 100 ohm rppd loads, which also keep
   port 1 nearly the same in both modes.

IF hybrid
---------

Lossless design equation
   The coupled-inductor values of Quadrelli et al. (Section III-B, eq. 7) gave
   99.4 deg between ports 2 and 3 and an amplitude error of 0.025 with the
   Q = 10 loss, and no single section met the targets. The values are fitted
   numerically by ``tools/fit_hybrid.py``, which settled on three sections.

Mixer IF nodes not held at 2xLO
   A lower-loss fit left ports 2 and 3 at about 200 ohm at 4.0 to 4.6 GHz,
   which undoes the large-capacitance gain expression. The fit now holds both
   ports at or below 20 ohm there.

Top bench
---------

Coherent window caught the start-up
   The first wanted-tone run read a gain between 13 and 16 dB depending on
   where its 20 ns window started, because the LO starts and the IF path
   settles in the first 8 ns. The image reading settles later (about 12 ns),
   so every receive window now starts at 11 to 12 ns.

Receive window overlapped the RF turn-off
   The switch time was read at the middle of the tx_en edge, 50 ps after the
   RF source starts to fade. The receive window now ends 1 ns before it.
