* TX IF driver
.subckt tx_driver in_p in_n out_p out_n tx_en ib_tx vdd vss

* Bias reference
* 25 uA/um at 100 uA, the density of the input pair
xmref ib_tx ib_tx vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* Mode inverters
xinv1_n txb tx_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv1_p txb tx_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sized to hold the cascode gates, 2 pF of decoupling below
xinv2_n en txb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xinv2_p en txb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xcen en vss cap_cmim w=36.5u l=36.5u

* Input coupling
* 2 pF against about 0.25 pF of gate keeps 89 % of the input
xcin_p in_p g_p cap_cmim w=36.5u l=36.5u
xcin_n in_n g_n cap_cmim w=36.5u l=36.5u
* 20 kohm, corner below 5 MHz
xrg_p ib_tx g_p vss rppd w=0.5u l=38u
xrg_n ib_tx g_n vss rppd w=0.5u l=38u

* Transconductor
* 4 mA each at the reference density
xm5_p s_p g_p vss vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=183u pd=172u
xm5_n s_n g_n vss vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=183u pd=172u
* Cascodes switched by the mode, off in receive mode
xm6_p d_p en s_p vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=183u pd=172u
xm6_n d_n en s_n vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=183u pd=172u

* Loads
* 100 ohm drops 0.4 V and stays across port 1 through the coupling in both modes
xrl_p vdd d_p vss rppd w=8u l=2.85u
xrl_n vdd d_n vss rppd w=8u l=2.85u

* Output coupling
* 8 pF each
xcout_p d_p out_p cap_cmim w=73u l=73u
xcout_n d_n out_n cap_cmim w=73u l=73u

* Port 1 termination
* The switch is held on in transmit mode as well. Port 1 then stays near
* 100 ohm in both modes, which the hybrid's match and isolation assume, at the
* cost of half the driver's current.
xrt_p out_p t_p vss rppd w=8u l=1.3u
xrt_n out_n t_n vss rppd w=8u l=1.3u
xmsw t_p vdd t_n vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* Wire loads
xcw_outp out_p vss cparasitic c=20f
xcw_outn out_n vss cparasitic c=20f
xcw_dp d_p vss cparasitic c=20f
xcw_dn d_n vss cparasitic c=20f
.ends tx_driver
