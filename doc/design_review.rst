Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. They worked concrete cases through it by hand and with a small nodal model
of the hybrid, and reported only faults they could show. The table keeps each
finding, what was done about it, and the test or run that covers it. A run
named here is a bench of ``signoff/keelmix.toml``. Where the covering part is
not built yet, the table says so and the item is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The hybrid sized by the lossless equation of Quadrelli et al. (Section
       III-B, eq. 7) gives 9.3 deg of quadrature error and 21.7 dB of
       rejection with Q = 10, so every rejection row fails with a perfect LO.
     - blocker
     - The hybrid values are fitted numerically with the Q = 10 loss and the
       real port impedances (``tools/fit_hybrid.py``). The LO trim corrects
       only mismatch and corner spread.
     - ``hybrid`` at tt, slow (wcs) and fast (bcs), then ``top`` at tt with
       codes zero.
   * - 2
     - An image tone one bin away (1.80 GHz) lands at 350 MHz, where the
       hybrid's dispersion alone limits the reading to about 27 dB, and a trim
       that nulls it fuses a wrong code.
     - blocker
     - The wanted tone (2.45 GHz) and the image (1.85 GHz) both land on
       300 MHz and are applied in separate runs with the same LO start and
       window. The trim search injects only the 1.85 GHz image.
     - ``tests/test_measure.py`` (two-sideband record of 28 and 38 dB),
       ``top`` and ``trim``.
   * - 3
     - Trim banks on a self-biased CML-to-CMOS inverter: at slow the stage
       conducts only on the CML peaks, the step grows past 0.3 deg and the
       held code over-corrects at -40 C and 1.08 V.
     - blocker
     - A CML-to-CMOS stage that stays in strong inversion at 1.08 V and
       -40 C, AC-coupled into a self-biased pre-inverter that drives the
       trim-node driver near rail to rail, with the banks on the driver's
       output.
     - ``phase`` at slow (max_step_deg, lsb_deg) and ``trim`` at slow with the
       code found at 27 C and 1.2 V held. The phase rows and
       rx_irr_trimmed are met at slow; tx_ssb_trimmed misses there at one
       sample (``signoff/pending``).
   * - 4
     - The gain budget used the resistive-port formula. With the hybrid's
       capacitance holding the IF nodes the port-4 current is 4.8 dB lower,
       and rx_gain fails at fast.
     - serious
     - Budget with the large-capacitance expression, R_SW about 30 ohm and
       about 2 kohm of transimpedance.
     - ``top`` rx_gain_db at tt, slow and fast, and ``mixer_port`` (R_SW and
       the mixer's IF port impedance at each corner).
   * - 5
     - Muting the RX amplifier inside its loop raises port 4 to 200 to
       300 ohm in transmit mode, and the reflection returns as the unwanted
       sideband at -27 to -30 dBc.
     - serious
     - The loop, its load and the input termination run unchanged in both
       modes. A switch outside the loop mutes rxif.
     - ``rx_zin`` with tx_en at 0 and 1, ``stability`` in both modes, ``top``
       iso_tx_db and tx_ssb_dbc.
   * - 6
     - The LO drivers take 13 to 18 mW with the first switch widths, and the
       power row was simulated at the wrong LO frequency.
     - serious
     - Each LO line is budgeted by C V^2 f with the real gate capacitance.
       rx_power comes from its own run at LO 2.3 GHz with trim_q at 63.
     - ``top`` rx_power_mw from that run.
   * - 7
     - The locked rows imply 290 to 355 CPU-minutes.
     - serious
     - About 1.5 ns a code in the phase sweep and 25 ns receive-only search
       runs.
     - CI logs the CPU time of each bench; the README gives the longest run.
   * - 8
     - Isolation defined as off-path over on-path has the opposite sign to
       the rows, and a magnitude would pass a leak 30 dB above the on-path.
     - serious
     - 20 log10(on-path / off-path), signed, never folded.
     - ``tests/test_measure.py`` (leaks 30 dB below and above read +30 and
       -30 dB, and a garbled record fails).
   * - 9
     - A model that searched the code again at each band edge would show a
       rejection that the fused part never has.
     - serious
     - The model searches at 2.45 GHz, 27 C and 1.2 V only, and holds that
       code at the band edges and at the corner.
     - Not built yet: the model bench and its rows are pending.

Second review
-------------

A second reading of the plan against the specification found three more
cases. Each was checked by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 10
     - The mixer's IF port impedance moves with R_SW over corners, and the
       budget had no term for it. With the hybrid's 2-3 isolation the mixer's
       reflection becomes a sideband term \|S23 Gamma_m\|, and with port 4's
       tolerance a term \|Gamma_4 Gamma_m\|. ``mixer_port`` measures R_SW at
       34.6, 71.9 and 27.3 ohm at tt, slow and fast, so Gamma_m reaches 0.34
       at slow and \|Gamma_4 Gamma_m\| is -35.8 dB there.
     - serious
     - Both terms are rows of the project's own configuration, held to
       -46 dB, and the hybrid is fitted with the mixer's port impedance at
       each corner. The slow corner is still open: a wider switch or a lower
       V_MIX is needed and belongs to the corner work.
     - ``hybrid`` rows mixer_reflection_port4 and mixer_reflection_23 at tt,
       slow and fast.
   * - 11
     - A model whose trim search takes its parameters at the corner would
       null the corner's own phase error and hide the drift of a held code.
     - serious
     - The model must take one set of block parameters at 27 C and 1.2 V for
       the search and another at the corner's temperature and supply for the
       held code, at LO 2.0, 2.15 and 2.3 GHz, for each process corner and
       sample.
     - Not built yet: the model bench is pending.
   * - 12
     - The plan mirrors the I and Q halves of the drawn core about a centre,
       so a linear gradient makes one driver faster and one bank larger, an
       I/Q skew that drifts after the code is fused. No row sees it, because
       the kit's mismatch has no gradient.
     - serious
     - Each final driver, trim bank and mixer switch of I and Q is split into
       equal parts placed in a cross-coupled (ABBA) pattern, so that I and Q
       share one centroid.
     - Not built yet: the drawn core is pending.

Review of the first cut
-----------------------

The first whole circuit was read as netlists and waveforms and run at tt,
slow and fast on the schematic. Each case below names the bench or test that
now covers it. The figures are those of the sign-off run that the README's
results table names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 13
     - Port 1 read 100 - j25 ohm at tt, 127 - j34 ohm at slow and
       91 - j24 ohm at fast in both modes, because the TX driver's drain
       loads hung on it through the coupling capacitors. The image reflected
       there returned from the mixers as an error that the trim could not
       remove, and the termination switch's gate was tied to vdd.
     - blocker
     - The termination (one 104.5 ohm rppd) sits on the port side of the
       coupling capacitors. The driver has current-source loads, and a
       mode-driven switch in series between its couplings and port 1 opens
       in receive mode, where a balance leg stands in for the driver's
       output. The hybrid is refitted with the 0.18 pF that remains.
     - ``if_blocks`` row port1_reflection (\|Gamma_1\| in both modes) and
       ``hybrid`` row mixer_reflection_port1 (\|Gamma_1 Gamma_m\|), every
       corner.
   * - 14
     - R_SW was 30 ohm at tt and 72 ohm at slow, read at a fixed 0.3 V, and
       the reflection rows assumed port 4 at 110 ohm.
     - blocker
     - V_MIX comes from a servo that holds a replica of the switch at an
       rppd target. The switches are 42 um, so V_MIX stays at or above
       0.17 V at slow. The reflection rows use ports 1 and 4 and the mixer
       as measured at the corner's own V_MIX.
     - ``mixer_port`` row mixer_switch (27 to 36 ohm), ``hybrid`` rows
       mixer_reflection_port1, mixer_reflection_port4 and
       mixer_reflection_23, every corner.
   * - 15
     - Port 4 read 88 ohm at slow and 112 ohm at fast.
     - serious
     - The RX amplifier's input sinks are regulated so that a one-tenth
       replica of one input half meets a drain target, and the replica's
       source follows V_MIX, so the input conductance holds over corners.
     - ``rx_zin`` row port4_reflection (\|Gamma_4\| in both modes), every
       corner.
   * - 16
     - The mixers' PMOS halves never conducted.
     - serious
     - At the V_MIX of every corner their source-gate voltage stays near
       \|VTP\|, so they are kept at a tenth of the NMOS to spare the LO line,
       and the netlist says so.
     - ``mixer_port`` at the three corners.
   * - 17
     - The trim bank's off bottom plates floated, so carry steps depended on
       the code history.
     - serious
     - A PMOS pull-up finger per unit holds each released plate at vdd,
       and the phase bench gives each code the settling that this needs. On
       the drawn core, each group of adjacent units has its own switch and
       pull-up, so that no plate line runs beside another's.
     - ``phase`` rows trim_step and trim_monotonic, every corner.
   * - 18
     - The TX cascode was in triode at fast, its gate at vdd.
     - serious
     - The cascode gate is the bias pin, 0.26 V above the reference diode.
     - ``if_blocks`` prints casc_margin_v at every corner.
   * - 19
     - The LO duty cycle at the mixer gates was 54 to 56 % at slow and
       about 44 % at fast.
     - serious
     - The CML-to-CMOS stage is AC-coupled into a self-biased pre-inverter,
       which sits at its own threshold at every corner and drives the
       trim-node driver near rail to rail.
     - ``lo_path`` prints the duty of every line at every corner.
   * - 20
     - iso_rx_db read the TX source's switching tail, not the circuit.
     - serious
     - Every source has an envelope that is exactly 0 or 1 outside its edge,
       and a tone is read only in a window where every envelope is steady.
     - ``tests/test_measure.py`` (a switching tail at the window's edge
       reads the true leak, and a tanh envelope gives no window); ``top``.
   * - 21
     - rx_irr_db moved by 1 dB and tx_ssb_dbc by 3 dB as the window slid,
       because the IF couplings settled over tens of nanoseconds.
     - serious
     - Each tone is fitted together with a cubic baseline, and the
       couplings' corners sit near 24 MHz.
     - ``tests/test_measure.py`` (a tone on an exponential drift reads back
       within 0.1 dB); ``top``.
   * - 22
     - The phase bench read one rising edge, which the code's duty change
       moved.
     - serious
     - The phase of the differential LO fundamental is read.
     - ``tests/test_phase.py`` (a duty change reads no phase change);
       ``phase``.
   * - 23
     - The sign-off used 200 to 234 CPU-minutes on schematics, with the
       extracted core and faults still to come.
     - serious
     - Shorter runs that settle sooner, a trim search of two probes and
       one check, a cheaper phase bench, faults aimed at AC benches, and an
       extracted netlist with its fingers merged.
     - CI's CPU log; the README gives each bench's time.
   * - 24
     - Bit 0 of a trim bank cannot be halved for the ABBA split.
     - serious
     - Bits 1 to 5 are split into two halves in mirrored rows, each half in
       groups of adjacent units with their own switches; the I and Q bit-0
       units sit side by side at the common centre.
     - ``lo_mix_core`` lvs and the ``core`` row on the extracted core.
   * - 25
     - The README claimed a power-down state, gave no 2×LO drive level, and
       listed the band-edge rows only as not built.
     - serious
     - The README and the pending list now say what is true.
     - None, the change is to documents alone.
   * - 26
     - The band-edge entries spoke of an earlier LO chain, not of the present
       transistors, which already miss 38 dBc in transmit at slow.
     - minor
     - The pending list and the README name that miss.
     - None, the change is to documents alone.
   * - 27
     - Untrimmed RX rejection, specified on schematic transistors, was held
       only on the extracted core; ten schematic samples read 27.2 dB.
     - minor
     - Stacked tails and a pre-inverter of 0.15u and 0.18u devices in the
       LO drivers.
     - ``signoff/keelmix_schematic.toml``, rx_irr_untrimmed_schematic.
