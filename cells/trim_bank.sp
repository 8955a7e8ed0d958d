* Phase trim bank
.subckt trim_bank node t0 t1 t2 t3 t4 t5 vdd vss

* Each unit has six 1.5u switch fingers. Their off capacitance in series
* with the unit sets the step.
* Each unit also has one 0.15u/0.5u pull-up finger, on only while its bit is
* off, which holds the released bottom plate near vdd. A floating plate kept
* a voltage set by the code history, and the carry steps followed it. The
* finger is weak so that the plate still floats at the LO frequency.
* Bits 1 to 5 are drawn as two equal halves far apart in the layout, so each
* half has its own switch, pull-up and bottom plate.

* bit 0
xs0 b0 t0 vss vss sg13_lv_nmos w=9u l=0.13u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u
xp0 b0 t0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc0_0 node b0 cap_cmim w=1.14u l=1.145u

* bit 1
xs1a b1a t1 vss vss sg13_lv_nmos w=9u l=0.13u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u
xp1a b1a t1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1a_0 node b1a cap_cmim w=1.14u l=1.145u
xs1b b1b t1 vss vss sg13_lv_nmos w=9u l=0.13u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u
xp1b b1b t1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1b_0 node b1b cap_cmim w=1.14u l=1.145u

* bit 2
xs2a b2a t2 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 as=3.87p ad=3.42p ps=26.16u pd=22.56u
xp2a b2a t2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
xc2a_0 node b2a cap_cmim w=1.14u l=1.145u
xc2a_1 node b2a cap_cmim w=1.14u l=1.145u
xs2b b2b t2 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 as=3.87p ad=3.42p ps=26.16u pd=22.56u
xp2b b2b t2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
xc2b_0 node b2b cap_cmim w=1.14u l=1.145u
xc2b_1 node b2b cap_cmim w=1.14u l=1.145u

* bit 3
xs3a b3a t3 vss vss sg13_lv_nmos w=36u l=0.13u ng=24 as=7.29p ad=6.84p ps=48.72u pd=45.12u
xp3a b3a t3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xc3a_0 node b3a cap_cmim w=1.14u l=1.145u
xc3a_1 node b3a cap_cmim w=1.14u l=1.145u
xc3a_2 node b3a cap_cmim w=1.14u l=1.145u
xc3a_3 node b3a cap_cmim w=1.14u l=1.145u
xs3b b3b t3 vss vss sg13_lv_nmos w=36u l=0.13u ng=24 as=7.29p ad=6.84p ps=48.72u pd=45.12u
xp3b b3b t3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xc3b_0 node b3b cap_cmim w=1.14u l=1.145u
xc3b_1 node b3b cap_cmim w=1.14u l=1.145u
xc3b_2 node b3b cap_cmim w=1.14u l=1.145u
xc3b_3 node b3b cap_cmim w=1.14u l=1.145u

* bit 4
xs4a b4a t4 vss vss sg13_lv_nmos w=72u l=0.13u ng=48 as=14.13p ad=13.68p ps=93.84u pd=90.24u
xp4a b4a t4 vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
xc4a_0 node b4a cap_cmim w=1.14u l=1.145u
xc4a_1 node b4a cap_cmim w=1.14u l=1.145u
xc4a_2 node b4a cap_cmim w=1.14u l=1.145u
xc4a_3 node b4a cap_cmim w=1.14u l=1.145u
xc4a_4 node b4a cap_cmim w=1.14u l=1.145u
xc4a_5 node b4a cap_cmim w=1.14u l=1.145u
xc4a_6 node b4a cap_cmim w=1.14u l=1.145u
xc4a_7 node b4a cap_cmim w=1.14u l=1.145u
xs4b b4b t4 vss vss sg13_lv_nmos w=72u l=0.13u ng=48 as=14.13p ad=13.68p ps=93.84u pd=90.24u
xp4b b4b t4 vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
xc4b_0 node b4b cap_cmim w=1.14u l=1.145u
xc4b_1 node b4b cap_cmim w=1.14u l=1.145u
xc4b_2 node b4b cap_cmim w=1.14u l=1.145u
xc4b_3 node b4b cap_cmim w=1.14u l=1.145u
xc4b_4 node b4b cap_cmim w=1.14u l=1.145u
xc4b_5 node b4b cap_cmim w=1.14u l=1.145u
xc4b_6 node b4b cap_cmim w=1.14u l=1.145u
xc4b_7 node b4b cap_cmim w=1.14u l=1.145u

* bit 5
xs5a b5a t5 vss vss sg13_lv_nmos w=144u l=0.13u ng=96 as=27.81p ad=27.36p ps=184.08u pd=180.48u
xp5a b5a t5 vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
xc5a_0 node b5a cap_cmim w=1.14u l=1.145u
xc5a_1 node b5a cap_cmim w=1.14u l=1.145u
xc5a_2 node b5a cap_cmim w=1.14u l=1.145u
xc5a_3 node b5a cap_cmim w=1.14u l=1.145u
xc5a_4 node b5a cap_cmim w=1.14u l=1.145u
xc5a_5 node b5a cap_cmim w=1.14u l=1.145u
xc5a_6 node b5a cap_cmim w=1.14u l=1.145u
xc5a_7 node b5a cap_cmim w=1.14u l=1.145u
xc5a_8 node b5a cap_cmim w=1.14u l=1.145u
xc5a_9 node b5a cap_cmim w=1.14u l=1.145u
xc5a_10 node b5a cap_cmim w=1.14u l=1.145u
xc5a_11 node b5a cap_cmim w=1.14u l=1.145u
xc5a_12 node b5a cap_cmim w=1.14u l=1.145u
xc5a_13 node b5a cap_cmim w=1.14u l=1.145u
xc5a_14 node b5a cap_cmim w=1.14u l=1.145u
xc5a_15 node b5a cap_cmim w=1.14u l=1.145u
xs5b b5b t5 vss vss sg13_lv_nmos w=144u l=0.13u ng=96 as=27.81p ad=27.36p ps=184.08u pd=180.48u
xp5b b5b t5 vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
xc5b_0 node b5b cap_cmim w=1.14u l=1.145u
xc5b_1 node b5b cap_cmim w=1.14u l=1.145u
xc5b_2 node b5b cap_cmim w=1.14u l=1.145u
xc5b_3 node b5b cap_cmim w=1.14u l=1.145u
xc5b_4 node b5b cap_cmim w=1.14u l=1.145u
xc5b_5 node b5b cap_cmim w=1.14u l=1.145u
xc5b_6 node b5b cap_cmim w=1.14u l=1.145u
xc5b_7 node b5b cap_cmim w=1.14u l=1.145u
xc5b_8 node b5b cap_cmim w=1.14u l=1.145u
xc5b_9 node b5b cap_cmim w=1.14u l=1.145u
xc5b_10 node b5b cap_cmim w=1.14u l=1.145u
xc5b_11 node b5b cap_cmim w=1.14u l=1.145u
xc5b_12 node b5b cap_cmim w=1.14u l=1.145u
xc5b_13 node b5b cap_cmim w=1.14u l=1.145u
xc5b_14 node b5b cap_cmim w=1.14u l=1.145u
xc5b_15 node b5b cap_cmim w=1.14u l=1.145u

.ends trim_bank
