* LO driver
.include trim_bank.sp
.subckt lo_driver in_p in_n out_p out_n t0 t1 t2 t3 t4 t5 vbn vdd vss

* CML to CMOS, c_p in phase with in_n
* The pre-inverter turns it back, so out_p stays in phase with in_p.
* 12u pair, low overdrive leaves the tail its headroom at 1.08 V
xcp1 dp in_n tp vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xcp2 c_p in_p tp vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
* wide mirror, its low source-gate voltage leaves the pair headroom at 1.08 V
xcp3 dp dp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xcp4 c_p dp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
* stacked tail, about 0.5 mA at tt
* The stage drives only the pre-inverter's gate. More current raised its swing
* but loaded the divider, whose swing then fell at ss and 105 C.
* Two 22u/0.13u in series carry the current of one 12u/0.13u device and track
* the 0.13u reference, with nearly four times its gate area, so the stage's
* delay follows less of their threshold mismatch.
xcp5 tp vbn fp vss sg13_lv_nmos w=22u l=0.13u ng=8 as=5.005p ad=4.18p ps=31.14u pd=25.04u
xcp6 fp vbn vss vss sg13_lv_nmos w=22u l=0.13u ng=8 as=5.005p ad=4.18p ps=31.14u pd=25.04u

* CML to CMOS, c_n in phase with in_p
xcn1 dn in_p tn vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xcn2 c_n in_n tn vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xcn3 dn dn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xcn4 c_n dn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xcn5 tn vbn fn vss sg13_lv_nmos w=22u l=0.13u ng=8 as=5.005p ad=4.18p ps=31.14u pd=25.04u
xcn6 fn vbn vss vss sg13_lv_nmos w=22u l=0.13u ng=8 as=5.005p ad=4.18p ps=31.14u pd=25.04u

* mirror output level
* 10 kohm to the diode node keeps each mirror output centred in its swing
xrd1 c_p dp vss rppd w=0.5u l=20u
xrd2 c_n dn vss rppd w=0.5u l=20u

* coupling to the pre-inverters
* 0.5 pF against about 60 fF of gate and plate
xcc1 c_p g_p cap_cmim w=18.26u l=18.26u
xcc2 c_n g_n cap_cmim w=18.26u l=18.26u

* self-biased pre-inverters
* At ss, -40 C and 1.08 V the two thresholds add up to about the supply, so
* a self-biased inverter has little gain at 2.3 GHz. A small one ahead of the
* trim-node driver swings near rail to rail there, and the driver then
* switches fully. Its width keeps the code-63 duty at 47 % or more at ss and
* 105 C, where 8u/12u read 41 %.
* 0.15u and 0.18u: the kit's 2 nm length mismatch moves the delay less, and
* the threshold stays within 30 mV of the 0.13u driver's.
xia1n h_p g_p vss vss sg13_lv_nmos w=18.4u l=0.15u ng=8 as=4.186p ad=3.496p ps=26.64u pd=21.44u
xia1p h_p g_p vdd vdd sg13_lv_pmos w=33u l=0.18u ng=11 as=6.72p ad=6.72p ps=40.48u pd=40.48u
xia2n h_n g_n vss vss sg13_lv_nmos w=18.4u l=0.15u ng=8 as=4.186p ad=3.496p ps=26.64u pd=21.44u
xia2p h_n g_n vdd vdd sg13_lv_pmos w=33u l=0.18u ng=11 as=6.72p ad=6.72p ps=40.48u pd=40.48u
* 10 kohm from each output to its own input, small against the input swing
xrf1 h_p g_p vss rppd w=0.5u l=20u
xrf2 h_n g_n vss rppd w=0.5u l=20u

* trim-node drivers
* About 100 ohm of rppd between each driver and its trim node carries much of
* the step, which then drifts little with temperature and supply.
* 24u/36u: the step at slow stays near 0.2 deg, and the range at fast above 4 deg.
xi1n a_n h_p vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xi1p a_n h_p vdd vdd sg13_lv_pmos w=36u l=0.13u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
xi2n a_p h_n vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xi2p a_p h_n vdd vdd sg13_lv_pmos w=36u l=0.13u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
xrs1 a_n k_n vss rppd w=4u l=1.5u
xrs2 a_p k_p vss rppd w=4u l=1.5u
xbank_n k_n t0 t1 t2 t3 t4 t5 vdd vss trim_bank
xbank_p k_p t0 t1 t2 t3 t4 t5 vdd vss trim_bank

* second inverters
* fan-out about 2.4 into the output stage
xi3n m_p k_n vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xi3p m_p k_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xi4n m_n k_p vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xi4p m_n k_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
* weak back-to-back pair, 1/5 of the stage
xx1n m_n m_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xx1p m_n m_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xx2n m_p m_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xx2p m_p m_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* output inverters
* 24u/48u drives one mixer's gates, the largest load on the line
xi5n out_n m_p vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xi5p out_n m_p vdd vdd sg13_lv_pmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u
xi6n out_p m_n vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xi6p out_p m_n vdd vdd sg13_lv_pmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u
* back-to-back pair across the outputs, 1/6 of the stage
xx3n out_p out_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xx3p out_p out_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xx4n out_n out_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xx4p out_n out_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends lo_driver
