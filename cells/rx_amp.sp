* RX IF amplifier

* Feedback network
.subckt rx_fb fb_p fb_n in_p in_n vss
* 1.55 kohm, sets the input conductance with the loop gain
xrf_p fb_p in_p vss rppd w=1u l=5.8u
xrf_n fb_n in_n vss rppd w=1u l=5.8u
.ends rx_fb

* Core without the feedback network
.subckt rx_amp_core in_p in_n fb_p fb_n out_p out_n tx_en ib_rx vdd vss

* Bias reference
* 25 uA/um at 100 uA, the density of every mirror below
xmref ib_rx ib_rx vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* Mode inverter
xinv_n txb tx_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_p txb tx_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Gate bias for the common-gate pair
* One reference copy turned up through a PMOS mirror, long L for a Vds-proof ratio
* and wide for a low Vdsat
xmb1 vbp ib_rx vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp1 vbp vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u
xmp2 vcg vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u
* Replica of the input device at its current density
xm1r vcg vcg vrep vss sg13_lv_nmos w=7.5u l=0.13u ng=2 as=2.55p ad=1.43p ps=16.4u pd=8.26u
* 3.3 kohm at 100 uA puts the replica source, and so V_MIX, near 0.32 V
xrrep vrep vss vss rppd w=1u l=12.6u
* 4 pF holds the gate for the common mode
xcvcg vcg vss cap_cmim w=52u l=52u

* Input current sinks
* 1.1 mA each, the only DC path of the passive network
xms_p in_p ib_rx vss vss sg13_lv_nmos w=44u l=0.13u ng=8 as=10p ad=8.36p ps=58.6u pd=47u
xms_n in_n ib_rx vss vss sg13_lv_nmos w=44u l=0.13u ng=8 as=10p ad=8.36p ps=58.6u pd=47u

* Common-gate input
* wide for a low Vgs, so the gate bias keeps its PMOS headroom at 1.08 V
xm1_p d1_p vcg in_p vss sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
xm1_n d1_n vcg in_n vss sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
* 400 ohm leaves 0.25 V across the input device at 1.08 V
xrd_p vdd d1_p vss rppd w=2u l=2.85u
xrd_n vdd d1_n vss rppd w=2u l=2.85u

* Second stage
* AC coupling lets the mirror set the current whatever the drain level above
xcc1_p d1_p g2_p cap_cmim w=32u l=32u
xcc1_n d1_n g2_n cap_cmim w=32u l=32u
xrb2_p ib_rx g2_p vss rppd w=0.5u l=38u
xrb2_n ib_rx g2_n vss rppd w=0.5u l=38u
* 1 mA each
xm2_p fb_p g2_p vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
xm2_n fb_n g2_n vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
* 500 ohm puts the loop output near 0.6 V
xr2_p vdd fb_p vss rppd w=2u l=3.6u
xr2_n vdd fb_n vss rppd w=2u l=3.6u
xcw_fbp fb_p vss cparasitic c=20f
xcw_fbn fb_n vss cparasitic c=20f

* Output stage
xcc2_p fb_p g3_p cap_cmim w=26u l=26u
xcc2_n fb_n g3_n cap_cmim w=26u l=26u
xrb3_p ib_rx g3_p vss rppd w=0.5u l=38u
xrb3_n ib_rx g3_n vss rppd w=0.5u l=38u
* 0.6 mA each
xm3_p x3_p g3_p vss vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u
xm3_n x3_n g3_n vss vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u

* Mute by current steering
* The output current goes to vdd in transmit mode, so the output device and
* the loop node it hangs on see the same bias in both modes.
xm4a_p out_p txb x3_p vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u
xm4a_n out_n txb x3_n vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u
xm4b_p vdd tx_en x3_p vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u
xm4b_n vdd tx_en x3_n vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u
* 850 ohm loads
xr3_p vdd out_p vss rppd w=2u l=6.3u
xr3_n vdd out_n vss rppd w=2u l=6.3u

* Wire loads
xcw_inp in_p vss cparasitic c=20f
xcw_inn in_n vss cparasitic c=20f
xcw_outp out_p vss cparasitic c=20f
xcw_outn out_n vss cparasitic c=20f
.ends rx_amp_core

.subckt rx_amp in_p in_n out_p out_n tx_en ib_rx vdd vss
xcore in_p in_n fb_p fb_n out_p out_n tx_en ib_rx vdd vss rx_amp_core
xfb fb_p fb_n in_p in_n vss rx_fb
.ends rx_amp
