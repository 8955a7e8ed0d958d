* LO drivers and mixer pair
.include lo_driver.sp
.include mixer.sp
.subckt lo_mix_core ci_p ci_n cq_p cq_n vbn ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5 rf_p rf_n ifi_p ifi_n ifq_p ifq_n vdd vss

* I phase
xdrv_i ci_p ci_n lo_i_p lo_i_n ti0 ti1 ti2 ti3 ti4 ti5 vbn vdd vss lo_driver
xmix_i lo_i_p lo_i_n rf_p rf_n ifi_p ifi_n vdd vss mixer

* Q phase
xdrv_q cq_p cq_n lo_q_p lo_q_n tq0 tq1 tq2 tq3 tq4 tq5 vbn vdd vss lo_driver
xmix_q lo_q_p lo_q_n rf_p rf_n ifq_p ifq_n vdd vss mixer

.ends lo_mix_core
