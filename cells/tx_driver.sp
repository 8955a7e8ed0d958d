* TX IF driver
.subckt tx_driver in_p in_n out_p out_n tx_en ib_tx vdd vss
xcore in_p in_n out_p out_n tx_en ib_tx vdd vss hold hold tx_driver_core
.ends tx_driver

* Core with the trim-current hold loop open
* tx_driver joins hold_o to hold_i, so that the loop bench can break it.
.subckt tx_driver_core in_p in_n out_p out_n tx_en ib_tx vdd vss hold_o hold_i

* Bias reference
* The bench's 100 uA flows through a resistor string above the diode, so the
* pin sits about 0.26 V above the diode and serves as the cascode gate, and the
* tap sits at the drain level that receive mode parks. Neither draws supply
* current, so both are in place before transmit mode starts.
* 1.7 kohm, sets the cascode source near 0.27 V
xrra ib_tx park vss rppd w=0.5u l=3.04u
* 0.9 kohm, park level 90 mV above the diode, where the trims hold the drains
xrrb park ref vss rppd w=2u l=6.67u
* one 6u finger at 17 uA/um, close to the 5u fingers of the devices it biases
xmref ref ref vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
* 4 pF holds the cascode gates
xcref ib_tx vss cap_cmim w=51.6u l=51.6u
* 60 fF from en returns the charge that the cascode gates draw when the
* sources switch, which the 3 kohm pin would take 13 ns to restore
xckref en ib_tx cap_cmim w=6.3u l=6.3u

* Mode logic
* en also drives the park gates and the 60 fF kick capacitor
xinv1_n txb tx_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv1_p txb tx_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv2_n en txb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinv2_p en txb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* Start pulse
* A copy of the reference device discharges 0.38 pF, which sets the pulse to
* about 3 ns at tt and 2.5 to 4.6 ns over the corners. It ends at once when
* transmit ends.
xdl_n late_b en dl1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdl_m dl1 ref vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdl_p late_b en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcdl late_b vss cap_cmim w=15.9u l=15.9u
xinv3_n late late_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv3_p late late_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv4_n early late vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv4_p early late vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* sized to drive the fast-start switches
xnand_n1 pulse_b en nd1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xnand_n2 nd1 early vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xnand_p1 pulse_b en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xnand_p2 pulse_b early vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xinvp_n pulse pulse_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xinvp_p pulse pulse_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* Switch timing
* The termination switch closes about 1.4 ns after the pulse ends, once the
* drains have returned to the park level. It opens as soon as tx_en falls,
* before the driver turns off.
xdl2_n late2_b late dl2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdl2_m dl2 ref vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdl2_p late2_b late vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcdl2 late2_b vss cap_cmim w=10.3u l=10.3u
xnor_n1 sw_on txb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor_n2 sw_on late2_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor_p1 nr1 txb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xnor_p2 sw_on late2_b nr1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xinv6_n sw_off sw_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv6_p sw_off sw_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Source switch enable
* A slow first stage holds the input pair off for about 1 ns after the pulse
* starts, so the loads come up first and the drains rise instead of
* collapsing.
xinv7_n en_db en vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv7_p en_db en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc7 en_db vss cap_cmim w=4.5u l=4.5u
xinv8_n en_d en_db vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xinv8_p en_d en_db vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* Input coupling
* 6.5 pF against about 0.7 pF of gate keeps 90 % of the input
xcin_p in_p g_p cap_cmim w=65.8u l=65.8u
xcin_n in_n g_n cap_cmim w=65.8u l=65.8u
* 0.9 kohm, corner near 25 MHz
xrg_p ref g_p vss rppd w=0.5u l=1.48u
xrg_n ref g_n vss rppd w=0.5u l=1.48u

* Transconductor
* about 4 mA each, 52 mS at tt
xmin_p s_p g_p vsn vss sg13_lv_nmos w=370u l=0.13u ng=74 as=71.8p ad=70.3p ps=409u pd=398u
xmin_n s_n g_n vsn vss sg13_lv_nmos w=370u l=0.13u ng=74 as=71.8p ad=70.3p ps=409u pd=398u
* wide for a low Vdsat, saturated at ff and 105 C
xmc_p d_p ib_tx s_p vss sg13_lv_nmos w=260u l=0.13u ng=52 as=50.9p ad=49.4p ps=290u pd=280u
xmc_n d_n ib_tx s_n vss sg13_lv_nmos w=260u l=0.13u ng=52 as=50.9p ad=49.4p ps=290u pd=280u
* source switch, 10 mV at 9 mA
xmns vsn en_d vss vss sg13_lv_nmos w=600u l=0.13u ng=120 as=116p ad=114p ps=656u pd=646u

* Bleed
* 2.5 mA each enters below the cascode, so the loads and cascodes carry only
* 2 mA and the drains stay small and high in impedance
xmb_p s_p vp vdd vdd sg13_lv_pmos w=155u l=0.2u ng=31 as=30.2p ad=30.2p ps=172u pd=172u
xmb_n s_n vp vdd vdd sg13_lv_pmos w=155u l=0.2u ng=31 as=30.2p ad=30.2p ps=172u pd=172u

* Drain trims
* 0.4 mA each at about twice the reference density, so the drains settle
* within 40 mV of the park level
xmt_p s_p gt_p vsn vss sg13_lv_nmos w=13u l=0.13u ng=3 as=3.12p ad=3.12p ps=18.8u pd=18.8u
xmt_n s_n gt_n vsn vss sg13_lv_nmos w=13u l=0.13u ng=3 as=3.12p ad=3.12p ps=18.8u pd=18.8u

* Loads
* 2 mA each at L = 0.2u, about 2 kohm at the drain
xml_p d_p vp vdd vdd sg13_lv_pmos w=135u l=0.2u ng=27 as=26.4p ad=26.4p ps=151u pd=151u
xml_n d_n vp vdd vdd sg13_lv_pmos w=135u l=0.2u ng=27 as=26.4p ad=26.4p ps=151u pd=151u

* Drain sense
* The trim gates tap 80 % of the way from the drain to the common point.
* Both gates follow the common mode at every frequency (50 fF bypass), and
* the 1 pF across the taps passes the differential offset only below about
* 10 MHz, so mismatch is trimmed out without loading the output at the IF.
xra_p d_p gt_p vss rppd w=0.5u l=19.19u
xra_n d_n gt_n vss rppd w=0.5u l=19.19u
xrb_p gt_p cm vss rppd w=0.5u l=77.57u
xrb_n gt_n cm vss rppd w=0.5u l=77.57u
xcs_p d_p gt_p cap_cmim w=5.8u l=5.8u
xcs_n d_n gt_n cap_cmim w=5.8u l=5.8u
xcg gt_p gt_n cap_cmim w=25.8u l=25.8u

* Drain park in receive mode
* leakage only, so minimum size
xpkn_p d_p txb park vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpkp_p d_p en park vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpkn_n d_n txb park vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpkp_n d_n en park vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Load bias
* A 1/10.6 replica of one input device and cascode feeds the PMOS diode, so
* the loads and bleeds track the input current over the corners.
xmir r_s ref vsr vss sg13_lv_nmos w=35u l=0.13u ng=7 as=7.4p ad=7.4p ps=43u pd=43u
xmcrr vp ib_tx r_s vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
xmnr vsr en vss vss sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118u pd=108u
xmpd vp vp vdd vdd sg13_lv_pmos w=20u l=0.2u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmpu vp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Trim current hold
* A quarter-size copy of the trims returns their current to the diode node.
* Loop gain 3, so the PMOS ratio drift over supply (about 10 %) moves the
* trim current, and with it the drain level, by a quarter as much.
xmts hold_o cm vsn vss sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.09p ad=1.09p ps=7.08u pd=7.08u
xmqd hold_o hold_o vdd vdd sg13_lv_pmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmqy vp hold_i vdd vdd sg13_lv_pmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* Fast start
* During the pulse a 4x diode and a 2.7x replica share node h1, which is tied
* to vp by one switch. They pull vp down in under 1 ns and carry no current
* through the switch once vp has settled, so opening it leaves vp in place.
xmhd h1 vp vdd vdd sg13_lv_pmos w=80u l=0.2u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
* 20 kohm keeps the switching kick of this cascode off the pin
xrhc ib_tx vch vss rppd w=0.5u l=38.65u
xmhc h1 vch hs vss sg13_lv_nmos w=110u l=0.13u ng=22 as=22.4p ad=20.9p ps=129u pd=118u
xmhi hs ref vsh vss sg13_lv_nmos w=95u l=0.13u ng=19 as=18.8p ad=18.8p ps=108u pd=108u
xmhn vsh pulse vss vss sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118u pd=108u
xmhxn vp pulse h1 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmhxp vp pulse_b h1 vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* Output coupling
* 5 pF each, 106 ohm at 300 MHz
xcc_p out_x_p d_p cap_cmim w=57.7u l=57.7u
xcc_n out_x_n d_n cap_cmim w=57.7u l=57.7u
* 20 kohm holds the open switch side at V_MIX in receive mode
xrpk_p out_x_p out_p vss rppd w=0.5u l=38.65u
xrpk_n out_x_n out_n vss rppd w=0.5u l=38.65u

* Termination switch
* in series with a current source, so 20u is ample
xmsw_p out_x_p sw_on out_p vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmsw_n out_x_n sw_on out_n vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* Port 1 termination
* 104.5 ohm, with the balance leg or the driver 100 ohm. 8u wide so that the
* contacts give under a tenth of it and the body's spread sets the value.
xrt out_p out_n vss rppd w=8u l=2.95u

* Balance leg
* 2.33 kohm and 0.19 pF stand in for the driver's output in receive mode, so
* port 1 reads the same in both modes
xrbal_p out_p bal_p vss rppd w=0.5u l=2u
xrbal_n out_n bal_n vss rppd w=0.5u l=2u
xcbal_p out_p bal_p cap_cmim w=15.9u l=15.9u
xcbal_n out_n bal_n cap_cmim w=15.9u l=15.9u
xmbal bal_p sw_off bal_n vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Wire loads
xcw_outp out_p vss cparasitic c=20f
xcw_outn out_n vss cparasitic c=20f
xcw_xp out_x_p vss cparasitic c=10f
xcw_xn out_x_n vss cparasitic c=10f
xcw_dp d_p vss cparasitic c=20f
xcw_dn d_n vss cparasitic c=20f
xcw_vp vp vss cparasitic c=20f
.ends tx_driver_core
