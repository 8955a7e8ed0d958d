* LO drivers and mixer pair
.include lo_driver.sp
.include mixer.sp
.subckt lo_mix_core ci_p ci_n cq_p cq_n vbn ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5 rf_p rf_n ifi_p ifi_n ifq_p ifq_n vdd vss

* CML lines from the divider
xcw1 ci_p vss cparasitic c=30f
xcw2 ci_n vss cparasitic c=30f
xcw3 cq_p vss cparasitic c=30f
xcw4 cq_n vss cparasitic c=30f

* I phase
xdrv_i ci_p ci_n lo_i_p lo_i_n ti0 ti1 ti2 ti3 ti4 ti5 vbn vdd vss lo_driver
xmix_i lo_i_p lo_i_n rf_p rf_n ifi_p ifi_n vdd vss mixer

* Q phase
xdrv_q cq_p cq_n lo_q_p lo_q_n tq0 tq1 tq2 tq3 tq4 tq5 vbn vdd vss lo_driver
xmix_q lo_q_p lo_q_n rf_p rf_n ifq_p ifq_n vdd vss mixer

* LO lines to the mixer gates
xcw5 lo_i_p vss cparasitic c=40f
xcw6 lo_i_n vss cparasitic c=40f
xcw7 lo_q_p vss cparasitic c=40f
xcw8 lo_q_n vss cparasitic c=40f
.ends lo_mix_core
