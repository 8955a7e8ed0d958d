* Phase trim sweep
.param flo=2.3e9
.csparam floc={flo}

* supplies and bias
vdd vdd 0 {vdd}
vddrx vddrx 0 {vdd}
iib vdd ib_div 100u
iibrx vddrx ib_rx 100u

* 2xLO from 50 ohm, 0 dBm available
vlo src 0 sin(0 0.632 {2*flo})
rsrc src lo2x 50

xdiv lo2x ib_div ci_p ci_n cq_p cq_n vbn vdd 0 quad_div
xcore ci_p ci_n cq_p cq_n vbn ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5
+ rf_p rf_n ifi_p ifi_n ifq_p ifq_n vdd 0 lo_mix_core

* passive network stand-in
rrf1 rf_p mix 50
rrf2 rf_n mix 50
rif1 ifi_p mix 50
rif2 ifi_n mix 50
rif3 ifq_p mix 50
rif4 ifq_n mix 50
cmix mix 0 10p

* V_MIX from the RX amplifier
* The resistors across the inductors damp the ring that they otherwise make
* with the network.
lmp mix in_p 10u
lmn mix in_n 10u
rmp mix in_p 1k
rmn mix in_n 1k
xrx in_p in_n rxif_p rxif_n 0 ib_rx vddrx 0 rx_amp
rload rxif_p rxif_n 1k
cload rxif_p rxif_n 0.5p

* code schedule, both banks from 0 to 63
.include $ROOT/benches/phase_codes.inc

* start the divider with a short kick
ikick 0 ci_p pulse(0 300u 50p 20p 20p 150p 1)

* Each driver's phase is read against its own divider output, so that both
* banks can step together.
* Integrate with the trapezoidal rule, 10 ps steps and a little damping
* (xmu 0.45). Against a 1 ps run at tt, gear with 7 ps steps put single steps
* up to 0.02 deg off, and the undamped rule let the phase wander by 0.04 deg at
* ff, -40 C and 1.32 V.
.options method=trap reltol=1e-3 xmu=0.45

.control
save v(xcore.lo_i_p) v(xcore.lo_i_n) v(xcore.lo_q_p) v(xcore.lo_q_n) v(ci_p) v(ci_n) v(cq_p) v(cq_n) v(code_i) v(code_q)
tran 10p $&tstopc 0 10p
let flo = 0 * v(code_i) + $&floc
let lo_i = v(xcore.lo_i_p) - v(xcore.lo_i_n)
let lo_q = v(xcore.lo_q_p) - v(xcore.lo_q_n)
let ref_i = v(ci_p) - v(ci_n)
let ref_q = v(cq_p) - v(cq_n)
let code_i = v(code_i)
let code_q = v(code_q)
set wr_singlescale
set wr_vecnames
wrdata phase.dat flo lo_i lo_q ref_i ref_q code_i code_q
echo "phase data written"
.endc
.end
