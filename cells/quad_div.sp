* Quadrature divide-by-two
.subckt quad_div lo2x ib_div i_p i_n q_p q_n vbn vdd vss

* bias reference
* 2u diode, vbn near 0.7 V at typical
xref vbn vbn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* 2 kohm lifts the buffer gates 0.2 V above vbn so that the buffer tail stays saturated
xrlift ib_div vbn vss rppd w=0.5u l=3.6u
* 0.6 pF keeps clock ripple off the mirrors in the LO drivers
xcvbn vbn vss cap_cmim w=20u l=20u

* input termination and coupling
* 50 ohm to vss, matched to the source
xrterm lo2x vss vss rppd w=4u l=0.5u
* 0.3 pF and 5 kohm put the high-pass corner near 100 MHz
xcin lo2x bp cap_cmim w=14u l=14u
xrbp ib_div bp vss rppd w=0.5u l=10u
xrbn ib_div bn vss rppd w=0.5u l=10u
* AC ground for the unused input
xcbn bn vss cap_cmim w=14u l=14u

* first buffer stage
* wide pair, low overdrive against the 0.32 V peak that 0 dBm gives across 50 ohm
xbin1 bx_n bp bt vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xbin2 bx_p bn bt vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* 6x reference, 0.6 mA
xbtail bt vbn vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
* 1 kohm loads
xrbl1 vdd bx_p vss rppd w=1u l=3.5u
xrbl2 vdd bx_n vss rppd w=1u l=3.5u

* second buffer stage
* The second stage restores the balance that the single-ended input loses on the tail capacitance. With one stage the two clock phases differ by about 30 % in amplitude and the divider alone is 1 to 2 deg off quadrature.
xbin3 bo_n bx_p bu vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xbin4 bo_p bx_n bu vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
* 8x reference, 0.8 mA
xbtail2 bu vbn vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* 750 ohm loads
* The first cut's 800 and 600 ohm left less than 6 dB of input margin at fast,
* at ss and 105 C, and at ss with bcs passives.
xrbl3 vdd bo_p vss rppd w=1u l=2.6u
xrbl4 vdd bo_n vss rppd w=1u l=2.6u
xcwb1 bo_p vss cparasitic c=10f
xcwb2 bo_n vss cparasitic c=10f

* clock coupling to the latch tails
* 0.2 pF against about 30 fF of gate
xcck1 bo_p ck_p cap_cmim w=11.5u l=11.5u
xcck2 bo_n ck_n cap_cmim w=11.5u l=11.5u
* the clock gates rest at vbn
xrck1 vbn ck_p vss rppd w=0.5u l=10u
xrck2 vbn ck_n vss rppd w=0.5u l=10u

* latch I, transparent on ck_p
* tracking pair
xa1 i_n q_n sat vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xa2 i_p q_p sat vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* hold pair wider than the tracking pair, so that the latch regenerates from a symmetric start
xa3 i_n i_p sah vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xa4 i_p i_n sah vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
* Clock devices are the tails, 5x reference at rest. There is no tail current source because three devices in series have no headroom at 1.08 V and -40 C.
xa5 sat ck_p vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xa6 sah ck_n vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
* 500 ohm loads, about 0.45 V swing
xril1 vdd i_p vss rppd w=1u l=1.7u
xril2 vdd i_n vss rppd w=1u l=1.7u

* latch Q, transparent on ck_n
xb1 q_n i_p sbt vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xb2 q_p i_n sbt vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xb3 q_n q_p sbh vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xb4 q_p q_n sbh vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xb5 sbt ck_n vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xb6 sbh ck_p vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xrql1 vdd q_p vss rppd w=1u l=1.7u
xrql2 vdd q_n vss rppd w=1u l=1.7u

* route to the drawn core, about 200 um each
* The latches need this load at fast. Without it they free-run too fast for a
* 4.0 GHz input and the divider does not start from a supply ramp.
xcr1 i_p vss cparasitic c=30f
xcr2 i_n vss cparasitic c=30f
xcr3 q_p vss cparasitic c=30f
xcr4 q_n vss cparasitic c=30f
.ends quad_div
