* keelmix top cell
.subckt keelmix lo2x rf_p rf_n rxif_p rxif_n txif_p txif_n tx_en
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ ib_div ib_rx ib_tx vdd vss

* LO generation
xdiv lo2x ib_div ci_p ci_n cq_p cq_n vbn vdd vss quad_div

* drawn core, drivers and mixers
xcore ci_p ci_n cq_p cq_n vbn
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ rf_p rf_n ifi_p ifi_n ifq_p ifq_n vdd vss lo_mix_core

* IF quadrature hybrid
xhyb p1_p p1_n ifi_p ifi_n ifq_p ifq_n p4_p p4_n vss if_hybrid

* IF ports
xrx p4_p p4_n rxif_p rxif_n tx_en ib_rx vdd vss rx_amp
xtx txif_p txif_n p1_p p1_n tx_en ib_tx vdd vss tx_driver

* core to hybrid routing, about 150 um each
xwi1 ifi_p vss cparasitic c=25f
xwi2 ifi_n vss cparasitic c=25f
xwq1 ifq_p vss cparasitic c=25f
xwq2 ifq_n vss cparasitic c=25f

* hybrid to IF blocks, about 100 um each
xw11 p1_p vss cparasitic c=15f
xw12 p1_n vss cparasitic c=15f
xw41 p4_p vss cparasitic c=15f
xw42 p4_n vss cparasitic c=15f

* RF pins to core
xwr1 rf_p vss cparasitic c=20f
xwr2 rf_n vss cparasitic c=20f
.ends keelmix
