* LO path at one frequency
.param flo=2.15e9
.csparam vddc={vdd}
.csparam floc={flo}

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

* trim codes: 0, then d = +1 from 10 ns, then d = +63 from 14 ns
vti0 ti0 0 0
vti1 ti1 0 0
vti2 ti2 0 0
vti3 ti3 0 0
vti4 ti4 0 0
vti5 ti5 0 0
vtq0 tq0 0 pwl(0 0 10n 0 10.03n {vdd})
vtq1 tq1 0 pwl(0 0 14n 0 14.03n {vdd})
vtq2 tq2 0 pwl(0 0 14n 0 14.03n {vdd})
vtq3 tq3 0 pwl(0 0 14n 0 14.03n {vdd})
vtq4 tq4 0 pwl(0 0 14n 0 14.03n {vdd})
vtq5 tq5 0 pwl(0 0 14n 0 14.03n {vdd})

* start the divider with I high and Q low
.ic v(ci_p)={vdd} v(ci_n)={vdd-0.4} v(cq_p)={vdd-0.4} v(cq_n)={vdd}

.options method=gear reltol=1e-4
.save v(xcore.lo_i_p) v(xcore.lo_i_n) v(xcore.lo_q_p) v(xcore.lo_q_n) v(ci_p) v(ci_n) i(vdd)
.tran 2p 18n 0 2p

.control
run
let half = vddc / 2
let tlo = 1 / floc

* mean I-to-Q delay per code
let wins = vector(3)
let wins[0] = 7.5e-9
let wins[1] = 11.5e-9
let wins[2] = 15.5e-9
let phase = vector(3)
let w = 0
while w < 3
  let tstart = wins[w]
  let acc = 0
  let k = 1
  while k <= 4
    meas tran ti when v(xcore.lo_i_p)=$&half rise=$&k td=$&tstart
    meas tran tq when v(xcore.lo_q_p)=$&half rise=1 td=$&ti
    let acc = acc + tq - ti
    let k = k + 1
  end
  let phase[w] = 360 * floc * acc / 4
  let w = w + 1
end
let iq_error_deg = phase[0] - 90
let step_p1_deg = phase[1] - phase[0]
let step_p63_deg = phase[2] - phase[0]

* duty and swing at code 0
meas tran tr1 when v(xcore.lo_i_p)=$&half rise=1 td=7.5n
meas tran tf1 when v(xcore.lo_i_p)=$&half fall=1 td=tr1
meas tran tr2 when v(xcore.lo_i_p)=$&half rise=2 td=7.5n
let duty_pct = 100 * (tf1 - tr1) / (tr2 - tr1)
meas tran vhi max v(xcore.lo_i_p) from=7.5n to=9.5n
meas tran vlo min v(xcore.lo_i_p) from=7.5n to=9.5n
let swing = vhi - vlo
meas tran vcml_hi max v(ci_p) from=7.5n to=9.5n
meas tran vcml_lo min v(ci_p) from=7.5n to=9.5n
let cml_swing = vcml_hi - vcml_lo

* average supply current over eight LO periods at code 0
meas tran tcur when v(xcore.lo_i_p)=$&half rise=1 td=5.5n
let tend = tcur + 8 * tlo
meas tran qdd integ i(vdd) from=$&tcur to=$&tend
let idd_ma = -1e3 * qdd / (8 * tlo)

echo "iq_error_deg = $&iq_error_deg"
echo "duty_pct = $&duty_pct"
echo "swing = $&swing"
echo "cml_swing = $&cml_swing"
echo "idd_ma = $&idd_ma"
echo "step_p1_deg = $&step_p1_deg"
echo "step_p63_deg = $&step_p63_deg"
.endc
.end
