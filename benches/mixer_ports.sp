* Mixer pair admittance at the IF ports
.include $ROOT/cells/mixer.sp
.param flo=2.15e9 edge=40p a2=0 a3=0
.param tlo={1/flo}

* Supplies and bias
vdd vdd 0 {vdd}
iib vdd ib_rx 100u

* Set V_MIX with the RX amplifier
* The inductors carry only its DC to the node that the passive network sits
* on, and the capacitor makes that node an AC ground, as the ideal terminations
* below assume.
lin_p in_p vmix 1m
lin_n in_n vmix 1m
cmix vmix 0 1u
xamp in_p in_n rxif_p rxif_n 0 ib_rx vdd 0 rx_amp
rload rxif_p rxif_n 1k

* Bench LO, exact quadrature with real edges
* The mixers alone are measured here, so the LO comes from the bench.
vip lo_i_p 0 pulse(0 {vdd} 0 {edge} {edge} {tlo/2-edge} {tlo})
vin lo_i_n 0 pulse({vdd} 0 0 {edge} {edge} {tlo/2-edge} {tlo})
vqp lo_q_p 0 pulse(0 {vdd} {tlo/4} {edge} {edge} {tlo/2-edge} {tlo})
vqn lo_q_n 0 pulse({vdd} 0 {tlo/4} {edge} {edge} {tlo/2-edge} {tlo})

* Mixer pair on a 100 ohm RF port and the hybrid, ports 1 and 4 on 100 ohm
rrf_p rf_p vmix 50
rrf_n rf_n vmix 50
xmix_i lo_i_p lo_i_n rf_p rf_n ifi_p ifi_n vdd 0 mixer
xmix_q lo_q_p lo_q_n rf_p rf_n ifq_p ifq_n vdd 0 mixer
xhyb p1_p p1_n ifi_p ifi_n ifq_p ifq_n p4_p p4_n 0 if_hybrid
r1_p p1_p vmix 50
r1_n p1_n vmix 50
r4_p p4_p vmix 50
r4_n p4_n vmix 50

* Test currents at ports 2 and 3, 0.1 mA at the IF
b2 ifi_n ifi_p i={a2}*sin(2*pi*300e6*time)
b3 ifq_n ifq_p i={a3}*sin(2*pi*300e6*time)

* A second hybrid alone, for its own impedance at ports 2 and 3
xhyb_alone h1_p h1_n h2_p h2_n h3_p h3_n h4_p h4_n 0 if_hybrid
rh1_p h1_p vmix 50
rh1_n h1_n vmix 50
rh4_p h4_p vmix 50
rh4_n h4_n vmix 50
ih2 h2_n h2_p dc 0 ac {a2}
ih3 h3_n h3_p dc 0 ac {a3}

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
op
let vmix_v = v(vmix)
echo "vmix_v = $&vmix_v"

* Inject at each port in turn
foreach port 2 3
  alterparam a2 = 0
  alterparam a3 = 0
  alterparam a{$port} = 1e-4
  reset
  ac lin 1 300meg 300meg
  let z2 = (v(h2_p) - v(h2_n)) / 1e-4
  let z3 = (v(h3_p) - v(h3_n)) / 1e-4
  print real(z2) imag(z2) real(z3) imag(z3) > hybrid_{$port}.txt
  reset
  tran 2p 26n 0 2p
  let v2 = v(ifi_p) - v(ifi_n)
  let v3 = v(ifq_p) - v(ifq_n)
  wrdata inject_{$port}.dat v2 v3
end
echo "mixer_ports: injections done"
.endc
.end
