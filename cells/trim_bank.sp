* Phase trim bank

* Units sit in groups of adjacent units that share one bottom plate, and
* every group has its own switch and pull-up below it. The plate wiring of a
* group then grows with its units, and no plate runs beside another. Plate
* lines shared along the whole row coupled 9 to 25 fF between bits, against
* 2 fF units, and made each step depend on the other bits.
* Per unit: a 7.2u switch in four 1.8u fingers, whose off capacitance in
* series with the unit sets the step (9u left the range at 3.93 deg at ff,
* 27 C, 1.2 V and LO 2.0 GHz on the drawn core); a
* 0.15u/0.5u pull-up finger, on only while the bit is off, that holds the
* released plate near vdd, as a floating plate kept a voltage set by the code
* history; and the smallest MIM that meets the area rule.
.subckt trim_bank node t0 t1 t2 t3 t4 t5 vdd vss

* bit 0, one unit at the centre
xs0_0 b0_0 t0 vss vss sg13_lv_nmos w=7.2u l=0.13u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
xp0_0 b0_0 t0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc0_0_0 node b0_0 cap_cmim w=1.14u l=1.145u

* bit 1, two groups of one unit, one in each half of the bank
xs1_0 b1_0 t1 vss vss sg13_lv_nmos w=7.2u l=0.13u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
xp1_0 b1_0 t1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1_0_0 node b1_0 cap_cmim w=1.14u l=1.145u
xs1_1 b1_1 t1 vss vss sg13_lv_nmos w=7.2u l=0.13u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
xp1_1 b1_1 t1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1_1_0 node b1_1 cap_cmim w=1.14u l=1.145u

* bit 2, four groups of one unit, two in each half of the bank
xs2_0 b2_0 t2 vss vss sg13_lv_nmos w=7.2u l=0.13u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
xp2_0 b2_0 t2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2_0_0 node b2_0 cap_cmim w=1.14u l=1.145u
xs2_1 b2_1 t2 vss vss sg13_lv_nmos w=7.2u l=0.13u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
xp2_1 b2_1 t2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2_1_0 node b2_1 cap_cmim w=1.14u l=1.145u
xs2_2 b2_2 t2 vss vss sg13_lv_nmos w=7.2u l=0.13u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
xp2_2 b2_2 t2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2_2_0 node b2_2 cap_cmim w=1.14u l=1.145u
xs2_3 b2_3 t2 vss vss sg13_lv_nmos w=7.2u l=0.13u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
xp2_3 b2_3 t2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2_3_0 node b2_3 cap_cmim w=1.14u l=1.145u

* bit 3, four groups of two units, two in each half of the bank
xs3_0 b3_0 t3 vss vss sg13_lv_nmos w=14.4u l=0.13u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u
xp3_0 b3_0 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
xc3_0_0 node b3_0 cap_cmim w=1.14u l=1.145u
xc3_0_1 node b3_0 cap_cmim w=1.14u l=1.145u
xs3_1 b3_1 t3 vss vss sg13_lv_nmos w=14.4u l=0.13u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u
xp3_1 b3_1 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
xc3_1_0 node b3_1 cap_cmim w=1.14u l=1.145u
xc3_1_1 node b3_1 cap_cmim w=1.14u l=1.145u
xs3_2 b3_2 t3 vss vss sg13_lv_nmos w=14.4u l=0.13u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u
xp3_2 b3_2 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
xc3_2_0 node b3_2 cap_cmim w=1.14u l=1.145u
xc3_2_1 node b3_2 cap_cmim w=1.14u l=1.145u
xs3_3 b3_3 t3 vss vss sg13_lv_nmos w=14.4u l=0.13u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u
xp3_3 b3_3 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
xc3_3_0 node b3_3 cap_cmim w=1.14u l=1.145u
xc3_3_1 node b3_3 cap_cmim w=1.14u l=1.145u

* bit 4, four groups of four units, two in each half of the bank
xs4_0 b4_0 t4 vss vss sg13_lv_nmos w=28.8u l=0.13u ng=16 as=6.012p ad=5.472p ps=39.08u pd=34.88u
xp4_0 b4_0 t4 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xc4_0_0 node b4_0 cap_cmim w=1.14u l=1.145u
xc4_0_1 node b4_0 cap_cmim w=1.14u l=1.145u
xc4_0_2 node b4_0 cap_cmim w=1.14u l=1.145u
xc4_0_3 node b4_0 cap_cmim w=1.14u l=1.145u
xs4_1 b4_1 t4 vss vss sg13_lv_nmos w=28.8u l=0.13u ng=16 as=6.012p ad=5.472p ps=39.08u pd=34.88u
xp4_1 b4_1 t4 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xc4_1_0 node b4_1 cap_cmim w=1.14u l=1.145u
xc4_1_1 node b4_1 cap_cmim w=1.14u l=1.145u
xc4_1_2 node b4_1 cap_cmim w=1.14u l=1.145u
xc4_1_3 node b4_1 cap_cmim w=1.14u l=1.145u
xs4_2 b4_2 t4 vss vss sg13_lv_nmos w=28.8u l=0.13u ng=16 as=6.012p ad=5.472p ps=39.08u pd=34.88u
xp4_2 b4_2 t4 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xc4_2_0 node b4_2 cap_cmim w=1.14u l=1.145u
xc4_2_1 node b4_2 cap_cmim w=1.14u l=1.145u
xc4_2_2 node b4_2 cap_cmim w=1.14u l=1.145u
xc4_2_3 node b4_2 cap_cmim w=1.14u l=1.145u
xs4_3 b4_3 t4 vss vss sg13_lv_nmos w=28.8u l=0.13u ng=16 as=6.012p ad=5.472p ps=39.08u pd=34.88u
xp4_3 b4_3 t4 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xc4_3_0 node b4_3 cap_cmim w=1.14u l=1.145u
xc4_3_1 node b4_3 cap_cmim w=1.14u l=1.145u
xc4_3_2 node b4_3 cap_cmim w=1.14u l=1.145u
xc4_3_3 node b4_3 cap_cmim w=1.14u l=1.145u

* bit 5, four groups of eight units, two in each half of the bank
xs5_0 b5_0 t5 vss vss sg13_lv_nmos w=57.6u l=0.13u ng=32 as=11.48p ad=10.94p ps=73.96u pd=69.76u
xp5_0 b5_0 t5 vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
xc5_0_0 node b5_0 cap_cmim w=1.14u l=1.145u
xc5_0_1 node b5_0 cap_cmim w=1.14u l=1.145u
xc5_0_2 node b5_0 cap_cmim w=1.14u l=1.145u
xc5_0_3 node b5_0 cap_cmim w=1.14u l=1.145u
xc5_0_4 node b5_0 cap_cmim w=1.14u l=1.145u
xc5_0_5 node b5_0 cap_cmim w=1.14u l=1.145u
xc5_0_6 node b5_0 cap_cmim w=1.14u l=1.145u
xc5_0_7 node b5_0 cap_cmim w=1.14u l=1.145u
xs5_1 b5_1 t5 vss vss sg13_lv_nmos w=57.6u l=0.13u ng=32 as=11.48p ad=10.94p ps=73.96u pd=69.76u
xp5_1 b5_1 t5 vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
xc5_1_0 node b5_1 cap_cmim w=1.14u l=1.145u
xc5_1_1 node b5_1 cap_cmim w=1.14u l=1.145u
xc5_1_2 node b5_1 cap_cmim w=1.14u l=1.145u
xc5_1_3 node b5_1 cap_cmim w=1.14u l=1.145u
xc5_1_4 node b5_1 cap_cmim w=1.14u l=1.145u
xc5_1_5 node b5_1 cap_cmim w=1.14u l=1.145u
xc5_1_6 node b5_1 cap_cmim w=1.14u l=1.145u
xc5_1_7 node b5_1 cap_cmim w=1.14u l=1.145u
xs5_2 b5_2 t5 vss vss sg13_lv_nmos w=57.6u l=0.13u ng=32 as=11.48p ad=10.94p ps=73.96u pd=69.76u
xp5_2 b5_2 t5 vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
xc5_2_0 node b5_2 cap_cmim w=1.14u l=1.145u
xc5_2_1 node b5_2 cap_cmim w=1.14u l=1.145u
xc5_2_2 node b5_2 cap_cmim w=1.14u l=1.145u
xc5_2_3 node b5_2 cap_cmim w=1.14u l=1.145u
xc5_2_4 node b5_2 cap_cmim w=1.14u l=1.145u
xc5_2_5 node b5_2 cap_cmim w=1.14u l=1.145u
xc5_2_6 node b5_2 cap_cmim w=1.14u l=1.145u
xc5_2_7 node b5_2 cap_cmim w=1.14u l=1.145u
xs5_3 b5_3 t5 vss vss sg13_lv_nmos w=57.6u l=0.13u ng=32 as=11.48p ad=10.94p ps=73.96u pd=69.76u
xp5_3 b5_3 t5 vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
xc5_3_0 node b5_3 cap_cmim w=1.14u l=1.145u
xc5_3_1 node b5_3 cap_cmim w=1.14u l=1.145u
xc5_3_2 node b5_3 cap_cmim w=1.14u l=1.145u
xc5_3_3 node b5_3 cap_cmim w=1.14u l=1.145u
xc5_3_4 node b5_3 cap_cmim w=1.14u l=1.145u
xc5_3_5 node b5_3 cap_cmim w=1.14u l=1.145u
xc5_3_6 node b5_3 cap_cmim w=1.14u l=1.145u
xc5_3_7 node b5_3 cap_cmim w=1.14u l=1.145u

.ends trim_bank
