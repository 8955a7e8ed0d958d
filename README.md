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
  txif± ─► tx_driver ─(AC coupling)─► hybrid port 1 (termination)
  rxif± ◄─ rx_amp ◄─────────────────── hybrid port 4
```

The passive network (RF port, mixers, hybrid and the port-1 termination) is
one DC net at V_MIX, about 0.33 V at typical, which the RX amplifier's
common-gate input sets in both modes. The RX amplifier keeps its loop and its
input termination in transmit mode, and a current-steering switch outside the
loop mutes rxif.

## Results

Every figure below is from the schematic (no block is drawn yet) and comes
from one whole run of `signoff run signoff/keelmix.toml`, the sign-off that
`make test` runs. The corners are tt (1.20 V, 27 °C), slow (ss, 1.08 V,
−40 °C, wcs passives) and fast (ff, 1.32 V, 105 °C, bcs passives), with
nominal devices unless the row names mismatch samples. Each row names the
bench that made it. Rows not yet met are on `signoff/pending` with their
figures and reasons, and the Design notes keep the causes found so far.

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| function (smaller of RX rejection and TX suppression, codes zero) | ≥ 28 dB | 32.7 | 27.0 | 33.8 | top | met at tt only |
| rx_irr_untrimmed, worst of 10 mismatch samples | ≥ 28 dB | 25.9 | | | top | pending |
| rx_irr_trimmed, worst of 3 samples | ≥ 38 dB | 34.6 | 31.8 | 37.4 | trim | pending |
| tx_ssb_trimmed, worst of 3 samples | ≥ 38 dBc | 33.6 | 26.7 | 37.6 | trim | pending |
| trim_range at 27 °C and 1.2 V, smaller of LO 2.0 and 2.3 GHz | ≥ 4 deg | 9.96 | 12.5 | 7.05 | phase | met |
| trim_step, larger of LO 2.0 and 2.3 GHz | ≤ 0.3 deg | 0.332 | 0.527 | 0.184 | phase | pending |
| trim_monotonic, smaller of LO 2.0 and 2.3 GHz | ≥ 0 deg | 0.112 | −0.033 | 0.061 | phase | pending |
| rx_gain | ≥ 12 dB | 16.7 | 18.1 | 15.3 | top | met |
| rx_power at LO 2.3 GHz, trim_q at 63 | ≤ 30 mW | 25.5 | | | top | met |
| iso_rx | ≥ 25 dB | 120.3 | 121.7 | 118.9 | top | met |
| iso_tx | ≥ 25 dB | 128.1 | 121.2 | 131.2 | top | met |
| rx_amp_stability, worse of both modes | ≥ 45 deg | 129.9 | 116.2 | 155.7 | stability | met |
| lo_startup | ≤ 100 ns | 21.2 | 26.0 | 28.2 | startup | met |
| rx_nf (stretch), `.noise` estimate | ≤ 10 dB | 13.1 | 12.6 | 14.3 | noise | missed, gates nothing |
| mixer_reflection_port4 (own row) | ≤ −46 dB | −52.9 | −35.8 | −52.0 | hybrid | pending |
| mixer_reflection_23 (own row) | ≤ −46 dB | −67.8 | −44.0 | −58.0 | hybrid | pending |
| model_agreement, rx_irr_band_model, tx_ssb_band_model | | | | | model | not built |

The trim bench fused code differences between −26 and +6 (fuse words 0 to 384) over
the nine sample and corner runs. The untrimmed rejection of the ten mismatch
samples spans 25.9 to 43.2 dB.

After a run, the figures are in `build/signoff/keelmix/report.json` and
`build/signoff/keelmix/spec/values.csv`.

## Setting up and running

On a fresh machine with the tools below, from the project's root:

```
make setup
make test
```

`make setup` installs the Python packages. `make test` runs the unit tests of
the measurement and trim code, then `signoff run` on every configuration in
`signoff/`. A whole sign-off took 28 minutes on 8 cores in CI, and its runs used 200 CPU
minutes in all. The longest run was one trim search and hold (fast corner,
sample 1), 9 minutes. The phase sweep is the largest share (85 minutes of
single-thread runs), then the trim (72 minutes) and the top bench
(41 minutes).
CI prints these times for every run. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on `signoff/pending`, which CI prints.

While you design, `make sim BENCH=top CORNER=slow` runs one bench at one
corner, and `make blocks` runs the block benches that lock no row (hybrid,
rx_zin, mixer_port, if_blocks and lo_path) at all three corners.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the shared library libngspice | every simulation, the trim search drives libngspice |
| IHP SG13G2 PDK (`ihp-sg13g2` under `$PDK_ROOT`) | sg13_lv MOS, rppd, rsil, cap_cmim and cparasitic models |
| signoff | sign-off: corners, mismatch, rows and the pending list |
| Python 3 with numpy and pytest | measurement code, benches' post scripts, trim search, tests |
| GNU make | drives everything |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| lo2x | input | 2×LO clock, 4.0 to 4.6 GHz, single-ended from a 50 Ω source, terminated and AC-coupled inside |
| rf_p, rf_n | inout | RF port, 100 Ω differential, DC at V_MIX, AC-coupled outside the macro |
| rxif_p, rxif_n | output | RX IF, 300 MHz, into 1 kΩ ∥ 0.5 pF differential |
| txif_p, txif_n | input | TX IF, 300 MHz, from a 100 Ω differential source, AC-coupled inside |
| tx_en | input | 1 selects transmit, 0 receive (CMOS level) |
| trim_i[5:0], trim_q[5:0] | input | phase trim codes, static CMOS levels |
| ib_div, ib_rx, ib_tx | input | 100 µA bias currents into diode-connected NMOS references |

The fuse word is {trim_q, trim_i}. Only one code is non-zero after trim, so
the signed difference d = trim_q − trim_i runs from −63 to +63. A code on
trim_q delays the Q phase. Power-down is done by removing the bias currents
and the 2×LO.

## Benches

| Bench | What it runs |
|---|---|
| top | Whole macro with codes zero. A wanted-tone run (2.45 GHz, LO 2.15 GHz) switches from receive to transmit at 32 ns, an image-tone run (1.85 GHz) uses the same LO start and window, and a 15 ns run at LO 2.3 GHz with trim_q at 63 gives the receive power. Gain, rejection, suppression and isolation come from coherent 20 ns windows on a 50 MHz grid (`benches/top_post.py`). |
| trim | The production trim on transistors (`benches/trim.py`). It injects only the image, measures three codes at 27 °C and 1.2 V, fits a parabola to the image power and walks to the smallest neighbour, then holds the code at the corner's temperature and supply. |
| phase | The LO path with the mixer pair as load. The code difference is stepped from −63 to +63 in one transient, 1.5 ns a code (`benches/phase_post.py`). |
| stability | RX amplifier loop gain by double injection, differential and common mode, in both modes. |
| startup | Supply ramp of 10 ns with the 2×LO running, until the four LO phases are full swing and in order (`benches/startup_post.py`). |
| noise | `.noise` of the receive path with the LO drivers held in one phase. ngspice has no periodic noise analysis, so the figure is an estimate. |
| hybrid | The hybrid alone at 300 MHz, at tt, slow (wcs capacitors) and fast (bcs). Locks no row. |
| rx_zin | The RX amplifier's input impedance at 300 MHz with tx_en at 0 and 1. Locks no row. |

The hybrid's values are fitted by `tools/fit_hybrid.py`, which writes
`cells/if_hybrid.sp`. The phase bench's code schedule `benches/phase_codes.inc`
is written by `benches/gen_phase_codes.py`.

## Documents

The Design review in `doc/` keeps the faults found in the plan before design
work, with the test or run that covers each. The Design notes keep every
design failure met on the way, with its cause and its fix, and the causes
found for the rows that are still pending.
