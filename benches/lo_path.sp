* LO path at one frequency
.param flo=2.3e9 alo=0.632
.csparam vddc={vdd}
.csparam floc={flo}

* supplies and bias
* The RX amplifier has its own supply, so that idd_ma is the divider and the drivers alone.
vdd vdd 0 {vdd}
vddrx vddrx 0 {vdd}
iib vdd ib_div 100u
iibrx vddrx ib_rx 100u

* 2xLO from 50 ohm, 0 dBm available
* alo = 0.316 gives -6 dBm, to show the divider's margin.
vlo src 0 sin(0 {alo} {2*flo})
rsrc src lo2x 50

xdiv lo2x ib_div ci_p ci_n cq_p cq_n vbn vdd 0 quad_div
xcore ci_p ci_n cq_p cq_n vbn ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5
+ rf_p rf_n ifi_p ifi_n ifq_p ifq_n vdd 0 lo_mix_core

* passive network stand-in
* 10 pF holds the common node for the LO harmonics, as the hybrid's shunt
* capacitors do in the macro.
rrf1 rf_p mix 50
rrf2 rf_n mix 50
rif1 ifi_p mix 50
rif2 ifi_n mix 50
rif3 ifq_p mix 50
rif4 ifq_n mix 50
cmix mix 0 10p

* V_MIX from the RX amplifier
* The inductors carry the DC path. The resistors across them damp the ring
* that the inductors otherwise make with the network (about 95 MHz, 0.15 V).
lmp mix in_p 10u
lmn mix in_n 10u
rmp mix in_p 1k
rmn mix in_n 1k
xrx in_p in_n rxif_p rxif_n 0 ib_rx vddrx 0 rx_amp
rload rxif_p rxif_n 1k
cload rxif_p rxif_n 0.5p

* trim codes, zero, then trim_q at 63 from 12 ns
vti0 ti0 0 0
vti1 ti1 0 0
vti2 ti2 0 0
vti3 ti3 0 0
vti4 ti4 0 0
vti5 ti5 0 0
vtq0 tq0 0 pwl(0 0 12n 0 12.03n {vdd})
vtq1 tq1 0 pwl(0 0 12n 0 12.03n {vdd})
vtq2 tq2 0 pwl(0 0 12n 0 12.03n {vdd})
vtq3 tq3 0 pwl(0 0 12n 0 12.03n {vdd})
vtq4 tq4 0 pwl(0 0 12n 0 12.03n {vdd})
vtq5 tq5 0 pwl(0 0 12n 0 12.03n {vdd})

* start the divider with a short kick
* An .ic would leave the drivers' coupling capacitors charged to an
* unbalanced state, which their self-bias then takes about 15 ns to forget.
ikick 0 ci_p pulse(0 300u 50p 20p 20p 150p 1)

.options method=gear reltol=1e-4
.save v(xcore.lo_i_p) v(xcore.lo_i_n) v(xcore.lo_q_p) v(xcore.lo_q_n) v(ci_p) v(mix) i(vdd)
.tran 2p 18n 0 2p

.control
run
let half = vddc / 2
let tlo = 1 / floc

* Read both windows four LO periods long, code zero from 8 ns and code 63 from 14 ns.
let wins = vector(2)
let wins[0] = 8e-9
let wins[1] = 14e-9

* mean I-to-Q delay over rising and falling differential crossings
let phase = vector(2)
let w = 0
while w < 2
  let tstart = wins[w]
  let acc = 0
  let k = 1
  while k <= 8
    meas tran ti when v(xcore.lo_i_p)=v(xcore.lo_i_n) cross=$&k td=$&tstart
    meas tran tq when v(xcore.lo_q_p)=v(xcore.lo_q_n) cross=1 td=$&ti
    let acc = acc + tq - ti
    let k = k + 1
  end
  let phase[w] = 360 * floc * acc / 8
  let w = w + 1
end
let iq_error_deg = phase[0] - 90

* LO period over four cycles against 1 / flo, to show that the divider divides by two
let tstart = wins[0]
meas tran tfirst when v(xcore.lo_i_p)=v(xcore.lo_i_n) cross=1 td=$&tstart
meas tran tlast when v(xcore.lo_i_p)=v(xcore.lo_i_n) cross=9 td=$&tstart
let period_ratio = (tlast - tfirst) / (4 * tlo)
echo "period_ratio = $&period_ratio"
let lsb_deg = (phase[1] - phase[0]) / 63
echo "iq_error_deg = $&iq_error_deg"
echo "lsb_deg = $&lsb_deg"

* duty at mid-supply of each line, four periods at code zero, Q lines also at code 63
let tstart = wins[0]
foreach line lo_i_p lo_i_n lo_q_p lo_q_n
  let high = 0
  let k = 1
  while k <= 4
    meas tran tr when v(xcore.$line)=$&half rise=$&k td=$&tstart
    meas tran tf when v(xcore.$line)=$&half fall=1 td=$&tr
    let high = high + tf - tr
    let k = k + 1
  end
  let duty = 100 * high / (4 * tlo)
  echo "duty_$line = $&duty"
end
let tstart = wins[1]
foreach line lo_q_p lo_q_n
  let high = 0
  let k = 1
  while k <= 4
    meas tran tr when v(xcore.$line)=$&half rise=$&k td=$&tstart
    meas tran tf when v(xcore.$line)=$&half fall=1 td=$&tr
    let high = high + tf - tr
    let k = k + 1
  end
  let duty = 100 * high / (4 * tlo)
  echo "duty63_$line = $&duty"
end

* swing at the mixer gates and at the divider output, V_MIX
let tstart = wins[0]
let tend = wins[0] + 4 * tlo
meas tran vhi max v(xcore.lo_i_p) from=$&tstart to=$&tend
meas tran vlo min v(xcore.lo_i_p) from=$&tstart to=$&tend
let swing = vhi - vlo
meas tran vcml_hi max v(ci_p) from=$&tstart to=$&tend
meas tran vcml_lo min v(ci_p) from=$&tstart to=$&tend
let cml_swing = vcml_hi - vcml_lo
meas tran vmix_v avg v(mix) from=$&tstart to=$&tend
echo "swing = $&swing"
echo "cml_swing = $&cml_swing"
echo "vmix_v = $&vmix_v"

* divider and driver current over eight LO periods with trim_q at 63
let tstart = wins[1]
let tend = tstart + 8 * tlo
meas tran qdd integ i(vdd) from=$&tstart to=$&tend
let idd_ma = -1e3 * qdd / (8 * tlo)
echo "idd_ma = $&idd_ma"
.endc
.end
