* LO driver
.include trim_bank.sp
.subckt lo_driver in_p in_n out_p out_n t0 t1 t2 t3 t4 t5 vbn vdd vss

* CML to CMOS, c_p in phase with in_p
* 12u pair, low overdrive leaves the tail its headroom at 1.08 V
xcp1 dp in_p tp vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xcp2 c_p in_n tp vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
* wide mirror, its low source-gate voltage leaves the pair headroom at 1.08 V
xcp3 dp dp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xcp4 c_p dp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
* 10x reference, 1 mA, stays in strong inversion at 1.08 V and -40 C.
* 0.8 mA raised the step at slow by 16 %.
xcp5 tp vbn vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u

* CML to CMOS, c_n in phase with in_n
xcn1 dn in_n tn vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xcn2 c_n in_p tn vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xcn3 dn dn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xcn4 c_n dn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xcn5 tn vbn vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u

* mirror output level
* 10 kohm to the diode node keeps each mirror output centred in its swing
xrd1 c_p dp vss rppd w=0.5u l=20u
xrd2 c_n dn vss rppd w=0.5u l=20u

* coupling to the trim-node inverters
* 0.5 pF against about 0.15 pF of inverter gate
xcc1 c_p g_p cap_cmim w=18.26u l=18.26u
xcc2 c_n g_n cap_cmim w=18.26u l=18.26u

* inverter self-bias
* The coupling capacitor blocks the mirror's DC imbalance. Biasing the inverter
* straight from the mirror output left it 0.1 V off its threshold at slow and
* fast (55 and 44 % duty). 10 kohm also keeps the feedback current small
* against the input swing, so that it does not slow the trim-node edges.
xrf1 k_n g_p vss rppd w=0.5u l=20u
xrf2 k_p g_n vss rppd w=0.5u l=20u

* first full-swing inverters, trim nodes
* About 100 ohm of rppd between each inverter and its trim node carries much
* of the step. The step at slow is then 2.2 times the step of the ff process at
* 27 C and 1.2 V, against 2.5 times with the inverter alone.
xi1n a_n g_p vss vss sg13_lv_nmos w=36u l=0.13u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
xi1p a_n g_p vdd vdd sg13_lv_pmos w=54u l=0.13u ng=18 as=11.16p ad=10.26p ps=67.44u pd=60.84u
xi2n a_p g_n vss vss sg13_lv_nmos w=36u l=0.13u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
xi2p a_p g_n vdd vdd sg13_lv_pmos w=54u l=0.13u ng=18 as=11.16p ad=10.26p ps=67.44u pd=60.84u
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
