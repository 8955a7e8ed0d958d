* LO core I/Q skew
.param flo=2.3e9
.param wlo={2 * 3.14159265358979 * flo}
.param start=0.1n
.csparam floc={flo}

* supply and tail bias, as quad_div's reference gives it
vdd vdd 0 {vdd}
iib vdd vbn 100u
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xcvbn vbn 0 cap_cmim w=20u l=20u

* CML clocks in exact quadrature, Q lagging, through quad_div's 450 ohm loads
* The high level and swing are quad_div's at each corner (corner parameters).
* Both clocks start at a zero crossing from a balanced operating point, Q a
* quarter period after I, so that the two drivers go through the same start-up.
vip src_ip 0 sin({cml_top - cml / 2} {cml / 2} {flo} {start} 0 0)
vin src_in 0 sin({cml_top - cml / 2} {cml / 2} {flo} {start} 0 180)
vqp src_qp 0 sin({cml_top - cml / 2} {cml / 2} {flo} {start + 0.25 / flo} 0 0)
vqn src_qn 0 sin({cml_top - cml / 2} {cml / 2} {flo} {start + 0.25 / flo} 0 180)
rip src_ip ci_p 450
rin src_in ci_n 450
rqp src_qp cq_p 450
rqn src_qn cq_n 450

* codes zero, mixer ports to V_MIX through 50 ohm
xcore ci_p ci_n cq_p cq_n vbn 0 0 0 0 0 0 0 0 0 0 0 0
+ rf_p rf_n ifi_p ifi_n ifq_p ifq_n vdd 0 lo_mix_core
vmix mix 0 {vmix}
rrfp rf_p mix 50
rrfn rf_n mix 50
rifip ifi_p mix 50
rifin ifi_n mix 50
rifqp ifq_p mix 50
rifqn ifq_n mix 50

* fundamental of each differential LO at the mixer gates, as cosine and sine products
bic pic 0 v = (v(xcore.lo_i_p) - v(xcore.lo_i_n)) * cos({wlo} * time)
bis pis 0 v = (v(xcore.lo_i_p) - v(xcore.lo_i_n)) * sin({wlo} * time)
bqc pqc 0 v = (v(xcore.lo_q_p) - v(xcore.lo_q_n)) * cos({wlo} * time)
bqs pqs 0 v = (v(xcore.lo_q_p) - v(xcore.lo_q_n)) * sin({wlo} * time)

.options method=gear reltol=1e-4

.control
save v(pic) v(pis) v(pqc) v(pqs) v(xcore.lo_i_p) v(xcore.lo_i_n)
tran 2p 17.9n 0 2p

* Read four LO periods from 16 ns, once the coupling capacitors have settled
* through their 10 kohm self-bias, which takes longest at slow.
let t0 = 16n
let t1 = t0 + 4 / floc
meas tran fund_i_cos integ v(pic) from=$&t0 to=$&t1
meas tran fund_i_sin integ v(pis) from=$&t0 to=$&t1
meas tran fund_q_cos integ v(pqc) from=$&t0 to=$&t1
meas tran fund_q_sin integ v(pqs) from=$&t0 to=$&t1
let phasor_i = fund_i_cos - j(fund_i_sin)
let phasor_q = fund_q_cos - j(fund_q_sin)
let core_skew_deg = 180 / pi * ph(phasor_i / phasor_q) - 90
echo "core_skew_deg = $&core_skew_deg"

* swing at one gate, to show the drivers switch rail to rail
meas tran lo_high max v(xcore.lo_i_p) from=$&t0 to=$&t1
meas tran lo_low min v(xcore.lo_i_p) from=$&t0 to=$&t1
let lo_swing = lo_high - lo_low
echo "lo_swing = $&lo_swing"
.endc
.end
