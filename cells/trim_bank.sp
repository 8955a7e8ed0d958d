* Phase trim bank
.subckt trim_bank node t0 t1 t2 t3 t4 t5 vss

* bit 0
* Each unit has two 1u switch fingers, so that the off capacitance scales with the bit.
* That off capacitance, in series with the unit, also trims the step to about 0.2 ps at typical.
xs0 b0 t0 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xc0_0 node b0 cap_cmim w=1.14u l=1.14u

* bit 1
xs1 b1 t1 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xc1_0 node b1 cap_cmim w=1.14u l=1.14u
xc1_1 node b1 cap_cmim w=1.14u l=1.14u

* bit 2
xs2 b2 t2 vss vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xc2_0 node b2 cap_cmim w=1.14u l=1.14u
xc2_1 node b2 cap_cmim w=1.14u l=1.14u
xc2_2 node b2 cap_cmim w=1.14u l=1.14u
xc2_3 node b2 cap_cmim w=1.14u l=1.14u

* bit 3
xs3 b3 t3 vss vss sg13_lv_nmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xc3_0 node b3 cap_cmim w=1.14u l=1.14u
xc3_1 node b3 cap_cmim w=1.14u l=1.14u
xc3_2 node b3 cap_cmim w=1.14u l=1.14u
xc3_3 node b3 cap_cmim w=1.14u l=1.14u
xc3_4 node b3 cap_cmim w=1.14u l=1.14u
xc3_5 node b3 cap_cmim w=1.14u l=1.14u
xc3_6 node b3 cap_cmim w=1.14u l=1.14u
xc3_7 node b3 cap_cmim w=1.14u l=1.14u

* bit 4
xs4 b4 t4 vss vss sg13_lv_nmos w=32u l=0.13u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xc4_0 node b4 cap_cmim w=1.14u l=1.14u
xc4_1 node b4 cap_cmim w=1.14u l=1.14u
xc4_2 node b4 cap_cmim w=1.14u l=1.14u
xc4_3 node b4 cap_cmim w=1.14u l=1.14u
xc4_4 node b4 cap_cmim w=1.14u l=1.14u
xc4_5 node b4 cap_cmim w=1.14u l=1.14u
xc4_6 node b4 cap_cmim w=1.14u l=1.14u
xc4_7 node b4 cap_cmim w=1.14u l=1.14u
xc4_8 node b4 cap_cmim w=1.14u l=1.14u
xc4_9 node b4 cap_cmim w=1.14u l=1.14u
xc4_10 node b4 cap_cmim w=1.14u l=1.14u
xc4_11 node b4 cap_cmim w=1.14u l=1.14u
xc4_12 node b4 cap_cmim w=1.14u l=1.14u
xc4_13 node b4 cap_cmim w=1.14u l=1.14u
xc4_14 node b4 cap_cmim w=1.14u l=1.14u
xc4_15 node b4 cap_cmim w=1.14u l=1.14u

* bit 5
xs5 b5 t5 vss vss sg13_lv_nmos w=64u l=0.13u ng=64 as=12.46p ad=12.16p ps=90.92u pd=88.32u
xc5_0 node b5 cap_cmim w=1.14u l=1.14u
xc5_1 node b5 cap_cmim w=1.14u l=1.14u
xc5_2 node b5 cap_cmim w=1.14u l=1.14u
xc5_3 node b5 cap_cmim w=1.14u l=1.14u
xc5_4 node b5 cap_cmim w=1.14u l=1.14u
xc5_5 node b5 cap_cmim w=1.14u l=1.14u
xc5_6 node b5 cap_cmim w=1.14u l=1.14u
xc5_7 node b5 cap_cmim w=1.14u l=1.14u
xc5_8 node b5 cap_cmim w=1.14u l=1.14u
xc5_9 node b5 cap_cmim w=1.14u l=1.14u
xc5_10 node b5 cap_cmim w=1.14u l=1.14u
xc5_11 node b5 cap_cmim w=1.14u l=1.14u
xc5_12 node b5 cap_cmim w=1.14u l=1.14u
xc5_13 node b5 cap_cmim w=1.14u l=1.14u
xc5_14 node b5 cap_cmim w=1.14u l=1.14u
xc5_15 node b5 cap_cmim w=1.14u l=1.14u
xc5_16 node b5 cap_cmim w=1.14u l=1.14u
xc5_17 node b5 cap_cmim w=1.14u l=1.14u
xc5_18 node b5 cap_cmim w=1.14u l=1.14u
xc5_19 node b5 cap_cmim w=1.14u l=1.14u
xc5_20 node b5 cap_cmim w=1.14u l=1.14u
xc5_21 node b5 cap_cmim w=1.14u l=1.14u
xc5_22 node b5 cap_cmim w=1.14u l=1.14u
xc5_23 node b5 cap_cmim w=1.14u l=1.14u
xc5_24 node b5 cap_cmim w=1.14u l=1.14u
xc5_25 node b5 cap_cmim w=1.14u l=1.14u
xc5_26 node b5 cap_cmim w=1.14u l=1.14u
xc5_27 node b5 cap_cmim w=1.14u l=1.14u
xc5_28 node b5 cap_cmim w=1.14u l=1.14u
xc5_29 node b5 cap_cmim w=1.14u l=1.14u
xc5_30 node b5 cap_cmim w=1.14u l=1.14u
xc5_31 node b5 cap_cmim w=1.14u l=1.14u

.ends trim_bank
