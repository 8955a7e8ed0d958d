* Phase trim sweep
.param flo=2.3e9
.csparam vddc={vdd}

* supply and bias
vdd vdd 0 {vdd}
iib vdd ib_div 100u

* 2xLO from 50 ohm, 0 dBm available
vlo src 0 sin(0 0.632 {2*flo})
rsrc src lo2x 50

xdiv lo2x ib_div ci_p ci_n cq_p cq_n vbn vdd 0 quad_div
xcore ci_p ci_n cq_p cq_n vbn ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5
+ rf_p rf_n ifi_p ifi_n ifq_p ifq_n vdd 0 lo_mix_core

* passive network stand-in at V_MIX
vmix mix 0 0.3
rrf1 rf_p mix 50
rrf2 rf_n mix 50
rif1 ifi_p mix 50
rif2 ifi_n mix 50
rif3 ifq_p mix 50
rif4 ifq_n mix 50

* code schedule, d = -63 to +63
.include $ROOT/benches/phase_codes.inc

* start the divider with I high and Q low
.ic v(ci_p)={vdd} v(ci_n)={vdd-0.4} v(cq_p)={vdd-0.4} v(cq_n)={vdd}

.options method=gear reltol=1e-4
.save v(vdd) v(xcore.lo_i_p) v(xcore.lo_q_p) v(dcode)
.tran 2p 196.5n 0 2p

.control
run
set wr_singlescale
set wr_vecnames
wrdata phase.dat v(vdd) v(xcore.lo_i_p) v(xcore.lo_q_p) v(dcode)
echo "phase data written"
.endc
.end
