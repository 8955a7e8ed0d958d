* TX IF driver
.subckt tx_driver in_p in_n out_p out_n tx_en ib_tx vdd vss
xcore in_p in_n out_p out_n tx_en ib_tx vdd vss hold hold tx_driver_core
.ends tx_driver

* Core with the drain level loop open
* tx_driver joins hold_o to hold_i, so that the stability bench can break the
* loop there.
.subckt tx_driver_core in_p in_n out_p out_n tx_en ib_tx vdd vss hold_o hold_i

* Bias string
* The bench's 100 uA sets the cascode gate at the pin, the park level that
* both modes hold the drains at, and the input gate bias. It draws no supply
* current, so receive mode stays at leakage.
xrb1 ib_tx park vss rppd w=0.5u l=3.425u
xrb2 park ref vss rppd w=2u l=2.816u
* 877 ohm, 35 times the input degeneration, so the pair mirrors the diode
xrb3 ref dio vss rppd w=0.798u l=2.441u
xmref dio dio vss vss sg13_lv_nmos w=11.4u l=0.13u ng=2 as=3.876p ad=2.166p ps=24.16u pd=12.16u
xcref ib_tx vss cap_cmim w=36.51u l=36.51u

* Mode logic
xinv1_n txb tx_en vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xinv1_p txb tx_en vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xinv2_n en txb vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xinv2_p en txb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=5 as=5.28p ad=5.28p ps=31u pd=31u

* Switch timing
* late_b follows en through about 4 ns of RC delay. The series switch
* closes only once en and late are both high, 4 to 7 ns after tx_en rises,
* and opens as soon as tx_en falls. The receive switches (bal) close only
* once both are low.
xrdl en dl vss rppd w=0.5u l=48.38u
xcdl dl vss cap_cmim w=11.55u l=11.55u
xinv3_n late_b dl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv3_p late_b dl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor_n1 swd txb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor_n2 swd late_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor_p1 nr1 txb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnor_p2 swd late_b nr1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnand_n1 bal_b txb nd1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnand_n2 nd1 late_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnand_p1 bal_b txb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnand_p2 bal_b late_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv5_n bal bal_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv5_p bal bal_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.8 ns soft edge on closing, and a direct pull-down for opening
xrsw swd swg vss rppd w=0.5u l=15.3u
xcsw swg vss cap_cmim w=5.774u l=5.774u
xmswpd swg txb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Input coupling
* 4 pF, enough against the degenerated pair's small input capacitance
xcin_p in_p g_p cap_cmim w=51.64u l=51.64u
xcin_n in_n g_n cap_cmim w=51.64u l=51.64u
* 0.9 kohm, corner near 45 MHz
xrg_p ref g_p vss rppd w=1u l=3.211u
xrg_n ref g_n vss rppd w=1u l=3.211u
* The pair's channels draw about 0.1 pC from each gate as they turn on, and
* with a floating source common mode only the bias resistors can return it.
* 0.12 pF from the ramping switch gate returns it in step.
xckg_p ens g_p cap_cmim w=8.944u l=8.944u
xckg_n ens g_n cap_cmim w=8.944u l=8.944u

* Transconductor
* 2.7 mA and 40 mS each, with 25 ohm of degeneration each side for the
* 100 mV drive. 28u wide so that the contacts give a tenth of it.
xmin_p s_p g_p e_p vss sg13_lv_nmos w=400u l=0.13u ng=80 as=77.5p ad=76p ps=441u pd=430.4u
xmin_n s_n g_n e_n vss sg13_lv_nmos w=400u l=0.13u ng=80 as=77.5p ad=76p ps=441u pd=430.4u
xrdg_p e_p vsn vss rppd w=28u l=2.424u
xrdg_n e_n vsn vss rppd w=28u l=2.424u
* source switch, 7 mV at 5.6 mA
* 1.2 kohm on its gate ramps the pair and its replica on and off together,
* so the loads follow.
xrns en ens vss rppd w=1u l=4.372u
xmns vsn ens vss vss sg13_lv_nmos w=600u l=0.13u ng=120 as=115.5p ad=114p ps=656.2u pd=645.6u
* wide for a low Vdsat, saturated at ff and 105 C
xmc_p d_p ib_tx s_p vss sg13_lv_nmos w=240u l=0.13u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u
xmc_n d_n ib_tx s_n vss sg13_lv_nmos w=240u l=0.13u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u

* Loads and bleeds
* 1.7 mA each in the loads and 0.95 mA in the bleeds below the cascodes, so
* the drains stay small. L = 0.3u cuts the drift of the mirror ratio with
* supply by a third against 0.2u.
xml_p d_p vp vdd vdd sg13_lv_pmos w=185u l=0.3u ng=37 as=35.9p ad=35.9p ps=204.4u pd=204.4u
xml_n d_n vp vdd vdd sg13_lv_pmos w=185u l=0.3u ng=37 as=35.9p ad=35.9p ps=204.4u pd=204.4u
xmb_p s_p vp vdd vdd sg13_lv_pmos w=95u l=0.3u ng=19 as=18.8p ad=18.8p ps=107.5u pd=107.5u
xmb_n s_n vp vdd vdd sg13_lv_pmos w=95u l=0.3u ng=19 as=18.8p ad=18.8p ps=107.5u pd=107.5u
xmpd vp vp vdd vdd sg13_lv_pmos w=22.5u l=0.3u ng=4 as=5.963p ad=4.275p ps=35.87u pd=24.02u
xmpu vp en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5 pF from bal starts vp down with tx_en, and only lifts it after the pair
* is off.
xckv bal vp cap_cmim w=18.26u l=18.26u

* Load replica
* A 1/26 replica of the pair, half on each input gate, so the loads follow
* the pair's own bias while it settles after turn-on, and the signal cancels.
xmr_p rs g_p re_p vss sg13_lv_nmos w=15.35u l=0.13u ng=3 as=3.684p ad=3.684p ps=21.91u pd=21.91u
xmr_n rs g_n re_n vss sg13_lv_nmos w=15.35u l=0.13u ng=3 as=3.684p ad=3.684p ps=21.91u pd=21.91u
xrr_p re_p vsn vss rppd w=1.075u l=2.437u
xrr_n re_n vsn vss rppd w=1.075u l=2.437u
xmrc vp ib_tx rs vss sg13_lv_nmos w=18.42u l=0.13u ng=4 as=4.881p ad=3.5p ps=29.75u pd=19.94u

* Drain level sense
* 50 fF beside each 20 kohm keeps the loop fast against the drains' 10 pF
* once the series switch is closed.
xrcm_p d_p cm vss rppd w=0.5u l=38.65u
xrcm_n d_n cm vss rppd w=0.5u l=38.65u
xccm_p d_p cm cap_cmim w=5.774u l=5.774u
xccm_n d_n cm cap_cmim w=5.774u l=5.774u

* Drain level loop
* The drain common mode is compared with the park level as received, and
* the difference trims the load current. A mismatch current then leaves the
* drains within about 6 mV of that level, so closing the switch moves little
* charge into port 1.
xmhs hold_o cm vsn vss sg13_lv_nmos w=11u l=0.13u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u
xmhr vp park_h vsn vss sg13_lv_nmos w=11u l=0.13u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u
* same density as the vp diode, so both sense devices see the same Vds
xmhd hold_o hold_o vdd vdd sg13_lv_pmos w=19.25u l=0.2u ng=4 as=5.101p ad=3.658p ps=31u pd=20.77u
xmhm vp hold_i vdd vdd sg13_lv_pmos w=19.25u l=0.2u ng=4 as=5.101p ad=3.658p ps=31u pd=20.77u
* Park is held on 1 pF in transmit mode. The turn-on disturbs the string for
* tens of nanoseconds, and the drains must return to the level that they
* left. The 100 kohm only defines the node at DC.
xmph park_h en park vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrph park park_h vss rppd w=0.5u l=194.3u
xcph park_h vss cap_cmim w=25.82u l=25.82u

* Drain park in receive mode
* 1.5 kohm in series keeps the parked drain close to the running one as
* port 1 sees it, at every corner.
xrpk_p d_p k_p vss rppd w=1u l=5.533u
xrpk_n d_n k_n vss rppd w=1u l=5.533u
xpkn_p k_p txb park vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpkn_n k_n txb park vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpkp_p k_p en park vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xpkp_n k_n en park vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* Output coupling
* 5 pF each, 106 ohm at 300 MHz
xcc_p x_p d_p cap_cmim w=57.74u l=57.74u
xcc_n x_n d_n cap_cmim w=57.74u l=57.74u

* Termination switch
* The series switch joins the driver in transmit mode and the receive switch
* joins the parked drain in receive mode. Both are open for 4 to 7 ns at
* each mode change, so the drains settle while the coupling capacitors float.
xmsw_p x_p swg out_p vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmsw_n x_n swg out_n vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmrx_p x_p bal out_p vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrx_n x_n bal out_n vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Port 1 termination
* 103 ohm, with the driver or its receive stand-in 100 ohm. 8u wide so that
* the contacts give under a tenth of it and the body's spread sets the value.
xrt out_p out_n vss rppd w=8u l=2.902u

* Receive leg
* 8 kohm and 0.12 pF each side add what the off drain lacks against the
* running one, so port 1 reads the same in both modes.
xcsh_p out_p c_p cap_cmim w=8.944u l=8.944u
xcsh_n out_n c_n cap_cmim w=8.944u l=8.944u
xrsh_p out_p c_p vss rppd w=0.5u l=15.3u
xrsh_n out_n c_n vss rppd w=0.5u l=15.3u
xmsh c_p bal c_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Wire loads
xcw_outp out_p vss cparasitic c=20f
xcw_outn out_n vss cparasitic c=20f
xcw_xp x_p vss cparasitic c=10f
xcw_xn x_n vss cparasitic c=10f
xcw_dp d_p vss cparasitic c=20f
xcw_dn d_n vss cparasitic c=20f
xcw_vp vp vss cparasitic c=20f
.ends tx_driver_core
