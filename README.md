# keelmix

keelmix is a hard macro for a 2.4 GHz radio on IHP SG13G2. It is a
bidirectional image-reject converter: in receive mode it converts 2.3 to
2.6 GHz down to a 300 MHz IF and rejects the image at LO − IF, and in transmit
mode it converts the IF up and suppresses the unwanted sideband. The LO is
low-side (2.0 to 2.3 GHz). One quadrature pair of double-balanced
transmission-gate passive mixers and one 300 MHz lumped quadrature hybrid
serve both directions, after the converter of F. Quadrelli et al., "A
Broadband 22–31-GHz Bidirectional Image-Reject Up/Down Converter Module in
28-nm CMOS for 5G Communications", IEEE JSSC, vol. 57, no. 7, 2022
(Section III). The I/Q phase error is trimmed by two 6-bit switched-capacitor
banks in the LO drivers, and the production test fuses the code that it finds
at 27 °C and 1.2 V.

```
 lo2x ──► quad_div ──► I (CML) ─► ┌──────────── lo_mix_core ──────────────────────┐
 (4.0-4.6 GHz)     └──► Q (CML) ─►│ lo_driver I ──lo_i±──► mixer I ──if_i±──┐      │
                                  │ lo_driver Q ──lo_q±──► mixer Q ──if_q±──┤      │
        trim_i[5:0], trim_q[5:0] ►│ (trim banks)          rf± shared        │      │
                                  └─────────────────────────────────────────┼──────┘
  rf± ◄──► mixer pair                                       if_hybrid ports 2 and 3
  txif± ─► tx_driver ─(AC coupling, termination switch)─► hybrid port 1 (termination)
  rxif± ◄─ rx_amp ◄─────────────────── hybrid port 4
```

The passive network (RF port, mixers, hybrid and the port-1 termination) is
one DC net at V_MIX, which the RX amplifier's common-gate input sets in both
modes. A servo holds a replica of the mixer switch at an rppd target, so that
the switch resistance R_SW stays at 27 to 36 Ω at every corner; V_MIX then
moves with the corner (0.19 V at slow, 0.32 V at tt, 0.42 V at fast). The RX
amplifier keeps its loop and its input termination in transmit mode, and a
current-steering switch outside the loop mutes rxif.

`signoff` is the tool that signs the project off; it is installed on the
machine and the project needs it. Only a last line of `SIGNOFF PASS` is
signed off.

## Results

The figures below come from the CI run of 2026-12-23 on a clean clone of
commit 2f62ac0 (`.ci/run`, which runs `signoff run` on each configuration),
whose circuits are those of commit 9cc7057. One-bench runs of `signoff sim`
on 9cc7057 gave the same figures for every bench that holds lo_mix_core.
In every bench that contains lo_mix_core, the core is the drawn and
extracted one (capacitance only); the other blocks (quad_div, rx_amp,
tx_driver, if_hybrid) are not drawn and are simulated from their
schematics. The Source column says which. The corners
are tt (1.20 V, 27 °C), slow (ss, 1.08 V, −40 °C, wcs passives) and fast (ff,
1.32 V, 105 °C, bcs passives), with nominal devices unless the row names
mismatch samples. Rows not yet met are on `signoff/pending` with their
figures and causes, and the Design notes keep what was found and tried.

| Row | Limit | tt | slow | fast | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| function_tt, smaller of RX rejection and TX suppression, codes zero | ≥ 28 dB | 41.6 | | | top | extracted core | met |
| function, the same at every corner | ≥ 28 dB | 41.6 | 33.8 | 43.1 | top | extracted core | met |
| rx_irr_untrimmed, worst of 10 mismatch samples | ≥ 28 dB | 32.6 | | | top | extracted core | met |
| rx_irr_untrimmed_schematic (`signoff/keelmix_schematic.toml`), the same with every block from its schematic | ≥ 28 dB | 29.0 | | | receive | schematic | met |
| rx_irr_trimmed, worst of 3 samples | ≥ 38 dB | 44.7 | 38.8 | 45.3 | trim | extracted core | met |
| tx_ssb_trimmed, worst of 3 samples | ≥ 38 dBc | 44.0 | 36.2 | 41.3 | trim | extracted core | open at slow |
| trim_range at 27 °C and 1.2 V, smaller of LO 2.0 and 2.3 GHz | ≥ 4 deg | 6.22 | 8.04 | 4.67 | phase | extracted core | met |
| trim_step, larger of LO 2.0 and 2.3 GHz | ≤ 0.3 deg | 0.125 | 0.185 | 0.089 | phase | extracted core | met |
| trim_monotonic, smaller of LO 2.0 and 2.3 GHz | ≥ 0 deg | 0.066 | 0.096 | 0.046 | phase | extracted core | met |
| rx_gain | ≥ 12 dB | 17.3 | 18.2 | 16.1 | top | extracted core | met |
| rx_power at LO 2.3 GHz, trim_q at 63 | ≤ 30 mW | 28.6 | | | top | extracted core | met |
| iso_rx | ≥ 25 dB | 163.6 | 199.1 | 129.6 | top | extracted core | met |
| iso_tx | ≥ 25 dB | 135.9 | 129.6 | 148.4 | top | extracted core | met |
| rx_amp_stability, smallest margin of every loop and mode | ≥ 45 deg | 53.4 | 50.3 | 58.4 | stability | schematic | met |
| lo_startup | ≤ 100 ns | 23.6 | 27.7 | 21.5 | startup | extracted core | met |
| rx_nf (stretch), `.noise` estimate | ≤ 10 dB | 14.1 | 13.6 | 14.7 | noise | schematic | missed, gates nothing, pending |
| model_agreement | | | | | model | model (Verilog-A) | not built, pending |
| rx_irr_band_model, tx_ssb_band_model | ≥ 38 dB, ≥ 38 dBc | | | | model | model (Verilog-A) | not built, pending. On transistors the code held at slow fails 38 dBc in transmit at 2.3 and 2.6 GHz, as it does at 2.45 GHz. |
| mixer_switch (own row), R_SW | 27 to 36 Ω | 31.2 | 33.2 | 29.1 | mixer_port | schematic | met |
| port1_reflection (own row), worse mode | ≤ 0.07 | 0.020 | 0.045 | 0.050 | if_blocks | schematic | met |
| port4_reflection (own row), worse mode | ≤ 0.07 | 0.025 | 0.022 | 0.042 | rx_zin | schematic | met |
| mixer_reflection_port1 (own row) | ≤ −46 dB | −83.5 | −57.5 | −58.0 | hybrid | schematic | met |
| mixer_reflection_port4 (own row) | ≤ −46 dB | −81.4 | −64.0 | −59.8 | hybrid | schematic | met |
| mixer_reflection_23 (own row) | ≤ −46 dB | −75.0 | −54.1 | −60.2 | hybrid | schematic | met |
| vmix_startup (own row) | ≤ 100 ns | 70.0 | 81.1 | 81.2 | vmix_startup | schematic | met |
| core_skew (lo_mix_core.toml), I-to-Q error, clocks in exact quadrature | ±1 deg | 0.007 | 0.005 | 0.006 | core | extracted core | met |

`signoff run signoff/lo_mix_core.toml` ends SIGNOFF PASS: DRC, LVS and
extraction of the drawn core pass, the core_skew row is met, and its planted
fault fails LVS as it must. `signoff run signoff/keelmix_schematic.toml`
ends SIGNOFF PASS. `signoff run signoff/keelmix.toml` ends SIGNOFF OPEN once
the pending list matches: tx_ssb_trimmed at slow and the model rows are on
it. The rows of the top and trim benches read every tone at least 20 ns
after the LO start; the figures of earlier runs, read from 6 ns, fell in the
LO chain's settling (Design notes, Top bench and measurement).

The trim search fused code differences between −15 and +20 over the nine
sample and corner runs. The LO duty cycle at the mixer gates of the drawn
core reads 50.4 to 50.8 % at tt, 49.0 to 50.2 % at slow and 50.7 to 50.9 % at
fast, at codes 0 and 63 (`signoff sim signoff/keelmix.toml lo_path --corner
tt,slow,fast --samples 0` on 9cc7057). At tt the divider and the two LO
drivers draw 15.42 mA of the receive supply current.

After a run, the figures are in `build/signoff/keelmix/report.json` and
`build/signoff/keelmix/spec/values.csv`.

### CPU time

Each run is one ngspice thread. The CI run named above took, by bench, in
minutes of single-thread run time:

| Bench | Runs | CPU-minutes |
|---|---|---|
| trim | 9 (3 samples at each corner) | 58.2 |
| top | 13 (3 corners and 10 samples at tt) | 47.1 |
| phase | 12 | 36.8 |
| receive (`signoff/keelmix_schematic.toml`) | 10 (samples at tt) | 21.0 |
| startup | 3 | 5.2 |
| stability, if_blocks, vmix_startup, noise, hybrid, rx_zin, mixer_port | 3 each | 2.1 |
| core (`signoff/lo_mix_core.toml`) | 3 | 1.5 |

The longest run was one trim search and hold (fast, sample 2), 6.6
minutes. `.ci/run` on a clean clone with an empty HOME runs the unit tests,
the drawing and extraction, the three configurations and both planted
faults, and prints these times for every run.

The sign-off's budget is 240 CPU-minutes, and CI aims at 30 minutes. Neither
is met in every run, because this machine's speed varies by more than a
factor of two. CI runs on clean clones, in CPU-minutes; the last three had
the circuits of 65e7d86 (the LO drivers before their present tails and
pre-inverter) and the benches of this tree:

| CI run | Wall time on 8 cores | All | keelmix | keelmix_schematic (10 receive runs) | lo_mix_core | Longest run |
|---|---|---|---|---|---|---|
| commit 2f62ac0 | 24.9 min | 172 | 149.4 | 21.0 | 1.5 | 6.6 min (trim, fast, sample 2) |
| commit 066d383 | 26.6 min | 188 | 161.9 | 23.9 | 1.6 | 10.0 min (trim, slow, sample 2) |
| commit 221ca16 | 27.3 min | 194 | 170.5 | 20.9 | 1.6 | 10.9 min (trim, slow, sample 2) |
| commit 26ea868 | 66.5 min | 472 | 417.2 | 52.9 | 3.4 | 25.6 min (trim, slow, sample 2) |

In the CI run of 2f62ac0 the benches of the three configurations took
171.9 CPU-minutes, within the budget. The keelmix benches took
157 CPU-minutes in a whole run of `signoff run signoff/keelmix.toml` on
65e7d86 on 2026-12-22, and 179 to 193 CPU-minutes (23 to 26 minutes on
8 cores) in whole runs on 2026-12-22 with the LO driver changes tried then.
The entry cpu_time on `signoff/pending` keeps this open.

## Setting up and running

On a fresh machine with the tools below, from the project's root:

```
make setup
make test
```

`make setup` installs the Python packages. `make test` runs the unit tests of
the measurement and trim code, then `signoff run` on each configuration in
`signoff/`: `signoff/keelmix.toml`, the macro, `signoff/lo_mix_core.toml`,
the drawn core alone, and `signoff/keelmix_schematic.toml`, the macro with
every block from its schematic. Before them, it draws the
core into `build/gds/` and extracts it into `build/extracted/` (`make
extracted`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is on `signoff/pending`, which CI prints.

While you design, `make sim BENCH=top CORNER=slow` runs one bench at one
corner, and `make blocks` runs the block benches that lock no row at all three
corners. `make png` redraws the layout picture in `doc/`.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the shared library libngspice | every simulation; the trim search drives libngspice |
| IHP SG13G2 PDK (`ihp-sg13g2` under `$PDK_ROOT`) | sg13_lv MOS, rppd, cap_cmim and cparasitic models, the kit's PCells and rule decks |
| KLayout with its Python module | draws lo_mix_core from the kit's PCells (`layout/lo_mix_core.py`), DRC, the layout picture |
| Magic and Netgen | extraction with capacitance only, and LVS, as signoff runs them |
| signoff | sign-off: corners, mismatch, rows, DRC, LVS, extraction and the pending list |
| Python 3 with numpy and pytest | measurement code, benches' post scripts, trim search, tests |
| GNU make | drives everything |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| lo2x | input | 2×LO clock, 4.0 to 4.6 GHz, a 0 dBm sine from a 50 Ω source (6 dB of input margin), terminated and AC-coupled inside |
| rf_p, rf_n | inout | RF port, 100 Ω differential, DC at V_MIX, AC-coupled outside the macro |
| rxif_p, rxif_n | output | RX IF, 300 MHz, into 1 kΩ ∥ 0.5 pF differential |
| txif_p, txif_n | input | TX IF, 300 MHz, from a 100 Ω differential source, AC-coupled inside |
| tx_en | input | 1 selects transmit, 0 receive (CMOS level) |
| trim_i[5:0], trim_q[5:0] | input | phase trim codes, static CMOS levels |
| ib_div, ib_rx, ib_tx | input | 100 µA bias currents; ib_div and ib_rx sink into diode-connected NMOS references, ib_tx into a resistor string |

The fuse word is {trim_q, trim_i}. Only one code is non-zero after trim, so
the signed difference d = trim_q − trim_i runs from −63 to +63. A code on
trim_q delays the Q phase.

The macro has no power-down state. Its self-biased LO inverters keep
conducting when the bias currents and the 2×LO are removed, so you power it
down by switching vdd off.

The ib_tx pin sits at 0.70 to 0.92 V over the corners, because its current
runs through the TX driver's bias string to the reference diode; the string
also sets the driver's cascode gate and the level at which both modes hold
the driver's drains. The macro contains no logic beyond the mode inverters
and the TX switch timing; the trim codes and tx_en are plain CMOS inputs.

### Port 1 termination in each mode

Port 1 of the hybrid carries a 103 Ω rppd termination on the port side of the
TX driver's coupling capacitors, and a termination switch between the driver
and the port. In receive mode the termination switch is open and a balance
leg (8 kΩ and 0.12 pF each side) is on. Port 1 then sees its termination and
the leg, which together make a resistive 100 Ω. The idle driver and its
coupling capacitors are cut off from the hybrid, so the image that reaches
port 1 is absorbed there and never reaches txif. In transmit mode the switch
closes and the leg opens. The driver's current enters port 1, where the
termination makes it a 100 Ω Norton source, and the driver's own output
conductance takes the leg's place, so port 1 reads the same in both modes.
The switch closes about 4 to 7 ns after tx_en rises, once the driver has
settled, and opens as soon as tx_en falls, before the driver turns off.

## Drawn core

lo_mix_core (both LO drivers with their trim banks and both mixers) is drawn
by `layout/lo_mix_core.py` from the kit's PCells. Each final driver and mixer
switch is split into two halves in an I Q Q I order, and the four trim banks
sit in rows in the order I Q Q I above and below the two rows of bit-0 units,
so that I and Q share one centroid. Within a row, each bit's unit groups are
mirrored about the centre, with a dummy unit at each end. The I and Q bit-0
units sit side by side at the centre. Each group of adjacent units has its own
switch and pull-up below it, so that no bottom plate runs beside another.
The core measures 229 × 158 µm.

![lo_mix_core](doc/lo_mix_core.png)

`make extracted` extracts the core with capacitance only and merges the
fingers that Magic writes one by one into multiplied instances
(`layout/merge_fingers.py`), which keeps the netlist exact. Every bench of
`signoff/keelmix.toml` simulates that extracted core. The other blocks are
simulated from their schematics. `signoff/keelmix_schematic.toml` has no
layout for any block, so its receive bench simulates the core from its
schematic too, with the schematic's own mismatch draws.

## Benches

| Bench | What it runs |
|---|---|
| top | Whole macro with codes zero. A wanted-tone run (2.45 GHz, LO 2.15 GHz) switches from receive to transmit, an image-tone run (1.85 GHz) uses the same LO start, and a short run at LO 2.3 GHz with trim_q at 63 gives the receive power. Each tone is fitted with a cubic baseline in a window where every source's envelope is exactly on or off, and no earlier than 20 ns after the LO start, when the LO chain has settled (`benches/top_post.py`). |
| receive | `signoff/keelmix_schematic.toml`: the receive half of top, a wanted-tone run and an image-tone run of 40.5 ns each with codes zero, read from 20.5 ns. |
| trim | The production trim on transistors (`benches/trim.py`). It injects only the image, measures two codes at 27 °C and 1.2 V, computes the null of the line through them, checks the code there with one more measurement and walks only if it lies off the line, then holds the code at the corner's temperature and supply. Every tone is read 20 ns or more after the LO start. |
| phase | The LO path with the mixer pair as load. Both banks step together from 0 to 63 in one transient, each code with the settling that its released units need, and the phase of each differential LO fundamental is read against its own divider output (`benches/phase_post.py`). |
| stability | Loop gain by double injection: the RX amplifier's differential and common-mode loops, the V_MIX servo and the sink regulator in both modes, and the TX driver's drain-level loop in transmit mode. |
| startup | Supply ramp of 10 ns with the 2×LO running, until the four LO phases are full swing and in order (`benches/startup_post.py`). |
| vmix_startup | Supply and bias ramp until V_MIX is within 1 mV, and the kick of V_MIX at the change to transmit. |
| noise | `.noise` of the receive path with the LO lines held by sources. ngspice has no periodic noise analysis, so the figure is an estimate. |
| hybrid | The hybrid at 300 MHz with ports 1 and 4 and the mixer's IF port as measured at the corner's own V_MIX, and the reflection products. |
| rx_zin | The RX amplifier's input at 300 MHz with tx_en at 0 and 1. |
| mixer_port | The mixer switch resistance R_SW at the corner's V_MIX. |
| if_blocks | Port 1 in both modes, the TX driver's currents, cascode margin and turn-on kick. |
| mixer_ports | The mixer pair's IF admittance, which the hybrid fit takes (no row). |
| lo_path | Duty cycle of every LO line, I/Q error, swing and current at one LO frequency (no row). |
| core | `signoff/lo_mix_core.toml`: the extracted core alone, I/Q skew of the LO fundamentals at the mixer gates with clocks in exact quadrature. |

The hybrid's values are fitted by `tools/fit_hybrid.py`, which writes
`cells/if_hybrid.sp`. The phase bench's code schedule `benches/phase_codes.inc`
is written by `benches/gen_phase_codes.py`. Both files say so in their
headers.

## Planted faults

The macro and core configurations each carry one planted fault, a patch
that the sign-off applies to a copy and that must make the named check fail:

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/mute_inside_loop.patch` | the RX mute moved inside the amplifier's loop, so that port 4 is no longer terminated in transmit mode | the port4_reflection row (`rx_zin`) |
| `tests/faults/crossed_trim_bits.patch` | bit 3 of the I and Q codes crossed between the banks in the layout script | LVS of lo_mix_core |

## Documents

The Design review in `doc/` keeps the faults found in the plan before design
work and in the review of the first cut, with the test or run that covers
each. The Design notes keep every design failure met on the way, with its
cause and its fix, the rows still open with what was tried, and the crossed
corners.
