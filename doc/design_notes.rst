Design notes
============

Each design failure met on the way is kept here with its cause and its fix,
and so is each row that is still open, with its best figure and what was
tried. The runs named are benches of ``signoff/keelmix.toml`` or of
``signoff/lo_mix_core.toml``, or block benches beside them.

LO path
-------

Latch output collapsed to about 20 mV
   The hold pair's gain was too low, so the divider's symmetric state was
   stable. The hold pair was widened and the latch current and loads raised.

Divider did not start at fast
   With the drawn core in place of the estimated line loads, the latches
   free-ran too fast for a 4.0 GHz input at fast and did not start from a
   supply ramp. quad_div now carries the load of its route to the core
   (30 fF a line), and its buffer loads were raised to 1 kohm and 750 ohm,
   which gives 6 dB of input margin at fast, at ss and 105 C, and at ss with
   bcs passives.

Trim-node inverter never switched
   The mirror output of the CML-to-CMOS stage swung only 0.2 to 0.7 V. More
   tail current and a wider PMOS mirror keep it near the inverter threshold.

Duty cycle of 54 to 56 % at slow and 44 % at fast
   The first inverter was biased straight from the mirror output, which sat
   0.1 V off its threshold at slow and fast. The stage is now AC-coupled
   (0.5 pF) into the first inverter, which biases itself through 10 kohm from
   its own output. ``lo_path`` reads 49.4 to 50.6 % on every line at tt, slow,
   fast and the four crossings on the schematic.

Trim step of 0.36 to 0.45 deg
   The first full-swing inverter was too weak for the bank. A larger first
   inverter, and switches whose off capacitance scales with the bit, brought
   the typical step to about 0.18 deg.

I/Q error of 3 to 4 deg
   The single-ended input left the two clock phases about 30 % apart in
   amplitude. A second differential buffer stage brought the divider to
   90.1 deg.

Carry steps depended on history
   The bottom plate of a bit that is switched off had no DC path, so it kept a
   voltage set by when the bit was last released, and the off switch's
   capacitance followed it. A static sweep of codes 28 to 36 gave 0.336 deg at
   31 to 32 going up and 0.214 deg going down at tt. Each unit now has a
   0.15u/0.5u PMOS pull-up to vdd with its gate on the bit's code pin, which
   conducts only while the bit is off. The two directions then agree within
   0.002 deg. The phase bench gives each code the settling that the pull-ups
   need (``benches/gen_phase_codes.py``).

Phase bench read one edge
   The bench read the rising edges of lo_i_p and lo_q_p, and the code moves
   the duty cycle too, so range and step read 8 to 15 % high. It now reads the
   phase of each differential LO fundamental against its own divider output
   (``keelmix/phase.py``), with a test that a duty change reads no phase
   change.

Phase post script took minutes
   A loop over crossings scaled with the square of the record length. It was
   rewritten with numpy and takes about 3 s.

Drawn core: bit lines coupled between bits
   The first drawing joined the units of each bit half by one M4 line under
   the unit row, five lines at 0.42 um pitch along about 100 um. Extraction
   found 9 to 25 fF between the lines of neighbouring bits, against 2 fF
   units. A bit's step then depended on the state of its neighbour: on the
   extracted core at tt the step from 7 to 8 read 0.326 deg and from 23 to 24
   read -0.04 deg in a static sweep with 10 ns a code, and the sign-off run
   read trim_step 0.383 deg and trim_monotonic -0.080 deg at tt. The units now
   sit in groups of adjacent units (1, 1, 2, 4 and 8 units for bits 1 to 5,
   mirrored about the centre), and each group has its own switch and pull-up
   below it, whose drain strap and one riser per unit form the plate. The
   plate wiring then grows with the group, and no plate runs beside another.
   The largest coupling between plates is now below the 12 fF that the RF
   and IF tracks carry. One unit with its own switch for every unit would
   have done the same but tripled the core's instances and doubled the phase
   bench's time.

Trim range of 3.93 deg at fast
   With the grouped bank and 9u of switch a unit, the sign-off run read
   trim_range 3.933 deg at ff, 27 C, 1.2 V and LO 2.0 GHz. The switches are
   now 7.2u a unit, whose smaller off capacitance gives a larger step. The
   phase bench then reads a range of 4.49 deg there, and largest and smallest
   steps at LO 2.3 GHz of 0.118 and 0.072 deg at tt, 0.153 and 0.095 deg at
   slow's process at 27 C and 1.2 V, and 0.089 and 0.054 deg at fast's
   process at 27 C and 1.2 V (``signoff sim signoff/keelmix.toml phase
   --corner tt``, and likewise slow and fast).

Phase bench stopped at fast
   On the drawn core at fast, ngspice stopped with "timestep too small" at a
   code edge (vtq4 at 95 ns), where bits 0 to 3 release and bit 4 turns on.
   Lengthening the code edges from 30 to 50 ps helped until the switches
   changed. Each code pin is now driven through 1 kohm, as a fuse latch
   drives it, and the edges stay at 50 ps. ngspice then runs through, but
   its step still collapses for a few samples at that edge, so that the
   record holds samples with the same printed time. The phase post script
   drops up to 100 such samples, keeping the last at each time, long before
   the code's read window; the record reader still fails on a falling time
   or on more repeats, and a test covers both.

Trim at slow: LO driver ran out of bandwidth
   On the extracted core at slow (ss, -40 C, 1.08 V, wcs passives) the phase
   stops rising above code 52 and falls again by 0.3 deg up to code 63, and
   it still moves by 0.1 to 0.2 deg a period after several nanoseconds. A
   static run with trim_q at 63 shows why: the first inverter's input swings
   only 0.27 to 0.79 V and its output 0.15 to 0.88 V, close to a sine, so the
   trim node acts as a first-order lag whose phase saturates with load, and
   lo_q_p reaches only 0.87 V of the 1.08 V supply. The schematic, without
   the drawn core's wiring, still switched fully there. trim_step and
   trim_monotonic were open at slow.

   Two scratch runs on the extracted core narrow the cause. With ideal CML
   clocks of 0.36 V swing (quad_div's own swing at slow) and trim_q at 63,
   the CML-to-CMOS output swings 0.12 to 0.74 V, the 0.5 pF coupling passes
   0.48 V of it to the first inverter, and the trim node swings only 0.21 to
   0.82 V; lo_q_p then toggles by 0.18 V only. At ss, -40 C and 1.08 V the
   two thresholds add up to about the supply, so the self-biased inverter
   has little gain at 2.3 GHz and acts as a linear stage. Weakening the two
   back-to-back pairs tenfold (L of 1.3 um) made it worse (lo_q_p 0.13 V,
   lo_i_p 0.45 V), so the pairs are not the cause. quad_div's swing falls
   further at ss and 105 C (0.23 V). The fix needs a near rail-to-rail
   signal at the first inverter's input, from more CML-to-CMOS swing or a
   small self-biased inverter ahead of it, within the receive power budget,
   which has 1.2 mW left at tt (rx_power 28.80 mW); a pre-inverter of
   8u/12u on each of the four lines would cost about that much.

   A scratch run on the schematic core with the extracted wire loads added
   by hand (57 fF on each trim node, 42 fF on each LO line, 29, 17 and 13 fF
   on the inner nodes) reproduces the failure: with ideal 0.36 V clocks at
   slow and trim_q at 63, lo_q_p stays below 0.02 V. With a 6u/9u
   self-biased inverter ahead of each first inverter, the CML-to-CMOS output
   swings 0.08 to 0.97 V, the trim node 0.26 to 1.01 V and lo_q_p 0.31 to
   1.12 V: the lines toggle but miss the low rail, and the core draws
   1.33 mA more at tt (1.6 mW), more than the budget leaves. The chain needs
   resizing as a whole (first inverter, bank load and pre-inverter together)
   against the receive power. Work on the trim before that: pull-ups
   (settled the history, not the bandwidth), the grouped bank (removed the
   coupling, not the bandwidth).

   Fix: a self-biased pre-inverter, of 16u/24u at 0.13u in these runs (its
   sizes changed later, below), now sits between each coupling capacitor
   and its trim-node driver, which is 24u/36u and DC-coupled. The
   pre-inverter's input swings about 0.5 V at slow, and its output near rail
   to rail, so the driver switches fully and the trim node sees full-swing
   edges at every corner. The CML-to-CMOS tails fell from 1 mA to 0.6 mA,
   because the stage now drives only the pre-inverter's gate. On the drawn
   and extracted core, ``signoff sim signoff/keelmix.toml phase --corner
   tt,slow,fast`` reads a largest step of 0.180 deg at slow and LO 2.3 GHz
   (0.155 deg at slow's process at 27 C and 1.2 V), a smallest step of
   0.043 deg at fast and LO 2.0 GHz, and a smallest range of 4.57 deg at
   fast's process at 27 C, 1.2 V and LO 2.0 GHz. ``lo_path`` reads 48.3 to
   50.1 % duty on every line at tt, slow and fast, at codes 0 and 63, and
   15.26 mA for the divider and drivers at tt, against 15.56 mA before.

   A first cut with an 8u/12u pre-inverter and 0.8 mA tails met the locked
   corners, but at ss, 105 C and 1.08 V its code-63 duty read 41 to 44 %.
   Its 0.5 V input left it little gain there, and more tail current did not
   help: the CML-to-CMOS stage then loaded the divider, whose swing fell from
   0.23 to 0.16 V. The larger pre-inverter with smaller tails reads 47.0 %.

Untrimmed receive rejection under 28 dB on schematic transistors
   The specification holds rx_irr_untrimmed on schematic transistors, but
   the sign-off held it only on the extracted core, with its own draws.
   With every block from its schematic, ten samples at tt read 27.17 dB at
   worst (sample 6), under 28. The LO drivers turned device mismatch into
   I-to-Q phase error: in that sample 0.56 deg at the divider outputs,
   2.66 deg after the CML-to-CMOS stage, 4.18 deg after the pre-inverter
   and 3.39 deg at the mixer gates, against 0.14 deg with nominal devices.
   The tails, one 12u/0.13u device each, made the stage's delay follow
   their threshold mismatch. The kit's length mismatch, 2 nm a device
   whatever its width, moved the current of the 0.13u pre-inverter by
   about 1 %/nm, and its delay with it.

   Fix: each tail is two 22u/0.13u devices in series, which carry the
   current of the 12u device, track the 0.13u reference over ss, ff, -40 C
   and 105 C, and have nearly four times its gate area. The pre-inverter
   is 18.4u/0.15u and 33u/0.18u, whose threshold stays within 30 mV of the
   trim-node driver's. The ten schematic samples now read 28.98 dB at worst
   (``signoff sim signoff/keelmix_schematic.toml receive --corner tt``).
   The change costs some margin at slow on the extracted core
   (``signoff sim signoff/keelmix.toml trim --corner slow``):
   rx_irr_trimmed reads 38.76 dB at worst against 42.6 dB before, and
   tx_ssb_trimmed, a listed miss, 36.16 dBc against 36.74 dBc. A scratch
   run outside the project, with the earlier sizes written into this
   extraction so that the draws are the same, read 36.66 dBc.

   Left out, from scratch runs outside the project on the same schematic
   draws: the stacked tails alone read 27.52 dB, under 28. A 33u/0.18u
   pre-inverter PMOS with a 16u/0.13u NMOS read 29.03 dB, but on the
   extracted core its code-63 duty fell to 43.6 % at slow_hot, out of the
   47 to 53 % window; with both devices at 0.18u it read 29.06 dB and
   53.1 % at slow_hot.

RX amplifier
------------

V_MIX fell to 0.21 V at slow
   The PMOS mirror that biased the common-gate gates had only 0.13 V across it
   at 1.08 V. V_MIX now comes from a servo that holds a replica of the mixer
   switch at an rppd target (R_SW = R_T / 48).

Replica V_MIX 27 to 31 mV above the real one
   The bridge currents entered the replica's source unbalanced, and one
   replica resistor was 0.125 um wide. A symmetric four-and-four switch
   chain, a sink of twice the source and replica resistors scaled in length
   brought it to 3 to 6 mV.

Bridge amplifier offset of 1.8 to 2.9 mV
   The second stage's drain sat 0.4 V above the mirror diode (DIBL). A
   cascode from a matched diode stack brought it to 0.55 to 0.9 mV.

Input impedance left its band at the corners
   With fixed currents port 4 read 81 to 122 ohm, because the sink current
   followed V_MIX through DIBL (0.85 times at 0.15 V to 1.05 times at
   0.45 V). A regulator now sets the sinks' gate so that a one-tenth replica
   of one input half meets a drain target. ``rx_zin`` reads \|Gamma_4\| of 0.022
   to 0.045 at tt, slow, fast and the four crossings.

Start-up of 130 to 175 ns
   While the sinks were off, the replica's source floated high and the servo
   wound the common-gate gates down; V_MIX then collapsed and the replica
   starved. A slew boost while the sinks' gate is low, a kick for a starved
   replica, and a faster servo brought ``vmix_startup`` to 70 to 81 ns at tt,
   slow and fast. At ss with bcs passives it still takes 126 ns (see
   Crossed corners).

Stability bench read nonsense
   The differential and common-mode injections had their signs swapped, and
   the injected current had the wrong sign in the double-injection formula.
   Both were corrected against a hand derivation of the formula.

Loop bench did not get its cells
   signoff includes only the cells that a deck names, and the stability deck
   names ``rx_amp_core`` and ``rx_fb``. The deck includes the cell files
   itself.

TX driver
---------

Port 1 at 100 - j25 ohm, and a termination switch that never switched
   The driver's 100 ohm drain loads reached port 1 through 8 pF couplings and
   put 1.22 pF across it, and the switch's gate was tied to vdd. The
   termination is now one rppd on the port side of the couplings, the driver
   has current-source loads, and a series switch driven from the mode joins
   the driver in transmit mode only, with a balance leg standing in for it
   in receive mode. ``if_blocks`` reads \|Gamma_1\| of 0.020 to 0.054 at tt,
   slow, fast and the four crossings.

Drains lost their level at slow
   PMOS loads on a simple mirror drifted by 8 % against the input pair. The
   loads now follow a 1/26 replica of the pair, and a slow loop holds the
   drain common mode at the park level that receive mode also holds.

Cascode in triode at fast
   The cascode's gate sat at vdd. It is now the bias pin, 0.26 V above the
   reference diode, and ``if_blocks`` prints the margin at every corner
   (0.07 V at ff with wcs passives, the smallest).

Mode change kicked V_MIX by 20 to 36 mV
   The driver's turn-on drew charge through port 1 before its drains had
   settled. The series switch now closes 4 to 7 ns after tx_en rises, the
   pair's gates get back the charge that their channels draw, and the drains
   return to the level that they left. ``vmix_startup`` reads a kick of 1.0 to
   1.4 mV that settles within 1 ns at every corner and crossing.

RX and TX nulls apart at 100 mV drive
   The undegenerated pair's distortion moved the TX null 0.73 ps from the RX
   null at tt. The pair now has 25 ohm of degeneration each side.

IF hybrid
---------

Lossless design equation
   The coupled-inductor values of Quadrelli et al. (Section III-B, eq. 7) gave
   99.4 deg between ports 2 and 3 and an amplitude error of 0.025 with the
   Q = 10 loss. The values are fitted numerically by ``tools/fit_hybrid.py``,
   which settled on three sections, and the fit now takes the mixer pair's
   measured IF admittance and the sidebands after the receive trim as its
   targets.

Mixer IF nodes not held at 2xLO
   A lower-loss fit left ports 2 and 3 at about 200 ohm at 4.0 to 4.6 GHz. The
   fit now holds both ports at or below 20 ohm there.

Top bench and measurement
-------------------------

Isolation read the source's switching tail
   iso_rx_db moved from 120 to 226 dB when the receive window ended 1 ns
   earlier. Every source now has an envelope that is exactly 0 or 1 outside
   its edge, and a tone is read only where every envelope is steady.

Rejection moved with the window
   A differential offset at rxif settled over about 20 ns. Each tone is now
   fitted together with a cubic baseline, and the couplings' corners sit
   near 24 MHz.

Tones read while the LO chain settled
   The receive window of the top and trim benches opened 6 ns after the LO
   start, while the self-biased stages of the LO chain were still settling
   from the operating point (about 15 ns at slow). At the slow process the
   image null that the trim search found there moved by about 13 codes
   between 27 C, 1.2 V and the slow corner, and held codes missed by 2 to
   6 dB. The same search with a window from 40 ns, or with the LO lines
   driven by their settled waveforms, moves by about one code. Every window
   of the macro benches now waits LO_SETTLE (20 ns, ``keelmix/grid.py``)
   from the LO start, the top bench changes mode at 40 ns, and the receive
   power is averaged from 20 to 30 ns.

Trimmed rows at slow
--------------------

rx_irr_trimmed is met at every corner; tx_ssb_trimmed is open at slow. Best
figures, from the trim bench runs that the README names: tx_ssb_trimmed 36.16
to 42.23 dBc over the three slow samples, against 38, and rx_irr_trimmed 38.76
to 46.21 dB. tt and fast meet both with 3.3 dB or more to spare.

What was found and tried:

1. Before the core was drawn, port 1's reactive termination left an image
   that the trim could not reach. The termination and the hybrid were
   rebuilt (TX driver, above). A scratch bench with an ideal LO then read
   floors of -46 to -49 dB for the mixers, hybrid and IF blocks at slow, so
   the IF side alone no longer limits the row. The first sign-off on the
   drawn core still read 31.5 dB.
2. A scratch run that measured the image against the code at 27 C and 1.2 V
   and then at -40 C and 1.08 V for one sample found no code better than
   34 dB at either condition, with the bank lines of the first drawing
   coupled. With the grouped bank, the same measurement at the slow corner
   read an RX floor (the part of the image across the trim line) of -47.3
   and -43.6 dB for two samples, so the phase trim could reach the row at
   the corner itself.
3. At 1.08 V the LO chain of the drawn core did not give full-swing edges
   at the trim nodes, so the phase per code moved with the corner. The
   pre-inverter (LO path, above) fixed that: the largest step at slow is
   now 1.17 times that of slow's process at 27 C and 1.2 V (0.185 and
   0.159 deg), against 2.4 times before (0.370 and 0.153 deg). With the
   receive window still opening 6 ns after the LO start, rx_irr_trimmed
   read 32.5 to 35.9 dB at slow, against 32.2 to 35.5 dB before.
4. Scratch runs outside the project, with nominal devices of the slow
   process, the extracted core and the trim bench's own deck
   (``benches/trim.py``), measured the image at codes -20, 0 and +20 and
   placed the null and the floor on the line through them. With the window
   from 6 ns, the drawn chain gave a floor of 38.6 dB at 27 C and 1.2 V and
   at the slow corner, and a null that moved from code -13.9 to -1.0;
   ideal square waves at the mixer gates gave 58.4 and 63.3 dB and a null
   that moved by 0.09 deg. The line waveforms of the drawn chain, recorded
   in the ``lo_path`` deck once settled and replayed at the mixer gates of
   the extracted core, moved the null by 1.4 codes only. The difference was
   the settling: the window opened while the LO chain was still settling
   (Top bench and measurement, above). With a window from 40 ns the drawn
   chain's null moves from -15.1 to -13.8 and the floors read 44.4 and
   41.9 dB. Every window of the macro benches now waits 20 ns, and
   rx_irr_trimmed is met at slow.
5. The same runs showed what the mixers are sensitive to, which the next
   step on the transmit row can use: with ideal square waves, 60 and 100 ps
   edges give floors of 47.3 and 39.5 dB, 49 % duty on I against 50 % on Q
   gives 37.2 dB, and with 50 ps edges the floor peaks near 54 % duty on all
   four lines (73.4 dB, against 50.1 dB at 50 %). These were read with the
   window from 6 ns, which ideal square waves do not need.
6. tx_ssb_trimmed misses at slow samples 2 and 3 with the code that the
   receive image gives (36.97 and 36.16 dBc, receive 38.76 and 43.60 dB).
   The transmit path shares the LO, the mixers and the hybrid, but enters
   the hybrid at port 1, so its I/Q balance need not follow the receive
   one. Not analysed yet.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow: slow_hot (ss, 1.08 V, 105 C, wcs passives),
fast_cold (ff, 1.32 V, -40 C, bcs), ss_bcs (ss, 1.08 V, -40 C, bcs) and
ff_wcs (ff, 1.32 V, 105 C, wcs). ``tools/crossings.toml`` includes
``signoff/keelmix.toml`` and adds these four corners; the command was
``signoff sim tools/crossings.toml BENCH --corner
slow_hot,fast_cold,ss_bcs,ff_wcs --samples 0 -j 1`` for each bench below.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - slow_hot
     - fast_cold
     - ss_bcs
     - ff_wcs
     - Limit
   * - mixer_port, R_SW (ohm)
     - 34.3
     - 28.3
     - 27.5
     - 35.2
     - 27 to 36
   * - rx_zin, \|Gamma_4\|
     - 0.030
     - 0.045
     - 0.044
     - 0.042
     - 0.07
   * - if_blocks, \|Gamma_1\|
     - 0.051
     - 0.054
     - 0.051
     - 0.054
     - 0.07
   * - if_blocks, cascode margin (V)
     - 0.17
     - 0.21
     - 0.32
     - 0.07
     - above 0
   * - hybrid, \|Gamma_1 Gamma_m\| (dB)
     - -53.0
     - -54.0
     - -51.6
     - -50.6
     - -46
   * - hybrid, \|S23 Gamma_m\| (dB)
     - -50.7
     - -56.8
     - -54.2
     - -48.8
     - -46
   * - stability, smallest phase margin (deg)
     - 56.9
     - 50.8
     - 55.8
     - 51.9
     - 45
   * - vmix_startup, V_MIX ready (ns)
     - 93.5
     - 62.4
     - 126.4
     - 76.1
     - 100
   * - vmix_startup, mode kick (mV)
     - 1.4
     - 1.2
     - 1.0
     - 1.2
     -
   * - lo_path, duty of the four lines at code zero (%)
     - 49.4 to 50.1
     - 50.4 to 50.7
     - 49.8 to 49.9
     - 50.3 to 50.9
     - 47 to 53
   * - lo_path, duty of the Q lines at code 63 (%)
     - 48.7 to 48.8
     - 50.4 to 50.4
     - 49.1 to 49.2
     - 50.5 to 50.6
     - 47 to 53
   * - lo_path, quad_div's CML swing (V)
     - 0.24
     - 0.53
     - 0.30
     - 0.54
     -
   * - phase, largest step (deg)
     - 0.187
     - 0.089
     - 0.148
     - 0.124
     - 0.3
   * - phase, smallest step (deg)
     - 0.095
     - 0.045
     - 0.071
     - 0.064
     - 0

The lo_path and phase rows simulate the drawn and extracted core, on the
tree of commit 9cc7057, with the present LO drivers (LO path, above). The
other benches hold no part of the core; their rows come from the tree of
commit cb1f9c6, whose rx_amp, tx_driver, if_hybrid and mixer, and the decks
of those benches, are those of this tree. Before the pre-inverter, the LO
lines left the 47 to 53 % duty window at both crossings with 1.08 V (41.8
to 52.8 % at slow_hot, 43.4 to 48.3 % at ss_bcs), and the schematic's
largest step at slow_hot was 0.282 deg.

What fails at a crossing:

- V_MIX start-up at ss with bcs passives takes 126 ns against the project's
  own 100 ns row. There the sink regulator's slew boost turns off late, the
  sinks' gate overshoots to 0.62 V against 0.43 V at rest, V_MIX collapses
  near 40 ns, and the kick for a starved replica brings it back after
  about 90 ns. It is on the pending list as crossing_vmix_startup.

Everything else meets its row or limit at every crossing. The code-63 duty
at slow_hot, 48.7 %, is the closest to its window.
