Design notes
============

Each design failure met on the way is kept here with its cause and its fix.
The runs named are benches of ``signoff/keelmix.toml`` or the block benches
beside them.

LO path
-------

Latch output collapsed to about 20 mV
   The hold pair's gain was too low, so the divider's symmetric state was
   stable. The hold pair was widened and the latch current and loads raised.

Trim-node inverter never switched
   The mirror output of the CML-to-CMOS stage swung only 0.2 to 0.7 V. A
   10 kohm rppd from each trim node back to the stage output now sets the DC
   level, and more tail current and a wider PMOS mirror keep the output near
   the inverter threshold at slow.

Trim step of 0.36 to 0.45 deg
   The first full-swing inverter was too weak for the bank. A larger first
   inverter, and switches of 1u fingers whose off capacitance scales with the
   bit, brought the typical step to about 0.18 deg.

I/Q error of 3 to 4 deg
   The single-ended input left the two clock phases about 30 % apart in
   amplitude. A second differential buffer stage brought the divider to
   90.1 deg.

Carry steps depend on history
   At tt the only steps over 0.3 deg are the Q-side carries (7 to 8, 15 to
   16, 31 to 32). The bottom plate of a bit that is switched off has no DC
   path, so it keeps a voltage set by when the bit was last released, swings
   below ground every LO cycle and creeps back up only through the off
   switch. The off switch's capacitance follows that voltage. A static sweep
   of codes 28 to 36 at 4 ns a code gave 0.336 deg at 31 to 32 going up and
   0.214 deg going down at tt (0.389 and 0.175 deg at slow), and code 31 read
   0.124 deg apart from the two directions. Not fixed yet, and trim_step and
   trim_monotonic are pending. The fix found is a PMOS pull-up from each
   bottom plate to vdd with its gate on the bit's code pin (one 0.15u/0.5u
   finger a unit capacitor, about 35 kohm a unit), which conducts only while
   the bit is off. In the same sweep it made the two directions agree within
   0.002 deg and brought the carry step to 0.157 deg at tt and 0.203 deg at
   slow, for about 0.5 mW more LO power. The released plates then need about
   2 ns to charge at slow, so the phase bench must allow about 2 ns of
   settling after each code (about 3 ns a code) once the pull-ups are in.

Phase post script took minutes
   A loop over crossings scaled with the square of the record length. It was
   rewritten with numpy and takes about 3 s.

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

Input impedance leaves its band at the corners
   ``rx_zin`` reads 100.0 ohm at tt but 88.2 ohm at slow and 112.2 ohm at
   fast, in both modes, against 90 to 110 ohm. The loop's gm R products move
   with temperature and the resistor corner under a fixed bias current.
   Degenerating the input and second-stage devices, or a constant-gm bias,
   is the likely fix. Not fixed yet.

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

Port 1 at 124 ohm at slow
   ``if_blocks`` reads port 1 at 100.8 ohm at tt, 124.0 ohm at slow and
   93.2 ohm at fast, from the rppd corner and the switch's resistance. Not
   fixed yet. The termination switch is held on in both modes so that port 1
   stays terminated while the driver runs.

Trimmed rejection stops at 35 dB
   After trim the RX image at tt fell only 2.5 dB below its untrimmed level
   (35.2 dB of rejection at code -9, TX 40.5 dBc). The cause is port 1's
   termination, about 103 ohm at -14 deg in both modes. The TX driver's
   100 ohm drain loads reach port 1 through the 8 pF coupling capacitors and
   put 1.22 pF across it, which the hybrid's own port-1 shunt capacitor
   already provides. The image that the hybrid sends to port 1 reflects,
   returns through the mixers, and reaches port 4 almost at right angles to
   the direction in which the phase trim moves the image, so the trim cannot
   remove it. With an ideal 100 ohm port 1 the same macro reaches 58.8 dB
   after trim. Not fixed yet: the port-1 termination resistors must shrink to
   give 10 mS with the drain loads, and the hybrid must be refitted with the
   termination's 1.22 pF taken out of its port-1 shunt. A hand-edited copy
   with both changes gave 57.1 dB and 50.9 dBc at code -5 at tt. The
   terminations need a reflection bound of about 0.06, not only a
   magnitude tolerance, because 103 ohm at -14 deg meets +/-10 %.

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
