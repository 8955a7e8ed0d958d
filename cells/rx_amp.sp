* RX IF amplifier

* Feedback network
.subckt rx_fb fb_p fb_n in_p in_n vss
* 5 pF blocks the 0.2 to 0.55 V between fb and V_MIX, so the sinks alone set
* the input bias
xcf_p fb_p fc_p cap_cmim w=57.74u l=57.74u
xcf_n fb_n fc_n cap_cmim w=57.74u l=57.74u
* 1.38 kohm sets the input conductance with the loop gain
xrf_p fc_p in_p vss rppd w=1u l=5.05u
xrf_n fc_n in_n vss rppd w=1u l=5.05u
.ends rx_fb

* Core without the feedback network
* rx_amp joins cg_o to cg_i and bs_o to bs_i, so that the stability bench can
* break the V_MIX servo and the sink regulator.
.subckt rx_amp_core in_p in_n fb_p fb_n out_p out_n tx_en ib_rx vdd vss
+ cg_o cg_i bs_o bs_i

* Reference from ib_rx
xmref ib_rx ib_rx vss vss sg13_lv_nmos w=100u l=1u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
xmnp vbp ib_rx vss vss sg13_lv_nmos w=100u l=1u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
* 0.625 uA/um on the vbp line
xmpr vbp vbp vdd vdd sg13_lv_pmos w=160u l=1u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u

* Rising current
* The Vgs difference between a 20 uA diode and eight copies at the same gate
* falls across 2.9 kohm, about 32 uA at tt. The current rises with
* temperature and holds the input devices' gm, and with it the match.
xpa va vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=6 as=7.68p ad=6.08p ps=45.55u pd=34.28u
xma va va vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmb dref va rs vss sg13_lv_nmos w=160u l=1u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
xrs rs vss vss rppd w=1u l=10.95u
xmb2 vbt va rs2 vss sg13_lv_nmos w=160u l=1u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
xrs2 rs2 vss vss rppd w=1u l=10.95u
xpt vbt vbt vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* Drain target
* 12 kohm at the rising current reads the drop of the 300 ohm input load at
* 40 times that current.
xrdref vdd dref vss rppd w=2u l=91.52u

* Second and output stage bias
xps vb2 vbt vdd vdd sg13_lv_pmos w=19u l=1u ng=4 as=5.035p ad=3.61p ps=30.62u pd=20.52u
xd2 vb2 vb2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb2 vb2 vss cap_cmim w=20u l=20u

* Sink regulator
* The sinks' gate is set so that the replica's drain meets the drain target.
* The followers bring both drains down into the PMOS pair's range.
xfa vdd d1r lr vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfb vdd dref lt vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfas lr ib_rx vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xfbs lt ib_rx vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* 40 uA tail
xpt3 ot3 vbp vdd vdd sg13_lv_pmos w=64u l=1u ng=13 as=12.9p ad=12.9p ps=74.16u pd=74.16u
xp3a m3 lr ot3 vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xp3b bs_o lt ot3 vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xn3a m3 m3 vss vss sg13_lv_nmos w=16u l=1u ng=3 as=3.84p ad=3.84p ps=22.77u pd=22.77u
xn3b bs_o m3 vss vss sg13_lv_nmos w=16u l=1u ng=3 as=3.84p ad=3.84p ps=22.77u pd=22.77u
* dominant pole
xcbs bs_o vss cap_cmim w=38.73u l=38.73u

* Mode inverter
xinv_n txb tx_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_p txb tx_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Switch replica bridge
* Four single 3.5u fingers of the mixer NMOS, gates at vdd, against 1.62 kohm.
* A finger is 12 R_SW, so the bridge balances at R_SW = R_T / 48, about 34 ohm
* for the NMOS alone and 31 ohm with the mixer's PMOS beside it.
* two thirds of the rising current in each arm
xpba ba vbt vdd vdd sg13_lv_pmos w=13.34u l=1u ng=3 as=3.202p ad=3.202p ps=19.23u pd=19.23u
xpbb bb vbt vdd vdd sg13_lv_pmos w=13.34u l=1u ng=3 as=3.202p ad=3.202p ps=19.23u pd=19.23u
xrt ba vr vss rppd w=2u l=12.24u
xsw1 bb vdd sw1 vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xsw2 sw1 vdd sw2 vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xsw3 sw2 vdd sw3 vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xsw4 sw3 vdd vr vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u

* Bridge current return
* Both arms' current leaves vr here, so the replica input device carries
* exactly one tenth of an input device's current.
xpvr nvr vbt vdd vdd sg13_lv_pmos w=26.68u l=1u ng=5 as=5.87p ad=5.87p ps=34.22u pd=34.22u
* 60u x 1u, saturated at 0.19 V and 105 C and quick to charge at start-up
xnvr nvr nvr vss vss sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
xvr vr nvr vss vss sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u

* V_MIX servo amplifier
* A 1 mV offset moves R_SW by about 1 ohm, yet the pair is only 20u x 1u.
* A larger pair loads ba and bb and slows the loop, and a longer one takes
* the tail's headroom at 105 C.
* 40 uA tail
xpt1 ot vbp vdd vdd sg13_lv_pmos w=64u l=1u ng=13 as=12.9p ad=12.9p ps=74.16u pd=74.16u
xpia o1 ba ot vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xpib o2 bb ot vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xnoa o1 o2 vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xnob o2 o2 vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* output stage, 100 uA load
xmc cg_o o1 vss vss sg13_lv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xpl cg_o vbp vdd vdd sg13_lv_pmos w=160u l=1u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
* Miller compensation, 0.2 pF and 4 kohm
xrz cg_o oz vss rppd w=1u l=15.21u
xcc oz o1 cap_cmim w=11.55u l=11.55u
* 1 pF holds the common-gate line at 300 MHz
xcvcg cg_o vss cap_cmim w=25.82u l=25.82u

* Start-up
* xpre lifts cg_o to a threshold below vdd while the supply rises.
xpre vdd vdd cg_o vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Slew boost while the sinks' gate is low
* xdl runs at a tenth of the sinks' current density, so sl falls 60 to
* 115 mV below the final bs. Until then slb is low, xts adds 75 to 175 uA to
* the regulator's 40 uA tail to slew bs (3.3 pF), and xkva speeds up va.
* Both are off at rest, so the regulator's phase margin is that of the
* 40 uA tail.
xdl sl bs_i vss vss sg13_lv_nmos w=12.5u l=0.25u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u
xpul sl vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsi_n slb sl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsi_p slb sl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xts ot3 slb vdd vdd sg13_lv_pmos w=16u l=1u ng=3 as=3.84p ad=3.84p ps=22.77u pd=22.77u
xkva va slb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Kick for a starved replica
* If the sinks' gate runs far above its final value while cg_o is low, xdet
* pulls su down and xkick lifts cg_o until the replica conducts. xdet trips
* 0.18 to 0.41 V above the final bs, so at rest su sits at vdd and xkick is
* off.
xdet su bs_i vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu su vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xkick cg_o su vdd vdd sg13_lv_pmos w=16u l=0.5u ng=3 as=3.84p ad=3.84p ps=22.77u pd=22.77u

* Replica of one input half at one tenth
* Whole fingers of the devices it copies, so vr follows V_MIX
xsr vr bs_i vss vss sg13_lv_nmos w=60u l=0.25u ng=5 as=13.2p ad=13.2p ps=74.2u pd=74.2u
* 1 pF on vr for a clean start-up
xcvr vr vss cap_cmim w=25.82u l=25.82u
xm1r d1r cg_i vr vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrdr vdd d1r vss rppd w=2u l=22.88u

* Input current sinks
* About 1.2 mA each at tt and the passive network's only DC path. Wide and
* short for saturation with V_MIX down to 0.15 V.
xms_p in_p bs_i vss vss sg13_lv_nmos w=600u l=0.25u ng=50 as=117.6p ad=114p ps=643.6u pd=619u
xms_n in_n bs_i vss vss sg13_lv_nmos w=600u l=0.25u ng=50 as=117.6p ad=114p ps=643.6u pd=619u

* Common-gate input
xm1_p d1_p cg_i in_p vss sg13_lv_nmos w=50u l=0.13u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
xm1_n d1_n cg_i in_n vss sg13_lv_nmos w=50u l=0.13u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
* 300 ohm keeps the input device saturated with V_MIX at 0.49 V
xrd_p vdd d1_p vss rppd w=4u l=4.35u
xrd_n vdd d1_n vss rppd w=4u l=4.35u

* Second stage
* 2 pF and 3.3 kohm put the coupling corner at 24 MHz
xcc1_p d1_p g2_p cap_cmim w=36.5u l=36.5u
xcc1_n d1_n g2_n cap_cmim w=36.5u l=36.5u
xrb2_p vb2 g2_p vss rppd w=0.5u l=6.1u
xrb2_n vb2 g2_n vss rppd w=0.5u l=6.1u
xm2_p fb_p g2_p vss vss sg13_lv_nmos w=75u l=0.13u ng=15 as=15p ad=15p ps=86u pd=86u
xm2_n fb_n g2_n vss vss sg13_lv_nmos w=75u l=0.13u ng=15 as=15p ad=15p ps=86u pd=86u
xr2_p vdd fb_p vss rppd w=4u l=4.97u
xr2_n vdd fb_n vss rppd w=4u l=4.97u
xcw_fbp fb_p vss cparasitic c=20f
xcw_fbn fb_n vss cparasitic c=20f

* Output stage
xcc2_p fb_p g3_p cap_cmim w=36.5u l=36.5u
xcc2_n fb_n g3_n cap_cmim w=36.5u l=36.5u
xrb3_p vb2 g3_p vss rppd w=0.5u l=6.1u
xrb3_n vb2 g3_n vss rppd w=0.5u l=6.1u
xm3_p x3_p g3_p vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xm3_n x3_n g3_n vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* Mute by current steering
* The output current goes to vdd in transmit mode, so the output device and
* the loop node it hangs on see the same bias in both modes.
xm4a_p out_p txb x3_p vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xm4a_n out_n txb x3_n vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xm4b_p vdd tx_en x3_p vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xm4b_n vdd tx_en x3_n vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xr3_p vdd out_p vss rppd w=4u l=9.75u
xr3_n vdd out_n vss rppd w=4u l=9.75u

* Wire loads
xcw_inp in_p vss cparasitic c=20f
xcw_inn in_n vss cparasitic c=20f
xcw_outp out_p vss cparasitic c=20f
xcw_outn out_n vss cparasitic c=20f
.ends rx_amp_core

.subckt rx_amp in_p in_n out_p out_n tx_en ib_rx vdd vss
xcore in_p in_n fb_p fb_n out_p out_n tx_en ib_rx vdd vss vcg vcg vbs vbs
+ rx_amp_core
xfb fb_p fb_n in_p in_n vss rx_fb
.ends rx_amp
